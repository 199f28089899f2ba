"""The ngspice engine: renders bench templates, runs `ngspice -b`, parses results, fans out.

Bench templates live in `benches/` as real ngspice decks with `{{name}}` placeholders. A bench
reports its figures with `echo "@@ key $&vector ..."` lines; each such line becomes one record.
A measurement that ngspice could not make leaves its vector undefined, so the record is missing
or malformed and the run is an error, never a silent zero.
"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, Sequence

from uxio.paths import REPO

BENCHES = REPO / "benches"
MODEL_LIB = "sky130A/libs.tech/combined/sky130.lib.spice"
KIT_SPINIT = "sky130A/libs.tech/combined/spinit"


class ToolError(RuntimeError):
    """A required tool or kit is missing."""


class SimulationError(RuntimeError):
    """ngspice failed, did not converge, or a measurement is missing."""


def require_tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise ToolError(f"{name} not found on PATH: install it (see README, 'Tools')")
    return path


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ToolError("PDK_ROOT is not set: point it at the folder holding sky130A")
    lib = Path(root) / MODEL_LIB
    if not lib.is_file():
        raise ToolError(f"PDK_ROOT={root} has no {MODEL_LIB}")
    return Path(root)


def kit_spinit() -> str:
    """The kit's ngspice settings (libs.tech/combined/spinit), read where they lie. Its
    `ngbehavior=hsa` makes a device of nf fingers pick its model bin by the finger width
    W/nf, as the kit characterized them: without it a 40 um nf=8 device was binned as one
    40 um finger and gave 4.6% more current than the eight 5 um fingers the layout draws
    (and Magic extracts); with it the two agree exactly."""
    path = pdk_root() / KIT_SPINIT
    if not path.is_file():
        raise ToolError(f"PDK_ROOT has no {KIT_SPINIT}")
    return path.read_text()


def model_lib_line(corner: str) -> str:
    return f".lib {pdk_root() / MODEL_LIB} {corner}"


_PLACEHOLDER = re.compile(r"\{\{(\w+)\}\}")


def render(template: str, **values: object) -> str:
    """Fill a bench template from benches/; every placeholder must be given, none left over."""
    text = (BENCHES / template).read_text()
    wanted = set(_PLACEHOLDER.findall(text))
    missing, extra = wanted - set(values), set(values) - wanted
    if missing or extra:
        raise SimulationError(f"bench {template}: missing values {sorted(missing)}, unused {sorted(extra)}")
    return _PLACEHOLDER.sub(lambda m: _spice_value(values[m.group(1)]), text)


def _spice_value(v: object) -> str:
    if isinstance(v, float):
        return f"{v:.9g}"
    return str(v)


# "singular matrix" is left out: ngspice reports it during gmin/source stepping and recovers;
# a run that never converges still ends in an abort or in missing measurements.
_FATAL = re.compile(r"(timestep too small|simulation\(s\) aborted|"
                    r"no such vector|doAnalyses|fatal|cannot open|unknown subckt|"
                    r"could not find a valid modelname|Error on line)", re.IGNORECASE)


@dataclass(frozen=True)
class Job:
    label: str
    deck: str
    expect: int  # number of @@ records the bench must print


def run_deck(deck: str, label: str, expect: int, workdir: Path | None = None,
             timeout_s: float = 900) -> list[dict[str, float]]:
    """Run one deck; return its @@ records as dicts of floats."""
    require_tool("ngspice")
    with tempfile.TemporaryDirectory(prefix="uxio_", dir=workdir) as tmp:
        path = Path(tmp) / "bench.cir"
        path.write_text(deck)
        # ngspice reads this file before the deck. The kit's own settings come first, as the
        # kit means its models to be run (see kit_spinit); then one OpenMP thread: ngspice-45
        # resets OpenMP to `num_threads` (default 2) at every circuit setup, and two 2-thread
        # processes on 2 CPUs busy-wait on each other.
        (Path(tmp) / ".spiceinit").write_text(kit_spinit() + "set num_threads=1\n")
        try:
            proc = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp, capture_output=True,
                                  text=True, timeout=timeout_s,
                                  stdin=subprocess.DEVNULL, env=_ngspice_env())
        except subprocess.TimeoutExpired as exc:
            raise SimulationError(f"{label}: ngspice ran over {timeout_s:.0f} s") from exc
    out = proc.stdout + proc.stderr
    fatal = _FATAL.search(out)
    if proc.returncode != 0 or fatal:
        why = fatal.group(0) if fatal else f"exit code {proc.returncode}"
        tail = " | ".join(out.strip().splitlines()[-4:])
        raise SimulationError(f"{label}: ngspice failed ({why}): {tail}")
    records = parse_records(out, label)
    if len(records) != expect:
        raise SimulationError(f"{label}: expected {expect} result lines, got {len(records)} "
                              "(a measurement failed)")
    return records


def parse_records(text: str, label: str) -> list[dict[str, float]]:
    records = []
    for line in text.splitlines():
        if not line.startswith("@@"):
            continue
        tok = line.split()[1:]
        rec: dict[str, float] = {}
        i = 0
        while i < len(tok):
            key = tok[i]
            val = tok[i + 1] if i + 1 < len(tok) else ""
            try:
                rec[key] = float(val)
            except ValueError:
                # ngspice echoes an undefined vector as nothing: its measurement failed.
                raise SimulationError(f"{label}: measurement {key} missing in {line.strip()!r}") from None
            if not math.isfinite(rec[key]):
                raise SimulationError(f"{label}: measurement {key} is not finite")
            i += 2
        records.append(rec)
    return records


def _ngspice_env() -> dict[str, str]:
    return {**os.environ, "OMP_NUM_THREADS": "1", "OMP_WAIT_POLICY": "passive"}


def cores() -> int:
    """CPUs this process may run on (the affinity mask, not the machine's count)."""
    return len(os.sched_getaffinity(0))


def workers() -> int:
    return max(1, int(os.environ.get("UXIO_JOBS") or cores()))


HEARTBEAT_S = 60.0


def run_jobs(jobs: Sequence[Job], what: str,
             progress: Callable[[str], None] | None = None,
             heartbeat_s: float = HEARTBEAT_S) -> list[list[dict[str, float]]]:
    """Run jobs over processes, one per core. Prints a line when a point starts, when it ends
    (n of N), and every heartbeat_s which points are still running and for how long."""
    say = progress or (lambda s: print(s, file=sys.stderr, flush=True))
    total = len(jobs)
    done = 0
    running: dict[int, tuple[str, float]] = {}  # job index -> label, start time
    lock = threading.Lock()

    def one(i: int) -> list[dict[str, float]]:
        nonlocal done
        job = jobs[i]
        with lock:
            running[i] = (job.label, time.monotonic())
        say(f"[{what}] start {job.label}")
        try:
            res = run_deck(job.deck, f"{what} {job.label}", job.expect)
        finally:
            with lock:
                _, t0 = running.pop(i)
        with lock:
            done += 1
            n = done
        say(f"[{what}] {n}/{total} done {job.label} ({time.monotonic() - t0:.0f} s)")
        return res

    stop = threading.Event()

    def beat() -> None:
        while not stop.wait(heartbeat_s):
            now = time.monotonic()
            with lock:
                busy = ", ".join(f"{k} {now - t:.0f} s" for k, t in running.values())
                n = done
            if busy:
                say(f"[{what}] {n}/{total} done; running: {busy}")

    ticker = threading.Thread(target=beat, daemon=True)
    ticker.start()
    try:
        with ThreadPoolExecutor(max_workers=min(workers(), total or 1)) as pool:
            return list(pool.map(one, range(total)))
    finally:
        stop.set()

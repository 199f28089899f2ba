"""The ngspice engine on a shared machine: one thread per ngspice process, and two decks in one
2-CPU mask run as fast (within 1.5x) as one deck alone. Both on a real bench: the StrongARM
offset deck (Monte Carlo, binary search), a few runs long."""
from __future__ import annotations

import os
import threading
import time
from pathlib import Path

from uxio.char import strongarm
from uxio.char._common import write_netlist
from uxio.circuit.strongarm import StrongArm
from uxio.configs import get_config
from uxio.sim import ngspice
from uxio.sim.ngspice import Job, model_lib_line, render, run_jobs

CFG = get_config("default")
RUNS = 4


def _deck(tmp: Path, seed: int, runs: int = RUNS) -> Job:
    net, sub = write_netlist(StrongArm(), tmp)
    deck = render("strongarm_offset.cir", models=model_lib_line("tt_mm"), netlist=net,
                  subckt=sub, temp_c=27.0, vdd_v=CFG.vdd_int_v, vcm_v=CFG.vdd_int_v / 2,
                  seed=seed, runs=runs, span_v=strongarm.SPAN_V, steps=strongarm.STEPS)
    return Job(f"seed={seed}", deck, runs)


def _ngspice_children() -> list[int]:
    """ngspice processes whose parent is this test process."""
    me, out = str(os.getpid()), []
    for d in Path("/proc").iterdir():
        if not d.name.isdigit():
            continue
        try:
            stat = (d / "stat").read_text()
        except OSError:
            continue
        comm, rest = stat[stat.index("(") + 1:stat.rindex(")")], stat[stat.rindex(")") + 2:]
        if comm == "ngspice" and rest.split()[1] == me:
            out.append(int(d.name))
    return out


def _threads(pid: int) -> int | None:
    try:
        status = Path(f"/proc/{pid}/status").read_text()
    except OSError:
        return None  # it ended between the listing and the read
    return int(next(l.split()[1] for l in status.splitlines() if l.startswith("Threads:")))


def _timed(jobs: list[Job], cpus: set[int]) -> tuple[float, list[int]]:
    """Run jobs in parallel with the pool's threads (and so ngspice) held to cpus; returns the
    wall time and every thread count read from the running ngspice processes."""
    mask = os.sched_getaffinity(0)
    counts: list[int] = []
    stop = threading.Event()

    def watch() -> None:
        while not stop.wait(0.2):
            counts.extend(n for n in map(_threads, _ngspice_children()) if n is not None)

    watcher = threading.Thread(target=watch)
    watcher.start()
    os.sched_setaffinity(0, cpus)  # this thread's mask: the pool's threads inherit it
    try:
        t0 = time.monotonic()
        recs = run_jobs(jobs, "engine test", progress=lambda s: None)
        wall = time.monotonic() - t0
    finally:
        os.sched_setaffinity(0, mask)
        stop.set()
        watcher.join()
    assert all(len(r) == RUNS for r in recs)
    return wall, counts


def test_one_thread_per_ngspice_and_two_decks_share_two_cpus(tmp_path: Path, monkeypatch) -> None:
    mask = sorted(os.sched_getaffinity(0))
    assert len(mask) >= 2, f"this test needs a mask of 2 CPUs or more, got {mask}"
    cpus = set(mask[:2])
    monkeypatch.setenv("UXIO_JOBS", "2")
    assert ngspice.workers() == 2
    alone, c1 = _timed([_deck(tmp_path / "a", 1)], cpus)
    both, c2 = _timed([_deck(tmp_path / "b", 1), _deck(tmp_path / "c", 2)], cpus)
    assert c1 and c2, "no ngspice process was seen running"
    assert max(c1 + c2) == 1, f"ngspice ran with {max(c1 + c2)} threads"
    assert both < 1.5 * alone, f"two decks on 2 CPUs took {both:.1f} s, one alone {alone:.1f} s"


def test_workers_follow_the_affinity_mask(monkeypatch) -> None:
    monkeypatch.delenv("UXIO_JOBS", raising=False)
    mask = os.sched_getaffinity(0)
    try:
        os.sched_setaffinity(0, set(sorted(mask)[:1]))
        assert ngspice.workers() == 1
    finally:
        os.sched_setaffinity(0, mask)
    assert ngspice.workers() == len(mask)


def test_progress_names_running_points(tmp_path: Path) -> None:
    lines: list[str] = []
    run_jobs([_deck(tmp_path, 3, runs=1)], "engine test", progress=lines.append, heartbeat_s=1.0)
    assert lines[0] == "[engine test] start seed=3"
    assert any("running: seed=3" in l for l in lines), lines  # the heartbeat while it runs
    assert lines[-1].startswith("[engine test] 1/1 done seed=3")

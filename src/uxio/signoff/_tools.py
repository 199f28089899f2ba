"""Running Magic, KLayout and netgen on files under build/; filling the Tcl templates."""
from __future__ import annotations

import re
import signal
import subprocess
from pathlib import Path

from uxio.sim.ngspice import ToolError, pdk_root, require_tool

SCRIPTS = Path(__file__).parent / "scripts"
_PLACEHOLDER = re.compile(r"\{\{(\w+)\}\}")


class SignoffError(RuntimeError):
    """A sign-off tool failed to run or wrote no readable report."""


def fill(template: str, **values: object) -> str:
    """A script template from scripts/ with every {{name}} given and none left over."""
    text = (SCRIPTS / template).read_text()
    wanted = set(_PLACEHOLDER.findall(text))
    if wanted != set(values):
        raise SignoffError(f"{template}: missing {sorted(wanted - set(values))}, "
                           f"unused {sorted(set(values) - wanted)}")
    return _PLACEHOLDER.sub(lambda m: str(values[m.group(1)]), text)


# Magic 8.3.629 crashes at random (SIGSEGV while it loads the DRC CIF style) on some cells,
# e.g. the 30-plate CVD grid: 6 of 10 identical runs here. A crash is the tool's, not the
# layout's: the same script is run again, and each crash is noted in the log.
MAGIC_TRIES = 6


def magic(script: str, workdir: Path, log_name: str, timeout_s: float = 600) -> str:
    """Run a Magic Tcl script in batch with the kit's rc file; returns stdout, log kept."""
    require_tool("magic")
    rc = pdk_root() / "sky130A/libs.tech/magic/sky130A.magicrc"
    if not rc.is_file():
        raise ToolError(f"no Magic rc file {rc}")
    workdir = workdir.resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    tcl = workdir / f"{log_name}.tcl"
    tcl.write_text(script)
    crashes = []
    for _ in range(MAGIC_TRIES):
        proc = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(tcl)],
                              cwd=workdir, capture_output=True, text=True, timeout=timeout_s,
                              stdin=subprocess.DEVNULL)
        if proc.returncode != -signal.SIGSEGV:
            break
        crashes.append(proc.stdout.splitlines()[-1:] or [""])
    note = "".join(f"# magic crashed (SIGSEGV) after: {c[0]}\n" for c in crashes)
    (workdir / f"{log_name}.log").write_text(note + proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise SignoffError(f"magic failed ({proc.returncode}); see {workdir / log_name}.log")
    return proc.stdout


def run(cmd: list[str], workdir: Path, log_name: str, timeout_s: float = 600) -> str:
    require_tool(cmd[0])
    workdir = workdir.resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    proc = subprocess.run(cmd, cwd=workdir, capture_output=True, text=True, timeout=timeout_s,
                          stdin=subprocess.DEVNULL)
    (workdir / f"{log_name}.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise SignoffError(f"{cmd[0]} failed ({proc.returncode}); see {workdir / log_name}.log")
    return proc.stdout

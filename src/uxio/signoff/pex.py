"""Magic RC extraction to a netlist that ngspice can include in place of the schematic subckt."""
from __future__ import annotations

import re
from dataclasses import asdict, dataclass
from pathlib import Path

from uxio.signoff._tools import SignoffError, fill, magic


@dataclass(frozen=True)
class PexResult:
    cell: str
    netlist: str
    devices: int
    resistors: int
    capacitors: int
    total_c_f: float

    def to_json(self) -> dict:
        return asdict(self)


_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18, "u": 1e-6, "": 1.0}


def pex(gds: Path, cell: str, workdir: Path) -> PexResult:
    """Extract cell with resistance and coupling capacitance to workdir/<cell>_rc.spice."""
    workdir = workdir.resolve()
    out = workdir / f"{cell}_rc.spice"
    out.unlink(missing_ok=True)
    magic(fill("pex.tcl", gds=gds.resolve(), cell=cell, out=out, workdir=workdir),
          workdir, f"{cell}_pex")
    if not out.is_file():
        raise SignoffError(f"Magic wrote no RC netlist for {cell}; see {workdir}")
    devices = resistors = capacitors = 0
    total_c = 0.0
    for line in out.read_text().splitlines():
        head = line[:1].upper()
        if head == "X":
            devices += 1
        elif head == "R":
            resistors += 1
        elif head == "C":
            capacitors += 1
            m = re.fullmatch(r"([\d.eE+-]+)([afpnu]?)", line.split()[3].lower())
            if not m:
                raise SignoffError(f"unreadable capacitor value in {out}: {line}")
            total_c += float(m.group(1)) * _SCALE[m.group(2)]
    return PexResult(cell, str(out), devices, resistors, capacitors, total_c)

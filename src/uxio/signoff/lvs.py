"""LVS: Magic extraction of the layout, then netgen against our emitted schematic netlist with
the kit's setup file. The report is read: netgen exits 0 even on property errors."""
from __future__ import annotations

import re
from dataclasses import asdict, dataclass
from pathlib import Path

from uxio.sim.ngspice import pdk_root
from uxio.signoff._tools import SignoffError, fill, magic, run


KIT_PREFIX = "sky130_fd_pr__"


@dataclass(frozen=True)
class LvsResult:
    cell: str
    layout_netlist: str
    schematic_netlist: str
    report: str
    match_unique: bool
    property_errors: bool
    black_boxes: tuple[str, ...]
    pin_mismatch: bool

    @property
    def clean(self) -> bool:
        return (self.match_unique and not self.property_errors and not self.black_boxes
                and not self.pin_mismatch)

    def to_json(self) -> dict:
        return asdict(self) | {"clean": self.clean}


def extract(gds: Path, cell: str, workdir: Path) -> Path:
    """Magic's LVS netlist of cell (subcells flattened) as workdir/<cell>.spice."""
    workdir = workdir.resolve()
    out = workdir / f"{cell}.spice"
    out.unlink(missing_ok=True)
    magic(fill("extract.tcl", gds=gds.resolve(), cell=cell, out=out, workdir=workdir),
          workdir, f"{cell}_extract")
    if not out.is_file():
        raise SignoffError(f"Magic wrote no netlist for {cell}; see {workdir}")
    return out


def read_report(text: str) -> tuple[bool, bool, tuple[str, ...], bool]:
    """(match unique, property errors, black-box cells, pin mismatch) from a netgen report.

    The verdict is the text after "Final result:" (the top cell's comparison)."""
    final = text.rsplit("Final result:", 1)[1] if "Final result:" in text else ""
    match = final.lstrip().startswith("Circuits match uniquely.")
    prop = "Property errors were found" in text or "property errors" in final
    # Kit primitives are always placeholders that the setup file gives device properties;
    # a black box of any other cell means a subcircuit was never compared.
    named = re.findall(r"[Cc]ell (\S+) (?:and Circuit \d cell (\S+) )?(?:is|are) (?:a )?(?:placeholder|black)", text)
    boxes = tuple(sorted({c for pair in named for c in pair if c and not c.startswith(KIT_PREFIX)}))
    pins = "failed pin matching" in final or "port errors" in final
    return match, prop, boxes, pins


def lvs(gds: Path, cell: str, schematic: Path, workdir: Path, sch_cell: str | None = None) -> LvsResult:
    """Extract cell from gds and compare it with subckt sch_cell (default: cell) of schematic."""
    workdir = workdir.resolve()
    layout = extract(gds, cell, workdir)
    setup = pdk_root() / "sky130A/libs.tech/netgen/sky130A_setup.tcl"
    report = workdir / f"{cell}_lvs.txt"
    report.unlink(missing_ok=True)
    # The emitter writes multiplicity as `m=`, which netgen's setup keeps (it deletes `mult`).
    run(["netgen", "-batch", "lvs", f"{layout} {cell}", f"{schematic.resolve()} {sch_cell or cell}",
         str(setup), str(report)], workdir, f"{cell}_netgen")
    if not report.is_file():
        raise SignoffError(f"netgen wrote no report {report}")
    match, prop, boxes, pins = read_report(report.read_text())
    return LvsResult(cell, str(layout), str(schematic), str(report), match, prop, boxes, pins)

"""DRC runners: Magic drc(full) and the kit's KLayout deck sky130A_mr.drc (feol, beol, offgrid)."""
from __future__ import annotations

import re
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import asdict, dataclass, field
from pathlib import Path

from uxio.sim.ngspice import pdk_root
from uxio.signoff._tools import SignoffError, fill, magic, run


@dataclass(frozen=True)
class DrcResult:
    tool: str  # "magic" or "klayout"
    cell: str
    gds: str
    errors: int
    by_rule: dict[str, int] = field(default_factory=dict)
    report: str = ""

    @property
    def clean(self) -> bool:
        return self.errors == 0

    def to_json(self) -> dict:
        return asdict(self)


def magic_drc(gds: Path, cell: str, workdir: Path) -> DrcResult:
    """Magic drc(full) on cell: the count is the sum of `drc listall why` boxes."""
    out = magic(fill("drc.tcl", gds=gds.resolve(), cell=cell), workdir, f"{cell}_magic_drc")
    total = re.search(r"^@@drc (\d+)$", out, re.MULTILINE)
    if not total:
        raise SignoffError(f"Magic DRC of {cell} printed no count; see {workdir}")
    by_rule = {m.group(2): int(m.group(1))
               for m in re.finditer(r"^@@why (\d+) (.*)$", out, re.MULTILINE)}
    if sum(by_rule.values()) != int(total.group(1)):
        raise SignoffError(f"Magic DRC of {cell}: per-rule counts do not add up")
    return DrcResult("magic", cell, str(gds), int(total.group(1)), by_rule,
                     str(workdir / f"{cell}_magic_drc.log"))


def klayout_drc(gds: Path, cell: str, workdir: Path, threads: int = 2) -> DrcResult:
    """The kit's sky130A_mr.drc with FEOL, BEOL and off-grid checks on; items read from the
    .lyrdb report (a missing report is an error, never zero)."""
    deck = pdk_root() / "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
    workdir = workdir.resolve()
    report = workdir / f"{cell}_klayout.lyrdb"
    report.unlink(missing_ok=True)
    run(["klayout", "-b", "-r", str(deck), "-rd", f"input={gds.resolve()}",
         "-rd", f"top_cell={cell}", "-rd", f"report={report}", "-rd", "feol=1",
         "-rd", "beol=1", "-rd", "offgrid=1", "-rd", f"thr={threads}"],
        workdir, f"{cell}_klayout_drc")
    if not report.is_file():
        raise SignoffError(f"KLayout wrote no report {report}")
    root = ET.parse(report).getroot()
    cats = Counter(item.findtext("category", "").strip("'\"") for item in root.iter("item"))
    return DrcResult("klayout", cell, str(gds), sum(cats.values()), dict(cats), str(report))

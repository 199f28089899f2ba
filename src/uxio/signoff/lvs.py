"""LVS: Magic extraction of the layout, then netgen against our emitted schematic netlist with
the kit's setup file. The report is read: netgen exits 0 even on property errors.

Netgen with the kit's setup deletes nf and merges parallel devices by adding their widths, so
a device drawn with the wrong number of fingers still "matches uniquely". We check fingers
ourselves: every MOSFET of the schematic is nf*m fingers of W/nf, every device Magic extracted
is one finger, and the two multisets of (model, finger W, L) must be equal. With the kit's
ngspice setting (ngbehavior=hsa) the model bin is chosen by the finger width, so a wrong
finger count is a wrong device."""
from __future__ import annotations

import re
from collections import Counter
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
    finger_mismatch: tuple[str, ...] = ()  # (model, finger W, L): schematic vs layout counts
    fingers: int = 0  # MOSFET fingers compared

    @property
    def clean(self) -> bool:
        return (self.match_unique and not self.property_errors and not self.black_boxes
                and not self.pin_mismatch and not self.finger_mismatch)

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


Finger = tuple[str, float, float]  # model, finger width (um), length (um)


def _params(fields: list[str]) -> dict[str, float]:
    out = {}
    for f in fields:
        if "=" in f:
            k, v = f.split("=", 1)
            try:
                out[k.lower()] = float(v)
            except ValueError:
                pass
    return out


def mos_fingers(text: str, top: str) -> Counter[Finger]:
    """The MOSFET fingers of subckt `top` of a SPICE netlist, hierarchy expanded."""
    lines: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    bodies: dict[str, list[list[str]]] = {}
    cur: list[list[str]] | None = None
    for line in lines:
        f = line.split()
        if not f:
            continue
        if f[0].lower() == ".subckt":
            cur = bodies.setdefault(f[1], [])
        elif f[0].lower() == ".ends":
            cur = None
        elif cur is not None and f[0][:1].upper() == "X":
            cur.append(f)
    memo: dict[str, Counter[Finger]] = {}

    def count(name: str, stack: tuple[str, ...] = ()) -> Counter[Finger]:
        if name in memo:
            return memo[name]
        if name not in bodies or name in stack:
            raise SignoffError(f"finger count: no subckt {name!r} (or a loop)")
        c: Counter[Finger] = Counter()
        for f in bodies[name]:
            pos = [x for x in f[1:] if "=" not in x]
            model = pos[-1]
            if model in bodies:
                c += count(model, stack + (name,))
            elif "fet" in model:
                p = _params(f)
                nf, m = int(p.get("nf", 1)), int(p.get("m", 1) * p.get("mult", 1))
                c[(model, round(p["w"] / nf, 3), round(p["l"], 3))] += nf * m
        memo[name] = c
        return c

    return count(top)


def finger_mismatch(layout: Counter[Finger], schematic: Counter[Finger]) -> tuple[str, ...]:
    return tuple(f"{m} W/nf={w:g} L={l:g}: schematic {schematic[k]} fingers, layout {layout[k]}"
                 for k in sorted(set(layout) | set(schematic))
                 for (m, w, l) in [k] if layout[k] != schematic[k])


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
    lay_f = mos_fingers(layout.read_text(), cell)
    sch_f = mos_fingers(schematic.read_text(), sch_cell or cell)
    return LvsResult(cell, str(layout), str(schematic), str(report), match, prop, boxes, pins,
                     finger_mismatch(lay_f, sch_f), sum(sch_f.values()))

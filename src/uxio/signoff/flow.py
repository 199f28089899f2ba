"""The sign-off flow of one block: layout (GDS and LEF), Magic and KLayout DRC, netgen LVS,
Magic RC extraction, then the block's own benches re-run on the extracted netlist.

results.json of the block gets the schematic rows and the extracted rows side by side, the
`area` row from the layout's bounding box and a `signoff` section; signoff.json holds the
sign-off verdict alone. Everything is written under build/<config>/<block>/.
The short form (CI) runs the extracted benches with the supply nets' resistance shorted
(ideal_supplies); the full form runs on Magic's whole RC netlist.
"""
from __future__ import annotations

import json
import time
from dataclasses import asdict, dataclass, replace
from pathlib import Path

from uxio import char
from uxio.char._common import use_extracted
from uxio.configs import Config
from uxio.datasheet import render as render_datasheet
from uxio.signoff.drc import DrcResult, klayout_drc, magic_drc
from uxio.signoff.lvs import LvsResult, lvs
from uxio.signoff.pex import PexResult, pex
from uxio.sim.ngspice import SimulationError
from uxio.spec.results import Results, RowResult, results_dir, write_json_atomic
from uxio.spec.table import row
from uxio.views.gds import layout
from uxio.views.lef import write_lef
from uxio.views.spice import netlist

UM2_PER_MM2 = 1e6
SUPPLIES = ("vdd", "vss")


def ideal_supplies(text: str, supplies: tuple[str, ...] = SUPPLIES) -> str:
    """Magic's RC netlist with the resistor networks of the supply nets (rails, well and
    substrate ties: nearly all of its resistors) shorted, each into its port node. Every
    capacitance and every signal net's resistance stays. The short form runs on this: the
    full RC network of a supply made a bench several times slower, and a block drawing a few
    uA drops nothing on it."""
    def base(node: str) -> str:
        return node.split(".", 1)[0]

    def ideal(node: str) -> str:
        return base(node) if base(node) in supplies else node

    out = []
    for line in text.splitlines():
        f = line.split()
        head = line[:1].upper()
        if head == "R" and base(f[1]) == base(f[2]) and base(f[1]) in supplies:
            continue
        if head in ("R", "C"):
            a, b = ideal(f[1]), ideal(f[2])
            if a == b:
                continue  # a capacitor between two pieces of one supply
            line = " ".join([f[0], a, b, *f[3:]])
        elif head == "X":
            line = " ".join([f[0], *map(ideal, f[1:5]), *f[5:]])
        out.append(line)
    return "\n".join(out) + "\n"


@dataclass(frozen=True)
class Signoff:
    block: str
    config: str
    form: str
    gds: str
    lef: str
    size_um: tuple[float, float]
    magic: DrcResult
    klayout: DrcResult
    lvs: LvsResult
    pex: PexResult
    extracted_netlist: str  # what the extracted benches ran on
    extracted_failures: tuple[str, ...]  # spec rows of the extracted run that fail
    extracted_error: str = ""  # the extracted benches did not run through

    @property
    def area_mm2(self) -> float:
        return self.size_um[0] * self.size_um[1] / UM2_PER_MM2

    @property
    def clean(self) -> bool:
        return (self.magic.clean and self.klayout.clean and self.lvs.clean
                and not self.extracted_failures and not self.extracted_error)

    def problems(self) -> list[str]:
        out = []
        for d in (self.magic, self.klayout):
            if not d.clean:
                out.append(f"{d.tool} DRC: {d.errors} errors {d.by_rule}")
        if not self.lvs.clean:
            out.append(f"LVS not clean: match={self.lvs.match_unique} property errors="
                       f"{self.lvs.property_errors} black boxes={list(self.lvs.black_boxes)} "
                       f"pin mismatch={self.lvs.pin_mismatch} ({self.lvs.report})")
        out += [f"extracted row fails the spec: {r}" for r in self.extracted_failures]
        if self.extracted_error:
            out.append(f"extracted benches failed: {self.extracted_error}")
        return out

    def to_json(self) -> dict:
        return {"block": self.block, "config": self.config, "form": self.form,
                "clean": self.clean, "problems": self.problems(),
                "gds": self.gds, "lef": self.lef, "size_um": list(self.size_um),
                "area_mm2": self.area_mm2,
                "drc": {"magic": self.magic.to_json(), "klayout": self.klayout.to_json()},
                "lvs": self.lvs.to_json(), "pex": self.pex.to_json(),
                "extracted_netlist": self.extracted_netlist,
                "extracted_failures": list(self.extracted_failures),
                "extracted_error": self.extracted_error}


def _kept_schematic(out: Path, form: str, text: str) -> dict | None:
    """An earlier schematic run of this form whose bench netlist is today's netlist."""
    res, dut = out / "results.json", out / "dut.spice"
    if not (res.is_file() and dut.is_file()) or dut.read_text() != text:
        return None
    old = json.loads(res.read_text())
    if old.get("form") != form:
        return None
    return {**old, "rows": [r for r in old["rows"] if r["netlist"] == "schematic" and r["id"] != "area"],
            "figures": [f for f in old["figures"] if f["netlist"] == "schematic"]}


def _as_extracted(res: Results) -> Results:
    return replace(res, rows=[RowResult(r.id, r.value, r.unit, r.worst, "extracted", r.typ)
                              for r in res.rows],
                   figures=[replace(f, netlist="extracted") for f in res.figures])


def run(name: str, cfg: Config, form: str, build: Path, log=print) -> tuple[Signoff, dict]:
    """Sign off block `name`; returns the verdict and the merged results (both also written)."""
    mod = char.get(name)
    blk = mod.block(cfg)
    cell = blk.cell_name
    out = results_dir(build, cfg.name, name)
    work = out / "signoff"
    t0 = time.time()

    lay = layout(blk)
    gds = lay.write(work / f"{cell}.gds")
    lef = write_lef(lay, work / f"{cell}.lef")
    sch = work / f"{cell}_schematic.spice"
    sch.write_text(netlist(blk))
    m, k = magic_drc(gds, cell, work), klayout_drc(gds, cell, work)
    log(f"{name}: DRC magic {m.errors}, klayout {k.errors}; area {lay.area_um2:.0f} um2")
    lv = lvs(gds, cell, sch, work)
    log(f"{name}: LVS {'clean' if lv.clean else 'NOT clean'} ({lv.report})")
    rc = pex(gds, cell, work / "pex")
    log(f"{name}: RC extraction {rc.resistors} R, {rc.capacitors} C, "
        f"{rc.total_c_f * 1e15:.0f} fF in all ({time.time() - t0:.0f} s)")

    kept = _kept_schematic(out, form, netlist(blk))
    if kept is None:
        log(f"{name}: {form} characterization on the schematic")
        schem = mod.characterize(cfg, form, build).as_json()
        log(f"{name}: schematic benches done ({time.time() - t0:.0f} s)")
    else:
        log(f"{name}: schematic rows kept from {out / 'results.json'} (same netlist and form)")
        schem = kept

    ext_net = Path(rc.netlist)
    if form == "short":
        ext_net = ext_net.with_name(f"{cell}_rc_ideal_supplies.spice")
        ext_net.write_text(ideal_supplies(Path(rc.netlist).read_text()))
    log(f"{name}: {form} characterization on the extracted netlist {ext_net.name}")
    error = ""
    ext: Results | None = None
    try:
        with use_extracted({blk: ext_net}):
            ext = _as_extracted(mod.characterize(cfg, form, work / "extracted"))
    except SimulationError as exc:
        error = str(exc)
    log(f"{name}: extracted benches {'done' if ext else 'FAILED'} ({time.time() - t0:.0f} s)")
    area = RowResult("area", round(lay.area_um2 / UM2_PER_MM2, 6), "mm2",
                     {"layout": f"{lay.size_um[0]:g} x {lay.size_um[1]:g} um bounding box"},
                     "extracted")
    ext_rows = (ext.rows if ext else []) + [area]
    fails = tuple(f"{r.id} = {r.value:g} {r.unit} ({row(r.id).limit_text()})"
                  for r in ext_rows if not r.pass_)
    so = Signoff(name, cfg.name, form, str(gds), str(lef), lay.size_um, m, k, lv, rc,
                 str(ext_net), fails, error)

    merged = {**schem,
              "rows": schem["rows"] + [r.as_json() for r in ext_rows],
              "figures": schem["figures"] + ([asdict(f) for f in ext.figures] if ext else []),
              "extracted_points": ext.points if ext else [],
              "signoff": _summary(so)}
    write_json_atomic(out / "signoff.json", so.to_json())
    write_json_atomic(out / "results.json", merged)
    (out / "datasheet.md").write_text(render_datasheet(merged, []))
    log(f"{name}: sign-off {'CLEAN' if so.clean else 'FAILED'} in {time.time() - t0:.0f} s")
    return so, merged


def _summary(so: Signoff) -> dict:
    """The sign-off figures the datasheet shows."""
    return {"magic_drc_errors": so.magic.errors, "klayout_drc_errors": so.klayout.errors,
            "lvs_clean": so.lvs.clean, "lvs_match_unique": so.lvs.match_unique,
            "lvs_property_errors": so.lvs.property_errors,
            "lvs_black_boxes": list(so.lvs.black_boxes), "lvs_pin_mismatch": so.lvs.pin_mismatch,
            "size_um": list(so.size_um), "area_mm2": so.area_mm2,
            "pex": {"resistors": so.pex.resistors, "capacitors": so.pex.capacitors,
                    "total_c_f": so.pex.total_c_f,
                    "supplies_ideal": so.extracted_netlist != so.pex.netlist},
            "clean": so.clean, "problems": so.problems()}

"""The sign-off flow of one block: layout (GDS and LEF), Magic and KLayout DRC, netgen LVS,
Magic RC extraction, then the block's own benches re-run on the extracted netlist.

results.json of the block gets the schematic rows and the extracted rows side by side, the
`area` row from the layout's bounding box and a `signoff` section; signoff.json holds the
sign-off verdict alone. Everything is written under build/<config>/<block>/.
Both forms run the extracted benches on the whole RC netlist, supply rails and their
resistance included, with every net's capacitance counted once (signoff.pex); the short form
only has fewer bench points.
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
from uxio.signoff.pex import R_MERGE_OHM, PexResult, pex
from uxio.sim.ngspice import SimulationError
from uxio.spec.results import Results, RowResult, results_dir, write_json_atomic
from uxio.spec.table import row
from uxio.views.gds import layout
from uxio.views.lef import write_lef
from uxio.views.spice import netlist

UM2_PER_MM2 = 1e6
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
                and not self.pex.net_errors() and not self.extracted_failures
                and not self.extracted_error)

    def problems(self) -> list[str]:
        out = []
        for d in (self.magic, self.klayout):
            if not d.clean:
                out.append(f"{d.tool} DRC: {d.errors} errors {d.by_rule}")
        if not self.lvs.clean:
            out.append(f"LVS not clean: match={self.lvs.match_unique} property errors="
                       f"{self.lvs.property_errors} black boxes={list(self.lvs.black_boxes)} "
                       f"pin mismatch={self.lvs.pin_mismatch} fingers="
                       f"{list(self.lvs.finger_mismatch)} ({self.lvs.report})")
        out += [f"RC netlist capacitance off the C-only extraction: {e}"
                for e in self.pex.net_errors()]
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
    rc = pex(gds, cell, work / "pex", getattr(mod, "PEX_R_MERGE_OHM", R_MERGE_OHM))
    worst, rel = rc.worst_net()
    log(f"{name}: RC extraction {rc.resistors} R, {rc.capacitors} C, "
        f"{rc.total_c_f * 1e15:.0f} fF in all (C-only {rc.c_only_total_c_f * 1e15:.0f} fF, "
        f"Magic's RC {rc.magic_total_c_f * 1e15:.0f} fF; worst net {worst} {100 * rel:.1f}%) "
        f"({time.time() - t0:.0f} s)")

    kept = _kept_schematic(out, form, netlist(blk))
    if kept is None:
        log(f"{name}: {form} characterization on the schematic")
        schem = mod.characterize(cfg, form, build).as_json()
        log(f"{name}: schematic benches done ({time.time() - t0:.0f} s)")
    else:
        log(f"{name}: schematic rows kept from {out / 'results.json'} (same netlist and form)")
        schem = kept

    ext_net = Path(rc.netlist)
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
            "lvs_fingers": so.lvs.fingers, "lvs_finger_mismatch": list(so.lvs.finger_mismatch),
            "size_um": list(so.size_um), "area_mm2": so.area_mm2,
            "pex": {"resistors": so.pex.resistors, "capacitors": so.pex.capacitors,
                    "total_c_f": so.pex.total_c_f, "c_only_total_c_f": so.pex.c_only_total_c_f,
                    "magic_total_c_f": so.pex.magic_total_c_f,
                    "worst_net": list(so.pex.worst_net()), "net_errors": so.pex.net_errors()},
            "clean": so.clean, "problems": so.problems()}

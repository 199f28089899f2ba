"""Sign-off runners on laid-out gates: DRC (Magic and KLayout) and LVS clean for the Inverter and
the InverterChain; planted faults (spacing cut, short, open, mis-sized device) caught by the
check meant for each; the RC-extracted chain simulates in ngspice next to its schematic."""
from __future__ import annotations

from pathlib import Path

import gdstk
import pytest

from uxio.circuit.cells import Inverter, InverterChain
from uxio.kit.rules import LAYERS, r
from uxio.layout import write_gds
from uxio.layout.geom import rect
from uxio.layout.place import block_layout, top_with_labels
from uxio.signoff import klayout_drc, lvs, magic_drc, pex
from uxio.sim.ngspice import Job, model_lib_line, render, run_jobs
from uxio.views.spice import netlist

BUILD = Path(__file__).resolve().parents[1] / "build" / "test_signoff"
BLOCKS = {"inv": Inverter(), "inv_nf2": Inverter(wn_um=2.0, wp_um=4.0, nf=2),
          "predriver": InverterChain()}


def _draw(key: str, cell: str | None = None) -> tuple[gdstk.Cell, Path]:
    blk = BLOCKS[key]
    top = top_with_labels(block_layout(blk, f"{key}_core"), cell or key)
    sch = BUILD / f"{key}_sch.spice"
    sch.parent.mkdir(parents=True, exist_ok=True)
    sch.write_text(netlist(blk).replace(f".subckt {blk.cell_name} ", f".subckt {key} ")
                   .replace(f".ends {blk.cell_name}\n", f".ends {key}\n"))
    return top, sch


@pytest.mark.parametrize("key", list(BLOCKS))
def test_gate_layout_drc_and_lvs_clean(key: str) -> None:
    top, sch = _draw(key)
    gds = write_gds(top, BUILD / f"{key}.gds")
    assert (m := magic_drc(gds, key, BUILD)).errors == 0, m.by_rule
    assert (k := klayout_drc(gds, key, BUILD)).errors == 0, k.by_rule
    res = lvs(gds, key, sch, BUILD)
    assert res.clean, res


def _fault(name: str, edit) -> tuple[Path, Path]:
    top, sch = _draw("inv", name)
    sch.write_text(sch.read_text().replace(".subckt inv ", f".subckt {name} ")
                   .replace(".ends inv\n", f".ends {name}\n"))
    edit(top)
    return write_gds(top, BUILD / f"{name}.gds"), sch


def test_spacing_cut_caught_by_both_drcs() -> None:
    def edit(top: gdstk.Cell) -> None:
        (x0, y0), (x1, _) = top.references[0].cell.bounding_box()
        gap = r("m1.2") - 0.04  # below the met1 spacing rule
        rect(top, "met1", (x0, y0 - 1.0, x1, y0 - 0.5))
        rect(top, "met1", (x0, y0 - 0.5 + gap, x1, y0 - 0.1 + gap))
    gds, _ = _fault("fault_space", edit)
    m = magic_drc(gds, "fault_space", BUILD)
    k = klayout_drc(gds, "fault_space", BUILD)
    assert any("met1.2" in why for why in m.by_rule), m.by_rule
    assert k.by_rule.get("m1.2", 0) > 0, k.by_rule


def test_short_caught_by_lvs() -> None:
    def edit(top: gdstk.Cell) -> None:  # a met2 bar from the output strap over the vss rail
        y = next(lb for lb in top.labels if lb.text == "y")
        vss = next(lb for lb in top.labels if lb.text == "vss")
        rect(top, "met2", (y.origin[0] - 0.1, vss.origin[1] - 0.1, y.origin[0] + 0.1, y.origin[1]))
        rect(top, "via1", (y.origin[0] - 0.075, vss.origin[1] - 0.075,
                           y.origin[0] + 0.075, vss.origin[1] + 0.075))
    gds, sch = _fault("fault_short", edit)
    res = lvs(gds, "fault_short", sch, BUILD)
    assert not res.match_unique and not res.clean


def test_open_caught_by_lvs() -> None:
    def edit(top: gdstk.Cell) -> None:  # drop the met2 strap between the two drains
        top.references[0].cell.filter([LAYERS["met2"]], remove=True)
        top.filter([LAYERS["met2_pin"]], remove=True)  # the pin shape is metal to Magic too
    gds, sch = _fault("fault_open", edit)
    res = lvs(gds, "fault_open", sch, BUILD)
    assert not res.match_unique and not res.clean


def test_missized_device_caught_by_lvs() -> None:
    gds, sch = _fault("fault_size", lambda top: None)
    sch.write_text(sch.read_text().replace("w=0.42", "w=0.84"))
    res = lvs(gds, "fault_size", sch, BUILD)
    assert res.property_errors and not res.clean


def test_wrong_finger_count_caught_by_the_finger_check() -> None:
    """Netgen merges fingers: nf=1 W=2 against two drawn 1 um fingers still matches uniquely
    with no property error, but it is another device (the model bin follows W/nf)."""
    key = "inv_nf2"
    top, sch = _draw(key, "fault_nf")
    gds = write_gds(top, BUILD / "fault_nf.gds")
    text = sch.read_text().replace(f".subckt {key} ", ".subckt fault_nf ").replace(
        f".ends {key}\n", ".ends fault_nf\n")
    assert " nf=2 " in text
    sch.write_text(text.replace(" nf=2 ", " nf=1 "))
    res = lvs(gds, "fault_nf", sch, BUILD)
    assert res.match_unique and not res.property_errors, res
    assert res.finger_mismatch and not res.clean, res
    good = lvs(write_gds(_draw(key)[0], BUILD / f"{key}.gds"), key, _draw(key)[1], BUILD)
    assert good.clean and good.fingers == 4 and not good.finger_mismatch, good


def test_rc_extracted_chain_simulates_next_to_schematic() -> None:
    """Extracted wiring adds R and C: the chain's delay into a small load grows, a little.
    Every net's capacitance in the RC netlist is the C-only extraction's, within a few %."""
    key = "predriver"
    top, sch = _draw(key)
    gds = write_gds(top, BUILD / f"{key}_pex.gds")
    rc = pex(gds, key, BUILD / "pex")
    assert rc.resistors > 0 and rc.capacitors > 0 and rc.total_c_f > 0
    assert not rc.net_errors(), rc.net_errors()
    assert rc.total_c_f == pytest.approx(rc.c_only_total_c_f, rel=0.05)
    assert len(rc.net_c_f) > 5 and rc.worst_net()[1] < 0.05
    common = dict(models=model_lib_line("tt"), temp_c=27.0, vdd_v=1.8, subckt=key,
                  load_f=20e-15, period_s=2e-9, tstop_s=5e-9)
    recs = run_jobs([Job("schematic", render("predriver_tran.cir", netlist=sch, **common), 1),
                     Job("extracted", render("predriver_tran.cir", netlist=rc.netlist, **common), 1)],
                    "signoff pex")
    sch_rec, ext_rec = recs[0][0], recs[1][0]
    for k in ("tpd_r", "tpd_f", "tr", "tf"):
        assert sch_rec[k] < ext_rec[k] < 3 * sch_rec[k], (k, sch_rec, ext_rec)

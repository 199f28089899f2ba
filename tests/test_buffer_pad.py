"""Pad side of the buffer: output stage, floating n-well, VDDIO detector, and the overstress,
leakage and VD-spike benches (uxio.char.buffer_pad) in their short form, with the CVD fault."""
from __future__ import annotations

from pathlib import Path

import pytest

from uxio.char import buffer_pad as bp
from uxio.circuit.block import Block
from uxio.circuit.output_stage import OutputStage
from uxio.circuit.vddio_detector import VddioDetector
from uxio.configs import get_config
from uxio.faults import buffer_pad as fb
from uxio.kit.devices import Mosfet, ParameterError
from uxio.views.spice import netlist

BUILD = Path(__file__).resolve().parents[1] / "build" / "test_buffer_pad"
CFG = get_config("default")


def test_stage_ports_are_the_published_contract():
    assert OutputStage.ports == ("vddio", "vddi", "vss", "pad", "vd", "vdg", "vdp", "vdn", "vbh",
                                 "vbl", "gp_a", "gp_b", "gp_c", "gn_a", "gn_b", "gn_c")
    assert VddioDetector.ports == ("vddio", "vddi", "vss", "vd", "vdg", "vdp", "vdn", "vbh",
                                   "vbl")


def test_stage_netlist_names_mp18_and_carries_diffusion():
    text = netlist(OutputStage())
    assert "XMP18 " in text and ".subckt floating_nwell" in text
    mn3 = next(l for l in text.splitlines() if l.startswith("XMN3 "))
    assert " ad=" in mn3 and " ps=" in mn3


def test_cvd_plates_validated():
    assert "XCVD " not in netlist(VddioDetector(n_cvd=0))
    with pytest.raises(ParameterError, match="n_cvd"):
        VddioDetector(n_cvd=-1)


def test_flat_device_list_covers_every_mosfet_with_ngspice_node_names():
    dut = bp.PadSide()
    devs = bp.flat_mosfets(dut, "xdut", {p: p for p in dut.ports})
    leaves = [c for _, c in dut.walk() if isinstance(c, Mosfet)]
    assert len(devs) == len(leaves) > 50
    mp18 = next(d for d in devs if d.path.endswith(".MP18"))
    assert mp18.nodes == {"d": "xdut.xxst.nwf", "g": "xdut.xxst.m2p", "s": "pad",
                          "b": "xdut.xxst.nwf"}
    pairs = bp.pairs_of(devs, "vddio")
    assert {p.cls for p in pairs} == {"oxide", "junction", "well"}


def test_prbs7_is_maximal_length():
    bits = bp.prbs7(254)
    assert bits[:127] == bits[127:] and sum(bits[:127]) == 64


def test_faults_are_derived_from_the_dataclasses():
    pad = bp.PadSide()
    assert fb.cvd_deleted(pad).detector.n_cvd == 0
    assert fb.cvd_deleted(pad).stage == pad.stage
    opened = fb.mp18_open(pad)
    assert "XMP18 nwf mid open18 nwf" in netlist(opened.stage)
    assert opened.detector == pad.detector


@pytest.fixture(scope="module")
def short() -> list[dict]:
    return bp.run_transients(CFG, bp.points(CFG, "short"), BUILD)


def test_short_form_points_are_tt_and_the_two_hand_extremes():
    assert [p.label for p in bp.points(CFG, "short")] == [
        "tt/1.80V/27C/VDDIO3.6", "ss/1.62V/-40C/VDDIO3.6", "ff/1.98V/125C/VDDIO3.6"]
    assert len(bp.points(CFG, "full")) == 45


def test_overstress_at_typical_has_margin(short):
    tt = short[0]
    worst = tt["steady_oxide"][0]
    assert worst["v"] <= 1.93, worst
    assert tt["steady_junction"][0]["v"] < 5.5       # the kit's *_05v5 junction rating


def test_overstress_at_the_extremes_within_the_rail_kick(short):
    # At VDD_int 1.98 V a core-domain gate kicked a few tens of mV past its rail sets the worst
    # pair; every pair stays within 40 mV of 1.98 V in the PRBS, OE and receive transient.
    for r in short:
        assert r["steady_oxide"][0]["v"] <= 1.98 + 0.04, (r["label"], r["steady_oxide"][0])


def test_vd_spike_within_aim_at_every_short_point(short):
    for r in short:
        assert 0 < r["vd_spike_mv"] <= 80.0, (r["label"], r["vd_spike_mv"])
        assert abs(r["vd0_v"] - 1.8) < 0.05


def test_cvd_deleted_breaks_the_vd_spike_row():
    p = bp.points(CFG, "short")[2]
    r = bp.run_transients(CFG, [p], BUILD / "cvd_deleted", fb.cvd_deleted(bp.PadSide()))[0]
    assert r["vd_spike_mv"] > 100.0


def test_leakage_short_form_within_aim():
    res = bp.run_leakage(CFG, bp.leakage_points(CFG, "short"), BUILD)
    assert len(res) == 4
    for r in res:
        assert r["leak_ua"] <= 0.8, r
        assert r["i_pad_high_ua"] > 0        # current flows into a pad held at VDDIO


def test_rows_and_slew_from_the_short_form(short):
    leak = bp.run_leakage(CFG, bp.leakage_points(CFG, "short")[:1], BUILD)
    rws, figs = bp.rows(short, leak)
    assert [r.id for r in rws] == ["overstress", "vd_spike", "leakage"]
    assert rws[1].pass_ and rws[2].pass_
    assert {f.name for f in figs} >= {"overstress during the VDDIO ramp 1.8 -> 3.6 V"}
    # the slowest point with every leg on still edges faster than 0.4 V/ns x 1.25 in both modes
    ss = short[1]
    assert all(ss[f"sr_{e}_{m}_v_per_ns"] >= 0.5 for e in ("rise", "fall") for m in ("36", "18"))

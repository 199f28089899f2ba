"""Pad side of the buffer: output stage, floating n-well, VDDIO detector, and the overstress,
leakage and VD-spike benches (uxio.char.buffer_pad) in their short form, with the CVD fault."""
from __future__ import annotations

import dataclasses
from pathlib import Path

import pytest

from uxio.char import buffer as bchar
from uxio.char import buffer_pad as bp
from uxio.circuit.output_stage import OutputStage
from uxio.circuit.vddio_detector import VddioDetector
from uxio.configs import get_config
from uxio.faults import buffer_pad as fb
from uxio.kit.devices import Mosfet, ParameterError
from uxio.spec.check import open_figures
from uxio.char._common import write_netlist
from uxio.sim.ngspice import model_lib_line, render, run_deck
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
def short(short_results):
    """The buffer's short form (the main job's when fresh): overstress and VD spike on the
    whole OutputBuffer, leakage on its pad side, the MP18-opened fault."""
    return short_results("buffer")


def _kind(res, kind: str) -> list[dict]:
    return [p for p in res.points if p.get("kind") == kind]


def test_short_form_points_are_tt_and_the_two_hand_extremes(short):
    assert [p.label for p in bp.points(CFG, "short")] == [
        "tt/1.80V/27C/VDDIO3.6", "ss/1.62V/-40C/VDDIO3.6", "ff/1.98V/125C/VDDIO3.6"]
    assert len(bp.points(CFG, "full")) == 45
    assert [p["label"] for p in _kind(short, "overstress")] == [
        p.label for p in bp.points(CFG, "short")]


def test_every_device_of_the_buffer_is_watched():
    buf = bchar.block(CFG)
    devs = bp.flat_mosfets(buf.out, "xdut", {p: p for p in buf.out.ports})
    assert len(devs) == sum(isinstance(c, Mosfet) for _, c in buf.out.walk())
    assert {d.path.split(".")[1] for d in devs} == {"XXVD", "XXCORE", "XXOS"}


def test_overstress_at_typical_within_the_limit(short):
    tt = _kind(short, "overstress")[0]
    assert tt["corner"] == "tt"
    assert 1.8 < tt["steady_oxide_v"] <= 1.98, tt["steady_oxide_at"]
    assert tt["steady_junction_v"] < 5.5       # the kit's *_05v5 junction rating


def test_overstress_row_holds_the_worst_window(short):
    row = next(r for r in short.rows if r.id == "overstress")
    os_ = _kind(short, "overstress")
    worst = max(p[f"{w}_oxide_v"] for p in os_ for w in bp.ROW_WINDOWS)
    assert row.value == pytest.approx(worst, abs=1e-4)
    assert row.worst["window"] in bp.ROW_WINDOWS and row.worst["device"].startswith("XDUT.")
    # both power-ups are in the row; the live mode ramps are reported beside it
    assert set(bp.ROW_WINDOWS) == {"steady", "power_up_io", "power_up_core"}
    assert all(p[f"{w}_oxide_v"] > 0 for p in os_ for w in bp.WINDOWS)


def test_stimulus_powers_up_each_supply_with_the_other_on():
    w = bp.Stimulus(ramp_s=0.5e-6, data=bp.SHORT_STRESS).waves()
    ph, vio, vdi = w["phases"], dict(w["vio"]), dict(w["vdi"])
    t0, t1 = ph["power_up_io"]
    assert vio[t0] == 0.0 and vdi[t0] == 1.8 and max(v for t, v in w["vio"] if t <= t1) == 3.6
    t0, t1 = ph["power_up_core"]
    assert [v for t, v in w["vdi"] if t0 < t < t1].count(0.0) == 2
    assert all(v == 3.6 for t, v in w["vio"] if t0 <= t <= t1)


def test_vd_settles_and_spikes_within_the_row(short):
    for r in _kind(short, "overstress"):
        assert abs(r["vd0_v"] - 1.8) < 0.05, r["label"]
        assert 0 < r["vd_spike_mv"] <= 80.0, (r["label"], r["vd_spike_mv"])


def test_cvd_deleted_breaks_the_vd_spike_row():
    p = bp.points(CFG, "short")[2]
    buf = bchar.block(CFG)
    r = bp.run_transients(CFG, [p], BUILD / "cvd_deleted", fb.cvd_deleted(buf.out),
                          "buffer, CVD deleted")[0]
    assert r["vd_spike_mv"] > 100.0


def test_leakage_short_form_within_aim(short):
    res = _kind(short, "leakage")
    assert [(r["corner"], r["vddi_v"]) for r in res] == [
        ("tt", 1.62), ("tt", 1.98), ("ff", 1.62), ("ff", 1.98)]
    for r in res:
        assert r["temp_c"] == 125.0 and r["leak_ua"] <= 0.8, r
        assert r["i_pad_high_ua"] > 0        # current flows into a pad held at VDDIO


def test_rows_and_slew_from_the_short_form(short):
    ids = [r.id for r in short.rows]
    # (the area row is judged on the layout: the extracted column, not these rows)
    assert {"overstress", "vd_spike", "leakage"} <= set(ids)
    by = {r.id: r for r in short.rows}
    assert by["vd_spike"].pass_ and by["leakage"].pass_
    names = {f.name for f in short.figures}
    assert {"overstress at power-up: VDDIO 0 -> 3.6 V, VDD_int on",
            "overstress at power-up: VDD_int off and 0 -> on, VDDIO at 3.6 V",
            "overstress during a live VDDIO ramp 1.8 -> 3.6 V (not a use case, reported)",
            "overstress in PRBS, OE and receive"} <= names
    # the slowest point with every leg on still edges faster than 0.4 V/ns x 1.25 in both modes
    ss = _kind(short, "overstress")[1]
    assert all(ss[f"sr_{e}_{m}_v_per_ns"] >= 0.5 for e in ("rise", "fall") for m in ("36", "18"))


def test_mp18_fault_is_measured_and_listed_unless_caught(short):
    (f,) = [f for f in short.faults if f.name == fb.MP18_OPEN]
    assert f.row == "leakage" and f.value > 0
    res = short.as_json()
    listed = [x for x in open_figures([res], ["buffer"], []) if x.startswith("FAULT MISSED")]
    assert bool(listed) == (not f.caught)


def _rails_18(det: VddioDetector, name: str) -> dict:
    """The detector's rails in the 1.8 V mode at its weakest point for the mode switches: slow
    devices, VDDIO = VDD_int = 1.62 V, -40 C."""
    net, sub = write_netlist(det, BUILD, name)
    deck = render("vddio_detector_rails.cir", models=model_lib_line("ss"), netlist=net,
                  subckt=sub, temp_c=-40, vddio_v=1.62, vdd_v=1.62, ramp_s=100e-9,
                  tstop_s=400e-9)
    return run_deck(deck, name, 1)[0]


def test_vbh_reaches_vddio_in_the_18_mode_at_ss_cold():
    """In the 1.8 V mode vbh must sit at VDDIO: MTNH (gate m1p = VDDIO while the pad is high)
    drains MN3's gate down to vbh, and at vbh 0.87 V the light-load buffer's fall after seven
    ones took 6 ns (data rate 74 MHz). The old 1 um MNH2 (its gate one diode above 0, about
    its threshold) is the case this test must catch."""
    good = _rails_18(VddioDetector(), "vddio_det.spice")
    assert good["vbh"] >= 0.95 * 1.62, good
    assert abs(good["vd"]) < 0.05 and good["vdn"] > 1.55, good
    old = dataclasses.replace(VddioDetector(), w_mnh2_um=1.0)
    bad = _rails_18(old, "vddio_det_mnh2_1um.spice")
    assert bad["vbh"] < 0.7 * 1.62, bad

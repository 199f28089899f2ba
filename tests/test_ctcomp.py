"""Continuous-time comparator: spec rows from the short characterization, physics the loop
must show, MC repeatability, hand analysis beside simulation, and a planted fault."""
import dataclasses
import math

import pytest

from uxio.char import ctcomp as char
from uxio.circuit.ctcomp import BetaRef, CtComparator
from uxio.configs import get_config
from uxio.hand import ctcomp as hand
from uxio.kit.devices import ParameterError
from uxio.sim.ngspice import model_lib_line, render, run_deck
from uxio.spec.table import row

CFG = get_config("default")


@pytest.fixture(scope="module")
def res(short_results):
    return short_results("ctcomp")


def _row(res, rid):
    return next(r for r in res.rows if r.id == rid)


def test_rows_pass_and_carry_worst_condition(res):
    h, i = _row(res, "ctcomp_hysteresis"), _row(res, "ctcomp_current")
    assert h.pass_ and i.pass_, (h, i)
    assert row("ctcomp_hysteresis").passes(h.value) and row("ctcomp_current").passes(i.value)
    pvt = [p for p in res.points if "hys_mv" in p]
    # typical and the extreme points (char/ctcomp.py): cold and hot at the fast corner, hot
    # at the slow corner
    assert {(p["corner"], p["temp_c"]) for p in pvt} == {
        ("tt", 27.0), ("ff", min(CFG.temps_c)), ("ff", max(CFG.temps_c)), ("ss", max(CFG.temps_c))}
    assert i.value == pytest.approx(max(p["i_ua"] for p in pvt), abs=1e-3)
    # The row is the point nearest the window's edge; both extremes are figures.
    figs = {f.name: f.value for f in res.figures}
    hs = [p["hys_mv"] for p in pvt]
    assert figs["hysteresis, minimum over PVT"] == pytest.approx(min(hs), abs=1e-3)
    assert figs["hysteresis, maximum over PVT"] == pytest.approx(max(hs), abs=1e-3)
    assert h.value in (pytest.approx(min(hs), abs=1e-3), pytest.approx(max(hs), abs=1e-3))


def test_hysteresis_grows_with_absolute_temperature(res):
    # Weak-inversion loop: Vhys = 2 n UT ln(alpha), so it scales about with T in kelvin.
    ff = {p["temp_c"]: p["hys_mv"] for p in res.points if p.get("corner") == "ff"}
    tt = next(p["hys_mv"] for p in res.points if p.get("corner") == "tt")
    assert ff[-40.0] < tt < ff[125.0]
    ratio = ff[125.0] / ff[-40.0]
    assert 1.2 < ratio < (125 + 273.15) / (-40 + 273.15) * 1.2, ff


def test_loop_is_centred_and_responds(res):
    for p in (q for q in res.points if "hys_mv" in q):
        assert abs(p["trip_mid_mv"]) < 2.0, p  # no systematic offset without mismatch
        assert p["vdn_mv"] < char.vcm_v(CFG) * 1e3 < p["vup_mv"], p
        assert 0 < p["t_resp_ns"] < 20e3, p


def test_mc_offset_figures(res):
    figs = {f.name: f for f in res.figures}
    s = figs["offset sigma (MC)"]
    assert s.worst["runs"] == CFG.mc_runs_short and s.worst["seeds"] == [CFG.seed, CFG.seed + 1]
    assert 0.3 < s.value < 15.0
    mc = res.points[-1]
    assert len(set(round(v, 6) for v in mc["mc_offset_mv"])) > CFG.mc_runs_short // 2


def test_hand_analysis_beside_simulation(res):
    # Stated factors: the hand model's reference current and input gm/Id (body tied to source)
    # are first order; a sizing change they do not explain moves the ratio out of these bands.
    h = res.hand
    for key, lo, hi in (("hysteresis_mv (tt, 27 C)", 0.7, 1.5),
                        ("current_ua (tt, 27 C, out high)", 0.6, 1.5),
                        ("offset_sigma_mv (tt_mm)", 0.5, 2.0)):
        r = h[key]["hand"] / h[key]["sim"]
        assert lo < r < hi, (key, h[key])


def test_hand_hysteresis_follows_alpha():
    c = CtComparator()
    wider = dataclasses.replace(c, cross_units=c.cross_units + 1)
    assert hand.hysteresis_mv(wider) / hand.hysteresis_mv(c) == pytest.approx(
        math.log(wider.alpha) / math.log(c.alpha), rel=1e-6)


def _point(dut, tmp_path):
    net, sub = char.write_netlist(dut, tmp_path)
    deck = render("ctcomp_hys.cir", models=model_lib_line("tt"), netlist=net, subckt=sub,
                  vcm_v=char.vcm_v(CFG), vdd_nom_v=CFG.vdd_int_v, **char.ramp(),
                  temps_c="27", vdd_v=f"{CFG.vdd_int_v:g}")
    return deck


def test_planted_fault_no_feedback_fails_the_row(tmp_path):
    """Cross-coupled pair cut to the diode's size (alpha = 1): no hysteresis, row fails."""
    bad = dataclasses.replace(CtComparator(), cross_units=CtComparator().diode_units)
    (r,) = run_deck(_point(bad, tmp_path), "ctcomp fault alpha=1", 1)
    hys = (r["vup"] - r["vdn"]) * 1e3
    assert not row("ctcomp_hysteresis").passes(hys), hys


def test_monte_carlo_repeats_with_same_seed(res, tmp_path):
    """A fresh 3-run deck with the fixture's first seed repeats its first 3 runs exactly;
    the fixture's second seed gave different ones."""
    net, sub = char.write_netlist(CtComparator(), tmp_path)
    deck = render("ctcomp_mc.cir", models=model_lib_line("tt_mm"), netlist=net, subckt=sub,
                  temp_c=27.0, vdd_v=CFG.vdd_int_v, vcm_v=char.vcm_v(CFG), seed=CFG.seed, runs=3,
                  **char.ramp())
    again = [((r["vup"] + r["vdn"]) / 2 - char.vcm_v(CFG)) * 1e3
             for r in run_deck(deck, "ctcomp mc repeat", 3)]
    mc = res.points[-1]["mc_offset_mv"]
    first = CFG.mc_runs_short // char.MC_PARTS + (1 if CFG.mc_runs_short % char.MC_PARTS else 0)
    assert again == mc[:3]
    assert mc[first:first + 3] != mc[:3]


@pytest.mark.parametrize("make, field", [
    (lambda: CtComparator(cross_units=0), "cross_units"),
    (lambda: CtComparator(tail_units=17), "tail_units"),
    (lambda: BetaRef(k_ratio=1), "k_ratio"),
    (lambda: CtComparator(l_in_um=0.1), "l_um"),
])
def test_bad_parameters_are_named(make, field):
    with pytest.raises(ParameterError, match=field):
        make()

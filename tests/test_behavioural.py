"""Verilog-A comparator views: the models' own laws (closed form vs OpenVAF in ngspice), their
supply awareness, and the agreement with the transistor netlists, including the planted fault."""
from __future__ import annotations

import pytest

from uxio.agree import comparators as cmp
from uxio.agree.logic import extreme_points
from uxio.circuit.ctcomp import CtComparator
from uxio.circuit.strongarm import StrongArm
from uxio.configs import get_config
from uxio.faults.behavioural import perturb_strongarm
from uxio.sim.ngspice import REPO, render, run_deck, run_jobs
from uxio.sim.pvt import Pvt
from uxio.views.veriloga import (CT_PARAMS, SA_PARAMS, CtCompModel, StrongArmModel, ctcomp_va,
                                 strongarm_va)

BUILD = REPO / "build" / "test_behavioural"
CFG = get_config("default")


@pytest.fixture(scope="module")
def osdi():
    return {"sa": cmp.compile_va(strongarm_va(StrongArm(), StrongArmModel()), BUILD, "strongarm"),
            "ct": cmp.compile_va(ctcomp_va(CtComparator(), CtCompModel()), BUILD, "ctcomp")}


def test_strongarm_model_follows_its_delay_law(osdi):
    m = StrongArmModel(tau_s=30e-12, gain_per_v=20.0, v_floor_v=2e-3, neg_ratio=0.7, t_clk_s=90e-12)
    (recs,) = run_jobs([cmp._sweep(Pvt("tt"), CFG, osdi["sa"], cmp.CHECK_VODS_V, model=m)], "va")
    for r in recs[:-1]:
        assert r["dl"] == pytest.approx(m.decision_delay_s(r["vod"]), rel=0.02)
        assert (r["sq"] > CFG.vdd_int_v / 2) == (r["vod"] > 0)


def test_ctcomp_model_follows_its_delay_law_and_hysteresis(osdi):
    m = CtCompModel(vos_v=2e-3, vhys_v=20e-3, tau_rise_s=1e-6, tau_fall_s=0.5e-6,
                    v_knee_v=0.01, p_exp=1.5, t_out_rise_s=80e-9, t_out_fall_s=60e-9,
                    iq_lo_a=2e-6, iq_hi_a=3e-6)
    (recs,) = run_jobs([cmp._ct_deck(Pvt("tt"), CFG, osdi["ct"], model=m)], "va")
    f = cmp._ct_figures(recs, cmp.CT_VREF_FRAC * CFG.vdd_int_v)
    up, dn = m.vos_v + m.vhys_v / 2, m.vos_v - m.vhys_v / 2
    for k, od in enumerate(cmp.CT_ODS_V):
        assert f["dr"][k] == pytest.approx(m.decision_delay_s(od - up, True), rel=0.03)
        assert f["df"][k] == pytest.approx(m.decision_delay_s(od + dn, False), rel=0.03)
    # On the slow ramp the trip points sit just past the thresholds, by less than the ramp
    # travels in the delay at zero overdrive.
    lag = 2 * cmp.CT_SPAN_V / cmp.CT_T_SLOW_S * m.decision_delay_s(0.0)
    assert 0 < f["up_s"] - up < lag
    assert 0 < dn - f["dn_s"] < lag
    assert f["iq_hi"] == pytest.approx(3e-6, rel=1e-3) and f["iq_lo"] == pytest.approx(2e-6, rel=1e-3)


@pytest.mark.parametrize("vdd_v", [0.0, 1.8])
def test_models_drive_low_without_supply(osdi, vdd_v):
    deck = render("va_supply_off.cir", vdd_v=vdd_v, sa_osdi=osdi["sa"], ct_osdi=osdi["ct"],
                  sa_params=cmp.va_params(StrongArmModel(), SA_PARAMS),
                  ct_params=cmp.va_params(CtCompModel(), CT_PARAMS))
    (r,) = run_deck(deck, "supply", 1)
    if vdd_v == 0:
        assert max(abs(r[k]) for k in ("outp", "outn", "sq", "q", "out", "iq")) < 1e-6
    else:  # powered, inp > inn: outn falls, the latch and the CT output go high, current drawn
        assert r["outn"] < 0.2 and r["outp"] > 1.6 and r["sq"] > 1.6 and r["out"] > 1.6
        assert r["iq"] < -1e-6


@pytest.fixture(scope="module")
def strongarm_runs():
    return cmp.strongarm_transistor(CFG, BUILD)


def test_strongarm_agrees_over_corners_and_monte_carlo(strongarm_runs):
    res = cmp.check_strongarm(strongarm_runs)
    assert res.ok, res.summary()
    assert len(strongarm_runs.mc) == CFG.mc_runs_short
    assert res.compared == len(extreme_points(CFG)) * (len(cmp.CHECK_VODS_V) + 1) + CFG.mc_runs_short
    # The offsets really vary run to run (the model was given each run's own).
    vos = [x["vos"] for x in strongarm_runs.mc]
    assert max(vos) - min(vos) > 4 * cmp.TRIP_TOL_V


def test_perturbed_behavioural_parameter_breaks_agreement(strongarm_runs):
    res = cmp.check_strongarm(strongarm_runs, perturb=perturb_strongarm)
    assert not res.ok
    assert res.max_error["delay_rel"] > cmp.DELAY_TOL


def test_ctcomp_agrees_over_corners():
    res = cmp.check_ctcomp(CFG, BUILD)
    assert res.ok, res.summary()
    assert res.max_error["hys_rel"] <= cmp.CT_TOL

"""Hot flag: trip temperature in its chosen window at every corner, hysteresis in kelvin from
the comparator's, hand analysis beside simulation, and a planted fault."""
import dataclasses

import pytest

from uxio.char import hotflag as char
from uxio.circuit.hotflag import HotFlag
from uxio.configs import get_config
from uxio.kit.devices import ParameterError
from uxio.sim.ngspice import model_lib_line, render, run_deck

CFG = get_config("default")
TRIP_WINDOW_C = (100.0, 110.0)  # chosen in circuit/hotflag.py


@pytest.fixture(scope="module")
def res(tmp_path_factory):
    return char.characterize(CFG, "short", tmp_path_factory.mktemp("hotflag"))


def _fig(res, start):
    return next(f for f in res.figures if f.name.startswith(start))


def test_trip_in_window_at_every_corner(res):
    nom = [p for p in res.points if p["vdd_scale"] == 1.0]
    assert {p["corner"] for p in nom} == set(CFG.corners)
    for p in nom:
        assert TRIP_WINDOW_C[0] - 2 <= p["t_up_c"] <= TRIP_WINDOW_C[1] + 2, p
        # The flag falls back cooler than it rose: hysteresis from the comparator's.
        assert 5.0 < p["hys_k"] < 20.0, p
        # At the trip VBE sits below the tap by half the comparator's hysteresis.
        assert 0.004 < p["vtap_v"] - p["vbe_trip_v"] < 0.016, p
    assert _fig(res, "trip temperature spread").value < 10.0


def test_vbe_falls_about_2mv_per_kelvin(res):
    s = res.hand["VBE slope mV/K"]["sim"]
    assert -2.4 < s < -1.6


def test_trip_follows_vdd(res):
    # The tap is a VDD fraction: a higher VDD raises it, so VBE reaches it at a lower temperature.
    tt = sorted((p for p in res.points if p["corner"] == "tt"), key=lambda p: p["vdd_scale"])
    assert [p["vdd_scale"] for p in tt] == [pytest.approx(0.9), 1.0, pytest.approx(1.1)]
    assert tt[0]["t_up_c"] > tt[1]["t_up_c"] > tt[2]["t_up_c"]


def test_hand_analysis_beside_simulation(res):
    h = res.hand
    assert abs(h["trip temperature C (tt, nominal VDD)"]["hand"]
               - h["trip temperature C (tt, nominal VDD)"]["sim"]) < 10.0
    r = h["flag hysteresis K (tt)"]["hand"] / h["flag hysteresis K (tt)"]["sim"]
    assert 0.7 < r < 1.6, h
    assert h["VBE slope mV/K"]["hand"] == pytest.approx(h["VBE slope mV/K"]["sim"], rel=0.15)


def test_planted_fault_bias_doubled_moves_trip(res, tmp_path):
    """Twice the emitter current raises VBE by UT ln 2: the flag trips ~9 K hotter."""
    bad = dataclasses.replace(HotFlag(), bias_units=2)
    net, sub = char.write_netlist(bad, tmp_path)
    deck = render("hotflag_temp.cir", models=model_lib_line("tt"), netlist=net, subckt=sub,
                  vdd_nom_v=CFG.vdd_int_v, vdd_v=f"{CFG.vdd_int_v:g}", t_lo_c=20.0,
                  t_hi_c=150.0, t_step_c=char.T_STEP_C)
    t_bad = run_deck(deck, "hotflag bias x2", 1)[0]["tup"]
    base = next(p["t_up_c"] for p in res.points if p["corner"] == "tt" and p["vdd_scale"] == 1.0)
    assert 5.0 < t_bad - base < 15.0, (base, t_bad)
    assert not TRIP_WINDOW_C[0] <= t_bad <= TRIP_WINDOW_C[1]


def test_bad_parameters_are_named():
    with pytest.raises(ParameterError, match="pnp_count"):
        HotFlag(pnp_count=0)

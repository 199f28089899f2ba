"""Hot flag: trip temperature in its chosen window at every corner, its move over VDD +-tol
inside the stated window, hysteresis in kelvin from the comparator's, hand analysis beside
simulation, and a planted fault."""
import dataclasses

import pytest

from uxio.char import hotflag as char
from uxio.circuit.hotflag import HotFlag
from uxio.configs import get_config
from uxio.kit.devices import ParameterError
from uxio.sim.ngspice import model_lib_line, render, run_deck

CFG = get_config("default")
TRIP_WINDOW_C = (100.0, 110.0)  # at nominal VDD, every corner; chosen in circuit/hotflag.py
MOVE_WINDOW_K = 6.0  # over corners x VDD +-tol, from the typical trip
HAND_TRIP_K = 10.0  # hand trip temperature within this of simulation


@pytest.fixture(scope="module")
def res(short_results):
    return short_results("hotflag")


def _fig(res, start):
    return next(f for f in res.figures if f.name.startswith(start))


def _tt_nom(res):
    return next(p for p in res.points if p["corner"] == "tt" and p["vdd_scale"] == 1.0)


def test_trip_in_window_at_every_corner(res):
    nom = [p for p in res.points if p["vdd_scale"] == 1.0]
    assert {p["corner"] for p in nom} == set(CFG.corners)
    for p in nom:
        assert TRIP_WINDOW_C[0] <= p["t_up_c"] <= TRIP_WINDOW_C[1], p
    assert _fig(res, "trip temperature spread").value < 4.0


def test_trip_moves_little_with_vdd(res):
    """vref is I*R, not a VDD fraction: at VDD +-tol, at every corner, the trip stays within
    the window around the typical one (it moved 48 K with the VDD ladder tap)."""
    base = _tt_nom(res)["t_up_c"]
    scales = sorted({p["vdd_scale"] for p in res.points})
    assert scales == [pytest.approx(1 - CFG.vdd_tol), 1.0, pytest.approx(1 + CFG.vdd_tol)]
    assert len(res.points) == 3 * len(CFG.corners)
    for p in res.points:
        assert abs(p["t_up_c"] - base) <= MOVE_WINDOW_K, p
    for c in CFG.corners:
        lo, _, hi = sorted((p for p in res.points if p["corner"] == c),
                           key=lambda p: p["vdd_scale"])
        # vref at 27 C moves under 1.5 mV per 1 % of VDD (the 0.28 VDD tap moved 5 mV per 1 %).
        mv_per_pct = 1e3 * (hi["vref27_v"] - lo["vref27_v"]) / (100 * (hi["vdd_scale"]
                                                                        - lo["vdd_scale"]))
        assert 0 < mv_per_pct < 1.5, (c, mv_per_pct)
    assert abs(_fig(res, "largest trip move").value) <= MOVE_WINDOW_K


def test_hysteresis_and_current(res):
    for p in res.points:
        # The flag falls back cooler than it rose by a few kelvin.
        assert 3.0 < p["hys_k"] < 12.0, p
        # At the trip vref sits above VBE by about half the comparator's hysteresis.
        assert 0.004 < p["vref_trip_v"] - p["vbe_trip_v"] < 0.02, p
        assert p["idd27_ua"] < 5.0, p


def test_vbe_falls_about_2mv_per_kelvin(res):
    s = res.hand["VBE slope mV/K"]["sim"]
    assert -2.4 < s < -1.6


def test_vref_is_ptat_like(res):
    """vref rises with temperature, roughly as absolute temperature (I*R of the beta multiplier)."""
    for p in res.points:
        ratio = p["vref_trip_v"] / p["vref27_v"]
        t_ratio = (p["t_up_c"] + 273.15) / 300.15
        assert 1.0 < ratio < t_ratio * 1.1, p


def test_hand_analysis_beside_simulation(res):
    h = res.hand
    assert h["reference voltage vref V at 27 C (tt, nominal VDD)"]["hand"] == pytest.approx(
        h["reference voltage vref V at 27 C (tt, nominal VDD)"]["sim"], rel=0.1)
    trip = h["trip temperature C (tt, nominal VDD)"]
    assert abs(trip["hand"] - trip["sim"]) < HAND_TRIP_K, h
    r = h["flag hysteresis K (tt)"]["hand"] / h["flag hysteresis K (tt)"]["sim"]
    assert 0.6 < r < 1.8, h
    assert h["VBE slope mV/K"]["hand"] == pytest.approx(h["VBE slope mV/K"]["sim"], rel=0.15)


def test_planted_fault_bias_doubled_moves_trip(res, tmp_path):
    """Twice the emitter current raises VBE by UT ln 2 (about 22 mV at 105 C): over the
    3.3 mV/K of vref - VBE the flag trips about 7 K hotter, out of the window."""
    bad = dataclasses.replace(HotFlag(), bias_units=2)
    net, _ = char.write_netlist(bad, tmp_path)
    deck = char.deck(CFG, bad, net, "tt", (CFG.vdd_int_v,), "short")
    t_bad = run_deck(deck, "hotflag bias x2", 1)[0]["tup"]
    base = _tt_nom(res)["t_up_c"]
    assert 4.0 < t_bad - base < 12.0, (base, t_bad)
    assert not TRIP_WINDOW_C[0] <= t_bad <= TRIP_WINDOW_C[1]


def test_bad_parameters_are_named():
    with pytest.raises(ParameterError, match="pnp_count"):
        HotFlag(pnp_count=0)
    with pytest.raises(ParameterError, match="r_units"):
        HotFlag(r_units=0)

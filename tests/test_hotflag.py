"""Hot flag: trip temperature in its chosen window at every corner, its move over VDD +-tol
inside the stated window, hysteresis in kelvin from the comparator's, hand analysis beside
simulation, the references' start-up (on in every DC solution, starts from a supply ramp, planted
fault without it), the mismatch Monte Carlo of the trip against its target, and planted faults."""
import dataclasses
import statistics

import pytest

from uxio.char import hotflag as char
from uxio.circuit.hotflag import HotFlag
from uxio.configs import get_config
from uxio.faults.hotflag import without_startup
from uxio.kit.devices import ParameterError
from uxio.sim.ngspice import run_deck

CFG = get_config("default")
TRIP_WINDOW_C = (100.0, 110.0)  # at nominal VDD, every corner; chosen in circuit/hotflag.py
MOVE_WINDOW_K = 6.0  # over corners x VDD +-tol, from the typical trip
HAND_TRIP_K = 10.0  # hand trip temperature within this of simulation


@pytest.fixture(scope="module")
def res(short_results):
    return short_results("hotflag")


def _fig(res, start):
    return next(f for f in res.figures if f.name.startswith(start))


def _trips(res):
    return char.trip_points(res.points)


def _tt_nom(res):
    return next(p for p in _trips(res) if p["corner"] == "tt" and p["vdd_scale"] == 1.0)


def test_trip_in_window_at_every_corner(res):
    nom = [p for p in _trips(res) if p["vdd_scale"] == 1.0]
    assert {p["corner"] for p in nom} == set(CFG.corners)
    for p in nom:
        assert TRIP_WINDOW_C[0] <= p["t_up_c"] <= TRIP_WINDOW_C[1], p
    assert _fig(res, "trip temperature spread").value < 4.0


def test_trip_moves_little_with_vdd(res):
    """vref is I*R, not a VDD fraction: at VDD +-tol, at every corner, the trip stays within
    the window around the typical one (it moved 48 K with the VDD ladder tap)."""
    base = _tt_nom(res)["t_up_c"]
    scales = sorted({p["vdd_scale"] for p in _trips(res)})
    assert scales == [pytest.approx(1 - CFG.vdd_tol), 1.0, pytest.approx(1 + CFG.vdd_tol)]
    assert len(_trips(res)) == 3 * len(CFG.corners)
    for p in _trips(res):
        assert abs(p["t_up_c"] - base) <= MOVE_WINDOW_K, p
    for c in CFG.corners:
        lo, _, hi = sorted((p for p in _trips(res) if p["corner"] == c),
                           key=lambda p: p["vdd_scale"])
        # vref at 27 C moves under 1.5 mV per 1 % of VDD (the 0.28 VDD tap moved 5 mV per 1 %).
        mv_per_pct = 1e3 * (hi["vref27_v"] - lo["vref27_v"]) / (100 * (hi["vdd_scale"]
                                                                        - lo["vdd_scale"]))
        assert 0 < mv_per_pct < 1.5, (c, mv_per_pct)
    assert abs(_fig(res, "largest trip move").value) <= MOVE_WINDOW_K


def test_hysteresis_and_current(res):
    for p in _trips(res):
        # The flag falls back cooler than it rose by a few kelvin.
        assert 3.0 < p["hys_k"] < 12.0, p
        # At the trip vref sits above VBE by about half the comparator's hysteresis.
        assert 0.004 < p["vref_trip_v"] - p["vbe_trip_v"] < 0.02, p
        assert p["idd27_ua"] < 6.0, p  # comparator 3.7 uA worst, own reference 1.4 uA


def test_vbe_falls_about_2mv_per_kelvin(res):
    s = res.hand["VBE slope mV/K"]["sim"]
    assert -2.4 < s < -1.6


def test_vref_is_ptat_like(res):
    """vref rises with temperature, roughly as absolute temperature (I*R of the beta multiplier)."""
    for p in _trips(res):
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


def _startup(res):
    return next(p["startup"] for p in res.points if "startup" in p)


def test_startup_on_in_every_dc_solution_and_from_power_up(res):
    """Both references of the block at ss and ff (where a DC temperature sweep had landed on
    the zero-current state) and every VDD: the operating point and the DC temperature sweep
    -40..150 C carry the on-state current, the loop cut finds one DC solution and a strong
    push out of nb = 0, and a supply ramp from 0 V ends on the on-state current."""
    rows = _startup(res)
    assert {r["corner"] for r in rows} >= {"ss", "ff"}
    for c in {r["corner"] for r in rows}:
        rs = [r for r in rows if r["corner"] == c]
        assert len({r["vdd_v"] for r in rs}) == 3, c
        for r in rs:
            if r["what"] == 0:  # operating point: about 0.5 uA each, off is pA
                assert r["i_h"] > 0.3e-6 and r["i_c"] > 0.3e-6, r
            elif r["what"] == 1:  # DC temperature sweep: never the zero-current state
                assert r["i_h_min"] > 0.3e-6 and r["i_c_min"] > 0.3e-6, r
            elif r["what"] == 2:  # loop cut: one zero crossing, start-up pushes > 1 uA
                assert r["nb_h_first"] == r["nb_h_last"] and r["nb_c_first"] == r["nb_c_last"]
                assert 0.3 < r["nb_h_first"] < 0.8 and 0.3 < r["nb_c_first"] < 0.8, r
                assert r["push0_h"] > 1e-6 and r["push0_c"] > 1e-6, r
            else:  # power-up: on-state current within 10 us of the ramp's end
                dc = next(d for d in rs if d["what"] == 1 and d["vdd_v"] == r["vdd_v"])
                for k in ("h", "c"):
                    assert dc[f"i_{k}_min"] * 0.98 < r[f"i_{k}_end"] < dc[f"i_{k}_max"] * 1.02, r
                    assert r[f"t_{k}"] < char.RISE_S + 10e-6, r


def test_startup_draw_and_trip_move(res):
    """Once started the start-up moves the trip by a fraction of a kelvin (MS2 is off: only
    its leakage enters the loop). Its draw is the two always-on pull-up chains, measured at
    0.2-0.3 uA each at 1.98 V: held here under 15% of the block's supply (not negligible;
    a pull-up switched off by the running reference would remove most of it)."""
    draw = _fig(res, "start-up draw once started")
    rows = [r for r in _startup(res) if r["what"] == 0]
    for r in rows:
        assert 0 < r["i_st"] < 0.15 * r["idd"], r
    assert draw.value == pytest.approx(max(r["i_st"] for r in rows) * 1e9, abs=0.01)
    assert abs(_fig(res, "trip move from the start-up").value) < 0.3


def test_planted_fault_without_startup_stays_off(res, tmp_path):
    """Without the start-up the operating point can still land on the on-state (Newton does),
    but the zero-current state is a DC solution: the loop cut finds no push out of nb = 0 and
    a cold supply ramp leaves both references off."""
    bad = without_startup(HotFlag())
    assert not char.has_startup(bad) and char.has_startup(HotFlag())
    net, _ = char.write_netlist(bad, tmp_path)
    rows = run_deck(char.startup_deck(CFG, bad, net, "ss", (CFG.vdd_int_v,), "short"),
                    "hotflag without start-up", char.STARTUP_RECORDS)
    for r in rows:
        if r["what"] == 2:
            assert r["push0_h"] < 1e-8 and r["push0_c"] < 1e-8, r
        if r["what"] == 3 and r["temp_c"] < 0:
            assert r["i_h_end"] < 1e-9 and r["i_c_end"] < 1e-9, r
    healthy = [r for r in _startup(res) if r["what"] == 2]
    assert min(min(r["push0_h"], r["push0_c"]) for r in healthy) > 100 * max(
        max(r["push0_h"], r["push0_c"]) for r in rows if r["what"] == 2)


def _mc(res):
    return next(p for p in res.points if "mc_trip_up_c" in p)


def test_mismatch_trip_within_target(res):
    """Target (circuit/hotflag.py): 3 sigma of the rising trip within MC_3SIGMA_K and every
    run within MC_WINDOW_C; the mean sits near the nominal trip."""
    mc = _mc(res)
    ups = mc["mc_trip_up_c"]
    assert len(ups) >= 10 and mc["mc_seeds"] == [CFG.seed, CFG.seed + 1]
    assert len({round(u, 4) for u in ups}) == len(ups)  # mismatch drawn for every run
    sd = statistics.stdev(ups)
    assert 0.3 < sd and 3 * sd <= char.MC_3SIGMA_K, sd
    assert all(char.MC_WINDOW_C[0] <= u <= char.MC_WINDOW_C[1] for u in ups), ups
    assert abs(statistics.mean(ups) - _tt_nom(res)["t_up_c"]) < 2 * sd
    for u, d in zip(ups, mc["mc_trip_dn_c"]):
        assert 2.0 < u - d < 12.0, (u, d)
    assert min(mc["mc_ref_ir_cold_v"]) > 0.02  # every run's reference on (I*R about 50 mV)
    assert _fig(res, "trip temperature sigma (MC)").value == pytest.approx(sd, abs=1e-3)


def test_mc_bench_matches_nominal_and_repeats(res, tmp_path):
    """Without mismatch (tt) the MC bench, reading the block's own comparator, gives the
    nominal trip of hotflag_temp.cir (a copy's trips); with mismatch the same seed repeats."""
    dut = HotFlag()
    net, _ = char.write_netlist(dut, tmp_path)
    (r,) = run_deck(char.mc_deck(CFG, dut, net, CFG.seed, 1, corner="tt"), "hotflag mc tt", 1)
    assert r["tup"] == pytest.approx(_tt_nom(res)["t_up_c"], abs=0.3)
    again = run_deck(char.mc_deck(CFG, dut, net, CFG.seed, 2), "hotflag mc repeat", 2)
    assert [a["tup"] for a in again] == _mc(res)["mc_trip_up_c"][:2]


def test_bad_parameters_are_named():
    with pytest.raises(ParameterError, match="pnp_count"):
        HotFlag(pnp_count=0)
    with pytest.raises(ParameterError, match="r_units"):
        HotFlag(r_units=0)

"""PVT detector in continuous operation: every cycle of a free-running clock from power-up,
Monte Carlo at the tightest point, hand beside simulation, ladder, planted fault."""

import pytest

from uxio.char import pvt_detector as char
from uxio.configs import get_config
from uxio.faults.strongarm import half_width_input
from uxio.hand import pvt_detector as hand
from uxio.spec.check import check

CFG = get_config("default")
HAND_SWING_FACTOR = 1.5  # hand Vc swing (from its start level) within this factor of simulation
LADDER_TAP_MV = 5.0  # lone ladder against the kit-formula hand taps, every point
RESET_RESIDUAL_MV = 1.0  # the capacitors start each charge within this of their reset level
MC_RIGHT_PCT = 99.0


@pytest.fixture(scope="module")
def short(short_results):
    return short_results("pvt_detector")


def _map(res):
    return [p for p in res.points if "corner" in p]


def _fig(res, name):
    return next(f for f in res.figures if f.name == name)


def test_short_points_right_in_every_cycle(short):
    """tt and the two extremes, each from power-up over at least 20 cycles of the 10 ns clock:
    the steady code is right and every cycle from the first valid one holds it."""
    pts = _map(short)
    assert [(p["corner"], p["vdd_scale"], p["temp_c"]) for p in pts] == [
        (p.corner, p.vdd_scale, p.temp_c) for p in char.points(CFG, "short")]
    for p in pts:
        assert len(p["codes"]) == char.CYCLES >= 20
        assert p["correct"], p
        assert p["first_valid"] <= char.MAX_FIRST_VALID, p
        steady = "".join(str(p[k]) for k in ("ps", "pf", "ns", "nf"))
        assert set(p["codes"][p["first_valid"] - 1:]) == {steady}, p["codes"]
        assert hand.is_correct(p["r_p"], p["r_n"], *map(int, steady))


def test_short_form_counts_points_right_in_every_cycle(short):
    """The row counts the 45 points of the full form; the short form's three points are a
    figure, so the row shows NOT MEASURED there instead of a count judged against 45."""
    fig = _fig(short, "detector code right in every cycle (short form points)")
    pts = _map(short)
    assert fig.value == sum(p["correct"] for p in pts)
    assert fig.worst["total"] == len(pts) and fig.worst["cycles"] == char.CYCLES
    assert not [r for r in short.rows if r.id == "detector_code"]
    (v,) = [v for v in check([short.as_json()]) if v.id == "detector_code"]
    assert v.status == "NOT MEASURED"


def test_codes_are_thermometer(short):
    # S can only be set when F is: a 1 asks for a leg, the second leg after the first
    for p in _map(short):
        assert p["ps"] <= p["pf"] and p["ns"] <= p["nf"], p


def test_reset_completes_every_cycle(short):
    """The capacitors are back at 0 V and VDD at the end of every reset phase (the first
    design's series resets drifted by 0.1-0.8 V over cycles)."""
    assert _fig(short, "end-of-reset residual, worst").value < RESET_RESIDUAL_MV
    for key, tau in hand.reset_tau(char.block(CFG), 1.62, "ss", -40.0).items():
        if key.startswith("tau"):
            assert hand.reset_tau(char.block(CFG))["window_ns"] / tau > 7, key


def test_monte_carlo_at_tightest_point(short):
    """Fixed-seed MC (mismatch on every device) at the tightest point: every run right, and
    the figures are what the stored draws give."""
    mc = next(p for p in short.points if "mc" in p)
    assert len(mc["correct"]) == char.MC_RUNS["short"] >= 10
    right = _fig(short, "MC fraction right at the tightest point")
    assert right.value == pytest.approx(100 * sum(mc["correct"]) / len(mc["correct"]))
    assert right.value >= MC_RIGHT_PCT
    sig = _fig(short, "MC margin in sigma at the tightest point")
    ms = mc[f"margin_{sig.worst['bit']}_v"]
    mean = sum(ms) / len(ms)
    sd = (sum((m - mean) ** 2 for m in ms) / (len(ms) - 1)) ** 0.5
    assert sig.value == pytest.approx(mean / sd, abs=0.01)
    assert sig.value > 0


def test_expected_code_definition():
    assert hand.expected_codes(1.0) == [(0, 1)]
    assert hand.expected_codes(0.6) == [(1, 1)]
    assert hand.expected_codes(1.6) == [(0, 0)]
    assert len(hand.expected_codes(2 ** 0.5)) == 2  # on a boundary either code is right


def test_ladder_matches_hand(short):
    assert _fig(short, "ladder tap error vs hand").value < LADDER_TAP_MV


def test_hand_vc_beside_simulation(short):
    vc = {k: v for k, v in short.hand.items() if k.startswith("Vc")}
    assert len(vc) == 2  # Vc1 and the Vc2 swing at tt, the short form's nominal point
    for name, v in vc.items():
        assert 1 / HAND_SWING_FACTOR < v["hand"] / v["sim"] < HAND_SWING_FACTOR, name
    lad = short.hand["ladder current tt 1.8 V 27 C (uA)"]
    assert abs(lad["hand"] / lad["sim"] - 1) < 0.02


def test_fault_changes_code(tmp_path):
    """The half-width input device in every comparator (an offset towards a 1 on every bit)
    at the tightest point, where a bit must be 0 by the smallest margin: the steady code
    there must be wrong. The healthy detector is right there (datasheet: all 45 points)."""
    dut = char.block(CFG)
    bad = char.measure(CFG, tmp_path, dut.with_comparator(half_width_input(dut.p.comp)),
                       [char.MC_POINT])[0]
    assert not bad["correct"], bad


def test_same_seed_same_draws(tmp_path):
    dut = char.block(CFG)
    nominal = {"vdd_v": CFG.vdd_int_v * char.MC_POINT.vdd_scale, "r_p": 1.0, "r_n": 1.0,
               "expected_p": hand.expected_codes(1.0), "expected_n": hand.expected_codes(1.0)}
    a = char.monte_carlo(CFG, tmp_path, dut, 2, nominal)
    b = char.monte_carlo(CFG, tmp_path, dut, 2, nominal)
    assert [d["vc1"] for d in a] == [d["vc1"] for d in b]
    assert [d["vr2"] for d in a] == [d["vr2"] for d in b]
    assert len({d["vc1"] for d in a}) == 2  # the two runs differ: mismatch is on

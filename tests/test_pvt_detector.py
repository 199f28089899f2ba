"""PVT detector: code map over the 45 points, hand beside simulation, ladder, planted fault."""
import dataclasses

import pytest

from uxio.char import pvt_detector as char
from uxio.configs import get_config
from uxio.faults.strongarm import half_width_input
from uxio.hand import pvt_detector as hand
from uxio.spec.check import check

CFG = get_config("default")
HAND_SWING_FACTOR = 1.5  # hand Vc swing (from its start level) within this factor of simulation
LADDER_TAP_MV = 5.0  # lone ladder against the kit-formula hand taps, every point


@pytest.fixture(scope="module")
def short(short_results):
    return short_results("pvt_detector")


def test_all_45_points_measured_and_row_counts_them(short):
    row = next(r for r in short.rows if r.id == "detector_code")
    assert len(short.points) == 45
    assert row.value == sum(hand.is_correct(p["r_p"], p["r_n"], p["ps"], p["pf"], p["ns"],
                                            p["nf"]) for p in short.points)
    assert row.worst["total"] == 45
    assert [v for v in check([short.as_json()]) if v.id == "detector_code"]


def test_codes_are_thermometer(short):
    # S can only be set when F is: a 1 asks for a leg, the second leg after the first
    for p in short.points:
        assert p["ps"] <= p["pf"] and p["ns"] <= p["nf"], p


def test_typical_and_extreme_points_correct(short):
    by = {(p["corner"], p["vdd_scale"], p["temp_c"]): p for p in short.points}
    for key in (("tt", 1.0, 27.0), ("ss", 0.9, 125.0), ("ff", 1.1, -40.0)):
        assert by[key]["correct"], by[key]


def test_expected_code_definition():
    assert hand.expected_codes(1.0) == [(0, 1)]
    assert hand.expected_codes(0.6) == [(1, 1)]
    assert hand.expected_codes(1.6) == [(0, 0)]
    assert len(hand.expected_codes(2 ** 0.5)) == 2  # on a boundary either code is right


def test_ladder_matches_hand(short):
    err = next(f for f in short.figures if f.name == "ladder tap error vs hand")
    assert err.value < LADDER_TAP_MV


def test_hand_vc_beside_simulation(short):
    vc = {k: v for k, v in short.hand.items() if k.startswith("Vc")}
    assert len(vc) == 10  # Vc1 and the Vc2 swing at each of the five corners
    for name, v in vc.items():
        assert 1 / HAND_SWING_FACTOR < v["hand"] / v["sim"] < HAND_SWING_FACTOR, name
    lad = short.hand["ladder current tt 1.8 V 27 C (uA)"]
    assert abs(lad["hand"] / lad["sim"] - 1) < 0.02


def test_fault_changes_code_map(short, tmp_path):
    """The half-width input device in every comparator: re-run the corner that holds the
    point closest to a threshold; some code there must change."""
    tight = min(short.points, key=lambda p: p["margin_v"])
    cfg = dataclasses.replace(CFG, corners=(tight["corner"],) if tight["corner"] == "tt"
                              else ("tt", tight["corner"]))
    dut = char.block(CFG)
    bad = char.measure(cfg, tmp_path, dut.with_comparator(half_width_input(dut.p.comp)))
    good = {(p["corner"], p["vdd_scale"], p["temp_c"]): p for p in short.points}
    changed = [p for p in bad if any(p[k] != good[(p["corner"], p["vdd_scale"], p["temp_c"])][k]
                                     for k in ("ps", "pf", "ns", "nf"))]
    assert changed


def test_references_are_the_tt_design(short):
    """The ladder's tap fractions are what design_refs derives from the tt corner alone; a
    resizing of charger or capacitor without redesigning the references fails here."""
    lad = char.block(CFG).ladder
    for name, frac in char.design_refs(short.points).items():
        assert abs(getattr(lad, name) - frac) < 0.015, (name, frac)

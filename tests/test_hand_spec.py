"""Milestone 1 spec freeze: a hand analysis per row, revisions at most once, frozen limits hold.

The buffer rows read the kit once (benches/hand_kit.cir, one ngspice per corner); the figures
asserted here come from those runs, not from numbers written into the test.
"""
from __future__ import annotations

import json

import pytest

from uxio.configs import get_config
from uxio.hand import buffer, freeze, spec_rows
from uxio.spec import table

CFG = get_config("default")
BUFFER_ROWS = ("data_rate", "slew_rate", "duty_cycle", "overstress", "leakage", "vd_spike",
               "nonoverlap_gap", "detector_code", "area")


def test_every_row_has_a_hand_function():
    assert set(spec_rows.HAND) == set(table.ROW_IDS)
    assert all(callable(f) for f in spec_rows.HAND.values())


def test_no_row_revised_twice_and_only_at_milestone_1():
    for r in table.ROWS:
        assert len(r.revisions) <= 1, r.id
        for v in r.revisions:
            assert v.milestone == 1 and len(v.reason.strip()) >= 40, r.id
    with pytest.raises(ValueError):
        table.SpecRow("x", "x", "V", "x", None, 1.0, "x", revisions=(
            table.Revision(1, None, 2.0, "a first engineering reason, long enough to count"),
            table.Revision(1, None, 3.0, "a second engineering reason, long enough to count")))


def test_frozen_limits_do_not_move():
    assert table.FROZEN, "milestone 1 froze the table"
    frozen = json.loads(freeze.FROZEN_FILE.read_text())
    assert frozen == freeze.snapshot(), (
        "a frozen limit, brief figure or revision changed: the table is frozen since milestone 1")


def test_edge_integral_matches_constant_current():
    # t = C dV / I for a constant current: 1 mA into 20 pF over 1 V is 20 ns.
    v, i = [0.0, 1.0, 2.0], [1e-3, 1e-3, 1e-3]
    assert buffer.integrate_inv(v, i, 0.5, 1.5) * 20e-12 == pytest.approx(20e-9, rel=1e-9)


@pytest.fixture(scope="module")
def hand():
    return {rid: spec_rows.HAND[rid](CFG) for rid in BUFFER_ROWS}


@pytest.mark.parametrize("rid", BUFFER_ROWS)
def test_buffer_verdict_agrees_with_table(hand, rid):
    h = hand[rid]
    r = table.row(rid)
    assert h.unit == r.unit
    # A confirmed row carries no revision; a revised row carries exactly the one revision, made
    # because the hand figure misses the brief's own figure.
    brief = table.SpecRow(r.id, r.parameter, r.unit, r.brief, r.min, r.max, r.conditions)
    if h.verdict == "confirm":
        assert not r.revisions, rid
    else:
        assert r.revisions and not brief.passes(h.value), (rid, h.value)


def test_every_buffer_row_meets_its_limit(hand):
    # Milestone 2's three-stack with pad-tracking gates meets overstress by hand (statically and
    # in its switching windows); the static-gate two-stack's 3.2 V switching D-S stays reported.
    for rid, h in hand.items():
        assert h.meets, (rid, h.value)
    o = spec_rows._buf(CFG).overstress
    assert o["switching_ds"]["v"] > 2.5 and o["three_stack"]["v"] <= 1.98 + 1e-9


def test_kit_reads_are_physical():
    b = spec_rows._buf(CFG)
    hot = b.points["ff_hi_hot"]
    ca, _ = hot.mim_f_per_um2_um
    assert 1.5e-15 < ca < 2.5e-15  # cap_mim_m3_1 is documented near 2 fF/um2
    io = hot.ioff_a_per_um
    assert io["pfet_01v8_hvt"] < io["pfet_01v8"] < io["pfet_01v8_lvt"]
    assert io["nfet_01v8"] < io["nfet_01v8_lvt"]
    # Stack effect: in receive the off MN1a sees VDD - Vt, not the 3.6 V pad.
    assert hot.nodes_v["r1_mn"] < hot.vdd_v
    # The nfet stack's drive falls with temperature; the hvt pfet stack's falls in the COLD
    # (TOOLCHAIN.md). Not asserted: ff above ss: in this kit the hvt pfet and the nfet stack were
    # read weaker at ff than at ss, so the codes follow what the devices do, not the labels.
    for c in ("ss_lo", "ff_lo", "ss_hi", "ff_hi"):
        cold, hot = b.points[f"{c}_cold"].sweeps, b.points[f"{c}_hot"].sweeps
        assert max(cold["pd"][1]) > max(hot["pd"][1])
        assert max(cold["pu18_a"][1]) < max(hot["pu18_a"][1])


def test_mid_node_bias_is_what_holds_overstress():
    b = spec_rows._buf(CFG)
    natural = b.overstress["natural"]["oxide"]["v"]
    biased = b.overstress["with_mid_bias"]["oxide"]["v"]
    assert natural > table.row("overstress").limit_max  # the stage alone breaks the rule
    assert biased <= table.row("overstress").limit_max + 1e-6
    # Junctions and wells are limits too: below the kit's rating and its model breakdown.
    j, w = b.overstress["with_mid_bias"]["junction"], b.overstress["with_mid_bias"]["well"]
    assert j["v"] < buffer.JUNCTION_RATING_V < b.overstress["bv_v"]["diode_pw2nd_05v5"]
    assert w["v"] < b.overstress["bv_v"]["model__parasitic__diode_pd2nw"]


def test_slew_window_met_with_legs_as_coded():
    s = spec_rows._buf(CFG).slew
    assert s.pull_up.w_leg_um > 0 and s.pull_down.w_leg_um > 0  # legs b, c exist and matter
    for t in s.table:
        assert t["sr_legs0"] <= 2.0 and t["sr_legs2"] >= 0.4, t


# The ctcomp rows are not run here: uxio.hand.ctcomp's operating-point sweeps take about a
# minute on 2 cores at the four corners; `python -m uxio.hand.report` runs them.
@pytest.mark.parametrize("rid", ["dyncomp_offset_sigma", "dyncomp_delay"])
def test_comparator_rows(rid):
    h = spec_rows.HAND[rid](CFG)
    assert h.verdict == ("confirm" if not table.row(rid).revisions else "revise")
    assert h.unit == table.row(rid).unit and len(h.notes) >= 40

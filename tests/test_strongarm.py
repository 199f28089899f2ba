"""StrongARM comparator: short form against the spec, hand beside simulation, planted fault."""
import dataclasses

import pytest

from uxio.char import strongarm as char
from uxio.char._common import write_netlist
from uxio.configs import get_config
from uxio.faults.strongarm import half_width_input
from uxio.sim.ngspice import Job, run_jobs
from uxio.spec.check import check

CFG = get_config("default")
HAND_OFFSET_FACTOR = 1.5  # hand sigma within this factor of the Monte Carlo sigma
HAND_DELAY_FACTOR = 2.0  # hand delay within this factor of the simulated one, every PVT point


@pytest.fixture(scope="module")
def short(short_results):
    return short_results("strongarm")


def _rows(res):
    return {r.id: r for r in res.rows}


def test_short_form_meets_spec(short):
    verdicts = [v for v in check([short.as_json()]) if v.id.startswith("dyncomp")]
    assert {v.id for v in verdicts} == {"dyncomp_offset_sigma", "dyncomp_delay"}
    assert all(v.status == "PASS" for v in verdicts), verdicts


def test_every_point_decides_and_flip_flop_captures(short):
    pts = [p for p in short.points if "td_r_ns" in p]
    assert pts and all(p["decided"] and p["ff_ok"] for p in pts)
    # every PVT point at each of the detector's common modes
    assert {p["vcm_frac"] for p in pts} == set(char.VCM_FRACS)


def test_low_common_mode_is_the_slow_end(short):
    """The input pair has the least overdrive at 0.4 VDD: the worst delay is found there."""
    row = _rows(short)["dyncomp_delay"]
    assert row.worst["vcm_frac"] == min(char.VCM_FRACS), row.worst


def test_hand_offset_beside_monte_carlo(short):
    sigma = next(f.value for f in short.figures if f.name == "offset sigma tt_mm")
    h = short.hand["offset sigma tt_mm (mV)"]
    assert h["sim"] == sigma
    assert 1 / HAND_OFFSET_FACTOR < h["hand"] / sigma < HAND_OFFSET_FACTOR


def test_hand_delay_beside_simulation(short):
    for p in short.points:
        if "td_r_ns" not in p:
            continue
        label = f"{p['corner']}/{p['vdd_scale']:.2f}VDD/{p['temp_c']:g}C Vcm {p['vcm_frac']:g} VDD"
        sim = max(p["td_r_ns"], p["td_f_ns"])
        h = short.hand[f"delay 10 mV {label} (ns)"]["hand"]
        assert 1 / HAND_DELAY_FACTOR < h / sim < HAND_DELAY_FACTOR


def test_fault_is_derived_from_the_dataclass():
    base = char.block(CFG)
    bad = half_width_input(base)
    assert bad.input_device("n").w_um == pytest.approx(base.input_device("p").w_um / 2)
    assert bad.input_device("p") == base.input_device("p")
    wider = dataclasses.replace(base, w_in_um=2 * base.w_in_um, nf_in=2 * base.nf_in)
    assert half_width_input(wider).input_device("n").w_um == pytest.approx(base.w_in_um)


def test_fault_moves_offset_and_fails_spec(short, tmp_path):
    bad = char.offset_only(CFG, "short", tmp_path, half_width_input(char.block(CFG)), runs=10)
    good_mean = next(f.value for f in short.figures if f.name == "offset mean tt_mm")
    good_sigma = next(f.value for f in short.figures if f.name == "offset sigma tt_mm")
    bad_mean = next(f.value for f in bad.figures if f.name == "offset mean tt_mm")
    assert abs(bad_mean - good_mean) > 3 * good_sigma
    status = {v.id: v.status for v in check([bad.as_json()])}
    assert status["dyncomp_offset_sigma"] == "FAIL"
    assert _rows(short)["dyncomp_offset_sigma"].pass_


def test_same_seed_gives_the_same_runs(tmp_path):
    net, sub = write_netlist(char.block(CFG), tmp_path)
    cfg = dataclasses.replace(CFG, mc_runs_short=10)
    corner, seed, runs, deck = char.offset_decks(cfg, "short", net, sub)[0]
    a, b = run_jobs([Job("a", deck, runs), Job("b", deck, runs)], "repeat")
    assert [r["vos"] for r in a] == [r["vos"] for r in b]
    assert len({r["vos"] for r in a}) > 1  # mismatch is really drawn per run

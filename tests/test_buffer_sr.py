"""The buffer's slew-rate model (issue 13): the committed dataset's fit meets the gate, the
views are the fit's, the Verilog-A and Verilog models agree with fresh transistor runs at
held-out points and let go of the pad, and the agreement catches a planted behavioural fault
and a resized output-stage device."""
from __future__ import annotations

from dataclasses import replace

import pytest

from uxio.agree import buffer_sr as sr
from uxio.cli import BUILD, VIEWS
from uxio.configs import get_config
from uxio.faults.behavioural import perturb_buffer_sr
from uxio.views import buffer_sr as vs

CFG = get_config("default")
OUT = BUILD / "test_buffer_sr"
TEXT = (VIEWS / CFG.name / "buffer_sr.csv").read_text()


@pytest.fixture(scope="module")
def short():
    """Fresh transistor runs of today's design at the short form's held-out points."""
    _, rows = vs.parse(TEXT)
    pts = sr.check_points(rows, "short")
    return pts, sr.transistor_runs(CFG, OUT, sr.cb.block(CFG), pts)


def test_fit_meets_the_gate_on_held_out_points():
    model = vs.model_from_csv(TEXT)
    _, rows = vs.parse(TEXT)
    assert len({r.point for r in rows}) >= 5 * 5 * 5 and {r.mode for r in rows} == {"3.6", "1.8"}
    for key, q in model.quality.items():
        assert q["test_n"] >= 20 and q["train_n"] >= 4 * q["test_n"] - 4
        assert q["test_max_rel"] <= sr.FIT_GATE, key
        assert q["test_r2"] > 0.9, key


def test_committed_views_are_the_fit_of_the_committed_dataset():
    fresh = sr.view_texts(CFG, VIEWS, OUT, measure_it=False)
    assert set(p.name for p in fresh) == {"buffer_sr.csv", "buffer_sr.va", "buffer_sr.v"}
    for path, text in fresh.items():
        assert path.read_text() == text, path.name


def test_process_codes_are_measured():
    """P_N, P_P of each corner from the detector's reference devices (nominal VDD, 27 C)."""
    codes = sr.process_codes(CFG)
    assert codes == {"tt": (0, 0), "ff": (1, 1), "ss": (-1, -1), "fs": (-1, 1), "sf": (1, -1)}
    head, _ = vs.parse(TEXT)
    assert any(", ".join(f"{c} {codes[c][0]:+d} {codes[c][1]:+d}" for c in CFG.corners) in h
               for h in head)


def test_views_agree_with_the_transistors_at_held_out_points(short):
    pts, trans = short
    assert {p["mode"] for p in pts} == {"3.6", "1.8"} and len(pts) >= 6
    res = sr.check(CFG, OUT, "short", VIEWS, transistor=trans)
    for r in res:
        assert r.ok, r.summary()


def test_planted_behavioural_fault_breaks_agreement(short):
    _, trans = short
    model = vs.model_from_csv(TEXT)
    va, vl, state = sr.check(CFG, OUT, "short", VIEWS, transistor=trans,
                             overrides=perturb_buffer_sr(vs.va_param_names(model)))
    assert not va.ok and all("3.6 V rise: sr" in f for f in va.failures), va.summary()
    assert vl.ok and state.ok


def test_the_models_let_go_of_the_pad_and_a_leaky_one_is_caught():
    model = vs.model_from_csv(TEXT)
    assert sr.va_lets_go(CFG, OUT, model) == []
    assert sr.verilog_lets_go(CFG, OUT, model) == []
    # goff as strong as a weak driver: the pad no longer floats with OE low or a supply off
    assert len(sr.va_lets_go(CFG, OUT, model, {"goff": 1e-3})) == 3


def test_resized_output_stage_fails_until_the_views_are_regenerated(monkeypatch):
    """`uxio agree` fails (the dataset is another design's, and the transistors moved away from
    it and from the model) and `uxio views --check` sees the dataset drifted: `uxio views`
    would measure it again (a 15-minute sweep, not run here)."""
    buf = sr.cb.block(CFG)
    resized = replace(buf, out=replace(buf.out, stage=replace(
        buf.out.stage, wn1a_um=0.6 * buf.out.stage.wn1a_um)))
    assert sr.fingerprint(CFG, resized) != sr.fingerprint(CFG, buf)
    va, vl, state = sr.check(CFG, OUT, "short", VIEWS, buf=resized)
    assert any("measured on another design" in f for f in state.failures)
    assert any("dataset vs fresh transistor run" in f and "fall" in f for f in state.failures)
    assert not va.ok  # the committed model no longer has the transistors' fall slew
    monkeypatch.setattr(sr.cb, "block", lambda cfg: resized)
    assert sr.view_texts(CFG, VIEWS, OUT, measure_it=False) == {
        VIEWS / CFG.name / "buffer_sr.csv": sr.STALE}


def test_datasheet_section_shows_formula_quality_and_plot(tmp_path):
    text = sr.datasheet_section(TEXT, tmp_path)
    assert (tmp_path / "buffer_sr_fit.png").stat().st_size > 10_000
    assert "| R2, held out |" in text and "0.987" in text and "0.21" in text
    assert all(f"| {t} |" in text for t in vs.TERMS)

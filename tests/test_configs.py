"""Named configurations: checked input, the generator's sizing for each, per-configuration views,
and the reuse of a block's results where a configuration changes nothing it depends on."""
from __future__ import annotations

import dataclasses
import json
import types

import pytest

from uxio import char, cli
from uxio.char import _reuse
from uxio.circuit.cells import Inverter
from uxio.circuit.output_buffer import OutputBuffer
from uxio.configs import CONFIGS, LOAD_MAX_F, LOAD_MIN_F, Config, get_config
from uxio.hand import buffer as hand
from uxio.hand import sizing
from uxio.kit.devices import ParameterError
from uxio.spec.results import Figure, Results
from uxio.views.spice import netlist


# --- 1. bad input: one line naming the field and the limit, nothing written -------------------
@pytest.mark.parametrize("entry, field, limit", [
    (None, "unknown configuration 'bad'", "known are"),
    ({"load_f": 200e-12}, "load_f", "1..30 pF"),
    ({"load_f": 0.2e-12}, "load_f", "1..30 pF"),
    ({"vddio_v": (2.5,)}, "vddio_v", "1.8 and 3.6 V"),
    ({"vddio_v": (3.3, 1.8)}, "vddio_v", "1.8 and 3.6 V"),
    ({"data_rate_hz": 200e6}, "data_rate_hz", "123 Mb/s"),
    ({"vdd_int_v": 1.98}, "vdd_int_v", "1.62..1.98 V"),
    ({"load": 5e-12}, "unknown field 'load'", "configuration 'bad'"),
])
@pytest.mark.parametrize("cmd", [["views"], ["char", "all"], ["netlist", "buffer"],
                                 ["check"]])
def test_bad_configuration_is_one_line_and_writes_nothing(monkeypatch, tmp_path, capsys, entry,
                                                          field, limit, cmd):
    monkeypatch.setattr(cli, "VIEWS", tmp_path / "views")
    monkeypatch.setattr(cli, "BUILD", tmp_path / "build")
    if entry is not None:
        monkeypatch.setitem(CONFIGS, "bad", entry)
    assert cli.main([*cmd, "--config", "bad"]) == 2
    cap = capsys.readouterr()
    err = cap.err.strip()
    assert "\n" not in err and err.startswith("uxio: error:"), err
    assert field in err and limit in err, err
    assert not cap.out and not any(tmp_path.rglob("*")), "something was written"


def test_every_named_configuration_is_valid_and_says_why():
    for name in CONFIGS:
        cfg = get_config(name)
        assert cfg.name == name and len(cfg.why) > 20, name
    assert len(CONFIGS) >= 4


# --- 2. the generator sizes from the configuration -------------------------------------------
@pytest.fixture(scope="module")
def hand_sizes():
    """size_side's widths (hand analysis on the kit reads) at each configuration's load."""
    out = {}
    for name in CONFIGS:
        s = hand.slew_study(get_config(name), hand.kitdata.read(hand.kitdata.StageDevices()))
        out[name] = (s.pull_up, s.pull_down, s.ok)
    return out


def test_sizing_scale_is_the_hand_analysis_ratio(hand_sizes):
    """sized_for scales by load / 20 pF because that is what the hand analysis does: its
    widths at each configuration's load, over the default's, give the same ratio (its 0.1 um
    rounding aside) and its slew window holds at every load."""
    up0, dn0, _ = hand_sizes["default"]
    for name, (up, dn, ok) in hand_sizes.items():
        s = sizing.scale(get_config(name))
        assert ok, name
        for w, w0 in ((up.w_a_um, up0.w_a_um), (up.w_leg_um, up0.w_leg_um),
                      (dn.w_a_um, dn0.w_a_um), (dn.w_leg_um, dn0.w_leg_um)):
            assert w == pytest.approx(s * w0, abs=0.1), (name, w, w0, s)


def test_sized_buffer_follows_the_load():
    ref = OutputBuffer()
    assert sizing.sized_for(get_config("default")) == ref  # the 20 pF design is the reference
    ll = get_config("light-load")
    out = sizing.sized_for(ll)
    s = sizing.scale(ll)
    assert s == pytest.approx(0.25)
    for f in ("wp1a_um", "wp1leg_um", "wn1a_um", "wn1leg_um", "wp2_um", "wp3_um", "wn2_um",
              "wn3_um"):
        assert getattr(out.stage, f) == pytest.approx(s * getattr(ref.stage, f), abs=0.01), f
    assert out.vddio_det.n_cvd < ref.vddio_det.n_cvd
    assert out.core.pd_p.leg_a.taper < ref.core.pd_p.leg_a.taper
    # the committed buffer of each configuration is the generator's (no hand-resized copy)
    assert char.get("buffer").block(ll).out == out
    assert netlist(char.get("buffer").block(ll)) != netlist(char.get("buffer").block(
        get_config("default")))


@pytest.mark.parametrize("load_f", [LOAD_MIN_F, LOAD_MAX_F])
def test_generator_sizes_at_both_ends_of_the_load_range(load_f):
    sizing.sized_for(Config("x", load_f=load_f))


def test_load_range_end_is_where_the_generator_stops():
    """Just above LOAD_MAX_F the scaled stage breaks a device limit (the range is not arbitrary)."""
    big = dataclasses.replace(get_config("default"), load_f=LOAD_MAX_F)
    object.__setattr__(big, "load_f", LOAD_MAX_F * 1.1)  # past Config's own check on purpose
    with pytest.raises(ParameterError):
        sizing.sized_for(big)


# --- 3. reuse of results that do not depend on a configuration --------------------------------
def test_comparators_reuse_the_default_and_the_buffer_does_not():
    ll = get_config("light-load")
    for name in ("strongarm", "ctcomp", "hotflag", "pvt_detector"):
        mod = char.get(name)
        assert "load_f" not in _reuse.depends_on(mod), name
        assert _reuse.reuse_reason(mod, ll), name
    for name in ("buffer", "predriver"):
        assert "load_f" in _reuse.depends_on(char.get(name))
        assert _reuse.reuse_reason(char.get(name), ll) is None
    # mcu-gpio sets the default's conditions (both VDDIO modes, 20 pF): every block reused
    assert all(_reuse.reuse_reason(m, get_config("mcu-gpio")) for m in char.characterizers().values())


def test_field_discovery_reads_the_source(tmp_path, monkeypatch):
    src = tmp_path / "uxio_fake_char.py"
    src.write_text("def characterize(cfg):\n    return cfg.data_rate_hz + cfg.seed\n")
    monkeypatch.syspath_prepend(str(tmp_path))
    import uxio_fake_char
    assert set(_reuse.depends_on(uxio_fake_char)) == {"data_rate_hz", "seed"}
    src.write_text("def characterize(cfg, k):\n    return getattr(cfg, k)\n")
    monkeypatch.setattr(uxio_fake_char, "__file__", str(src))
    assert set(_reuse.depends_on(uxio_fake_char)) == set(_reuse.conditions())


def _fake_block(calls: list) -> types.ModuleType:
    mod = types.ModuleType("fake")
    mod.BLOCK = "fake"
    mod.CONFIG_FIELDS = ("vdd_int_v",)
    mod.block = lambda cfg: Inverter()

    def characterize(cfg, form, build):
        calls.append(cfg.name)
        from uxio.char._common import write_netlist
        write_netlist(mod.block(cfg), build / cfg.name / "fake")
        return Results("fake", cfg.name, form, figures=[Figure("calls", len(calls), "", {})])
    mod.characterize = characterize
    return mod


def test_char_reuses_the_default_once_and_says_so(monkeypatch, tmp_path, capsys):
    calls: list[str] = []
    fake = _fake_block(calls)
    monkeypatch.setattr(char, "characterizers", lambda: {"fake": fake})
    monkeypatch.setattr(cli, "BUILD", tmp_path)
    monkeypatch.setattr(cli, "REPO", tmp_path)
    for _ in range(2):
        assert cli.main(["char", "all", "--config", "light-load"]) == 0
    assert calls == ["default"]  # measured once, in the default configuration
    err = capsys.readouterr().err
    assert err.count("its figures do not depend on load_f") == 2  # once per run
    res = json.loads((tmp_path / "light-load" / "fake" / "results.json").read_text())
    assert res["config"] == "light-load" and res["reused_from"] == "default"
    assert "default configuration's measurements" in (
        tmp_path / "light-load" / "fake" / "datasheet.md").read_text()
    # a field the block reads differs: measured in its own configuration
    fake.CONFIG_FIELDS = ("load_f",)
    assert cli.main(["char", "all", "--config", "light-load"]) == 0
    assert calls == ["default", "light-load"]


# --- views per configuration ------------------------------------------------------------------
def test_views_of_every_configuration_are_checked(capsys):
    assert cli.main(["views", "--check"]) == 0
    n = int(capsys.readouterr().out.split()[0])
    per = {c: len(cli.view_files(c)) for c in CONFIGS}
    assert n == sum(per.values()) and all(v >= 9 for v in per.values())
    ll = cli.view_files("light-load")
    assert ll[cli.VIEWS / "light-load" / "buffer.spice"] != cli.view_files("default")[
        cli.VIEWS / "default" / "buffer.spice"]

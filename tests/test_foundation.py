"""The foundation: typed parameters, the SPICE view, the ngspice engine, MC repeatability, the checker."""
import json
import os

import pytest

from uxio import cli
from uxio.char import predriver
from uxio.circuit.cells import Inverter, InverterChain
from uxio.configs import Config, get_config
from uxio.kit.devices import CapMimM3, Mosfet, ParameterError, Pnp05v5, ResXhighPo, nfet
from uxio.sim.ngspice import SimulationError, ToolError, render, run_deck, model_lib_line
from uxio.sim.pvt import Pvt
from uxio.spec.check import check, failed
from uxio.spec.table import ROW_IDS


@pytest.mark.parametrize("make, field, limit", [
    (lambda: Mosfet("nfet_01v8", 1.0, 0.10), "l_um", "0.15"),
    (lambda: Mosfet("pfet_01v8_lvt", 1.0, 0.15), "l_um", "0.35"),
    (lambda: Mosfet("nfet_01v8", 0.3, 0.15), "w_um", "0.42"),
    (lambda: Mosfet("nfet_01v8", 1.0, 0.15, nf=4), "w_um", "nf=4"),
    (lambda: Mosfet("nfet_03v3", 1.0, 0.5), "flavour", "nfet_01v8"),
    (lambda: ResXhighPo(1.0, 10.0), "w_um", "0.35"),
    (lambda: CapMimM3(1.0, 10.0), "w_um", "2.0"),
    (lambda: Pnp05v5("W1L1"), "size", "W3p40L3p40"),
    (lambda: InverterChain(stages=0), "stages", "1..8"),
    (lambda: Config("x", vddio_v=(2.5,)), "vddio_v", "3.6"),
    (lambda: Pvt("xx"), "corner", "tt"),
])
def test_bad_parameters_name_field_and_limit(make, field, limit):
    with pytest.raises(ParameterError) as e:
        make()
    assert f".{field}=" in str(e.value) and limit in str(e.value)


def test_block_checks_its_devices():
    with pytest.raises(ParameterError, match="Mosfet.l_um"):
        Inverter(l_um=0.1)


def test_committed_views_match_generator():
    stale = [p for p, t in cli.view_files("default").items() if not p.is_file() or p.read_text() != t]
    assert not stale, f"regenerate with `uxio views`: {stale}"


def test_netlist_is_hierarchical_with_kit_names():
    text = cli.view_files("default")[cli.VIEWS / "default" / "predriver.spice"]
    assert ".subckt predriver a y vdd vss" in text
    assert "sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1" in text
    assert text.count(".subckt") == InverterChain().stages + 1


def _mc(seed, runs, tmp_path):
    cfg = get_config("default")
    net, sub = predriver.write_netlist(InverterChain(), tmp_path)
    common = dict(netlist=net, subckt=sub, load_f=cfg.load_f, period_s=10e-9, tstop_s=25e-9)
    return [r["tpd_r"] for r in run_deck(predriver.mc_deck(cfg, common, runs, seed), "mc", runs)]


def test_monte_carlo_repeats_with_same_seed_and_moves_with_another(tmp_path):
    a, b, c = _mc(11, 4, tmp_path), _mc(11, 4, tmp_path), _mc(12, 4, tmp_path)
    assert a == b, "same seed must give the same draws, run for run"
    assert len(set(a)) == 4, "each run must draw new mismatch"
    assert a != c


def test_missing_measurement_is_an_error(tmp_path):
    cfg = get_config("default")
    net, sub = predriver.write_netlist(InverterChain(), tmp_path)
    # Stop before the second edge: the measurements cannot be made.
    deck = render("predriver_tran.cir", models=model_lib_line("tt"), temp_c=27.0, vdd_v=1.8,
                  netlist=net, subckt=sub, load_f=cfg.load_f, period_s=10e-9, tstop_s=5e-9)
    with pytest.raises(SimulationError, match="missing|failed"):
        run_deck(deck, "short stop", 1)


def test_missing_tool_gives_one_line_error(monkeypatch, capsys):
    monkeypatch.setenv("PATH", "/nonexistent")
    assert cli.main(["char", "predriver", "--short"]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert err[-1].startswith("uxio: error: ngspice not found")


def test_unknown_names_are_clear_errors(capsys):
    assert cli.main(["char", "predriver", "--config", "nope"]) == 2
    assert cli.main(["char", "nope"]) == 2
    assert "unknown configuration 'nope'" in capsys.readouterr().err


def test_spec_json_lists_all_rows(capsys):
    assert cli.main(["spec", "--json"]) == 0
    rows = json.loads(capsys.readouterr().out)["rows"]
    assert [r["id"] for r in rows] == list(ROW_IDS) and len(rows) == 13
    assert all(r["brief"] for r in rows)


def _res(rid, value, unit):
    return {"block": "b", "rows": [{"id": rid, "value": value, "unit": unit, "worst": {},
                                    "netlist": "schematic", "pass": True}]}


def test_checker_fails_on_limit_miss_even_if_stored_pass_says_otherwise():
    v = check([_res("dyncomp_offset_sigma", 4.5, "mV")])
    assert failed(v) and {x.status for x in v if x.id == "dyncomp_offset_sigma"} == {"FAIL"}
    assert not failed(check([_res("dyncomp_offset_sigma", 3.0, "mV")]))


def test_checker_reports_missing_rows_as_not_measured():
    v = check([_res("dyncomp_offset_sigma", 3.0, "mV")])
    missing = [x for x in v if x.status == "NOT MEASURED"]
    assert len(missing) == 12 and not any(x.status == "PASS" for x in missing)
    assert failed(v, strict=True)


def test_char_predriver_short_writes_real_results(monkeypatch):
    assert cli.main(["char", "predriver", "--short"]) == 0
    res = json.loads((cli.BUILD / "default" / "predriver" / "results.json").read_text())
    pts = [p for p in res["points"] if "corner" in p]
    assert len({(p["corner"], p["vdd_scale"], p["temp_c"]) for p in pts}) >= 3
    by = {(p["corner"], p["temp_c"]): p for p in pts}
    # Physics, not constants: the slow, low-supply corner is slower than the fast one.
    assert by[("ss", -40.0)]["tpd_r_ps"] > by[("tt", 27.0)]["tpd_r_ps"] > by[("ff", -40.0)]["tpd_r_ps"]
    assert all(0 < p["tpd_r_ps"] < 5000 for p in pts)


def test_area_is_judged_on_the_sum_of_blocks():
    one = [_res("area", 0.04, "mm2") | {"block": "a"}]
    two = one + [_res("area", 0.03, "mm2") | {"block": "b"}]
    assert not failed(check(one))
    v = [x for x in check(two) if x.id == "area"]
    assert len(v) == 1 and v[0].status == "FAIL" and "0.07" in v[0].detail

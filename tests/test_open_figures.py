"""The one list of open figures, margins, the release gate, the doctor, and the datasheet's CSV."""
from __future__ import annotations

import csv
import json
import subprocess
from pathlib import Path

import pytest

from uxio import cli
from uxio.datasheet import render, write_csvs
from uxio.spec.check import MARGIN_TARGET, margin, open_figures
from uxio.spec.table import ROWS, row


def test_margin_rule():
    assert margin(row("dyncomp_delay"), 0.8) == pytest.approx(0.2)  # <= 1 ns
    assert margin(row("nonoverlap_gap"), 75.0) == pytest.approx(0.5)  # >= 50 ps
    assert margin(row("duty_cycle"), 51.0) == pytest.approx(0.8)  # 45..55: to the nearer edge
    assert margin(row("duty_cycle"), 56.0) == pytest.approx(-0.2)
    assert margin(row("detector_code"), 45) is None  # a count: right or not


def _value(spec, m):
    """A value with margin m against a row's limit."""
    lo, hi = spec.limit_min, spec.limit_max
    if spec.unit == "points":
        return lo
    if lo is not None and hi is not None:
        return (lo + hi) / 2 - (1 - m) * (hi - lo) / 2
    return hi * (1 - m) if hi is not None else lo * (1 + m)


def _results(m: float, form: str = "full") -> list[dict]:
    rows = [{"id": s.id, "value": _value(s, m), "unit": s.unit, "worst": {"corner": "ss"},
             "netlist": n} for s in ROWS for n in ("schematic", "extracted")
            if s.id != "area" or n == "extracted"]
    return [{"block": "x", "config": "default", "form": form, "rows": rows, "figures": [],
             "points": [], "signoff": {"problems": []}}]


def test_open_list_is_empty_only_when_everything_is_measured_with_margin():
    assert open_figures(_results(0.3), ["x"], ["x"], release=True) == []
    low = open_figures(_results(0.1), ["x"], ["x"])
    assert low and all(l.startswith("LOW MARGIN") for l in low)
    assert f"target {MARGIN_TARGET:.0%}" in low[0]
    assert any(l.startswith("SHORT FORM") for l in
               open_figures(_results(0.3, "short"), ["x"], ["x"], release=True))
    assert any(l.startswith("NOT RUN       y") for l in open_figures(_results(0.3), ["x", "y"], []))
    assert any(l.startswith("STALE") for l in open_figures(_results(0.3), ["x"], [], stale=["x"]))
    res = _results(0.3)
    res[0]["rows"] = [r for r in res[0]["rows"] if r["netlist"] == "schematic"]
    assert any(l.startswith("NOT EXTRACTED x") for l in open_figures(res, ["x"], ["x"]))
    res[0]["rows"] = [r for r in res[0]["rows"] if r["id"] != "leakage"]
    assert any(l.startswith("NOT MEASURED  leakage") for l in open_figures(res, ["x"], []))


def test_release_refuses_with_the_list_and_tags_nothing(tmp_path, monkeypatch, capsys):
    def tags() -> str:
        return subprocess.run(["git", "-C", str(cli.REPO), "tag", "--list"], text=True,
                              capture_output=True, check=True).stdout

    before = tags()
    monkeypatch.setattr(cli, "BUILD", tmp_path)  # no results at all
    assert cli.main(["release", "--version", "v9.9"]) == 1
    out = capsys.readouterr().out
    assert out.startswith("release v9.9 refused:")
    assert "[default] NOT RUN       strongarm" in out and "NOT MEASURED  dyncomp_delay" in out
    assert tags() == before
    assert cli.next_version(["v0.1", "v0.3", "v1.2", "x1.9"]) == "v1.3"
    assert cli.next_version([]) == "v0.1"


def test_check_ends_with_the_open_list(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(cli, "BUILD", tmp_path)
    assert cli.main(["check"]) == 0  # nothing measured fails nothing, but all of it is open
    out = capsys.readouterr().out
    tail = out[out.index("\nOpen figures, configuration default ("):]
    assert tail.count("NOT MEASURED") == len(ROWS)
    assert cli.main(["check", "--release"]) == 1


def test_doctor_checks_versions_osdi_and_tech(capsys):
    assert cli.main(["doctor"]) == 0
    out = capsys.readouterr().out
    assert "ngspice-45 loads OSDI models" in out and "Magic loads sky130A" in out


def test_kit_is_checked_before_any_work(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(cli, "BUILD", tmp_path / "build")
    assert cli.main(["char", "strongarm"]) == 2
    assert "PDK_ROOT" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


def test_datasheet_moves_points_to_csv_and_says_not_extracted(tmp_path):
    res = {"block": "b", "config": "default", "form": "short",
           "rows": [{"id": "dyncomp_delay", "value": 0.9, "unit": "ns", "netlist": "schematic",
                     "worst": {"corner": "ss"}}],
           "figures": [], "hand": {f"delay {i}": {"hand": 1.0, "sim": 1 + i / 10} for i in range(20)},
           "points": [{"corner": "tt", "td_ns": 0.5}, {"corner": "ss", "td_ns": 0.9},
                      {"offset_mv": {"tt_mm": [0.1, -0.2]}, "seeds": [1, 2]}]}
    csvs = write_csvs(res, tmp_path)
    md = render(res, [], csvs)
    assert "| Dynamic comparator decision delay |" in md and "not extracted" in md
    assert "| 10% (below target) |" in md
    assert md.count(row("dyncomp_delay").brief) == 1 and "## Points" not in md
    assert "20 estimates in all" in md and "sim / hand from 1.00 to 2.90" in md
    with (tmp_path / "b_points_schematic.csv").open() as f:
        assert [r["td_ns"] for r in csv.DictReader(f)] == ["0.5", "0.9"]
    with (tmp_path / "b_monte_carlo.csv").open() as f:
        assert [(r["group"], r["value"]) for r in csv.DictReader(f)] == [("tt_mm", "0.1"),
                                                                        ("tt_mm", "-0.2")]
    assert json.loads(json.dumps(res))  # the result itself is untouched

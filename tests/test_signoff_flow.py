"""`uxio signoff BLOCK --short`: layout, both DRCs, LVS, RC extraction and the block's benches
re-run on the extracted netlist, merged into results.json beside the schematic rows.

One sign-off run per block is shared by the tests (module fixture). If the CI's main job has
already characterized the schematic (build/<config>/<block>/results.json with the same bench
netlist), the flow keeps those rows instead of re-running them."""
from __future__ import annotations

import json
import shutil
from pathlib import Path

import pytest

from uxio import cli
from uxio.char._common import use_extracted, wrap_extracted, write_netlist
from uxio.circuit.strongarm import StrongArm
from uxio.configs import get_config
from uxio.kit.devices import ParameterError
from uxio.spec.check import check, open_figures
from uxio.spec.results import load_all
from uxio.spec.table import row

REPO = Path(__file__).resolve().parents[1]
BUILD = REPO / "build" / "test_signoff_flow"
CFG = get_config("default")
BLOCKS = list(cli.LAID_OUT)


@pytest.fixture(scope="module")
def signed() -> dict:
    """block -> (exit code, results.json, signoff.json) of `uxio signoff BLOCK --short`."""
    out = {}
    shutil.rmtree(BUILD, ignore_errors=True)
    for name in BLOCKS:
        src, dst = REPO / "build" / CFG.name / name, BUILD / CFG.name / name
        if (src / "results.json").is_file() and (src / "dut.spice").is_file():
            dst.mkdir(parents=True, exist_ok=True)
            for f in ("results.json", "dut.spice"):
                shutil.copy(src / f, dst / f)
        with pytest.MonkeyPatch.context() as mp:
            mp.setattr(cli, "BUILD", BUILD)
            rc = cli.main(["signoff", name, "--short", "--config", CFG.name])
        out[name] = (rc, json.loads((dst / "results.json").read_text()),
                     json.loads((dst / "signoff.json").read_text()))
    return out


def _get(signed: dict, name: str):
    return signed[name]


@pytest.mark.parametrize("name", BLOCKS)
def test_layout_drc_zero_and_lvs_clean(signed: dict, name: str) -> None:
    _, res, so = _get(signed, name)
    assert so["drc"]["magic"]["errors"] == 0, so["drc"]["magic"]["by_rule"]
    assert so["drc"]["klayout"]["errors"] == 0, so["drc"]["klayout"]["by_rule"]
    assert so["lvs"]["clean"], so["lvs"]
    assert res["signoff"]["magic_drc_errors"] == 0 and res["signoff"]["lvs_clean"]
    assert so["pex"]["resistors"] > 0 and so["pex"]["capacitors"] > 0


@pytest.mark.parametrize("name", BLOCKS)
def test_results_hold_both_netlists_and_area(signed: dict, name: str) -> None:
    rc, res, so = _get(signed, name)
    by = {(r["id"], r["netlist"]) for r in res["rows"]}
    ids = {i for i, n in by if i != "area"}
    assert ids, "no spec rows measured"
    assert all((i, "schematic") in by and (i, "extracted") in by for i in ids), by
    area = next(r for r in res["rows"] if r["id"] == "area")
    w, h = so["size_um"]
    assert area["value"] == pytest.approx(w * h * 1e-6, rel=1e-3) and area["value"] > 0
    assert rc == (0 if so["clean"] else 1)  # the command's exit code is the verdict
    # `uxio check` reads the merged file and judges every row on both netlists
    verdicts = check(load_all(BUILD, CFG.name))
    assert any(f"{name} [extracted]" in v.detail for v in verdicts)
    datasheet = (BUILD / CFG.name / name / "datasheet.md").read_text()
    assert "Layout sign-off" in datasheet


@pytest.mark.parametrize("name", ["strongarm", "ctcomp"])
def test_extracted_rows_are_judged_and_every_miss_is_listed(signed: dict, name: str) -> None:
    """The benches ran on the extracted netlist; a row it fails is not hidden: `uxio check`
    lists it as FAIL on the extracted netlist, and the sign-off is not clean."""
    rc, res, so = _get(signed, name)
    assert not so["extracted_error"], so["extracted_error"]
    ext = [r for r in res["rows"] if r["netlist"] == "extracted" and r["id"] != "area"]
    bad = [r["id"] for r in ext if not row(r["id"]).passes(r["value"])]
    listed = open_figures(load_all(BUILD, CFG.name), [name], [name])
    for rid in bad:
        assert any(x.startswith("FAIL") and f"{rid}: {name} [extracted]" in x
                   for x in listed), (rid, listed)
    assert so["clean"] == (not so["problems"])
    if bad:
        assert any(p.startswith("extracted row fails the spec") for p in so["problems"])
    assert (rc == 0) == so["clean"]


# The wrapper that lets a bench instantiate an extracted netlist by the schematic's port order.
EXTRACTED = """* magic
.subckt strongarm outn outp vdd clk vss inp inn sr_q q
X0 outn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
"""


def test_wrapper_keeps_the_schematic_port_order(tmp_path: Path) -> None:
    sa = StrongArm()
    src = tmp_path / "ext.spice"
    src.write_text(EXTRACTED)
    with use_extracted({sa: src}):
        path, sub = write_netlist(sa, tmp_path / "ext")
    text = path.read_text()
    assert f".subckt strongarm {' '.join(sa.ports)}" in text
    assert "Xext outn outp vdd clk vss inp inn sr_q q strongarm__extracted" in text
    path, _ = write_netlist(sa, tmp_path / "sch")  # outside the block: the schematic again
    assert "strongarm__extracted" not in path.read_text()


@pytest.mark.parametrize("ports", ["outn outp vdd clk vss inp sr_q q",  # inn dropped
                                   "outn outp vdd clk vss inp inp sr_q q"])  # inn merged into inp
def test_wrapper_refuses_dropped_or_merged_ports(ports: str) -> None:
    text = EXTRACTED.replace("outn outp vdd clk vss inp inn sr_q q", ports)
    with pytest.raises(ParameterError, match="inn"):
        wrap_extracted(text, "strongarm", StrongArm.ports)

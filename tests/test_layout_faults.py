"""Planted layout faults of the StrongARM (uxio.faults.layout), each caught by the check meant
for it, beside the healthy layout that passes all of them."""
from __future__ import annotations

from pathlib import Path

import pytest

from uxio.circuit.strongarm import StrongArm
from uxio.faults import layout as lf
from uxio.signoff import klayout_drc, lvs, magic_drc
from uxio.views.gds import layout
from uxio.views.spice import netlist

BUILD = Path(__file__).resolve().parents[1] / "build" / "test_layout_faults"
SA = StrongArm()
CELL = SA.cell_name


@pytest.fixture(scope="module")
def schematic() -> Path:
    BUILD.mkdir(parents=True, exist_ok=True)
    path = BUILD / "strongarm_schematic.spice"
    path.write_text(netlist(SA))
    return path


def _gds(name: str, lay) -> tuple[Path, Path]:
    work = BUILD / name
    return lay.write(work / f"{CELL}.gds"), work


def test_healthy_layout_passes_every_check(schematic: Path) -> None:
    gds, work = _gds("healthy", layout(SA))
    assert magic_drc(gds, CELL, work).errors == 0
    assert klayout_drc(gds, CELL, work).errors == 0
    assert lvs(gds, CELL, schematic, work).clean


def test_missized_input_device_is_an_lvs_property_error(schematic: Path) -> None:
    f = lf.missized(SA)
    gds, work = _gds(f.name, f.layout)
    res = lvs(gds, CELL, schematic, work)
    assert res.property_errors and not res.clean, res
    assert not res.black_boxes


@pytest.mark.parametrize("make", [lf.short, lf.open_], ids=["short", "open"])
def test_short_and_open_are_lvs_mismatches(schematic: Path, make) -> None:
    f = make(SA)
    gds, work = _gds(f.name, f.layout)
    # the fault is in the wiring only: the geometry stays DRC clean, only LVS can see it
    assert magic_drc(gds, CELL, work).errors == 0
    res = lvs(gds, CELL, schematic, work)
    assert not res.match_unique and not res.clean, res


def test_spacing_cut_is_caught_by_both_drcs(schematic: Path) -> None:
    f = lf.spacing(SA)
    gds, work = _gds(f.name, f.layout)
    m, k = magic_drc(gds, CELL, work), klayout_drc(gds, CELL, work)
    assert any("met1.2" in why for why in m.by_rule), m.by_rule
    assert k.by_rule.get("m1.2", 0) > 0, k.by_rule
    assert lvs(gds, CELL, schematic, work).clean  # same wiring: a DRC fault only

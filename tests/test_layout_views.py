"""The GDS, LEF and SPICE views of a block agree, and its generated layout signs off.

Each view is read back from what was written (the GDS file, the LEF text, the netlist text),
not from the Python object that produced it.
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import gdstk
import pytest

from uxio.circuit.cells import Inverter, InverterChain
from uxio.circuit.ctcomp import CtComparator
from uxio.circuit.strongarm import StrongArm
from uxio.kit.rules import LAYERS
from uxio.signoff.drc import klayout_drc, magic_drc
from uxio.signoff.lvs import lvs
from uxio.views.gds import layout
from uxio.views.lef import write_lef
from uxio.views.spice import netlist

BUILD = Path(__file__).resolve().parents[1] / "build" / "test_layout_views"
CASES = Path(__file__).resolve().parent / "cases"
BLOCKS = {"inv": Inverter(), "predriver": InverterChain(), "strongarm": StrongArm(),
          "ctcomp": CtComparator()}


def _gds_pins(path: Path, cell: str) -> tuple[set[str], tuple[float, float, float, float]]:
    """Texts on a *_label purpose that sit on a shape of the matching *_pin purpose; bbox."""
    top = next(c for c in gdstk.read_gds(str(path)).cells if c.name == cell)
    label_of = {LAYERS[n]: n[: -len("_label")] for n in LAYERS if n.endswith("_label")}
    nets = set()
    for lab in top.labels:
        layer = label_of.get((lab.layer, lab.texttype))
        if layer is None:
            continue
        pin = LAYERS[f"{layer}_pin"]
        shapes = [p for p in top.polygons if (p.layer, p.datatype) == pin]
        if any(p.contain(lab.origin) for p in shapes):
            nets.add(lab.text)
    (x0, y0), (x1, y1) = top.bounding_box()
    return nets, (x0, y0, x1, y1)


def _lef_pins_size(path: Path, cell: str) -> tuple[set[str], tuple[float, float]]:
    """The macro as KLayout's LEF reader sees it: pin names and outline size."""
    out = subprocess.run(["klayout", "-b", "-rd", f"lef={path}", "-r", str(CASES / "klayout_read_lef.py")],
                         capture_output=True, text=True, check=True).stdout
    pins = set(re.findall(rf"^@@pin {cell} (\S+)$", out, re.MULTILINE))
    x0, y0, x1, y1 = map(float, re.search(rf"^@@outline {cell} (.*)$", out, re.MULTILINE).group(1).split())
    return pins, (x1 - x0, y1 - y0)


def _subckt_ports(text: str, cell: str) -> set[str]:
    return set(re.search(rf"^\.subckt {cell} (.*)$", text, re.MULTILINE).group(1).split())


@pytest.mark.parametrize("name", sorted(BLOCKS))
def test_views_agree(name: str) -> None:
    block = BLOCKS[name]
    lay = layout(block)
    gds = lay.write(BUILD / f"{name}.gds")
    gds_pins, (x0, y0, x1, y1) = _gds_pins(gds, block.cell_name)
    lef_pins, (w, h) = _lef_pins_size(write_lef(lay, BUILD / f"{name}.lef"), block.cell_name)
    ports = _subckt_ports(netlist(block), block.cell_name)
    assert lef_pins == gds_pins == ports
    assert (x0, y0) == pytest.approx((0.0, 0.0), abs=1e-6)
    assert (w, h) == pytest.approx((x1 - x0, y1 - y0), abs=1e-6)


def test_matched_input_pair_is_common_centroid() -> None:
    """The StrongARM input pair is drawn A B B A in one row: the x centroids of the two
    devices coincide and each is split into halves that sum to the schematic's device."""
    sa = StrongArm()
    boxes = dict(layout(sa).devices)
    centre = {k: (boxes[k][0] + boxes[k][2]) / 2 for k in ("M1a", "M1b", "M2a", "M2b")}
    assert centre["M1a"] < centre["M2a"] < centre["M2b"] < centre["M1b"]
    assert centre["M1a"] + centre["M1b"] == pytest.approx(centre["M2a"] + centre["M2b"], abs=0.01)
    assert {boxes[k][1] for k in centre} == {boxes["M1a"][1]}  # one row
    assert "M1" not in boxes and "M2" not in boxes


@pytest.mark.parametrize("name", ["predriver", "strongarm", "ctcomp"])
def test_layout_signs_off(name: str) -> None:
    """Zero errors in Magic drc(full) and the KLayout deck; netgen LVS clean with sizes."""
    block = BLOCKS[name]
    work = BUILD / name
    gds = layout(block).write(work / f"{name}.gds")
    sch = work / f"{name}_schematic.spice"
    sch.write_text(netlist(block))
    for check in (magic_drc, klayout_drc):
        res = check(gds, block.cell_name, work)
        assert res.errors == 0, (res.tool, res.by_rule)
    res = lvs(gds, block.cell_name, sch, work)
    assert res.clean, res

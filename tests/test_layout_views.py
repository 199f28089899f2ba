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


def test_strongarm_core_is_mirror_symmetric() -> None:
    """Each device of the outn half of the StrongARM core has its twin at the mirrored box
    about one vertical axis, the input pair adjacent across it; the core tracks of matched nets
    have equal lengths and mirrored neighbours (read back from the written GDS)."""
    sa = StrongArm()
    lay = layout(sa)
    boxes = dict(lay.devices)
    twins = [("M1", "M2"), ("M3", "M4"), ("M5", "M6"), ("MR1", "MR2"), ("MR3", "MR4"),
             ("MTa", "MTb"), ("IB1/MN", "IB2/MN"), ("IB1/MP", "IB2/MP"), ("IB3/MN", "IB4/MN"),
             ("XS1/MPA", "XS2/MPA"), ("XS1/MNB", "XS2/MNB")]
    axis2 = boxes["M1"][0] + boxes["M2"][2]  # twice the axis x
    for a, b in twins:
        ba, bb = boxes[a], boxes[b]
        assert ba[0] + bb[2] == pytest.approx(axis2, abs=0.006), (a, b)
        assert ba[2] + bb[0] == pytest.approx(axis2, abs=0.006), (a, b)
        assert (ba[1], ba[3]) == (bb[1], bb[3]), (a, b)
    assert boxes["M1"][2] < boxes["M2"][0]  # M1 | M2, nothing between them
    assert not any(boxes["M1"][2] < (b[0] + b[2]) / 2 < boxes["M2"][0] for b in boxes.values())
    top = next(c for c in gdstk.read_gds(str(lay.write(BUILD / "sym.gds"))).cells
               if c.name == sa.cell_name)
    # Port tracks: the longest met1 wire under each pin label (outn's pin at the left edge,
    # outp's at the right); a matched pair's two tracks are mirror images.
    m1 = [p.bounding_box() for p in top.polygons if (p.layer, p.datatype) == LAYERS["met1"]]
    at = {lab.text: lab.origin for lab in top.labels}
    span = {n: max(((b[0][0], b[1][0]) for b in m1 if b[0][0] <= x <= b[1][0]
                    and b[0][1] < y < b[1][1]), key=lambda s: s[1] - s[0]) for n, (x, y) in at.items()}
    y_of = {n: y for n, (_, y) in at.items()}
    mid = (boxes["M1"][2] + boxes["M2"][0]) / 2  # the gap between M1 and M2: on the axis
    for a, b in (("outn", "outp"), ("inp", "inn")):
        assert span[a][0] == 0.0 and span[a][0] + span[b][1] == pytest.approx(2 * mid, abs=0.01)
        assert span[a][1] + span[b][0] == pytest.approx(2 * mid, abs=0.01)
    assert y_of["inn"] - y_of["inp"] == pytest.approx(y_of["outp"] - y_of["inn"])
    assert y_of["inp"] - y_of["outn"] == pytest.approx(y_of["inn"] - y_of["inp"])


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

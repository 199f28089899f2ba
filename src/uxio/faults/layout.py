"""Planted layout faults of the StrongARM comparator, derived from the same generator as its
healthy layout, each meant to be caught by one sign-off check:

- missized: the inn input device at half width (uxio.faults.strongarm) laid out and compared
  with the healthy schematic: an LVS property error;
- short: a met1 bridge between two neighbouring port pins: an LVS mismatch;
- open: a net's channel track cut between its first two vias: an LVS mismatch;
- spacing: a port pin widened towards its neighbour to a gap below met1 spacing (m1.2): an
  error in both Magic and KLayout DRC.
"""
from __future__ import annotations

from dataclasses import dataclass

import gdstk

from uxio.circuit.strongarm import StrongArm
from uxio.faults.strongarm import half_width_input
from uxio.kit.rules import LAYERS, r, snap
from uxio.layout.geom import Box, Pin, rect
from uxio.layout.route import PITCH_UM
from uxio.views.gds import BlockLayout, layout

EPS = 1e-6
SPACING_SHORTFALL_UM = 0.03  # how far below m1.2 the planted gap is


@dataclass(frozen=True)
class LayoutFault:
    name: str
    caught_by: str  # "lvs_property", "lvs_mismatch" or "drc"
    what: str
    layout: BlockLayout  # the faulty layout; its cell keeps the healthy cell name


def _copy(lay: BlockLayout) -> BlockLayout:
    """A layout whose cell may be edited without touching lay."""
    cell = lay.cell.copy(lay.cell.name, deep_copy=True)
    return BlockLayout(cell, lay.pins, lay.size_um, lay.obstruct, lay.matched, lay.devices)


def _pin(lay: BlockLayout, net: str) -> Pin:
    return next(p for p in lay.pins if p.net == net)


def _neighbours(lay: BlockLayout, a: str, b: str) -> tuple[Pin, Pin]:
    """Pins of a and b, lower first; they must sit one above the other with nothing between."""
    pa, pb = sorted((_pin(lay, a), _pin(lay, b)), key=lambda p: p.box[1])
    between = [p for p in lay.pins if pa.box[3] < p.box[1] < pb.box[1]]
    if pa.layer != pb.layer or pa.box[0] != pb.box[0] or pa.box[2] != pb.box[2] or between:
        raise ValueError(f"pins {a} and {b} are not neighbours on one layer: {pa}, {pb}")
    return pa, pb


def missized(sa: StrongArm) -> LayoutFault:
    faulty = half_width_input(sa)
    return LayoutFault("missized", "lvs_property",
                       f"inn input device drawn at w={faulty.input_device('n').w_um:g} um "
                       f"instead of {sa.input_device('n').w_um:g} um", layout(faulty))


def short(sa: StrongArm, a: str = "outn", b: str = "inp") -> LayoutFault:
    lay = _copy(layout(sa))
    lo, hi = _neighbours(lay, a, b)
    rect(lay.cell, lo.layer, (lo.box[0], lo.box[3], lo.box[2], hi.box[1]))
    return LayoutFault("short", "lvs_mismatch", f"{lo.layer} bridge between pins {a} and {b}", lay)


def _track(cell: gdstk.Cell, p: Pin) -> gdstk.Polygon:
    """The channel track that carries pin p: the longest met1 rectangle from x=0 at its y."""
    m1 = LAYERS["met1"]
    cands = [q for q in cell.polygons if (q.layer, q.datatype) == m1
             and abs(q.bounding_box()[0][0]) < EPS and abs(q.bounding_box()[0][1] - p.box[1]) < EPS
             and abs(q.bounding_box()[1][1] - p.box[3]) < EPS]
    return max(cands, key=lambda q: q.bounding_box()[1][0])


def open_(sa: StrongArm, net: str = "clk") -> LayoutFault:
    lay = _copy(layout(sa))
    p = _pin(lay, net)
    trk = _track(lay.cell, p)
    (x0, y0), (x1, y1) = trk.bounding_box()
    v1 = LAYERS["via1"]
    xs = sorted((q.bounding_box()[0][0] + q.bounding_box()[1][0]) / 2 for q in lay.cell.polygons
                if (q.layer, q.datatype) == v1 and y0 < (q.bounding_box()[0][1] + q.bounding_box()[1][1]) / 2 < y1)
    if len(xs) < 2:
        raise ValueError(f"track of {net} carries {len(xs)} vias: nothing to open")
    xc = snap((xs[0] + xs[1]) / 2)
    gap = PITCH_UM / 2  # each cut end stays an END_UM clear of the vias either side
    if xs[1] - xs[0] < PITCH_UM + 2 * gap:
        raise ValueError(f"vias of {net} too close to cut the track between them")
    lay.cell.remove(trk)
    rect(lay.cell, "met1", (x0, y0, xc - gap, y1))
    rect(lay.cell, "met1", (xc + gap, y0, x1, y1))
    return LayoutFault("open", "lvs_mismatch",
                       f"track of {net} cut at x={xc:g} um between its first two vias", lay)


def spacing(sa: StrongArm, a: str = "outn", b: str = "inp") -> LayoutFault:
    lay = _copy(layout(sa))
    lo, hi = _neighbours(lay, a, b)
    gap = snap(r("m1.2") - SPACING_SHORTFALL_UM)
    grown: Box = (lo.box[0], lo.box[3], lo.box[2], snap(hi.box[1] - gap))
    rect(lay.cell, "met1", grown)
    return LayoutFault("spacing", "drc", f"pin {lo.net} widened to {gap:g} um from pin "
                       f"{hi.net} (m1.2 is {r('m1.2'):g} um)", lay)


def faults(sa: StrongArm) -> list[LayoutFault]:
    return [missized(sa), short(sa), open_(sa), spacing(sa)]

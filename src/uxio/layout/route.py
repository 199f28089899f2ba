"""Routing on two metals: met2 vertical stubs from device pin bars, met1 horizontal tracks in
the channel, via1 where a stub meets a bar or its net's track. Every size comes from the rules.

All wires are one via-landing wide (via1 plus enclosure on both sides), so any point of a wire
can take a via: the via sits 0.055 um inside a wire's edges across it and 0.085 um inside along
it (via.4a/via.5a on met1, m2.4/m2.5 on met2).
"""
from __future__ import annotations

from dataclasses import dataclass

import gdstk

from uxio.kit.rules import r, snap, snap_up
from uxio.layout.geom import Box, Pin, label, rect

VIA = r("via.1a")
WIRE_UM = snap_up(VIA + 2 * max(r("via.4a"), r("m2.4")))  # 0.26: a wire that takes a via anywhere
END_UM = snap_up(VIA / 2 + max(r("via.5a"), r("m2.5")))    # wire end beyond a via centre
PITCH_UM = snap_up(WIRE_UM + max(r("m1.2"), r("m2.2")))     # wire-to-wire pitch on met1 and met2


def via1(cell: gdstk.Cell, x: float, y: float) -> None:
    """A via1 cut centred on (x, y); both metals are drawn by the caller."""
    rect(cell, "via1", (snap(x - VIA / 2), snap(y - VIA / 2), snap(x - VIA / 2) + VIA,
                        snap(y - VIA / 2) + VIA))


def stub(cell: gdstk.Cell, x: float, ys: list[float]) -> Box:
    """A vertical met2 wire at x through every y of ys, with a via1 at each."""
    for y in ys:
        via1(cell, x, y)
    return rect(cell, "met2", (snap(x - WIRE_UM / 2), snap(min(ys) - END_UM),
                               snap(x + WIRE_UM / 2), snap(max(ys) + END_UM)))


def track(cell: gdstk.Cell, y: float, x0: float, x1: float) -> Box:
    """A horizontal met1 wire centred on y from x0 to x1 (the caller leaves END_UM beyond
    the outermost via)."""
    return rect(cell, "met1", (snap(x0), snap(y - WIRE_UM / 2), snap(x1), snap(y + WIRE_UM / 2)))


@dataclass(frozen=True)
class Span:
    """The x extent a net's track must cover."""

    net: str
    x0: float
    x1: float


def assign_tracks(spans: list[Span]) -> dict[str, int]:
    """Left-edge channel assignment: spans sorted by left end share a track when they are a
    met1 space apart. There are no vertical constraints: every stub has its own x."""
    ends: list[float] = []  # right end of the last span on each track
    out: dict[str, int] = {}
    for s in sorted(spans, key=lambda s: (s.x0, s.x1, s.net)):
        k = next((i for i, e in enumerate(ends) if e + r("m1.2") <= s.x0), len(ends))
        if k == len(ends):
            ends.append(s.x1)
        else:
            ends[k] = s.x1
        out[s.net] = k
    return out


def pin(cell: gdstk.Cell, net: str, layer: str, box: Box) -> Pin:
    """A block pin: the shape on the layer's pin purpose and its text label."""
    p = Pin(net, layer, box)
    label(cell, p)
    return p

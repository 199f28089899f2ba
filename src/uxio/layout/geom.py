"""Small geometry layer over gdstk: rectangles on named layers, contact arrays, pins."""
from __future__ import annotations

import math
from dataclasses import dataclass

import gdstk

from uxio.kit.rules import GRID_UM, LAYERS, snap

Box = tuple[float, float, float, float]  # x0, y0, x1, y1 in um


@dataclass(frozen=True)
class Pin:
    """A rectangle on a routing layer that carries a net of the primitive or block."""

    net: str
    layer: str  # drawing layer name in kit.rules.LAYERS, e.g. "met1"
    box: Box

    def moved(self, dx: float, dy: float) -> "Pin":
        x0, y0, x1, y1 = self.box
        return Pin(self.net, self.layer, (snap(x0 + dx), snap(y0 + dy), snap(x1 + dx), snap(y1 + dy)))


@dataclass(frozen=True)
class Primitive:
    """A drawn cell with the pins a router connects to (cell coordinates)."""

    cell: gdstk.Cell
    pins: tuple[Pin, ...]
    # met2 straps inside the device (net = device pin): a router's stub of that pin sits on
    # one of them, a stub of another pin keeps clear of them
    straps: tuple[Pin, ...] = ()
    # the area no other device may enter (wider than the drawing: deep n-well spacing)
    keepout: Box | None = None

    @property
    def bbox(self) -> Box:
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        box = (snap(x0), snap(y0), snap(x1), snap(y1))
        return union(box, self.keepout) if self.keepout else box

    def pin(self, net: str, layer: str = "met1") -> Pin:
        """The pin of net on layer (a net has one pin per layer)."""
        return pin_of(self.pins, net, layer)


def pin_of(pins: tuple[Pin, ...], net: str, layer: str = "met1") -> Pin:
    return next(p for p in pins if p.net == net and p.layer == layer)


def rect(cell: gdstk.Cell, layer: str, box: Box) -> Box:
    x0, y0, x1, y1 = (snap(v) for v in box)
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"empty {layer} rectangle {box}")
    ly, dt = LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=ly, datatype=dt))
    return (x0, y0, x1, y1)


def grow(box: Box, dx: float, dy: float | None = None) -> Box:
    dy = dx if dy is None else dy
    return (box[0] - dx, box[1] - dy, box[2] + dx, box[3] + dy)


def union(*boxes: Box) -> Box:
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


def cut_positions(lo: float, hi: float, size: float, space: float) -> list[float]:
    """Lower edges of as many cuts of `size` at pitch size+space as fit in [lo, hi], centred."""
    n = max(1, int(math.floor((hi - lo - size) / (size + space) + 1e-9)) + 1)
    span = n * size + (n - 1) * space
    start = lo + (hi - lo - span) / 2
    # Centre on the grid: a half-grid offset would put every cut off grid.
    start = math.floor(start / GRID_UM + 1e-6) * GRID_UM
    return [snap(start + k * (size + space)) for k in range(n)]


def cuts(cell: gdstk.Cell, layer: str, region: Box, size: float, space: float) -> Box:
    """An array of square cuts centred in region; returns the box the cuts span."""
    xs = cut_positions(region[0], region[2], size, space)
    ys = cut_positions(region[1], region[3], size, space)
    for x in xs:
        for y in ys:
            rect(cell, layer, (x, y, x + size, y + size))
    return (xs[0], ys[0], xs[-1] + size, ys[-1] + size)


def label(cell: gdstk.Cell, pin: Pin) -> None:
    """Pin shape and text label on the layer's pin and label purposes (Magic makes a port)."""
    rect(cell, f"{pin.layer}_pin", pin.box)
    ly, tt = LAYERS[f"{pin.layer}_label"]
    x0, y0, x1, y1 = pin.box
    cell.add(gdstk.Label(pin.net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=ly, texttype=tt))

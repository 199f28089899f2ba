"""MiM capacitors of a block laid over its devices, as a designer stacks them: cap_mim_m3_1 is
met3 (bottom plate), capm and met4 (top plate), and the devices and their routing use only
met1 and met2, so the plates may cover them (no met3 of another net runs under a plate).

Each capacitor is a bank: its plates in a grid (column-major, the first column full) on one
met3 bottom plate, top plates tied by one met4 sheet. Banks sit in shelves, left to right,
over the block's columns; above each shelf runs a channel where every bank of the shelf takes
its two wires to the left edge: the bottom plate on met3, the top plate on met4 (the rightmost
bank on the highest slots, so no wire crosses a neighbour's tab). At the left edge each wire
lands on its net's met2 spine (via2; a met4 wire through via3 first). Spacings: plates of
different banks capm.2b (1.2 um) apart, a met3 wire Magic's capm.11 (1.34 um) from any capm.
"""
from __future__ import annotations

import functools
import math
from dataclasses import dataclass

import gdstk

from uxio.kit.devices import CapMimM3
from uxio.kit.rules import r, snap, snap_up
from uxio.layout.floorplan import FlatDevice
from uxio.layout.geom import Box, cuts, grow, rect, union

BANK_GAP_UM = 1.4     # bottom plates of neighbouring banks: capm.2b (1.2) and capm.11 from capm
M3_CLEAR_UM = 1.3     # a met3 wire to a plate's met3 edge (capm 0.14 inside): capm.11 1.34
M4_CLEAR_UM = 0.3     # a met4 wire above a plate's met3 edge (its sheet lies lower): wide m4
WIRE_UM = 0.34        # met3/met4 wires: a via2/via3 with its enclosures fits anywhere on them
PAD_UM = 0.4          # the landing: met3 (and met4) square round the via2 (and via3)
PAD_M2_UM = snap_up(r("via2.1a") + 2 * r("via2.4"))  # the landing's met2, across the spine
SLOT_UM = 0.72        # wire pitch in a channel: a landing pad and a met3 wire a space apart
TAB_UM = 0.5          # the tabs that take a bank's plates up into the channel
FIELD_CLEAR_UM = 1.5  # the leftmost plate to the landings left of the field (capm.11)
SPINE_PITCH_UM = snap_up(PAD_M2_UM / 2 + r("m2.2") + 0.13 + 0.005)  # a landing beside a spine
# the met4 sheet's edge inside the bottom plate's: capm inset, via3 inset, met4 beyond via3
SHEET_INSET_UM = snap(r("capm.3") + r("capm.4") - r("m4.3"))


@dataclass(frozen=True)
class Bank:
    fd: FlatDevice
    cols: int
    rows: int

    @property
    def dev(self) -> CapMimM3:
        assert isinstance(self.fd.dev, CapMimM3)
        return self.fd.dev

    @property
    def size(self) -> tuple[float, float]:
        """The bottom plate's size (met3)."""
        d, gap, enc = self.dev, r("capm.2a"), r("capm.3")
        return (snap(self.cols * (d.w_um + gap) - gap + 2 * enc),
                snap(self.rows * (d.l_um + gap) - gap + 2 * enc))


def _slots(top: float, k: int) -> tuple[list[float], list[float], float]:
    """Centres of the met4 and met3 wires of a channel over a shelf whose plates' met3 ends at
    `top`, and where the next shelf's met3 may start."""
    y4 = [snap(top + M4_CLEAR_UM + WIRE_UM / 2 + i * SLOT_UM) for i in range(k)]
    y3_0 = max(top + M3_CLEAR_UM + WIRE_UM / 2, y4[-1] + SLOT_UM)
    y3 = [snap(y3_0 + i * SLOT_UM) for i in range(k)]
    return y4, y3, snap_up(y3[-1] + WIRE_UM / 2 + M3_CLEAR_UM)


def _shelves(banks: list[Bank], width: float) -> list[list[Bank]] | None:
    """Next-fit shelves of at most `width`, tallest banks first; None if a bank is wider."""
    out: list[list[Bank]] = []
    x = math.inf
    for b in sorted(banks, key=lambda b: (-b.size[1], -b.size[0], b.fd.name)):
        w = b.size[0]
        if w > width + 1e-9:
            return None
        if x + w > width + 1e-9:
            out.append([])
            x = 0.0
        out[-1].append(b)
        x += w + BANK_GAP_UM
    return out


def _height(shelves: list[list[Bank]]) -> float:
    y = 0.0
    for sh in shelves:
        y = _slots(y + max(b.size[1] for b in sh), len(sh))[2]
    return y


@dataclass(frozen=True)
class Plan:
    shelves: tuple[tuple[Bank, ...], ...]
    width: float
    height: float


def plan(caps: list[FlatDevice], min_w: float, min_h: float) -> Plan:
    """The banks and shelves that make the smallest rectangle holding both the field and a
    min_w x min_h block of devices under it (the field may be wider or taller)."""
    pitch = max(fd.dev.w_um for fd in caps) + r("capm.2a")
    widths = {min_w} | {snap(n * pitch + r("capm.3") * 2) for n in range(1, 40)}
    best: tuple[float, float, Plan] | None = None
    for max_rows in range(1, 13):
        for width in sorted(widths):
            banks = []
            for fd in caps:
                m = fd.dev.mult
                cols = -(-m // min(m, max_rows))
                banks.append(Bank(fd, cols, -(-m // cols)))
            sh = _shelves(banks, width)
            if sh is None:
                continue
            h = _height(sh)
            w = max(width, min_w)
            key = (max(w, min_w) * max(h, min_h), h)
            if best is None or key < best[:2]:
                best = (*key, Plan(tuple(tuple(s) for s in sh), w, h))
    assert best is not None
    return best[2]


def draw(cell: gdstk.Cell, p: Plan, x0: float, y0: float
         ) -> tuple[list[tuple[str, str, float, float]], list[tuple[str, Box]]]:
    """Draw the field with its lower-left corner at (x0, y0). Returns each wire's landing need
    (net, layer, y, x of the wire's right end) and each bank's box."""
    wires: list[tuple[str, str, float, float]] = []
    boxes: list[tuple[str, Box]] = []
    y = y0
    for shelf in p.shelves:
        top = y + max(b.size[1] for b in shelf)
        y4, y3, nxt = _slots(top, len(shelf))
        x = x0
        for k, b in enumerate(shelf):
            m3 = _bank(cell, b, x, y)
            boxes.append((b.fd.name, m3))
            sheet_top, sheet_x0 = m3[3] - SHEET_INSET_UM, m3[0] + SHEET_INSET_UM
            # tabs at the bank's left edge, up to this bank's slots
            rect(cell, "met3", (m3[0], m3[3] - r("m3.1"), m3[0] + TAB_UM, y3[k] + WIRE_UM / 2))
            rect(cell, "met4", (sheet_x0, sheet_top - r("m4.1"), sheet_x0 + TAB_UM,
                                y4[k] + WIRE_UM / 2))
            wires.append((b.fd.net("c1"), "met3", y3[k], m3[0] + TAB_UM))
            wires.append((b.fd.net("c0"), "met4", y4[k], sheet_x0 + TAB_UM))
            x = snap(m3[2] + BANK_GAP_UM)
        y = nxt
    return wires, boxes


def _bank(cell: gdstk.Cell, b: Bank, x0: float, y0: float) -> Box:
    """The plates column-major, the bottom plate under all of them and the met4 sheet; returns
    the bottom plate's box."""
    d, gap, enc = b.dev, r("capm.2a"), r("capm.3")
    plate, cut_box = _plate(d.w_um, d.l_um)
    tops = []
    for k in range(d.mult):
        cx = snap(x0 + enc + (k // b.rows) * (d.w_um + gap))
        cy = snap(y0 + enc + (k % b.rows) * (d.l_um + gap))
        cell.add(gdstk.Reference(plate, (cx, cy)))
        tops.append((cx + cut_box[0], cy + cut_box[1], cx + cut_box[2], cy + cut_box[3]))
    w, h = b.size
    m3 = rect(cell, "met3", (x0, y0, x0 + w, y0 + h))
    sheet = grow(union(*tops), r("m4.3"))
    # the sheet's top left corner, where its tab leaves, exactly SHEET_INSET_UM inside
    rect(cell, "met4", (m3[0] + SHEET_INSET_UM, sheet[1], sheet[2], m3[3] - SHEET_INSET_UM))
    return m3


@functools.lru_cache(maxsize=None)
def _plate(w_um: float, l_um: float) -> tuple[gdstk.Cell, Box]:
    """One capm plate with its via3 cuts (a cell, placed many times and flattened by the
    caller: thousands of cuts each); returns it and the box the cuts span."""
    cell = gdstk.Cell(f"mim_plate_{w_um:g}x{l_um:g}".replace(".", "p"))
    capm = rect(cell, "capm", (0.0, 0.0, w_um, l_um))
    return cell, cuts(cell, "via3", grow(capm, -r("capm.4")), r("via3.1"), r("via3.2"))


def land(cell: gdstk.Cell, layer: str, x: float, y: float, x_end: float) -> None:
    """A wire at height y from x_end left to a spine at x, and its landing on the spine."""
    half = PAD_UM / 2
    rect(cell, layer, (snap(x - half), snap(y - WIRE_UM / 2), x_end, snap(y + WIRE_UM / 2)))
    pad = (snap(x - half), snap(y - half), snap(x + half), snap(y + half))
    # met3 long enough for its minimum area (m3.6) where it is only a via's landing
    rect(cell, "met3", pad if layer == "met3" else grow(pad, snap_up(r("m3.6") / PAD_UM / 2 - half) + 0.01, 0))
    v = r("via2.1a") / 2
    rect(cell, "via2", (snap(x - v), snap(y - v), snap(x + v), snap(y + v)))
    rect(cell, "met2", (snap(x - PAD_M2_UM / 2), snap(y - half), snap(x + PAD_M2_UM / 2),
                        snap(y + half)))
    if layer == "met4":
        rect(cell, "met4", pad)
        v = r("via3.1") / 2
        rect(cell, "via3", (snap(x - v), snap(y - v), snap(x + v), snap(y + v)))

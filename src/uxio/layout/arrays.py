"""Wide MOSFETs as multi-finger arrays in guard rings, as an I/O designer draws them.

A device of nf fingers and mult multipliers is mult stacked rows of nf fingers (each row our
single-row primitive with its own body tap strip). Rows are tied by met2 straps: the straps
cycle s, d, g across the row, each a via1 row wide, with a via1 on every row's bar of its
net; the router drops its stub for that pin onto a strap's centre (layout.geom.Primitive.straps).

Rings (Style), inside out:
- ring: a body tap ring (p+ for an nfet, n+ in the n-well for a pfet);
- iso: an nfet whose body is not the ground: its p-well is a pocket of a deep n-well, closed by
  an n-well ring (n+ tap, pin w, tied to the well supply) that straddles the deep n-well's edge
  (0.4 um out, 1.1 um in: nwell.5a/nwell.6); the keepout keeps other n-wells 4.5 um and other
  deep n-wells 6.3 um away (nwell.7, dnwell.3);
- outer: the second ring of a pad-side device, of the opposite type: an n-well ring (pin w) round
  a plain nfet, a p+ substrate ring (pin sub, ground) round a pfet's n-well or an isolated nfet's
  deep n-well ring. It collects the carriers a pad transient injects (latch-up).
Each ring's pin is its side nearest the routing channel: the top side for an n-row device, the
bottom side for a pfet (the p row stands on the channel).
"""
from __future__ import annotations

from dataclasses import dataclass

import gdstk

from uxio.kit.devices import Mosfet
from uxio.kit.rules import LAYERS, r, snap, snap_up
from uxio.layout.geom import Box, Pin, Primitive, grow, rect, union
from uxio.layout.primitives import LICON, _ring, mosfet
from uxio.layout.route import END_UM, PITCH_UM

VIA = r("via.1a")
STRAP_GAP_UM = 0.3


def strap_um(vias: int) -> float:
    """Width of a met2 strap with a row of `vias` via1s (odd: one sits on the centre, where a
    router's stub puts its own via)."""
    return snap_up(vias * VIA + (vias - 1) * r("via.2") + 2 * r("m2.4"))
ROW_GAP_UM = 0.3      # between stacked rows: met1, poly-to-tap and implants clear
DNW_OUT_UM = 0.4      # n-well ring beyond the deep n-well edge (nwell.5a)
DNW_IN_UM = 1.1       # n-well ring inside the deep n-well edge (nwell.6: 1.03)
NWELL_TO_DNW_UM = 4.5  # nwell.7: unrelated n-well to deep n-well
DNW_SPACE_UM = 6.3     # dnwell.3
PTAP_TO_NWELL_UM = 0.25  # p+ tap ring clear of an n-well (difftap.11 0.13, implants)


@dataclass(frozen=True)
class Style:
    ring: bool = False
    iso: bool = False
    outer: bool = False

    @property
    def tag(self) -> str:
        return "".join(k for k, on in (("r", self.ring), ("i", self.iso), ("o", self.outer)) if on)


def _inner_box(cell: gdstk.Cell) -> Box:
    """Bounding box of the device's diffusion, taps, poly and metal (no implant, no well)."""
    keep = {LAYERS[n] for n in ("diff", "tap", "poly", "li", "met1")}
    pts = [p.bounding_box() for p in cell.get_polygons() if (p.layer, p.datatype) in keep]
    return (min(a[0] for a, _ in pts), min(a[1] for a, _ in pts),
            max(b[0] for _, b in pts), max(b[1] for _, b in pts))


def _ring_pin(cell: gdstk.Cell, centre: Box, n_type: bool, top: bool) -> tuple[Box, Box]:
    """A contacted tap ring on centre line `centre`; returns (its outer tap box, the met1 of the
    side used as the pin)."""
    _, bottom_m1, outer = _ring(cell, centre, LICON, n_type)
    if not top:
        return outer, bottom_m1
    y = centre[3]
    return outer, (bottom_m1[0], snap(y - (bottom_m1[3] - bottom_m1[1]) / 2), bottom_m1[2],
                   snap(y + (bottom_m1[3] - bottom_m1[1]) / 2))


def mos_array(dev: Mosfet, style: Style, name: str | None = None) -> Primitive:
    """dev as mult rows of nf fingers, strapped in met2, in the rings of `style`."""
    is_p = dev.polarity == "p"
    if style.iso and is_p:
        raise ValueError("only an nfet sits in an isolated p-well")
    row = mosfet(Mosfet(dev.flavour, dev.w_um, dev.l_um, dev.nf, 1, dev.sd_um))
    cell = gdstk.Cell(name or row.cell.name.replace("_m1", f"_m{dev.mult}") + f"_a{style.tag}")
    rb = _inner_box(row.cell)
    pitch = snap_up(rb[3] - rb[1] + ROW_GAP_UM)
    bars: dict[str, list[Box]] = {"s": [], "d": [], "g": []}
    for k in range(dev.mult):
        dy = snap(k * pitch)
        cell.add(gdstk.Reference(row.cell, (0.0, dy)))
        for net in bars:
            b = row.pin(net).box
            bars[net].append((b[0], b[1] + dy, b[2], b[3] + dy))
    inner = union(rb, (rb[0], rb[1], rb[2], snap(rb[3] + (dev.mult - 1) * pitch)))

    # Straps s d g s d g ... over the x range every bar spans.
    x_lo = max(min(b[0] for b in bs) for bs in bars.values())
    x_hi = min(max(b[2] for b in bs) for bs in bars.values())
    vias = next((v for v in (3, 1) if x_hi - x_lo >= 3 * strap_um(v) + 2 * STRAP_GAP_UM), 0)
    if dev.mult > 1 and not vias:
        raise ValueError(f"{cell.name}: bars {x_hi - x_lo:.2f} um too short for three straps")
    strap_w = strap_um(max(vias, 1))
    n_straps = max(3, int((x_hi - x_lo + STRAP_GAP_UM) // (strap_w + STRAP_GAP_UM)))
    used = n_straps * strap_w + (n_straps - 1) * STRAP_GAP_UM
    x = snap((x_lo + x_hi - used) / 2)
    straps: list[Pin] = []
    for k in range(n_straps if dev.mult > 1 else 0):  # one row needs no strap
        net = "sdg"[k % 3]
        xc = snap(x + strap_w / 2)
        ys = [snap((b[1] + b[3]) / 2) for b in bars[net]]
        for y in ys:
            for j in range(vias):
                vx = snap(xc + (j - (vias - 1) / 2) * (VIA + r("via.2")))
                rect(cell, "via1", (snap(vx - VIA / 2), snap(y - VIA / 2),
                                    snap(vx - VIA / 2) + VIA, snap(y - VIA / 2) + VIA))
        box = rect(cell, "met2", (snap(xc - strap_w / 2), snap(min(ys) - VIA / 2 - r("m2.5")),
                                  snap(xc - strap_w / 2) + strap_w,
                                  snap(max(ys) + VIA / 2 + r("m2.5"))))
        straps.append(Pin(net, "met2", box))
        x = snap(x + strap_w + STRAP_GAP_UM)

    pins = [Pin(net, "met1", b) for net, bs in bars.items() for b in bs]
    top = not is_p  # the channel side
    keepout = None
    nwells: list[Box] = []
    body_out = inner
    if style.ring or style.iso or style.outer:
        # Room inside the ring for the stubs of this device and of its column partner (the
        # ring's sides bound the bars' reach): a narrow device gets a wider ring.
        need = 8 * PITCH_UM + 2 * END_UM
        if inner[2] - inner[0] < need:
            extra = snap_up((need - (inner[2] - inner[0])) / 2)
            inner = (inner[0] - extra, inner[1], inner[2] + extra, inner[3])
        # The ring's implant clears the rows' tap implants of its own type by a full spacing.
        margin = max(r("difftap.3"), 2 * r("nsd.5a") + r("nsd.1")) + LICON / 2
        body_out, b_m1 = _ring_pin(cell, grow(inner, snap_up(margin)), is_p, top)
        pins.append(Pin("b", "met1", b_m1))
    if is_p:
        nw = rect(cell, "nwell", grow(body_out, r("difftap.10")))
        if style.outer:
            c = grow(nw, snap_up(PTAP_TO_NWELL_UM + LICON / 2))
            _, m = _ring_pin(cell, c, False, top)
            pins.append(Pin("sub", "met1", m))
        return Primitive(cell, tuple(pins), tuple(straps))
    if style.iso:
        hole = grow(body_out, PTAP_TO_NWELL_UM)
        dnw = rect(cell, "dnwell", grow(hole, DNW_IN_UM))
        ring_out = grow(dnw, DNW_OUT_UM)
        for side in _frame(ring_out, hole):
            nwells.append(rect(cell, "nwell", side))
        w_out, w_m1 = _ring_pin(cell, grow(hole, snap((DNW_IN_UM + DNW_OUT_UM) / 2)), True, top)
        pins.append(Pin("w", "met1", w_m1))
        keepout = grow(dnw, NWELL_TO_DNW_UM)
        if style.outer:
            c = grow(ring_out, snap_up(PTAP_TO_NWELL_UM + LICON / 2))
            _, m = _ring_pin(cell, c, False, top)
            pins.append(Pin("sub", "met1", m))
    elif style.outer:
        hole = grow(body_out, PTAP_TO_NWELL_UM)
        ring_out = grow(hole, 1.0)
        for side in _frame(ring_out, hole):
            rect(cell, "nwell", side)
        _, m = _ring_pin(cell, grow(hole, 0.5), True, top)
        pins.append(Pin("w", "met1", m))
        keepout = grow(ring_out, r("nwell.2a") / 2)
    return Primitive(cell, tuple(pins), tuple(straps), keepout)


def _frame(out: Box, hole: Box) -> list[Box]:
    """Four rectangles covering out minus hole (hole inside out)."""
    return [(out[0], out[1], out[2], hole[1]), (out[0], hole[3], out[2], out[3]),
            (out[0], hole[1], hole[0], hole[3]), (hole[2], hole[1], out[2], hole[3])]

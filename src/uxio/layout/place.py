"""A simple placer for static gates: the Inverter and the InverterChain from circuit.cells.

Inverter: the nfet with its tap at the bottom, the pfet mirrored above it so that the two
gate bars face each other and are joined in met1 (input a); the drain bars are joined by a
met2 strap (output y); each source bar is tied to its own tap (vss, vdd). A chain puts the
stages side by side with their gate bars on one line, routes y(k) to a(k+1) in met2, ties the
taps to a vss rail below and a vdd rail above, and draws one nwell over all pfets.
"""
from __future__ import annotations

import gdstk

from uxio.circuit.block import Block
from uxio.circuit.cells import Inverter, InverterChain
from uxio.kit.devices import Mosfet
from uxio.kit.rules import LAYERS, r, snap, snap_up
from uxio.layout.geom import Box, Pin, Primitive, grow, label, pin_of, rect, union
from uxio.layout.primitives import BAR_UM, mosfet

VIA1_PAD_UM = snap_up(r("via.1a") + 2 * r("via.4a"))
RAIL_UM = 0.48  # supply rail width: several met1 minimum widths for current


def place(parent: gdstk.Cell, prim: Primitive, dx: float, dy: float,
          mirror_y: bool = False) -> tuple[Pin, ...]:
    """Add prim to parent at (dx, dy), optionally mirrored about the x axis; its pins moved."""
    parent.add(gdstk.Reference(prim.cell, (dx, dy), x_reflection=mirror_y))

    def move(p: Pin) -> Pin:
        x0, y0, x1, y1 = p.box
        if mirror_y:
            y0, y1 = -y1, -y0
        return Pin(p.net, p.layer, (snap(x0 + dx), snap(y0 + dy), snap(x1 + dx), snap(y1 + dy)))

    return tuple(move(p) for p in prim.pins)


def via1(cell: gdstk.Cell, xc: float, yc: float) -> Box:
    """A via1 centred on (xc, yc) with met1 and met2 pads; returns the met2 pad."""
    h = r("via.1a") / 2
    v = rect(cell, "via1", (xc - h, yc - h, xc + h, yc + h))
    rect(cell, "met1", (v[0] - r("via.5a"), v[1] - r("via.4a"), v[2] + r("via.5a"), v[3] + r("via.4a")))
    return rect(cell, "met2", (v[0] - r("m2.4"), v[1] - r("m2.5"), v[2] + r("m2.4"), v[3] + r("m2.5")))


def inverter(inv: Inverter, name: str | None = None) -> Primitive:
    devs = {i.name: i.cell for i in inv.instances()}
    mn, mp = devs["MN"], devs["MP"]
    assert isinstance(mn, Mosfet) and isinstance(mp, Mosfet)
    pn, pp = mosfet(mn), mosfet(mp)
    cell = gdstk.Cell(name or inv.cell_name)
    n = place(cell, pn, 0.0, 0.0)
    gn = pin_of(n, "g").box
    # Mirrored pfet: its gate bar centre lands one bar pitch above the nfet's (contacts clear).
    g_pitch = BAR_UM + max(r("m1.2"), r("ct.2") - (BAR_UM - r("ct.1")))
    gp_c = (gn[1] + gn[3]) / 2 + g_pitch
    gp_local = pp.pin("g").box
    dy = snap(gp_c + (gp_local[1] + gp_local[3]) / 2)
    p = place(cell, pp, 0.0, dy, mirror_y=True)
    a = rect(cell, "met1", union(gn, pin_of(p, "g").box))
    # The two poly gate bars are closer than poly.2 and npc.2 allow: merge them.
    bars = rect(cell, "poly", union(pin_of(n, "g", "poly").box, pin_of(p, "g", "poly").box))
    # npc over both bars as one shape, as wide as each bar's own npc (no notch: npc.2).
    rect(cell, "npc", grow(bars, r("npc.licon") - r("licon.8a"), r("npc.licon") - r("licon.8")))
    # Drains: a met2 strap between via1s at the right end of the two drain bars.
    dn, dp = pin_of(n, "d").box, pin_of(p, "d").box
    xc = snap(min(dn[2], dp[2]) - r("via.5a") - r("via.1a") / 2)
    v_n = via1(cell, xc, snap((dn[1] + dn[3]) / 2))
    v_p = via1(cell, xc, snap((dp[1] + dp[3]) / 2))
    y = rect(cell, "met2", union(v_n, v_p))
    # Sources to taps: fill the gap between each source bar and its tap strip.
    for pins in (n, p):
        s, b = pin_of(pins, "s").box, pin_of(pins, "b").box
        rect(cell, "met1", (s[0], min(s[1], b[1]), s[2], max(s[3], b[3])))
    return Primitive(cell, (Pin("a", "met1", a), Pin("y", "met2", y),
                            Pin("vdd", "met1", pin_of(p, "b").box),
                            Pin("vss", "met1", pin_of(n, "b").box)))


def inverter_chain(chain: InverterChain, name: str | None = None) -> Primitive:
    cell = gdstk.Cell(name or chain.cell_name)
    stages = [inverter(chain.stage(k), f"{chain.cell_name}_inv{k}") for k in range(chain.stages)]
    gap = r("nwell.2a")  # stage spacing: clears diffusion, implant and met2 rules with margin
    x = 0.0
    placed: list[tuple[Pin, ...]] = []
    nwells: list[Box] = []
    for st in stages:
        a = st.pin("a").box
        dx, dy = snap(x - st.bbox[0]), snap(-(a[1] + a[3]) / 2)
        placed.append(place(cell, st, dx, dy))
        nwells.append(_nwell_box(st.cell, dx, dy))
        x = snap(x + st.bbox[2] - st.bbox[0] + gap)
    rect(cell, "nwell", union(*nwells))
    # y(k) -> a(k+1): met2 along the gate line, via1 down onto the next gate bar.
    for k in range(len(placed) - 1):
        yk, an = pin_of(placed[k], "y", "met2").box, pin_of(placed[k + 1], "a").box
        # The via sits left of the gate bar, on a met1 stub: clear of the stage's own y strap.
        xc = snap(an[0] - r("m2.2") - VIA1_PAD_UM / 2)
        pad = via1(cell, xc, 0.0)
        rect(cell, "met1", (xc, -BAR_UM / 2, an[0] + r("m1.1"), BAR_UM / 2))
        rect(cell, "met2", (yk[0], pad[1], pad[2], pad[3]))
    # Supply rails below and above every stage, each tap tied down/up to its rail.
    bb = union(*(_bbox(pl) for pl in placed))
    lo = snap(min(pin_of(pl, "vss").box[1] for pl in placed) - r("m1.2") - RAIL_UM)
    hi = snap(max(pin_of(pl, "vdd").box[3] for pl in placed) + r("m1.2"))
    vss = rect(cell, "met1", (bb[0], lo, bb[2], lo + RAIL_UM))
    vdd = rect(cell, "met1", (bb[0], hi, bb[2], hi + RAIL_UM))
    for pl in placed:
        t = pin_of(pl, "vss").box
        rect(cell, "met1", (t[0], vss[1], t[2], t[3]))
        t = pin_of(pl, "vdd").box
        rect(cell, "met1", (t[0], t[1], t[2], vdd[3]))
    return Primitive(cell, (pin_of(placed[0], "a"), pin_of(placed[-1], "y", "met2"),
                            Pin("vdd", "met1", vdd), Pin("vss", "met1", vss)))


def _bbox(pins: tuple[Pin, ...]) -> Box:
    return union(*(p.box for p in pins))


def _nwell_box(c: gdstk.Cell, dx: float, dy: float) -> Box:
    ly, dt = LAYERS["nwell"]
    boxes = []
    for poly in c.get_polygons(layer=ly, datatype=dt):
        (x0, y0), (x1, y1) = poly.bounding_box()
        boxes.append((snap(x0 + dx), snap(y0 + dy), snap(x1 + dx), snap(y1 + dy)))
    return union(*boxes)


def block_layout(block: Block, name: str | None = None) -> Primitive:
    """The layout of a block this placer knows."""
    if isinstance(block, InverterChain):
        return inverter_chain(block, name)
    if isinstance(block, Inverter):
        return inverter(block, name)
    raise TypeError(f"no placer for {type(block).__name__}")


def top_with_labels(prim: Primitive, name: str) -> gdstk.Cell:
    """A top cell holding prim with a text label on every pin (what Magic turns into ports)."""
    top = gdstk.Cell(name)
    top.add(gdstk.Reference(prim.cell))
    done: set[str] = set()
    for p in prim.pins:  # one label per net, on its first pin with a pin purpose
        if p.net not in done and f"{p.layer}_pin" in LAYERS:
            label(top, p)
            done.add(p.net)
    return top

"""Our own SKY130 device primitives drawn with gdstk from the kit dataclasses.

Every primitive returns a Primitive: a gdstk cell plus its pin rectangles (net = the device's
pin name). Geometry comes from kit.rules by rule name. Orientation of the MOSFET: body tap at
the bottom, then the source bar (met1), the diffusion with vertical gate fingers, the drain
bar (met1) and the gate bar (poly contacted up to met1) at the top. A placer mirrors it.
"""
from __future__ import annotations

import gdstk

from uxio.kit.devices import CapMimM3, Device, Mosfet, Pnp05v5, ResXhighPo
from uxio.kit.rules import r, snap, snap_up
from uxio.layout.geom import Box, Pin, Primitive, cuts, grow, rect, union

# Width of the met1 bars (source, drain, gate, tap): wide enough for a via1 with its enclosure.
BAR_UM = snap_up(r("via.1a") + 2 * r("via.4a"))
# A strip wide enough to hold licon and mcon rows (tap strips, poly contact bars).
LICON = r("licon.1")
MCON = r("ct.1")


def _contact_strip(cell: gdstk.Cell, x0: float, x1: float, yc: float, base: str) -> Box:
    """A horizontal licon/li/mcon/met1 strip from x0 to x1 centred on yc, over `base`
    (tap or poly, already drawn by the caller). Returns the met1 box."""
    lic = cuts(cell, "licon", (x0 + r("licon.7"), yc - LICON / 2, x1 - r("licon.7"), yc + LICON / 2),
               LICON, r("licon.2"))
    li = rect(cell, "li", (lic[0] - r("li.5"), lic[1], lic[2] + r("li.5"), lic[3]))
    mc = cuts(cell, "mcon", (li[0], yc - MCON / 2, li[2], yc + MCON / 2), MCON, r("ct.2"))
    return rect(cell, "met1", (min(x0, mc[0] - r("m1.5")), yc - BAR_UM / 2,
                               max(x1, mc[2] + r("m1.5")), yc + BAR_UM / 2))


def _tap_strip(cell: gdstk.Cell, x0: float, x1: float, yc: float, n_type: bool) -> tuple[Box, Box]:
    """A body tap strip (tap + implant + contacts); returns (tap box, met1 box)."""
    tap = rect(cell, "tap", (x0, yc - LICON / 2, x1, yc + LICON / 2))
    rect(cell, "nsdm" if n_type else "psdm", grow(tap, r("nsd.5a")))
    return tap, _contact_strip(cell, x0, x1, yc, "tap")


def mosfet(dev: Mosfet, name: str | None = None, guard_ring: bool = False) -> Primitive:
    """A multi-finger MOSFET: nf*mult fingers of w/nf each, shared diffusion between fingers,
    sources at even columns and drains at odd ones, all gates tied by a contacted poly bar."""
    cell = gdstk.Cell(name or _mos_name(dev, guard_ring))
    n = dev.nf * dev.mult
    wf = snap(dev.w_um / dev.nf)
    l_um = dev.l_um
    sd_in = LICON + 2 * r("licon.11")  # diffusion between two gates
    sd_end = max(r("poly.7"), r("licon.11") + LICON + r("licon.5c"))
    pitch = l_um + sd_in
    gate_x = [snap(sd_end + k * pitch) for k in range(n)]
    diff = rect(cell, "diff", (0.0, 0.0, snap(gate_x[-1] + l_um + sd_end), wf))
    col_x = [snap(g - r("licon.11") - LICON) for g in gate_x] + [snap(gate_x[-1] + l_um + r("licon.11"))]

    # Source/drain columns: licons along the finger, li, mcons, met1.
    lic_lo, lic_hi = r("licon.5c"), wf - r("licon.5c")
    col_m1: list[Box] = []
    for x in col_x:
        lic = cuts(cell, "licon", (x, lic_lo, x + LICON, lic_hi), LICON, r("licon.2"))
        li_h = max(lic[3] - lic[1] + 2 * r("li.5"), snap_up(r("li.6") / LICON))
        yc = (lic[1] + lic[3]) / 2
        li = rect(cell, "li", (x, snap(yc - li_h / 2), x + LICON, snap(yc - li_h / 2) + snap_up(li_h)))
        mc = cuts(cell, "mcon", (x, li[1], x + LICON, li[3]), MCON, r("ct.2"))
        col_m1.append(rect(cell, "met1", (x - r("m1.4"), mc[1] - r("m1.5"), x + LICON + r("m1.4"),
                                           mc[3] + r("m1.5"))))
    m_lo = min(b[1] for b in col_m1)
    m_hi = max(b[3] for b in col_m1)
    src, drn = col_m1[0::2], col_m1[1::2]
    d_y0 = snap(m_hi + r("m1.2"))
    d_bar = rect(cell, "met1", (drn[0][0], d_y0, drn[-1][2], d_y0 + BAR_UM))
    for b in drn:
        rect(cell, "met1", (b[0], b[1], b[2], d_bar[3]))
    s_y1 = snap(m_lo - r("m1.2"))
    s_bar = rect(cell, "met1", (src[0][0], s_y1 - BAR_UM, src[-1][2], s_y1))
    for b in src:
        rect(cell, "met1", (b[0], s_bar[1], b[2], b[3]))

    # Gate bar: poly fingers run up into a poly strip contacted to met1 above the drain bar.
    g_yc = snap(d_bar[3] + r("m1.2") + BAR_UM / 2)
    g_half = LICON / 2 + r("licon.8")
    g_x0, g_x1 = gate_x[0], gate_x[-1] + l_um
    g_min = LICON + 2 * r("licon.8a")
    if g_x1 - g_x0 < g_min:
        mid = (g_x0 + g_x1) / 2
        g_x0, g_x1 = snap(mid - g_min / 2), snap(mid + g_min / 2)
    pbar = rect(cell, "poly", (g_x0, g_yc - g_half, g_x1, g_yc + g_half))
    for g in gate_x:
        rect(cell, "poly", (g, -r("poly.8"), g + l_um, pbar[1]))
    lic = cuts(cell, "licon", (g_x0 + r("licon.8a"), g_yc - LICON / 2, g_x1 - r("licon.8a"),
                               g_yc + LICON / 2), LICON, r("licon.2"))
    rect(cell, "npc", grow(lic, r("npc.licon")))
    li = rect(cell, "li", (lic[0] - r("li.5"), lic[1], lic[2] + r("li.5"), lic[3]))
    mc = cuts(cell, "mcon", (li[0], g_yc - MCON / 2, li[2], g_yc + MCON / 2), MCON, r("ct.2"))
    g_bar = rect(cell, "met1", (min(g_x0, mc[0] - r("m1.5")), g_yc - BAR_UM / 2,
                                max(g_x1, mc[2] + r("m1.5")), g_yc + BAR_UM / 2))

    is_p = dev.polarity == "p"
    rect(cell, "psdm" if is_p else "nsdm", grow(diff, r("nsd.5a")))
    if dev.flavour.endswith("_lvt"):
        rect(cell, "lvtn", grow(diff, r("hvtp.3")))
    elif dev.flavour.endswith("_hvt"):
        rect(cell, "hvtp", grow(diff, r("hvtp.3")))

    # Body: a tap strip under the source bar, or a ring of tap around the device.
    inner = union(diff, s_bar, g_bar, pbar, d_bar)
    t_yc = snap(s_bar[1] - r("m1.2") - BAR_UM / 2)
    if guard_ring:
        margin = r("m1.2") + BAR_UM / 2  # met1 of the ring clears the bars
        x0, x1 = snap(inner[0] - margin), snap(inner[2] + margin)
        y1 = snap(inner[3] + margin)
        taps = []
        for (a, b, c, d) in ((x0, t_yc, x1, t_yc), (x0, y1, x1, y1)):
            taps.append(_tap_strip(cell, a - LICON / 2, c + LICON / 2, b, is_p))
        for x in (x0, x1):
            tap = rect(cell, "tap", (x - LICON / 2, t_yc, x + LICON / 2, y1))
            rect(cell, "nsdm" if is_p else "psdm", grow(tap, r("nsd.5a")))
            lic = cuts(cell, "licon", (tap[0], t_yc + LICON / 2 + r("licon.2"), tap[2],
                                       y1 - LICON / 2 - r("licon.2")), LICON, r("licon.2"))
            rect(cell, "li", (tap[0], t_yc, tap[2], y1))
            cuts(cell, "mcon", (tap[0], lic[1], tap[2], lic[3]), MCON, r("ct.2"))
            rect(cell, "met1", (x - BAR_UM / 2, t_yc, x + BAR_UM / 2, y1))
        t_box, t_m1 = taps[0]
        body_box = union(*(t[0] for t in taps))
    else:
        t_box, t_m1 = _tap_strip(cell, diff[0], diff[2], t_yc, is_p)
        body_box = t_box
    if is_p:
        rect(cell, "nwell", grow(union(diff, body_box), r("difftap.8")))

    pins = (Pin("d", "met1", d_bar), Pin("g", "met1", g_bar), Pin("s", "met1", s_bar),
            Pin("b", "met1", t_m1))
    return Primitive(cell, pins)


def _mos_name(dev: Mosfet, guard_ring: bool) -> str:
    f = lambda v: f"{v:g}".replace(".", "p")  # noqa: E731
    return (f"{dev.flavour}_w{f(dev.w_um)}_l{f(dev.l_um)}_nf{dev.nf}_m{dev.mult}"
            + ("_gr" if guard_ring else ""))


def primitive(dev: Device, name: str | None = None) -> Primitive:
    """The primitive drawing of any kit device we use."""
    if isinstance(dev, Mosfet):
        return mosfet(dev, name)
    raise TypeError(f"no layout primitive for {type(dev).__name__}")

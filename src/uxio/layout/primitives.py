"""Our own SKY130 device primitives drawn with gdstk from the kit dataclasses.

Every primitive returns a Primitive: a gdstk cell plus its pin rectangles (net = the device's
pin name). Geometry comes from kit.rules by rule name. Orientation of the MOSFET: body tap at
the bottom, then the source bar (met1), the diffusion with vertical gate fingers, the drain
bar (met1) and the gate bar (poly contacted up to met1) at the top. A placer mirrors it.
"""
from __future__ import annotations

import gdstk

from uxio.kit.devices import CapMimM3, Device, Mosfet, Pnp05v5, ResXhighPo
from uxio.kit.rules import (MOS_SD_END_UM, MOS_SD_INNER_UM, PNP_EMITTER_UM, PNP_GEOMETRY, r,
                            snap, snap_up)
from uxio.layout.geom import Box, Pin, Primitive, cut_positions, cuts, grow, rect, union
from uxio.layout.route import END_UM, PITCH_UM

# Width of the met1 bars (source, drain, gate, tap): wide enough for a via1 with its enclosure.
BAR_UM = snap_up(r("via.1a") + 2 * r("via.4a"))
BAR_MIN_LEN_UM = snap_up(r("via.1a") + 2 * r("via.5a"))
LICON = r("licon.1")
MCON = r("ct.1")


def _bar_x(x0: float, x1: float) -> tuple[float, float]:
    """A met1 bar spanning x0..x1, widened (centred) to hold a via1 with its end enclosure."""
    need = BAR_MIN_LEN_UM - (x1 - x0)
    if need <= 0:
        return x0, x1
    return snap(x0 - snap_up(need / 2)), snap(x1 + snap_up(need / 2))


def _xy(xs: tuple[float, float], y0: float, y1: float) -> Box:
    return (xs[0], y0, xs[1], y1)


def _contact_strip(cell: gdstk.Cell, x0: float, x1: float, yc: float) -> Box:
    """A horizontal licon/li/mcon/met1 strip from x0 to x1 centred on yc, over a tap the
    caller drew. Returns the met1 box."""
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
    return tap, _contact_strip(cell, x0, x1, yc)


def _ring(cell: gdstk.Cell, centre: Box, width: float, n_type: bool) -> tuple[Box, Box, Box]:
    """A contacted tap ring whose centre line is the box `centre`; returns the bottom side's
    tap box, its met1 box and the ring's outer tap box."""
    x0, y0, x1, y1 = centre
    h = snap(width / 2)
    metal: list[Box] = []
    sides = [(x0 - h, y0 - h, x1 + h, y0 + h), (x0 - h, y1 - h, x1 + h, y1 + h),  # bottom, top
             (x0 - h, y0 + h, x0 + h, y1 - h), (x1 - h, y0 + h, x1 + h, y1 - h)]  # left, right
    for k, side in enumerate(sides):
        tap = rect(cell, "tap", side)
        rect(cell, "nsdm" if n_type else "psdm", grow(tap, r("nsd.5a")))
        rect(cell, "li", tap)
        # Cuts of the horizontal sides keep licon.7 from the ends; the vertical sides keep
        # cut spacing from the horizontal sides' cuts.
        lic = (grow(tap, -r("licon.7"), 0) if k < 2 else grow(tap, 0, -r("licon.2")))
        lic = (lic[0], snap((tap[1] + tap[3]) / 2 - LICON / 2) if k < 2 else lic[1],
               lic[2], snap((tap[1] + tap[3]) / 2 + LICON / 2) if k < 2 else lic[3])
        lc = cuts(cell, "licon", lic, LICON, r("licon.2"))
        cuts(cell, "mcon", lc if k < 2 else grow(tap, 0, -r("ct.2")), MCON, r("ct.2"))
        m = (side[0], snap((side[1] + side[3] - BAR_UM) / 2), side[2],
             snap((side[1] + side[3] + BAR_UM) / 2)) if k < 2 else \
            (snap((side[0] + side[2] - BAR_UM) / 2), y0, snap((side[0] + side[2] + BAR_UM) / 2), y1)
        metal.append(rect(cell, "met1", m))
    return (snap(sides[0][0]), snap(sides[0][1]), snap(sides[0][2]), snap(sides[0][3])), metal[0], \
        (snap(x0 - h), snap(y0 - h), snap(x1 + h), snap(y1 + h))


def mosfet(dev: Mosfet, name: str | None = None, guard_ring: bool = False) -> Primitive:
    """A multi-finger MOSFET: nf*mult fingers of w/nf each, shared diffusion between fingers,
    sources at even columns and drains at odd ones, all gates tied by a contacted poly bar."""
    cell = gdstk.Cell(name or _mos_name(dev, guard_ring))
    n = dev.nf * dev.mult
    wf = snap(dev.w_um / dev.nf)
    l_um = dev.l_um
    sd_in, sd_end = MOS_SD_INNER_UM, MOS_SD_END_UM  # the schematic's ad/as/pd/ps use the same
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
    d_bar = rect(cell, "met1", _xy(_bar_x(drn[0][0], drn[-1][2]), d_y0, d_y0 + BAR_UM))
    for b in drn:
        rect(cell, "met1", (b[0], b[1], b[2], d_bar[3]))
    s_y1 = snap(m_lo - r("m1.2"))
    s_bar = rect(cell, "met1", _xy(_bar_x(src[0][0], src[-1][2]), s_y1 - BAR_UM, s_y1))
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
        # Ring centre line far enough out for diff/tap spacing, implant and met1 clearance.
        margin = max(r("difftap.3"), 2 * r("nsd.5a"), r("m1.2") + BAR_UM / 2 - LICON / 2) + LICON / 2
        ring = (snap(inner[0] - margin), min(t_yc, snap(inner[1] - margin)),
                snap(inner[2] + margin), snap(inner[3] + margin))
        t_box, t_m1, body_box = _ring(cell, ring, LICON, n_type=is_p)
    else:
        t_box, t_m1 = _tap_strip(cell, diff[0], diff[2], t_yc, is_p)
        body_box = t_box
    if is_p:
        rect(cell, "nwell", grow(union(diff, body_box), r("difftap.8")))

    pins = (Pin("d", "met1", d_bar), Pin("g", "met1", g_bar), Pin("s", "met1", s_bar),
            Pin("b", "met1", t_m1), Pin("g", "poly", pbar))
    return Primitive(cell, pins)


def _mos_name(dev: Mosfet, guard_ring: bool) -> str:
    f = lambda v: f"{v:g}".replace(".", "p")  # noqa: E731
    return (f"{dev.flavour}_w{f(dev.w_um)}_l{f(dev.l_um)}_nf{dev.nf}_m{dev.mult}"
            + ("_gr" if guard_ring else ""))


def res_xhigh_po(dev: ResXhighPo, name: str | None = None) -> Primitive:
    """mult parallel strips of xhigh_po poly (body length l_um between the contact heads), in
    one urpm window, inside a p-tap ring (the body pin b). r0 is the bottom end, r1 the top."""
    cell = gdstk.Cell(name or f"res_xhigh_po_w{_num(dev.w_um)}_l{_num(dev.l_um)}_m{dev.mult}")
    w, length = dev.w_um, dev.l_um
    head = r("licon.1c")  # contact head length
    lic_w = r("licon.1b")
    end = r("licon.8a")  # poly (and li) beyond the contact head
    heads: dict[str, list[Box]] = {"r0": [], "r1": []}
    polys = []
    for k in range(dev.mult):
        x0 = snap(k * (w + r("poly.2")))
        polys.append(rect(cell, "poly", (x0, -head - end, x0 + w, length + head + end)))
        rect(cell, "poly_res", (x0, 0.0, x0 + w, length))
        for net, (y0, y1) in (("r0", (-head, 0.0)), ("r1", (length, length + head))):
            xs = cut_positions(x0 + end, x0 + w - end, lic_w, r("licon.2"))
            for x in xs:
                rect(cell, "licon", (x, y0, x + lic_w, y1))
            li = rect(cell, "li", (xs[0] - end, y0 - end, xs[-1] + lic_w + end, y1 + end))
            mc = cuts(cell, "mcon", li, MCON, r("ct.2"))
            heads[net].append(rect(cell, "met1", (mc[0] - r("m1.4"), mc[1] - r("m1.5"),
                                                  mc[2] + r("m1.4"), mc[3] + r("m1.5"))))
    body = union(*polys)
    rect(cell, "npc", grow(body, r("xpc.npc")))
    urpm = grow(body, r("rpm.3"))
    if urpm[2] - urpm[0] < r("rpm.1a"):
        urpm = grow(urpm, snap_up((r("rpm.1a") - (urpm[2] - urpm[0])) / 2), 0)
    rect(cell, "urpm", urpm)
    pins = [Pin(net, "met1", rect(cell, "met1", union(*boxes))) for net, boxes in heads.items()]
    clear = grow(union(urpm, grow(body, r("poly.9"))), LICON / 2)
    # Room inside the ring for the stubs of the heads and of the column partner's pins (the
    # ring's sides bound how far a router may extend the heads).
    need = 8 * PITCH_UM + 2 * END_UM
    if clear[2] - clear[0] < need:
        extra = snap_up((need - (clear[2] - clear[0])) / 2)
        clear = (clear[0] - extra, clear[1], clear[2] + extra, clear[3])
    _, t_m1, _ = _ring(cell, clear, LICON, n_type=False)
    return Primitive(cell, (*pins, Pin("b", "met1", t_m1)))


CAPM_TO_M3_UM = 1.4   # capm to unrelated met3 (Magic capm.11: 1.34; bottom plates 1.2: capm.2b)
CAP_PIN_H_UM = 0.6   # height of the via stacks and met1 pin bars above the plate
CAP_KEEPOUT_UM = 0.7  # half the bottom-plate spacing (capm.2b) around the cap


def _via_stack(cell: gdstk.Cell, box: Box, top: str) -> None:
    """Cuts from met1 up to `top` (met3 or met4) filling box; every metal drawn as box (met1 is
    the pin bar)."""
    for metal in ("met1", "met2", "met3") + (("met4",) if top == "met4" else ()):
        rect(cell, metal, box)
    cuts(cell, "via1", grow(box, -r("via.5a")), r("via.1a"), r("via.2"))
    cuts(cell, "via2", grow(box, -r("via2.5")), r("via2.1a"), r("via2.2"))
    if top == "met4":
        cuts(cell, "via3", grow(box, -r("via3.5")), r("via3.1"), r("via3.2"))


def cap_mim_m3(dev: CapMimM3, name: str | None = None) -> Primitive:
    """mult MiM plates in a near-square grid (capm over one met3 bottom plate), top plates tied
    by one met4 sheet. Both terminals come down to met1 pin bars above the grid (the routing
    channel's side): c1 (bottom plate) through a met3 tab of the plate at the left, c0 (top)
    through a met4 tab onto a met3 island at the right, a capm.11 spacing clear of the plates."""
    cell = gdstk.Cell(name or f"cap_mim_m3_w{_num(dev.w_um)}_l{_num(dev.l_um)}_m{dev.mult}")
    cols = max(1, round(dev.mult ** 0.5))
    rows = -(-dev.mult // cols)
    tops = []
    for k in range(dev.mult):
        x0 = snap((k % cols) * (dev.w_um + r("capm.2a")))
        y0 = snap((k // cols) * (dev.l_um + r("capm.2a")))
        capm = rect(cell, "capm", (x0, y0, x0 + dev.w_um, y0 + dev.l_um))
        tops.append(cuts(cell, "via3", grow(capm, -r("capm.4")), r("via3.1"), r("via3.2")))
    grid = (0.0, 0.0, snap(cols * (dev.w_um + r("capm.2a")) - r("capm.2a")),
            snap(rows * (dev.l_um + r("capm.2a")) - r("capm.2a")))
    sheet = rect(cell, "met4", grow(union(*tops), r("m4.3")))
    m3 = rect(cell, "met3", grow(grid, r("capm.3")))
    y_pin = snap(grid[3] + CAPM_TO_M3_UM)
    tab_w = snap_up(max(1.0, r("capm.1")))
    c1_box = (m3[0], y_pin, snap(m3[0] + tab_w), snap(y_pin + CAP_PIN_H_UM))
    rect(cell, "met3", (m3[0], m3[3] - r("m3.1"), c1_box[2], c1_box[3]))
    _via_stack(cell, c1_box, "met3")
    c0_box = (snap(max(sheet[2], c1_box[2] + 2.0) - tab_w), y_pin, snap(max(sheet[2], c1_box[2] + 2.0)),
              snap(y_pin + CAP_PIN_H_UM))
    rect(cell, "met4", (min(c0_box[0], sheet[2] - r("m4.1")), sheet[3] - r("m4.1"), c0_box[2],
                        sheet[3]))
    rect(cell, "met4", (c0_box[0], sheet[3] - r("m4.1"), c0_box[2], c0_box[3]))
    _via_stack(cell, c0_box, "met4")
    keep = grow(union(m3, c1_box, c0_box), CAP_KEEPOUT_UM)
    return Primitive(cell, (Pin("c0", "met1", c0_box), Pin("c1", "met1", c1_box)), (), keep)


def pnp_05v5(dev: Pnp05v5, name: str | None = None) -> Primitive:
    """The vertical PNP: p+ emitter in an nwell base ringed by an n-tap (b), a p-tap collector
    ring (c) on the substrate, the pnp marker over all. One device: for mult > 1 a placer puts
    several and routes them (the emitters sit inside rings)."""
    G = PNP_GEOMETRY
    if dev.mult != 1:
        raise ValueError(f"pnp_05v5 draws one device; place {dev.mult} of them and route")
    cell = gdstk.Cell(name or f"pnp_05v5_{dev.size}_m{dev.mult}")
    e = PNP_EMITTER_UM[dev.size]
    base_c = G["emitter_to_base"] + G["base_ring"] / 2  # base ring centre line from emitter
    coll_c = (G["emitter_to_base"] + G["base_ring"] + G["nwell_over_base"]
              + G["nwell_to_collector"] + G["collector_ring"] / 2)
    em = rect(cell, "diff", (0.0, 0.0, e, e))
    rect(cell, "psdm", grow(em, r("pnp.tap")))
    lic = cuts(cell, "licon", grow(em, -r("licon.5c")), LICON, r("licon.2"))
    rect(cell, "li", grow(lic, r("li.5")))
    mc = cuts(cell, "mcon", grow(lic, r("li.5")), MCON, r("ct.2"))
    e_m1 = rect(cell, "met1", grow(mc, r("m1.5")))
    _, b_m1, b_out = _ring(cell, grow(em, snap(base_c)), G["base_ring"], n_type=True)
    rect(cell, "nwell", grow(b_out, G["nwell_over_base"]))
    _, c_m1, c_out = _ring(cell, grow(em, snap(coll_c)), G["collector_ring"], n_type=False)
    rect(cell, "pnp_id", c_out)
    return Primitive(cell, (Pin("c", "met1", c_m1), Pin("b", "met1", b_m1), Pin("e", "met1", e_m1)))


def _num(v: float) -> str:
    return f"{v:g}".replace(".", "p")


def primitive(dev: Device, name: str | None = None) -> Primitive:
    """The primitive drawing of any kit device we use."""
    if isinstance(dev, Mosfet):
        return mosfet(dev, name)
    if isinstance(dev, ResXhighPo):
        return res_xhigh_po(dev, name)
    if isinstance(dev, CapMimM3):
        return cap_mim_m3(dev, name)
    if isinstance(dev, Pnp05v5):
        return pnp_05v5(dev, name)
    raise TypeError(f"no layout primitive for {type(dev).__name__}")

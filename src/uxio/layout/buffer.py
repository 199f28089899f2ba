"""The whole buffer laid out hierarchically from its dataclasses.

Each unit (the output stage, the VDDIO detector, the core driver, the PVT detector) is laid
out on its own by views.gds from its own dataclass and signs off alone; the top packs the
units in two columns either side of a vertical routing channel (each unit in the shape, of
the few its generator offers, and on the side that make the smallest box), the left column
mirrored so that every unit's port pins (met1 tracks at its edge) face the channel. In the
channel one met2 spine per top-level net and the wide supply straps join the pins, each pin
reaching its spine or strap in met1 with a via1 (the right column is raised where a left and
a right jumper would meet). The units' own labels are dropped: a top net is named once, by
the top.
"""
from __future__ import annotations

import itertools
import math
from dataclasses import dataclass

import gdstk

from uxio.circuit.block import Block
from uxio.circuit.buffer import Buffer
from uxio.circuit.output_buffer import OutputBuffer
from uxio.kit.devices import CapMimM3
from uxio.kit.rules import r, snap, snap_up
from uxio.layout.geom import Pin, cuts, grow, rect
from uxio.layout.route import END_UM, WIRE_UM, pin, track, via1
from uxio.views.gds import PIN_LEN_UM, BlockLayout, _finish, variants

UNIT_GAP_UM = 2.0  # between stacked units: wells, deep n-wells and plates are inside each bbox


@dataclass(frozen=True)
class Unit:
    path: str           # instance path in the buffer (XOUT/XOS)
    block: Block
    conns: dict[str, str]  # unit port -> top net


def units(top: Block, split: tuple[type, ...]) -> list[Unit]:
    """The blocks under top that are laid out alone: children of top, descending into any
    child of a type in split. Each with its ports mapped to the top's flat nets."""
    out: list[Unit] = []

    def visit(b: Block, prefix: str, netmap: dict[str, str]) -> None:
        for inst in b.instances():
            if not isinstance(inst.cell, Block):
                raise ValueError(f"{b.cell_name}: device {inst.name} outside any unit")
            conns = {p: netmap.get(n, f"{prefix}{n}") for p, n in inst.conns.items()}
            if isinstance(inst.cell, split):
                visit(inst.cell, f"{prefix}{inst.name}/", conns)
            else:
                out.append(Unit(f"{prefix}{inst.name}", inst.cell, conns))

    visit(top, "", {p: p for p in top.ports})
    return out


@dataclass(frozen=True)
class TopLayout:
    lay: BlockLayout
    units: tuple[tuple[str, str, tuple[float, float]], ...]  # path, cell, size (um)
    unit_lays: tuple[BlockLayout, ...]  # each unit as placed (its own sign-off is of these)


STRAP_NETS = ("vss", "vddi", "vddio", "pad")  # wide straps, pins on met4
STRAP_UM = 2.0
STRAP_GAP_UM = 0.6    # met4 spacing of wide metal (0.4) with margin
UNIT_CLEAR_UM = 1.5   # straps (met3) to the units' MiM plates: capm.11 beyond their keepout
LEFT_CLEAR_UM = 0.5   # the first spine (met2) right of the left units' edge: their met2 is inside
# sky130_fd_sc_hd routing grid (its technology LEF): met2 tracks are vertical
M2_PITCH_UM, M2_OFFSET_UM = 0.46, 0.23
M1_PITCH_UM = 0.34
DIRECTIONS = {"din": "INPUT", "oe": "INPUT", "clk": "INPUT", "pad": "INOUT",
              "vddio": "INOUT", "vddi": "INOUT", "vss": "INOUT"}
USES = {"vddio": "POWER", "vddi": "POWER", "vss": "GROUND"}


def _pack(options: list[list[tuple[float, float]]]) -> tuple[list[int], list[bool]]:
    """Each unit's shape (an index into its options) and side (left of the channel, mirrored,
    or right of it; the unit order kept in each column, bottom to top) with the smallest
    bounding box."""
    best: tuple[float, list[int], list[bool]] | None = None
    for pick in itertools.product(*(range(len(o)) for o in options)):
        sizes = [o[i] for o, i in zip(options, pick)]
        for mask in range(2 ** len(sizes) - 1):  # never all on the left
            left = [bool(mask >> k & 1) for k in range(len(sizes))]
            cols = [[sz for sz, lf in zip(sizes, left) if lf == side] for side in (True, False)]
            w = sum(max((s[0] for s in c), default=0.0) for c in cols)
            h = max(sum(s[1] + UNIT_GAP_UM for s in c) for c in cols)
            if best is None or w * h < best[0] - 1e-9:
                best = (w * h, list(pick), left)
    assert best is not None
    return best[1], best[2]


def _right_shift(left: list[tuple[float, float, float]], right: list[tuple[float, float, float]]
                 ) -> float:
    """The smallest upward shift of the right column that keeps its met1 jumpers (y, x0, x1)
    a met1 space from the left column's."""
    sep = WIRE_UM + r("m1.2")
    bad = sorted((yl - yr - sep, yl - yr + sep) for yl, a0, a1 in left for yr, b0, b1 in right
                 if a0 < b1 + r("m1.2") and b0 < a1 + r("m1.2"))
    dy = 0.0
    for lo, hi in bad:
        if lo < dy + 1e-9 < hi:
            dy = snap_up(hi + 0.005)
    return dy


def layout_buffer(buf: Buffer | None = None, name: str = "buffer") -> TopLayout:
    """The buffer's units in two columns either side of a channel (the left ones mirrored, so
    every unit's pins face it) and joined: signal nets on met2 spines on the standard-cell
    met2 track grid (a port's spine runs down to the bottom edge, where its pin is), supplies
    and the pad on wide met2-met3-met4 straps over the full height (pins on met4)."""
    buf = buf or Buffer()
    us = units(buf, (OutputBuffer,))
    options = [variants(u.block, u.block.cell_name) for u in us]
    pick, left = _pack([[v.size_um for v in o] for o in options])
    lays = [o[i] for o, i in zip(options, pick)]
    by_net: dict[str, list[tuple[int, Pin]]] = {}
    for k, (u, lay) in enumerate(zip(us, lays)):
        for p in lay.pins:
            by_net.setdefault(u.conns[p.net], []).append((k, p))
    nets = sorted(n for n, ps in by_net.items() if len(ps) > 1 or n in buf.ports)
    signals = [n for n in nets if n not in STRAP_NETS]
    straps = [n for n in STRAP_NETS if n in nets]
    x_left = max((lay.size_um[0] for lay, lf in zip(lays, left) if lf), default=0.0)
    # the left units' right edges (their pins) a met2 space and a margin from the first spine
    k0 = math.ceil((x_left + LEFT_CLEAR_UM - M2_OFFSET_UM) / M2_PITCH_UM - 1e-6) if x_left else 0
    spine_x = {n: snap(M2_OFFSET_UM + (k0 + k) * M2_PITCH_UM) for k, n in enumerate(signals)}
    xs = snap_up(M2_OFFSET_UM + (k0 + len(signals)) * M2_PITCH_UM)
    strap_x: dict[str, float] = {}
    for n in straps:
        strap_x[n] = xs
        xs = snap(xs + STRAP_UM + STRAP_GAP_UM)
    x0 = snap_up(xs + UNIT_CLEAR_UM)

    def jumpers(k: int, lf: bool, y: float) -> list[tuple[float, float, float]]:
        """(y, x0, x1) of unit k's met1 jumpers with the unit's bottom at y."""
        out = []
        for p in lays[k].pins:
            net = us[k].conns[p.net]
            if net not in nets:
                continue
            sx = spine_x.get(net, snap(strap_x.get(net, 0.0) + STRAP_UM / 2))
            yc = snap(y + (p.box[1] + p.box[3]) / 2)
            if lf:
                out.append((yc, snap(x_left - p.box[0] - WIRE_UM), sx + END_UM))
            else:
                out.append((yc, sx - END_UM, x0 + p.box[0] + WIRE_UM))
        return out

    cell = gdstk.Cell(name)
    y = {True: 0.0, False: 0.0}
    origin: list[tuple[float, float]] = [(0.0, 0.0)] * len(lays)
    for k, lay in enumerate(lays):
        origin[k] = (x_left if left[k] else x0, y[left[k]])
        y[left[k]] = snap(y[left[k]] + lay.size_um[1] + UNIT_GAP_UM)
    shift = _right_shift([j for k in range(len(lays)) if left[k] for j in jumpers(k, True, origin[k][1])],
                         [j for k in range(len(lays)) if not left[k]
                          for j in jumpers(k, False, origin[k][1])])
    for k, lay in enumerate(lays):
        if not left[k]:
            origin[k] = (origin[k][0], snap(origin[k][1] + shift))
        unit = lay.cell.copy(lay.cell.name)
        unit.remove(*unit.labels)
        # a left unit is mirrored about a vertical line: its pins at its right edge
        cell.add(gdstk.Reference(unit, origin[k], rotation=math.pi if left[k] else 0.0,
                                 x_reflection=left[k]))
    top_y = max(origin[k][1] + lay.size_um[1] for k, lay in enumerate(lays))
    height = snap_up(math.ceil(top_y / M1_PITCH_UM - 1e-6) * M1_PITCH_UM)
    pins: list[Pin] = []
    for net in nets:
        sx = spine_x.get(net, snap(strap_x.get(net, 0.0) + STRAP_UM / 2))
        ys = []
        for k, p in by_net[net]:
            yc = snap(origin[k][1] + (p.box[1] + p.box[3]) / 2)
            if left[k]:
                track(cell, yc, snap(x_left - p.box[0] - WIRE_UM), sx + END_UM)
            else:
                track(cell, yc, sx - END_UM, x0 + p.box[0] + WIRE_UM)
            via1(cell, sx, yc)
            ys.append(yc)
        if net in strap_x:
            box = (strap_x[net], 0.0, snap(strap_x[net] + STRAP_UM), height)
            for metal in ("met2", "met3"):
                rect(cell, metal, box)
            cuts(cell, "via2", grow(box, -r("via2.5")), r("via2.1a"), r("via2.2"))
            cuts(cell, "via3", grow(box, -r("via3.5")), r("via3.1"), r("via3.2"))
            pins.append(pin(cell, net, "met4", rect(cell, "met4", box)))
        elif net in buf.ports:
            rect(cell, "met2", (snap(sx - WIRE_UM / 2), 0.0, snap(sx + WIRE_UM / 2),
                                snap(max(ys) + END_UM)))
            pins.append(pin(cell, net, "met2", (snap(sx - WIRE_UM / 2), 0.0,
                                                snap(sx + WIRE_UM / 2), PIN_LEN_UM)))
        else:
            rect(cell, "met2", (snap(sx - WIRE_UM / 2), snap(min(ys) - END_UM),
                                snap(sx + WIRE_UM / 2), snap(max(ys) + END_UM)))
    cell.flatten()
    width = max([x0 + lay.size_um[0] for lay, lf in zip(lays, left) if not lf])
    width = snap(math.ceil(width / M2_PITCH_UM - 1e-6) * M2_PITCH_UM)
    top = _finish(cell, pins, (0.0, 0.0, width, height), (), [])
    return TopLayout(top, tuple((u.path, u.block.cell_name, lay.size_um) for u, lay in zip(us, lays)),
                     tuple(lays))


AREA_LIMIT_MM2 = 0.06  # the spec's area row, without the pad


def area_report(top: TopLayout, buf: Buffer | None = None) -> dict:
    """Per unit: its laid-out bounding box and the MiM plate area its dataclass asks for (a
    floor no floorplan of cap_mim_m3_1 goes under); the top's bounding box against the limit."""
    buf = buf or Buffer()
    by_path = {u.path: u.block for u in units(buf, (OutputBuffer,))}
    rows = []
    for path, cell, (w, h) in top.units:
        mim = sum(c.w_um * c.l_um * c.mult for _, c in by_path[path].walk()
                  if isinstance(c, CapMimM3))
        rows.append({"unit": path, "cell": cell, "w_um": w, "h_um": h,
                     "area_mm2": round(w * h / 1e6, 5), "mim_plates_mm2": round(mim / 1e6, 5)})
    w, h = top.lay.size_um
    total = w * h / 1e6
    return {"units": rows, "top_w_um": w, "top_h_um": h, "top_area_mm2": round(total, 5),
            "units_sum_mm2": round(sum(r["area_mm2"] for r in rows), 5),
            "mim_plates_mm2": round(sum(r["mim_plates_mm2"] for r in rows), 5),
            "limit_mm2": AREA_LIMIT_MM2,
            "margin_pct": round(100 * (AREA_LIMIT_MM2 - total) / AREA_LIMIT_MM2, 1)}

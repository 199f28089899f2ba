"""The whole buffer laid out hierarchically from its dataclasses.

Each unit (the output stage, the VDDIO detector, the core driver, the PVT detector) is laid
out on its own by views.gds from its own dataclass and signs off alone; the top stacks the
units bottom to top with their left edges on one line, and joins their port pins (all on met1
tracks at each unit's left edge) with one met2 spine per top-level net left of the units,
each pin reaching its spine in met1 with a via1. A top port's first jumper runs on to the
top's left edge, where its pin and label sit. The units' own labels are dropped: a top net
is named once, by the top.
"""
from __future__ import annotations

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
from uxio.views.gds import PIN_LEN_UM, BlockLayout, _finish, layout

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


STRAP_NETS = ("vss", "vddi", "vddio", "pad")  # wide straps, pins on met4
STRAP_UM = 2.0
STRAP_GAP_UM = 0.6    # met4 spacing of wide metal (0.4) with margin
UNIT_CLEAR_UM = 1.5   # straps (met3) to the units' MiM plates: capm.11 beyond their keepout
# sky130_fd_sc_hd routing grid (its technology LEF): met2 tracks are vertical
M2_PITCH_UM, M2_OFFSET_UM = 0.46, 0.23
M1_PITCH_UM = 0.34
DIRECTIONS = {"din": "INPUT", "oe": "INPUT", "clk": "INPUT", "pad": "INOUT",
              "vddio": "INOUT", "vddi": "INOUT", "vss": "INOUT"}
USES = {"vddio": "POWER", "vddi": "POWER", "vss": "GROUND"}


def layout_buffer(buf: Buffer | None = None, name: str = "buffer") -> TopLayout:
    """The buffer's units stacked and joined: signal nets on met2 spines on the standard-cell
    met2 track grid (a port's spine runs down to the bottom edge, where its pin is), supplies
    and the pad on wide met2-met3-met4 straps over the full height (pins on met4)."""
    buf = buf or Buffer()
    us = units(buf, (OutputBuffer,))
    lays = [layout(u.block, u.block.cell_name) for u in us]
    by_net: dict[str, list[tuple[int, Pin]]] = {}
    for k, (u, lay) in enumerate(zip(us, lays)):
        for p in lay.pins:
            by_net.setdefault(u.conns[p.net], []).append((k, p))
    nets = sorted(n for n, ps in by_net.items() if len(ps) > 1 or n in buf.ports)
    signals = [n for n in nets if n not in STRAP_NETS]
    straps = [n for n in STRAP_NETS if n in nets]
    spine_x = {n: snap(M2_OFFSET_UM + k * M2_PITCH_UM) for k, n in enumerate(signals)}
    xs = snap_up(M2_OFFSET_UM + len(signals) * M2_PITCH_UM)
    strap_x: dict[str, float] = {}
    for n in straps:
        strap_x[n] = xs
        xs = snap(xs + STRAP_UM + STRAP_GAP_UM)
    x0 = snap_up(xs + UNIT_CLEAR_UM)
    cell = gdstk.Cell(name)
    y = 0.0
    origin = []
    for lay in lays:
        unit = lay.cell.copy(lay.cell.name)
        unit.remove(*unit.labels)
        cell.add(gdstk.Reference(unit, (x0, y)))
        origin.append((x0, y))
        y = snap(y + lay.size_um[1] + UNIT_GAP_UM)
    height = snap_up(math.ceil((y - UNIT_GAP_UM) / M1_PITCH_UM - 1e-6) * M1_PITCH_UM)
    pins: list[Pin] = []
    for net in nets:
        sx = spine_x.get(net, snap(strap_x.get(net, 0.0) + STRAP_UM / 2))
        ys = []
        for k, p in by_net[net]:
            bx = p.box
            yc = snap(origin[k][1] + (bx[1] + bx[3]) / 2)
            track(cell, yc, sx - END_UM, origin[k][0] + bx[0] + WIRE_UM)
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
    width = max(x0 + lay.size_um[0] for lay in lays)
    width = snap(math.ceil(width / M2_PITCH_UM - 1e-6) * M2_PITCH_UM)
    top = _finish(cell, pins, (0.0, 0.0, width, height), (), [])
    return TopLayout(top, tuple((u.path, u.block.cell_name, lay.size_um) for u, lay in zip(us, lays)))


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

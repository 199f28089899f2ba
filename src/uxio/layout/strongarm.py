"""A mirror-symmetric floorplan of the StrongARM comparator.

The generic placer (views.gds) gave a layout whose clk track ran beside outn only: an
extracted systematic offset of +39 mV. Here the core tier (input pair, latch pairs,
precharge devices, the tail split into two halves, the two output buffer chains and the two
NAND gates of the SR latch) is
mirrored about a vertical axis: every device of the outn half has its twin at the mirrored
x on the outp half, drawn as the x-mirror of the same primitive. The input pair M1 | M2 sits
adjacent across the axis (a mirrored pair: equal devices, mirrored geometry, equal routing).
Every core net gets its own met1 track; the two tracks of a matched pair are mirror images
(outn pinned at the left edge, outp at the mirrored right edge), shared nets' tracks are
symmetric about the axis; the track order, bottom to top, is its own mirror
image with the nets of each pair swapped (vss .. xn outn inp | inn outp xp .. vdd), so
every matched net has matched neighbours. The output buffers and the SR latch sit in the core
tier, so the flip-flop (upper tiers, generic routing) loads outp and outn only through two
mirrored inverters and the latch.
"""
from __future__ import annotations

import math

import gdstk

from uxio.circuit.strongarm import StrongArm
from uxio.kit.devices import Device
from uxio.kit.rules import r, snap, snap_up
from uxio.layout.floorplan import Column, FlatDevice, columns, flatten, half
from uxio.layout.geom import Box, Pin, Primitive, rect
from uxio.layout.primitives import primitive
from uxio.layout.route import (END_UM, PITCH_UM, WIRE_UM, Span, assign_tracks, pin, stub,
                               track)
from uxio.views.gds import (COL_GAP_UM, PIN_LEN_UM, ROW_GAP_UM, TIER_GAP_UM, BlockLayout,
                            _column_nets, _finish, _place_columns, _stubs, _wells)

# Core columns of the outn half, outer edge to axis: (p device, n device). The outp half is
# the mirror image with the twin of each device.
HALF = [("XS1/MPB", "XS1/MNB"), ("XS1/MPA", "XS1/MNA"), ("IB3/MP", "IB3/MN"), ("IB1/MP", "IB1/MN"), ("MR3", "MTa"), ("MR1", "M3"), ("M5", "M1")]
TWIN = {"XS1": "XS2", "IB3": "IB4", "IB1": "IB2", "MR3": "MR4", "MR1": "MR2", "M3": "M4", "M5": "M6",
        "M1": "M2", "MTa": "MTb"}
# Core tracks bottom to top: mirror image of itself with the pair nets swapped.
TRACKS = ["vss", "clk", "XS1/x", "sr_q", "sn", "bn1", "xn", "outn", "inp",
          "inn", "outp", "xp", "bp1", "sp", "sr_qb", "XS2/x", "tail", "vdd"]
SWAP = {"outn": "outp", "xn": "xp", "inp": "inn", "bn1": "bp1", "sn": "sp", "sr_q": "sr_qb",
        "XS1/x": "XS2/x"}
SWAP.update({v: k for k, v in SWAP.items()})
LEFT_PINS = {"outn", "inp", "clk", "vdd", "vss", "sr_q"}  # ports pinned at x = 0
RIGHT_PINS = {"outp", "inn"}
LATCH = {"sr_q", "sr_qb", "XS1/x", "XS2/x"}  # their twins, pinned at the mirrored right edge
# The core's supply rails take this many track slots each: at one track's width (0.26 um)
# their resistance cost 0.08 ns of extracted delay at ss/0.9 VDD/125 C.
RAILS = {"vss": 3, "vdd": 3}
RAIL_W_UM = {n: WIRE_UM + (k - 1) * PITCH_UM for n, k in RAILS.items()}


def _twin(name: str) -> str:
    head, _, tail = name.partition("/")
    return TWIN[head] + ("/" + tail if tail else "")


def mirrored(prim: Primitive) -> Primitive:
    """The primitive reflected about x = 0 (x -> -x), pins with it."""
    cell = gdstk.Cell(prim.cell.name + "_mx")
    cell.add(gdstk.Reference(prim.cell, (0.0, 0.0), rotation=math.pi, x_reflection=True))
    pins = tuple(Pin(p.net, p.layer, (-p.box[2], p.box[1], -p.box[0], p.box[3])) for p in prim.pins)
    return Primitive(cell, pins)


def _core_spans(placed: list, lo: dict[str, float], hi: dict[str, float],
                spine_x: dict[str, float]) -> list[Span]:
    """Core tracks: a pair's two spans are mirror images (each the union of its own stubs'
    extent and the mirror of its twin's), a shared net's span is symmetric about the axis.
    Port pins of the outn half sit at x=0, their twins' at the mirrored right edge."""
    axis2 = placed[0][1] + placed[-1][1] + placed[-1][2]  # twice the axis x

    def own(n: str) -> tuple[float, float]:
        x0, x1 = lo[n] - END_UM, hi[n] + END_UM
        if n in LEFT_PINS:
            x0 = 0.0
        if n in RIGHT_PINS:
            x1 = axis2
        if n in spine_x:
            x0 = min(x0, spine_x[n] - END_UM)
        return x0, x1

    spans = []
    for n in TRACKS:
        a0, a1 = own(n)
        b0, b1 = own(SWAP.get(n, n))
        x0, x1 = min(a0, axis2 - b1), max(a1, axis2 - b0)
        if n in LATCH:  # the SR latch's own nets: past the buffers, their own extent only
            x0, x1 = a0, a1
        spans.append(Span(n, snap(x0), snap(x1)))
    return spans


def _core(devs: dict[str, FlatDevice]) -> list[Column]:
    """The core columns, outn half then its mirror, with the tail split into halves."""
    mt = devs["MT"]
    h = half(mt.dev)
    assert h is not None, "the tail must split into two halves"
    devs = {**devs, "MTa": FlatDevice("MTa", h, mt.nets), "MTb": FlatDevice("MTb", h, mt.nets)}
    left = [Column(devs[p], devs[n]) for p, n in HALF]
    right = [Column(devs[_twin(p)], devs[_twin(n)]) for p, n in reversed(HALF)]
    return left + right


def layout(sa: StrongArm, name: str | None = None) -> BlockLayout:
    cell = gdstk.Cell(name or sa.cell_name)
    flat = flatten(sa)
    by_name = {fd.name: fd for fd in flat}
    core = _core(by_name)
    core_names = {fd.name for c in core for fd in (c.p, c.n)} | {"MT"}
    rest, matched = columns([fd for fd in flat if fd.name not in core_names])
    right_half = {fd.name for c in core[len(HALF):] for fd in (c.p, c.n)}
    prims: dict[tuple[Device, bool], Primitive] = {}

    def prim(fd: FlatDevice) -> Primitive:
        key = (fd.dev, fd.name in right_half)
        if key not in prims:
            prims[key] = mirrored(primitive(fd.dev)) if key[1] else primitive(fd.dev)
        return prims[key]

    def height(fd: FlatDevice | None) -> float:
        return 0.0 if fd is None else prim(fd).bbox[3] - prim(fd).bbox[1]

    def width(col: Column) -> float:
        stubs_w = (len(_column_nets(col)) - 1) * PITCH_UM + 2 * END_UM
        devs = [fd for fd in (col.p, col.n) if fd is not None]
        return snap_up(max([stubs_w] + [prim(fd).bbox[2] - prim(fd).bbox[0] for fd in devs]))

    # Core widths are made palindromic (a planted fault may narrow one twin only).
    cw = [width(c) for c in core]
    cw = [max(w, cw[-1 - k]) for k, w in enumerate(cw)]
    rw = [width(c) for c in rest]
    core_w = sum(cw) + COL_GAP_UM * len(cw)
    runs: list[list[int]] = [[]]
    acc = 0.0
    for i, w in enumerate(rw):
        if runs[-1] and acc >= core_w * len(runs) and not set(rest[i].quads) & set(rest[i - 1].quads):
            runs.append([])
        runs[-1].append(i)
        acc += w + COL_GAP_UM
    tiers = [(core, cw, True)] + [([rest[i] for i in run], [rw[i] for i in run], False) for run in runs]
    tier_nets = [{n for c in cols for n in _column_nets(c)} for cols, _, _ in tiers]
    spines = sorted({n for k, ns in enumerate(tier_nets) for n in ns
                     if any(n in o for j, o in enumerate(tier_nets) if j != k)})
    x_first = PIN_LEN_UM + r("m1.2")
    spine_x = {n: snap(x_first + END_UM + k * PITCH_UM) for k, n in enumerate(spines)}
    x_cols = snap_up(x_first + len(spines) * PITCH_UM)
    ports = set(sa.ports)
    pinned: set[str] = set()
    pins: list[Pin] = []
    spine_ys: dict[str, list[float]] = {}
    devices: list[tuple[str, Box]] = []
    y_base = 0.0
    for cols, widths, is_core in tiers:
        placed = _place_columns(cols, widths, x_cols, prim)
        if is_core:
            # _stubs keys pin reaches by device: each half (plain or mirrored) on its own.
            (sl, lo, hi), (sr, lo2, hi2) = (_stubs(sa, placed[:len(HALF)]),
                                            _stubs(sa, placed[len(HALF):]))
            col_stubs = sl + sr
            lo = {n: min(lo.get(n, math.inf), lo2.get(n, math.inf)) for n in {*lo, *lo2}}
            hi = {n: max(hi.get(n, -math.inf), hi2.get(n, -math.inf)) for n in {*hi, *hi2}}
        else:
            col_stubs, lo, hi = _stubs(sa, placed)
        n_stubs = {net: sum(1 for st in col_stubs for (n, _, _) in st if n == net) for net in lo}
        here_pins = [n for n in lo if n in ports and n not in pinned]
        pinned.update(here_pins)
        if is_core:
            if set(lo) != set(TRACKS):
                raise ValueError(f"core nets {sorted(lo)} are not the tracks {sorted(TRACKS)}")
            spans = _core_spans(placed, lo, hi, spine_x)
            tracks, k = {}, 0.0
            for n in TRACKS:  # a rail's track sits in the middle of its slots
                tracks[n] = k + (RAILS.get(n, 1) - 1) / 2
                k += RAILS.get(n, 1)
            n_slots = round(k)
        else:
            routed = [n for n in lo if n_stubs[n] > 1 or n in here_pins or n in spine_x]
            spans = [Span(n, 0.0 if n in here_pins else
                          min(lo[n], spine_x.get(n, math.inf)) - END_UM, hi[n] + END_UM)
                     for n in routed]
            tracks = assign_tracks(spans)
            n_slots = max(len(set(tracks.values())), 1)
        n_h = max(height(c.n) for c in cols)
        p_h = max(height(c.p) for c in cols)
        ch_h = snap_up(2 * ROW_GAP_UM + n_slots * PITCH_UM)
        track_y = {n: snap(y_base + n_h + ROW_GAP_UM + PITCH_UM / 2 + k * PITCH_UM)
                   for n, k in tracks.items()}
        for col, _, _, ps in placed:
            for pl in ps:
                pl.dy = snap(pl.dy + y_base + n_h + (ch_h if pl.fd is col.p else 0.0))
                cell.add(gdstk.Reference(pl.prim.cell, (pl.dx, pl.dy)))
                devices.append((pl.fd.name, pl.box))
        for stubs in col_stubs:
            for net, sx, bars in stubs:
                boxes = [(b[0] + pl.dx, b[1] + pl.dy, b[2] + pl.dx, b[3] + pl.dy) for pl, b in bars]
                ys = [snap((b[1] + b[3]) / 2) for b in boxes] + ([track_y[net]] if net in track_y else [])
                if len(ys) < 2:
                    continue
                for b in boxes:
                    rect(cell, "met1", (min(b[0], sx - END_UM), b[1], max(b[2], sx + END_UM), b[3]))
                stub(cell, sx, ys)
        for sp in spans:
            y = track_y[sp.net]
            track(cell, y, sp.x0, sp.x1)
            if is_core and sp.net in RAILS:
                rect(cell, "met1", (snap(sp.x0), snap(y - RAIL_W_UM[sp.net] / 2), snap(sp.x1),
                                    snap(y + RAIL_W_UM[sp.net] / 2)))
            if sp.net in spine_x:
                spine_ys.setdefault(sp.net, []).append(y)
            if sp.net in here_pins:
                x0 = sp.x1 - PIN_LEN_UM if sp.net in RIGHT_PINS else 0.0
                pins.append(pin(cell, sp.net, "met1", track(cell, y, x0, x0 + PIN_LEN_UM)))
        _wells(cell, placed)
        y_base = snap(y_base + n_h + ch_h + p_h + TIER_GAP_UM)
    for net, ys in spine_ys.items():
        stub(cell, spine_x[net], ys)
    if ports - pinned:
        raise ValueError(f"{sa.cell_name}: ports {sorted(ports - pinned)} reach no device")
    cell.flatten()
    (bx0, by0), (bx1, by1) = cell.bounding_box()
    notes = ["M1/M2, M3/M4, M5/M6, MR1/MR2, MR3/MR4, IB1/IB2, IB3/IB4: mirrored about the "
             "core's vertical axis (M1 | M2 adjacent across it), tail MT split into mirrored "
             "halves; every core net on a full-width track, matched nets with matched neighbours",
             *matched]
    return _finish(cell, pins, (snap(bx0), snap(by0), snap(bx1), snap(by1)), tuple(notes), devices)

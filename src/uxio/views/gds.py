"""GDS view: lays out any block device by device and routes it, from its dataclass.

The block is flattened (layout.floorplan) into columns: a pfet over an nfet, a resistor or
another device. Columns are split into tiers stacked bottom to top, each an n row, a met1
routing channel and a p row (one n-well per run of equal body nets). Every net of a column
gets a met2 stub with a via on each of that column's met1 pin bars of the net (a bar is
extended in met1 to the stub, never closer than a spacing to other metal of its device) and
on the net's track in the channel (layout.route). Nets in several tiers meet on met2 spines
at the left edge; port tracks run to x=0 where the pin shape and label sit. The result is
one flat top cell whose lower-left corner is the origin; the LEF view reads the same object.
Wide MOSFETs (mult > 1, W >= 40 um or fingers over 10 um), n-type devices whose body is not
the ground and devices on the pad are drawn by layout.arrays (strapped rows, guard rings,
isolated p-wells, second rings); a strapped device's stubs sit on its straps. Devices with a
keepout (deep n-wells) keep their neighbours at the keepout's distance. MiM capacitors are
laid over the devices (layout.mim: met3/capm/met4 above routing on met1 and met2), their
wires landing on their nets' spines.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, replace
from pathlib import Path

import gdstk

from uxio.circuit.block import Block
from uxio.kit.devices import CapMimM3, Device, Mosfet
from uxio.kit.rules import LAYERS, r, snap, snap_up
from uxio.layout.geom import Box, Pin, Primitive, rect, union
from uxio.layout.floorplan import Column, FlatDevice, columns, flatten
from uxio.layout.arrays import Style, mos_array
from uxio.layout import mim
from uxio.layout.primitives import primitive
from uxio.layout.route import (END_UM, PITCH_UM, WIRE_UM, Span, assign_tracks, pin, stub, track,
                               via1)

# Space between the device boxes of neighbouring columns: the widest same-layer spacing
# among implants, threshold adjusts, diffusion and poly (nsd.1 dominates).
COL_GAP_UM = snap_up(max(r("nsd.1"), r("hvtp.1"), r("difftap.3"), r("poly.2")))
# Rows keep n diffusion clear of the n-well (difftap.9) and metal clear of the tracks.
ROW_GAP_UM = snap_up(max(r("difftap.9"), r("m1.2")))
PIN_LEN_UM = snap_up(2 * END_UM)
# Between tiers: a p row's n-well and implants against the next tier's n row.
TIER_GAP_UM = snap_up(max(ROW_GAP_UM, r("nsd.1")))
EPS = 1e-6
WIRE_HALF_UM = WIRE_UM / 2
RING_W_UM = 40.0  # a MOSFET this wide (or with mult > 1) is an array in a guard ring
FINGER_RING_UM = 10.0
GROUND = "vss"
WELL_SUPPLIES = ("vddio", "vddi", "vdd")  # the first port of these ties deep n-well rings
CHANNEL_GUESS_UM = 4.0  # a typical channel height, only used to choose the tier count


@dataclass(frozen=True)
class BlockLayout:
    """A laid-out block: its flat cell, port pins, size and the routing layers it blocks."""

    cell: gdstk.Cell
    pins: tuple[Pin, ...]
    size_um: tuple[float, float]
    obstruct: tuple[str, ...]  # drawing layers covered by the cell (for the LEF OBS)
    matched: tuple[str, ...]   # how each matched pair was drawn
    devices: tuple[tuple[str, Box], ...]  # each placed device (a half: name + a/b) and its box
    tiers: int = 0  # the tier count it was drawn with (0: not a tiered layout)

    @property
    def area_um2(self) -> float:
        return self.size_um[0] * self.size_um[1]

    def pin_nets(self) -> set[str]:
        return {p.net for p in self.pins}

    def write(self, path: Path) -> Path:
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        lib.add(self.cell)
        path.parent.mkdir(parents=True, exist_ok=True)
        lib.write_gds(str(path))
        return path


@dataclass
class _Placed:
    fd: FlatDevice
    prim: Primitive
    dx: float
    dy: float

    @property
    def box(self) -> Box:
        x0, y0, x1, y1 = self.prim.bbox
        return (x0 + self.dx, y0 + self.dy, x1 + self.dx, y1 + self.dy)


def _reach(prim: Primitive) -> list[tuple[str, Box, float, float]]:
    """(pin, bar, x_lo, x_hi) for each met1 pin: how far the bar may be extended sideways in
    met1 before it comes within a spacing of other metal of the device (unbounded: inf)."""
    s = r("m1.2")
    m1 = [p.bounding_box() for p in prim.cell.get_polygons(layer=LAYERS["met1"][0],
                                                            datatype=LAYERS["met1"][1])]
    out = []
    for p in (p for p in prim.pins if p.layer == "met1"):
        x0, y0, x1, y1 = p.box
        lo, hi = -math.inf, math.inf
        for (a0, b0), (a1, b1) in m1:
            in_band = b1 > y0 - s + EPS and b0 < y1 + s - EPS
            touches = a0 <= x1 + EPS and a1 >= x0 - EPS and b0 <= y1 + EPS and b1 >= y0 - EPS
            if not in_band or touches:
                continue
            if a1 <= x0:
                lo = max(lo, a1 + s)
            elif a0 >= x1:
                hi = min(hi, a0 - s)
        out.append((p.net, p.box, lo, hi))
    return out


def _column_nets(col: Column) -> list[str]:
    """Nets of a column, each once, in pin order (p device first)."""
    nets: list[str] = []
    for fd in (col.p, col.n):
        if fd is not None:
            nets += [n for _, n in fd.nets if n not in nets]
    return nets


def layout(block: Block, name: str | None = None, tiers: int | None = None) -> BlockLayout:
    """Lay out block in `tiers` stacked tiers of (n row, channel, p row); by default the
    smallest of the variants (the channels and the capacitor field make the area hard to
    foresee). Nets that span tiers
    meet on met2 spines at the left edge. A StrongArm gets its own mirror-symmetric
    floorplan (layout.strongarm)."""
    from uxio.circuit.strongarm import StrongArm
    from uxio.layout import strongarm  # imports this module: import here, not at the top
    if isinstance(block, StrongArm):
        return strongarm.layout(block, name)
    if tiers is not None:
        return _layout(block, name, tiers)[0]
    return min(variants(block, name), key=lambda t: t.area_um2)  # the first of equal areas


def variants(block: Block, name: str | None = None) -> list[BlockLayout]:
    """The layouts in the square-ish tier count, the three counts below it and the one above
    (wider shapes often pack tighter: the channels hold fewer spines); a top that packs
    several blocks picks the shapes that pack best. Each knows its tier count."""
    lay, n = _layout(block, name, None)
    return [lay] + [_layout(block, name, k)[0] for k in (n - 3, n - 2, n - 1, n + 1) if k >= 1]


def _layout(block: Block, name: str | None, tiers: int | None) -> tuple[BlockLayout, int]:
    """The layout in `tiers` tiers (None: the square-ish count) and that count."""
    cell = gdstk.Cell(name or block.cell_name)
    flat = styled(block, flatten(block))
    caps = [fd for fd in flat if isinstance(fd.dev, CapMimM3)]  # laid over the devices
    cols, matched = columns([fd for fd in flat if not isinstance(fd.dev, CapMimM3)])
    prims: dict[tuple[Device, Style], Primitive] = {}

    def prim(fd: FlatDevice) -> Primitive:
        return device_primitive(fd, prims)

    def height(fd: FlatDevice | None) -> float:
        return 0.0 if fd is None else prim(fd).bbox[3] - prim(fd).bbox[1]

    # Column widths: the widest device or the stubs; the columns of a matched quad all get
    # the quad's widest so that its two devices share a centroid.
    widths: list[float] = []
    for col in cols:
        stubs_w = (len(_column_nets(col)) - 1) * PITCH_UM + 2 * END_UM
        devs = [fd for fd in (col.p, col.n) if fd is not None]
        widths.append(snap_up(max([stubs_w] + [prim(fd).bbox[2] - prim(fd).bbox[0] for fd in devs])))
    for _ in range(2):  # a column may sit in a p quad and an n quad
        for q in {q for col in cols for q in col.quads}:
            members = [i for i, col in enumerate(cols) if q in col.quads]
            wq = max(widths[i] for i in members)
            for i in members:
                widths[i] = wq

    # Tiers: break the column sequence into runs of about equal width, never inside a quad.
    total_w = sum(widths) + COL_GAP_UM * len(widths)
    row_h = max(height(c.p) for c in cols) + max(height(c.n) for c in cols) + CHANNEL_GUESS_UM
    n_tiers = tiers or max(1, round(math.sqrt(total_w / row_h)))
    runs: list[list[int]] = [[]]
    acc = 0.0
    for i, w in enumerate(widths):
        if (runs[-1] and acc >= total_w * len(runs) / n_tiers
                and not set(cols[i].quads) & set(cols[i - 1].quads)):
            runs.append([])
        runs[-1].append(i)
        acc += w + COL_GAP_UM
    tier_nets = [{n for i in run for n in _column_nets(cols[i])} for run in runs]
    # A net in several tiers, or on a capacitor (its plates' wires land on the spine), gets
    # a spine; with capacitors the spines are a landing pad apart.
    spines = sorted({n for k, ns in enumerate(tier_nets) for n in ns
                     if any(n in other for j, other in enumerate(tier_nets) if j != k)}
                    | {fd.net(p) for fd in caps for p in ("c0", "c1")})
    x_first = PIN_LEN_UM + r("m1.2")
    s_pitch = mim.SPINE_PITCH_UM if caps else PITCH_UM
    spine_x = {n: snap(x_first + END_UM + k * s_pitch) for k, n in enumerate(spines)}
    x_cols = snap_up(x_first + len(spines) * s_pitch)
    ports = set(block.ports)
    pinned: set[str] = set()
    pins: list[Pin] = []
    spine_ys: dict[str, list[float]] = {}
    devices: list[tuple[str, Box]] = []
    y_base = 0.0
    for run in runs:
        tcols = [cols[i] for i in run]
        placed = _place_columns(tcols, [widths[i] for i in run], x_cols, prim)
        col_stubs, lo, hi = _stubs(block, placed)
        n_stubs = {net: sum(1 for st in col_stubs for (n, _, _) in st if n == net) for net in lo}
        here_pins = [n for n in lo if n in ports and n not in pinned]
        pinned.update(here_pins)
        routed = [n for n in lo if n_stubs[n] > 1 or n in here_pins or n in spine_x]
        spans = [Span(n, 0.0 if n in here_pins else
                      min(lo[n], spine_x.get(n, math.inf)) - END_UM, hi[n] + END_UM) for n in routed]
        tracks = assign_tracks(spans)
        n_h = max(height(c.n) for c in tcols)
        p_h = max(height(c.p) for c in tcols)
        ch_h = snap_up(2 * ROW_GAP_UM + max(len(set(tracks.values())), 1) * PITCH_UM)
        track_y = {n: snap(y_base + n_h + ROW_GAP_UM + PITCH_UM / 2 + k * PITCH_UM)
                   for n, k in tracks.items()}
        # Devices: n row hangs from the channel, p row stands on it.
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
                    continue  # a lone pin of an unrouted net
                for b in boxes:  # the bar reaches out to the stub in met1
                    rect(cell, "met1", (min(b[0], sx - END_UM), b[1], max(b[2], sx + END_UM), b[3]))
                stub(cell, sx, ys)
        for sp in spans:
            y = track_y[sp.net]
            track(cell, y, sp.x0, sp.x1)
            if sp.net in spine_x:
                spine_ys.setdefault(sp.net, []).append(y)
            if sp.net in here_pins:
                pins.append(pin(cell, sp.net, "met1", track(cell, y, 0.0, PIN_LEN_UM)))
        _wells(cell, placed)
        y_base = snap(y_base + n_h + ch_h + p_h + TIER_GAP_UM)
    landed: dict[str, list[float]] = {}  # spine net -> heights of the plates' wires
    if caps:
        devs = union(*(b for _, b in devices))
        x0 = snap_up(x_cols + mim.FIELD_CLEAR_UM)
        field = mim.plan(caps, devs[2] - x0, devs[3] - devs[1])
        wires, banks = mim.draw(cell, field, x0, devs[1])
        for net, layer, y, x_end in wires:
            mim.land(cell, layer, spine_x[net], y, x_end)
            landed.setdefault(net, []).append(y)
        devices += banks
    for net in spine_x:
        ys, more = spine_ys.get(net, []), landed.get(net, [])
        for y in ys:
            via1(cell, spine_x[net], y)
        rect(cell, "met2", (snap(spine_x[net] - WIRE_HALF_UM), snap(min(ys + more) - END_UM),
                            snap(spine_x[net] + WIRE_HALF_UM), snap(max(ys + more) + END_UM)))
    if ports - pinned:
        raise ValueError(f"{block.cell_name}: ports {sorted(ports - pinned)} reach no device")

    cell.flatten()
    (bx0, by0), (bx1, by1) = cell.bounding_box()
    bbox = union((snap(bx0), snap(by0), snap(bx1), snap(by1)), *(b for _, b in devices))
    return replace(_finish(cell, pins, bbox, tuple(matched), devices), tiers=n_tiers), n_tiers


def style_of(fd: FlatDevice, ports: tuple[str, ...]) -> Style:
    """How a MOSFET is drawn: an nfet whose body is not the ground sits in an isolated p-well,
    a device on the pad gets a second ring, a wide one (or mult > 1) a guard ring."""
    d = fd.dev
    if not isinstance(d, Mosfet):
        return Style()
    iso = d.polarity == "n" and GROUND in ports and fd.net("b") != GROUND
    pad = "pad" in (fd.net("d"), fd.net("s"))
    outer = pad and (GROUND in ports if d.polarity == "p" or iso else _well_supply(ports) is not None)
    # a finger taller than FINGER_RING_UM keeps its far end within the latch-up distance
    # (LU.2/LU.3: 15 um to a tap) only with a ring round it
    ring = (iso or outer or d.mult > 1 or d.w_um >= RING_W_UM
            or d.w_um / d.nf > FINGER_RING_UM)
    return Style(ring, iso, outer)


def _well_supply(ports: tuple[str, ...]) -> str | None:
    return next((p for p in WELL_SUPPLIES if p in ports), None)


def styled(block: Block, devs: list[FlatDevice]) -> list[FlatDevice]:
    """The devices with their drawing style and the nets of their extra rings (w: the well
    supply, sub: the ground)."""
    out = []
    for fd in devs:
        st = style_of(fd, block.ports)
        extra: tuple[tuple[str, str], ...] = ()
        if st.iso or (st.outer and fd.dev.polarity == "n"):
            w = _well_supply(block.ports)
            if w is None:
                raise ValueError(f"{block.cell_name}: {fd.name} needs a well supply port "
                                 f"({', '.join(WELL_SUPPLIES)}) for its n-well ring")
            extra += (("w", w),)
        if st.outer and (fd.dev.polarity == "p" or st.iso):
            extra += (("sub", GROUND),)
        out.append(FlatDevice(fd.name, fd.dev, fd.nets + extra, st))
    return out


def device_primitive(fd: FlatDevice, cache: dict) -> Primitive:
    key = (fd.dev, fd.style)
    if key not in cache:
        st = fd.style
        cache[key] = (mos_array(fd.dev, st) if isinstance(fd.dev, Mosfet) and st.ring
                      else primitive(fd.dev))
    return cache[key]


def _place_columns(cols: list[Column], widths: list[float], x: float, prim) -> list:
    """Columns left to right from x; a device is centred in its column, n devices hang from
    y=0 and p devices stand on y=0 (the tier moves them later). Runs of pfets with different
    body nets are a well spacing apart."""
    placed: list[tuple[Column, float, float, list[_Placed]]] = []
    prev_body: str | None = None
    for col, inner in zip(cols, widths):
        if col.p is not None:
            body = _well_key(col.p)
            if prev_body is not None and body != prev_body:
                x += snap_up(r("nwell.2a") - COL_GAP_UM)
            prev_body = body
        x0 = snap(x + COL_GAP_UM / 2)
        ps: list[_Placed] = []
        for fd in (f for f in (col.p, col.n) if f is not None):
            b = prim(fd).bbox
            dx = snap(x0 + (inner - (b[2] - b[0])) / 2 - b[0])
            dy = -b[1] if fd is col.p else -b[3]
            ps.append(_Placed(fd, prim(fd), dx, snap(dy)))
        placed.append((col, x0, inner, ps))
        x = x0 + inner + COL_GAP_UM / 2
    return placed


def _stubs(block: Block, placed: list):
    """Stubs: one per net and column, at an x every bar of the net can be extended to (if the
    bars' reaches do not overlap, one per device); placed earliest-deadline first. Returns
    the stubs of each column and each net's leftmost and rightmost stub x."""
    reach = {id(pl.prim): _reach(pl.prim) for _, _, _, ps in placed for pl in ps}
    col_stubs: list[list[tuple[str, float, list[tuple[_Placed, Box]]]]] = []
    lo: dict[str, float] = {}
    hi: dict[str, float] = {}
    for col, x0, inner, ps in placed:
        # A strapped device's nets are grouped on their own: their stub sits on a strap.
        want: dict[tuple[str, int], list[tuple[tuple[_Placed, Box], float, float]]] = {}
        seats: dict[tuple[str, int], list[float]] = {}
        for pl in ps:
            strapped = {p.net for p in pl.prim.straps}
            for pin_, bar, a, b in reach[id(pl.prim)]:
                net = pl.fd.net(pin_)
                key = (net, id(pl) if pl.prim.straps else 0)
                want.setdefault(key, []).append(
                    ((pl, bar), max(a + pl.dx, x0) + END_UM, min(b + pl.dx, x0 + inner) - END_UM))
                if pin_ in strapped:
                    seats[key] = sorted({snap((st.box[0] + st.box[2]) / 2 + pl.dx)
                                         for st in pl.prim.straps if st.net == pin_})
        groups: list[tuple[str, float, float, list[tuple[_Placed, Box]], list[float] | None]] = []
        for key, bars in want.items():
            net = key[0]
            a, b = max(x[1] for x in bars), min(x[2] for x in bars)
            if a <= b or key in seats:
                groups.append((net, a, b, [x[0] for x in bars], seats.get(key)))
            else:
                groups += [(net, x[1], x[2], [x[0]], None) for x in bars]
        stubs, last = [], -math.inf
        for net, a, b, bars, seat in sorted(groups, key=lambda g: (g[2], g[1])):
            sx = snap_up(max(a, last + PITCH_UM))
            if seat is not None:  # the first of the pin's straps right of the last stub
                sx = next((x for x in seat if x >= sx - EPS), math.inf)
            else:
                sx = _clear_of_straps(ps, net, bars, sx, b)
            if sx > b + EPS:
                raise ValueError(f"{block.cell_name}: no room for a stub of net {net} in column "
                                 f"at x={x0:.3f} ({', '.join(pl.fd.name for pl in ps)})")
            stubs.append((net, sx, bars))
            last = sx
            lo[net] = min(lo.get(net, sx), sx)
            hi[net] = max(hi.get(net, sx), sx)
        col_stubs.append(stubs)
    return col_stubs, lo, hi


def _clear_of_straps(ps: list, net: str, bars: list, sx: float, x_max: float) -> float:
    """The first x >= sx where the stub of net from bars to the channel keeps a met2 spacing
    from the straps of other nets it would pass (the channel is above the n row, below the p
    row; the bars are in their device's coordinates)."""
    ys = [(b[1] + b[3]) / 2 + pl.dy for pl, b in bars]
    clash: list[tuple[float, float]] = []
    for pl in ps:
        up = not (isinstance(pl.fd.dev, Mosfet) and pl.fd.dev.polarity == "p")
        for st in pl.prim.straps:
            if pl.fd.net(st.net) == net:
                continue
            y0, y1 = st.box[1] + pl.dy, st.box[3] + pl.dy
            if (up and y1 > min(ys)) or (not up and y0 < max(ys)):
                clash.append((st.box[0] + pl.dx, st.box[2] + pl.dx))
    half = r("m2.2") + WIRE_HALF_UM
    moved = True
    while moved and sx <= x_max:
        moved = False
        for a, b in clash:
            if a - half < sx < b + half:
                sx, moved = snap_up(b + half), True
    return sx


def _wells(cell: gdstk.Cell, placed: list) -> None:
    """One n-well over each run of neighbouring pfets with the same body net."""
    run: list = []
    runs: list[list] = []
    for col, _, _, ps in placed:
        if col.p is None:
            continue
        pl = next(p for p in ps if p.fd is col.p)
        if run and _well_key(run[-1].fd) != _well_key(col.p):
            runs.append(run)
            run = []
        run.append(pl)
    if run:
        runs.append(run)
    for run in runs:
        if len(run) > 1 and not run[0].fd.style.outer:
            rect(cell, "nwell", union(*(p.box for p in run)))


def _well_key(fd: FlatDevice) -> str:
    """Pfets of one key share an n-well; a double-ringed pfet has its own (its p+ ring is
    outside it)."""
    return fd.name if fd.style.outer else fd.net("b")


def _finish(cell: gdstk.Cell, pins: list[Pin], bbox: Box, matched: tuple[str, ...],
            devices: list[tuple[str, Box]]) -> BlockLayout:
    """Move the drawing so the bounding box starts at the origin and mark the boundary."""
    dx, dy = -bbox[0], -bbox[1]
    moved = gdstk.Cell(cell.name)
    for poly in cell.polygons:
        moved.add(poly.copy().translate(dx, dy))
    for lab in cell.labels:
        lab = lab.copy()
        lab.origin = (snap(lab.origin[0] + dx), snap(lab.origin[1] + dy))
        moved.add(lab)
    w, h = snap(bbox[2] - bbox[0]), snap(bbox[3] - bbox[1])
    rect(moved, "prbndry", (0.0, 0.0, w, h))
    layers = {(p.layer, p.datatype) for p in moved.polygons}
    obstruct = tuple(n for n in ("li", "met1", "met2", "met3", "met4") if LAYERS[n] in layers)
    placed = tuple((n, (snap(b[0] + dx), snap(b[1] + dy), snap(b[2] + dx), snap(b[3] + dy)))
                   for n, b in devices)
    return BlockLayout(moved, tuple(p.moved(dx, dy) for p in pins), (w, h), obstruct, matched,
                       placed)


def write_gds(block: Block, path: Path) -> BlockLayout:
    lay = layout(block)
    lay.write(path)
    return lay

"""Magic RC extraction to a netlist that ngspice can include in place of the schematic subckt,
with every net's capacitance counted once, checked per net against a C-only extraction.

Why a post-process: Magic's `extresist` (8.3.629) moves every coupling capacitor of a net onto
its resistor nodes as capacitance to the substrate (resis/ResReadExt.c adds a coupling value to
both nodes), and `ext2spice extresist on` still writes the original coupling capacitors of nets
whose port node keeps its name. On the StrongARM that counted 439 fF against 283 fF of a C-only
extraction, nearly double on every labelled net. The post-process keeps Magic's resistor
network and devices, drops the resistor-node capacitors, and spreads each real capacitor
(coupling or to ground, as Magic extracted it) over its net's resistor nodes in proportion to
the capacitance extresist gave each node (its share of the net's wiring), the far plate at the
other net's node nearest to each piece.
"""
from __future__ import annotations

import math
import re
from collections import defaultdict
from dataclasses import asdict, dataclass, field
from pathlib import Path

from uxio.signoff._tools import SignoffError, fill, magic

# Resistor networks are reduced by merging nodes joined through less than this in all: a
# supply rail came as hundreds of milliohm pieces, which cost simulation time and change no
# delay (1 ohm into 100 fF is 0.1 ps) nor any drop (1 mV at 1 mA). Every capacitor is kept.
# A block whose currents are all small may set its own bound (char module PEX_R_MERGE_OHM,
# about 1 mV over its largest current).
R_MERGE_OHM = 1.0
# A capacitor smaller than this is not spread over its net's resistor nodes (one piece, placed
# nearest the other net): spreading every small coupling multiplied the capacitor count.
SPREAD_MIN_F = 1e-15
# A per-net total may differ from the C-only extraction by this much (fraction) or this much
# absolute (F), whichever is larger: `extract do resistance` places its fracture points
# differently, which moves a few aF of ground capacitance.
NET_C_REL_TOL = 0.05
NET_C_ABS_TOL_F = 0.2e-15

_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18, "u": 1e-6, "": 1.0}


def cap_value(text: str) -> float:
    m = re.fullmatch(r"([\d.eE+-]+)([afpnu]?)", text.lower())
    if not m:
        raise SignoffError(f"unreadable capacitor value {text!r}")
    return float(m.group(1)) * _SCALE[m.group(2)]


def base(node: str) -> str:
    """The net of a node: Magic names resistor nodes <net>.n<k> and device terminals <net>.t<k>."""
    return node.split(".", 1)[0]


@dataclass(frozen=True)
class PexResult:
    cell: str
    netlist: str  # RC netlist, capacitance counted once (what benches run on)
    magic_netlist: str  # Magic's own RC netlist, as written
    c_only_netlist: str  # Magic's C-only extraction, the per-net reference
    devices: int
    resistors: int
    capacitors: int
    total_c_f: float
    magic_total_c_f: float
    c_only_total_c_f: float
    net_c_f: dict[str, tuple[float, float]] = field(default_factory=dict)  # net: (RC, C-only)

    def net_errors(self) -> list[str]:
        """Nets whose RC total is off the C-only total beyond the tolerance."""
        out = []
        for net, (rc, c) in sorted(self.net_c_f.items()):
            if abs(rc - c) > max(NET_C_REL_TOL * c, NET_C_ABS_TOL_F):
                out.append(f"{net}: RC {rc * 1e15:.2f} fF vs C-only {c * 1e15:.2f} fF")
        return out

    def worst_net(self) -> tuple[str, float]:
        """The net with the largest relative difference among nets above the absolute floor."""
        rel = {n: abs(rc - c) / c for n, (rc, c) in self.net_c_f.items() if c > NET_C_ABS_TOL_F}
        n = max(rel, key=rel.get) if rel else ""
        return n, rel.get(n, 0.0)

    def to_json(self) -> dict:
        return asdict(self) | {"net_errors": self.net_errors(),
                               "worst_net": list(self.worst_net())}


def net_capacitance(text: str) -> dict[str, float]:
    """Total capacitance on each net (both plates counted, a capacitor within a net ignored)."""
    tot: dict[str, float] = defaultdict(float)
    for line in text.splitlines():
        f = line.split()
        if len(f) >= 4 and line[:1].upper() == "C":
            a, b = base(f[1]), base(f[2])
            if a != b:
                v = cap_value(f[3])
                tot[a] += v
                tot[b] += v
    return dict(tot)


def _rnodes(res_ext: str) -> dict[str, tuple[float, float, float]]:
    """node -> (capacitance aF, x, y) of extresist's resistor nodes (.res.ext `rnode`). A port
    node may be written several times (once per piece of a net joined by its label): its
    capacitances add up, and so they did in the port's capacitor to the substrate."""
    out: dict[str, tuple[float, float, float]] = {}
    for m in re.finditer(r'^rnode "([^"]+)" \S+ (\S+) (\S+) (\S+)', res_ext, re.MULTILINE):
        c, x, y = float(m.group(2)), float(m.group(3)), float(m.group(4))
        prev = out.get(m.group(1))
        out[m.group(1)] = (c + prev[0], prev[1], prev[2]) if prev else (c, x, y)
    return out


def _ext_nodes(ext: str) -> dict[str, tuple[float, float]]:
    """net -> (x, y) of a point on it (.ext `node` lines)."""
    return {m.group(1): (float(m.group(2)), float(m.group(3))) for m in
            re.finditer(r'^node "([^"]+)" \S+ \S+ (\S+) (\S+)', ext, re.MULTILINE)}


def single_count(rc_text: str, res_ext: str, ext: str) -> str:
    """Magic's RC netlist with each net's capacitance counted once (see the module text)."""
    rn = _rnodes(res_ext)
    where = _ext_nodes(ext)
    lines = rc_text.splitlines()
    nodes_in_use = {n for line in lines if line[:1].upper() in "RX"
                    for n in line.split()[1:] if "=" not in n}
    # Each net's resistor nodes with their weights and places.
    nodes: dict[str, list[tuple[str, float, float, float]]] = defaultdict(list)
    for name, (c_af, x, y) in rn.items():
        if name in nodes_in_use:  # weights only: extresist was seen to write negative ones
            nodes[base(name)].append((name, max(c_af, 0.0), x, y))
    moved: dict[str, float] = {}  # extresist's capacitance on a net's port node, in F
    real: list[tuple[str, str, float]] = []
    kept: list[str] = []
    substrate: set[str] = set()
    for line in lines:
        f = line.split()
        if line[:1].upper() != "C" or len(f) < 4:
            kept.append(line)
            continue
        a, b, v = f[1], f[2], cap_value(f[3])
        if a != base(a) or b != base(b):  # a resistor node's capacitor: extresist's copy
            substrate.add(base(b) if a != base(a) else base(a))
            continue
        real.append((a, b, v))
    if len(substrate) > 1:
        raise SignoffError(f"resistor-node capacitors go to several nets {sorted(substrate)}")
    sub = next(iter(substrate), None)
    for name, (c_af, _, _) in rn.items():
        if name == base(name) and name in nodes:
            moved[name] = c_af * 1e-18
    caps: dict[tuple[str, str], float] = defaultdict(float)
    total = {n: 0.0 for n in nodes}
    for a, b, v in real:
        for n in (a, b):
            if n in total:
                total[n] += v
    for a, b, v in real:
        # The port node's own extresist capacitance was added into its capacitor to the
        # substrate: take it out again.
        for n, other in ((a, b), (b, a)):
            if other == sub and n in moved:
                v -= moved[n]
        if v < -1e-18:
            raise SignoffError(f"capacitor {a}-{b} negative after removing extresist's share")
        if v <= 0:
            continue
        sides = [n for n in (a, b) if sum(w for _, w, _, _ in nodes.get(n, [])) > 0]
        if not sides:  # lumped: each plate at its net's node nearest the other net
            caps[_pair(_nearest(a, where.get(b), nodes), _nearest(b, where.get(a), nodes))] += v
            continue
        here = min(sides, key=lambda n: total.get(n, 0.0))  # the more local net spreads
        there = b if here == a else a
        if v < SPREAD_MIN_F:  # small: one piece, at the node of each net nearest the other
            caps[_pair(_nearest(here, where.get(there), nodes),
                       _nearest(there, where.get(here), nodes))] += v
            continue
        ws = nodes[here]
        wsum = sum(w for _, w, _, _ in ws)
        for name, w, x, y in ws:
            if w > 0:
                caps[_pair(name, _nearest(there, (x, y), nodes))] += v * w / wsum
    out, k = [], 0
    for line in kept:
        if line.strip().lower() == ".ends":
            for (a, b), v in sorted(caps.items()):
                out.append(f"C{k} {a} {b} {v * 1e15:.6g}f")
                k += 1
        out.append(line)
    if k == 0 and caps:
        raise SignoffError("RC netlist has no .ends line")
    return "\n".join(out) + "\n"


def _pair(a: str, b: str) -> tuple[str, str]:
    return (a, b) if a <= b else (b, a)


def _nearest(net: str, at: tuple[float, float] | None, nodes: dict) -> str:
    """The node of net nearest to the point `at` (its port node if `at` is unknown)."""
    ns = nodes.get(net)
    if not ns:
        return net
    if at is None:
        names = [n for n, _, _, _ in ns]
        return net if net in names else names[0]
    return min(ns, key=lambda n: math.hypot(n[2] - at[0], n[3] - at[1]))[0]


def merge_small_resistors(text: str, r_max_ohm: float = R_MERGE_OHM) -> str:
    """Nodes joined through resistors are merged, smallest first, as long as the merged
    cluster's largest internal path (a bound: the sum of its resistors along any merge tree)
    stays within r_max_ohm. A cluster keeps its port node's name; parallel capacitors between
    two merged nodes are added into one."""
    lines = text.splitlines()
    res = []
    for i, line in enumerate(lines):
        f = line.split()
        if line[:1].upper() == "R" and len(f) >= 4:
            res.append((float(f[3]), f[1], f[2], i))
    parent: dict[str, str] = {}
    span: dict[str, float] = {}

    def find(n: str) -> str:
        parent.setdefault(n, n)
        while parent[n] != n:
            parent[n] = parent[parent[n]]
            n = parent[n]
        return n

    dropped = set()
    for r_ohm, a, b, i in sorted(res):
        ra, rb = find(a), find(b)
        if ra == rb:
            dropped.add(i)
            continue
        total = r_ohm + span.get(ra, 0.0) + span.get(rb, 0.0)
        if total > r_max_ohm:
            continue
        keep, gone = (ra, rb) if (ra == base(ra) or rb != base(rb)) else (rb, ra)
        parent[gone] = keep
        span[keep] = total
        dropped.add(i)

    def ren(n: str) -> str:
        return find(n) if n in parent else n

    out: list[str] = []
    caps: dict[tuple[str, str], float] = defaultdict(float)
    for i, line in enumerate(lines):
        f = line.split()
        head = line[:1].upper()
        if i in dropped:
            continue
        if head == "C" and len(f) >= 4:
            a, b = ren(f[1]), ren(f[2])
            if a != b:
                caps[_pair(a, b)] += cap_value(f[3])
            continue
        if head == "R" and len(f) >= 4:
            line = " ".join([f[0], ren(f[1]), ren(f[2]), *f[3:]])
        elif head == "X":
            nodes = [k for k, x in enumerate(f) if k and "=" not in x][:-1]  # not the model
            line = " ".join(ren(x) if k in nodes else x for k, x in enumerate(f))
        if line.strip().lower() == ".ends":
            out += [f"C{k} {a} {b} {v * 1e15:.6g}f" for k, ((a, b), v) in enumerate(sorted(caps.items()))]
        out.append(line)
    return "\n".join(out) + "\n"


def pex(gds: Path, cell: str, workdir: Path, r_merge_ohm: float = R_MERGE_OHM) -> PexResult:
    """Extract cell with resistance and coupling capacitance to workdir/<cell>_rc.spice, with
    a C-only extraction beside it for the per-net check."""
    workdir = workdir.resolve()
    raw = workdir / f"{cell}_rc_magic.spice"
    c_only = workdir / f"{cell}_c.spice"
    out = workdir / f"{cell}_rc.spice"
    for p in (raw, c_only, out):
        p.unlink(missing_ok=True)
    cdir = workdir / "c_only"
    magic(fill("cextract.tcl", gds=gds.resolve(), cell=cell, out=c_only, workdir=cdir),
          cdir, f"{cell}_cextract")
    magic(fill("pex.tcl", gds=gds.resolve(), cell=cell, out=raw, workdir=workdir),
          workdir, f"{cell}_pex")
    for p in (raw, c_only):
        if not p.is_file():
            raise SignoffError(f"Magic wrote no netlist {p}; see {workdir}")
    res_ext, ext = workdir / f"{cell}.res.ext", workdir / f"{cell}.ext"
    text = merge_small_resistors(single_count(
        raw.read_text(), res_ext.read_text() if res_ext.is_file() else "", ext.read_text()),
        r_merge_ohm)
    out.write_text(text)
    devices = resistors = capacitors = 0
    for line in text.splitlines():
        head = line[:1].upper()
        devices += head == "X"
        resistors += head == "R"
        capacitors += head == "C"
    rc_net = net_capacitance(text)
    c_net = net_capacitance(c_only.read_text())
    nets = {n: (rc_net.get(n, 0.0), c_net.get(n, 0.0)) for n in set(rc_net) | set(c_net)}
    return PexResult(cell, str(out), str(raw), str(c_only), devices, resistors, capacitors,
                     sum(rc_net.values()) / 2, sum(net_capacitance(raw.read_text()).values()) / 2,
                     sum(c_net.values()) / 2, nets)

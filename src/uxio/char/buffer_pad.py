"""Pad-side measurements of the buffer: overstress, leakage, VD spike.

Written for any top block (the output stage with its detector here, the whole Buffer in
char/buffer.py, later the extracted netlist): the device list comes from the block tree
(`flat_mosfets`), the bench circuit around the DUT is text the caller gives. This module defines
no BLOCK: char/buffer.py calls it. Stage-level harness circuits (bench drivers built of kit
devices so VD takes the real gate charge) are here too, for developing the pad side alone.
"""
from __future__ import annotations

import random
from dataclasses import dataclass
from typing import Iterable, Mapping, Sequence

from uxio.circuit.block import Block, wire
from uxio.circuit.output_stage import OutputStage
from uxio.circuit.vddio_detector import VddioDetector
from uxio.kit.devices import Mosfet, require

OXIDE_PAIRS = ("GS", "GD", "GB", "DS")
JUNCTION_PAIRS = ("DB", "SB")
PIN = {"D": "d", "G": "g", "S": "s", "B": "b"}


@dataclass(frozen=True)
class FlatMos:
    path: str                  # instance path, e.g. XDUT.XNW.MP18
    dev: Mosfet
    nodes: Mapping[str, str]   # pin -> ngspice node name (lower case, '0' for ground)


def flat_mosfets(top: Block, inst: str, conns: Mapping[str, str], gnd: str = "vss") -> list[FlatMos]:
    """Every MOSFET under top, instantiated as `inst` with ports tied to conns, with the node
    names ngspice gives them (internal nets: 'xdut.xnw.nwf')."""
    require(set(conns) == set(top.ports), top, "conns", sorted(conns), f"must tie {top.ports}")
    out: list[FlatMos] = []

    def node(net: str) -> str:
        return "0" if net.lower() in ("0", gnd) else net.lower()

    def visit(block: Block, path: str, netmap: Mapping[str, str]) -> None:
        def resolve(net: str) -> str:
            return netmap[net] if net in netmap else f"{path.lower()}.{net.lower()}"
        for i in block.instances():
            nets = {pin: resolve(n) for pin, n in i.conns.items()}
            if isinstance(i.cell, Block):
                visit(i.cell, f"{path}.X{i.name}", nets)
            elif isinstance(i.cell, Mosfet):
                out.append(FlatMos(f"{path}.{i.name}", i.cell, nets))

    visit(top, inst.upper(), {p: node(conns[p]) for p in top.ports})
    return out


@dataclass(frozen=True)
class Pair:
    device: str
    pair: str    # GS ... or DB, SB, NW-PSUB, PW-DNW, DNW-PSUB
    cls: str     # oxide, junction, well
    a: str
    b: str


def pairs_of(devs: Iterable[FlatMos], dnw: str) -> list[Pair]:
    """The terminal pairs to watch. Wells: a pfet's n-well against the substrate; an nfet whose
    body is not ground sits in an isolated p-well in a deep n-well on `dnw`."""
    out = []
    for m in devs:
        n = m.nodes
        for pr in OXIDE_PAIRS:
            out.append(Pair(m.path, pr, "oxide", n[PIN[pr[0]]], n[PIN[pr[1]]]))
        for pr in JUNCTION_PAIRS:
            out.append(Pair(m.path, pr, "junction", n[PIN[pr[0]]], n[PIN[pr[1]]]))
        if m.dev.polarity == "p":
            out.append(Pair(m.path, "NW-PSUB", "well", n["b"], "0"))
        elif n["b"] != "0":
            out.append(Pair(m.path, "PW-DNW", "well", dnw, n["b"]))
            out.append(Pair(m.path, "DNW-PSUB", "well", dnw, "0"))
    return out


def _v(node: str) -> str:
    return "0" if node == "0" else f"v({node})"


def measure_lines(pairs: Sequence[Pair], t_from_s: float) -> tuple[str, list[tuple[str, str]]]:
    """ngspice control lines that print, per distinct node pair, the largest |V| from t_from_s on
    and the first time it came within 0.1 % of it: '@@ k K v V t T'. (Before t_from_s the
    supplies power up from 0, which is not the row.) Returns the text and the node pairs."""
    uniq = sorted({tuple(sorted((p.a, p.b))) for p in pairs if p.a != p.b})
    lines = []
    for k, (a, b) in enumerate(uniq):
        expr = f"abs({_v(a)} - {_v(b)})" if a != "0" and b != "0" else f"abs({_v(a if a != '0' else b)})"
        lines += [f"let dd = {expr}",
                  f"meas tran mx max dd from={t_from_s:.6g}",
                  "let th = 0.999 * mx",
                  f"meas tran tk when dd=$&th td={t_from_s:.6g} cross=1",
                  f'echo "@@ k {k} v $&mx t $&tk"']
    return "\n".join(lines), uniq


def worst_pairs(pairs: Sequence[Pair], uniq: Sequence[tuple[str, str]],
                recs: Sequence[dict]) -> list[dict]:
    """Each watched pair with its measured maximum and time, worst first."""
    by = {uniq[int(r["k"])]: r for r in recs}
    rows = []
    for p in pairs:
        if p.a == p.b:
            v, t = 0.0, 0.0
        else:
            r = by[tuple(sorted((p.a, p.b)))]
            v, t = r["v"], r["t"]
        rows.append({"device": p.device, "pair": p.pair, "class": p.cls, "v": v, "t_s": t,
                     "model": "", "a": p.a, "b": p.b})
    return sorted(rows, key=lambda r: -r["v"])


# --- stimulus ------------------------------------------------------------------------------------
def prbs7(n: int = 127, seed: int = 0x7F) -> list[int]:
    """PRBS7 (x^7 + x^6 + 1), 127 bits per period."""
    s, out = seed & 0x7F, []
    for _ in range(n):
        b = ((s >> 6) ^ (s >> 5)) & 1
        out.append(s & 1)
        s = ((s << 1) | b) & 0x7F
    return out


def pwl(points: Sequence[tuple[float, float]]) -> str:
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def gate_waves(bits: Sequence[int], oe: Sequence[int], ui_s: float, t0_s: float,
               edge_s: float, gap_s: float) -> tuple[list, list]:
    """0/1 waveforms of 'pull-up on' and 'pull-down on' for a bit sequence with OE per bit:
    the on-going side starts gap_s after the off-going one left (non-overlap)."""
    up, dn = [(0.0, 0.0)], [(0.0, 0.0)]
    cu = cd = 0
    for k, (b, e) in enumerate(zip(bits, oe)):
        t = t0_s + k * ui_s
        nu, nd = int(b and e), int((not b) and e)
        for wave, cur, new in ((up, cu, nu), (dn, cd, nd)):
            if new != cur:
                ts = t + (gap_s if new else 0.0)
                wave += [(ts, cur), (ts + edge_s, new)]
        cu, cd = nu, nd
    return up, dn


# --- stage-level harness (the pad side alone, driven by bench drivers) ----------------------------
@dataclass(frozen=True)
class PadSide(Block):
    """The pad side as the Buffer wires it: detector rails into the output stage."""

    stage: OutputStage = OutputStage()
    detector: VddioDetector = VddioDetector()

    ports = ("vddio", "vddi", "vss", "pad", "vd", "gp_a", "gp_b", "gp_c", "gn_a", "gn_b", "gn_c")

    @property
    def cell_name(self) -> str:
        return "pad_side"

    def instances(self) -> list:
        return [wire(self.detector, "XDET", "vddio", "vddi", "vss", "vd", "vdn", "vbh", "vbl"),
                wire(self.stage, "XST", "vddio", "vddi", "vss", "pad", "vd", "vdn", "vbh", "vbl",
                     "gp_a", "gp_b", "gp_c", "gn_a", "gn_b", "gn_c")]


HARNESS_SUBCKTS = """\
* bench drivers: two-inverter chains of kit devices, the high one between VD and VDDIO (bench
* only; the Buffer has its own pre-drivers). Input is the inverse of the wanted output.
.subckt hinv a y vh vl
XP1 b a vh vh sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2
XN1 b a vl vl sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
XP2 y b vh vh sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8
XN2 y b vl vl sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4
.ends hinv
.subckt linv a y vh vl
XP1 b a vh vh sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
XN1 b a vl vl sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
XP2 y b vh vh sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2
XN2 y b vl vl sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
.ends linv
.model swext sw(vt=0.5 vh=0.1 ron=100 roff=1e12)
"""


POWER_UP_S = 2e-6     # supplies ramp from 0 in 0.5 us, then the bias rails settle


@dataclass(frozen=True)
class Sequence_:
    """The overstress transient: times (s) of its phases, built from a bit list."""

    vddio_v: float
    vddi_v: float
    ui_s: float = 10e-9
    edge_s: float = 100e-12
    gap_s: float = 200e-12
    ramp_s: float = 1e-6
    legs: int = 2           # legs b, c switched in with leg a (0, 1 or 2)
    n_prbs: int = 127
    with_ramps: bool = True


def harness_circuit(seq: Sequence_, sub: str, load_f: float) -> tuple[str, float, dict]:
    """Bench text around PadSide `sub`: 1.8 V-mode toggles, VDDIO ramp to the test level, PRBS7
    with OE, OE low with the pad high, an outside driver toggling the pad in receive, ramp back.
    Returns the text, tstop and the phase times."""
    ui, e = seq.ui_s, seq.edge_s
    ph: dict[str, float] = {}
    bits: list[int] = []
    oe: list[int] = []
    t = 0.0
    vio: list[tuple[float, float]] = []
    lo = 1.8
    n_up = int(round(POWER_UP_S / ui))       # supplies rise from 0 with OE low
    bits += [0] * n_up; oe += [0] * n_up
    ph["powered"] = n_up * ui
    if seq.with_ramps:
        bits += [0, 1, 0, 1, 0]; oe += [1] * 5
        t1 = ph["powered"] + 5 * ui
        vio += [(0.0, 0.0), (POWER_UP_S / 4, lo), (t1, lo), (t1 + seq.ramp_s, seq.vddio_v)]
        n_ramp = int(round((2 * seq.ramp_s) / ui))   # ramp, then the rails settle
        bits += [0] * n_ramp; oe += [0] * n_ramp
    else:
        vio += [(0.0, 0.0), (POWER_UP_S / 4, seq.vddio_v)]
        bits += [0] * 3; oe += [0] * 3
    ph["prbs_start"] = len(bits) * ui
    bits += prbs7(seq.n_prbs); oe += [1] * seq.n_prbs
    ph["prbs_end"] = len(bits) * ui
    bits += [1, 1]; oe += [1, 1]           # end high, then OE low with the pad high
    ph["oe_off"] = len(bits) * ui
    n_rx = 12
    bits += [1] * n_rx; oe += [0] * n_rx
    ph["rx_end"] = len(bits) * ui
    t_end = len(bits) * ui
    if seq.with_ramps:
        vio += [(t_end, seq.vddio_v), (t_end + seq.ramp_s, lo)]
        t_end += seq.ramp_s + 10 * ui
    else:
        vio += [(t_end, seq.vddio_v)]
    up, dn = gate_waves(bits, oe, ui, 0.0, e, seq.gap_s)
    # outside driver in receive: connected from oe_off + 2 UI, edges of 1 ns every 3 UI
    t_c0, t_c1 = ph["oe_off"] + 2 * ui, ph["rx_end"] - ui
    ext = [(0.0, seq.vddio_v), (t_c0 + 1 * ui, seq.vddio_v), (t_c0 + 1 * ui + 1e-9, 0.0),
           (t_c0 + 4 * ui, 0.0), (t_c0 + 4 * ui + 1e-9, seq.vddio_v),
           (t_c0 + 7 * ui, seq.vddio_v), (t_c0 + 7 * ui + 1e-9, 0.0),
           (t_c0 + 9 * ui, 0.0), (t_c0 + 9 * ui + 1e-9, seq.vddio_v)]
    ctl = [(0.0, 0.0), (t_c0, 0.0), (t_c0 + 1e-12, 1.0), (t_c1, 1.0), (t_c1 + 1e-12, 0.0)]
    vd = "v(vd)"
    lines = [HARNESS_SUBCKTS,
             f"Vio vddio 0 {pwl(vio)}",
             f"Vdi vddi 0 {pwl([(0.0, 0.0), (POWER_UP_S / 4, seq.vddi_v)])}",
             f"XDUT vddio vddi 0 pad vd gp_a gp_b gp_c gn_a gn_b gn_c {sub}",
             f"Cl pad 0 {load_f:.6g}",
             f"Vup su 0 {pwl(up)}",
             f"Vdn sd 0 {pwl(dn)}",
             f"Bpi pin 0 V = {vd} + (v(vddio) - {vd}) * (1 - v(su))",
             f"Bpo pof 0 V = v(vddio)",
             f"Bni nin 0 V = v(vddi) * v(sd)",
             "XGPA pin gp_a vddio vd hinv",
             f"XGPB {'pin' if seq.legs >= 1 else 'pof'} gp_b vddio vd hinv",
             f"XGPC {'pin' if seq.legs >= 2 else 'pof'} gp_c vddio vd hinv",
             "XGNA nin gn_a vddi 0 linv",
             f"XGNB {'nin' if seq.legs >= 1 else '0'} gn_b vddi 0 linv",
             f"XGNC {'nin' if seq.legs >= 2 else '0'} gn_c vddi 0 linv",
             f"Vext ext 0 {pwl(ext)}",
             f"Vctl ctl 0 {pwl(ctl)}",
             "Sext pad ext ctl 0 swext"]
    return "\n".join(lines), t_end, ph

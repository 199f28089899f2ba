"""Pad-side measurements of the buffer: overstress, leakage, VD spike.

Written for any top block (the output stage with its detector here, the whole Buffer in
char/buffer.py, later the extracted netlist): the device list comes from the block tree
(`flat_mosfets`), the bench circuit around the DUT is text the caller gives. This module defines
no BLOCK: char/buffer.py calls it. Stage-level harness circuits (bench drivers built of kit
devices so VD takes the real gate charge) are here too, for developing the pad side alone.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path
from typing import Iterable, Mapping, Sequence

from uxio.circuit.block import Block
from uxio.circuit.pad_side import PadSide
from uxio.char._common import write_netlist
from uxio.kit.devices import Mosfet, require
from uxio.sim.ngspice import Job, model_lib_line, render, run_jobs
from uxio.spec.results import Figure, RowResult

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


def measure_lines(pairs: Sequence[Pair],
                  windows: Sequence[tuple[float, float]]) -> tuple[str, list[tuple[str, str]]]:
    """ngspice control lines that print, per window w and distinct node pair k, the largest |V|
    in the window and the first time it came within 0.1 % of it: '@@ w W k K v V t T'.
    Returns the text and the node pairs (index k)."""
    uniq = sorted({tuple(sorted((p.a, p.b))) for p in pairs if p.a != p.b})
    lines = []
    for k, (a, b) in enumerate(uniq):
        expr = (f"abs({_v(a)} - {_v(b)})" if a != "0" and b != "0"
                else f"abs({_v(a if a != '0' else b)})")
        lines.append(f"let dd = {expr}")
        for w, (t0, t1) in enumerate(windows):
            lines += [f"meas tran mx max dd from={t0:.6g} to={t1:.6g}",
                      "let th = 0.999 * mx",
                      f"meas tran tk when dd=$&th td={t0:.6g} cross=1",
                      f'echo "@@ w {w} k {k} v $&mx t $&tk"']
    return "\n".join(lines), uniq


def worst_pairs(pairs: Sequence[Pair], uniq: Sequence[tuple[str, str]], recs: Sequence[dict],
                window: int = 0) -> list[dict]:
    """Each watched pair with its maximum and time in one window, worst first."""
    by = {uniq[int(r["k"])]: r for r in recs if int(r["w"]) == window}
    rows = []
    for p in pairs:
        r = by.get(tuple(sorted((p.a, p.b))), {"v": 0.0, "t": 0.0})
        rows.append({"device": p.device, "pair": p.pair, "class": p.cls, "v": r["v"],
                     "t_s": r["t"]})
    return sorted(rows, key=lambda r: -r["v"])


def slew_lines(pad: str, starts: Mapping[str, tuple[float, float]]) -> str:
    """First 20-80 % rise of the pad after each start time, and the first fall after that
    rise, per named mode: '@@ trM .. tfM ..' for every mode M (seconds)."""
    lines, rec = [], []
    for m, (t0, v) in starts.items():
        lo, hi = 0.2 * v, 0.8 * v
        lines += [f"meas tran tr{m} trig v({pad}) val={lo:.6g} td={t0:.6g} rise=1 "
                  f"targ v({pad}) val={hi:.6g} td={t0:.6g} rise=1",
                  f"meas tran th{m} when v({pad})={hi:.6g} td={t0:.6g} rise=1",
                  f"meas tran tf{m} trig v({pad}) val={hi:.6g} td=$&th{m} fall=1 "
                  f"targ v({pad}) val={lo:.6g} td=$&th{m} fall=1"]
        rec.append(f"tr{m} $&tr{m} tf{m} $&tf{m}")
    lines.append(f'echo "@@ {" ".join(rec)}"')
    return "\n".join(lines)


def vd_spike_lines(vd: str, settle: tuple[float, float], window: tuple[float, float]) -> str:
    """VD's settled value (mean over `settle`) and its extremes over `window`:
    '@@ vd0 V vdmax V vdmin V'."""
    return "\n".join([
        f"meas tran vd0 avg v({vd}) from={settle[0]:.6g} to={settle[1]:.6g}",
        f"meas tran vdmax max v({vd}) from={window[0]:.6g} to={window[1]:.6g}",
        f"meas tran vdmin min v({vd}) from={window[0]:.6g} to={window[1]:.6g}",
        'echo "@@ vd0 $&vd0 vdmax $&vdmax vdmin $&vdmin"'])


# --- stimulus ------------------------------------------------------------------------------------
def prbs7(n: int = 127, seed: int = 0x7F) -> list[int]:
    """PRBS7 (x^7 + x^6 + 1), 127 bits per period."""
    s, out = seed & 0x7F, []
    for _ in range(n):
        b = ((s >> 6) ^ (s >> 5)) & 1
        out.append(s & 1)
        s = ((s << 1) | b) & 0x7F
    return out


# PRBS7's longest runs (7 ones, 6 zeros) next to isolated bits: the worst inter-symbol cases in
# 19 bits, the short forms' pattern
SHORT_STRESS = (0, 0, 0, 0, 0, 0, 0, 1, 0, 1, 1, 1, 1, 1, 1, 1, 0, 1, 0)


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
HARNESS_SUBCKTS = """\
* bench drivers: two-inverter chains of kit devices, the high one between VD and VDDIO (bench
* only; the Buffer has its own pre-drivers). The input has the polarity of the output.
.subckt hinv a y vh vl
XP1 b a vh vh sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2
XN1 b a vl vl sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
XP2 y b vh vh sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8
XN2 y b vl vl sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4
.ends hinv
.subckt linv a y vh vl
XP1 b a vh vh sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1
XN1 b a vl vl sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
XP2 y b vh vh sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4
XN2 y b vl vl sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
.ends linv
.model swext sw(vt=0.5 vh=0.1 ron=100 roff=1e12)
"""

POWER_UP_S = 2e-6     # VDD_int, then VDDIO rise from 0 and the bias rails settle
MODE_LO_V = 1.8       # the 1.8 V mode's VDDIO in the mode ramps


@dataclass(frozen=True)
class PadPoint:
    corner: str
    vddi_v: float
    temp_c: float
    vddio_v: float = 3.6

    @property
    def label(self) -> str:
        return f"{self.corner}/{self.vddi_v:.2f}V/{self.temp_c:g}C/VDDIO{self.vddio_v:g}"

    def as_dict(self) -> dict:
        return {"corner": self.corner, "vddi_v": self.vddi_v, "temp_c": self.temp_c,
                "vddio_v": self.vddio_v}


def points(cfg, form: str, vddio_v: float = 3.6) -> list[PadPoint]:
    """Short: tt, and the two extremes the hand analysis names for the stack windows: slow
    pfets cold at low VDD_int (largest gate drops at the peak current, pull-up legs all on) and
    fast hot at high VDD_int (leakage lifts the off stack's nodes, fastest edges). Full: every
    corner x VDD_int 1.62/1.8/1.98 x temperature."""
    lo, hi = (round(cfg.vdd_int_v * (1 + s * cfg.vdd_tol), 4) for s in (-1, 1))
    if form == "short":
        return [PadPoint("tt", cfg.vdd_int_v, 27.0, vddio_v),
                PadPoint("ss", lo, min(cfg.temps_c), vddio_v),
                PadPoint("ff", hi, max(cfg.temps_c), vddio_v)]
    return [PadPoint(c, v, t, vddio_v) for c in cfg.corners
            for v in (lo, cfg.vdd_int_v, hi) for t in cfg.temps_c]


@dataclass(frozen=True)
class Stimulus:
    """The pad-side transient, in order:
      power_up_io    VDD_int up first, then VDDIO 0 -> test level (OE low), the rails settle;
      steady         PRBS at 100 Mb/s with OE high, OE low with the pad high, an outside driver
                     toggling the pad in receive;
      power_up_core  VDD_int down to 0 and back up with VDDIO held at the test level (receive);
      ramp_down      VDDIO live from the test level to the 1.8 V mode, a few bits there (the
      ramp_up        1.8 V mode slew), and live back up.
    The overstress row holds the first three (ROW_WINDOWS). The live VDDIO mode change of the
    last two is reported apart: VDDIO is the board's IO rail, fixed at 1.8 or 3.6 V while the
    part is powered (the mode is read from it, Wang 2023 section 3.2), so a live swing between
    the modes is not a use case; a power-up from 0 with either supply first is.
    Bench drivers take gate edges of edge_s."""

    vddio_v: float = 3.6
    vddi_v: float = 1.8
    ui_s: float = 10e-9
    edge_s: float = 200e-12
    gap_s: float = 200e-12
    ramp_s: float = 1e-6
    legs: int = 2           # legs b, c switched with leg a (the slow corners' code)
    data: tuple[int, ...] = tuple(prbs7())   # the pattern with OE high at the test VDDIO

    def waves(self) -> dict:
        ui, rs, v = self.ui_s, self.ramp_s, self.vddio_v
        bits: list[int] = []
        oe: list[int] = []
        ph: dict[str, tuple[float, float]] = {}

        def idle(t_s: float) -> None:          # OE low, din low for t_s
            n = int(round(t_s / ui))
            bits.extend([0] * n)
            oe.extend([0] * n)

        def now() -> float:
            return len(bits) * ui

        t_di = POWER_UP_S / 4                   # VDD_int is up, VDDIO starts
        idle(POWER_UP_S)
        ph["power_up_io"] = (t_di, now())
        ph["settle"] = (now() - 200e-9, now() - 10e-9)
        t_p0 = now()
        bits += self.data; oe += [1] * len(self.data)
        ph["prbs"] = (t_p0, now())
        bits += [1, 1]; oe += [1, 1]
        t_oe = now()
        n_rx = 12
        bits += [1] * n_rx; oe += [0] * n_rx
        t_c0, t_c1 = t_oe + 2 * ui, now() - ui
        ph["steady"] = (t_p0 - 10e-9, now())
        t_core = now()                           # VDD_int off and back on, VDDIO held
        idle(3 * rs)
        ph["power_up_core"] = (t_core, now())
        t_dn = now()
        idle(2 * rs)
        ph["ramp_down"] = (t_dn, t_dn + rs + 100e-9)
        ph["mode18"] = (now(), now() + 5 * ui)
        bits += [0, 1, 0, 1, 0]; oe += [1] * 5   # 1.8 V mode
        t_up = now()
        idle(rs + 200e-9)
        ph["ramp_up"] = (t_up, now())
        t_stop = now()
        vio = [(0.0, 0.0), (t_di, 0.0), (t_di + rs, v), (t_dn, v), (t_dn + rs, MODE_LO_V),
               (t_up, MODE_LO_V), (t_up + rs, v)]
        vdi = [(0.0, 0.0), (t_di, self.vddi_v), (t_core, self.vddi_v), (t_core + rs, 0.0),
               (t_core + 1.5 * rs, 0.0), (t_core + 2.5 * rs, self.vddi_v)]
        up, dn = gate_waves(bits, oe, ui, 0.0, self.edge_s, self.gap_s)
        ext = [(0.0, v), (t_c0 + ui, v), (t_c0 + ui + 1e-9, 0.0), (t_c0 + 4 * ui, 0.0),
               (t_c0 + 4 * ui + 1e-9, v), (t_c0 + 7 * ui, v), (t_c0 + 7 * ui + 1e-9, 0.0),
               (t_c0 + 9 * ui, 0.0), (t_c0 + 9 * ui + 1e-9, v)]
        ctl = [(0.0, 0.0), (t_c0, 0.0), (t_c0 + 1e-12, 1.0), (t_c1, 1.0), (t_c1 + 1e-12, 0.0)]
        return {"vio": vio, "vdi": vdi, "up": up, "dn": dn, "ext": ext, "ctl": ctl,
                "phases": ph, "t_stop": t_stop, "bits": bits, "oe": oe}


def harness_circuit(stim: Stimulus, sub: str, load_f: float) -> tuple[str, dict]:
    """Bench text around PadSide `sub` (instance XDUT); returns it with the waveform data."""
    w = stim.waves()
    vd = "v(vd)"
    lines = [HARNESS_SUBCKTS,
             f"Vio vddio 0 {pwl(w['vio'])}",
             f"Vdi vddi 0 {pwl(w['vdi'])}",
             f"XDUT vddio vddi 0 pad vd gp_a gp_b gp_c gn_a gn_b gn_c {sub}",
             f"Cl pad 0 {load_f:.6g}",
             f"Vup su 0 {pwl(w['up'])}",
             f"Vdn sd 0 {pwl(w['dn'])}",
             f"Bpi pin 0 V = {vd} + (v(vddio) - {vd}) * (1 - v(su))",
             "Bpo pof 0 V = v(vddio)",
             "Bni nin 0 V = v(vddi) * v(sd)",
             "XGPA pin gp_a vddio vd hinv",
             f"XGPB {'pin' if stim.legs >= 1 else 'pof'} gp_b vddio vd hinv",
             f"XGPC {'pin' if stim.legs >= 2 else 'pof'} gp_c vddio vd hinv",
             "XGNA nin gn_a vddi 0 linv",
             f"XGNB {'nin' if stim.legs >= 1 else '0'} gn_b vddi 0 linv",
             f"XGNC {'nin' if stim.legs >= 2 else '0'} gn_c vddi 0 linv",
             f"Vext ext 0 {pwl(w['ext'])}",
             f"Vctl ctl 0 {pwl(w['ctl'])}",
             "Sext pad ext ctl 0 swext"]
    return "\n".join(lines), w


ALL_LEGS = {"ps": 1, "pf": 1, "ns": 1, "nf": 1}   # every leg switching: the fastest edges


def levels_pwl(seq: Sequence[int], ui_s: float, edge_s: float, v: float) -> str:
    """A 0/1 sequence, one value per unit interval, as a PWL of level v with edge_s edges."""
    pts, cur = [(0.0, 0.0)], 0
    for k, b in enumerate(seq):
        if b != cur:
            pts += [(k * ui_s, cur * v), (k * ui_s + edge_s, b * v)]
            cur = b
    return pwl(pts)


def buffer_circuit(stim: Stimulus, sub: str, load_f: float,
                   code: Mapping[str, int] = ALL_LEGS) -> tuple[str, dict]:
    """Bench text around the whole OutputBuffer `sub` (instance XDUT: its own level shifter,
    timing shifters and pre-drivers drive the stage): din and OE from the stimulus at VDD_int,
    the code held at its ports, the outside driver on the pad in receive. Bench sources only."""
    w = stim.waves()
    vdi = stim.vddi_v
    lines = [f"Vio vddio 0 {pwl(w['vio'])}",
             f"Vdi vddi 0 {pwl(w['vdi'])}",
             f"Vin din 0 {levels_pwl(w['bits'], stim.ui_s, stim.edge_s, vdi)}",
             f"Voe oe 0 {levels_pwl(w['oe'], stim.ui_s, stim.edge_s, vdi)}",
             *[f"V{k} {k} 0 {code[k] * vdi:.6g}" for k in ("ps", "pf", "ns", "nf")],
             f"XDUT din oe ps pf ns nf pad vddio vddi 0 {sub}",
             f"Cl pad 0 {load_f:.6g}",
             ".model swext sw(vt=0.5 vh=0.1 ron=100 roff=1e12)",
             f"Vext ext 0 {pwl(w['ext'])}",
             f"Vctl ctl 0 {pwl(w['ctl'])}",
             "Sext pad ext ctl 0 swext"]
    return "\n".join(lines), w


# Output step: the truncation error sets the internal step on every edge; a 1 ns output step
# (not 200 ps) changed the worst pair by 6 mV and the VD spike by 0.1 mV and halves the run.
TSTEP_S = 1e-9
# measured windows, in record order; the overstress row is the worst of ROW_WINDOWS (see
# Stimulus: the live VDDIO mode change is reported, not a use case)
WINDOWS = ("steady", "power_up_io", "power_up_core", "ramp_up", "ramp_down")
ROW_WINDOWS = WINDOWS[:3]


@dataclass(frozen=True)
class TransientJob:
    point: PadPoint
    deck: str
    pairs: tuple
    uniq: tuple
    expect: int


def transient_job(point: PadPoint, dut: Block, net: Path, sub: str,
                  stim: Stimulus | None = None, load_f: float = 20e-12) -> TransientJob:
    """One deck: overstress in the three windows and VD's spike during PRBS. dut is the pad
    side alone (PadSide, bench drivers) or the whole OutputBuffer (its own drivers, every leg
    switching); VD is the net 'vd' of the former and 'xdut.vd' of the latter."""
    stim = stim or Stimulus(vddio_v=point.vddio_v, vddi_v=point.vddi_v)
    if isinstance(dut, PadSide):
        circ, w = harness_circuit(stim, sub, load_f)
        conns, vd = {p: p for p in dut.ports}, "vd"
    else:
        circ, w = buffer_circuit(stim, sub, load_f)
        conns, vd = {p: ("0" if p == "vss" else p) for p in dut.ports}, "xdut.vd"
    devs = flat_mosfets(dut, "xdut", conns)
    pairs = pairs_of(devs, "vddio")
    ph = w["phases"]
    meas, uniq = measure_lines(pairs, [ph[k] for k in WINDOWS])
    meas += "\n" + vd_spike_lines(vd, ph["settle"], ph["prbs"])
    meas += "\n" + slew_lines("pad", {"36": (ph["prbs"][0], point.vddio_v),
                                        "18": (ph["mode18"][0], MODE_LO_V)})
    deck = render("buffer_overstress.cir", models=model_lib_line(point.corner), netlist=net,
                  temp_c=point.temp_c, circuit=circ, tstep_s=TSTEP_S, tstop_s=w["t_stop"],
                  measure=meas)
    return TransientJob(point, deck, tuple(pairs), tuple(uniq), len(uniq) * len(WINDOWS) + 2)


def parse_transient(job: TransientJob, recs: Sequence[dict]) -> dict:
    """Worst pairs per window and class, and VD's spike (mV)."""
    vd = next(r for r in recs if "vd0" in r)
    sr = next(r for r in recs if "tr36" in r)
    prs = [r for r in recs if "k" in r]
    out: dict = {**job.point.as_dict(), "label": job.point.label,
                 "vd0_v": vd["vd0"],
                 "vd_spike_mv": 1e3 * max(vd["vdmax"] - vd["vd0"], vd["vd0"] - vd["vdmin"]),
                 # 20-80 % slew with every leg on (the bench's code), 3.6 and 1.8 V modes
                 **{f"sr_{e}_{m}_v_per_ns": 0.6 * v / sr[f"t{e[0]}{m}"] * 1e-9
                    for m, v in (("36", job.point.vddio_v), ("18", MODE_LO_V))
                    for e in ("rise", "fall")}}
    for w, name in enumerate(WINDOWS):
        rows = worst_pairs(job.pairs, job.uniq, prs, w)
        for cls in ("oxide", "junction", "well"):
            top = [r for r in rows if r["class"] == cls][:5]
            out[f"{name}_{cls}"] = top
    return out


def run_transients(cfg, pts: Sequence[PadPoint], build: Path, dut: Block | None = None,
                   what: str = "pad side", legs: int = 2) -> list[dict]:
    """dut: PadSide (bench drivers; legs: how many of legs b, c switch with leg a) or the
    whole OutputBuffer (every leg, from its own drivers)."""
    dut = dut or PadSide()
    net, sub = write_netlist(dut, build / cfg.name / "buffer_pad")
    jobs = [transient_job(p, dut, net, sub, Stimulus(vddio_v=p.vddio_v, vddi_v=p.vddi_v,
                                                     legs=legs), cfg.load_f) for p in pts]
    recs = run_jobs([Job(j.point.label, j.deck, j.expect) for j in jobs], what)
    return [parse_transient(j, r) for j, r in zip(jobs, recs)]


# --- leakage -------------------------------------------------------------------------------------
LEAK_SETTLE_S = 3e-6


def leakage_deck(point: PadPoint, net: Path, sub: str) -> str:
    """Receive (every leg off), the pad held at VDDIO by one copy and at 0 by another; the
    supplies and the held pad rise together from 0, then settle; mean pad currents at the end."""
    return render("buffer_leakage.cir", models=model_lib_line(point.corner), netlist=net,
                  subckt=sub, temp_c=point.temp_c, vddio_v=point.vddio_v, vddi_v=point.vddi_v,
                  t_rise_s=POWER_UP_S / 4, t_stop_s=LEAK_SETTLE_S,
                  t_avg_s=LEAK_SETTLE_S - 200e-9)


def leakage_points(cfg, form: str, vddio_v: float = 3.6) -> list[PadPoint]:
    """At 125 C every corner (the row), VDD_int low and high; the short form keeps the corners
    whose off devices leak most (ff) and tt."""
    t = max(cfg.temps_c)
    lo, hi = (round(cfg.vdd_int_v * (1 + s * cfg.vdd_tol), 4) for s in (-1, 1))
    corners = ("tt", "ff") if form == "short" else cfg.corners
    return [PadPoint(c, v, t, vddio_v) for c in corners for v in (lo, hi)]


def run_leakage(cfg, pts: Sequence[PadPoint], build: Path, dut: PadSide | None = None,
                what: str = "pad leakage") -> list[dict]:
    dut = dut or PadSide()
    net, sub = write_netlist(dut, build / cfg.name / "buffer_pad")
    recs = run_jobs([Job(p.label, leakage_deck(p, net, sub), 1) for p in pts], what)
    return leakage_results(pts, recs)


def leakage_results(pts: Sequence[PadPoint], recs: Sequence[Sequence[dict]]) -> list[dict]:
    out = []
    for p, (r,) in zip(pts, recs):
        out.append({**p.as_dict(), "label": p.label, "i_pad_high_ua": 1e6 * r["i_hi"],
                    "i_pad_low_ua": 1e6 * r["i_lo"],
                    "leak_ua": 1e6 * max(abs(r["i_hi"]), abs(r["i_lo"]))})
    return out


def flat_record(r: dict, kind: str) -> dict:
    """One overstress or leakage result as a flat point (a CSV row): per window and class the
    worst pair's value and where it was."""
    out = {"kind": kind}
    for k, v in r.items():
        if isinstance(v, list):
            top = v[0] if v else {"v": 0.0, "device": "", "pair": "", "t_s": 0.0}
            out[f"{k}_v"] = top["v"]
            out[f"{k}_at"] = f"{top['device']} {top['pair']} t={top['t_s']:.4g} s"
        else:
            out[k] = v
    return out


# --- rows ----------------------------------------------------------------------------------------
def rows(tran: Sequence[dict], leak: Sequence[dict]) -> tuple[list[RowResult], list[Figure]]:
    """The overstress, leakage and vd_spike rows from run_transients / run_leakage results at
    VDDIO 3.6 V (what char/buffer.py puts in results.json), and the figures beside them.
    Overstress is the brief's 'any transient': the worst oxide pair over the PRBS, OE and
    receive part AND both power-ups (ROW_WINDOWS); each window, the live VDDIO mode ramps too,
    is also reported on its own, with the junction and well columns. Results at VDDIO
    3.96 V are extra figures, not rows."""
    out, figs = [], []
    for vio in sorted({r["vddio_v"] for r in tran} | {r["vddio_v"] for r in leak}):
        t = [r for r in tran if abs(r["vddio_v"] - vio) < 1e-9]
        lk = [r for r in leak if abs(r["vddio_v"] - vio) < 1e-9]
        is_row = abs(vio - 3.6) < 1e-9
        extra = "" if is_row else f" at VDDIO {vio:g} V"
        rws: list[RowResult] = []
        if t:
            def worst(key: str) -> tuple[dict, dict]:
                r = max(t, key=lambda x: x[key][0]["v"])
                return r, r[key][0]

            def where(r: dict, w: dict) -> dict:
                return {**{k: r[k] for k in ("corner", "vddi_v", "temp_c", "vddio_v")},
                        "device": w["device"], "pair": w["pair"], "t_s": w["t_s"]}
            win = max(ROW_WINDOWS, key=lambda k: worst(f"{k}_oxide")[1]["v"])
            r, w = worst(f"{win}_oxide")
            rws.append(RowResult("overstress", round(w["v"], 4), "V",
                                 {**where(r, w), "window": win}))
            for key, name in (
                    ("steady_oxide", "overstress in PRBS, OE and receive"),
                    ("power_up_io_oxide", "overstress at power-up: VDDIO 0 -> 3.6 V, VDD_int on"),
                    ("power_up_core_oxide",
                     "overstress at power-up: VDD_int off and 0 -> on, VDDIO at 3.6 V"),
                    ("ramp_up_oxide", "overstress during a live VDDIO ramp 1.8 -> 3.6 V "
                     "(not a use case, reported)"),
                    ("ramp_down_oxide", "overstress during a live VDDIO ramp 3.6 -> 1.8 V "
                     "(not a use case, reported)"),
                    ("steady_junction", "junction pair, worst (kit *_05v5 rating 5.5 V)"),
                    ("steady_well", "well to substrate / deep n-well, worst")):
                r, w = worst(key)
                figs.append(Figure(name + extra, round(w["v"], 4), "V", where(r, w)))
            r = max(t, key=lambda x: x["vd_spike_mv"])
            rws.append(RowResult("vd_spike", round(r["vd_spike_mv"], 2), "mV",
                                 {k: r[k] for k in ("corner", "vddi_v", "temp_c", "vddio_v")}))
        if lk:
            r = max(lk, key=lambda x: x["leak_ua"])
            rws.append(RowResult("leakage", round(r["leak_ua"], 4), "uA", {
                **{k: r[k] for k in ("corner", "vddi_v", "temp_c", "vddio_v")},
                "pad": "0 V" if abs(r["i_pad_low_ua"]) >= abs(r["i_pad_high_ua"]) else "VDDIO"}))
        if is_row:
            out += rws
        else:
            figs += [Figure(f"{x.id}{extra}", x.value, x.unit, x.worst) for x in rws]
    return out, figs

"""Hand analysis of the hot flag, from its dataclass and kit values.

Reference current I (the hot flag's own beta multiplier, HotFlag.ref): MNA (one unit, a
diode) and MNB (k_ratio units, source at I*R, body at vss) share a gate, so
k * Id(Vg = Vgs_A(I), Vs = I*R) = I.
The unit nfet's Id(Vg, Vs) table comes from one ngspice DC sweep of that single device (OP) at
each temperature; the loop is solved here by bisection. R from the kit's res_xhigh_po formula
and tc1 (TEXT). (Weak inversion would give I*R = UT ln k; the reference runs in moderate
inversion, where I*R is about 1.35 UT ln k, so the curve is needed.)

vref = ref_units * r_units * I * R: the string copies the reference resistor, so only I*R matters.
VBE at 27 C: an ngspice operating point of the kit's PNP (OP) at bias_units * I shared by
pnp_count emitters. Slope: dVBE/dT = (VBE - VG0 - (4 - m) UT) / T with VG0 = 1.17 V and m = 1
(the bias current is about PTAT), about -2 mV/K. vref is read at 27 C and at T_HOT_C and taken
linear between. The flag rises when vref - VBE reaches half the comparator's hysteresis (scaled
with absolute temperature, 2 n UT ln(alpha) in weak inversion); the flag's hysteresis in kelvin
is the comparator's over d(vref - VBE)/dT.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from uxio.circuit.hotflag import HotFlag
from uxio.hand.ctcomp import hysteresis_mv
from uxio.kit.devices import nfet
from uxio.kit.models import xhigh_po, xhigh_po_ohm
from uxio.sim.ngspice import model_lib_line, run_deck

VG0_V = 1.17
K_Q = 8.617e-5  # Boltzmann over charge, V/K
T0_C = 27.0
T_HOT_C = 105.0
VG_GRID_V = (0.30, 0.80, 0.01)
VS_GRID_V = (0.0, 0.12, 0.004)


def vbe_v(h: HotFlag, ie_a: float, temp_c: float = T0_C, corner: str = "tt") -> float:
    pnp = h.pnp
    deck = "\n".join([
        "* uxio hand: pnp VBE", model_lib_line(corner), f".temp {temp_c}",
        f"Ie 0 e {ie_a:.6g}",
        *[f"Xq{k} 0 0 e {pnp.model} m={pnp.mult}" for k in range(h.pnp_count)],
        ".control", "op", 'echo "@@ vbe $&v(e)"', ".endc", ".end"]) + "\n"
    return run_deck(deck, "hand pnp vbe", 1)[0]["vbe"]


def _steps(lo: float, hi: float, step: float) -> list[float]:
    return [round(lo + step * k, 6) for k in range(round((hi - lo) / step) + 1)]


def nfet_table(h: HotFlag, temps_c: tuple[float, ...], corner: str = "tt"):
    """{temp: (vg list, vs list, id[vg][vs])} of the reference's unit nfet, drain at its gate."""
    b = h.ref
    dev = nfet(b.wn_um, b.ln_um)
    p = " ".join(f"{k}={v}" for k, v in dev.spice_params().items())
    vg, vs = _steps(*VG_GRID_V), _steps(*VS_GRID_V)
    deck = "\n".join([
        "* uxio hand: beta-multiplier nfet Id(Vg, Vs)", model_lib_line(corner),
        f"Vg g 0 {vg[0]}", "Vs s 0 0", f"X1 g g s 0 {dev.model} {p}", ".control",
        "foreach t " + " ".join(f"{t:g}" for t in temps_c), "option temp=$t",
        f"dc Vs {VS_GRID_V[0]} {VS_GRID_V[1]} {VS_GRID_V[2]} "
        f"Vg {VG_GRID_V[0]} {VG_GRID_V[1]} {VG_GRID_V[2]}",
        "let id = -i(vg)", "let k = 0", "while k < length(id)", "let a = id[k]",
        'echo "@@ id $&a"', "let k = k + 1", "end", "destroy all", "end", ".endc", ".end"]) + "\n"
    n = len(vg) * len(vs)
    recs = run_deck(deck, "hand nfet table", n * len(temps_c))
    out = {}
    for j, t in enumerate(temps_c):
        ids = [r["id"] for r in recs[j * n:(j + 1) * n]]
        out[t] = (vg, vs, [ids[i * len(vs):(i + 1) * len(vs)] for i in range(len(vg))])
    return out


def _lerp_log(xs: list[float], ys: list[float], x: float) -> float:
    """log-linear interpolation of positive ys at x (xs ascending)."""
    for k in range(len(xs) - 1):
        if xs[k] <= x <= xs[k + 1]:
            f = (x - xs[k]) / (xs[k + 1] - xs[k])
            return math.exp((1 - f) * math.log(ys[k]) + f * math.log(ys[k + 1]))
    raise ValueError(f"{x:.4g} outside the swept grid {xs[0]}..{xs[-1]}")


def iref_a(h: HotFlag, table, temp_c: float) -> tuple[float, float]:
    """(I, R) at temp_c: k * Id(Vgs_A(I), I*R) = I solved on the table."""
    b = h.ref
    vg, vs, ids = table
    v = xhigh_po()
    r = xhigh_po_ohm(b.r_w_um, b.r_l_um) * (1 + v.tc1 * (temp_c - T0_C))
    diode = [row[0] for row in ids]  # Id at Vs = 0 along Vg

    def vg_of(i: float) -> float:  # inverse of the diode curve, on log(Id)
        for k in range(len(vg) - 1):
            if diode[k] <= i <= diode[k + 1]:
                return vg[k] + (vg[k + 1] - vg[k]) * math.log(i / diode[k]) / math.log(
                    diode[k + 1] / diode[k])
        raise ValueError(f"current {i:.3g} A outside the swept Vg range")

    def err(i: float) -> float:  # > 0 when the k units would carry more than I
        g = vg_of(i)
        k = max(j for j in range(len(vg)) if vg[j] <= g)
        f = (g - vg[k]) / (vg[k + 1] - vg[k])
        col = [math.exp((1 - f) * math.log(ids[k][j]) + f * math.log(ids[k + 1][j]))
               for j in range(len(vs))]
        return b.k_ratio * _lerp_log(vs, col, i * r) - i

    lo, hi = diode[1], min(diode[-2], vs[-1] / r)
    for _ in range(60):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if err(mid) > 0 else (lo, mid)
    return math.sqrt(lo * hi), r


@dataclass(frozen=True)
class HandTrip:
    iref27_a: float
    vbe27_v: float
    slope_mv_k: float
    vref27_v: float
    vref_slope_mv_k: float
    hys27_mv: float
    t_trip_c: float
    hys_k: float


def trip(h: HotFlag, corner: str = "tt") -> HandTrip:
    tab = nfet_table(h, (T0_C, T_HOT_C), corner)
    scale = h.ref_units * h.r_units
    (i27, r27), (ih, rh) = iref_a(h, tab[T0_C], T0_C), iref_a(h, tab[T_HOT_C], T_HOT_C)
    vr27, vrh = scale * i27 * r27, scale * ih * rh
    vr_slope = (vrh - vr27) / (T_HOT_C - T0_C)
    v27 = vbe_v(h, i27 * h.bias_units, corner=corner)
    t0 = T0_C + 273.15
    slope = (v27 - VG0_V - 3 * K_Q * t0) / t0  # V/K, m = 1
    hys27 = hysteresis_mv(h.comp)
    # Solve vref(T) - VBE(T) = Vhys(T)/2 with Vhys proportional to absolute temperature.
    t = t0
    for _ in range(20):
        hys_t = hys27 * t / t0 * 1e-3
        t = t0 + (hys_t / 2 + v27 - vr27) / (vr_slope - slope)
    hys_k = hys27 * t / t0 / ((vr_slope - slope) * 1e3)
    return HandTrip(i27, v27, slope * 1e3, vr27, vr_slope * 1e3, hys27, t - 273.15, hys_k)

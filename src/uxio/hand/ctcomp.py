"""Hand analysis of the continuous-time comparator, from its dataclass and kit model values.

Reference (beta multiplier): MNA carries I at Vgs_a; MNB (k units) carries the same I at
Vgs_a - n*I*R (its source is I*R above its body; n = 1/(UT gm/Id) counts the body effect).
Solved on the unit nfet's Id(Vgs) curve from an ngspice operating-point sweep (OP), R from the
kit's res_xhigh_po formula (TEXT). In weak inversion this is I = UT ln(k) / R. The simulated
current lies between this and the estimate without body effect (moderate inversion).

Hysteresis: with out low the inn-side load is a diode (du units) in parallel with the
cross-coupled device (cu units) mirroring the inp-side diode. The loop flips when the input
pair's current ratio reaches alpha = cu/du; a pfet pair of transconductance efficiency gm/Id
needs dV = ln(alpha) / (gm/Id) for that, each way, so the width is
    Vhys = 2 ln(alpha) / (gm/Id)_in         (= 2 n UT ln(alpha) in weak inversion).
gm/Id is read at Id = I_tail / 2 (OP).

Current: two reference branches, the tail, the second stage (one tail current while the
output is high, ~0 while low) and the startup pull-up (three hvt pfets in series, taken as
one third of one device's current).

Offset: input pair Vth mismatch plus the load's, referred to the input by gm_n/gm_p (TEXT
sigma, OP gm); the load of one side counts its diode and cross-coupled units together.
"""
from __future__ import annotations

import math

from uxio.circuit.ctcomp import CtComparator
from uxio.kit.devices import nfet, pfet
from uxio.kit.models import op_points, vth_mismatch_sigma_v, xhigh_po_ohm

K_Q = 8.617e-5  # Boltzmann over charge, V/K
VGS_GRID_V = tuple(round(0.20 + 0.02 * k, 3) for k in range(51))  # 0.20 .. 1.20 V


def _curves(c: CtComparator, corner: str, temp_c: float):
    """Id(Vgs) curves (|Vgs|, Id, gm/Id) of the reference nfet (diode), the input pfet (|Vds|
    0.8 V) and the load nfet (diode), and the startup pull-up's current: one ngspice run."""
    b = c.bias
    devs = ((nfet(b.wn_um, b.ln_um), None), (pfet(c.w_in_um, c.l_in_um), 0.8),
            (nfet(c.w_load_um, c.l_load_um), None))
    req = tuple((d, v, vds if vds is not None else v) for d, vds in devs for v in VGS_GRID_V)
    st = (pfet(b.st_w_um, b.st_l_um, vt="hvt"), 1.8, 0.6)
    ops = op_points(req + (st,), corner, temp_c)
    n = len(VGS_GRID_V)
    curves = [[(v, o.id_a, o.gm_over_id) for v, o in zip(VGS_GRID_V, ops[k * n:(k + 1) * n])]
              for k in range(len(devs))]
    return curves[0], curves[1], curves[2], ops[-1].id_a


def _vgs_at(curve, i_a: float) -> float:
    """Vgs giving Id = i_a, interpolated on log(Id)."""
    for (v0, i0, _), (v1, i1, _) in zip(curve, curve[1:]):
        if i0 <= i_a <= i1:
            return v0 + (v1 - v0) * math.log(i_a / i0) / math.log(i1 / i0)
    raise ValueError(f"current {i_a:.3g} A outside the swept Vgs range")


def _at(curve, i_a: float, col: int) -> float:
    v = _vgs_at(curve, i_a)
    k = min(range(len(curve)), key=lambda j: abs(curve[j][0] - v))
    return curve[k][col]


def iref_a(c: CtComparator, corner: str = "tt", temp_c: float = 27.0) -> float:
    b = c.bias
    curve = _curves(c, corner, temp_c)[0]
    r = xhigh_po_ohm(b.r_w_um, b.r_l_um)
    ut = K_Q * (temp_c + 273.15)

    def err(i: float) -> float:  # > 0 when MNB (k units at Vgs_a - n I R) would carry more than I
        # MNB's source sits I*R above its body: the body effect makes that worth n*I*R of Vgs.
        n = 1 / (ut * _at(curve, i, 2))
        vb = _vgs_at(curve, i) - n * i * r
        return b.k_ratio * curve[0][1] * math.exp(_log_interp(curve, vb)) - i

    lo, hi = curve[0][1] * 1.01, curve[-1][1] * 0.99
    for _ in range(80):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if err(mid) > 0 else (lo, mid)
    return math.sqrt(lo * hi)


def _log_interp(curve, v: float) -> float:
    """log(Id(v)/Id(grid start)), linear in log between grid points, clamped at the ends."""
    v = min(max(v, curve[0][0]), curve[-1][0])
    for (v0, i0, _), (v1, i1, _) in zip(curve, curve[1:]):
        if v0 <= v <= v1:
            return math.log(i0 / curve[0][1]) + (v - v0) / (v1 - v0) * math.log(i1 / i0)
    return math.log(curve[-1][1] / curve[0][1])


def input_gm_over_id(c: CtComparator, corner: str = "tt", temp_c: float = 27.0) -> float:
    i_half = c.tail_units * iref_a(c, corner, temp_c) / 2
    return _at(_curves(c, corner, temp_c)[1], i_half, 2)


def hysteresis_mv(c: CtComparator, corner: str = "tt", temp_c: float = 27.0) -> float:
    return 1e3 * 2 * math.log(c.alpha) / input_gm_over_id(c, corner, temp_c)


def startup_a(c: CtComparator, corner: str = "tt", temp_c: float = 27.0) -> float:
    return _curves(c, corner, temp_c)[3] / 3


def current_ua(c: CtComparator, corner: str = "tt", temp_c: float = 27.0) -> float:
    """Supply current with the output high (the larger state), bias included."""
    i = iref_a(c, corner, temp_c)
    return 1e6 * (2 * i + 2 * c.tail_units * i + startup_a(c, corner, temp_c))


def offset_sigma_mv(c: CtComparator, corner: str = "tt", temp_c: float = 27.0) -> float:
    i_half = c.tail_units * iref_a(c, corner, temp_c) / 2
    _, pin, load, _ = _curves(c, corner, temp_c)
    gmid_p = _at(pin, i_half, 2)
    unit_n = nfet(c.w_load_um, c.l_load_um)
    n_units = c.diode_units + c.cross_units
    gmid_n = _at(load, i_half / c.diode_units, 2)
    s_in = vth_mismatch_sigma_v(pfet(c.w_in_um, c.l_in_um))
    s_ld = vth_mismatch_sigma_v(unit_n) / math.sqrt(n_units) * gmid_n / gmid_p
    return 1e3 * math.sqrt(2) * math.hypot(s_in, s_ld)

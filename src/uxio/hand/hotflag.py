"""Hand analysis of the hot flag, from its dataclass and kit values.

VBE at 27 C: an ngspice operating point of the kit's PNP (OP) at the emitter current the hand
reference analysis gives (uxio.hand.ctcomp.iref_a x bias_units, shared by pnp_count emitters).
Slope: dVBE/dT = (VBE - VG0 - (4 - m) UT) / T with VG0 = 1.17 V (silicon, extrapolated to 0 K)
and m = 1 for a PTAT-like bias (the beta multiplier's current rises with T) - about -2 mV/K.
The flag rises when VBE < Vtap - Vhys/2, Vtap = vtap_hot_frac x VDD, Vhys the comparator's
hysteresis scaled with absolute temperature (it is 2 n UT ln(alpha) in weak inversion); the
flag's hysteresis in kelvin is Vhys over the slope.
"""
from __future__ import annotations

from dataclasses import dataclass

from uxio.circuit.hotflag import HotFlag
from uxio.hand.ctcomp import hysteresis_mv, iref_a
from uxio.sim.ngspice import model_lib_line, run_deck

VG0_V = 1.17
K_Q = 8.617e-5  # Boltzmann over charge, V/K
T0_C = 27.0


def vbe_v(h: HotFlag, ie_a: float, temp_c: float = T0_C, corner: str = "tt") -> float:
    pnp = h.pnp
    deck = "\n".join([
        "* uxio hand: pnp VBE", model_lib_line(corner), f".temp {temp_c}",
        f"Ie 0 e {ie_a:.6g}",
        *[f"Xq{k} 0 0 e {pnp.model} m={pnp.mult}" for k in range(h.pnp_count)],
        ".control", "op", 'echo "@@ vbe $&v(e)"', ".endc", ".end"]) + "\n"
    return run_deck(deck, "hand pnp vbe", 1)[0]["vbe"]


@dataclass(frozen=True)
class HandTrip:
    vbe27_v: float
    slope_mv_k: float
    vtap_v: float
    hys27_mv: float
    t_trip_c: float
    hys_k: float


def trip(h: HotFlag, vdd_v: float = 1.8) -> HandTrip:
    ie = iref_a(h.comp) * h.bias_units
    v27 = vbe_v(h, ie)
    t0 = T0_C + 273.15
    slope = (v27 - VG0_V - 3 * K_Q * t0) / t0  # V/K, m = 1
    vtap = h.ladder.vtap_hot_frac * vdd_v
    hys27 = hysteresis_mv(h.comp)
    # Solve VBE(T) = Vtap - Vhys(T)/2 with Vhys proportional to absolute temperature.
    t = t0
    for _ in range(20):
        hys_t = hys27 * t / t0 * 1e-3
        t = t0 + (vtap - hys_t / 2 - v27) / slope
    hys_t_mv = hys27 * t / t0
    return HandTrip(v27, slope * 1e3, vtap, hys27, t - 273.15, hys_t_mv / abs(slope * 1e3))

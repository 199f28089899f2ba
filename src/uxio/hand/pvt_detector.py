"""What the PVT detector must output, and the hand estimate of what it will see.

EXPECTED CODE (written before any code map was measured; not fitted to the circuit)
----------------------------------------------------------------------------------
The code exists to pick compensation legs so that the output slew rate stays near its typical
value. The pull-up (P code) and pull-down (N code) are judged separately:

* Drive of a PVT point: r = Idsat(point) / Idsat(tt, 1.8 V, 27 C) of the output stage's device
  kind (pfet_01v8 for the P code, nfet_01v8 for the N code; W = 10 um, L = 0.15 um,
  |Vgs| = |Vds| = VDD of the point), measured in the same deck as the detector by reference
  devices that are not part of it.
* The output stage has leg a (always on) and legs b and c of equal weight (LEG_WEIGHTS). The
  slew rate goes as r x (legs on). Typical drive uses a + b (2 legs).
* The right number of legs n in {1, 2, 3} makes r n / 2 closest to 1 in ratio (log distance).
  That puts the boundaries at r = sqrt(2/3) (3 legs below) and r = sqrt(2) (1 leg above).
* The code is thermometer, a 1 asking for a leg (the reference paper's Table 2 reading:
  FF -> 00, TT -> PS = 0, PF = 1, SS -> 11): n = 3 -> (S, F) = (1, 1); n = 2 -> (0, 1);
  n = 1 -> (0, 0).
* Within 5% of a boundary (DEAD_BAND) both neighbouring codes are correct: there the two leg
  counts miss the typical slew by nearly the same ratio, and either is a right answer.
* A PVT point is correct when both its P code and its N code are correct.

HAND ESTIMATE OF Vc1, Vc2
-------------------------
Vc1 = I_p t / C1, Vc2 = VDD - I_n t / C2, with t the half clock, I the charger's current at
mid-swing (ngspice OP), C the MiM capacitor (kit formula) plus two comparator inputs.

CONTINUOUS OPERATION (reset_tau)
--------------------------------
In a free-running clock each charge starts from where the reset left the capacitor. The
reset window is the high half period less the delay chain (about 4 ns); one reset device of
R_on C well under 1 ns (reset_tau: 0.18 ns for C1, 0.53 ns for C2 at ss 1.62 V -40 C, over 7
time constants in the window) leaves a residual far below a mV, so every cycle sees the same
Vc. The first design's two series resets (R_on C of several ns) left 0.08 V on C1 and
0.4-0.8 V on C2, drifting over cycles.

REFERENCES AND MARGIN
---------------------
The references are fractions of VDD while Vc follows the drive ratio r, so the comparator
decides on r / (VDD scale), not r: a +-10% supply moves the decision by +-10% in r against a
dead band of +-5%. The thresholds therefore cannot all sit on the r boundaries; the tap
fractions are put in the middle of the gap, over the 45 points, between the points that
require a bit at 1 and those that require it at 0 (char/pvt_detector.design_refs). For the
S bits that gap is only about 1.6-1.9% of VDD, so the margin is about 15 mV at best; a
reference independent of VDD (a bandgap, which the project does not have) would give about
three times that.

MISMATCH (mismatch_sigma_mv)
----------------------------
Vc - Vref moves by the charger's current mismatch (the largest term: the W = 7 um,
L = 0.15 um charger is kept in the output device's model bin, so it cannot be made larger
without more current and more capacitor), the ladder tap's resistor mismatch (wide
res_xhigh_po segments), the comparator's offset and the MiM plates' (negligible).
"""
from __future__ import annotations

import math

from uxio.circuit.pvt_detector import PvtDetector
from uxio.kit.models import mim_f, op_points

LEG_WEIGHTS = (1.0, 1.0, 1.0)  # legs a, b, c
TYPICAL_LEGS = 2
DEAD_BAND = 0.05
REF_W_UM, REF_L_UM = 10.0, 0.15


def legs_needed(r: float) -> list[int]:
    """Leg counts that are right for drive ratio r (two near a boundary)."""
    target = sum(LEG_WEIGHTS[:TYPICAL_LEGS])
    counts = range(1, len(LEG_WEIGHTS) + 1)
    err = {n: abs(math.log(r * sum(LEG_WEIGHTS[:n]) / target)) for n in counts}
    best = min(err, key=err.get)
    ok = [best]
    for n in counts:
        # near a boundary the two errors differ by less than twice the dead band
        if n != best and abs(err[n] - err[best]) < 2 * math.log(1 + DEAD_BAND):
            ok.append(n)
    return sorted(ok)


def code_for_legs(n: int) -> tuple[int, int]:
    """(S, F) bits for n legs on."""
    return {3: (1, 1), 2: (0, 1), 1: (0, 0)}[n]


def expected_codes(r: float) -> list[tuple[int, int]]:
    return [code_for_legs(n) for n in legs_needed(r)]


def is_correct(r_p: float, r_n: float, ps: int, pf: int, ns: int, nf: int) -> bool:
    return (ps, pf) in expected_codes(r_p) and (ns, nf) in expected_codes(r_n)


def vc_estimate(det: PvtDetector, period_s: float, vdd_v: float = 1.8, corner: str = "tt",
                temp_c: float = 27.0) -> dict[str, float]:
    """Hand Vc1 and Vc2 at the end of the charging half period (V).

    I is the charger's current at |Vgs| = VDD and |Vds| = 0.75 VDD (mid-swing of the intended
    VDD/2 swing); C is the MiM (kit formula) plus two comparator inputs,
    which are off while the clock is low (tail off), so their cgg at Vgs = 0 (OP)."""
    p, n = det.p, det.n
    inp = p.comp.input_device("p")
    t = period_s / 2
    # one OP run: chargers at mid-swing for a swing of VDD/2 (the design's intent), inputs off
    i_p, i_n, cin = op_points(((p.charger, vdd_v, 0.75 * vdd_v), (n.charger, vdd_v, 0.75 * vdd_v),
                               (inp, 0.0, vdd_v / 2)), corner, temp_c)
    c1 = p.cap.mult * mim_f(p.cap.w_um, p.cap.l_um) + 2 * cin.cgg_f
    c2 = n.cap.mult * mim_f(n.cap.w_um, n.cap.l_um) + 2 * cin.cgg_f
    swing_p = min(i_p.id_a * t / c1, vdd_v)
    swing_n = min(i_n.id_a * t / c2, vdd_v)
    return {"vc1": swing_p, "vc2": vdd_v - swing_n, "i_p_ua": i_p.id_a * 1e6,
            "i_n_ua": i_n.id_a * 1e6, "c1_ff": c1 * 1e15, "c2_ff": c2 * 1e15}


def reference_currents(vdd_v: float = 1.8, corner: str = "tt") -> tuple[float, float]:
    """Saturation currents (A) of the reference pfet and nfet at 27 C, |Vgs| = |Vds| = VDD:
    at tt the normalization of r when the map does not hold that point itself."""
    from uxio.kit.devices import nfet, pfet
    ip, in_ = op_points(((pfet(REF_W_UM, REF_L_UM), vdd_v, vdd_v),
                         (nfet(REF_W_UM, REF_L_UM), vdd_v, vdd_v)), corner, 27.0)
    return ip.id_a, in_.id_a


# The reset window is the high half period less the delay chain (four L = 0.5 um inverters,
# under 1 ns at the slow corner): taken as 1 ns here.
DELAY_CHAIN_S = 1e-9


def reset_tau(det: PvtDetector, vdd_v: float = 1.8, corner: str = "tt",
              temp_c: float = 27.0, period_s: float = 10e-9) -> dict[str, float]:
    """Reset time constants R_on C of the two capacitors (ns) and the reset window (ns).
    R_on from the kit at |Vgs| = VDD, |Vds| = 50 mV; C the MiM plates alone. The capacitor
    starts the next charge from its reset level within exp(-window/tau) of the swing."""
    rp, rn = op_points(((det.p.reset, vdd_v, 0.05), (det.n.reset, vdd_v, 0.05)), corner, temp_c)
    c1 = det.p.cap.mult * mim_f(det.p.cap.w_um, det.p.cap.l_um)
    c2 = det.n.cap.mult * mim_f(det.n.cap.w_um, det.n.cap.l_um)
    return {"tau_p_ns": 1e9 * 0.05 / rp.id_a * c1, "tau_n_ns": 1e9 * 0.05 / rn.id_a * c2,
            "window_ns": 1e9 * (period_s / 2 - DELAY_CHAIN_S)}


def mismatch_sigma_mv(det: PvtDetector, bit: str = "ps", vdd_v: float = 1.8,
                      corner: str = "tt", temp_c: float = 27.0,
                      period_s: float = 10e-9) -> dict[str, float]:
    """1-sigma of Vc - Vref (mV) for one bit from the kit's mismatch terms (Pelgrom):
    charger (Vth sigma x gm/Id, times Vc's swing), MiM plates (sw_mm_cmim / sqrt(area) over
    all plates), ladder tap (body sw_mm_res_xhigh_po / sqrt(W L) per segment: the tap moves
    by (1 - f) of the relative change of the part below against the part above) and the
    comparator's input offset (hand/strongarm). Independent, so they add in power."""
    from uxio.circuit.ladder import xhigh_po_weff_um
    from uxio.hand.strongarm import offset_sigma_mv
    from uxio.kit.models import global_value, vth_mismatch_sigma_v

    side = det.p if bit[0] == "p" else det.n
    tap = {"ps": "vref2", "pf": "vref1", "ns": "vref3", "nf": "vref4"}[bit]
    vc = vc_estimate(det, period_s, vdd_v, corner, temp_c)
    swing = vc["vc1"] if bit[0] == "p" else vdd_v - vc["vc2"]
    op = op_points(((side.charger, vdd_v, 0.75 * vdd_v),), corner, temp_c)[0]
    charger = 1e3 * swing * op.gm_over_id * vth_mismatch_sigma_v(side.charger)
    cap = side.cap
    mim = 1e3 * swing * global_value("sw_mm_cmim") / math.sqrt(cap.w_um * cap.l_um * cap.mult)
    k_r = global_value("sw_mm_sky130_fd_pr__res_xhigh_po")
    lad = det.ladder
    f = lad.fracs()[tap]
    below = above = 0.0  # variance of each part's resistance, relative to the total
    for top, bot, res in lad.segments():
        seg = (lad.chain_frac(top) - lad.chain_frac(bot))
        var = (seg * k_r) ** 2 / (xhigh_po_weff_um(res.w_um) * res.l_um)
        if lad.chain_frac(top) <= f + 1e-9:
            below += var
        else:
            above += var
    ladder = 1e3 * f * vdd_v * (1 - f) * math.sqrt(below / f ** 2 + above / (1 - f) ** 2)
    comp = offset_sigma_mv(side.comp)
    total = math.sqrt(charger ** 2 + mim ** 2 + ladder ** 2 + comp ** 2)
    return {"charger": charger, "mim": mim, "ladder": ladder, "comparator": comp,
            "total": total}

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

"""Hand analysis of the 2xVDD output buffer from the kit's model values (milestone 1).

The output stage per the reference (Wang 2023, section 3.1): pull-up VDDIO - MP1a|MP1b|MP1c - MP2 -
pad, pull-down pad - MN2 - MN1a|MN1b|MN1c - 0. MP2 (gate VD) and MN2 (gate VDD_int) are always on;
legs b and c are switched in by the PVT code. Drive current per micron against pad voltage comes
from benches/hand_kit.cir (uxio.hand.kitdata); everything here is arithmetic on those reads.

Edge time of a capacitive load driven by a current I(V): t = C * integral dV / I(V). The 20-80%
slew rate is 0.6 * VDDIO / t(20%..80%) and scales linearly with width.
"""
from __future__ import annotations

import bisect
import math
from dataclasses import dataclass
from typing import Sequence

from uxio.configs import Config
from uxio.hand import kitdata
from uxio.hand.kitdata import HOT, KitPoint
from uxio.kit.devices import require

JUNCTION_RATING_V = 5.5    # the kit names its S/D junction diodes *_05v5: 5.5 V operating rating
SR_MARGIN = 1.25           # design margin inside the 0.4..2.0 V/ns window at each end
MODES = ("3.6", "1.8")
# Legs switched in by the P- and N-type truth tables (Tables 2 and 3): PS,PF = 00 fast, 01, 11 slow.
CODES = {"00": 0, "01": 1, "11": 2}


def integrate_inv(v: Sequence[float], i: Sequence[float], v0: float, v1: float) -> float:
    """integral of dV / I(V) from v0 to v1 (v0 < v1) on the sweep grid, linear in between."""
    require(v0 < v1, "integrate_inv", "v0", v0, "must be below v1")
    n = 200
    total = 0.0
    for k in range(n):
        a = v0 + (v1 - v0) * (k + 0.5) / n
        ia = _interp(v, i, a)
        require(ia > 0, "integrate_inv", "I", ia, f"drive current must be positive at {a:.3f} V")
        total += (v1 - v0) / n / ia
    return total


def _interp(xs: Sequence[float], ys: Sequence[float], x: float) -> float:
    k = min(max(bisect.bisect_left(xs, x), 1), len(xs) - 1)
    f = (x - xs[k - 1]) / (xs[k] - xs[k - 1])
    return ys[k - 1] + f * (ys[k] - ys[k - 1])


def _mix(p: KitPoint, names: tuple[str, str], w: tuple[float, float]) -> tuple[list, list]:
    """Drive current of w[0] um of stack type names[0] in parallel with w[1] um of names[1]."""
    va, ia = p.sweeps[names[0]]
    _, ib = p.sweeps[names[1]]
    return list(va), [w[0] * x + w[1] * y for x, y in zip(ia, ib)]


def _stack(mode: str, edge: str) -> tuple[str, str]:
    if edge == "fall":
        return ("pd", "pd")  # legs b, c of the pull-down are the same flavour as MN1a
    return ("pu36_a", "pu36_leg") if mode == "3.6" else ("pu18_a", "pu18_leg")


def vddio(p: KitPoint, mode: str) -> float:
    return p.vio36_v if mode == "3.6" else p.vio18_v


def edge_time_s(p: KitPoint, mode: str, edge: str, w_a: float, w_leg: float, c_f: float,
                lo: float, hi: float) -> float:
    """Time for the pad to cross from fraction lo to hi of its swing (rising) or back (falling)."""
    v, i = _mix(p, _stack(mode, edge), (w_a, w_leg))
    vio = vddio(p, mode)
    a, b = (lo, hi) if edge == "rise" else (1 - hi, 1 - lo)
    return c_f * integrate_inv(v, i, a * vio, b * vio)


def slew_v_per_ns(p: KitPoint, mode: str, edge: str, w_a: float, w_leg: float, c_f: float) -> float:
    return 0.6 * vddio(p, mode) / edge_time_s(p, mode, edge, w_a, w_leg, c_f, 0.2, 0.8) * 1e-9


@dataclass(frozen=True)
class Sizing:
    """Total widths (um) of one side: leg a and each of legs b, c; MP2/MN2 carry a+b+c."""

    side: str
    w_a_um: float
    w_leg_um: float  # each of b and c

    @property
    def w_total_um(self) -> float:
        return self.w_a_um + 2 * self.w_leg_um


def size_side(pts: dict[str, KitPoint], edge: str, c_f: float) -> Sizing:
    """Leg a alone (code 00) holds the fastest point, whichever it is, at 2.0/margin V/ns. Legs
    b + c (code 11) lift the slowest point to the window's centre sqrt(0.4 * 2.0) V/ns, or to
    what tt gives with leg a alone if that is lower, and never below 0.4*margin. Both VDDIO modes
    share the widths, so the worst mode sets each. The fastest and slowest points are searched
    over every point read: in 3.6 V mode a high VD slows the pull-up, so ff is not always the
    fastest and ss not always the slowest."""
    hi, lo, centre = 2.0 / SR_MARGIN, 0.4 * SR_MARGIN, math.sqrt(0.4 * 2.0)
    w_a = min(hi / slew_v_per_ns(p, m, edge, 1.0, 0.0, c_f) for p in pts.values() for m in MODES)
    need = 0.0
    for m in MODES:
        goal = max(lo, min(centre, slew_v_per_ns(pts["tt"], m, edge, w_a, 0.0, c_f)))
        for p in pts.values():
            sr_a = slew_v_per_ns(p, m, edge, w_a, 0.0, c_f)
            sr_leg = slew_v_per_ns(p, m, edge, 0.0, 1.0, c_f)
            need = max(need, (goal - sr_a) / sr_leg)
    return Sizing("pull-up" if edge == "rise" else "pull-down", round(w_a, 1),
                  round(max(need, 0.0) / 2, 1))


def classify(pts: dict[str, KitPoint], name: str) -> tuple[str, str]:
    """Name a point by what its devices do (TOOLCHAIN.md: labels lie): P and N drive vs tt."""
    out = []
    for sweep in ("pu36_a", "pd"):
        r = max(pts[name].sweeps[sweep][1]) / max(pts["tt"].sweeps[sweep][1])
        out.append("fast" if r > 1.05 else "slow" if r < 0.95 else "typ")
    return out[0], out[1]


@dataclass(frozen=True)
class SlewStudy:
    pull_up: Sizing
    pull_down: Sizing
    table: tuple[dict, ...]     # per point, mode, edge: SR at codes 00/01/11 (legs 0, 1, 2)
    peak_ma: dict               # fastest point, all legs on and legs off, per side
    ok: bool


def slew_study(cfg: Config, pts: dict[str, KitPoint]) -> SlewStudy:
    c = cfg.load_f
    sz = {"rise": size_side(pts, "rise", c), "fall": size_side(pts, "fall", c)}
    table = []
    for n, p in pts.items():
        for m in MODES:
            for e, s in sz.items():
                srs = [slew_v_per_ns(p, m, e, s.w_a_um, k * s.w_leg_um, c) for k in (0, 1, 2)]
                table.append({"point": n, "pvt": p.pvt.label, "mode": m, "edge": e,
                              "sr_legs0": srs[0], "sr_legs1": srs[1], "sr_legs2": srs[2]})
    peak = {}
    for e, s in sz.items():
        for legs in (0, 2):
            peak[f"{e}_legs{legs}"] = 1e3 * max(
                max(_mix(pts[n], _stack(m, e), (s.w_a_um, legs * s.w_leg_um))[1])
                for n in pts for m in MODES)
    # Feasible when legs off never exceed 2.0 and legs on never fall below 0.4 at any point.
    ok = all(r["sr_legs0"] <= 2.0 and r["sr_legs2"] >= 0.4 for r in table)
    return SlewStudy(sz["rise"], sz["fall"], tuple(table), peak, ok)


def acceptable_codes(study: SlewStudy) -> dict[str, list[str]]:
    """Per point and side, the codes that keep both modes' slew inside 0.4..2.0 V/ns."""
    out: dict[str, list[str]] = {}
    for r in study.table:
        key = f"{r['point']}/{r['edge']}"
        ok = {c for c, k in CODES.items() if 0.4 <= r[f"sr_legs{k}"] <= 2.0}
        out[key] = sorted(set(out.get(key, ok)) & ok)
    return out


def data_rate_study(cfg: Config, pts: dict[str, KitPoint], study: SlewStudy) -> dict:
    """'100 MHz' as a bit rate: a unit interval of 10 ns, alternating data toggles at 50 MHz.
    A bit must settle (0 -> 90%) inside its unit interval at every point with the legs on."""
    ui = 1.0 / cfg.data_rate_hz
    worst = 0.0
    for n in pts:
        for m in MODES:
            for e, s in (("rise", study.pull_up), ("fall", study.pull_down)):
                t = edge_time_s(pts[n], m, e, s.w_a_um, 2 * s.w_leg_um, cfg.load_f, 0.0001, 0.9)
                worst = max(worst, t)
    # A 20-80% edge at the slowest allowed rate, as a linear ramp from 0 to 90% of 3.6 V.
    t_min_rate = 0.9 * 3.6 / 0.4e9
    return {"ui_s": ui, "toggle_hz": cfg.data_rate_hz / 2, "t_settle_worst_s": worst,
            "t_settle_at_0p4_v_per_ns_s": t_min_rate,
            "fits_as_bit_rate": worst < ui and t_min_rate < ui,
            "fits_as_toggle_rate": t_min_rate < ui / 2}


def duty_study(cfg: Config, pts: dict[str, KitPoint], study: SlewStudy) -> dict:
    """Duty error at the pad from unequal 0->50% times of rise and fall (equal gate timing), with
    the legs the P and N detectors pick from what each point's devices do."""
    period = 2.0 / cfg.data_rate_hz
    legs = {"fast": 0, "typ": 1, "slow": 2}
    worst = {"duty_pct": 50.0}
    for n in pts:
        p_cls, n_cls = classify(pts, n)
        for m in MODES:
            tr = edge_time_s(pts[n], m, "rise", study.pull_up.w_a_um,
                             legs[p_cls] * study.pull_up.w_leg_um, cfg.load_f, 0.0001, 0.5)
            tf = edge_time_s(pts[n], m, "fall", study.pull_down.w_a_um,
                             legs[n_cls] * study.pull_down.w_leg_um, cfg.load_f, 0.0001, 0.5)
            duty = 50.0 + 100.0 * (tf - tr) / period
            if abs(duty - 50) >= abs(worst["duty_pct"] - 50):
                worst = {"duty_pct": duty, "point": n, "mode": m, "t50_rise_s": tr,
                         "t50_fall_s": tf, "p": p_cls, "n": n_cls}
    return worst


# --- overstress: every terminal pair of the 3.6 V-mode stage in its static states -------------
STATES = {  # gate of MP1a (io = VDDIO, vd = VD) and of MN1a (vdd, 0); pad
    "h": ("vd", 0.0), "l": ("io", "vdd"), "r0": ("io", 0.0), "r1": ("io", 0.0)}


def terminal_pairs(p: KitPoint, mid_bias: bool) -> list[dict]:
    """Every pair of MP1a, MP2, MN2, MN1a (legs b, c share MP1a/MN1a's nodes) in each state.
    Left alone, the off stack's mid node settles at VD + |Vtp| (pad low) or VD - Vtn (pad high),
    so the pad-side device carries VD + Vt. mid_bias adds the bias devices the stage needs:
    MPB (pfet, mid_p -> VD, gate = pad, own n-well tied to mid_p) holds mid_p at VD while the pad
    is low, MNB (nfet in an isolated p-well tied to mid_n, deep n-well at VD; mid_n <- VD, gate
    = pad) holds mid_n at VD while the pad is high. Both are off in the opposite pad state, so
    neither conducts pad to VD in receive."""
    vd, io = p.vdd_v, p.vio36_v
    out = []
    for st, (gp, gn) in STATES.items():
        nv = p.nodes_v
        pad = {"h": nv["h_pad"], "l": nv["l_pad"], "r0": 0.0, "r1": kitdata.VLEAK_V}[st]
        mp, mn = nv[f"{st}_mp"], nv[f"{st}_mn"]
        pad_high = pad > io / 2
        if mid_bias:
            mp, mn = (mp, vd) if pad_high else (vd, mn)
        g_p = vd if gp == "vd" else io
        g_n = vd if gn == "vdd" else 0.0
        nw = max(io, pad)  # floating n-well follows the higher of VDDIO and the pad
        dev = {"MP1a": dict(d=mp, g=g_p, s=io, b=io), "MP2": dict(d=pad, g=vd, s=mp, b=nw),
               "MN2": dict(d=pad, g=vd, s=mn, b=0.0), "MN1a": dict(d=mn, g=g_n, s=0.0, b=0.0)}
        if mid_bias:
            dev["MPB"] = dict(d=vd, g=pad, s=mp, b=mp)
            dev["MNB"] = dict(d=vd, g=pad, s=mn, b=mn)
        for name, t in dev.items():
            for pair in ("gs", "gd", "gb", "ds"):
                out.append({"state": st, "device": name, "pair": pair.upper(), "class": "oxide",
                            "v": abs(t[pair[0]] - t[pair[1]])})
            for pair in ("db", "sb"):
                out.append({"state": st, "device": name, "pair": pair.upper(),
                            "class": "junction", "v": abs(t[pair[0]] - t[pair[1]])})
        out.append({"state": st, "device": "n-well", "pair": "NW-PSUB", "class": "well",
                    "v": nw})
        if mid_bias:
            out.append({"state": st, "device": "MNB deep n-well", "pair": "DNW-PW",
                        "class": "well", "v": abs(vd - mn)})
    return out


def overstress_study(pts: dict[str, KitPoint]) -> dict:
    res = {}
    for bias in (False, True):
        worst = {"oxide": {"v": 0.0}, "junction": {"v": 0.0}, "well": {"v": 0.0}}
        for n, p in pts.items():
            for r in terminal_pairs(p, bias):
                if r["v"] > worst[r["class"]]["v"]:
                    worst[r["class"]] = {**r, "point": n, "pvt": p.pvt.label}
        res["with_mid_bias" if bias else "natural"] = worst
    # Switching: with MP1a (MN1a) on, the stack conducts and its mid node follows the supply
    # side, so the pad-side device carries nearly the whole pad-to-rail voltage while the pad
    # is still at the far rail. Quasi-static from the drive sweeps (3.6 V mode).
    tr = {"v": 0.0}
    for n, p in pts.items():
        for sweep, dev in (("pu36_a", "MP2"), ("pd", "MN2")):
            v, m = p.sweeps[sweep][0], p.mids[sweep]
            for pad, mid in zip(v, m):
                if abs(mid - pad) > tr["v"]:
                    tr = {"v": abs(mid - pad), "device": dev, "pair": "DS", "pad_v": pad,
                          "mid_v": mid, "point": n, "pvt": p.pvt.label}
    res["switching_ds"] = tr
    res["three_stack"] = three_stack_study(pts)
    bv = kitdata.junction_breakdown_v()
    res["bv_v"] = {k: bv[k] for k in ("diode_pw2nd_05v5", "diode_pd2nw_05v5",
                                      "model__parasitic__diode_pd2nw")}
    return res


# --- overstress of the milestone-2 stage: three stacked devices with pad-tracking gates --------
VDG_FRAC = 0.58      # MP2's gate rail vdg = 0.58 VDDIO (uxio.circuit.vddio_detector)
PEAK_OD_V = 0.3      # follower overdrive at the peak edge current (the overstress bench sizes it)
LVT_DV = 0.15        # low-threshold followers' |Vt| below the standard device's (kit, L min)


def three_stack_pairs(p: KitPoint, vddi: float, vio: float = kitdata.VIO36_V) -> list[dict]:
    """Static pairs of the three-stack (uxio.circuit.output_stage) with the detector's rails
    from this point's thresholds: VD = vdp = vdn = VDDIO/2, vdg = 0.58 VDDIO, vbh = VD + Vgs of
    reference diodes at the followers' peak density (Vtn + od), vbl = an lvt nfet's Vt; the
    off stack's nodes sit a threshold inside their gates, m1p is restored to VD. Plus the two
    switching windows at the peak current: the sources of the lvt followers MN3 and MP3 at
    vbh - (Vtn_lvt + od) and vbl + |Vtp_lvt| + od, against [pad - 1.98, other mid + 1.98]."""
    vtn, vtp = p.vth_v["nfet_01v8"], p.vth_v["pfet_01v8"]
    vtn_l, vtp_l = vtn - LVT_DV, vtp - LVT_DV
    vd, vdg = vio / 2, VDG_FRAC * vio
    vbh, vbl = vd + vtn + PEAK_OD_V, vtn_l
    out = []

    def add(state, name, d, g, s, b):
        t = dict(d=d, g=g, s=s, b=b)
        for pair in ("gs", "gd", "gb", "ds"):
            out.append({"state": state, "device": name, "pair": pair.upper(),
                        "v": abs(t[pair[0]] - t[pair[1]])})

    # pad high: pull-up on (receive-high is the same with MP1a's gate at VDDIO)
    m2n, m1n = vbh - vtn_l, vddi - vtn_l
    add("high", "MP1a", vio, vd, vio, vio)
    add("high", "MP2", vio, vdg, vio, vio)
    add("high", "MP3", vio, vd, vio, vio)
    add("high", "MN3", vio, vbh, m2n, m2n)
    add("high", "MN2", m2n, vddi, m1n, 0.0)
    add("high", "MN1a", m1n, 0.0, 0.0, 0.0)
    # pad low: pull-down on (receive-low the same with MN1a off)
    m2p = vbl + vtp_l
    add("low", "MP1a", vd, vio, vio, vio)
    add("low", "MP2", m2p, vdg, vd, vio)
    add("low", "MP3", 0.0, vbl, m2p, m2p)
    add("low", "MN3", 0.0, vd, 0.0, 0.0)
    add("low", "MN2", 0.0, vddi, 0.0, 0.0)
    add("low", "MN1a", 0.0, vddi, 0.0, 0.0)
    # switching windows at the peak current (pad still at the far rail)
    m2n_pk, m1n_pk = vbh - vtn_l - PEAK_OD_V, vddi - vtn_l - PEAK_OD_V
    m2p_pk, m1p_pk = vbl + vtp_l + PEAK_OD_V, vdg + vtp_l + PEAK_OD_V
    out.append({"state": "fall", "device": "MN3", "pair": "DS", "v": vio - m2n_pk})
    out.append({"state": "fall", "device": "MN2", "pair": "DS", "v": m2n_pk - m1n_pk})
    out.append({"state": "rise", "device": "MP3", "pair": "DS", "v": m2p_pk})
    out.append({"state": "rise", "device": "MP2", "pair": "DS", "v": m1p_pk - m2p_pk})
    return out


def three_stack_study(pts: dict[str, KitPoint]) -> dict:
    worst = {"v": 0.0}
    for n, p in pts.items():
        for vddi in (1.8 * 0.9, 1.8 * 1.1):
            for r in three_stack_pairs(p, vddi):
                if r["v"] > worst["v"]:
                    worst = {**r, "point": n, "pvt": p.pvt.label, "vddi_v": vddi}
    return worst


# --- leakage ---------------------------------------------------------------------------------
def leakage_study(pts: dict[str, KitPoint], study: SlewStudy) -> dict:
    """Receive, VDDIO 3.6 V, pad at 3.6 V. The pull-down's off MN1a (+legs) under always-on MN2
    carries the current (stack: its VDS is VDD - Vt, not 3.6 V); the pull-up has VDS = 0."""
    wn, wp = study.pull_down.w_total_um, study.pull_up
    worst = {"ua": -1.0}
    for n in HOT:
        lk = pts[n].leak_a_per_um
        i = wn * lk["pd"] + wp.w_a_um * lk["pu"] + 2 * wp.w_leg_um * lk["pu_leg"]
        if i * 1e6 > worst["ua"]:
            worst = {"ua": i * 1e6, "point": n, "pvt": pts[n].pvt.label,
                     "mid_n_v": pts[n].nodes_v["r1_mn"]}
    hot = pts["ff_hi_hot"]
    worst["ioff_na_per_um_ff_125c"] = {f: 1e9 * v for f, v in hot.ioff_a_per_um.items()}
    # pad held low in receive: VDDIO -> off MP1a -> MP2 -> pad (not the row, a design warning)
    worst["pad_low_ua"] = 1e6 * max(abs(pts[n].leak_a_per_um["r0"]) for n in HOT) * (
        wp.w_a_um + 2 * wp.w_leg_um)
    return worst


# --- VD spike ----------------------------------------------------------------------------------
# Width of the VD buffer's pull-up (the detector's driving buffer). Kept weak on purpose: the
# spike without CVD must exceed the 100 mV limit, so that the planted "CVD deleted" fault is seen.
VD_BUFFER_W_UM = 10.0


MIM_PLATE_UM = 30.0  # CVD is built of the kit's largest square MiM plates


def _spike_v(dq: float, t_e: float, r: float, c: float) -> float:
    i = dq / t_e
    return i * r * (1 - math.exp(-t_e / (r * c))) if c > 0 else i * r


def vd_spike_study(cfg: Config, pts: dict[str, KitPoint], study: SlewStudy) -> dict:
    """MP2's gate charge moves by dQ when it turns on/off with the pad edge; VD must supply it.
    Over an edge t_e the injected current I = dQ/t_e into R_buf || C_VD gives
    V = I R (1 - exp(-t_e / (R C))). C_VD is the smallest whole number of 30x30 um cap_mim_m3_1
    plates that holds the worst point to 100 mV / 1.25 (the level shifter's charge and the real
    buffer are not in here)."""
    w2 = study.pull_up.w_total_um
    target = 0.1 / 1.25
    cases = []
    for n, p in pts.items():
        dq = abs(p.qg_mp2_c_per_um[0] - p.qg_mp2_c_per_um[1]) * w2
        t_e = edge_time_s(p, "3.6", "rise", study.pull_up.w_a_um, 2 * study.pull_up.w_leg_um,
                          cfg.load_f, 0.1, 0.9)
        cases.append((n, dq, t_e, p.r_pullup_ohm_um / VD_BUFFER_W_UM))
    ca, cp = pts["tt"].mim_f_per_um2_um
    c_plate = ca * MIM_PLATE_UM ** 2 + cp * 4 * MIM_PLATE_UM
    plates = 0
    while max(_spike_v(dq, t, r, plates * c_plate) for _, dq, t, r in cases) > target:
        plates += 1
    c = plates * c_plate
    n, dq, t_e, r = max(cases, key=lambda k: _spike_v(k[1], k[2], k[3], c))
    return {"point": n, "dq_c": dq, "t_edge_s": t_e, "r_buf_ohm": r,
            "spike_no_cap_v": _spike_v(dq, t_e, r, 0.0), "spike_v": _spike_v(dq, t_e, r, c),
            "charge_only_c_f": dq / target, "plates": plates, "c_vd_f": c,
            "mim_f_per_um2": ca, "mim_f_per_um": cp,
            "c_vd_area_um2": plates * MIM_PLATE_UM ** 2}


# --- non-overlap ---------------------------------------------------------------------------------
def nonoverlap_study(pts: dict[str, KitPoint], gate_edge_s: float = 150e-12) -> dict:
    """With linear gate edges of 0-100% time t_g on both output gates, the device turning off
    stops conducting after (VDD - Vt)/VDD of its edge and the other starts after Vt/VDD of its
    own: no overlap needs a gap >= t_g (VDD - 2 Vt) / VDD. gate_edge_s is the pre-driver's edge
    into the output gate (an assumption until the pre-driver bench measures it)."""
    worst = {"gap_s": 0.0}
    for n, p in pts.items():
        vt = min(p.vth_v.values())
        gap = gate_edge_s * max(p.vdd_v - 2 * vt, 0.0) / p.vdd_v
        if gap > worst["gap_s"]:
            worst = {"gap_s": gap, "point": n, "vt_v": vt, "vdd_v": p.vdd_v}
    return {**worst, "gate_edge_s": gate_edge_s}


# --- area ----------------------------------------------------------------------------------------
def mos_area_um2(w_um: float, l_um: float, w_finger_um: float = 5.0) -> float:
    """Fingered device with contacted S/D (0.5 um between gates) and a guard ring, area doubled
    for ring and routing: a budget figure, not a layout."""
    fingers = max(1, math.ceil(w_um / w_finger_um))
    core = (fingers * (l_um + 0.5) + 0.5) * (w_finger_um + 0.5)
    return 2.0 * core


def area_budget(study: SlewStudy, spike: dict, dev: kitdata.StageDevices) -> dict:
    pu, pd = study.pull_up, study.pull_down
    out_stage = (mos_area_um2(pu.w_a_um, dev.p1_l) + 2 * mos_area_um2(pu.w_leg_um, dev.pleg_l)
                 + mos_area_um2(pu.w_total_um, dev.p2_l) + mos_area_um2(pd.w_a_um, dev.n1_l)
                 + 2 * mos_area_um2(pd.w_leg_um, dev.n1_l) + mos_area_um2(pd.w_total_um, dev.n2_l))
    blocks_um2 = {
        "output stage": out_stage,
        "CVD (cap_mim_m3_1)": spike["c_vd_area_um2"] * 1.2,  # MiM spacing around the plates
        # Budgets for blocks drawn later: each held to this by its own layout.
        "pre-drivers (2 x 6 stages, x3 taper)": 2500.0,
        "level shifters, timing shifters, logic": 2500.0,
        "VDDIO detector + floating n-well": 1500.0,
        "PVT detector (MOS caps, ladder, 4 StrongARM, flip-flops)": 6000.0,
        "continuous-time comparator + pnp + ladder": 3000.0,
    }
    total = sum(blocks_um2.values())
    return {"blocks_um2": blocks_um2, "total_mm2": total * 1e-6}


@dataclass(frozen=True)
class BufferHand:
    cfg: Config
    devices: kitdata.StageDevices
    points: dict
    slew: SlewStudy
    data_rate: dict
    duty: dict
    overstress: dict
    leakage: dict
    vd_spike: dict
    nonoverlap: dict
    area: dict
    codes: dict


def analyse(cfg: Config, dev: kitdata.StageDevices = kitdata.StageDevices()) -> BufferHand:
    pts = kitdata.read(dev)  # positional: one cache entry per device set
    s = slew_study(cfg, pts)
    spike = vd_spike_study(cfg, pts, s)
    return BufferHand(cfg, dev, pts, s, data_rate_study(cfg, pts, s), duty_study(cfg, pts, s),
                      overstress_study(pts), leakage_study(pts, s), spike,
                      nonoverlap_study(pts), area_budget(s, spike, dev), acceptable_codes(s))

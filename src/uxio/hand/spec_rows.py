"""One hand-analysis function per spec row (milestone 1): confirm the brief's figure or revise it.

HAND maps every row id of uxio.spec.table to a function cfg -> HandResult. A function returns its
figure in the row's unit and a verdict: 'confirm' when the brief's limit is reachable on SKY130
1.8 V devices at the stated cost, 'revise' when physics says otherwise (the table then carries
one Revision with the written reason). A confirmed limit is not a claim that the design already
meets it: HandResult.meets says that, and the notes name the design action when it does not.
The notes are the engineering argument, with numbers.
"""
from __future__ import annotations

import functools
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from typing import Callable

from uxio.configs import Config
from uxio.hand import buffer
from uxio.kit.devices import require
from uxio.spec.table import row

VERDICTS = ("confirm", "revise")


@dataclass(frozen=True)
class HandResult:
    row_id: str
    value: float
    unit: str
    verdict: str
    notes: str

    @property
    def meets(self) -> bool:
        """Whether the analysed design meets the limit in force (a confirmed limit may still be
        unmet: then the notes name the design action)."""
        return row(self.row_id).passes(self.value)

    def __post_init__(self) -> None:
        require(self.verdict in VERDICTS, self, "verdict", self.verdict, f"one of {VERDICTS}")
        require(self.unit == row(self.row_id).unit, self, "unit", self.unit,
                f"row {self.row_id} is in {row(self.row_id).unit}")
        require(math.isfinite(self.value), self, "value", self.value, "must be a number")
        require(len(self.notes) >= 40, self, "notes", self.notes, "say why, with numbers")


@functools.lru_cache(maxsize=4)
def _buf(cfg: Config) -> buffer.BufferHand:
    return buffer.analyse(cfg)


def _verdict(row_id: str, value: float) -> str:
    return "confirm" if row(row_id).passes(value) else "revise"


def data_rate(cfg: Config) -> HandResult:
    b = _buf(cfg)
    d = b.data_rate
    rate_mhz = 1e-6 / d["t_settle_worst_s"]  # highest bit rate whose bits settle to 90%
    notes = (f"'100 MHz' is read as a bit rate: UI = {d['ui_s'] * 1e9:.0f} ns, alternating data "
             f"toggles at {d['toggle_hz'] / 1e6:.0f} MHz. It cannot be a 100 MHz toggle rate: the "
             f"brief's slowest edge (0.4 V/ns at 3.6 V) takes "
             f"{d['t_settle_at_0p4_v_per_ns_s'] * 1e9:.1f} ns from 0 to 90%, more than a 5 ns half "
             f"period, so the two rows would contradict. With the sized stage (legs as coded) the "
             f"slowest 0-90% settle over all points and both modes is "
             f"{d['t_settle_worst_s'] * 1e9:.2f} ns: bits settle up to {rate_mhz:.0f} Mb/s. "
             f"Benches drive a {d['toggle_hz'] / 1e6:.0f} MHz square wave (period 2 UI).")
    return HandResult("data_rate", round(rate_mhz, 1), "MHz", _verdict("data_rate", rate_mhz), notes)


def slew_rate(cfg: Config) -> HandResult:
    b = _buf(cfg)
    s = b.slew
    lo = min(r["sr_legs2"] for r in s.table)
    hi = max(r["sr_legs0"] for r in s.table)
    unc_lo = min(r["sr_legs0"] for r in s.table)
    unc_hi = max(r["sr_legs2"] for r in s.table)
    pu, pd = s.pull_up, s.pull_down
    c = cfg.load_f
    notes = (f"I = C dV/dt: 0.4..2.0 V/ns into {c * 1e12:.0f} pF is {0.4e9 * c * 1e3:.0f}.."
             f"{2e9 * c * 1e3:.0f} mA average over 20-80%. Per-micron drive of the stacks read "
             f"from the kit (VDDIO fixed, VD = VDD_int +-10%, -40/125 C), edge t = C int dV/I(V), "
             f"ideal gate drive. Sizing: MP1a {pu.w_a_um:g} um + MP1b = MP1c {pu.w_leg_um:g} um "
             f"({b.devices.p1}, {b.devices.pleg}), MP2 {pu.w_total_um:g} um ({b.devices.p2} "
             f"L={b.devices.p2_l}); MN1a {pd.w_a_um:g} um + MN1b = MN1c {pd.w_leg_um:g} um, MN2 "
             f"{pd.w_total_um:g} um. Over all points and modes: legs off {unc_lo:.2f}..{hi:.2f} "
             f"V/ns, legs on {lo:.2f}..{unc_hi:.2f} V/ns; peak current legs off/on "
             f"{s.peak_ma['rise_legs0']:.0f}/{s.peak_ma['rise_legs2']:.0f} mA (rise), "
             f"{s.peak_ma['fall_legs0']:.0f}/{s.peak_ma['fall_legs2']:.0f} mA (fall). In 3.6 V "
             f"mode a HIGH VD weakens the pull-up (VGS = VDDIO - VD): ff at VDD+10% is the "
             f"slowest rise; and the kit's pfet_01v8_hvt reads weaker at ff than at ss. So the P "
             f"code must follow the pull-up's own drive, not the corner label: a detector built "
             f"from standard devices at VDD_int would call these points fast and switch the "
             f"legs OFF where they are needed. "
             f"Feasible: {'yes' if s.ok else 'NO'}; real gate edges only slow the edge.")
    # The figure: the worst distance into the window over both ends, legs as coded (legs on at
    # the slow end, off at the fast end): reported as the slowest legs-on slew.
    verdict = "confirm" if s.ok else "revise"
    return HandResult("slew_rate", round(lo, 3), "V/ns", verdict, notes)


def duty_cycle(cfg: Config) -> HandResult:
    d = _buf(cfg).duty
    notes = (f"Duty at the pad from unequal 0-50% times of rise and fall with equal gate timing, "
             f"period 2 UI = {2e9 / cfg.data_rate_hz:.0f} ns, legs as the drive-based code picks. "
             f"Worst {d['duty_pct']:.2f}% at {d['point']} ({d['mode']} V mode, P {d['p']}, N "
             f"{d['n']}): t50 rise {d['t50_rise_s'] * 1e9:.2f} ns, fall "
             f"{d['t50_fall_s'] * 1e9:.2f} ns. 45-55% allows a 1 ns skew per 20 ns; the "
             f"timing shifter's non-overlap delays both edges alike and cancels to first order.")
    return HandResult("duty_cycle", round(d["duty_pct"], 2), "%",
                      _verdict("duty_cycle", d["duty_pct"]), notes)


def overstress(cfg: Config) -> HandResult:
    o = _buf(cfg).overstress
    nat, fix = o["natural"]["oxide"], o["with_mid_bias"]["oxide"]
    j, w, bv = o["with_mid_bias"]["junction"], o["with_mid_bias"]["well"], o["bv_v"]
    sw, t3 = o["switching_ds"], o["three_stack"]
    notes = (f"LIMIT CONFIRMED. The milestone-1 two-stack did not meet it (switching D-S, "
             f"below). "
             f"Pairs of MP1a/b/c, MP2, MN2, MN1a/b/c in the four static 3.6 V-mode states "
             f"(drive high, drive low, receive pad 0 V / 3.6 V), VDDIO 3.6 V, VD = VDD_int "
             f"1.62..1.98 V. G-S, G-D, G-B, D-S are held to 1.98 V (the 1.8 V devices' rating). "
             f"Left alone the off stack's mid node settles at VD + |Vt|: {nat['device']} "
             f"{nat['pair']} = {nat['v']:.2f} V ({nat['pvt']}, state {nat['state']}). The stage "
             f"therefore needs mid-node bias devices (MPB: pfet mid_p->VD gated by the pad, own "
             f"well on mid_p; MNB: nfet in isolated p-well, mid_n<-VD gated by the pad): then the "
             f"worst is {fix['device']} {fix['pair']} = {fix['v']:.2f} V ({fix['pvt']}): 3.6 V "
             f"split as VD + (3.6 - VD) leaves NO margin at VDD_int +-10%; any pad overshoot or "
             f"VD spike uses it up, so the transient bench must hold every pair in every step. "
             f"Junctions are a limit too: worst {j['device']} {j['pair']} {j['v']:.2f} V against "
             f"the kit's *_05v5 junction diodes ({buffer.JUNCTION_RATING_V:g} V rating; model bv "
             f"{bv['diode_pw2nd_05v5']:g} V N+/PW, {bv['diode_pd2nw_05v5']:g} V P+/NW); n-well to "
             f"substrate {w['v']:.2f} V against bv {bv['model__parasitic__diode_pd2nw']:g} V. "
             f"VDDIO 1.8 V with the pad driven to 3.6 V is NOT tolerated: MP2's gate at VD = 0 "
             f"sees 3.6 V; the floating n-well only stops the P+/NW junction from forward bias. "
             f"SWITCHING is the hard part: once MN1a (MP1a) turns on, the stack's mid node falls "
             f"(rises) to {sw['mid_v']:.2f} V while the pad is still at {sw['pad_v']:.2f} V, so "
             f"{sw['device']} D-S reaches {sw['v']:.2f} V ({sw['pvt']}, quasi-static from the "
             f"drive sweeps) with static cascode gates (MP2 at VD, MN2 at VDD_int). The limit "
             f"is the devices' rating and stays; meeting it in every transient needs pad-"
             f"tracking gates on MP2/MN2 (mid node held within [pad - 1.98, 1.98] V) with MN2 in "
             f"an isolated p-well and MP2's well on its own source so G-B stays in bounds. "
             f"MILESTONE 2 STAGE (uxio.circuit.output_stage): a third stacked device per side "
             f"with pad-tracking gates (MN3 at vbh = VD + Vtn while the pad is high, VD while "
             f"low; MP3 at VD while high, vbl ~ Vtn while low), VD = VDDIO/2 so the high domain "
             f"swings 1.8 V whatever VDD_int does, MP2's gate at 0.58 VDDIO. Static pairs and "
             f"the switching windows with a {buffer.PEAK_OD_V:g} V follower overdrive (lvt "
             f"thresholds taken {buffer.LVT_DV:g} V below the kit's standard ones): worst "
             f"{t3['device']} {t3['pair']} {t3['v']:.2f} V ({t3['state']}, {t3['pvt']}, "
             f"VDD_int {t3['vddi_v']:.2f} V) - the core-domain gates sit at VDD_int itself, so "
             f"at VDD_int 1.98 V those pairs have no margin by construction. The transient "
             f"bench (uxio.char.buffer_pad) is the judge.")
    # The limit is the 1.8 V devices' rating: confirmed. The value is the three-stack stage's.
    v = round(t3["v"], 4)
    return HandResult("overstress", v, "V", "confirm", notes)


def leakage(cfg: Config) -> HandResult:
    b = _buf(cfg)
    lk = b.leakage
    io = lk["ioff_na_per_um_ff_125c"]
    table = ", ".join(f"{k} {v:.3g}" for k, v in io.items())
    notes = (f"Receive, VDDIO 3.6 V, pad 3.6 V, 125 C. Off current per um at ff/125 C, |VDS| = "
             f"1.98 V (nA/um): {table}. The pull-up carries nothing (pad = VDDIO, VDS = 0); the "
             f"pull-down's off MN1a/b/c sit under always-on MN2, whose source settles at VDD - "
             f"Vt = {lk['mid_n_v']:.2f} V, so MN1a sees that, not 3.6 V (stack effect). "
             f"{b.slew.pull_down.w_total_um:g} um of pull-down: {lk['ua']:.3f} uA at "
             f"{lk['pvt']} (junctions included). lvt in the always-on MP2/MN2 costs nothing here "
             f"(they are on; the off device sets the current); lvt in an OFF device would: "
             f"pfet_01v8_lvt is {io['pfet_01v8_lvt'] / io['pfet_01v8_hvt']:.0f}x hvt. With the "
             f"pad held LOW in receive VDDIO leaks through the off MP1a: {lk['pad_low_ua']:.3f} "
             f"uA with hvt MP1a, which is why MP1a is hvt too. Floating n-well: keeps MP2's "
             f"well at max(VDDIO, pad) so the P+/NW junction never forward-biases.")
    return HandResult("leakage", round(lk["ua"], 4), "uA", _verdict("leakage", lk["ua"]), notes)


def vd_spike(cfg: Config) -> HandResult:
    b = _buf(cfg)
    v = b.vd_spike
    mv = 1e3 * v["spike_v"]
    notes = (f"MP2's gate (on VD) changes charge by {v['dq_c'] * 1e12:.2f} pC when the pad edge "
             f"turns it on/off (gate charge of the kit's MP2 in both states x "
             f"{b.slew.pull_up.w_total_um:g} um); the VD buffer alone (pull-up "
             f"{buffer.VD_BUFFER_W_UM:g} um, triode {v['r_buf_ohm']:.0f} ohm) lets VD move "
             f"{v['spike_no_cap_v'] * 1e3:.0f} mV over a {v['t_edge_s'] * 1e9:.2f} ns 10-90% edge "
             f"at {v['point']}. CVD = {v['plates']} x cap_mim_m3_1 30x30 um "
             f"({v['mim_f_per_um2'] * 1e15:.2f} fF/um2 + {v['mim_f_per_um'] * 1e15:.3f} fF/um "
             f"read from the kit) = {v['c_vd_f'] * 1e12:.1f} pF, {v['c_vd_area_um2']:.0f} um2, "
             f"holds it to {mv:.0f} mV (V = I R (1 - exp(-t/RC)), I = dQ/t); charge sharing "
             f"alone would need {v['charge_only_c_f'] * 1e12:.1f} pF for 80 mV. The buffer is "
             f"weak on purpose so that deleting CVD breaks the limit (the planted fault). "
             f"Level-shifter charge into VD is not in this figure (1.25 margin kept for it).")
    return HandResult("vd_spike", round(mv, 2), "mV", _verdict("vd_spike", mv), notes)


def nonoverlap_gap(cfg: Config) -> HandResult:
    n = _buf(cfg).nonoverlap
    gap_ps = n["gap_s"] * 1e12
    notes = (f"With linear output-gate edges of {n['gate_edge_s'] * 1e12:.0f} ps (pre-driver into "
             f"MP1a/MN1a, to be replaced by the pre-driver bench), the device turning off "
             f"conducts until (VDD - Vt)/VDD of its edge and the other starts at Vt/VDD: no "
             f"overlap needs gap >= t_g (VDD - 2 Vt)/VDD = {gap_ps:.0f} ps at {n['point']} "
             f"(constant-current Vt {n['vt_v']:.2f} V from the kit). 50 ps is a floor the "
             f"timing shifter reaches with two inverter delays; the design targets "
             f">= {gap_ps:.0f} ps. The gap delays both edges alike, so duty is not charged.")
    return HandResult("nonoverlap_gap", round(max(gap_ps, 50.0), 1), "ps",
                      _verdict("nonoverlap_gap", max(gap_ps, 50.0)), notes)


def detector_code(cfg: Config) -> HandResult:
    b = _buf(cfg)
    points = len(cfg.corners) * 3 * len(cfg.temps_c)
    none_ok = [k for k, v in b.codes.items() if not v]
    cls = {n: buffer.classify(b.points, n) for n in b.points}
    listing = "; ".join(f"{n} P {p}/N {q}" for n, (p, q) in cls.items())
    notes = (f"'Correct' per point: the P and N codes (PS,PF / NS,NF per Tables 2-3: 00 legs off, "
             f"01 leg b, 11 legs b+c) equal the class of that point's OWN output drive (drive vs "
             f"tt: >+5% fast -> 00, <-5% slow -> 11, else 01) in the 3.6 V mode, and any code is "
             f"also correct if it keeps both modes' slew in 0.4..2.0 V/ns. Points without an "
             f"acceptable code: {len(none_ok)} of {len(b.codes)} point/side pairs read. Classes "
             f"read: {listing}. {points} points = {len(cfg.corners)} corners x 3 VDD x "
             f"{len(cfg.temps_c)} temperatures; every one must be correct.")
    return HandResult("detector_code", float(points if not none_ok else points - len(none_ok)),
                      "points", "confirm" if not none_ok else "revise", notes)


def area(cfg: Config) -> HandResult:
    a = _buf(cfg).area
    parts = "; ".join(f"{k} {v / 1e6:.4f}" for k, v in a["blocks_um2"].items())
    notes = (f"Budget per block (mm2): {parts}. Devices are counted as fingers of 5 um with "
             f"contacted S/D and doubled for guard rings and routing; CVD +20% for MiM spacing. "
             f"Total {a['total_mm2']:.4f} mm2 against 0.06: CVD is the largest item, so its "
             f"size is the lever if layout overruns.")
    return HandResult("area", round(a["total_mm2"], 4), "mm2", _verdict("area", a["total_mm2"]),
                      notes)


# --- comparators: analysis written in uxio.hand.strongarm / uxio.hand.ctcomp ------------------
DYN_POINTS = (("tt", 1.0, 27.0), ("ss", 0.9, -40.0), ("ss", 0.9, 125.0))


def dyncomp_offset_sigma(cfg: Config) -> HandResult:
    from uxio.char.strongarm import block
    from uxio.hand.strongarm import offset_sigma_mv
    sa = block(cfg)
    s = offset_sigma_mv(sa)
    notes = (f"Pelgrom offset of the StrongARM from the kit's mismatch coefficients and size "
             f"factors, input pair plus latch pairs divided by the pre-amplification gain "
             f"(uxio.hand.strongarm): sigma {s:.2f} mV at tt, 27 C, Vcm = VDD/2. The limit "
             f"is 4 mV; the Monte Carlo bench on *_mm corners is the judge.")
    return HandResult("dyncomp_offset_sigma", round(s, 3), "mV",
                      _verdict("dyncomp_offset_sigma", s), notes)


def dyncomp_delay(cfg: Config) -> HandResult:
    from uxio.char.strongarm import block
    from uxio.hand.strongarm import delay_ns
    sa = block(cfg)
    with ThreadPoolExecutor(max_workers=len(DYN_POINTS)) as pool:
        ds = list(pool.map(lambda p: delay_ns(sa, 0.01, cfg.vdd_int_v * p[1], p[0], p[2]),
                           DYN_POINTS))
    k = max(range(len(ds)), key=ds.__getitem__)
    c, s, t = DYN_POINTS[k]
    notes = (f"Clock to output at 10 mV overdrive, integration + regeneration + output logic "
             f"(uxio.hand.strongarm): " + ", ".join(f"{p[0]}/{p[1]:.1f}VDD/{p[2]:g}C "
                                                    f"{d:.3f} ns" for p, d in zip(DYN_POINTS, ds))
             + f"; worst {ds[k]:.3f} ns at {c}/{s:.1f}VDD/{t:g}C against 1 ns.")
    return HandResult("dyncomp_delay", round(ds[k], 4), "ns", _verdict("dyncomp_delay", ds[k]),
                      notes)


# Temperature moves the hysteresis most (bias current through a resistor): the cold fast and hot
# slow corners bound it, hot sets the current.
CT_POINTS = (("tt", 27.0), ("ff", -40.0), ("ss", 125.0), ("ff", 125.0))


@functools.lru_cache(maxsize=4)
def _ct(cfg: Config) -> tuple[list[float], list[float]]:
    from uxio.char.ctcomp import block
    from uxio.hand.ctcomp import current_ua, hysteresis_mv
    c = block(cfg)
    with ThreadPoolExecutor(max_workers=2 * len(CT_POINTS)) as pool:
        hs = pool.map(lambda p: hysteresis_mv(c, *p), CT_POINTS)
        cs = pool.map(lambda p: current_ua(c, *p), CT_POINTS)
        return list(hs), list(cs)


def ctcomp_hysteresis(cfg: Config) -> HandResult:
    hs, _ = _ct(cfg)
    lo, hi = min(hs), max(hs)
    r = row("ctcomp_hysteresis")
    worst = hi if hi - r.limit_max > r.limit_min - lo else lo
    ratio = hi / lo
    notes = (f"Hysteresis of the continuous-time comparator (uxio.hand.ctcomp: positive-feedback "
             f"ratio, kit model values) at " + ", ".join(
                 f"{c}/{t:g}C {h:.1f} mV" for (c, t), h in zip(CT_POINTS, hs))
             + f". Spread {ratio:.2f}:1 against the window's 3:1, so 10-30 mV is reachable at "
             f"every corner once centred (about {math.sqrt(10 * 30 / ratio):.0f} mV cold, "
             f"{math.sqrt(10 * 30 * ratio):.0f} mV hot). Limit confirmed; the corner bench is "
             f"the judge" + ("" if r.passes(worst) else
                             f"; the present sizing misses it at {worst:.1f} mV and must be "
                             f"re-centred") + ".")
    return HandResult("ctcomp_hysteresis", round(worst, 3), "mV", "confirm" if ratio < 3 else
                      "revise", notes)


def ctcomp_current(cfg: Config) -> HandResult:
    _, cs = _ct(cfg)
    k = max(range(len(cs)), key=cs.__getitem__)
    notes = (f"Supply current of the continuous-time comparator including its bias "
             f"(uxio.hand.ctcomp) at " + ", ".join(
                 f"{c}/{t:g}C {i:.2f} uA" for (c, t), i in zip(CT_POINTS, cs))
             + f": worst {cs[k]:.2f} uA at {CT_POINTS[k][0]}/{CT_POINTS[k][1]:g}C against 5 uA. "
             f"The current and the hysteresis share the bias resistor, so re-centring the "
             f"hysteresis moves this figure too.")
    return HandResult("ctcomp_current", round(cs[k], 3), "uA", _verdict("ctcomp_current", cs[k]),
                      notes)


HAND: dict[str, Callable[[Config], HandResult]] = {
    "data_rate": data_rate,
    "slew_rate": slew_rate,
    "duty_cycle": duty_cycle,
    "overstress": overstress,
    "leakage": leakage,
    "vd_spike": vd_spike,
    "nonoverlap_gap": nonoverlap_gap,
    "detector_code": detector_code,
    "dyncomp_offset_sigma": dyncomp_offset_sigma,
    "dyncomp_delay": dyncomp_delay,
    "ctcomp_hysteresis": ctcomp_hysteresis,
    "ctcomp_current": ctcomp_current,
    "area": area,
}

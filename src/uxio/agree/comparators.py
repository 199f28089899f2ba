"""Comparator agreement: the Verilog-A model (compiled by OpenVAF, run in ngspice) against the
transistor netlist it stands for, under the same stimulus in the same ngspice process.

StrongARM, at tt and two extreme PVT points (agree.logic.extreme_points):
 1. fit pass: the transistor's decision delay at FIT_VODS_V gives the model's t_clk, tau and
    gain at that point (the model's figures are per PVT point, as the datasheet's are);
 2. check pass, on overdrives the fit never saw (CHECK_VODS_V, both signs): decision sign
    always equal, delay within DELAY_TOL, trip point within TRIP_TOL_V;
 3. fixed-seed Monte Carlo (tt_mm): each run's transistor offset is found by binary search and
    given to the model, which must decide 0 at offset - TRIP_TOL_V and 1 at offset + TRIP_TOL_V.

Tolerances and why:
 - TRIP_TOL_V = 0.5 mV: an eighth of the 4 mV offset-sigma limit, so a model that passes cannot
   hide a code error of the detector; 10x the binary search's resolution (<= 50 uV).
 - DELAY_TOL = 10%: the model's delay law (clock delay + tau * log-like function of overdrive)
   must predict overdrives it was not fitted on; 10% is the margin the 1 ns spec allows at
   10 mV with the delays measured here (about 0.1-0.3 ns).
"""
from __future__ import annotations

import itertools
import math
import subprocess
from dataclasses import dataclass, replace
from pathlib import Path

from uxio.agree import Agreement
from uxio.agree.logic import extreme_points
from uxio.char._common import write_netlist
from uxio.circuit.ctcomp import CtComparator
from uxio.circuit.ladder import RefLadder
from uxio.circuit.strongarm import StrongArm
from uxio.configs import Config
from uxio.sim.ngspice import Job, SimulationError, model_lib_line, render, require_tool, run_jobs
from uxio.sim.pvt import Pvt, mc_runs
from uxio.views.veriloga import (CT_PARAMS, SA_PARAMS, CtCompModel, StrongArmModel, ctcomp_va,
                                 strongarm_va)

FIT_VODS_V = (0.3e-3, -0.3e-3, 3e-3, -3e-3, 20e-3, -20e-3, 100e-3, -100e-3)
CHECK_VODS_V = (1e-3, -1e-3, 10e-3, -10e-3, 50e-3, -50e-3)
TRIP_TOL_V = 0.5e-3
DELAY_TOL = 0.10
VCM_FRAC = 0.5  # input common mode as a fraction of VDD: the ladder taps sit mid-supply
SPAN_V = 0.05  # trip search range at global corners (no mismatch: offset near zero)
MC_SPAN_V = 0.03  # > 7 sigma of the 4 mV offset limit
STEPS = 11
MC_STEPS = 10


def compile_va(text: str, folder: Path, name: str) -> Path:
    """Write the .va and compile it with OpenVAF; return the .osdi path."""
    require_tool("openvaf")
    folder.mkdir(parents=True, exist_ok=True)
    va, osdi = folder / f"{name}.va", folder / f"{name}.osdi"
    va.write_text(text)
    proc = subprocess.run(["openvaf", str(va), "-o", str(osdi)], capture_output=True, text=True)
    if proc.returncode != 0 or not osdi.is_file():
        raise SimulationError(f"openvaf {va.name}: {proc.stdout}{proc.stderr}")
    return osdi.resolve()


def va_params(model: object, names: dict[str, str]) -> str:
    return " ".join(f"{va}={getattr(model, py):.9g}" for py, va in names.items())


def fit_strongarm(delays: dict[float, float], base: StrongArmModel) -> StrongArmModel:
    """Fit the model's delay law to measured delays (overdrive V, either sign -> s): for each
    gain and floor on log grids, least-squares t_clk and tau on the positive overdrives; keep the
    pair with the smallest worst relative error; then the negative side's gain ratio likewise."""
    pos = sorted(v for v in delays if v > 0)
    neg = sorted(v for v in delays if v < 0)

    def worst(m: StrongArmModel, vods: list[float]) -> float:
        return max(abs(m.decision_delay_s(v) / delays[v] - 1) for v in vods)

    best: tuple[float, StrongArmModel] | None = None
    for kg, kf in itertools.product(range(0, 241, 4), range(0, 41, 2)):
        gain, floor = 10 ** (kg / 40), 10 ** (-5 + kf / 10)  # 1..1e6 /V, 10 uV..10 mV
        f = [StrongArmModel.regen_integral(gain * (v + floor)) for v in pos]
        n, sf, sff = len(pos), sum(f), sum(x * x for x in f)
        sd, sfd = sum(delays[v] for v in pos), sum(x * delays[v] for x, v in zip(f, pos))
        det = n * sff - sf * sf
        if det <= 0:
            continue
        tau = (n * sfd - sf * sd) / det
        t_clk = (sd - tau * sf) / n
        if not (0 < tau < 1e-6 and 0 < t_clk < 1e-6):
            continue
        m = replace(base, tau_s=tau, t_clk_s=t_clk, gain_per_v=gain, v_floor_v=floor)
        err = worst(m, pos)
        if best is None or err < best[0]:
            best = (err, m)
    if best is None:
        raise SimulationError(f"StrongARM delay law does not fit {delays}")
    m = best[1]
    if neg:
        m = min((replace(m, neg_ratio=10 ** (k / 100)) for k in range(-69, 70)),
                key=lambda x: worst(x, neg))
    return m


def _sa_common(p: Pvt, cfg: Config, osdi: Path) -> dict:
    vdd = cfg.vdd_int_v * p.vdd_scale
    return dict(temp_c=p.temp_c, vdd_v=vdd, vcm_v=VCM_FRAC * vdd, vmid_v=vdd / 2, osdi=osdi)


def _sweep(p: Pvt, cfg: Config, osdi: Path, vods: tuple[float, ...], net: Path | None = None,
           sub: str = "", model: StrongArmModel | None = None) -> Job:
    """One overdrive sweep and trip search of the transistor netlist (net, sub) or the model."""
    if model is None:
        dut = dict(models=model_lib_line(p.corner), include=f".include {net}", dut="Xdut",
                   cell=sub, model_card="")
    else:  # the model needs no kit library: its deck loads in milliseconds
        dut = dict(models="", include="", dut="Ndut", cell="samodel",
                   model_card=f".model samodel strongarm_va {va_params(model, SA_PARAMS)}")
    deck = render("strongarm_agree.cir", vods=" ".join(f"{v:.6g}" for v in vods), span_v=SPAN_V,
                  steps=STEPS, **dut, **_sa_common(p, cfg, osdi))
    return Job(f"{p.label} {'model' if model else 'transistor'}", deck, len(vods) + 1)


@dataclass(frozen=True)
class StrongArmRuns:
    """The transistor side of the StrongARM agreement, reusable for several model checks."""

    cfg: Config
    points: list[Pvt]
    osdi: Path
    base: StrongArmModel
    tran: list[list[dict[str, float]]]
    mc: list[dict[str, float]]


def strongarm_transistor(cfg: Config, build: Path, block: StrongArm | None = None,
                         points: list[Pvt] | None = None, mc: bool = True,
                         form: str = "short") -> StrongArmRuns:
    """Overdrive sweeps and trip points of the netlist at each point, and the Monte Carlo."""
    block = block or StrongArm()
    points = points or extreme_points(cfg)
    build = build / cfg.name / "strongarm_agree"
    net, sub = write_netlist(block, build)
    base = StrongArmModel(vdd_min_v=cfg.vdd_int_v / 2)
    osdi = compile_va(strongarm_va(block, base), build, "strongarm")
    vods = FIT_VODS_V + CHECK_VODS_V
    runs = mc_runs(cfg, form) if mc else 0
    jobs = [_sweep(p, cfg, osdi, vods, net, sub) for p in points]
    halves = [n for n in (runs - runs // 2, runs // 2) if n]
    for k, n in enumerate(halves):  # two processes, one per core, seeds seed and seed+1
        deck = render("strongarm_agree_mc.cir", models=model_lib_line("tt_mm"), netlist=net,
                      subckt=sub, va_module="strongarm_va", va_params=va_params(base, SA_PARAMS),
                      seed=cfg.seed + k, runs=n, span_v=MC_SPAN_V, steps=MC_STEPS,
                      tol_v=TRIP_TOL_V, **_sa_common(Pvt("tt"), cfg, osdi))
        jobs.append(Job(f"mc tt_mm seed={cfg.seed + k} x{n}", deck, n))
    recs = run_jobs(jobs, "strongarm transistor")
    return StrongArmRuns(cfg, points, osdi, base, recs[:len(points)],
                         [x for r in recs[len(points):] for x in r])


def check_strongarm(runs: StrongArmRuns, perturb=None) -> Agreement:
    """The StrongARM agreement. perturb(model) -> model, if given, is applied to every fitted
    model before the check (the planted behavioural fault)."""
    cfg, points, osdi, base, tran = runs.cfg, runs.points, runs.osdi, runs.base, runs.tran
    vods = FIT_VODS_V + CHECK_VODS_V
    # The model of each point: its delay law fitted on FIT_VODS_V, its offset the trip point.
    models = []
    for r in tran:
        delays = {x["vod"]: x["dl"] for x in r[:-1] if x["vod"] in FIT_VODS_V}
        models.append(replace(fit_strongarm(delays, base), vos_v=r[-1]["trip"]))
    if perturb:
        models = [perturb(m) for m in models]
    model_recs = run_jobs([_sweep(p, cfg, osdi, vods, model=m) for p, m in zip(points, models)],
                          "strongarm model")

    res = Agreement("strongarm")
    err_d = err_t = 0.0
    for p, rt, rm in zip(points, tran, model_recs):
        vdd = cfg.vdd_int_v * p.vdd_scale
        for xt, xm in zip(rt[:-1], rm[:-1]):
            if xt["vod"] not in CHECK_VODS_V:
                continue
            res.compared += 1
            want = xt["vod"] > 0
            if (xt["sq"] > vdd / 2) != want or (xm["sq"] > vdd / 2) != want:
                res.failures.append(f"{p.label} vod={xt['vod']*1e3:g} mV: sign transistor "
                                    f"{xt['sq']:.3g} V, model {xm['sq']:.3g} V")
            e = abs(xm["dl"] / xt["dl"] - 1)
            err_d = max(err_d, e)
            if e > DELAY_TOL:
                res.failures.append(f"{p.label} vod={xt['vod']*1e3:g} mV: delay transistor "
                                    f"{xt['dl']*1e12:.1f} ps, model {xm['dl']*1e12:.1f} ps ({e:.0%})")
        res.compared += 1
        e = abs(rm[-1]["trip"] - rt[-1]["trip"])
        err_t = max(err_t, e)
        if e > TRIP_TOL_V:
            res.failures.append(f"{p.label}: trip transistor {rt[-1]['trip']*1e3:.3f} mV, "
                                f"model {rm[-1]['trip']*1e3:.3f} mV")
    for x in runs.mc:
        res.compared += 1
        if not (x["qa"] > cfg.vdd_int_v / 2 > x["qb"]):
            res.failures.append(f"mc run {x['run']:g}: model with vos={x['vos']*1e3:.3f} mV does "
                                f"not trip within {TRIP_TOL_V*1e3:g} mV of it")
    res.max_error = {"delay_rel": err_d, "trip_v": err_t,
                     "mc_trip_failures": float(sum(f.startswith("mc") for f in res.failures))}
    res.models = dict(zip((p.label for p in points), models))
    return res


# ---- Continuous-time comparator -------------------------------------------------------------
# Transistor pass (one process per PVT point) under benches/ctcomp_agree.cir; the model's delay
# law is fitted on the steps CT_FIT_K, its offset and hysteresis calibrated on the slow triangle
# (one model run, then corrected by the difference: the ramp's lag is the model's own). The
# check, on what the fit never saw: the fast triangle's trip points and hysteresis, the delays
# at CT_CHECK_K, the supply current. Tolerances and why:
#  - hysteresis within 10% (the figure): the spec's window is 10-30 mV, 10% of it is
#    smaller than the window's margin;
#  - slow-ramp trip points within 0.5 mV (the StrongARM's figure; they are calibrated, this
#    checks that the calibration converged);
#  - fast-ramp (20 mV/us) trip points within max(0.5 mV, 20% of the transistor's lag, fast trip
#    minus slow trip): the ramp is a stimulus the model was never fitted on, and the model's
#    speed depends on the instantaneous overdrive only while the transistor's first stage
#    integrates its history; 20% of the lag is a few mV, well inside the 10-30 mV hysteresis,
#    which is what a system simulation of the hot flag needs;
#  - delays within 10%; supply current within 10% (the 5 uA limit is read from the model).
# The hot-flag inputs: VBE against the ladder's hot tap, a fixed fraction of the supply.
CT_VREF_FRAC = RefLadder().vtap_hot_frac
CT_SPAN_V = 0.05
CT_ODS_V = (0.025, 0.035, 0.05, 0.1, 0.2)
CT_FIT_K = (0, 1, 2, 4)
CT_CHECK_K = (3,)
CT_T_SLOW_S, CT_T_FAST_S, CT_T_HOLD_S = 20e-6, 5e-6, 3e-6
CT_TOL = 0.10
CT_RAMP_TOL = 0.20
CT_TRIP_TOL_V = 0.5e-3
CT_ROUNDS = 3


def _ct_deck(p: Pvt, cfg: Config, osdi: Path, net: Path | None = None, sub: str = "",
             model: CtCompModel | None = None) -> Job:
    if model is None:
        dut = dict(models=model_lib_line(p.corner), include=f".include {net}", dut="Xdut",
                   cell=sub, model_card="")
    else:
        dut = dict(models="", include="", dut="Ndut", cell="ctmodel",
                   model_card=f".model ctmodel ctcomp_va {va_params(model, CT_PARAMS)}")
    t0 = 2 * CT_T_SLOW_S + 2 * CT_T_FAST_S
    vdd = cfg.vdd_int_v * p.vdd_scale
    deck = render("ctcomp_agree.cir", temp_c=p.temp_c, vdd_v=vdd, vref_v=CT_VREF_FRAC * vdd, span_v=CT_SPAN_V, t_slow_s=CT_T_SLOW_S, t_fast_s=CT_T_FAST_S,
                  t_hold_s=CT_T_HOLD_S, t0_s=t0, t_stop_s=t0 + 15 * CT_T_HOLD_S, osdi=osdi,
                  **{f"od{k + 1}_v": v for k, v in enumerate(CT_ODS_V)}, **dut)
    return Job(f"{p.label} {'model' if model else 'transistor'}", deck, 1 + len(CT_ODS_V) + 1)


def _ct_figures(r: list[dict[str, float]], vref_v: float) -> dict:
    """Trip points as V from vref, delays per step, supply currents."""
    trips, steps, iq = r[0], r[1:-1], r[-1]
    return {**{k: v - vref_v for k, v in trips.items()}, "dr": [x["dr"] for x in steps], "df": [x["df"] for x in steps],
            "iq_hi": -iq["i_hi"], "iq_lo": -iq["i_lo"]}


def fit_ctcomp(f: dict, base: CtCompModel, up: float, dn: float) -> CtCompModel:
    """The delay law from the fit steps, overdrives taken from the thresholds up, dn (V from
    vref): for each knee and exponent on grids, least squares of the two linear terms of each
    direction, keep the smallest worst relative error."""
    sides = {True: [(CT_ODS_V[k] - up, f["dr"][k]) for k in CT_FIT_K],
             False: [(CT_ODS_V[k] + dn, f["df"][k]) for k in CT_FIT_K]}
    best: tuple[float, CtCompModel] | None = None
    for kk, kp in itertools.product(range(31), range(1, 31)):
        vk, pe = 10 ** (-4 + kk / 10), kp / 10  # 0.1 mV..0.1 V, 0.1..3
        terms = {}
        for rising, pts in sides.items():
            g = [(vk / (x + vk)) ** pe for x, _ in pts]
            n, sg, sgg = len(pts), sum(g), sum(v * v for v in g)
            sd, sgd = sum(d for _, d in pts), sum(v * d for v, (_, d) in zip(g, pts))
            det = n * sgg - sg * sg
            a = (n * sgd - sg * sd) / det if det > 0 else -1.0
            terms[rising] = (a / math.log(2), (sd - a * sg) / n / math.log(2))
        if not all(0 < t < 1e-3 for pair in terms.values() for t in pair):
            continue
        m = replace(base, vos_v=(up + dn) / 2, vhys_v=up - dn, v_knee_v=vk, p_exp=pe,
                    tau_rise_s=terms[True][0], t_out_rise_s=terms[True][1],
                    tau_fall_s=terms[False][0], t_out_fall_s=terms[False][1],
                    iq_lo_a=f["iq_lo"], iq_hi_a=f["iq_hi"])
        err = max(abs(m.decision_delay_s(x, r) / d - 1) for r, pts in sides.items() for x, d in pts)
        if best is None or err < best[0]:
            best = (err, m)
    if best is None:
        raise SimulationError(f"continuous-time comparator delay law does not fit {sides}")
    return best[1]


def check_ctcomp(cfg: Config, build: Path, block: CtComparator | None = None,
                 points: list[Pvt] | None = None, perturb=None) -> Agreement:
    block = block or CtComparator()
    points = points or extreme_points(cfg)
    build = build / cfg.name / "ctcomp_agree"
    net, sub = write_netlist(block, build)
    base = CtCompModel(vdd_min_v=cfg.vdd_int_v / 2)
    osdi = compile_va(ctcomp_va(block, base), build, "ctcomp")
    vrefs = [CT_VREF_FRAC * cfg.vdd_int_v * p.vdd_scale for p in points]
    tran = [_ct_figures(r, v) for r, v in zip(
        run_jobs([_ct_deck(p, cfg, osdi, net, sub) for p in points], "ctcomp transistor"), vrefs)]
    # Thresholds start at the slow trips; the slow ramp's lag is then the model's own: each
    # round refits the delay law on the model's thresholds and moves them by what the model's
    # slow trips missed.
    models = [fit_ctcomp(t, base, t["up_s"], t["dn_s"]) for t in tran]
    for k in range(CT_ROUNDS):
        got = [_ct_figures(r, v) for r, v in zip(run_jobs(
            [_ct_deck(p, cfg, osdi, model=m) for p, m in zip(points, models)], "ctcomp calibrate"),
            vrefs)]
        models = [replace(m, vos_v=m.vos_v + (t["up_s"] + t["dn_s"] - o["up_s"] - o["dn_s"]) / 2,
                          vhys_v=m.vhys_v + (t["up_s"] - t["dn_s"]) - (o["up_s"] - o["dn_s"]))
                  for m, t, o in zip(models, tran, got)]
        if k < CT_ROUNDS - 1:  # the last round ends on the thresholds
            models = [replace(fit_ctcomp(t, m, m.vos_v + m.vhys_v / 2, m.vos_v - m.vhys_v / 2),
                              vos_v=m.vos_v, vhys_v=m.vhys_v) for m, t in zip(models, tran)]
    if perturb:
        models = [perturb(m) for m in models]
    got = [_ct_figures(r, v) for r, v in zip(run_jobs(
        [_ct_deck(p, cfg, osdi, model=m) for p, m in zip(points, models)], "ctcomp model"), vrefs)]

    res = Agreement("ctcomp")
    worst = dict.fromkeys(("trip_v", "hys_rel", "delay_rel", "iq_rel"), 0.0)

    def compare(label: str, key: str, t: float, m: float, tol: float, rel: bool) -> None:
        res.compared += 1
        e = abs(m / t - 1) if rel else abs(m - t)
        worst[key] = max(worst[key], e)
        if e > tol:
            res.failures.append(f"{label}: transistor {t:.4g}, model {m:.4g} (error {e:.3g}, "
                                f"tolerance {tol:.3g})")

    for p, t, m in zip(points, tran, got):
        lag = max(t["up_f"] - t["up_s"], t["dn_s"] - t["dn_f"])
        for k in ("up_s", "dn_s", "up_f", "dn_f"):
            tol = CT_TRIP_TOL_V if k.endswith("_s") else max(CT_TRIP_TOL_V, CT_RAMP_TOL * lag)
            compare(f"{p.label} trip {k}", "trip_v", t[k], m[k], tol, False)
        for s in ("s", "f"):
            compare(f"{p.label} hysteresis ({s})", "hys_rel", t[f"up_{s}"] - t[f"dn_{s}"],
                    m[f"up_{s}"] - m[f"dn_{s}"], CT_TOL, True)
        for k in CT_CHECK_K:
            for d in ("dr", "df"):
                compare(f"{p.label} delay {d} od={CT_ODS_V[k]*1e3:g} mV", "delay_rel",
                        t[d][k], m[d][k], CT_TOL, True)
        for k in ("iq_hi", "iq_lo"):
            compare(f"{p.label} {k}", "iq_rel", t[k], m[k], CT_TOL, True)
    res.max_error = worst
    res.models = dict(zip((p.label for p in points), models))
    return res

"""The 2xVDD buffer: data rate, slew, duty, non-overlap gap and the detector code judged by the
slew it gives, over PVT in both VDDIO modes; overstress, leakage and VD spike through the pad
side's measurements (char/buffer_pad.py).

Closed loop in two steps: the transistor-level PVT detector (char/pvt_detector.measure) gives its
code at every point; the buffer is then simulated at that same point with that code at its code
ports (OutputBuffer). "Without compensation" holds the typical code (PF = NF = 1, PS = NS = 0:
leg b on, leg c off) at every point: the buffer a fixed design for the typical corner would be.

Pattern per point and mode: 1010 for four periods (two in the short form: slew, duty), then PRBS7
(full form: all 127 bits) or, in the short form, a 19-bit stress sequence holding PRBS7's longest runs next to
isolated bits (the worst inter-symbol cases). 10 ns unit interval, 100 ps input edges.

Definitions, kept throughout:
- slew: 0.6 VDDIO / (t80 - t20) of each pad edge of the 1010 part; the row is the edge with the
  least margin to 0.4..2.0 V/ns over every point and mode.
- duty: pad high time between 50 % crossings over the 1010 period (20 ns), worst period.
- data rate: every bit must take the pad past 80 % (a 1) or 20 % (a 0) of VDDIO before the next
  bit's transition leaves the other level; the eye (folded at the UI on the mean 50 % crossing
  grid) gives height (at its centre) and width (UI less peak-to-peak 50 % jitter). The row's
  value is 1 / (longest 20-80 % transition + peak-to-peak jitter), the rate at which the
  slowest measured bit would still resolve; 0 if any bit failed at 100 Mb/s.
- non-overlap gap: a leg device conducts while |VGS| > |Vth| of a lone device of its flavour and
  finger at that corner (|VDS| = 0.1 V, VBS = 0). Per pad edge, the time from the last enabled
  off-going leg leaving conduction to the first enabled on-going leg entering it; the row is
  the smallest over the pattern, the points and the modes.
- crowbar: the largest current that flows through both stacks at once: min(sum |I(MP1a/b/c)|,
  sum |I(MN1a/b/c)|), the legs' channel currents from VDDIO and into vss (the always-on devices
  also carry the mid nodes' charge as the pad moves; the legs carry only what leaves a rail).
- detector code: a point is right when its detector code gives slews inside 0.4..2.0 V/ns on
  both edges in both modes (full form: all 45 points; the short form runs three).
"""
from __future__ import annotations

import json
import math
import statistics
from dataclasses import dataclass
from pathlib import Path

from uxio.char import buffer_pad as bp
from uxio.char import pvt_detector as pvtc
from uxio.char._common import write_netlist
from uxio.circuit.buffer import Buffer
from uxio.configs import Config
from uxio.faults import buffer_pad as fb
from uxio.hand.sizing import sized_for
from uxio.layout.buffer import area_report, layout_buffer
from uxio.sim.ngspice import Job, SimulationError, model_lib_line, render, run_jobs
from uxio.sim.pvt import Pvt, pvt_points
from uxio.spec.results import Fault, Figure, Results, RowResult
from uxio.views.spice import netlist

BLOCK = "buffer"
AFTER = ("pvt_detector",)  # its code map, when measured on the same netlist, is reused
UI_S = 10e-9
EDGE_S = 100e-12
RAMP_S = 100e-9        # power-up: every source rises from 0 (see benches/buffer_tran.cir)
T0_S = 500e-9          # first data edge: the bias rails settle in ~400 ns at tt
STEP_S = 20e-12        # linearized sample of the written waveforms
TMAX_S = 250e-12       # largest internal time step (the edges set their own)
MODES = ("3.6", "1.8")
LEGS = "abc"
TYPICAL = {"ps": 0, "pf": 1, "ns": 0, "nf": 1}
SR_WINDOW = (0.4, 2.0)


def block(cfg: Config) -> Buffer:
    return Buffer(out=sized_for(cfg))  # the generator's sizing for cfg's load (hand/sizing.py)


def prefix(form: str) -> list[int]:
    """The 1010 part (slew, duty): four periods in the full form, two in the short."""
    return [1, 0] * (4 if form == "full" else 2)


def pattern(form: str) -> list[int]:
    return prefix(form) + (bp.prbs7() if form == "full" else list(bp.SHORT_STRESS))


def supplies(cfg: Config, mode: str, scale: float) -> tuple[float, float]:
    """(VDD_int, VDDIO): a supply corner moves both together."""
    vio = 3.6 if mode == "3.6" else 1.8
    return cfg.vdd_int_v * scale, vio * scale


def din_pwl(bits: list[int], vdd: float) -> str:
    pts, cur = [(0.0, 0.0)], 0
    for k, b in enumerate(bits):
        if b != cur:
            t = T0_S + k * UI_S
            pts += [(t, cur * vdd), (t + EDGE_S, b * vdd)]
            cur = b
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in pts) + ")"


def short_points(cfg: Config) -> list[Pvt]:
    """Typical and the two extremes the hand analysis names for the edge rate: slow devices at
    low supply in the cold (pfets weakest cold), fast devices at high supply in the cold; and
    the fastest edge the slew dataset measured (views/default/buffer_sr.csv): fs at high supply
    in the cold, a fast pfet on which the detector's P code stays typical (leg b on), 2.7 V/ns
    rising in the 3.6 V mode. The hand analysis missed it; the short form must not."""
    lo, hi = 1 - cfg.vdd_tol, 1 + cfg.vdd_tol
    cold = min(cfg.temps_c)
    return [Pvt("tt", 1.0, 27.0), Pvt("ss", lo, cold), Pvt("ff", hi, cold), Pvt("fs", hi, cold)]


def leg_devices(buf: Buffer):
    """Flavour, finger width and length of the pull-up and pull-down leg devices (for Vth)."""
    stage = buf.out.stage
    by = {i.name: i.cell for i in stage.instances()}
    return by["MP1a"], by["MN1a"]


# --- waveform analysis ---------------------------------------------------------------------------
@dataclass
class Wave:
    t: list[float]
    cols: dict[str, list[float]]


def read_wave(path: Path) -> Wave:
    names = ["pad", "gp_a", "gp_b", "gp_c", "gn_a", "gn_b", "gn_c", "iup", "idn", "vd"]
    t: list[float] = []
    cols: dict[str, list[float]] = {n: [] for n in names}
    for line in path.read_text().splitlines():
        v = line.split()
        if len(v) < 2 * len(names):
            continue
        t.append(float(v[0]))
        for k, n in enumerate(names):
            cols[n].append(float(v[2 * k + 1]))
    return Wave(t, cols)


def crossings(t: list[float], y: list[float], level: float, rising: bool) -> list[float]:
    out = []
    for k in range(1, len(y)):
        a, b = y[k - 1] - level, y[k] - level
        if (a < 0 <= b) if rising else (a > 0 >= b):
            out.append(t[k - 1] + (t[k] - t[k - 1]) * a / (a - b))
    return out


def first_after(ts: list[float], t0: float) -> float:
    for x in ts:
        if x >= t0:
            return x
    return math.inf


def analyse(w: Wave, bits: list[int], vddio: float, vtp: float, vtn: float, code: dict,
            n1010: int = 8) -> dict:
    """Every figure of one run; the first n1010 bits are the 1010 part."""
    t, pad = w.t, w.cols["pad"]
    lo, mid, hi = 0.2 * vddio, 0.5 * vddio, 0.8 * vddio
    up = {lv: crossings(t, pad, lv, True) for lv in (lo, mid, hi)}
    dn = {lv: crossings(t, pad, lv, False) for lv in (lo, mid, hi)}
    edges = []  # per data transition: start of the bit, rising?, t20, t50, t80 (in its order)
    prev = 0
    for k, b in enumerate(bits):
        if b == prev:
            continue
        tb = T0_S + k * UI_S
        if b:
            t_a, t_m, t_b = (first_after(up[lv], tb) for lv in (lo, mid, hi))
        else:
            t_a, t_m, t_b = (first_after(dn[lv], tb) for lv in (hi, mid, lo))
        edges.append({"k": k, "tb": tb, "rise": bool(b), "t_start": t_a, "t50": t_m, "t_end": t_b})
        prev = b
    sr = [0.6 * vddio / (e["t_end"] - e["t_start"]) * 1e-9 for e in edges if e["k"] < n1010]
    sr_r = [s for s, e in zip(sr, edges) if e["rise"]]
    sr_f = [s for s, e in zip(sr, edges) if not e["rise"]]
    duty = [100 * (edges[i + 1]["t50"] - edges[i]["t50"]) / (2 * UI_S)
            for i in range(len(edges) - 1) if edges[i]["rise"] and edges[i + 1]["k"] < n1010]
    # data rate: each transition done before the next one starts
    resolved = all(math.isfinite(e["t_end"]) for e in edges) and all(
        edges[i]["t_end"] <= edges[i + 1]["t_start"] for i in range(len(edges) - 1))
    lat = statistics.fmean(e["t50"] - e["tb"] for e in edges)
    jit = [e["t50"] - e["tb"] - lat for e in edges]
    jpp = max(jit) - min(jit)
    t_tr = max(e["t_end"] - e["t_start"] for e in edges)
    # eye: pad at the centre of every bit (UI/2 after the mean crossing grid)
    highs, lows = [], []
    for k, b in enumerate(bits):
        tc = T0_S + k * UI_S + lat + UI_S / 2
        v = _at(t, pad, tc)
        (highs if b else lows).append(v)
    eye_h = min(highs) - max(lows)
    # non-overlap gaps: enabled legs only
    en_p = {"a": True, "b": bool(code["pf"]), "c": bool(code["pf"] and code["ps"])}
    en_n = {"a": True, "b": bool(code["nf"]), "c": bool(code["nf"] and code["ns"])}
    thr_p = vddio - vtp
    gp_off = {x: crossings(t, w.cols[f"gp_{x}"], thr_p, True) for x in LEGS if en_p[x]}
    gp_on = {x: crossings(t, w.cols[f"gp_{x}"], thr_p, False) for x in LEGS if en_p[x]}
    gn_on = {x: crossings(t, w.cols[f"gn_{x}"], vtn, True) for x in LEGS if en_n[x]}
    gn_off = {x: crossings(t, w.cols[f"gn_{x}"], vtn, False) for x in LEGS if en_n[x]}
    gaps = []
    for e in edges:
        tb = e["tb"]
        if e["rise"]:   # pull-down leaves, pull-up enters
            off = max(first_after(v, tb) for v in gn_off.values())
            on = min(first_after(v, tb) for v in gp_on.values())
        else:
            off = max(first_after(v, tb) for v in gp_off.values())
            on = min(first_after(v, tb) for v in gn_on.values())
        gaps.append(max(on - off, -UI_S))  # a leg that never moved: no gap at all
    k0 = next(k for k, x in enumerate(t) if x >= T0_S - UI_S)  # after power-up
    crowbar = max(min(a, b) for a, b in zip(w.cols["iup"][k0:], w.cols["idn"][k0:]))
    return {"sr_rise": sr_r, "sr_fall": sr_f, "duty_pct": duty, "resolved": resolved,
            "latency_s": lat, "jitter_pp_s": jpp, "t_transition_s": t_tr,
            "f_max_mhz": 1e-6 / (t_tr + jpp) if resolved else 0.0,
            "eye_height_v": eye_h, "eye_width_s": UI_S - jpp, "gap_s": min(gaps),
            "gaps_s": gaps, "crowbar_a": crowbar, "vd_settled_v": _at(t, w.cols["vd"], T0_S - UI_S)}


def _at(t: list[float], y: list[float], x: float) -> float:
    k = min(max(1, int((x - t[0]) / (t[1] - t[0]))), len(t) - 1)
    while k < len(t) - 1 and t[k] < x:
        k += 1
    f = (x - t[k - 1]) / (t[k] - t[k - 1])
    return y[k - 1] + f * (y[k] - y[k - 1])


# --- benches -------------------------------------------------------------------------------------
def _dev_current(path: str, model: str) -> str:
    return f"@m.{path}.m{model}[id]"


def tran_job(cfg: Config, buf: Buffer, net: Path, sub: str, pt: Pvt, mode: str,
             runs: list[tuple[dict, list[int], Path]], label: str) -> Job:
    """One deck, one point and mode; runs = (code, bits, wave file) each, in turn."""
    vdd, vio = supplies(cfg, mode, pt.vdd_scale)
    stage = {i.name: i.cell for i in buf.out.stage.instances()}
    cur = {d: _dev_current(f"xdut.xxos.x{d.lower()}", stage[d].model)
           for side in ("MP1", "MN1") for d in (side + x for x in LEGS)}
    i_up = " + ".join(f"abs({cur['MP1' + x]})" for x in LEGS)
    i_dn = " + ".join(f"abs({cur['MN1' + x]})" for x in LEGS)
    ctl = []
    for k, (code, bits, wave) in enumerate(runs):
        ctl += [f"alterparam {n}v={code[n] * vdd:.6g}" for n in ("ps", "pf", "ns", "nf")]
        # reset drops the save list: the device currents are saved again for every run
        ctl += ["reset", "save all " + " ".join(cur.values()),
                f"tran {STEP_S:.6g} {T0_S + (len(bits) + 1) * UI_S:.6g} 0 {TMAX_S:.6g}",
                "linearize",
                f"let iup = {i_up}", f"let idn = {i_dn}",
                f"meas tran vd0 find v(xdut.vd) at={T0_S - UI_S:.6g}",
                f'echo "@@ run {k} vd $&vd0"',
                f"wrdata {wave} v(pad) v(xdut.gp_a) v(xdut.gp_b) v(xdut.gp_c) v(xdut.gn_a) "
                "v(xdut.gn_b) v(xdut.gn_c) iup idn v(xdut.vd)",
                "destroy all"]
    deck = render("buffer_tran.cir", models=model_lib_line(pt.corner), netlist=net, subckt=sub,
                  temp_c=pt.temp_c, vddio_v=vio, vdd_v=vdd, din_pwl=din_pwl(
                      max((r[1] for r in runs), key=len), vdd),
                  load_f=cfg.load_f, ramp_s=RAMP_S, runs="\n".join(ctl))
    return Job(label, deck, len(runs))


def vth_jobs(cfg: Config, buf: Buffer, corners: tuple[str, ...] | None = None) -> list[Job]:
    mp, mn = leg_devices(buf)
    wl = lambda d: (d.w_um / d.nf) / d.l_um  # noqa: E731
    return [Job(c, render("buffer_vth.cir", models=model_lib_line(c), n_model=mn.model,
                          n_w_um=mn.w_um / mn.nf, n_l_um=mn.l_um, p_model=mp.model,
                          p_w_um=mp.w_um / mp.nf, p_l_um=mp.l_um,
                          i_n_a=100e-9 * wl(mn), i_p_a=100e-9 * wl(mp),
                          temps_c=" ".join(f"{t:g}" for t in cfg.temps_c)), 2 * len(cfg.temps_c))
            for c in (corners or cfg.corners)]


def mc_job(cfg: Config, buf: Buffer, net: Path, sub: str, code: dict, runs: int,
           seed: int) -> Job:
    vdd, vio = supplies(cfg, "3.6", 1.0)
    return Job(f"mc tt_mm seed={seed} x{runs}", render(
        "buffer_mc.cir", models=model_lib_line("tt_mm"), netlist=net, subckt=sub, temp_c=27.0,
        vddio_v=vio, vdd_v=vdd, din_pwl=din_pwl([1, 0] * 4, vdd),
        **{f"{k}_v": code[k] * vdd for k in ("ps", "pf", "ns", "nf")},
        load_f=cfg.load_f, seed=seed, runs=runs, step_s=STEP_S, tmax_s=TMAX_S,
        tstop_s=T0_S + 7 * UI_S, vmid=0.5 * vio, t_a=T0_S + UI_S + 1e-9,
        t_b=T0_S + 5 * UI_S + 1e-9, ramp_s=RAMP_S, t_settled_s=T0_S - UI_S), runs)


def _key(p: dict | Pvt) -> tuple:
    if isinstance(p, Pvt):
        return (p.corner, round(p.vdd_scale, 4), float(p.temp_c))
    return (p["corner"], round(p["vdd_scale"], 4), float(p["temp_c"]))


def _cond(p: dict) -> dict:
    return {k: p[k] for k in ("corner", "vdd_scale", "temp_c", "mode")}


def sr_margin(sr: float) -> float:
    lo, hi = SR_WINDOW
    return min(sr / lo - 1, 1 - sr / hi)


def detector_codes(cfg: Config, build: Path, buf: Buffer, pts: list[Pvt]) -> dict[tuple, dict]:
    """The detector's steady code at each of pts (key -> point): from the pvt_detector block's
    own results when they were measured on this very netlist (its results.json), the rest
    measured here, on the detector's continuous-operation bench."""
    own = build / cfg.name / pvtc.BLOCK
    have: dict[tuple, dict] = {}
    try:
        res = json.loads((own / "results.json").read_text())
        if (own / "dut.spice").read_text() == netlist(buf.pvt):
            have = {_key(p): p for p in res["points"] if "ps" in p and "corner" in p}
    except (OSError, ValueError, KeyError):
        pass
    missing = [p for p in dict.fromkeys(pts) if _key(p) not in have]
    if missing:
        have.update({_key(p): p for p in pvtc.measure(cfg, build / cfg.name / BLOCK, buf.pvt,
                                                      missing)})
    return have

def characterize(cfg: Config, form: str, build: Path, dut: Buffer | None = None) -> Results:
    buf = dut or block(cfg)
    out = build / cfg.name / BLOCK
    waves = out / "waves"
    waves.mkdir(parents=True, exist_ok=True)
    write_netlist(buf, out)  # the block as characterized: what the staleness check compares
    net, sub = write_netlist(buf.out, out, "output_buffer.spice")  # what the benches simulate

    # the detector's code at every point, and the leg devices' thresholds
    pts = short_points(cfg) if form == "short" else pvt_points(cfg, "full")
    det = detector_codes(cfg, build, buf, pts + [Pvt("tt", 1.0, 27.0)])
    vth: dict[tuple, dict] = {}
    vjobs = vth_jobs(cfg, buf, tuple(dict.fromkeys(p.corner for p in pts)))
    for job, recs in zip(vjobs, run_jobs(vjobs, f"{BLOCK} vth")):
        for r in recs:
            vth.setdefault((job.label, float(r["temp"])), {})["n" if r["n"] else "p"] = r["vth"]

    bits, bits_nc = pattern(form), prefix(form)
    jobs, meta = [], []
    for p in pts:
        d = det[_key(p)]
        code = {k: int(d[k]) for k in ("ps", "pf", "ns", "nf")}
        for mode in MODES:
            runs = []
            for comp, c, b in (("comp", code, bits), ("nocomp", TYPICAL, bits_nc)):
                wave = (waves / f"{p.corner}_{p.vdd_scale:.2f}_{p.temp_c:g}_{mode}_{comp}.txt")
                runs.append((c, b, wave.resolve()))
                meta.append((p, mode, comp, c, b, wave))
            jobs.append(tran_job(cfg, buf, net, sub, p, mode, runs, f"{p.label} {mode} V"))
    runs = min(cfg.mc_runs_short, 10) if form == "short" else cfg.mc_runs_full
    tt = det[("tt", 1.0, 27.0)]
    tt_code = {k: int(tt[k]) for k in ("ps", "pf", "ns", "nf")}
    # two processes, seeds seed and seed + 1, half the runs each (fixed seeds: repeatable)
    half = [runs // 2, runs - runs // 2]
    jobs += [mc_job(cfg, buf, net, sub, tt_code, n, cfg.seed + k) for k, n in enumerate(half)]
    os_jobs, lk_pts, lk_jobs = pad_jobs(cfg, buf, form, out, net, sub)
    # the longest decks (overstress) first, so that the pool ends together
    recs_all = run_jobs([Job(j.point.label + " overstress", j.deck, j.expect) for j in os_jobs]
                        + jobs + lk_jobs, BLOCK)
    n_os = len(os_jobs)
    recs = recs_all[n_os:n_os + len(jobs)]
    tran_os = [bp.parse_transient(j, r) for j, r in zip(os_jobs, recs_all[:n_os])]
    *leak, leak_mp18 = bp.leakage_results(lk_pts, recs_all[n_os + len(jobs):])

    points = []
    flat = [r for rs in recs[:-2] for r in rs]
    for (p, mode, comp, code, b, wave), r in zip(meta, flat):
        vio = supplies(cfg, mode, p.vdd_scale)[1]
        check_vd(r["vd"], mode, vio, f"{p.label} {mode} V")
        vt = vth[(p.corner, float(p.temp_c))]
        vtp, vtn = vt["p"], vt["n"]
        a = analyse(read_wave(wave), b, vio, vtp, vtn, code, len(prefix(form)))
        points.append({**p.as_dict(), "mode": mode, "comp": comp, "code": code,
                       "vtp_v": vtp, "vtn_v": vtn, "vd_v": r["vd"], "wave": wave.name,
                       **{k: v for k, v in a.items()}})
    res = Results(BLOCK, cfg.name, form, points=points)
    comp = [q for q in points if q["comp"] == "comp"]
    nocomp = [q for q in points if q["comp"] == "nocomp"]

    # slew rate with compensation: the edge with the least margin to the window
    edges = [(sr, q, e) for q in comp for e, key in (("rise", "sr_rise"), ("fall", "sr_fall"))
             for sr in q[key]]
    sr, q, e = min(edges, key=lambda x: sr_margin(x[0]))
    res.rows.append(RowResult("slew_rate", round(sr, 4), "V/ns", {**_cond(q), "edge": e,
                                                                   "code": q["code"]}))
    for name, sel in (("with", comp), ("without", nocomp)):
        for m in MODES:
            v = [s for qq in sel if qq["mode"] == m for s in qq["sr_rise"] + qq["sr_fall"]]
            res.figures.append(Figure(f"slew {name} compensation, {m} V mode: min..max",
                                      round(min(v), 4), "V/ns", {"max": round(max(v), 4)}))
    res.figures += spread_figures(comp, nocomp)

    # duty cycle over 1010 (worst period)
    dq = max(comp, key=lambda q: max(abs(x - 50) for x in q["duty_pct"]))
    dv = max(dq["duty_pct"], key=lambda x: abs(x - 50))
    res.rows.append(RowResult("duty_cycle", round(dv, 3), "%", _cond(dq)))

    # data rate and eye
    fq = min(comp, key=lambda q: q["f_max_mhz"])
    res.rows.append(RowResult("data_rate", round(fq["f_max_mhz"], 2), "MHz",
                              {**_cond(fq), "pattern": "PRBS7" if form == "full" else
                               "1010 + PRBS7 runs", "eye_height_v": round(fq["eye_height_v"], 3),
                               "eye_width_ns": round(fq["eye_width_s"] * 1e9, 3)}))
    eh = min(comp, key=lambda q: q["eye_height_v"] / supplies(cfg, q["mode"], q["vdd_scale"])[1])
    ew = min(comp, key=lambda q: q["eye_width_s"])
    res.figures.append(Figure("eye height at 100 Mb/s (fraction of VDDIO)", round(
        eh["eye_height_v"] / supplies(cfg, eh["mode"], eh["vdd_scale"])[1], 4), "", _cond(eh)))
    res.figures.append(Figure("eye width at 100 Mb/s", round(ew["eye_width_s"] * 1e9, 4), "ns",
                              _cond(ew)))

    # non-overlap gap
    gq = min(comp, key=lambda q: q["gap_s"])
    res.rows.append(RowResult("nonoverlap_gap", round(gq["gap_s"] * 1e12, 2), "ps",
                              {**_cond(gq), "vtp_v": round(gq["vtp_v"], 3),
                               "vtn_v": round(gq["vtn_v"], 3)}))
    cq = max(comp, key=lambda q: q["crowbar_a"])
    res.figures.append(Figure("crowbar current (both stacks at once)", round(
        cq["crowbar_a"] * 1e3, 4), "mA", _cond(cq)))

    # detector code judged by the slew it gives (all 45 points in the full form)
    judged = {}
    for q in comp:
        ok = all(SR_WINDOW[0] <= s <= SR_WINDOW[1] for s in q["sr_rise"] + q["sr_fall"])
        judged[_key(q)] = judged.get(_key(q), True) and ok
    if form == "full":
        wrong = [f"{k[0]}/{k[1]:g}VDD/{k[2]:g}C" for k, ok in judged.items() if not ok]
        res.rows.append(RowResult("detector_code", float(sum(judged.values())), "points",
                                  {"total": len(judged), "wrong": wrong}))
    else:
        res.figures.append(Figure("detector code right by slew (short form points)",
                                  float(sum(judged.values())), "points",
                                  {"total": len(judged)}))

    # Monte Carlo duty at the typical point
    mc = recs[-2] + recs[-1]
    for r in mc:
        check_vd(r["vd"], "3.6", supplies(cfg, "3.6", 1.0)[1], f"mc run {r['run']:g}")
    duties = [100 * r["duty"] for r in mc]
    res.figures.append(Figure("MC duty cycle, 3.6 V mode: mean", round(statistics.fmean(duties), 3),
                              "%", {"corner": "tt_mm", "seeds": [cfg.seed, cfg.seed + 1], "runs": runs,
                                    "sigma": round(statistics.stdev(duties), 4),
                                    "min": round(min(duties), 3), "max": round(max(duties), 3)}))
    res.points.append({"mc_seed": cfg.seed, "mc_duty_pct": duties})
    if max(abs(x - 50) for x in duties) > abs(dv - 50):
        w = max(duties, key=lambda x: abs(x - 50))
        res.rows[[r.id for r in res.rows].index("duty_cycle")] = RowResult(
            "duty_cycle", round(w, 3), "%", {"corner": "tt_mm", "seeds": [cfg.seed, cfg.seed + 1],
                                             "runs": runs, "mode": "3.6"})
    pad_rows, pad_figs = bp.rows(tran_os, leak)
    res.rows += pad_rows
    res.figures += pad_figs
    res.rows.append(area_row(buf))
    res.faults.append(Fault(fb.MP18_OPEN, "leakage", round(leak_mp18["leak_ua"], 4), "uA",
                            leak_mp18["label"]))
    res.points += [bp.flat_record(r, "overstress") for r in tran_os] + \
        [bp.flat_record(r, "leakage") for r in leak]
    return res


def pad_jobs(cfg: Config, buf: Buffer, form: str, out: Path, net: Path, sub: str):
    """Overstress and VD spike on the whole OutputBuffer (its own drivers, every leg switching:
    the fastest edges) at the overstress points, and pad leakage in receive on its pad side
    (every leg gate at its off rail, as OE low leaves them). The full form adds the short
    points at VDDIO 3.96 V (reported as extra figures, not the row)."""
    data, ramp_s = (tuple(bp.prbs7()), 1e-6) if form == "full" else (bp.SHORT_STRESS, 0.5e-6)
    pts = bp.points(cfg, form) + (bp.points(cfg, "short", 3.96) if form == "full" else [])
    os_jobs = [bp.transient_job(p, buf.out, net, sub, bp.Stimulus(
        vddio_v=p.vddio_v, vddi_v=p.vddi_v, data=data, ramp_s=ramp_s), cfg.load_f) for p in pts]
    pad = bp.PadSide(stage=buf.out.stage, detector=buf.out.vddio_det)
    pnet, psub = write_netlist(pad, out, "pad_side.spice")
    lk_pts = bp.leakage_points(cfg, form) + (bp.leakage_points(cfg, "short", 3.96)
                                             if form == "full" else [])
    lk_jobs = [Job(p.label + " leakage", bp.leakage_deck(p, pnet, psub), 1) for p in lk_pts]
    # the planted fault the leakage row must catch, at the leakiest short-form point
    fnet, fsub = write_netlist(fb.mp18_open(pad), out, "pad_side_mp18_open.spice")
    f_pt = bp.leakage_points(cfg, "short")[-1]
    lk_jobs.append(Job(f"{f_pt.label} leakage, MP18 opened", bp.leakage_deck(f_pt, fnet, fsub), 1))
    return os_jobs, lk_pts + [f_pt], lk_jobs


def area_row(buf: Buffer) -> RowResult:
    """The whole buffer's generated layout (every block, no pad): its bounding box, with the
    MiM plate area its dataclasses ask for (a floor no floorplan goes under) beside it."""
    rep = area_report(layout_buffer(buf), buf)
    big = max(rep["units"], key=lambda u: u["area_mm2"])
    return RowResult("area", round(rep["top_area_mm2"], 5), "mm2", {
        "layout": f"{rep['top_w_um']:.1f} x {rep['top_h_um']:.1f} um bounding box",
        "units_sum_mm2": rep["units_sum_mm2"], "mim_plates_mm2": rep["mim_plates_mm2"],
        "largest_unit": f"{big['unit']} {big['area_mm2']:.4f} mm2"}, "extracted")


def check_vd(vd: float, mode: str, vddio: float, label: str) -> None:
    """VD at the start of a run: VDDIO/2 in the 3.6 V mode, 0 in the 1.8 V mode. Anything else
    is an operating point the circuit cannot be in (a solver branch, not a figure)."""
    want = vddio / 2 if mode == "3.6" else 0.0
    if abs(vd - want) > 0.25:
        raise SimulationError(f"buffer {label}: VD starts at {vd:.3f} V, not {want:.2f} V: "
                              "a spurious operating point")


def spread_figures(comp: list[dict], nocomp: list[dict]) -> list[Figure]:
    """The paper's improvement (its 49.2 % / 37.5 %): slew with compensation over slew without
    at the slowest point, less one; and the spread max/min over the points, with and without."""
    out = []
    for m in MODES:
        for e in ("sr_rise", "sr_fall"):
            w = {(_key(q)): min(q[e]) for q in comp if q["mode"] == m}
            wo = {(_key(q)): min(q[e]) for q in nocomp if q["mode"] == m}
            slow = min(wo, key=wo.get)
            imp = 100 * (w[slow] / wo[slow] - 1) if wo[slow] > 0 else math.inf
            edge = "rise" if e == "sr_rise" else "fall"
            out.append(Figure(f"slew improvement at the slowest point, {m} V {edge}",
                              round(imp, 2), "%", {"point": "/".join(map(str, slow)),
                                                   "with": round(w[slow], 4),
                                                   "without": round(wo[slow], 4)}))
            ratio = lambda d: max(d.values()) / min(d.values()) if min(d.values()) > 0 \
                else math.inf  # noqa: E731
            out.append(Figure(f"slew spread max/min, {m} V {edge}", round(ratio(w), 4), "",
                              {"without": round(ratio(wo), 4)}))
    return out


# --- datasheet plots -----------------------------------------------------------------------------
def plots(res: dict, folder: Path) -> list[Path]:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out: list[Path] = []
    pts = [p for p in res["points"] if "mode" in p]
    comp = [p for p in pts if p["comp"] == "comp"]
    waves = folder / "waves"

    # slew per point, with and without compensation
    fig, axes = plt.subplots(1, 2, figsize=(13, 4.8), sharey=True)
    for ax, m in zip(axes, MODES):
        for comp_k, mk, lab in (("comp", "o", "with compensation"), ("nocomp", "x", "without")):
            sel = [p for p in pts if p["mode"] == m and p["comp"] == comp_k]
            x = range(len(sel))
            ax.plot(x, [min(p["sr_rise"]) for p in sel], mk, color="C0", label=f"rise, {lab}")
            ax.plot(x, [min(p["sr_fall"]) for p in sel], mk, color="C1", label=f"fall, {lab}")
        ax.axhspan(*SR_WINDOW, color="g", alpha=0.08)
        labels = [f"{p['corner']} {p['vdd_scale']:.1f} {p['temp_c']:g}C" for p in sel]
        ax.set_xticks(list(range(len(sel))), labels, rotation=90, fontsize=6)
        ax.set_title(f"Slew 20-80 % at the pad, 20 pF, VDDIO {m} V mode")
        ax.set_ylabel("V/ns")
    axes[0].legend(fontsize=7)
    fig.tight_layout()
    out.append(_save(fig, folder / "buffer_slew.png"))

    # pad waveforms at the extreme corners (slowest and fastest slew), both modes
    fig, axes = plt.subplots(2, 1, figsize=(12, 7))
    for ax, m in zip(axes, MODES):
        sel = [p for p in comp if p["mode"] == m]
        for p in (min(sel, key=lambda q: min(q["sr_rise"] + q["sr_fall"])),
                  max(sel, key=lambda q: max(q["sr_rise"] + q["sr_fall"]))):
            w = read_wave(waves / p["wave"])
            ax.plot([t * 1e9 for t in w.t], w.cols["pad"],
                    label=f"{p['corner']} {p['vdd_scale']:.2f} VDD {p['temp_c']:g} C")
        ax.set_title(f"Pad, VDDIO {m} V mode (first 100 ns of data, after power-up)")
        ax.set_xlim(T0_S * 1e9 - 10, T0_S * 1e9 + 90)
        ax.set_xlabel("ns from power-up")
        ax.legend(fontsize=7)
    fig.tight_layout()
    out.append(_save(fig, folder / "buffer_pad_extremes.png"))

    # eye diagrams: the worst-eye point of each mode
    fig, axes = plt.subplots(1, 2, figsize=(12, 4.5))
    for ax, m in zip(axes, MODES):
        sel = [p for p in comp if p["mode"] == m]
        p = min(sel, key=lambda q: q["eye_height_v"])
        w = read_wave(waves / p["wave"])
        t0 = T0_S + 8 * UI_S + p["latency_s"] - UI_S / 2   # after the 1010 part
        dt = w.t[1] - w.t[0]
        n = int(2 * UI_S / dt)
        k = int((t0 - w.t[0]) / dt)
        while k + n < len(w.t):
            ax.plot([(w.t[k + i] - w.t[k]) * 1e9 for i in range(n)], w.cols["pad"][k:k + n],
                    color="C0", lw=0.5, alpha=0.4)
            k += int(UI_S / dt)
        ax.set_title(f"Eye, VDDIO {m} V, {p['corner']} {p['vdd_scale']:.2f} VDD {p['temp_c']:g} C"
                     f": {p['eye_height_v']:.2f} V x {p['eye_width_s'] * 1e9:.2f} ns")
        ax.set_xlabel("ns (two unit intervals)")
    fig.tight_layout()
    out.append(_save(fig, folder / "buffer_eye.png"))

    mc = next((p for p in res["points"] if "mc_duty_pct" in p), None)
    if mc:
        fig, ax = plt.subplots(figsize=(6, 4))
        ax.hist(mc["mc_duty_pct"], bins=15)
        ax.set_xlabel("duty cycle (%)")
        ax.set_title(f"Monte Carlo tt_mm, seeds {mc['mc_seed']} and {mc['mc_seed'] + 1}, 3.6 V mode")
        fig.tight_layout()
        out.append(_save(fig, folder / "buffer_mc_duty.png"))
    return out


def _save(fig, path: Path) -> Path:
    import matplotlib.pyplot as plt
    fig.savefig(path, dpi=90)
    plt.close(fig)
    return path

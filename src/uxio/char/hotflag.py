"""Hot flag: trip temperature up and down (so the flag's hysteresis in kelvin), its spread over
process corners at nominal VDD, and its shift with VDD (held small: vref is I*R, not a VDD
fraction).

benches/hotflag_temp.cir (one process per corner, every corner at VDD nominal and +-tol in
both forms) reads vref - VBE from a DC sweep of temperature and the comparator's up and down
trips from a slow input ramp at the temperature where vref = VBE (a DC sweep of temperature
jumps between the two branches of the comparator's loop). The short form sweeps 20..150 C in 1 K steps
(the flag trips near 105 C; 27 C is kept for the bias point), the full form -40..150 C in
0.25 K steps. The block has no spec row of its own; its figures are held by tests/test_hotflag.py.

Start-up (benches/hotflag_startup.cir, one process per corner, VDD looped inside): operating
point, DC temperature sweep -40..150 C, loop cut (the only DC solution is the on-state) and a
supply ramp from 0 V, for both references of the block. Short form at ss and ff (the corners
where a DC temperature sweep had landed on the zero-current state), full form at every corner.
The trip without the start-up (faults.hotflag.without_startup, on-state) at tt/ss/ff nominal
VDD gives the start-up's move of the trip.

Mismatch (benches/hotflag_mc.cir, tt_mm, fixed seeds, two processes): each run reads the
block's own comparator's trips, so its offset is in the trip. Short form MC_RUNS_SHORT runs,
full form the configuration's full count. Target held by the tests: the rising trip's 3 sigma
within MC_3SIGMA_K of its mean and every run within MC_WINDOW_C (circuit/hotflag.py says why).
"""
from __future__ import annotations

import statistics
from pathlib import Path

from uxio.char import ctcomp as char_ct
from uxio.char._common import write_netlist
from uxio.circuit.hotflag import HotFlag
from uxio.configs import Config
from uxio.faults.hotflag import without_startup
from uxio.hand import hotflag as hand
from uxio.sim.ngspice import Job, model_lib_line, render, run_jobs
from uxio.spec.results import Figure, Results
from uxio.views.spice import SubcktNames

BLOCK = "hotflag"
# (low, high, step) of the temperature sweep per form
SWEEP_C = {"short": (20.0, 150.0, 1.0), "full": (-40.0, 150.0, 0.25)}
# Start-up: temperature range of its DC sweep and power-up / loop-cut ends; cut step per form.
STARTUP_T_C = (-40.0, 150.0, 5.0)
STARTUP_CUT_STEP_V = {"short": 0.02, "full": 0.01}
STARTUP_CORNERS_SHORT = ("ss", "ff")
RISE_S = 10e-6  # supply ramp 0 -> VDD
POWERUP_END_S = 40e-6
POWERUP_STEP_S = 0.2e-6
NO_STARTUP_CORNERS = ("tt", "ss", "ff")
# Mismatch Monte Carlo of the trip: runs, processes, DC sweep, injected-current ramp.
MC_RUNS_SHORT = 10
MC_PARTS = 2
MC_SWEEP_C = (40.0, 170.0, 2.0)  # d(T) is smooth: measure interpolates between 2 K steps
MC_I_SPAN_A = 50e-9  # x about 0.8 Mohm of string: +-40 mV, past any trip and offset
MC_RAMP_V_PER_S = 100.0  # trips within 0.1 K of the 25 V/s ramp (measured on 4 runs)
MC_TSTEP_S = 2e-6
MC_3SIGMA_K = 10.0
MC_WINDOW_C = (90.0, 120.0)


def block(cfg: Config) -> HotFlag:
    return HotFlag()


def scales(cfg: Config) -> tuple[float, ...]:
    return (1 - cfg.vdd_tol, 1.0, 1 + cfg.vdd_tol)


def deck(cfg: Config, dut: HotFlag, net: Path, corner: str, vdds: tuple[float, ...],
         form: str) -> str:
    t_lo, t_hi, t_step = SWEEP_C[form]
    return render("hotflag_temp.cir", models=model_lib_line(corner), netlist=net,
                  subckt=dut.cell_name, comp=SubcktNames(dut)(dut.comp),
                  vdd_nom_v=cfg.vdd_int_v, vdd_v=" ".join(f"{v:.4g}" for v in vdds),
                  t_lo_c=t_lo, t_hi_c=t_hi, t_step_c=t_step, **char_ct.ramp())


# The always-on pull-up's top device of each reference (hot flag's own, comparator's).
PULLUPS = ("@m.xdut.xxref.xms1a.msky130_fd_pr__pfet_01v8_hvt[id]",
           "@m.xdut.xxcmp.xxref.xms1a.msky130_fd_pr__pfet_01v8_hvt[id]")


def has_startup(dut: HotFlag) -> bool:
    return all(any(i.name == "MS1A" for i in r.instances()) for r in (dut.ref, dut.comp.bias))


def startup_deck(cfg: Config, dut: HotFlag, net: Path, corner: str, vdds: tuple[float, ...],
                 form: str) -> str:
    t_lo, t_hi, t_step = STARTUP_T_C
    on = has_startup(dut)
    return render("hotflag_startup.cir", models=model_lib_line(corner), netlist=net,
                  subckt=dut.cell_name, vdd_nom_v=cfg.vdd_int_v,
                  save_startup=" ".join(PULLUPS) if on else "",
                  i_startup=" + ".join(f"abs({p})" for p in PULLUPS) if on else "0",
                  vdd_v=" ".join(f"{v:.4g}" for v in vdds), t_rise_s=RISE_S, t_lo_c=t_lo,
                  t_hi_c=t_hi, t_step_c=t_step, cut_step_v=STARTUP_CUT_STEP_V[form],
                  tstep_s=POWERUP_STEP_S, t_end_s=POWERUP_END_S)


STARTUP_RECORDS = 6  # per VDD: operating point, DC sweep, (loop cut, power-up) at 2 ends


def mc_ramp() -> dict[str, float]:
    slow = 2 * MC_I_SPAN_A * 0.8e6 / MC_RAMP_V_PER_S
    low = 25e-6
    top = low + slow
    back = top + 20e-6
    return {"i_span_a": MC_I_SPAN_A, "t_fast_s": 5e-6, "t_low_s": low, "t_top_s": top,
            "t_back_s": back, "t_end_s": back + slow, "tstep_s": MC_TSTEP_S}


def mc_runs_of(cfg: Config, form: str) -> int:
    return MC_RUNS_SHORT if form == "short" else cfg.mc_runs_full


def mc_deck(cfg: Config, dut: HotFlag, net: Path, seed: int, runs: int,
            corner: str = "tt_mm") -> str:
    t_lo, t_hi, t_step = MC_SWEEP_C
    return render("hotflag_mc.cir", models=model_lib_line(corner), netlist=net,
                  subckt=dut.cell_name, vdd_v=cfg.vdd_int_v, seed=seed, runs=runs,
                  t_lo_c=t_lo, t_hi_c=t_hi, t_step_c=t_step, **mc_ramp())


def characterize(cfg: Config, form: str, build: Path, dut: HotFlag | None = None) -> Results:
    dut = dut or block(cfg)
    net, _ = write_netlist(dut, build / cfg.name / BLOCK)
    t_step = SWEEP_C[form][2]
    vdds = tuple(cfg.vdd_int_v * s for s in scales(cfg))
    jobs = [Job(c, deck(cfg, dut, net, c, vdds, form), len(vdds)) for c in cfg.corners]
    su_corners = STARTUP_CORNERS_SHORT if form == "short" else tuple(cfg.corners)
    jobs += [Job(f"start-up {c}", startup_deck(cfg, dut, net, c, vdds, form),
                 STARTUP_RECORDS * len(vdds)) for c in su_corners]
    bare = without_startup(dut)
    bare_net, _ = write_netlist(bare, build / cfg.name / BLOCK, "dut_no_startup.spice")
    jobs += [Job(f"no start-up {c}", deck(cfg, bare, bare_net, c, (cfg.vdd_int_v,), form), 1)
             for c in NO_STARTUP_CORNERS]
    total = mc_runs_of(cfg, form)
    mc = [(cfg.seed + k, total // MC_PARTS + (1 if k < total % MC_PARTS else 0))
          for k in range(MC_PARTS)]
    jobs += [Job(f"mc tt_mm seed={s} x{n}", mc_deck(cfg, dut, net, s, n), n) for s, n in mc]
    recs = run_jobs(jobs, BLOCK)
    n_c, n_s, n_b = len(cfg.corners), len(su_corners), len(NO_STARTUP_CORNERS)
    su_recs = recs[n_c:n_c + n_s]
    bare_recs = recs[n_c + n_s:n_c + n_s + n_b]
    mc_recs = recs[n_c + n_s + n_b:]
    recs = recs[:n_c]

    res = Results(BLOCK, cfg.name, form)
    for c, rs in zip(cfg.corners, recs):
        for r in rs:
            res.points.append({
                "corner": c, "vdd_scale": round(r["vdd_v"] / cfg.vdd_int_v, 4),
                "t_up_c": r["tup"], "t_dn_c": r["tdn"], "hys_k": r["tup"] - r["tdn"],
                "vbe_trip_v": r["vbe_up"], "vref_trip_v": r["vref_up"],
                "vref27_v": r["vref27"], "vbe27_v": r["vbe27"],
                "idd27_ua": -r["idd27"] * 1e6})
    nom = [p for p in res.points if p["vdd_scale"] == 1.0]
    tt = next(p for p in nom if p["corner"] == "tt")
    cond = lambda p: {"corner": p["corner"], "vdd_scale": p["vdd_scale"]}  # noqa: E731
    res.figures.append(Figure("trip temperature, rising (tt, nominal VDD)", round(tt["t_up_c"], 2),
                              "C", cond(tt), note="sweep step %g K" % t_step))
    hi = max(nom, key=lambda p: p["t_up_c"])
    lo = min(nom, key=lambda p: p["t_up_c"])
    res.figures.append(Figure("trip temperature spread over corners (nominal VDD)",
                              round(hi["t_up_c"] - lo["t_up_c"], 2), "K",
                              {"hottest": cond(hi), "coolest": cond(lo)},
                              note=f"{lo['t_up_c']:.2f} .. {hi['t_up_c']:.2f} C"))
    wh = min(res.points, key=lambda p: p["hys_k"])
    res.figures.append(Figure("flag hysteresis, smallest", round(wh["hys_k"], 2), "K", cond(wh)))
    ends = sorted((p for p in res.points if p["corner"] == "tt"), key=lambda p: p["vdd_scale"])
    res.figures.append(Figure("trip temperature shift over VDD +-tol (tt)",
                              round(ends[0]["t_up_c"] - ends[-1]["t_up_c"], 2), "K",
                              {"corner": "tt", "vdd_scales": [p["vdd_scale"] for p in ends]},
                              note="low VDD trips hotter: mirror channel-length modulation"))
    far = max(res.points, key=lambda p: abs(p["t_up_c"] - tt["t_up_c"]))
    res.figures.append(Figure("largest trip move from typical over corners x VDD +-tol",
                              round(far["t_up_c"] - tt["t_up_c"], 2), "K", cond(far),
                              note=f"typical {tt['t_up_c']:.2f} C; window +-6 K"))
    idd = max(res.points, key=lambda p: p["idd27_ua"])
    res.figures.append(Figure("supply current at 27 C, largest", round(idd["idd27_ua"], 3), "uA",
                              cond(idd), note="comparator, both references with their "
                              "start-ups, PNP and vref"))
    startup_figures(res, su_corners, su_recs)
    bare_pts = [{"corner": c, "t_up_c": r["tup"], "vref27_v": r["vref27"]}
                for c, (r,) in zip(NO_STARTUP_CORNERS, bare_recs)]
    res.points.append({"no_startup": bare_pts})
    moves = [(p["corner"], p["t_up_c"] - q["t_up_c"]) for p in nom for q in bare_pts
             if q["corner"] == p["corner"]]
    c, mv = max(moves, key=lambda m: abs(m[1]))
    res.figures.append(Figure("trip move from the start-up (with - without), largest",
                              round(mv, 3), "K", {"corner": c, "vdd_scale": 1.0},
                              note="without: faults.hotflag.without_startup, on-state"))
    mc_figures(res, mc, mc_recs, tt["t_up_c"])

    h = hand.trip(dut)
    res.hand = {"reference voltage vref V at 27 C (tt, nominal VDD)": {
                    "hand": round(h.vref27_v, 4), "sim": round(tt["vref27_v"], 4)},
                "trip temperature C (tt, nominal VDD)": {"hand": round(h.t_trip_c, 2),
                                                         "sim": round(tt["t_up_c"], 2)},
                "flag hysteresis K (tt)": {"hand": round(h.hys_k, 2), "sim": round(tt["hys_k"], 2)},
                "VBE slope mV/K": {"hand": round(h.slope_mv_k, 3),
                                   "sim": round(1e3 * (tt["vbe_trip_v"] - tt["vbe27_v"])
                                                / (tt["t_up_c"] - 27.0), 3)}}
    return res


def startup_figures(res: Results, corners: tuple[str, ...],
                    recs: list[list[dict[str, float]]]) -> None:
    """One figure per corner: the smallest reference current over VDD x the DC temperature
    sweep, with the loop cut's and the power-up's verdicts in its note; then the start-up's
    own draw and its push into the zero-current state."""
    rows = []
    for c, rs in zip(corners, recs):
        for r in rs:
            rows.append({"corner": c, **r})
    res.points.append({"startup": rows})
    for c in corners:
        rs = [r for r in rows if r["corner"] == c]
        dc = [r for r in rs if r["what"] == 1]
        cut = [r for r in rs if r["what"] == 2]
        pu = [r for r in rs if r["what"] == 3]
        op = [r for r in rs if r["what"] == 0]
        i_min = min(min(r["i_h_min"], r["i_c_min"]) for r in dc)
        unique = all(r["nb_h_first"] == r["nb_h_last"] and r["nb_c_first"] == r["nb_c_last"]
                     for r in cut)
        started = all(r["i_h_end"] > 0.5 * min(d["i_h_min"] for d in dc)
                      and r["i_c_end"] > 0.5 * min(d["i_c_min"] for d in dc) for r in pu)
        t_pu = max(max(r["t_h"], r["t_c"]) for r in pu)
        i_op = min(min(r["i_h"], r["i_c"]) for r in op)
        res.figures.append(Figure(
            f"start-up {c}: smallest reference current, DC over VDD x -40..150 C",
            round(i_min * 1e6, 4), "uA", {"corner": c, "vdd_v": [r["vdd_v"] for r in op]},
            note=f"operating point >= {i_op * 1e6:.3f} uA; loop cut: "
                 f"{'one DC solution (on)' if unique else 'MORE THAN ONE DC SOLUTION'} at every "
                 f"VDD, -40 and 150 C; power-up from 0 V: "
                 f"{'on' if started else 'DID NOT START'}, 90% by {t_pu * 1e6:.1f} us "
                 f"(ramp {RISE_S * 1e6:g} us)"))
    ops = [r for r in rows if r["what"] == 0]
    w = max(ops, key=lambda r: r["i_st"])
    res.figures.append(Figure("start-up draw once started (both pull-up chains), largest",
                              round(w["i_st"] * 1e9, 2), "nA",
                              {"corner": w["corner"], "vdd_v": w["vdd_v"], "temp_c": 27.0},
                              note=f"{100 * w['i_st'] / w['idd']:.1f}% of the block's "
                                   f"{w['idd'] * 1e6:.2f} uA there"))
    cuts = [r for r in rows if r["what"] == 2]
    w = min(cuts, key=lambda r: min(r["push0_h"], r["push0_c"]))
    res.figures.append(Figure("start-up push out of the zero-current state, smallest",
                              round(min(w["push0_h"], w["push0_c"]) * 1e6, 3), "uA",
                              {"corner": w["corner"], "vdd_v": w["vdd_v"],
                               "temp_c": w["temp_c"]},
                              note="current the block drives into nb held at 0 V"))


def mc_figures(res: Results, mc: list[tuple[int, int]], recs: list[list[dict[str, float]]],
               nominal_c: float) -> None:
    ups = [r["tup"] for rs in recs for r in rs]
    dns = [r["tdn"] for rs in recs for r in rs]
    seeds = [s for s, _ in mc]
    cond = {"corner": "tt_mm", "seeds": seeds, "runs": len(ups), "vdd_scale": 1.0}
    mean, sd = statistics.mean(ups), statistics.stdev(ups)
    res.figures.append(Figure("trip temperature mean (MC)", round(mean, 3), "C", cond,
                              note=f"nominal (tt, no mismatch) {nominal_c:.2f} C"))
    res.figures.append(Figure("trip temperature sigma (MC)", round(sd, 3), "K", cond,
                              note=f"3 sigma {3 * sd:.2f} K; target <= {MC_3SIGMA_K:g} K"))
    lo, hi = min(ups), max(ups)
    far = max((lo, hi), key=lambda v: abs(v - nominal_c))
    res.figures.append(Figure("trip temperature worst run (MC), farthest from nominal",
                              round(far, 3), "C", cond,
                              note=f"runs {lo:.2f} .. {hi:.2f} C; target window "
                                   f"{MC_WINDOW_C[0]:g}..{MC_WINDOW_C[1]:g} C"))
    res.figures.append(Figure("flag hysteresis, smallest (MC)",
                              round(min(u - d for u, d in zip(ups, dns)), 3), "K", cond))
    res.points.append({"mc_seeds": seeds, "mc_trip_up_c": ups, "mc_trip_dn_c": dns,
                       "mc_ref_ir_cold_v": [r["vr_lo"] for rs in recs for r in rs]})


def trip_points(points: list[dict]) -> list[dict]:
    """The corner x VDD trip points (the start-up, no-start-up and MC records aside)."""
    return [p for p in points if "t_up_c" in p]


def plots(res: dict, folder: Path) -> list[Path]:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    pts = trip_points(res["points"])
    mc = next((p for p in res["points"] if "mc_trip_up_c" in p), None)
    fig, (a, b, c) = plt.subplots(1, 3, figsize=(15, 4.2))
    nom = [p for p in pts if p["vdd_scale"] == 1.0]
    x = [p["corner"] for p in nom]
    a.plot(x, [p["t_up_c"] for p in nom], "^", ms=9, label="rises (heating)")
    a.plot(x, [p["t_dn_c"] for p in nom], "v", ms=9, label="falls (cooling)")
    a.set_ylabel("flag trip temperature (C)")
    a.set_title("Trip temperature over corners, nominal VDD")
    a.legend(fontsize=8)
    for k in dict.fromkeys(p["corner"] for p in pts):
        ps = sorted((p for p in pts if p["corner"] == k), key=lambda p: p["vdd_scale"])
        if len(ps) > 1:
            b.plot([p["vdd_scale"] for p in ps], [p["t_up_c"] for p in ps], "o-", label=k)
    b.set_xlabel("VDD / nominal")
    b.set_ylabel("rising trip temperature (C)")
    b.set_title("Trip temperature vs VDD (vref = I*R)")
    b.legend(fontsize=8)
    if mc:
        c.hist(mc["mc_trip_up_c"], bins=max(5, len(mc["mc_trip_up_c"]) // 8), label="rises")
        c.hist(mc["mc_trip_dn_c"], bins=max(5, len(mc["mc_trip_dn_c"]) // 8), alpha=0.5,
               label="falls")
        c.set_xlabel("trip temperature (C)")
        c.set_ylabel("runs")
        c.set_title(f"Mismatch MC tt_mm, {len(mc['mc_trip_up_c'])} runs, "
                    f"seeds {mc['mc_seeds']}")
        c.legend(fontsize=8)
    fig.tight_layout()
    path = folder / "hotflag_trip.png"
    fig.savefig(path, dpi=90)
    plt.close(fig)
    return [path]

"""Continuous-time comparator: hysteresis and supply current over PVT, offset by fixed-seed MC,
response time at 10 mV overdrive.

Hysteresis: a slow transient ramp up and back down (benches/ctcomp_hys.cir; a fine DC sweep
jumped between the loop's branches), one process per corner with the temperatures and supplies
looped inside. inn sits at the hot-flag tap voltage (RefLadder's
vtap_hot at nominal VDD), the common mode the comparator is used at. The row carries the point
nearest to (or farthest outside) the 10-30 mV window; both extremes are figures.
Current: the larger of the output-low and output-high quiescent currents, worst over PVT.
The short form runs typical and the extreme points: the loop is 2 n UT ln(alpha) wide in weak
inversion (narrowest cold, widest hot) and the beta multiplier's current is PTAT (largest hot,
at high VDD through the mirrors' channel-length modulation); the full form the whole grid.
The Monte Carlo offset runs on the schematic only: on the extracted netlist (each run a slow
ramp over a network of thousands of nodes) the layout's own systematic offset is the loop's
mid-point at the PVT points, which every extracted point reports.
"""
from __future__ import annotations

import statistics
from pathlib import Path

from uxio.char._common import is_extracted, write_netlist
from uxio.circuit.ctcomp import CtComparator
from uxio.circuit.ladder import RefLadder
from uxio.configs import Config
from uxio.hand import ctcomp as hand
from uxio.sim.ngspice import Job, model_lib_line, render, run_jobs
from uxio.sim.pvt import mc_runs
from uxio.spec.results import Figure, Results, RowResult
from uxio.spec.table import row

BLOCK = "ctcomp"
SPAN_V = 0.03  # the loop is at most 30 mV wide (the row's limit); MC offsets of 3 sigma
# The slow part of the ramp. The comparator decides in several us near its trip point; at
# 200 V/s that moved each trip by 0.6 mV (the loop 6% wider than at 50 V/s).
RAMP_V_PER_S = 25.0
FAST_S = 5e-6  # lo to vcm, hi to vcm
SETTLE_S = 20e-6
TSTEP_S = 1e-6
OD_V = 0.01  # response-time overdrive, beyond the up trip point (set in the bench)
MC_PARTS = 2


def block(cfg: Config) -> CtComparator:
    return CtComparator()


def vcm_v(cfg: Config) -> float:
    return RefLadder().vtap_hot_frac * cfg.vdd_int_v


# Largest current about 5 uA: a 200 ohm bound on merged wiring moves no node by 1 mV.
PEX_R_MERGE_OHM = 200.0


def sweep(cfg: Config, form: str) -> list[tuple[str, tuple[float, ...], tuple[float, ...]]]:
    """(corner, temperatures, supply scales) of each deck: the full grid, or typical and the
    extreme points (see the module text)."""
    lo, hi = 1 - cfg.vdd_tol, 1 + cfg.vdd_tol
    if form == "full":
        return [(c, tuple(cfg.temps_c), (lo, 1.0, hi)) for c in cfg.corners]
    t_cold, t_hot = min(cfg.temps_c), max(cfg.temps_c)
    return [("tt", (27.0,), (1.0,)), ("ff", (t_cold, t_hot), (hi,)), ("ss", (t_hot,), (lo,))]


def ramp(span_v: float = SPAN_V) -> dict[str, float]:
    """The ramp's time points: flat low, up, flat high, down (bench placeholders)."""
    slow = span_v / RAMP_V_PER_S
    mid_up = SETTLE_S + FAST_S
    top = mid_up + slow
    back = top + SETTLE_S
    mid_dn = back + FAST_S
    return {"span_v": span_v, "settle_s": SETTLE_S, "t_mid_up_s": mid_up, "t_top_s": top,
            "t_back_s": back, "t_mid_dn_s": mid_dn, "t_end_s": mid_dn + slow, "tstep_s": TSTEP_S}


def window_margin_mv(h: float) -> float:
    """Distance inside the row's window (negative outside): the smallest is the worst point."""
    r = row("ctcomp_hysteresis")
    return min(h - r.min, r.max - h)


def mc_decks(cfg: Config, form: str, net: Path, sub: str) -> list[tuple[int, int, str]]:
    total = mc_runs(cfg, form)
    out = []
    for k in range(MC_PARTS):
        runs = total // MC_PARTS + (1 if k < total % MC_PARTS else 0)
        seed = cfg.seed + k
        out.append((seed, runs, render(
            "ctcomp_mc.cir", models=model_lib_line("tt_mm"), netlist=net, subckt=sub,
            temp_c=27.0, vdd_v=cfg.vdd_int_v, vcm_v=vcm_v(cfg), seed=seed, runs=runs,
            **ramp())))
    return out


def characterize(cfg: Config, form: str, build: Path, dut: CtComparator | None = None) -> Results:
    dut = dut or block(cfg)
    net, sub = write_netlist(dut, build / cfg.name / BLOCK)
    decks = sweep(cfg, form)
    jobs = [Job(f"{c} {' '.join(f'{t:g}C' for t in temps)} {' '.join(f'{s:g}VDD' for s in scales)}",
                render("ctcomp_hys.cir", models=model_lib_line(c), netlist=net, subckt=sub,
                       vcm_v=vcm_v(cfg), vdd_nom_v=cfg.vdd_int_v, **ramp(),
                       temps_c=" ".join(f"{t:g}" for t in temps),
                       vdd_v=" ".join(f"{cfg.vdd_int_v * s:.4g}" for s in scales)),
                len(temps) * len(scales))
            for c, temps, scales in decks]
    mc = [] if is_extracted(dut) else mc_decks(cfg, form, net, sub)
    jobs += [Job(f"mc tt_mm seed={s} x{n}", d, n) for s, n, d in mc]
    recs = run_jobs(jobs, BLOCK)

    res = Results(BLOCK, cfg.name, form)
    for (corner, _, _), rs in zip(decks, recs):
        for r in rs:
            res.points.append({
                "corner": corner, "vdd_scale": round(r["vdd_v"] / cfg.vdd_int_v, 4),
                "temp_c": r["temp_c"], "vup_mv": r["vup"] * 1e3, "vdn_mv": r["vdn"] * 1e3,
                "hys_mv": (r["vup"] - r["vdn"]) * 1e3,
                "trip_mid_mv": ((r["vup"] + r["vdn"]) / 2 - vcm_v(cfg)) * 1e3,
                "i_lo_ua": r["ilo"] * 1e6, "i_hi_ua": r["ihi"] * 1e6,
                "i_ua": max(r["ilo"], r["ihi"]) * 1e6, "t_resp_ns": r["tresp"] * 1e9})
    cond = lambda p: {k: p[k] for k in ("corner", "vdd_scale", "temp_c")}  # noqa: E731
    pvt = list(res.points)
    w = min(pvt, key=lambda p: window_margin_mv(p["hys_mv"]))
    res.rows.append(RowResult("ctcomp_hysteresis", round(w["hys_mv"], 3), "mV",
                              {**cond(w), "vcm_v": round(vcm_v(cfg), 4)}))
    wi = max(pvt, key=lambda p: p["i_ua"])
    res.rows.append(RowResult("ctcomp_current", round(wi["i_ua"], 4), "uA",
                              {**cond(wi), "state": "high" if wi["i_hi_ua"] >= wi["i_lo_ua"]
                               else "low"}))
    hmin = min(pvt, key=lambda p: p["hys_mv"])
    hmax = max(pvt, key=lambda p: p["hys_mv"])
    res.figures.append(Figure("hysteresis, minimum over PVT", round(hmin["hys_mv"], 3), "mV",
                              cond(hmin)))
    res.figures.append(Figure("hysteresis, maximum over PVT", round(hmax["hys_mv"], 3), "mV",
                              cond(hmax)))
    wt = max(pvt, key=lambda p: p["t_resp_ns"])
    res.figures.append(Figure("response time at 10 mV overdrive, worst", round(wt["t_resp_ns"], 2),
                              "ns", cond(wt), note="step from below the loop to 10 mV past the "
                              "up trip point; input 50% to output VDD/2"))

    vos: list[float] = []
    if mc:
        vos, hys, seeds = [], [], []
        for (seed, _, _), rs in zip(mc, recs[len(decks):]):
            seeds.append(seed)
            vos += [((r["vup"] + r["vdn"]) / 2 - vcm_v(cfg)) * 1e3 for r in rs]
            hys += [(r["vup"] - r["vdn"]) * 1e3 for r in rs]
        mc_cond = {"corner": "tt_mm", "seeds": seeds, "runs": len(vos), "temp_c": 27.0}
        res.figures.append(Figure("offset sigma (MC)", round(statistics.stdev(vos), 4), "mV",
                                  mc_cond))
        res.figures.append(Figure("offset mean (MC)", round(statistics.mean(vos), 4), "mV",
                                  mc_cond))
        res.figures.append(Figure("hysteresis sigma (MC)", round(statistics.stdev(hys), 4), "mV",
                                  mc_cond))
        res.points.append({"mc_seeds": seeds, "mc_offset_mv": vos, "mc_hys_mv": hys})
    else:
        wo = max(pvt, key=lambda p: abs(p["trip_mid_mv"]))
        res.figures.append(Figure("loop mid-point offset, largest (no mismatch)",
                                  round(wo["trip_mid_mv"], 3), "mV", cond(wo),
                                  note="the layout's systematic offset; MC on the schematic"))

    tt27 = [p for p in pvt if p["corner"] == "tt" and p["temp_c"] == 27.0]
    sim_h = statistics.mean(p["hys_mv"] for p in tt27)
    sim_i = max(p["i_ua"] for p in tt27)
    res.hand = {
        "hysteresis_mv (tt, 27 C)": {"hand": round(hand.hysteresis_mv(dut), 3),
                                     "sim": round(sim_h, 3)},
        "current_ua (tt, 27 C, out high)": {"hand": round(hand.current_ua(dut), 3),
                                            "sim": round(sim_i, 3)},
    }
    if vos:
        res.hand["offset_sigma_mv (tt_mm)"] = {"hand": round(hand.offset_sigma_mv(dut), 3),
                                               "sim": round(statistics.stdev(vos), 3)}
    return res


def plots(res: dict, folder: Path) -> list[Path]:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    pts = [p for p in res["points"] if "corner" in p]
    mc = next((p for p in res["points"] if "mc_seeds" in p), None)
    fig, (a, b, c) = plt.subplots(1, 3, figsize=(14, 4.2))
    # Loop per measured point, drawn through the measured trip points.
    for p in pts:
        lo, hi, up, dn = -35.0, 35.0, p["vup_mv"] - 1e3 * res_vcm(p), p["vdn_mv"] - 1e3 * res_vcm(p)
        a.plot([lo, up, up, hi], [0, 0, 1, 1], "-",
               label=f"{p['corner']} {p['vdd_scale']:g}VDD {p['temp_c']:g} C")
        a.plot([hi, dn, dn, lo], [1, 1, 0, 0], "--", color=a.lines[-1].get_color())
    a.set_xlabel("inp - inn (mV)")
    a.set_ylabel("out (logic)")
    a.set_title("Hysteresis loop (trip points)")
    a.legend(fontsize=7)
    corners = list(dict.fromkeys(p["corner"] for p in pts))
    for t in sorted({p["temp_c"] for p in pts}):
        ks = [k for k in corners if any(p["corner"] == k and p["temp_c"] == t for p in pts)]
        b.plot(ks, [max(p["i_ua"] for p in pts if p["corner"] == k and p["temp_c"] == t)
                    for k in ks], "o", label=f"{t:g} C")
    b.axhline(row("ctcomp_current").max, color="r", lw=1, label="limit")
    b.set_ylabel("supply current, worst over VDD (uA)")
    b.set_title("Current vs corner")
    b.legend(fontsize=7)
    if mc:
        c.hist(mc["mc_offset_mv"], bins=12)
        c.set_title(f"Monte Carlo tt_mm, seeds {mc['mc_seeds']}")
    c.set_xlabel("trip mid-point offset (mV)")
    fig.tight_layout()
    path = folder / "ctcomp_loop_current.png"
    fig.savefig(path, dpi=90)
    plt.close(fig)
    return [path]


def res_vcm(p: dict) -> float:
    """The common mode a point was measured at, recovered from its trips and mid-point."""
    return ((p["vup_mv"] + p["vdn_mv"]) / 2 - p["trip_mid_mv"]) / 1e3

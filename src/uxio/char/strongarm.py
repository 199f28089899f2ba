"""StrongARM comparator: offset by fixed-seed Monte Carlo, decision delay over PVT.

Offset: the trip point of each Monte Carlo run (binary search, benches/strongarm_offset.cir)
on *_mm corners at Vcm = VDD/2; the spec row carries the RMS input offset sqrt(mean^2 + sigma^2), so a
systematic offset (for instance a mis-sized input device) counts against the limit as well as
the random part. Delay: clock 50% to SR-latch output 50% at 10 mV (and 1 mV in the full form), at input
common modes 0.4, 0.5 and 0.6 VDD: the PVT detector's references sit anywhere in 0.35..0.65 VDD,
and a lower common mode leaves the input pair less overdrive (the slow end).
"""
from __future__ import annotations

import dataclasses
import math
import statistics
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from uxio.char._common import plot_over_temperature, write_netlist
from uxio.circuit.strongarm import StrongArm
from uxio.configs import Config
from uxio.hand import strongarm as hand
from uxio.sim.ngspice import Job, SimulationError, model_lib_line, render, run_jobs, workers
from uxio.sim.pvt import mc_runs, pvt_points
from uxio.spec.results import Figure, Results, RowResult

BLOCK = "strongarm"
PERIOD_S = 5e-9
SPAN_V = 0.08  # binary-search range: wide enough for the planted half-width fault
STEPS = 10  # 0.16 mV resolution
OD_SPEC_V = 0.01
VCM_FRACS = (0.4, 0.5, 0.6)  # input common mode, fraction of VDD


def block(cfg: Config) -> StrongArm:
    return StrongArm()


def offset_decks(cfg: Config, form: str, net: Path, sub: str) -> list[tuple[str, int, int, str]]:
    """(corner, seed, runs, deck): short = tt_mm only; full = tt_mm and the extreme corners.
    Runs are split over decks (one per core), each with its own fixed seed."""
    corners = ["tt_mm"] if form == "short" else ["tt_mm", "ss_mm", "ff_mm", "sf_mm", "fs_mm"]
    total = mc_runs(cfg, form)
    parts = 2 if form == "short" else 4
    out = []
    for corner in corners:
        for k in range(parts):
            runs = total // parts + (1 if k < total % parts else 0)
            seed = cfg.seed + k
            deck = render("strongarm_offset.cir", models=model_lib_line(corner), netlist=net,
                          subckt=sub, temp_c=27.0, vdd_v=cfg.vdd_int_v, vcm_v=cfg.vdd_int_v / 2,
                          seed=seed, runs=runs, span_v=SPAN_V, steps=STEPS)
            out.append((corner, seed, runs, deck))
    return out


def characterize(cfg: Config, form: str, build: Path, dut: StrongArm | None = None) -> Results:
    dut = dut or block(cfg)
    out = build / cfg.name / BLOCK
    net, sub = write_netlist(dut, out)
    ods = [OD_SPEC_V] if form == "short" else [OD_SPEC_V, 0.001]
    pts = pvt_points(cfg, form)
    jobs = []
    for p in pts:
        vdd = cfg.vdd_int_v * p.vdd_scale
        deck = render("strongarm_delay.cir", models=model_lib_line(p.corner), netlist=net,
                      subckt=sub, temp_c=p.temp_c, vdd_v=vdd, period_s=PERIOD_S,
                      tstop_s=3.4 * PERIOD_S, t_q_s=3 * PERIOD_S - 0.1e-9,
                      vcms_v=" ".join(f"{f * vdd:.6g}" for f in VCM_FRACS),
                      overdrives_v=" ".join(f"{o:g}" for o in ods))
        jobs.append(Job(p.label, deck, len(ods) * len(VCM_FRACS)))
    mc = offset_decks(cfg, form, net, sub)
    jobs += [Job(f"offset {c} seed={s} x{n}", d, n) for c, s, n, d in mc]
    recs = run_jobs(jobs, BLOCK)

    res = Results(BLOCK, cfg.name, form)
    for p, rs in zip(pts, recs[:len(pts)]):
        vdd = cfg.vdd_int_v * p.vdd_scale
        for r in rs:
            # td at the sentinel (end of the run) means sr_q never flipped: no decision.
            res.points.append({**p.as_dict(), "vcm_frac": round(r["vcm"] / vdd, 4),
                               "overdrive_mv": r["od"] * 1e3,
                               "td_r_ns": r["td_r"] * 1e9, "td_f_ns": r["td_f"] * 1e9,
                               "ff_ok": r["q2"] > vdd / 2,
                               "decided": max(r["td_r"], r["td_f"]) < PERIOD_S})
    spec_pts = [q for q in res.points if abs(q["overdrive_mv"] - OD_SPEC_V * 1e3) < 1e-6]
    w = max(spec_pts, key=lambda q: max(q["td_r_ns"], q["td_f_ns"]))
    td = max(w["td_r_ns"], w["td_f_ns"])
    cond = {k: w[k] for k in ("corner", "vdd_scale", "temp_c", "vcm_frac")}
    res.rows.append(RowResult("dyncomp_delay", round(td, 4), "ns",
                              {**cond, "overdrive_mv": OD_SPEC_V * 1e3,
                               "decided": w["decided"]}))
    for f in VCM_FRACS:  # the worst point at each common mode
        at = [q for q in spec_pts if q["vcm_frac"] == round(f, 4)]
        wv = max(at, key=lambda q: max(q["td_r_ns"], q["td_f_ns"]))
        res.figures.append(Figure(f"decision delay at 10 mV, Vcm {f:g} VDD, worst",
                                  round(max(wv["td_r_ns"], wv["td_f_ns"]), 4), "ns",
                                  {k: wv[k] for k in ("corner", "vdd_scale", "temp_c")}))
    for od in ods[1:]:  # the full form's 1 mV: the log dependence of the decision time
        at = [q for q in res.points if abs(q["overdrive_mv"] - od * 1e3) < 1e-6]
        w1 = max(at, key=lambda q: max(q["td_r_ns"], q["td_f_ns"]))
        res.figures.append(Figure(f"decision delay at {od * 1e3:g} mV, worst",
                                  round(max(w1["td_r_ns"], w1["td_f_ns"]), 4), "ns",
                                  {k: w1[k] for k in ("corner", "vdd_scale", "temp_c",
                                                      "vcm_frac")}))
    if not all(q["ff_ok"] for q in res.points):
        bad = [q for q in res.points if not q["ff_ok"]]
        res.figures.append(Figure("flip-flop failed to capture", len(bad), "points", bad[0]))

    offset_into(res, mc, recs[len(pts):])

    # Hand estimates beside the simulation (same dataclass, kit values); one kit OP run per
    # PVT point and common mode, spread over the cores.
    hand_at = [(p, f) for p in pts for f in VCM_FRACS]
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        hd = list(pool.map(lambda a: hand.delay_ns(dut, OD_SPEC_V, cfg.vdd_int_v * a[0].vdd_scale,
                                                    a[0].corner, a[0].temp_c, a[1]), hand_at))
    sim_sigma = next(f.value for f in res.figures if f.name == "offset sigma tt_mm")
    res.hand = {"offset sigma tt_mm (mV)": {"hand": round(hand.offset_sigma_mv(dut), 4),
                                            "sim": sim_sigma}}
    for (p, f), d in zip(hand_at, hd):
        q = next(q for q in spec_pts if q["vcm_frac"] == round(f, 4)
                 and (q["corner"], q["vdd_scale"], q["temp_c"]) == (p.corner, p.vdd_scale,
                                                                    p.temp_c))
        res.hand[f"delay 10 mV {p.label} Vcm {f:g} VDD (ns)"] = {
            "hand": round(d, 4), "sim": round(max(q["td_r_ns"], q["td_f_ns"]), 4)}
    return res


def offset_into(res: Results, mc: list[tuple[str, int, int, str]],
                recs: list[list[dict[str, float]]]) -> None:
    """Offset statistics per corner into res: figures, the spec row, the raw runs."""
    by_corner: dict[str, list[float]] = {}
    seeds: dict[str, list[int]] = {}
    for (corner, seed, _, _), rs in zip(mc, recs):
        if any(r["nmeas"] != STEPS for r in rs):
            raise SimulationError(f"offset {corner} seed={seed}: a trip decision was not read")
        by_corner.setdefault(corner, []).extend(r["vos"] * 1e3 for r in rs)
        seeds.setdefault(corner, []).append(seed)
    stats = {}
    for corner, v in by_corner.items():
        m, s = statistics.mean(v), statistics.stdev(v)
        stats[corner] = {"mean_mv": m, "sigma_mv": s, "rms_mv": math.sqrt(m * m + s * s),
                         "runs": len(v), "seeds": seeds[corner]}
        for what, val in (("mean", m), ("sigma", s)):
            res.figures.append(Figure(f"offset {what} {corner}", round(val, 4), "mV",
                                      {"corner": corner, "seeds": seeds[corner],
                                       "runs": len(v)}))
    wc = max(stats, key=lambda c: stats[c]["rms_mv"])
    res.rows.append(RowResult("dyncomp_offset_sigma", round(stats[wc]["rms_mv"], 4), "mV",
                              {"corner": wc, "seeds": stats[wc]["seeds"],
                               "runs": stats[wc]["runs"], "value": "rms incl. mean",
                               "mean_mv": round(stats[wc]["mean_mv"], 4),
                               "sigma_mv": round(stats[wc]["sigma_mv"], 4)}))
    res.points.append({"offset_mv": by_corner, "offset_stats": stats})


def offset_only(cfg: Config, form: str, build: Path, dut: StrongArm,
                runs: int | None = None) -> Results:
    """Just the Monte Carlo offset (fault checks): runs overrides the form's count."""
    out = build / cfg.name / f"{BLOCK}_offset"
    net, sub = write_netlist(dut, out)
    if runs is not None:
        cfg = dataclasses.replace(cfg, mc_runs_short=max(runs, 10))
    mc = offset_decks(cfg, form, net, sub)
    recs = run_jobs([Job(f"offset {c} seed={s} x{n}", d, n) for c, s, n, d in mc], BLOCK)
    res = Results(BLOCK, cfg.name, form)
    offset_into(res, mc, recs)
    return res


def plots(res: dict, folder: Path) -> list[Path]:
    """Offset histograms, one panel per Monte Carlo corner (top); decision delay against
    temperature, one line per corner and supply, one panel per overdrive, common mode and
    netlist (bottom)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    pts = [p for p in res["points"] if "corner" in p]
    ext = [p for p in res.get("extracted_points", []) if "corner" in p]
    off = next(p for p in res["points"] if "offset_mv" in p)
    corners = list(off["offset_mv"])
    ods = sorted({p["overdrive_mv"] for p in pts}, reverse=True)
    # 10 mV at every common mode; a smaller overdrive at the slow (lowest) common mode only
    at_od = [(od, f) for od in ods for f in VCM_FRACS if od == ods[0] or f == VCM_FRACS[0]]
    panels = [(od, f, net, at) for net, at in (("schematic", pts), ("extracted", ext)) if at
              for od, f in at_od]
    cols = max(len(corners), len(panels))
    fig = plt.figure(figsize=(3.2 * cols + 1, 8), layout="constrained")
    top, bottom = fig.subfigures(2, 1)
    lim = max(abs(x) for v in off["offset_mv"].values() for x in v)
    for i, (a, corner) in enumerate(zip(top.subplots(1, len(corners), squeeze=False)[0], corners)):
        st = off["offset_stats"][corner]
        a.hist(off["offset_mv"][corner], bins=20, range=(-lim, lim))
        a.set_title(f"schematic {corner}: {st['runs']} runs, seeds {st['seeds']}\n"
                    f"mean {st['mean_mv']:.2f} mV, sigma {st['sigma_mv']:.2f} mV", fontsize=8)
        a.set_xlabel("input offset (mV)")
        if i == 0:
            a.set_ylabel("runs")
    for b, (od, f, net, at) in zip(bottom.subplots(1, len(panels), squeeze=False)[0], panels):
        at = [p for p in at if p["overdrive_mv"] == od and p["vcm_frac"] == round(f, 4)]
        # A point that never decided (or whose flip-flop missed it) has no delay to draw.
        bad = [p for p in at if not (p["decided"] and p["ff_ok"])]
        plot_over_temperature(b, [p for p in at if p not in bad],
                              lambda p: max(p["td_r_ns"], p["td_f_ns"]))
        if od == OD_SPEC_V * 1e3:
            b.axhline(1.0, color="r", lw=0.8, label="limit 1 ns")
        b.set_ylabel("clock to SR-latch output, worse edge (ns)")
        b.set_title(f"Delay at {od:g} mV, Vcm {f:g} VDD, {net}"
                    + (f"\n{len(bad)} of {len(at)} points undecided or not captured, not drawn"
                       if bad else ""), fontsize=9)
        b.legend(fontsize=6, ncol=2)
    path = folder / "strongarm_offset_delay.png"
    fig.savefig(path, dpi=90)
    plt.close(fig)
    return [path]

"""PVT detector: code map over corners x VDD x temperature, Vc1/Vc2 and their margins, ladder.

One ngspice process per process corner, supply and temperature looped inside it. The same
form runs all 45 points (tt/ff/ss/fs/sf x VDD +-10% x -40/27/125 C) in short and full: one
detection cycle per point is a short transient. The full form adds the ladder's tap accuracy
table to the datasheet only (it is measured in both).

"Correct" is defined in hand/pvt_detector.py (expected_codes), before measuring: the code
selects the legs that bring the drive of the output stage's device kind back to typical.
"""
from __future__ import annotations

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from uxio.char._common import write_netlist
from uxio.circuit.pvt_detector import PvtDetector
from uxio.configs import Config
from uxio.hand import ladder as hand_ladder
from uxio.hand import pvt_detector as hand
from uxio.hand import strongarm as hand_sa
from uxio.kit.models import mim_f
from uxio.sim.ngspice import Job, model_lib_line, render, run_jobs, workers
from uxio.spec.results import Figure, Results, RowResult
from uxio.views.spice import SubcktNames, emit_subckts

BLOCK = "pvt_detector"
PERIOD_S = 10e-9  # detector clock: charge for 5 ns, decide on the rising edge
REF_CORNER = ("tt", 1.0, 27.0)  # the drive ratio r is normalized here


def block(cfg: Config) -> PvtDetector:
    return PvtDetector()


def decks(cfg: Config, dut: PvtDetector, net: Path, sub: str,
          scales: tuple[float, ...] | None = None,
          temps_c: tuple[float, ...] | None = None) -> list[Job]:
    """One deck per corner; scales and temps_c default to the configuration's PVT grid (the
    buffer's slew dataset asks for a denser one)."""
    names = SubcktNames(dut)
    emit_subckts(dut, names)
    scales = scales or (1 - cfg.vdd_tol, 1.0, 1 + cfg.vdd_tol)
    temps_c = temps_c or cfg.temps_c
    jobs = []
    for corner in cfg.corners:
        deck = render("pvt_detector_map.cir", models=model_lib_line(corner), netlist=net,
                      subckt=sub, ladder=names(dut.ladder), vdd_nom_v=cfg.vdd_int_v,
                      period_s=PERIOD_S, tstop_s=1.5 * PERIOD_S + 1.5e-9,
                      t_code_s=1.5 * PERIOD_S + 1e-9,
                      temps_c=" ".join(f"{t:g}" for t in temps_c),
                      vdd_scales=" ".join(f"{s:g}" for s in scales),
                      ref_w_um=hand.REF_W_UM, ref_l_um=hand.REF_L_UM)
        jobs.append(Job(corner, deck, len(scales) * len(temps_c)))
    return jobs


def measure(cfg: Config, build: Path, dut: PvtDetector) -> list[dict]:
    """Every point of the map as a dict (codes as 0/1, voltages in V, r ratios)."""
    out = build / cfg.name / BLOCK
    net, sub = write_netlist(dut, out)
    jobs = decks(cfg, dut, net, sub)
    recs = run_jobs(jobs, BLOCK)
    pts = []
    for job, rs in zip(jobs, recs):
        for r in rs:
            v = r["vdd"]
            pts.append({"corner": job.label, "vdd_scale": round(r["scale"], 4),
                        "temp_c": r["temp"], "vdd_v": v,
                        **{k: r[k] for k in ("vc1", "vc2", "vr1", "vr2", "vr3", "vr4")},
                        **{k: int(r[k] > v / 2) for k in ("ps", "pf", "ns", "nf")},
                        "ip_a": abs(r["ip"]), "in_a": abs(r["in"]),
                        "ladder_v": [r["l1"], r["l2"], r["l3"], r["l4"], r["lh"]],
                        "ladder_i_ua": r["il"] * 1e6})
    ref = next(p for p in pts if (p["corner"], p["vdd_scale"], p["temp_c"]) == REF_CORNER)
    for p in pts:
        p["r_p"] = p["ip_a"] / ref["ip_a"]
        p["r_n"] = p["in_a"] / ref["in_a"]
        p["expected_p"] = hand.expected_codes(p["r_p"])
        p["expected_n"] = hand.expected_codes(p["r_n"])
        p["correct"] = hand.is_correct(p["r_p"], p["r_n"], p["ps"], p["pf"], p["ns"], p["nf"])
        # margin to the nearest reference (V): how far Vc was from flipping a bit
        p["margin_v"] = min(abs(p["vc1"] - p["vr1"]), abs(p["vc1"] - p["vr2"]),
                            abs(p["vc2"] - p["vr3"]), abs(p["vc2"] - p["vr4"]))
    return pts


def characterize(cfg: Config, form: str, build: Path, dut: PvtDetector | None = None) -> Results:
    dut = dut or block(cfg)
    pts = measure(cfg, build, dut)
    res = Results(BLOCK, cfg.name, form, points=pts)
    n_ok = sum(p["correct"] for p in pts)
    wrong = [p for p in pts if not p["correct"]]
    worst = min(pts, key=lambda p: (p["correct"], p["margin_v"]))
    res.rows.append(RowResult("detector_code", float(n_ok), "points",
                              {"total": len(pts), "wrong": [
                                  f"{p['corner']}/{p['vdd_scale']:g}VDD/{p['temp_c']:g}C"
                                  for p in wrong],
                               "corner": worst["corner"], "vdd_scale": worst["vdd_scale"],
                               "temp_c": worst["temp_c"]}))
    m = min(pts, key=lambda p: p["margin_v"])
    res.figures.append(Figure("smallest margin Vc to a reference", round(m["margin_v"] * 1e3, 2),
                              "mV", {k: m[k] for k in ("corner", "vdd_scale", "temp_c")}))
    # ladder alone: worst tap error against the hand value and current range
    lad = dut.ladder
    errs, cur = [], []
    for p in pts:
        h = hand_ladder.taps_v(lad, p["vdd_v"], p["temp_c"], p["corner"])
        for k, name in enumerate(("vref1", "vref2", "vref3", "vref4", "vtap_hot")):
            errs.append((abs(p["ladder_v"][k] - h[name]) * 1e3, p, name))
        cur.append((p["ladder_i_ua"], h["i_ua"], p))
    e = max(errs, key=lambda t: t[0])
    res.figures.append(Figure("ladder tap error vs hand", round(e[0], 3), "mV",
                              {"tap": e[2], **{k: e[1][k] for k in ("corner", "vdd_scale",
                                                                      "temp_c")}}))
    imax = max(cur, key=lambda t: t[0])
    res.figures.append(Figure("ladder current, max", round(imax[0], 3), "uA",
                              {k: imax[2][k] for k in ("corner", "vdd_scale", "temp_c")}))
    # hand Vc beside simulation at the five corners, nominal supply, 27 C
    res.hand = {}
    nominal = [p for p in pts if p["vdd_scale"] == 1.0 and p["temp_c"] == 27.0]
    with ThreadPoolExecutor(max_workers=workers()) as pool:  # one kit OP run per corner
        hands = list(pool.map(lambda p: hand.vc_estimate(dut, PERIOD_S, p["vdd_v"], p["corner"],
                                                         p["temp_c"]), nominal))
    for p, h in zip(nominal, hands):
        res.hand[f"Vc1 {p['corner']} 1.8 V 27 C (V)"] = {"hand": round(h["vc1"], 4),
                                                        "sim": p["vc1"]}
        res.hand[f"Vc2 swing {p['corner']} 1.8 V 27 C (V)"] = {
            "hand": round(p["vdd_v"] - h["vc2"], 4), "sim": round(p["vdd_v"] - p["vc2"], 4)}
    ref = next(p for p in pts if (p["corner"], p["vdd_scale"], p["temp_c"]) == REF_CORNER)
    # kickback: one clock edge's step (hand) against the references' rise above the lone
    # ladder at the sampling instant (simulation: steps accumulate over the cycle)
    kick_sim = sum(ref[f"vr{k}"] - ref["ladder_v"][k - 1] for k in (1, 2, 3, 4)) / 4
    res.hand["kickback on a reference, tt 1.8 V 27 C (mV)"] = {
        "hand": round(hand_sa.kickback_mv(dut.p.comp, mim_f(dut.decap.w_um, dut.decap.l_um)), 2),
        "sim": round(1e3 * kick_sim, 2)}
    res.hand["ladder current tt 1.8 V 27 C (uA)"] = {
        "hand": round(hand_ladder.taps_v(lad)["i_ua"], 3), "sim": round(ref["ladder_i_ua"], 3)}
    return res


def design_refs(points: list[dict]) -> dict[str, float]:
    """The reference fractions of VDD that put each comparator's threshold at a code
    boundary, from the tt corner alone (3 supplies x 3 temperatures): Vc/VDD is fitted linear
    in log r there, the boundary r values of hand.legs_needed are put in, and the kickback
    (vref in circuit minus the ladder alone) is taken off. The other four corners then test
    the design; nothing is fitted to them."""
    tt = [p for p in points if p["corner"] == "tt"]

    def fit(xs: list[float], ys: list[float]) -> tuple[float, float]:
        n = len(xs)
        mx, my = sum(xs) / n, sum(ys) / n
        b = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sum((x - mx) ** 2 for x in xs)
        return my - b * mx, b

    slow, fast = math.sqrt(2 / 3), math.sqrt(2)
    a1, b1 = fit([math.log(p["r_p"]) for p in tt], [p["vc1"] / p["vdd_v"] for p in tt])
    a2, b2 = fit([math.log(p["r_n"]) for p in tt], [p["vc2"] / p["vdd_v"] for p in tt])
    kick = {k: sum((p[f"vr{k}"] - p["ladder_v"][k - 1]) / p["vdd_v"] for p in tt) / len(tt)
            for k in (1, 2, 3, 4)}
    return {"vref1_frac": a1 + b1 * math.log(fast) - kick[1],
            "vref2_frac": a1 + b1 * math.log(slow) - kick[2],
            "vref3_frac": a2 + b2 * math.log(slow) - kick[3],
            "vref4_frac": a2 + b2 * math.log(fast) - kick[4]}


def plots(res: dict, folder: Path) -> list[Path]:
    """Code map (measured against expected) and Vc/VDD against the drive ratio."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    pts = [p for p in res["points"] if "corner" in p]
    fig, (a, b) = plt.subplots(1, 2, figsize=(12, 5))
    for key, vc, refs, mark in (("r_p", "vc1", ("vr1", "vr2"), "o"),
                                ("r_n", "vc2", ("vr3", "vr4"), "s")):
        ok = [p for p in pts if p["correct"]]
        bad = [p for p in pts if not p["correct"]]
        a.scatter([p[key] for p in ok], [p[vc] / p["vdd_v"] for p in ok], marker=mark,
                  label=f"{vc} (point correct)")
        a.scatter([p[key] for p in bad], [p[vc] / p["vdd_v"] for p in bad], marker=mark,
                  color="r", label=f"{vc} (point wrong)")
        for r in refs:
            a.axhline(sum(p[r] / p["vdd_v"] for p in pts) / len(pts), lw=0.6, ls="--")
    for r in (2 / 3) ** 0.5, 2 ** 0.5:
        a.axvline(r, color="k", lw=0.6)
    a.set_xlabel("drive ratio r (Idsat / Idsat at tt 1.8 V 27 C)")
    a.set_ylabel("Vc / VDD at the sampling edge")
    a.set_title("Detector: Vc against drive (dashed: mean references)")
    a.legend(fontsize=6)
    labels = [f"{p['corner']} {p['vdd_scale']:.1f}V {p['temp_c']:g}C" for p in pts]
    codes = [[p["ps"], p["pf"], p["ns"], p["nf"], int(p["correct"])] for p in pts]
    b.imshow(list(zip(*codes)), aspect="auto", cmap="Greys", vmin=0, vmax=1.6)
    b.set_yticks(range(5), ["PS", "PF", "NS", "NF", "correct"])
    b.set_xticks(range(len(pts)), labels, fontsize=5, rotation=90)
    b.set_title(f"Code map: {sum(p['correct'] for p in pts)} of {len(pts)} correct")
    fig.tight_layout()
    path = folder / "pvt_detector_code_map.png"
    fig.savefig(path, dpi=90)
    plt.close(fig)
    return [path]

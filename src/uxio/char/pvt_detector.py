"""PVT detector in continuous operation: code map over corners x VDD x temperature, every
cycle of a free-running clock judged, and a fixed-seed Monte Carlo at the tightest point.

Every run starts from power-up (VDD rises from 0 with the clock held low) and then runs the
data clock the buffer uses (10 ns) for CYCLES periods; each cycle's code is judged. A point is
correct when the code of every cycle from MAX_FIRST_VALID on (the references have settled
through the ladder and its decoupling) is a right one: where a bit lies in the dead band, both
of its values keep the slew in its window and the code may settle to either, late (the latest
cycle at which the code last changed is a figure). One ngspice process per process corner and
temperature, the supplies looped inside it.
Short form: tt and the two extremes of drive (ss at low VDD hot, ff at high VDD cold) and
MC_RUNS["short"] Monte Carlo runs; full form: all 45 points and MC_RUNS["full"] runs.

"Correct" is defined in hand/pvt_detector.py (expected_codes), before measuring: the code
selects the legs that bring the drive of the output stage's device kind back to typical.
The margin of a point is the smallest signed distance Vc - Vref over the bits whose value is
required there (a bit inside the dead band, where either value is right, needs none).
"""
from __future__ import annotations

import math
import statistics
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from uxio.char._common import write_netlist
from uxio.circuit.ladder import RefLadder
from uxio.circuit.pvt_detector import PvtDetector
from uxio.configs import Config
from uxio.hand import ladder as hand_ladder
from uxio.hand import pvt_detector as hand
from uxio.hand import strongarm as hand_sa
from uxio.kit.models import cox_f_per_um2
from uxio.sim.ngspice import Job, model_lib_line, render, run_jobs, workers
from uxio.sim.pvt import Pvt, pvt_points
from uxio.spec.results import Figure, Results, RowResult
from uxio.views.spice import SubcktNames, emit_subckts

BLOCK = "pvt_detector"
PERIOD_S = 10e-9  # the buffer's data clock: charge for 5 ns, decide on the rising edge
CYCLES = 20
T_RAMP_S = 20e-9  # VDD from 0 to its value
T0_S = 25e-9      # first rising edge: the first high phase resets the capacitors
# Vc and the references are read this long after the sampling edge, while the input pair
# integrates: the references then carry the comparators' kick (the decision's own input)
T_DECIDE_S = 100e-12
MAX_FIRST_VALID = 10  # the references settle through the ladder and its decoupling
REF_CORNER = ("tt", 1.0, 27.0)  # the drive ratio r is normalized here
# Monte Carlo (mismatch on every device: the *_mm corner) at the tightest point of the full
# map (smallest required margin over the 45 points, see the datasheet); shorter runs: the code
# is steady from the settle of the references on (MAX_FIRST_VALID).
MC_POINT = Pvt("ss", 1.0, 27.0)
MC_CYCLES = 12
MC_SEED = 11
MC_RUNS = {"short": 10, "full": 200}
MC_RUNS_PER_PROCESS = 10  # a 12-cycle run takes 10-20 s: one process stays well inside its timeout
BITS = (("ps", "vc1", "vr2", -1), ("pf", "vc1", "vr1", -1), ("ns", "vc2", "vr3", 1),
        ("nf", "vc2", "vr4", 1))  # bit, node, reference, sign: bit = 1 when sign (vc - vref) > 0


def block(cfg: Config) -> PvtDetector:
    return PvtDetector()


def points(cfg: Config, form: str) -> list[Pvt]:
    """Full: every corner x VDD +-tol x temperature. Short: typical and the two extremes of
    drive that the hand analysis names (ss low VDD hot: weakest nfet; ff high VDD cold:
    strongest nfet and pfet)."""
    if form == "full":
        return pvt_points(cfg, "full")
    lo, hi = 1 - cfg.vdd_tol, 1 + cfg.vdd_tol
    return [Pvt("tt", 1.0, 27.0), Pvt("ss", lo, max(cfg.temps_c)), Pvt("ff", hi, min(cfg.temps_c))]


def _deck(cfg: Config, dut: PvtDetector, net: Path, sub: str, corner: str, temps: list[float],
          scales: list[float]) -> str:
    return render("pvt_detector_cycles.cir", models=model_lib_line(corner), netlist=net,
                  subckt=sub, ladder=SubcktNames(dut)(dut.ladder), vdd_nom_v=cfg.vdd_int_v,
                  period_s=PERIOD_S, t_ramp_s=T_RAMP_S, t0_s=T0_S, cycles=CYCLES,
                  t_decide_s=T_DECIDE_S,
                  tstop_s=T0_S + (CYCLES + 0.5) * PERIOD_S + 1.5e-9,
                  temps_c=" ".join(f"{t:g}" for t in temps),
                  vdd_scales=" ".join(f"{s:g}" for s in scales),
                  ref_w_um=hand.REF_W_UM, ref_l_um=hand.REF_L_UM)


def decks(cfg: Config, dut: PvtDetector, net: Path, sub: str, pts: list[Pvt]) -> list[Job]:
    """One job per corner and temperature, its supplies looped inside (a point of 20 cycles
    takes about a minute on a loaded core: a whole corner in one process would pass the
    engine's per-deck timeout)."""
    emit_subckts(dut, SubcktNames(dut))
    jobs = []
    for corner, temp in dict.fromkeys((p.corner, p.temp_c) for p in pts):
        scales = list(dict.fromkeys(p.vdd_scale for p in pts
                                    if (p.corner, p.temp_c) == (corner, temp)))
        jobs.append(Job(f"{corner} {temp:g}C", _deck(cfg, dut, net, sub, corner, [temp], scales),
                        len(scales) * (CYCLES + 1)))
    return jobs

def bit_margins(p: dict) -> dict[str, float]:
    """Signed margin (V) of each bit whose value is required at this point: positive when the
    comparator decides the required value, by that much. Bits inside the dead band are left out."""
    out = {}
    for k, (bit, node, ref, sign) in enumerate(BITS):
        exp = p["expected_p"] if bit[0] == "p" else p["expected_n"]
        vals = {code[k % 2] for code in exp}
        if len(vals) == 1:
            want = 1 if vals == {1} else -1
            out[bit] = want * sign * (p[node] - p[ref])
    return out


def judge(p: dict, cycles: list[dict], max_first_valid: int) -> None:
    """Fill p with the steady code (the last cycle's), every cycle's code, the first cycle
    from which the code holds, whether the point is correct (a right code in every cycle from
    max_first_valid on), and its margins."""
    def code(c: dict) -> tuple[int, ...]:
        return tuple(int(c[k] > p["vdd_v"] / 2) for k in ("ps", "pf", "ns", "nf"))
    codes = [code(c) for c in cycles]
    steady = codes[-1]
    first = len(codes)
    while first > 1 and codes[first - 2] == steady:
        first -= 1
    last = cycles[-1]
    p.update({k: last[k] for k in ("vc1", "vc2", "vr1", "vr2", "vr3", "vr4")})
    p.update(dict(zip(("ps", "pf", "ns", "nf"), steady)))
    p["codes"] = ["".join(map(str, c)) for c in codes]
    p["first_valid"] = first
    p["reset_residual_v"] = max(max(abs(c.get("rs1", 0.0)) for c in cycles[1:]),
                                max(abs(p["vdd_v"] - c.get("rs2", p["vdd_v"])) for c in cycles[1:]))
    p["expected_p"] = hand.expected_codes(p["r_p"])
    p["expected_n"] = hand.expected_codes(p["r_n"])
    right = [hand.is_correct(p["r_p"], p["r_n"], *c) for c in codes]
    p["cycles_right"] = sum(right)
    # right in every cycle once the references have settled: where either value of a bit
    # keeps the slew in its window (the dead band) the code may settle late to the other one
    p["correct"] = all(right[max_first_valid - 1:])
    m = bit_margins(p)
    p["margin_v"] = min(m.values()) if m else math.inf
    p["margin_bit"] = min(m, key=m.get) if m else ""


def measure(cfg: Config, build: Path, dut: PvtDetector, pts: list[Pvt] | None = None) -> list[dict]:
    """Every point (all 45 unless pts) as a dict: the steady code (ps, pf, ns, nf as 0/1),
    every cycle's code, Vc and references at the last sampling edge, r ratios, margins."""
    pts = pts or pvt_points(cfg, "full")
    out = build / cfg.name / BLOCK
    net, sub = write_netlist(dut, out)
    jobs = decks(cfg, dut, net, sub, pts)
    recs = run_jobs(jobs, BLOCK)
    raw = []
    for job, rs in zip(jobs, recs):
        for r in rs:
            if "cycle" not in r:
                raw.append(({"corner": job.label.split()[0], "vdd_scale": round(r["scale"], 4),
                             "temp_c": r["temp"], "vdd_v": r["vdd"],
                             "ip_a": abs(r["ip"]), "in_a": abs(r["in"]),
                             "ladder_v": [r["l1"], r["l2"], r["l3"], r["l4"], r["lh"]],
                             "ladder_i_ua": r["il"] * 1e6}, []))
            else:
                raw[-1][1].append(r)
    # r is normalized at tt 1.8 V 27 C: the reference devices there are run in every job's
    # deck at that point only when it is in the set; otherwise from the kit at that point.
    ref = next((p for p, _ in raw if (p["corner"], p["vdd_scale"], p["temp_c"]) == REF_CORNER),
               None)
    ip0, in0 = (ref["ip_a"], ref["in_a"]) if ref else hand.reference_currents(cfg.vdd_int_v)
    out_pts = []
    for p, cycles in raw:
        p["r_p"], p["r_n"] = p["ip_a"] / ip0, p["in_a"] / in0
        judge(p, cycles, MAX_FIRST_VALID)
        out_pts.append(p)
    return out_pts


def monte_carlo(cfg: Config, build: Path, dut: PvtDetector, runs: int,
                nominal: dict) -> list[dict]:
    """MC runs at MC_POINT, split over processes of at most MC_RUNS_PER_PROCESS runs, two at
    least (seed MC_SEED + k for the k-th process);
    each run judged as a map point, against the expected code of the nominal point."""
    out = build / cfg.name / BLOCK
    net, sub = write_netlist(dut, out)
    pt = MC_POINT
    # a fixed split (not the machine's CPU count): the seeds, hence the draws, are the same
    # on every machine
    n_proc = min(runs, max(2, -(-runs // MC_RUNS_PER_PROCESS)))
    share = [runs // n_proc + (k < runs % n_proc) for k in range(n_proc)]
    jobs = []
    for k, n in enumerate(share):
        deck = render("pvt_detector_mc.cir", models=model_lib_line(f"{pt.corner}_mm"),
                      netlist=net, subckt=sub, temp_c=pt.temp_c,
                      vdd_v=cfg.vdd_int_v * pt.vdd_scale, period_s=PERIOD_S,
                      t_ramp_s=T_RAMP_S, t0_s=T0_S, cycles=MC_CYCLES, t_decide_s=T_DECIDE_S,
                      tstop_s=T0_S + (MC_CYCLES + 0.5) * PERIOD_S + 1.5e-9,
                      seed=MC_SEED + k, runs=n)
        jobs.append(Job(f"mc{k}", deck, n * MC_CYCLES))
    draws = []
    for k, rs in enumerate(run_jobs(jobs, f"{BLOCK} mc")):
        for run in range(share[k]):
            cycles = [r for r in rs if int(r["run"]) == run]
            p = {"seed": MC_SEED + k, "run": run, "vdd_v": nominal["vdd_v"],
                 "r_p": nominal["r_p"], "r_n": nominal["r_n"]}
            judge(p, cycles, MAX_FIRST_VALID)
            p["margins"] = bit_margins(p)
            del p["codes"]
            draws.append(p)
    return draws


def mc_figures(draws: list[dict], nominal: dict) -> list[Figure]:
    """Fraction right, and per required bit the spread of its margin: the margin in sigma is
    the mean margin over the sigma of all mismatch (the smallest over the bits)."""
    where = {"corner": MC_POINT.corner, "vdd_scale": MC_POINT.vdd_scale,
             "temp_c": MC_POINT.temp_c, "runs": len(draws), "seed": MC_SEED}
    ok = sum(d["correct"] for d in draws)
    figs = [Figure("MC fraction right at the tightest point", round(100 * ok / len(draws), 2),
                   "%", where)]
    stats = {}
    for bit in bit_margins(nominal):
        ms = [d["margins"][bit] for d in draws]
        stats[bit] = (statistics.fmean(ms), statistics.stdev(ms))
    bit = min(stats, key=lambda b: stats[b][0] / stats[b][1])
    mu, sd = stats[bit]
    figs.append(Figure("MC margin in sigma at the tightest point", round(mu / sd, 2), "sigma",
                       {**where, "bit": bit, "mean_mV": round(1e3 * mu, 2),
                        "sigma_mV": round(1e3 * sd, 2)}))
    figs.append(Figure("MC sigma of Vc - Vref (all mismatch)", round(1e3 * sd, 2), "mV",
                       {**where, "bit": bit}))
    return figs


def characterize(cfg: Config, form: str, build: Path, dut: PvtDetector | None = None) -> Results:
    dut = dut or block(cfg)
    pts = measure(cfg, build, dut, points(cfg, form))
    res = Results(BLOCK, cfg.name, form, points=list(pts))
    n_ok = sum(p["correct"] for p in pts)
    wrong = [p for p in pts if not p["correct"]]
    worst = min(pts, key=lambda p: (p["correct"], p["margin_v"]))
    where = {"total": len(pts), "wrong": [f"{p['corner']}/{p['vdd_scale']:g}VDD/{p['temp_c']:g}C"
                                          for p in wrong],
             "cycles": CYCLES, "corner": worst["corner"], "vdd_scale": worst["vdd_scale"],
             "temp_c": worst["temp_c"]}
    if form == "full":  # the row counts the 45 points; the short form's three are a figure
        res.rows.append(RowResult("detector_code", float(n_ok), "points", where))
    else:
        res.figures.append(Figure("detector code right in every cycle (short form points)",
                                  float(n_ok), "points", where))
    at = lambda p: {k: p[k] for k in ("corner", "vdd_scale", "temp_c")}  # noqa: E731
    res.figures.append(Figure("smallest required margin Vc to a reference",
                              round(worst["margin_v"] * 1e3, 2), "mV",
                              {**at(worst), "bit": worst["margin_bit"]}))
    late = max(pts, key=lambda p: p["first_valid"])
    res.figures.append(Figure("first cycle from which the code holds, latest",
                              float(late["first_valid"]), "cycle", at(late)))
    rr = max(pts, key=lambda p: p["reset_residual_v"])
    res.figures.append(Figure("end-of-reset residual, worst", round(rr["reset_residual_v"] * 1e3, 3),
                              "mV", at(rr)))
    if form == "full":
        # the ladder against the gap centres of this very map (design_refs)
        lad = dut.ladder
        best = design_refs(pts, lad)
        off = {k: getattr(lad, k) - v for k, v in best.items()}
        k = max(off, key=lambda n: abs(off[n]))
        res.figures.append(Figure("reference off the centre of its gap, max",
                                  round(100 * abs(off[k]), 3), "% VDD",
                                  {"tap": k, **best}))
    nominal = next((p for p in pts if (p["corner"], p["vdd_scale"], p["temp_c"])
                    == (MC_POINT.corner, MC_POINT.vdd_scale, MC_POINT.temp_c)), None)
    if nominal is None:
        nominal = measure(cfg, build, dut, [MC_POINT, Pvt(*REF_CORNER)])[0]
    draws = monte_carlo(cfg, build, dut, MC_RUNS[form], nominal)
    res.figures += mc_figures(draws, nominal)
    # one record of draws (lists, one value per run; the datasheet's Monte Carlo CSV)
    mc = {"mc": f"{MC_POINT.corner}/{MC_POINT.vdd_scale:g}VDD/{MC_POINT.temp_c:g}C",
          "seed": MC_SEED, "cycles": MC_CYCLES}
    for k in ("correct", "first_valid", "ps", "pf", "ns", "nf", "vc1", "vc2", "vr1", "vr2",
              "vr3", "vr4"):
        mc[k] = [float(d[k]) for d in draws]
    for b in draws[0]["margins"]:
        mc[f"margin_{b}_v"] = [d["margins"][b] for d in draws]
    res.points.append(mc)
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
                              {"tap": e[2], **at(e[1])}))
    imax = max(cur, key=lambda t: t[0])
    res.figures.append(Figure("ladder current, max", round(imax[0], 3), "uA", at(imax[2])))
    mim = sum(c.w_um * c.l_um * c.mult for _, c in dut.walk() if type(c).__name__ == "CapMimM3")
    res.figures.append(Figure("MiM plate area", round(mim / 1e6, 5), "mm2", {}))
    # hand Vc beside simulation at the nominal supply, 27 C
    res.hand = {}
    nominal_pts = [p for p in pts if p["vdd_scale"] == 1.0 and p["temp_c"] == 27.0]
    with ThreadPoolExecutor(max_workers=workers()) as pool:  # one kit OP run per corner
        hands = list(pool.map(lambda p: hand.vc_estimate(dut, PERIOD_S, p["vdd_v"], p["corner"],
                                                         p["temp_c"]), nominal_pts))
    for p, h in zip(nominal_pts, hands):
        res.hand[f"Vc1 {p['corner']} 1.8 V 27 C (V)"] = {"hand": round(h["vc1"], 4),
                                                        "sim": round(p["vc1"], 4)}
        res.hand[f"Vc2 swing {p['corner']} 1.8 V 27 C (V)"] = {
            "hand": round(p["vdd_v"] - h["vc2"], 4), "sim": round(p["vdd_v"] - p["vc2"], 4)}
    lo = 1 - cfg.vdd_tol
    for side, key in (("p", "tau_p_ns"), ("n", "tau_n_ns")):
        tau = hand.reset_tau(dut, cfg.vdd_int_v * lo, "ss", min(cfg.temps_c))
        res.hand[f"reset window / time constant, {side}, ss {lo * cfg.vdd_int_v:.2f} V "
                 f"{min(cfg.temps_c):g} C"] = {"hand": round(tau["window_ns"] / tau[key], 2),
                                                "sim": None}
    ref = next((p for p in pts if (p["corner"], p["vdd_scale"], p["temp_c"]) == REF_CORNER),
               None)
    if ref:
        # kickback: one clock edge's step (hand) against the references' rise above the lone
        # ladder at the sampling instant (simulation: steps accumulate over the cycles)
        kick_sim = sum(ref[f"vr{k}"] - ref["ladder_v"][k - 1] for k in (1, 2, 3, 4)) / 4
        c_dec = dut.decap_area_um2 * cox_f_per_um2()
        res.hand["kickback on a reference, tt 1.8 V 27 C (mV)"] = {
            "hand": round(hand_sa.kickback_mv(dut.p.comp, c_dec), 2),
            "sim": round(1e3 * kick_sim, 2)}
        res.hand["ladder current tt 1.8 V 27 C (uA)"] = {
            "hand": round(hand_ladder.taps_v(lad)["i_ua"], 3), "sim": round(ref["ladder_i_ua"], 3)}
    return res


def design_refs(points: list[dict], ladder: RefLadder) -> dict[str, float]:
    """The reference fractions of VDD that give each comparator the largest smallest margin
    over the points that require its bit at one value, in steady operation: a point's
    margin (Vc - Vref at the decision, kickback included) moves by the change of the tap
    fraction times its VDD, so each tap is scanned in steps of 0.0005 VDD. The references are
    proportional to VDD while the drive ratio r is not, so the thresholds cannot sit on the r
    boundaries at every supply; this is the most a VDD-proportional reference gives. A tap
    whose bit no point requires at one of its values (PF: no point requires 0) has no two
    sides to balance and is left out."""
    out = {}
    for k, (bit, node, ref, sign) in enumerate(BITS):
        tap = f"vref{ref[-1]}_frac"
        now = getattr(ladder, tap)
        sides: dict[int, list[tuple[float, float]]] = {0: [], 1: []}
        for p in points:
            exp = p["expected_p"] if bit[0] == "p" else p["expected_n"]
            vals = {code[k % 2] for code in exp}
            if len(vals) == 1:
                want = vals.pop()
                # margin now, and its change per unit of tap fraction
                m = (1 if want else -1) * sign * (p[node] - p[ref])
                sides[want].append((m, -(1 if want else -1) * sign * p["vdd_v"]))
        if sides[0] and sides[1]:
            cand = [now + 0.0005 * i for i in range(-60, 61)]
            out[tap] = round(max(cand, key=lambda f: min(m + d * (f - now) for m, d in
                                                         sides[0] + sides[1])), 4)
    return out


def plots(res: dict, folder: Path) -> list[Path]:
    """Code map (steady code against expected), Vc/VDD against the drive ratio, and the Monte
    Carlo margins of the required bits at the tightest point."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    pts = [p for p in res["points"] if "corner" in p]
    fig, (a, b, h) = plt.subplots(1, 3, figsize=(17, 5))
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
    mc = next((p for p in res["points"] if "mc" in p), None)
    if mc:
        for k, v in mc.items():
            if k.startswith("margin_"):
                h.hist([1e3 * x for x in v], bins=20, alpha=0.6, label=k[7:9].upper())
        h.axvline(0, color="r", lw=0.8)
        h.set_xlabel("margin of the required bit (mV), > 0 right")
        h.set_title(f"Monte Carlo at {mc['mc']}: {len(mc['correct'])} runs")
        h.legend(fontsize=7)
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

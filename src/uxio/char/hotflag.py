"""Hot flag: trip temperature up and down (so the flag's hysteresis in kelvin), its spread over
process corners at nominal VDD, and its shift with VDD (held small: vref is I*R, not a VDD
fraction).

benches/hotflag_temp.cir (one process per corner, every corner at VDD nominal and +-tol in
both forms) reads vref - VBE from a DC sweep of temperature and the comparator's up and down
trips from a slow input ramp at the temperature where vref = VBE (a DC sweep of temperature
jumps between the two branches of the comparator's loop). The short form sweeps 20..150 C in 1 K steps
(the flag trips near 105 C; 27 C is kept for the bias point), the full form -40..150 C in
0.25 K steps. The block has no spec row of its own; its figures are held by tests/test_hotflag.py.
"""
from __future__ import annotations

from pathlib import Path

from uxio.char import ctcomp as char_ct
from uxio.char._common import write_netlist
from uxio.circuit.hotflag import HotFlag
from uxio.configs import Config
from uxio.hand import hotflag as hand
from uxio.sim.ngspice import Job, model_lib_line, render, run_jobs
from uxio.spec.results import Figure, Results
from uxio.views.spice import SubcktNames

BLOCK = "hotflag"
# (low, high, step) of the temperature sweep per form
SWEEP_C = {"short": (20.0, 150.0, 1.0), "full": (-40.0, 150.0, 0.25)}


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


def characterize(cfg: Config, form: str, build: Path, dut: HotFlag | None = None) -> Results:
    dut = dut or block(cfg)
    net, _ = write_netlist(dut, build / cfg.name / BLOCK)
    t_step = SWEEP_C[form][2]
    vdds = tuple(cfg.vdd_int_v * s for s in scales(cfg))
    jobs = [Job(c, deck(cfg, dut, net, c, vdds, form), len(vdds)) for c in cfg.corners]
    recs = run_jobs(jobs, BLOCK)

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
                              cond(idd), note="comparator with its reference, PNP and vref"))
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


def plots(res: dict, folder: Path) -> list[Path]:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    pts = res["points"]
    fig, (a, b) = plt.subplots(1, 2, figsize=(10, 4.2))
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
    fig.tight_layout()
    path = folder / "hotflag_trip.png"
    fig.savefig(path, dpi=90)
    plt.close(fig)
    return [path]

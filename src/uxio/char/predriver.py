"""Pre-driver (tapered inverter chain) into the pad load: delay and edges over PVT, delay by MC."""
from __future__ import annotations

import statistics
from pathlib import Path

from uxio.circuit.cells import InverterChain
from uxio.configs import Config
from uxio.char._common import plot_over_temperature, worst, write_netlist
from uxio.sim.ngspice import Job, model_lib_line, render, run_jobs
from uxio.sim.pvt import mc_runs, pvt_points
from uxio.spec.results import Figure, Results

BLOCK = "predriver"


def block(cfg: Config) -> InverterChain:
    return InverterChain()


def characterize(cfg: Config, form: str, build: Path, dut: InverterChain | None = None) -> Results:
    dut = dut or block(cfg)
    out = build / cfg.name / BLOCK
    net, sub = write_netlist(dut, out)
    period = 1.0 / cfg.data_rate_hz
    common = dict(netlist=net, subckt=sub, load_f=cfg.load_f, period_s=period, tstop_s=2.5 * period)

    pts = pvt_points(cfg, form)
    jobs = [Job(p.label, render("predriver_tran.cir", models=model_lib_line(p.corner),
                                temp_c=p.temp_c, vdd_v=cfg.vdd_int_v * p.vdd_scale, **common), 1)
            for p in pts]
    runs = mc_runs(cfg, form)
    jobs.append(Job(f"mc tt_mm seed={cfg.seed} x{runs}", mc_deck(cfg, common, runs, cfg.seed), runs))
    recs = run_jobs(jobs, BLOCK)

    points = []
    for p, (r,) in zip(pts, recs[:-1]):
        points.append({**p.as_dict(), "tpd_r_ps": r["tpd_r"] * 1e12, "tpd_f_ps": r["tpd_f"] * 1e12,
                       "tr_ps": r["tr"] * 1e12, "tf_ps": r["tf"] * 1e12,
                       "duty_pct": 100 * r["thigh"] / period})
    mc = recs[-1]
    res = Results(BLOCK, cfg.name, form, points=points)
    for key, name in (("tpd_r_ps", "delay, rising"), ("tpd_f_ps", "delay, falling"),
                      ("tr_ps", "rise time 20-80%"), ("tf_ps", "fall time 80-20%")):
        w = worst(points, key)
        res.figures.append(Figure(name, round(w[key], 2), "ps",
                                  {k: w[k] for k in ("corner", "vdd_scale", "temp_c")}))
    tpd = [r["tpd_r"] * 1e12 for r in mc]
    res.figures.append(Figure("MC delay sigma, rising", round(statistics.stdev(tpd), 4), "ps",
                              {"corner": "tt_mm", "seed": cfg.seed, "runs": runs}))
    res.points.append({"mc_seed": cfg.seed, "mc_tpd_r_ps": tpd,
                       "mc_tpd_f_ps": [r["tpd_f"] * 1e12 for r in mc]})
    return res


def mc_deck(cfg: Config, common: dict, runs: int, seed: int) -> str:
    return render("predriver_mc.cir", models=model_lib_line("tt_mm"), temp_c=27.0,
                  vdd_v=cfg.vdd_int_v, vmid=cfg.vdd_int_v / 2, seed=seed, runs=runs, **common)


def plots(res: dict, folder: Path) -> list[Path]:
    """Rising and falling delay against temperature, one line per corner and supply; Monte
    Carlo histogram."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    pts = [p for p in res["points"] if "corner" in p]
    mc = next(p for p in res["points"] if "mc_seed" in p)
    fig, (a, r, b) = plt.subplots(1, 3, figsize=(15, 4.8))
    for ax, key, what in ((a, "tpd_r_ps", "rising"), (r, "tpd_f_ps", "falling")):
        plot_over_temperature(ax, pts, lambda p: p[key])
        ax.set_ylabel(f"{what} delay (ps)")
        ax.set_title(f"Delay over PVT, {what} output")
        ax.legend(fontsize=6, ncol=2)
    b.hist(mc["mc_tpd_r_ps"], bins=15)
    b.set_xlabel("rising delay (ps)")
    b.set_ylabel("runs")
    b.set_title(f"Monte Carlo tt_mm, seed {mc['mc_seed']}")
    fig.tight_layout()
    path = folder / "predriver_delay.png"
    fig.savefig(path, dpi=90)
    plt.close(fig)
    return [path]

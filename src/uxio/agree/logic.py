"""Logic control agreement: Icarus (Verilog view) vs ngspice (transistor netlist) vs the paper's
tables, over every input combination, at tt and two extreme PVT points.

The transistor levels are read half a slot after the inputs change; a level must sit within 10%
of a rail to count, otherwise it is 'x' and disagrees with everything.
"""
from __future__ import annotations

import itertools
import json
import subprocess
from pathlib import Path

from uxio.agree import Agreement
from uxio.char._common import write_netlist
from uxio.circuit.logic_control import LogicControl
from uxio.configs import Config
from uxio.sim.ngspice import REPO, Job, SimulationError, model_lib_line, render, require_tool, run_jobs
from uxio.sim.pvt import Pvt
from uxio.views.verilog import port_dirs, verilog

TABLE = REPO / "tests" / "cases" / "logic_control_truth.json"
SLOT_S = 2e-9
LOAD_F = 5e-15  # about the first pre-driver stage's gate
LEVEL_MARGIN = 0.1  # a logic level must be within 10% of VDD of its rail

Vector = tuple[int, ...]


def reference(path: Path = TABLE) -> tuple[tuple[str, ...], tuple[str, ...], dict[Vector, Vector]]:
    """The paper's two tables (plus our decided rows) expanded to every input combination of the
    whole block. Returns (inputs, outputs, {input bits: output bits})."""
    tables = json.loads(path.read_text())["tables"]
    halves = []
    for half in ("p", "n"):
        t = tables[half]
        m: dict[Vector, Vector] = {}
        for row in t["rows"] + t["decided"]:
            n_in = len(t["inputs"])
            ins, outs = row[:n_in], row[n_in:]
            for bits in itertools.product((0, 1), repeat=n_in):
                if all(c in ("x", "1/0") or int(c) == b for c, b in zip(ins, bits)):
                    data = bits[n_in - 1]
                    o = tuple(data if c == "1/0" else int(c) for c in outs)
                    if bits in m and m[bits] != o:
                        raise ValueError(f"table {half}: rows disagree at {bits}")
                    m[bits] = o
        if len(m) != 2 ** len(t["inputs"]):
            missing = set(itertools.product((0, 1), repeat=len(t["inputs"]))) - set(m)
            raise ValueError(f"table {half}: combinations not covered {sorted(missing)}")
        halves.append((tuple(t["inputs"]), tuple(t["outputs"]), m))
    (pi, po, pm), (ni, no, nm) = halves
    full = {a + b: pm[a] + nm[b] for a in pm for b in nm}
    return pi + ni, po + no, full


def combos(n: int) -> list[Vector]:
    """Slot s applies bit k of s to input k (the bench's binary counter)."""
    return [tuple((s >> k) & 1 for k in range(n)) for s in range(2 ** n)]


def icarus(block: LogicControl, build: Path) -> dict[Vector, Vector]:
    """Run the Verilog view through every combination in Icarus; return its table."""
    require_tool("iverilog")
    build.mkdir(parents=True, exist_ok=True)
    d = port_dirs(block)
    top = block.cell_name
    (build / f"{top}.v").write_text(verilog(block))
    n = len(d.inputs)
    tb = "\n".join([
        "module tb;",
        f"  reg [{n - 1}:0] i;",
        f"  wire [{len(d.outputs) - 1}:0] o;",
        f"  {top} dut ({', '.join(f'.{p}(i[{k}])' for k, p in enumerate(d.inputs))}, "
        f"{', '.join(f'.{p}(o[{k}])' for k, p in enumerate(d.outputs))});",
        "  integer s;",
        "  initial begin",
        f"    for (s = 0; s < {2 ** n}; s = s + 1) begin",
        "      i = s; #1;",
        '      $display("@@ %b %b", i, o);',
        "    end",
        "    $finish;",
        "  end",
        "endmodule",
    ])
    (build / f"{top}_tb.v").write_text(tb + "\n")
    vvp = build / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(build / f"{top}.v"),
                    str(build / f"{top}_tb.v")], check=True, capture_output=True, text=True)
    out = subprocess.run(["vvp", "-n", str(vvp)], check=True, capture_output=True, text=True).stdout
    table: dict[Vector, Vector] = {}
    for line in out.splitlines():
        if line.startswith("@@"):
            _, i, o = line.split()
            # %b prints the MSB first: reverse to index by bit number; 'x'/'z' stay as -1.
            table[tuple(int(c) for c in reversed(i))] = tuple(int(c) if c in "01" else -1
                                                             for c in reversed(o))
    if len(table) != 2 ** n:
        raise SimulationError(f"icarus: {len(table)} of {2 ** n} combinations printed")
    return table


def extreme_points(cfg: Config) -> list[Pvt]:
    """tt, then the slowest (ss, low VDD, cold: weakest pfet) and fastest/leakiest (ff, high VDD, hot)."""
    lo, hi = 1 - cfg.vdd_tol, 1 + cfg.vdd_tol
    return [Pvt("tt", 1.0, 27.0), Pvt("ss", lo, min(cfg.temps_c)), Pvt("ff", hi, max(cfg.temps_c))]


def spice(block: LogicControl, cfg: Config, build: Path,
          points: list[Pvt]) -> list[tuple[dict[Vector, Vector], float]]:
    """Transient of the transistor netlist through every combination, one ngspice process per
    PVT point. Returns per point its table and the worst distance of an output from its
    rail (fraction of VDD)."""
    d = port_dirs(block)
    if d.inputs != block.ports[:8] or d.outputs != block.ports[8:14] or len(d.supplies) != 4:
        raise SimulationError("logic_control_tran.cir wires 8 inputs, 6 outputs, 4 supplies in port order")
    net, sub = write_netlist(block, build)
    n = len(d.inputs)
    jobs = []
    for p in points:
        jobs.append(Job(p.label, render("logic_control_tran.cir", models=model_lib_line(p.corner),
                                        netlist=net, subckt=sub, temp_c=p.temp_c,
                                        vdd_v=cfg.vdd_int_v * p.vdd_scale, slot_s=SLOT_S,
                                        tstop_s=SLOT_S * 2 ** n, load_f=LOAD_F), 2 ** n))
    out = []
    for p, recs in zip(points, run_jobs(jobs, "logic_control")):
        vdd = cfg.vdd_int_v * p.vdd_scale
        table: dict[Vector, Vector] = {}
        level_err = 0.0
        for s, (bits, r) in enumerate(zip(combos(n), recs)):
            if abs(r["t"] - (s + 1) * SLOT_S) > 1e-3 * SLOT_S:
                raise SimulationError(f"logic_control {p.label}: sample {s} at t={r['t']:.4g}")
            lv = []
            for k in range(len(d.outputs)):
                x = r[f"o{k}"] / vdd
                level_err = max(level_err, abs(x - round(min(max(x, 0.0), 1.0))))
                lv.append(1 if x > 1 - LEVEL_MARGIN else 0 if x < LEVEL_MARGIN else -1)
            table[bits] = tuple(lv)
        out.append((table, level_err))
    return out


def check(cfg: Config, build: Path, block: LogicControl | None = None,
          points: list[Pvt] | None = None) -> Agreement:
    """All three views over every combination; every disagreement is listed."""
    block = block or LogicControl()
    points = points or extreme_points(cfg)
    build = build / cfg.name / "logic_control"
    ins, outs, ref = reference()
    if ins != port_dirs(block).inputs or outs != port_dirs(block).outputs:
        raise SimulationError(f"table ports {ins}->{outs} differ from the block's")
    views = {"icarus": icarus(block, build / "verilog")}
    res = Agreement("logic_control")
    res.max_error["level_err_frac_vdd"] = 0.0
    for p, (table, err) in zip(points, spice(block, cfg, build / "spice", points)):
        views[f"ngspice {p.label}"] = table
        res.max_error["level_err_frac_vdd"] = max(res.max_error["level_err_frac_vdd"], err)
    for bits, want in ref.items():
        for name, table in views.items():
            res.compared += 1
            got = table[bits]
            if got != want:
                pins = " ".join(f"{i}={b}" for i, b in zip(ins, bits))
                res.failures.append(f"{name}: {pins}: got {fmt(got)} want {fmt(want)} ({' '.join(outs)})")
    res.max_error["mismatches"] = float(len(res.failures))
    return res


def fmt(v: Vector) -> str:
    return "".join("x" if b < 0 else str(b) for b in v)

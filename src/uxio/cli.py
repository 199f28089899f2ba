"""`uxio`: the command-line front of the generator, benches and checker."""
from __future__ import annotations

import argparse
import json
import shutil
import sys
import time
from pathlib import Path

from uxio import char
from uxio.configs import get_config
from uxio.datasheet import render as render_datasheet
from uxio.kit.devices import ParameterError
from uxio.paths import REPO, check_checkout
from uxio.sim.ngspice import SimulationError, ToolError, pdk_root
from uxio.spec import table
from uxio.spec.check import check, failed
from uxio.spec.results import load_all, results_dir, write_json_atomic
from uxio.views.spice import netlist

BUILD = REPO / "build"
VIEWS = REPO / "views"
DATASHEETS = REPO / "datasheets"


def cmd_spec(args: argparse.Namespace) -> int:
    if args.json:
        print(json.dumps({"frozen": table.FROZEN, "rows": [
            {"id": r.id, "parameter": r.parameter, "unit": r.unit, "brief": r.brief,
             "min": r.limit_min, "max": r.limit_max, "conditions": r.conditions,
             "reason": r.reason, "revisions": len(r.revisions)} for r in table.ROWS]}, indent=1))
        return 0
    print(f"Specification ({'FROZEN' if table.FROZEN else 'open for milestone-1 revision'})")
    print(f"{'id':22} {'limit in force':18} brief's figure / revision reason")
    for r in table.ROWS:
        print(f"{r.id:22} {r.limit_text():18} {r.brief}")
        if r.reason:
            print(f"{'':22} {'':18} revised: {r.reason}")
    return 0


def cmd_netlist(args: argparse.Namespace) -> int:
    print(netlist(char.get(args.block).block(get_config(args.config))), end="")
    return 0


# Blocks laid out and signed off so far; their LEF is a committed view.
LAID_OUT = ("strongarm", "ctcomp")


def view_files(config: str) -> dict[Path, str]:
    """Every committed view of a configuration, as path -> text, from the generator."""
    from uxio.circuit.logic_control import LogicControl
    from uxio.views.gds import layout
    from uxio.views.lef import lef
    from uxio.views.verilog import verilog

    cfg = get_config(config)
    files: dict[Path, str] = {}
    for name, mod in char.characterizers().items():
        files[VIEWS / config / f"{name}.spice"] = netlist(mod.block(cfg))
        if name in LAID_OUT:
            files[VIEWS / config / f"{name}.lef"] = lef(layout(mod.block(cfg)))
    files[VIEWS / config / "logic_control.v"] = verilog(LogicControl())
    return files


def cmd_views(args: argparse.Namespace) -> int:
    files = view_files(args.config)
    if args.check:
        stale = [str(p.relative_to(REPO)) for p, t in files.items()
                 if not p.is_file() or p.read_text() != t]
        if stale:
            print("uxio: views drift from the generator: " + ", ".join(stale), file=sys.stderr)
            return 1
        print(f"{len(files)} views agree with the generator")
        return 0
    for p, t in files.items():
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(t)
        print(f"wrote {p.relative_to(REPO)}")
    return 0


def cmd_char(args: argparse.Namespace) -> int:
    cfg = get_config(args.config)
    form = "full" if args.full else "short"
    blocks = list(char.characterizers()) if args.block == "all" else [args.block]
    for name in blocks:
        mod = char.get(name)
        out = results_dir(BUILD, cfg.name, name)
        stale = out / "results.json"
        if stale.exists():
            stale.unlink()  # a failed run must not leave an old file that looks valid
        t0 = time.time()
        print(f"== {name}: {form} characterization, configuration {cfg.name}", file=sys.stderr)
        res = mod.characterize(cfg, form, BUILD).as_json()
        plots = mod.plots(res, out) if hasattr(mod, "plots") else []
        (out / "datasheet.md").write_text(render_datasheet(res, plots))
        write_json_atomic(stale, res)
        print(f"== {name}: done in {time.time() - t0:.0f} s -> {stale.relative_to(REPO)}",
              file=sys.stderr)
        if args.publish:
            dest = DATASHEETS / cfg.name / name
            dest.mkdir(parents=True, exist_ok=True)
            for f in [out / "datasheet.md", *plots]:
                shutil.copy(f, dest / f.name)
            print(f"== {name}: datasheet published to {dest.relative_to(REPO)}", file=sys.stderr)
    return 0


def cmd_check(args: argparse.Namespace) -> int:
    results = load_all(BUILD, get_config(args.config).name)
    verdicts = check(results)
    for v in verdicts:
        print(f"{v.status:13} {v.id:22} {v.detail}")
    n = {s: sum(v.status == s for v in verdicts) for s in ("PASS", "FAIL", "NOT MEASURED")}
    print(f"spec check: {n['PASS']} passed, {n['FAIL']} failed, {n['NOT MEASURED']} not measured")
    return 1 if failed(verdicts, args.strict) else 0


def cmd_signoff(args: argparse.Namespace) -> int:
    from uxio.signoff import flow
    from uxio.signoff._tools import SignoffError
    try:
        so, _ = flow.run(args.block, get_config(args.config), "full" if args.full else "short",
                         BUILD, log=lambda m: print(f"== {m}", file=sys.stderr))
    except SignoffError as exc:
        print(f"uxio: error: {exc}", file=sys.stderr)
        return 2
    for p in so.problems():
        print(f"FAIL {p}")
    print(f"signoff {args.block}: DRC magic {so.magic.errors} / klayout {so.klayout.errors}, "
          f"LVS {'clean' if so.lvs.clean else 'NOT clean'}, area {so.area_mm2:.5f} mm2, "
          f"{'CLEAN' if so.clean else 'FAILED'}")
    return 0 if so.clean else 1


def cmd_agree(args: argparse.Namespace) -> int:
    from uxio.agree import run_all

    cfg = get_config(args.config)
    results = run_all(cfg, BUILD, "full" if args.full else "short", VIEWS / cfg.name,
                      write_views=args.write_views)
    for r in results:
        print(r.summary())
    bad = sum(not r.ok for r in results)
    print(f"agreement: {len(results) - bad} passed, {bad} failed")
    return 1 if bad else 0


TOOLS = {"ngspice": "simulation", "openvaf": "Verilog-A models", "iverilog": "logic views",
         "vvp": "logic views", "magic": "DRC and extraction", "netgen": "LVS",
         "klayout": "DRC"}


def cmd_doctor(args: argparse.Namespace) -> int:
    missing = [f"{t} ({why})" for t, why in TOOLS.items() if not shutil.which(t)]
    try:
        root = pdk_root()
    except ToolError as exc:
        missing.append(str(exc))
        root = None
    if missing:
        print("uxio: error: missing: " + "; ".join(missing), file=sys.stderr)
        return 2
    print(f"tools found: {', '.join(TOOLS)}; PDK_ROOT={root}")
    return 0


def parser() -> argparse.ArgumentParser:
    p = argparse.ArgumentParser(prog="uxio", description=__doc__)
    sub = p.add_subparsers(dest="cmd", required=True)
    s = sub.add_parser("doctor", help="check that every tool and the kit are there")
    s.set_defaults(func=cmd_doctor)
    s = sub.add_parser("spec", help="print the specification table")
    s.add_argument("--json", action="store_true")
    s.set_defaults(func=cmd_spec)
    s = sub.add_parser("netlist", help="print a block's SPICE netlist")
    s.add_argument("block")
    s.add_argument("--config", default="default")
    s.set_defaults(func=cmd_netlist)
    s = sub.add_parser("views", help="write (or --check) the committed views of a configuration")
    s.add_argument("--config", default="default")
    s.add_argument("--check", action="store_true")
    s.set_defaults(func=cmd_views)
    s = sub.add_parser("char", help="run a block's benches (or 'all') and write results.json")
    s.add_argument("block")
    g = s.add_mutually_exclusive_group()
    g.add_argument("--short", action="store_true", help="CI form (default)")
    g.add_argument("--full", action="store_true", help="datasheet form")
    s.add_argument("--config", default="default")
    s.add_argument("--publish", action="store_true", help="copy the datasheet into datasheets/")
    s.set_defaults(func=cmd_char)
    s = sub.add_parser("agree", help="behavioural views against the transistor netlists")
    g = s.add_mutually_exclusive_group()
    g.add_argument("--short", action="store_true", help="CI form (default)")
    g.add_argument("--full", action="store_true")
    s.add_argument("--config", default="default")
    s.add_argument("--write-views", action="store_true",
                   help="rewrite the committed .v/.va views from this run's fit")
    s.set_defaults(func=cmd_agree)
    s = sub.add_parser("check", help="hold all results against the specification")
    s.add_argument("--config", default="default")
    s.add_argument("--strict", action="store_true", help="a NOT MEASURED row also fails")
    s.set_defaults(func=cmd_check)
    s = sub.add_parser("signoff", help="layout, DRC, LVS, RC extraction and extracted benches")
    s.add_argument("block")
    g = s.add_mutually_exclusive_group()
    g.add_argument("--short", action="store_true", help="CI form (default)")
    g.add_argument("--full", action="store_true", help="datasheet form")
    s.add_argument("--config", default="default")
    s.set_defaults(func=cmd_signoff)
    return p


def main(argv: list[str] | None = None) -> int:
    args = parser().parse_args(argv)
    try:
        check_checkout()
        return args.func(args)
    except (ParameterError, ToolError, SimulationError, KeyError, RuntimeError) as exc:
        msg = exc.args[0] if isinstance(exc, KeyError) and exc.args else exc
        print(f"uxio: error: {msg}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())

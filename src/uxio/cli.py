"""`uxio`: the command-line front of the generator, benches and checker."""
from __future__ import annotations

import argparse
import json
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from uxio import char
from uxio.configs import CONFIGS, get_config
from uxio.datasheet import render as render_datasheet, write_csvs
from uxio.kit.devices import ParameterError
from uxio.paths import REPO, check_checkout
from uxio.sim.ngspice import SimulationError, ToolError, pdk_root, render, require_tool
from uxio.spec import table
from uxio.spec.check import check, open_figures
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
# Laid out too, with its own LEF (buffer_lef), not yet signed off as a whole: its rows still
# need extracted figures.
LAID_OUT_OPEN = LAID_OUT + ("buffer",)


def view_files(config: str, measure: bool = False) -> dict[Path, str]:
    """Every committed view of a configuration, as path -> text, from the generator. The
    buffer's slew dataset is measured again (measure) when the design changed under it; else
    it shows as drifted (uxio.agree.buffer_sr)."""
    from uxio.agree import buffer_sr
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
    files[VIEWS / config / "buffer.lef"] = buffer_lef(cfg)
    files.update(buffer_sr.view_texts(cfg, VIEWS, BUILD, measure))
    files.update(reused_views(cfg, files))
    return files


def reused_views(cfg, files: dict[Path, str]) -> dict[Path, str]:
    """The default's measured views (fitted Verilog-A, datasets) of each block that is the same,
    under the same conditions, in cfg (uxio.char._reuse): the same text in views/<cfg>/."""
    from uxio.char import _reuse

    if cfg.name == _reuse.DEFAULT:
        return {}
    out = {}
    chars = char.characterizers()
    for p in sorted((VIEWS / _reuse.DEFAULT).glob("*")):
        dest = VIEWS / cfg.name / p.name
        owner = next((n for n in chars if p.name.startswith((f"{n}.", f"{n}_"))), None)
        if dest not in files and owner and _reuse.reuse_reason(chars[owner], cfg):
            out[dest] = p.read_text()
    return out


def buffer_lef(cfg) -> str:
    """The whole buffer's LEF: pins with directions, supplies and pad on met4 straps."""
    from uxio.layout.buffer import DIRECTIONS, USES, layout_buffer
    from uxio.views.lef import lef
    return lef(layout_buffer(char.get("buffer").block(cfg)).lay, directions=DIRECTIONS, uses=USES)


def cmd_layout(args: argparse.Namespace) -> int:
    """The whole buffer's hierarchical layout, its LEF and the per-unit area report; with
    --signoff, DRC (Magic, KLayout) and LVS of every unit and of the top."""
    import json

    from uxio.layout.buffer import DIRECTIONS, USES, area_report, layout_buffer
    from uxio.signoff import klayout_drc, lvs, magic_drc
    from uxio.views.lef import write_lef
    buf = char.get("buffer").block(get_config(args.config))
    out = BUILD / args.config / "buffer_layout"
    top = layout_buffer(buf)
    gds = top.lay.write(out / "buffer.gds")
    write_lef(top.lay, out / "buffer.lef", directions=DIRECTIONS, uses=USES)
    rep = area_report(top, buf)
    for u in rep["units"]:
        print(f"area {u['unit']:<11} {u['cell']:<15} {u['w_um']:8.2f} x {u['h_um']:8.2f} um "
              f"= {u['area_mm2']:.4f} mm2 (MiM plates {u['mim_plates_mm2']:.4f} mm2)")
    print(f"area buffer {rep['top_w_um']:.2f} x {rep['top_h_um']:.2f} um = "
          f"{rep['top_area_mm2']:.4f} mm2 against {rep['limit_mm2']} mm2 (margin "
          f"{rep['margin_pct']}%); MiM plates alone {rep['mim_plates_mm2']:.4f} mm2")
    if args.signoff:
        from uxio.layout.buffer import OutputBuffer, units
        # each unit as the top placed it (its shape was picked for the packing)
        checks = [(u.block.cell_name, u.block, lay)
                  for u, lay in zip(units(buf, (OutputBuffer,)), top.unit_lays)]
        checks.append(("buffer", buf, None))
        rep["signoff"] = {}
        for cell, blk, lay in checks:
            work = out / cell
            g = gds if lay is None else lay.write(work / f"{cell}.gds")
            sch = work / f"{cell}_schematic.spice"
            sch.parent.mkdir(parents=True, exist_ok=True)
            sch.write_text(netlist(blk))
            m, k = magic_drc(g, cell, work), klayout_drc(g, cell, work)
            lv = lvs(g, cell, sch, work)
            rep["signoff"][cell] = {"magic_drc": m.errors, "klayout_drc": k.errors,
                                    "lvs_clean": lv.clean, "fingers": lv.fingers,
                                    "by_rule": {**m.by_rule, **k.by_rule}}
            print(f"signoff {cell}: DRC magic {m.errors} / klayout {k.errors}, LVS "
                  f"{'clean' if lv.clean else 'NOT clean'} ({lv.fingers} fingers)", flush=True)
    (out / "area.json").write_text(json.dumps(rep, indent=1) + "\n")
    print(f"wrote {gds}, {out / 'buffer.lef'}, {out / 'area.json'}")
    return 0 if all(v["magic_drc"] == v["klayout_drc"] == 0 and v["lvs_clean"]
                    for v in rep.get("signoff", {}).values()) else 1


def cmd_views(args: argparse.Namespace) -> int:
    configs = list(CONFIGS) if args.config == "all" else [get_config(args.config).name]
    files = {p: t for c in configs for p, t in view_files(c, measure=not args.check).items()}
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
    from uxio.char import _reuse

    cfg = get_config(args.config)
    form = "full" if args.full else "short"
    blocks = list(char.characterizers()) if args.block == "all" else [args.block]
    for name in blocks:
        mod = char.get(name)
        why = _reuse.reuse_reason(mod, cfg)
        if why is None:
            characterize(mod, cfg, form, args.publish)
            continue
        print(f"== {why}", file=sys.stderr)
        if not _reuse.fresh(mod, BUILD, form):
            print(f"== {name}: no {form} results of today's netlist in {_reuse.DEFAULT}: "
                  "measuring them there", file=sys.stderr)
            characterize(mod, get_config(_reuse.DEFAULT), form, args.publish)
        res = _reuse.copy_results(mod, cfg, BUILD)
        datasheet(name, res, results_dir(BUILD, cfg.name, name))
        if args.publish:
            publish(cfg.name, name)
    return 0


def characterize(mod, cfg, form: str, publish_it: bool) -> None:
    """Run one block's benches in cfg; results.json, datasheet.md and its files into build/."""
    name = mod.BLOCK
    out = results_dir(BUILD, cfg.name, name)
    stale = out / "results.json"
    if stale.exists():
        stale.unlink()  # a failed run must not leave an old file that looks valid
    t0 = time.time()
    print(f"== {name}: {form} characterization, configuration {cfg.name}", file=sys.stderr)
    res = mod.characterize(cfg, form, BUILD).as_json()
    write_json_atomic(stale, res)
    datasheet(name, res, out)
    print(f"== {name}: done in {time.time() - t0:.0f} s -> {stale.relative_to(REPO)}",
          file=sys.stderr)
    if publish_it:
        publish(cfg.name, name)


def datasheet(name: str, res: dict, folder: Path) -> list[Path]:
    """datasheet.md of a result with its plots and CSV files, in folder; returns every file."""
    mod = char.get(name)
    plots = mod.plots(res, folder) if hasattr(mod, "plots") else []
    csvs = write_csvs(res, folder)
    md = folder / "datasheet.md"
    text = render_datasheet(res, plots, csvs)
    dataset = VIEWS / res.get("config", "default") / "buffer_sr.csv"
    if name == "buffer" and dataset.is_file():  # the slew model, fitted from its dataset
        from uxio.agree.buffer_sr import datasheet_section
        text += "\n" + datasheet_section(dataset.read_text(), folder)
        plots = [*plots, folder / "buffer_sr_fit.png"]
    md.write_text(text)
    return [md, *plots, *csvs]


def publish(config: str, name: str) -> Path:
    """Copy a block's datasheet, built afresh from build/<config>/<block>/results.json (with
    the sign-off's extracted rows when it ran), into datasheets/<config>/<block>/."""
    res_file = results_dir(BUILD, config, name) / "results.json"
    if not res_file.is_file():
        raise ToolError(f"no results for {name} ({res_file.relative_to(REPO)}): run uxio char {name}")
    dest = DATASHEETS / config / name
    if dest.exists():
        shutil.rmtree(dest)  # files of an earlier layout of the datasheet must not linger
    dest.mkdir(parents=True)
    datasheet(name, json.loads(res_file.read_text()), dest)
    print(f"== {name}: datasheet published to {dest.relative_to(REPO)}", file=sys.stderr)
    return dest


def cmd_publish(args: argparse.Namespace) -> int:
    cfg = get_config(args.config)
    for name in (list(char.characterizers()) if args.block == "all" else [args.block]):
        publish(cfg.name, name)
    return 0


def stale_blocks(config: str) -> list[str]:
    """Blocks whose results were measured on another netlist than the generator's today."""
    cfg = get_config(config)
    out = []
    for name, mod in char.characterizers().items():
        dut = results_dir(BUILD, cfg.name, name) / "dut.spice"
        if dut.is_file() and dut.read_text() != netlist(mod.block(cfg)):
            out.append(name)
    return out


def open_list(config: str, release: bool = False) -> list[str]:
    return open_figures(load_all(BUILD, get_config(config).name), char.characterizers(),
                        LAID_OUT_OPEN, release=release, stale=stale_blocks(config))


def print_open(items: list[str], config: str) -> None:
    print(f"\nOpen figures, configuration {config} ({len(items)}):" if items else
          f"\nOpen figures, configuration {config}: none")
    for i in items:
        print(f"  {i}")


def cmd_check(args: argparse.Namespace) -> int:
    config = get_config(args.config).name
    verdicts = check(load_all(BUILD, config))
    for v in verdicts:
        print(f"{v.status:13} {v.id:22} {v.detail}")
    n = {s: sum(v.status == s for v in verdicts) for s in ("PASS", "FAIL", "NOT MEASURED")}
    print(f"spec check: {n['PASS']} passed, {n['FAIL']} failed, {n['NOT MEASURED']} not measured")
    items = open_list(config, release=args.release)
    print_open(items, config)
    # An unmet figure is an open item, not a broken run: the main job and CI print the list and
    # go on; --strict (and a release) fail while it holds a row.
    if args.release or args.strict:
        return 1 if items else 0
    return 0


RELEASE_TAG = re.compile(r"^v(\d+)\.(\d+)$")


def _git(*args: str) -> str:
    return subprocess.run(["git", "-C", str(REPO), *args], capture_output=True, text=True,
                          check=True).stdout.strip()


def next_version(tags: list[str]) -> str:
    """The next minor release after the highest vX.Y tag; v0.1 for the first."""
    have = [tuple(map(int, m.groups())) for m in map(RELEASE_TAG.match, tags) if m]
    major, minor = max(have, default=(0, 0))
    return f"v{major}.{minor + 1}"


def cmd_release(args: argparse.Namespace) -> int:
    """Tag vX.Y only when every configuration's open-figures list, with full-form results, is
    empty and the checkout is committed; otherwise print what is open and tag nothing."""
    blockers = []
    if _git("status", "--porcelain", "--untracked-files=no"):
        blockers.append("UNCOMMITTED   the checkout has uncommitted changes: a tag must name "
                        "what was measured")
    configs = [get_config(c).name for c in (args.config or list(CONFIGS))]
    for config in configs:
        blockers += [f"[{config}] {i}" for i in open_list(config, release=True)]
    version = args.version or next_version(_git("tag", "--list", "v*").splitlines())
    if not RELEASE_TAG.match(version):
        raise ToolError(f"release version {version!r}: must be vX.Y")
    if blockers:
        print(f"release {version} refused: {len(blockers)} open figures")
        for b in blockers:
            print(f"  {b}")
        return 1
    summary = "; ".join(f"{c}: every row measured (full form), passes with margin" for c in configs)
    _git("tag", "-a", version, "-m", f"uxio {version}: {summary}")
    print(f"tagged {version} at {_git('rev-parse', '--short', 'HEAD')}: {summary}")
    return 0


def cmd_signoff(args: argparse.Namespace) -> int:
    from uxio.signoff import flow
    from uxio.signoff._tools import SignoffError
    worst = 0
    for name in (LAID_OUT if args.block == "all" else (args.block,)):
        try:
            so, _ = flow.run(name, get_config(args.config), "full" if args.full else "short",
                             BUILD, log=lambda m: print(f"== {m}", file=sys.stderr))
        except SignoffError as exc:
            print(f"uxio: error: {exc}", file=sys.stderr)
            return 2
        for p in so.problems():
            print(f"FAIL {p}")
        print(f"signoff {name}: DRC magic {so.magic.errors} / klayout {so.klayout.errors}, "
              f"LVS {'clean' if so.lvs.clean else 'NOT clean'}, area {so.area_mm2:.5f} mm2, "
              f"{'CLEAN' if so.clean else 'FAILED'}")
        worst = max(worst, 0 if so.clean else 1)
    return worst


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
NGSPICE_VERSION = "45"
# Kit files the flow reads, below $PDK_ROOT.
KIT_FILES = {"sky130A/libs.tech/magic/sky130A.tech": "Magic's sky130A tech file",
             "sky130A/libs.tech/magic/sky130A.magicrc": "Magic's sky130A rc file",
             "sky130A/libs.tech/netgen/sky130A_setup.tcl": "netgen's sky130A setup file",
             "sky130A/libs.tech/klayout/drc/sky130A_mr.drc": "KLayout's sky130A DRC deck"}
# What each command needs before any work starts.
NEEDS = {"char": ("ngspice",), "agree": ("ngspice", "openvaf", "iverilog", "vvp"),
         "signoff": tuple(TOOLS)}


def preflight(cmd: str) -> None:
    """The kit and the tools a command needs, checked before it starts any work."""
    if cmd not in NEEDS:
        return
    pdk_root()
    for t in NEEDS[cmd]:
        require_tool(t)
    if cmd == "signoff":
        root = pdk_root()
        for f, what in KIT_FILES.items():
            if not (root / f).is_file():
                raise ToolError(f"{what} missing: {root / f}")


def _ngspice_version() -> None:
    out = subprocess.run(["ngspice", "-v"], capture_output=True, text=True,
                         stdin=subprocess.DEVNULL, timeout=30).stdout
    m = re.search(r"ngspice-(\d+)", out)
    if not m or m.group(1) != NGSPICE_VERSION:
        found = f"ngspice-{m.group(1)}" if m else f"no version in {out.strip()[:80]!r}"
        raise ToolError(f"{found}; ngspice-{NGSPICE_VERSION} is needed (OSDI, .control loops)")


def _osdi_works() -> None:
    """Compile a 1 kohm Verilog-A resistor with OpenVAF, load it in ngspice, read 1 mA at 1 V."""
    from uxio.sim.ngspice import BENCHES, run_deck
    with tempfile.TemporaryDirectory(prefix="uxio_doctor_") as tmp:
        osdi = Path(tmp) / "doctor_res.osdi"
        proc = subprocess.run(["openvaf", str(BENCHES / "doctor_res.va"), "-o", str(osdi)],
                              capture_output=True, text=True, timeout=120)
        if proc.returncode != 0 or not osdi.is_file():
            raise ToolError(f"openvaf could not compile a tiny Verilog-A model: "
                            f"{(proc.stdout + proc.stderr).strip()[-200:]}")
        (rec,) = run_deck(render("doctor_osdi.cir", osdi=osdi), "doctor OSDI", 1)
    if abs(rec["i"] - 1e-3) > 1e-6:
        raise ToolError(f"ngspice's OSDI model gave {rec['i']:g} A where 1 mA was due")


def _magic_tech() -> None:
    rc = pdk_root() / "sky130A/libs.tech/magic/sky130A.magicrc"
    with tempfile.TemporaryDirectory(prefix="uxio_doctor_") as tmp:
        script = Path(tmp) / "tech.tcl"
        script.write_text('puts "TECH=[tech name]"\nquit -noprompt\n')
        out = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                             capture_output=True, text=True, cwd=tmp, timeout=120,
                             stdin=subprocess.DEVNULL).stdout
    if "TECH=sky130A" not in out:
        raise ToolError(f"Magic did not load the sky130A tech file with {rc}")


def cmd_doctor(args: argparse.Namespace) -> int:
    problems = [f"{t} ({why}) not found on PATH" for t, why in TOOLS.items() if not shutil.which(t)]
    try:
        root = pdk_root()
    except ToolError as exc:
        problems.append(str(exc))
        root = None
    if root is not None:
        problems += [f"{what} missing: {root / f}" for f, what in KIT_FILES.items()
                     if not (root / f).is_file()]
    checks = [("ngspice", "version", _ngspice_version), ("openvaf", "OSDI", _osdi_works),
              ("magic", "sky130A tech", _magic_tech)]
    if not problems:
        for tool, what, fn in checks:
            try:
                fn()
            except (ToolError, SimulationError, subprocess.SubprocessError, OSError) as exc:
                problems.append(f"{tool} {what}: {exc}")
    if problems:
        for p in problems:
            print(f"uxio: error: {p}", file=sys.stderr)
        return 2
    print(f"tools found: {', '.join(TOOLS)}; ngspice-{NGSPICE_VERSION} loads OSDI models; "
          f"Magic loads sky130A; PDK_ROOT={root}")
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
    s.add_argument("--config", default="all", help="a configuration, or all (default)")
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
    s = sub.add_parser("check", help="hold all results against the specification; "
                       "ends with the one list of open figures")
    s.add_argument("--config", default="default")
    s.add_argument("--strict", action="store_true", help="exit 1 while the open-figures list holds a row")
    s.add_argument("--release", action="store_true",
                   help="fail unless the open list (with full-form results) is empty")
    s.set_defaults(func=cmd_check)
    s = sub.add_parser("publish", help="datasheets from build/ results into datasheets/")
    s.add_argument("block", nargs="?", default="all")
    s.add_argument("--config", default="default")
    s.set_defaults(func=cmd_publish)
    s = sub.add_parser("release", help="tag vX.Y when no figure is open in any configuration")
    s.add_argument("--version", help="the tag, vX.Y (default: the next minor)")
    s.add_argument("--config", action="append", help="only these configurations (repeatable)")
    s.set_defaults(func=cmd_release)
    s = sub.add_parser("layout", help="the whole buffer's layout, LEF and area report "
                       "(--signoff: DRC and LVS of every unit and the top)")
    s.add_argument("--config", default="default")
    s.add_argument("--signoff", action="store_true")
    s.set_defaults(func=cmd_layout)
    s = sub.add_parser("signoff", help="layout, DRC, LVS, RC extraction and extracted benches")
    s.add_argument("block", help=f"a laid-out block or 'all' ({', '.join(LAID_OUT)})")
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
        preflight(args.cmd)
        return args.func(args)
    except (ParameterError, ToolError, SimulationError, KeyError, RuntimeError) as exc:
        msg = exc.args[0] if isinstance(exc, KeyError) and exc.args else exc
        print(f"uxio: error: {msg}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())

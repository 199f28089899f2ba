"""A block whose figures do not depend on what a configuration changes reuses the default's.

The Config fields a characterizer's benches read are found in its source: every `cfg.<field>`
in the module and in the uxio modules it imports, transitively (a module that reads the
configuration any other way, getattr(cfg, ...) or vars/asdict(cfg), reads every field). A
module may state them itself (CONFIG_FIELDS). A configuration's results of a block are the
default's when the block's netlist there is the default's and none of those fields differ: the
block is measured once, in the default configuration, and its folder is copied (results.json
marked `reused_from`).
"""
from __future__ import annotations

import ast
import dataclasses
import importlib
import json
import re
import shutil
from pathlib import Path
from types import ModuleType

from uxio.configs import Config, get_config
from uxio.spec.results import results_dir, write_json_atomic
from uxio.views.spice import netlist

DEFAULT = "default"
NOT_CONDITIONS = ("name", "why")  # a configuration's label, not a bench condition


def conditions() -> tuple[str, ...]:
    return tuple(f.name for f in dataclasses.fields(Config) if f.name not in NOT_CONDITIONS)


_OPAQUE = re.compile(r"getattr\(\s*cfg\b|vars\(\s*cfg\b|asdict\(\s*cfg\b|\*\*\s*cfg\b")


def _reads(mod: ModuleType, seen: set[str]) -> set[str]:
    if mod.__name__ in seen or not getattr(mod, "__file__", None) or mod.__name__ == "uxio.configs":
        return set()
    seen.add(mod.__name__)
    text = Path(mod.__file__).read_text()
    if _OPAQUE.search(text):
        return set(conditions())
    tree = ast.parse(text)
    out = {n.attr for n in ast.walk(tree) if isinstance(n, ast.Attribute)
           and isinstance(n.value, ast.Name) and n.value.id == "cfg"}
    for n in ast.walk(tree):
        if isinstance(n, ast.ImportFrom) and n.module and n.module.startswith("uxio"):
            names = [n.module] + [f"{n.module}.{a.name}" for a in n.names]
        elif isinstance(n, ast.Import):
            names = [a.name for a in n.names if a.name.startswith("uxio")]
        else:
            continue
        for name in names:
            try:
                out |= _reads(importlib.import_module(name), seen)
            except ModuleNotFoundError:
                pass  # an imported name, not a module
    return out


def depends_on(mod: ModuleType) -> tuple[str, ...]:
    """The Config fields the block's benches read (see the module docstring)."""
    if hasattr(mod, "CONFIG_FIELDS"):
        return tuple(mod.CONFIG_FIELDS)
    return tuple(f for f in conditions() if f in _reads(mod, set()))


def differing(cfg: Config, ref: Config) -> list[str]:
    return [f for f in conditions() if getattr(cfg, f) != getattr(ref, f)]


def reuse_reason(mod: ModuleType, cfg: Config) -> str | None:
    """Why cfg's results of this block are the default's, or None when they must be measured."""
    if cfg.name == DEFAULT:
        return None
    ref = get_config(DEFAULT)
    diff = differing(cfg, ref)
    if set(diff) & set(depends_on(mod)) or netlist(mod.block(cfg)) != netlist(mod.block(ref)):
        return None
    what = f"{', '.join(diff)}, where {cfg.name} differs from {DEFAULT}" if diff else \
        f"anything: {cfg.name} sets the same conditions as {DEFAULT}"
    return (f"{mod.BLOCK}: same netlist as in {DEFAULT}, its figures do not depend on {what}: "
            f"{DEFAULT}'s results reused")


def fresh(mod: ModuleType, build: Path, form: str) -> bool:
    """Whether the default's results of this block exist in this form on today's netlist."""
    out = results_dir(build, DEFAULT, mod.BLOCK)
    res, dut = out / "results.json", out / "dut.spice"
    if not (res.is_file() and dut.is_file()):
        return False
    data = json.loads(res.read_text())
    return (data.get("form") == form and data.get("config") == DEFAULT
            and dut.read_text() == netlist(mod.block(get_config(DEFAULT))))


def copy_results(mod: ModuleType, cfg: Config, build: Path) -> dict:
    """The default's folder of this block as cfg's, its results.json marked as reused."""
    src, dst = results_dir(build, DEFAULT, mod.BLOCK), results_dir(build, cfg.name, mod.BLOCK)
    if dst.exists():
        shutil.rmtree(dst)
    shutil.copytree(src, dst)
    res = json.loads((src / "results.json").read_text())
    res.update(config=cfg.name, reused_from=DEFAULT)
    write_json_atomic(dst / "results.json", res)
    return res

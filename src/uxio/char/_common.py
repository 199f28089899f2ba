"""Helpers shared by characterizers: netlist files for benches, worst-case picks, and the
switch that makes every bench of a block run on its extracted (layout) netlist instead."""
from __future__ import annotations

import re
from contextlib import contextmanager
from pathlib import Path
from typing import Callable, Iterable, Iterator, Mapping

from uxio.circuit.block import Block
from uxio.kit.devices import ParameterError
from uxio.views.spice import SubcktNames, netlist

EXTRACTED_SUFFIX = "__extracted"
# Blocks whose benches run on an extracted netlist: block -> Magic's netlist of its layout.
_EXTRACTED: dict[Block, Path] = {}


@contextmanager
def use_extracted(netlists: Mapping[Block, Path]) -> Iterator[None]:
    """Within the block, write_netlist() of any of these blocks writes its extracted netlist
    (wrapped to the schematic's subckt name and port order). Keyed by the block itself, so a
    variant of it (a planted fault) still gets its own schematic."""
    before = dict(_EXTRACTED)
    _EXTRACTED.update({b: Path(p) for b, p in netlists.items()})
    try:
        yield
    finally:
        _EXTRACTED.clear()
        _EXTRACTED.update(before)


def is_extracted(block: Block) -> bool:
    """Whether the benches of this block run on its extracted netlist (inside use_extracted)."""
    return block in _EXTRACTED


def _logical_lines(text: str) -> list[str]:
    """SPICE lines with '+' continuations joined."""
    out: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def wrap_extracted(text: str, name: str, ports: tuple[str, ...]) -> str:
    """Magic's netlist of cell `name`, renamed, behind a wrapper `.subckt name <ports>` that
    connects it by port name. A schematic port that Magic dropped (an unconnected pin) or
    merged (two pins shorted into one net) is an error, never a silent mis-connection."""
    lines = _logical_lines(text)
    head = re.compile(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", re.IGNORECASE)
    heads = [m for m in map(head.match, lines) if m]
    if len(heads) != 1:
        raise ParameterError(f"extracted netlist: {len(heads)} definitions of subckt {name!r}")
    ext_ports = heads[0].group(1).split()
    missing = [p for p in ports if p not in ext_ports]
    extra = [p for p in ext_ports if p not in ports]
    if missing or extra or len(set(ext_ports)) != len(ext_ports):
        raise ParameterError(
            f"extracted {name}: ports {ext_ports} do not match the schematic's {list(ports)} "
            f"(missing {missing}: dropped or merged by the layout; extra {extra})")
    inner = name + EXTRACTED_SUFFIX
    body = []
    for line in lines:
        if head.match(line):
            line = f".subckt {inner} {' '.join(ext_ports)}"
        body.append(line)
    # Magic writes a bare .ends; the renamed subckt is the only one in the file.
    wrapper = [f"* wrapper: schematic port order of {name}",
               f".subckt {name} {' '.join(ports)}",
               f"Xext {' '.join(ext_ports)} {inner}",
               f".ends {name}"]
    return "\n".join(body + wrapper) + "\n"


def write_netlist(block: Block, folder: Path, name: str = "dut.spice") -> tuple[Path, str]:
    """Write block's netlist for a bench; return its path and the top subckt name."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    sub = SubcktNames(block)(block)
    if block in _EXTRACTED:
        path.write_text(wrap_extracted(_EXTRACTED[block].read_text(), sub, tuple(block.ports)))
    else:
        path.write_text(netlist(block))
    return path.resolve(), sub


def worst(points: Iterable[dict], key: str, pick: Callable = max) -> dict:
    """The point where `key` is worst (max by default)."""
    return pick(points, key=lambda p: p[key])


def plot_over_temperature(ax, pts: list[dict], value: Callable[[dict], float]) -> None:
    """value against temperature, one line per (corner, supply): the colour names the corner,
    the line style the supply, so only points of one corner and supply are joined."""
    corners = list(dict.fromkeys(p["corner"] for p in pts))
    scales = sorted({p["vdd_scale"] for p in pts})
    styles = dict(zip(scales, ([":", "-", "--"] if len(scales) == 3 else ["-", "--", ":", "-."])))
    for corner, scale in dict.fromkeys((p["corner"], p["vdd_scale"]) for p in pts):
        line = sorted((p for p in pts if (p["corner"], p["vdd_scale"]) == (corner, scale)),
                      key=lambda p: p["temp_c"])
        ax.plot([p["temp_c"] for p in line], [value(p) for p in line], marker="o", ms=4,
                ls=styles[scale], color=f"C{corners.index(corner)}",
                label=f"{corner} {scale:.2f} VDD")
    ax.set_xlabel("temperature (C)")

"""Helpers shared by characterizers: netlist files for benches, worst-case picks."""
from __future__ import annotations

from pathlib import Path
from typing import Callable, Iterable

from uxio.circuit.block import Block
from uxio.views.spice import SubcktNames, netlist


def write_netlist(block: Block, folder: Path, name: str = "dut.spice") -> tuple[Path, str]:
    """Write block's netlist for a bench; return its path and the top subckt name."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text(netlist(block))
    return path.resolve(), SubcktNames()(block)


def worst(points: Iterable[dict], key: str, pick: Callable = max) -> dict:
    """The point where `key` is worst (max by default)."""
    return pick(points, key=lambda p: p[key])

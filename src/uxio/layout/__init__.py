"""Layout generation: own SKY130 device primitives (gdstk), a simple gate placer, GDS output."""
from __future__ import annotations

from pathlib import Path

import gdstk

from uxio.layout.geom import Pin, Primitive


def write_gds(top: gdstk.Cell, path: Path) -> Path:
    """Write top and every cell below it to path (a file under build/)."""
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(top, *top.dependencies(True))
    path.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(path)
    return path


__all__ = ["Pin", "Primitive", "write_gds"]

"""Characterizers, one module per block. Each module defines:

    BLOCK: str                       the name used by `uxio char BLOCK`
    def block(cfg) -> Block          the block's dataclass instance for a configuration
    def characterize(cfg, form, build, dut=None) -> Results
                                     runs its benches (dut: a variant such as a planted fault)

Modules are found by name, so a new block is one new file here.
"""
from __future__ import annotations

import importlib
import pkgutil
from types import ModuleType

from uxio.kit.devices import ParameterError


def characterizers() -> dict[str, ModuleType]:
    found = {}
    for info in pkgutil.iter_modules(__path__):
        if info.name.startswith("_"):
            continue
        mod = importlib.import_module(f"{__name__}.{info.name}")
        if hasattr(mod, "BLOCK"):
            found[mod.BLOCK] = mod
    return dict(sorted(found.items()))


def get(name: str) -> ModuleType:
    chars = characterizers()
    if name not in chars:
        raise ParameterError(f"unknown block {name!r}: known are {sorted(chars)}")
    return chars[name]

"""Characterizers, one module per block. Each module defines:

    BLOCK: str                       the name used by `uxio char BLOCK`
    def block(cfg) -> Block          the block's dataclass instance for a configuration
    def characterize(cfg, form, build, dut=None) -> Results
                                     runs its benches (dut: a variant such as a planted fault)

Modules are found by name, so a new block is one new file here. A module may name blocks whose
results it reads (AFTER = ("pvt_detector",)): `char all` runs those first.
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
    ordered: dict[str, ModuleType] = {}

    def place(name: str) -> None:
        if name not in ordered:
            for dep in getattr(found[name], "AFTER", ()):
                place(dep)
            ordered[name] = found[name]

    for name in sorted(found):
        place(name)
    return ordered


def get(name: str) -> ModuleType:
    chars = characterizers()
    if name not in chars:
        raise ParameterError(f"unknown block {name!r}: known are {sorted(chars)}")
    return chars[name]

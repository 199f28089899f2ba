"""A device shorted drain to source, derived from the block it sits in.

`shorted(block, "MS")` returns the same block (a subclass of its own class, so every typed field
that holds it still accepts it) whose children are the block's own, less the device, with the
device's drain net merged into its source net (or the reverse when the source is a port). A
variant of the healthy design, never a hand-edited netlist."""
from __future__ import annotations

import dataclasses

from uxio.circuit.block import Block, Instance
from uxio.kit.devices import Mosfet, ParameterError


def _merge(insts: list[Instance], device: str, ports: tuple[str, ...], owner: str) -> list[Instance]:
    found = [i for i in insts if i.name == device]
    if len(found) != 1 or not isinstance(found[0].cell, Mosfet):
        raise ParameterError(f"shorted: no MOSFET {device!r} directly in {owner}")
    d, s = found[0].conns["d"], found[0].conns["s"]
    gone, kept = (d, s) if d not in ports else (s, d)
    if gone in ports:
        raise ParameterError(f"shorted: {device!r} in {owner} joins two ports")
    return [Instance(i.name, i.cell, {p: kept if n == gone else n for p, n in i.conns.items()})
            for i in insts if i.name != device]


def shorted(block: Block, device: str) -> Block:
    base = type(block)
    name = base.cell_name.fget(block)  # type: ignore[attr-defined]

    def instances(self: Block) -> list[Instance]:
        return _merge(base.instances(self), device, self.ports, name)

    cls = type(f"{base.__name__}Short{device}", (base,), {
        "instances": instances,
        "cell_name": property(lambda self: f"{name}_short_{device.lower()}"),
        "__module__": __name__,
    })
    return cls(**{f.name: getattr(block, f.name) for f in dataclasses.fields(block)})

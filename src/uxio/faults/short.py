"""A device shorted drain to source, derived from the block it sits in: the wrapper has the
block's ports and children, less the device, with the device's drain net merged into its source
net (or the reverse when the drain is a port). A variant of the healthy design, never a
hand-edited netlist."""
from __future__ import annotations

from dataclasses import dataclass
from typing import ClassVar

from uxio.circuit.block import Block, Instance
from uxio.kit.devices import Mosfet, ParameterError


@dataclass(frozen=True)
class Shorted(Block):
    inner: Block
    device: str  # instance name of a Mosfet directly in inner

    ports: ClassVar[tuple[str, ...]] = ()

    def __post_init__(self) -> None:
        object.__setattr__(self, "ports", self.inner.ports)  # per instance, not per class
        self.instances()

    @property
    def cell_name(self) -> str:
        return f"{self.inner.cell_name}_short_{self.device.lower()}"

    def instances(self) -> list[Instance]:
        found = [i for i in self.inner.instances() if i.name == self.device]
        if len(found) != 1 or not isinstance(found[0].cell, Mosfet):
            raise ParameterError(f"Shorted.device={self.device!r}: no such MOSFET in "
                                 f"{self.inner.cell_name}")
        d, s = found[0].conns["d"], found[0].conns["s"]
        gone, kept = (s, d) if s not in self.inner.ports else (d, s)
        if gone in self.inner.ports:
            raise ParameterError(f"Shorted.device={self.device!r}: drain and source are both "
                                 "ports; the short would merge two ports")
        return [Instance(i.name, i.cell, {p: kept if n == gone else n for p, n in i.conns.items()})
                for i in self.inner.instances() if i.name != self.device]

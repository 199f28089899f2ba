"""Pre-drivers 1 and 2 (paper section 3.8): one tapered, non-inverting inverter chain per leg.

Pre-driver 1 runs between VD and VDDIO (its nfets in isolated p-wells on VD) and drives the
gates of MP1a/b/c, pre-driver 2 runs between 0 and VDD_int and drives MN1a/b/c. The logic
control's outputs Vgp1..3 / Vgn1..3 come in at the first stage; an even number of stages keeps
their sense (Vgp = 1: gate at VDDIO, leg off; Vgn = 1: gate at VDD_int, leg on).
Each chain is sized for its own leg's gate load (InverterChain: stage k is taper**k times the
first), so the three legs' gates move together.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import ClassVar

from uxio.circuit.block import Block, Instance, wire
from uxio.circuit.cells import InverterChain
from uxio.kit.devices import require


@dataclass(frozen=True)
class PreDriver(Block):
    leg_a: InverterChain = field(default_factory=lambda: InverterChain(4, 0.84, 2.0, 3.5))
    leg_b: InverterChain = field(default_factory=lambda: InverterChain(4, 0.84, 2.0, 3.0))
    leg_c: InverterChain = field(default_factory=lambda: InverterChain(4, 0.84, 2.0, 3.0))
    side: str = "p"

    ports: ClassVar[tuple[str, ...]] = ("in_a", "in_b", "in_c", "g_a", "g_b", "g_c", "vdd",
                                        "vss")

    def __post_init__(self) -> None:
        require(self.side in ("p", "n"), self, "side", self.side, "must be 'p' or 'n'")
        for f in ("leg_a", "leg_b", "leg_c"):
            require(getattr(self, f).stages % 2 == 0, self, f, getattr(self, f).stages,
                    "needs an even number of stages (non-inverting)")
        self.instances()

    @property
    def cell_name(self) -> str:
        return f"predriver_{self.side}"

    def instances(self) -> list[Instance]:
        return [wire(getattr(self, f"leg_{k}"), f"X{k.upper()}", f"in_{k}", f"g_{k}", "vdd", "vss")
                for k in "abc"]

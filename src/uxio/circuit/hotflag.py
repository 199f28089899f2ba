"""Hot flag: a pnp_05v5 VBE against the reference ladder's hot tap, by the CT comparator.

`pnp_count` PNPs in parallel (collector and base at vss: a diode to ground) take `bias_units`
copies of the comparator reference's unit pfet current. VBE falls about 2 mV/K; `flag` rises
when VBE drops below vtap_hot and falls back once the chip has cooled by the comparator's
hysteresis over the VBE slope (about 12 K for 24 mV at 100 C).

Trip temperature, chosen window 100-110 C at nominal VDD (about 102 C measured): above the
85 C industrial ambient plus the few kelvin a 100 MHz pad driver heats its own corner, and
20 K below the 125 C junction limit the buffer is specified to, so the flag warns before the
limit and does not chatter in normal hot operation. The tap is a fraction of VDD and VBE is
not, so the trip moves with VDD (about 2.4 K per 1% of VDD): the datasheet reports that as
well as the corner spread.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import ClassVar

from uxio.circuit.block import Block, Instance, wire
from uxio.circuit.ctcomp import CtComparator, copies
from uxio.circuit.ladder import TAPS, RefLadder
from uxio.kit.devices import Pnp05v5, require


@dataclass(frozen=True)
class HotFlag(Block):
    comp: CtComparator = field(default_factory=CtComparator)
    ladder: RefLadder = field(default_factory=RefLadder)
    pnp: Pnp05v5 = field(default_factory=Pnp05v5)
    bias_units: int = 1
    pnp_count: int = 2  # parallel emitters: lower current density, lower VBE, earlier trip

    ports: ClassVar[tuple[str, ...]] = ("flag", "vdd", "vss")

    def __post_init__(self) -> None:
        for f in ("bias_units", "pnp_count"):
            v = getattr(self, f)
            require(isinstance(v, int) and 1 <= v <= 8, self, f, v, "must be an integer in 1..8")
        self.instances()

    @property
    def cell_name(self) -> str:
        return "hotflag"

    def instances(self) -> list[Instance]:
        # The ladder's other taps serve the PVT detector; here they are internal nets.
        return [
            wire(self.ladder, "XLAD", "vdd", "vss", *TAPS),
            wire(self.comp, "XCMP", inp="vtap_hot", inn="vbe", out="flag", pb="pb",
                 vdd="vdd", vss="vss"),
            *copies(self.comp.bias.unit_p, "MPE", self.bias_units, "vbe", "pb", "vdd", "vdd"),
            *[wire(self.pnp, f"Q1_{k}", "vss", "vss", "vbe") for k in range(self.pnp_count)],
        ]

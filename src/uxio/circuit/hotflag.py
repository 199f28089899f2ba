"""Hot flag: a pnp_05v5 VBE against a PTAT reference voltage I*R, by the CT comparator.

The hot flag has its own beta-multiplier reference `ref` (the comparator keeps its own for its
tail): `pnp_count` PNPs in parallel (collector and base at vss: a diode to ground) take
`bias_units` copies of the reference's unit pfet current; VBE falls about 2 mV/K. `ref_units`
further copies drive `r_units` res_xhigh_po segments in series, each a copy of the reference's
own resistor: vref = ref_units * r_units * I * R. In weak inversion I = n UT ln(k)/R, so
vref = ref_units * r_units * n UT ln(k): PTAT (about +1.3 mV/K at 0.5 V), and the resistor's
sheet spread and temperature coefficient cancel because the same resistor sets the current.
`flag` rises when VBE falls below vref (plus half the comparator's hysteresis) and falls back
once the chip has cooled by the hysteresis over the combined slope d(vref - VBE)/dT, about
3.3 mV/K, i.e. about 6 K.

Why its own reference, and why large devices: vref is 8 x I*R, so every mismatch that moves
I*R (the nfet pair's Vth, the pfet mirror's ratio, the resistor copies' ratio) moves vref
8-fold over a slope of only 3.3 mV/K. Drawn from the comparator's small reference (nfet
W=4 L=1, pfet W=1 L=2, resistor 0.35 um wide) the trip's mismatch sigma was 10.7 K (tt_mm, 30
runs, DC part only); with nfets 16 x 4 um, pfets 4 x 8 um and 1.41 um wide resistors of the
same squares it is about 2.5 K (about 3 K with the comparator's offset), for about 1.4 uA
more supply current. Five PNPs (three before) bring the trip back to about 105 C. The start-up
is the reference's own (BetaRef: a long hvt pull-up holds `st` high while the loop carries no
current, MS2 then opens the loop; benches/hotflag_startup.cir proves it at every corner).

Why not the RefLadder tap (issue 4 asked for one): that ladder hangs from VDD, so its tap is a
fraction of VDD while VBE is not; the trip moved 48 K over VDD +-10% (126 C at 0.9 VDD, 78 C at
1.1 VDD). vref here is the reference current through resistors, not a VDD fraction: the only
VDD dependence left is the pfet mirrors' channel-length modulation (the trip moves about +-3 K
over VDD +-10%). The string is the "ladder" now, fed by the reference current instead of VDD,
and vref is its top: taps lower down would only be coarser steps of the same voltage.

Trip temperature, chosen window 100-110 C at nominal VDD at every process corner (about 105 C
aimed): above the 85 C industrial ambient plus the few kelvin a 100 MHz pad driver heats its own
corner, and 15-25 K below the 125 C junction limit the buffer is specified to, so the flag
warns before the limit and does not chatter in normal hot operation. Over corners x VDD +-10%
the trip stays within +-6 K of the typical one (a flag for "too hot", not a thermometer).
Mismatch target (char/hotflag.py, MC_*): 3 sigma of the rising trip within 10 K and every run
within 90..120 C, so that with the +-6 K over PVT the flag still warns at least 5 K below
125 C and never inside the 85 C ambient.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import ClassVar

from uxio.circuit.block import Block, Instance, wire
from uxio.circuit.ctcomp import BetaRef, CtComparator, copies
from uxio.kit.devices import Pnp05v5, ResXhighPo, require


@dataclass(frozen=True)
class HotFlag(Block):
    comp: CtComparator = field(default_factory=CtComparator)
    # Large devices: mismatch of I*R is multiplied 8-fold into vref (see the module text).
    ref: BetaRef = field(default_factory=lambda: BetaRef(wn_um=16.0, ln_um=4.0, wp_um=4.0,
                                                         lp_um=8.0, r_w_um=1.41, r_l_um=54.4))
    pnp: Pnp05v5 = field(default_factory=Pnp05v5)
    bias_units: int = 1
    pnp_count: int = 5  # parallel emitters: lower current density, lower VBE, earlier trip
    ref_units: int = 1  # reference-current copies into the resistor string
    r_units: int = 8  # series copies of the beta multiplier's resistor

    ports: ClassVar[tuple[str, ...]] = ("flag", "vdd", "vss")

    def __post_init__(self) -> None:
        for f in ("bias_units", "pnp_count", "ref_units"):
            v = getattr(self, f)
            require(isinstance(v, int) and 1 <= v <= 8, self, f, v, "must be an integer in 1..8")
        require(isinstance(self.r_units, int) and 1 <= self.r_units <= 32, self, "r_units",
                self.r_units, "must be an integer in 1..32")
        self.instances()

    @property
    def cell_name(self) -> str:
        return "hotflag"

    @property
    def r_unit(self) -> ResXhighPo:
        """The reference's resistor, copied so the string matches it."""
        b = self.ref
        return ResXhighPo(b.r_w_um, b.r_l_um)

    def instances(self) -> list[Instance]:
        nodes = ["vref"] + [f"r{k}" for k in range(1, self.r_units)] + ["vss"]
        return [
            wire(self.comp, "XCMP", inp="vref", inn="vbe", out="flag", pb="pb",
                 vdd="vdd", vss="vss"),
            wire(self.ref, "XREF", "ph", "nh", "vdd", "vss"),
            *copies(self.ref.unit_p, "MPE", self.bias_units, "vbe", "ph", "vdd", "vdd"),
            *[wire(self.pnp, f"Q1_{k}", "vss", "vss", "vbe") for k in range(self.pnp_count)],
            *copies(self.ref.unit_p, "MPR", self.ref_units, "vref", "ph", "vdd", "vdd"),
            *[wire(self.r_unit, f"RR{k}", a, b, "vss")
              for k, (a, b) in enumerate(zip(nodes, nodes[1:]))],
        ]

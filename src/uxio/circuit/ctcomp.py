"""Continuous-time comparator with built-in hysteresis and its own current reference.

BetaRef: a beta-multiplier (constant-gm) reference. The unit nfet MNA is a diode; MNB is
`k_ratio` units with a res_xhigh_po in its source. The pfet mirror forces equal currents, so
I = n*UT*ln(k)/R in weak inversion (PTAT over a poly resistor). A startup pulls `pb` low while
the loop sits at zero current; once `nb` rises, MS3 pulls `st` down and MS2 lets go.

CtComparator: pfet input pair (the hot-flag inputs sit near 0.5 V, too low for an nfet pair)
into a diode load with a cross-coupled nfet pair `alpha` times the diode: positive feedback
gives a hysteresis width of about 2*n*UT*ln(alpha) in weak inversion. A second stage mirrors
the two branch currents into a single-ended output, two inverters square it up.

Ratios are drawn as parallel copies of one unit device (nf=1), never with `mult` or a finger
count: measured in the combined library, `mult=` on the kit's MOS subcircuits is ignored, and
several total widths (e.g. pfet W=4 L=2 nf=4, nfet W=4..6 L=1 nf>1) hit bins with invalid
parameters. Copies also give the mismatch model one draw per device, as in silicon.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import ClassVar

from uxio.circuit.block import Block, Instance, wire
from uxio.circuit.cells import Inverter
from uxio.kit.devices import Mosfet, ResXhighPo, nfet, pfet, require


def copies(dev: Mosfet, name: str, n: int, d: str, g: str, s: str, b: str) -> list[Instance]:
    """n identical devices in parallel: a ratio of n units."""
    return [wire(dev, f"{name}_{k}", d, g, s, b) for k in range(n)]


@dataclass(frozen=True)
class BetaRef(Block):
    """Beta-multiplier reference: `pb` biases pfet unit current sources (`unit_p`) of iref."""

    wn_um: float = 4.0
    ln_um: float = 1.0
    k_ratio: int = 4
    wp_um: float = 1.0
    lp_um: float = 2.0
    r_l_um: float = 13.5
    r_w_um: float = 0.35
    # Startup pull-up: three long hvt pfets in series, always on: the startup's static cost.
    # W=0.42 L>=8 hvt (and pfet_01v8 W=0.42 L=20) hit an invalid bin at ss; W=0.5 L=20 works.
    st_w_um: float = 0.5
    st_l_um: float = 20.0
    st_sink_units: int = 8

    ports: ClassVar[tuple[str, ...]] = ("pb", "nb", "vdd", "vss")

    def __post_init__(self) -> None:
        for f in ("k_ratio", "st_sink_units"):
            v = getattr(self, f)
            require(isinstance(v, int) and 2 <= v <= 16, self, f, v, "must be an integer in 2..16")
        self.instances()

    @property
    def cell_name(self) -> str:
        return "betaref"

    @property
    def unit_p(self) -> Mosfet:
        return pfet(self.wp_um, self.lp_um)

    def instances(self) -> list[Instance]:
        n, p = nfet(self.wn_um, self.ln_um), self.unit_p
        st = pfet(self.st_w_um, self.st_l_um, vt="hvt")
        return [
            wire(p, "MPA", "nb", "pb", "vdd", "vdd"),
            wire(p, "MPB", "pb", "pb", "vdd", "vdd"),
            wire(n, "MNA", "nb", "nb", "vss", "vss"),
            *copies(n, "MNB", self.k_ratio, "pb", "nb", "rs", "vss"),
            wire(ResXhighPo(self.r_w_um, self.r_l_um), "R", "rs", "vss", "vss"),
            wire(st, "MS1A", "sa", "vss", "vdd", "vdd"),
            wire(st, "MS1B", "sb", "vss", "sa", "vdd"),
            wire(st, "MS1C", "st", "vss", "sb", "vdd"),
            wire(nfet(1.0, 1.0), "MS2", "pb", "st", "nb", "vss"),
            *copies(n, "MS3", self.st_sink_units, "st", "nb", "vss", "vss"),
        ]


@dataclass(frozen=True)
class CtComparator(Block):
    """out = 1 when inp > inn (with hysteresis). `pb` exposes the bias for mirrors elsewhere."""

    bias: BetaRef = field(default_factory=BetaRef)
    tail_units: int = 2          # tail current in reference units
    w_in_um: float = 8.0
    l_in_um: float = 1.0
    w_load_um: float = 1.0
    l_load_um: float = 2.0
    diode_units: int = 5
    cross_units: int = 6         # alpha = 1.2 sets the hysteresis: 14-21 mV over PVT
    w_out_p_um: float = 1.0
    l_out_p_um: float = 1.0

    ports: ClassVar[tuple[str, ...]] = ("inp", "inn", "out", "pb", "vdd", "vss")

    def __post_init__(self) -> None:
        for f in ("tail_units", "diode_units", "cross_units"):
            v = getattr(self, f)
            require(isinstance(v, int) and 1 <= v <= 16, self, f, v, "must be an integer in 1..16")
        self.instances()

    @property
    def cell_name(self) -> str:
        return "ctcomp"

    @property
    def alpha(self) -> float:
        return self.cross_units / self.diode_units

    def instances(self) -> list[Instance]:
        nl = nfet(self.w_load_um, self.l_load_um)
        pin = pfet(self.w_in_um, self.l_in_um, nf=2)  # drawn as two halves in common centroid
        po = pfet(self.w_out_p_um, self.l_out_p_um)
        inv = Inverter(0.42, 0.84, 0.5)
        du, cu = self.diode_units, self.cross_units
        return [
            wire(self.bias, "XREF", "pb", "nb", "vdd", "vss"),
            *copies(self.bias.unit_p, "MPT", self.tail_units, "t", "pb", "vdd", "vdd"),
            wire(pin, "MP1", "d1", "inp", "t", "vdd"),
            wire(pin, "MP2", "d2", "inn", "t", "vdd"),
            *copies(nl, "MN1", du, "d1", "d1", "vss", "vss"),
            *copies(nl, "MN2", du, "d2", "d2", "vss", "vss"),
            *copies(nl, "MN3", cu, "d1", "d2", "vss", "vss"),
            *copies(nl, "MN4", cu, "d2", "d1", "vss", "vss"),
            # Second stage: d2 (inn side) drives the pfet mirror up, d1 pulls o2 down.
            *copies(nl, "MN5", du, "o1", "d2", "vss", "vss"),
            *copies(nl, "MN6", du, "o2", "d1", "vss", "vss"),
            wire(po, "MP5", "o1", "o1", "vdd", "vdd"),
            wire(po, "MP6", "o2", "o1", "vdd", "vdd"),
            wire(inv, "XI1", "o2", "ob", "vdd", "vss"),
            wire(inv, "XI2", "ob", "out", "vdd", "vss"),
        ]

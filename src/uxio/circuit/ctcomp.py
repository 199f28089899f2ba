"""Continuous-time comparator with built-in hysteresis and its own current reference.

BetaRef: a beta-multiplier (constant-gm) reference. The unit nfet MNA is a diode; MNB is
`k_ratio` units with a res_xhigh_po in its source. The pfet mirror forces equal currents, so
I = n*UT*ln(k)/R in weak inversion (PTAT over a poly resistor). A startup pulls `pb` low when
the loop sits at zero current; once `nb` rises the startup's sense device turns it off.

CtComparator: pfet input pair (the hot-flag inputs sit near 0.5 V, too low for an nfet pair)
into a diode load with a cross-coupled nfet pair `alpha` times the diode: positive feedback
gives a hysteresis width of about 2*n*UT*ln(alpha) in weak inversion. A second stage mirrors
the two branch currents into a single-ended output, two inverters square it up.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import ClassVar

from uxio.circuit.block import Block, Instance, wire
from uxio.circuit.cells import Inverter
from uxio.kit.devices import ResXhighPo, nfet, pfet, require

# Ratios are drawn as fingers of one unit device, not with `mult`: ngspice ignores `mult=` on
# the kit's MOS subcircuits (measured: mult=8 gave the current of mult=1), and fingers also give
# the mismatch model the true total area.


@dataclass(frozen=True)
class BetaRef(Block):
    """Beta-multiplier reference: `pb` biases pfet current sources of iref per unit."""

    wn_um: float = 4.0
    ln_um: float = 1.0
    k_ratio: int = 4
    wp_um: float = 2.0
    lp_um: float = 2.0
    r_l_um: float = 13.5
    r_w_um: float = 0.35
    # Startup pull-up: two long, narrow hvt pfets in series, always on; its current is the startup's static cost.
    st_l_um: float = 20.0

    ports: ClassVar[tuple[str, ...]] = ("pb", "nb", "vdd", "vss")

    def __post_init__(self) -> None:
        require(isinstance(self.k_ratio, int) and 2 <= self.k_ratio <= 16, self, "k_ratio",
                self.k_ratio, "must be an integer in 2..16")
        self.instances()

    @property
    def cell_name(self) -> str:
        return "betaref"

    def instances(self) -> list[Instance]:
        n, p = nfet(self.wn_um, self.ln_um), pfet(self.wp_um, self.lp_um)
        return [
            wire(p, "MPA", "nb", "pb", "vdd", "vdd"),
            wire(p, "MPB", "pb", "pb", "vdd", "vdd"),
            wire(n, "MNA", "nb", "nb", "vss", "vss"),
            wire(nfet(self.wn_um * self.k_ratio, self.ln_um, nf=self.k_ratio), "MNB", "pb", "nb", "rs", "vss"),
            wire(ResXhighPo(self.r_w_um, self.r_l_um), "R", "rs", "vss", "vss"),
            # Startup: MS1 pulls st up; with nb at zero MS3 is off, MS2 drags pb down.
            wire(pfet(0.42, self.st_l_um, vt="hvt"), "MS1A", "sa", "vss", "vdd", "vdd"),
            wire(pfet(0.42, self.st_l_um, vt="hvt"), "MS1B", "st", "vss", "sa", "vdd"),
            wire(nfet(1.0, 1.0), "MS2", "pb", "st", "nb", "vss"),
            wire(nfet(self.wn_um * 8, self.ln_um, nf=8), "MS3", "st", "nb", "vss", "vss"),
        ]


@dataclass(frozen=True)
class CtComparator(Block):
    """out = 1 when inp > inn (with hysteresis). `pb` exposes the bias for a mirror elsewhere."""

    bias: BetaRef = field(default_factory=BetaRef)
    tail_units: int = 2          # tail current in reference units
    w_in_um: float = 8.0
    l_in_um: float = 1.0
    w_load_um: float = 1.0
    l_load_um: float = 2.0
    diode_units: int = 3
    cross_units: int = 4         # alpha = cross_units / diode_units sets the hysteresis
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
        b = self.bias
        nd = nfet(self.w_load_um * self.diode_units, self.l_load_um, nf=self.diode_units)
        nx = nfet(self.w_load_um * self.cross_units, self.l_load_um, nf=self.cross_units)
        pin = pfet(self.w_in_um, self.l_in_um)
        po = pfet(self.w_out_p_um, self.l_out_p_um)
        inv = Inverter(0.42, 0.84, 0.5)
        return [
            wire(b, "XREF", "pb", "nb", "vdd", "vss"),
            wire(pfet(b.wp_um * self.tail_units, b.lp_um, nf=self.tail_units), "MPT", "t", "pb", "vdd", "vdd"),
            wire(pin, "MP1", "d1", "inp", "t", "vdd"),
            wire(pin, "MP2", "d2", "inn", "t", "vdd"),
            wire(nd, "MN1", "d1", "d1", "vss", "vss"),
            wire(nd, "MN2", "d2", "d2", "vss", "vss"),
            wire(nx, "MN3", "d1", "d2", "vss", "vss"),
            wire(nx, "MN4", "d2", "d1", "vss", "vss"),
            # Second stage: d2 (inn side) drives the pfet mirror up, d1 pulls o2 down.
            wire(nd, "MN5", "o1", "d2", "vss", "vss"),
            wire(nd, "MN6", "o2", "d1", "vss", "vss"),
            wire(po, "MP5", "o1", "o1", "vdd", "vdd"),
            wire(po, "MP6", "o2", "o1", "vdd", "vdd"),
            wire(inv, "XI1", "o2", "ob", "vdd", "vss"),
            wire(inv, "XI2", "ob", "out", "vdd", "vss"),
        ]

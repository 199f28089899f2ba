"""Digital logic control (paper section 3.7, Tables 2 and 3) as static CMOS gates of our own.

P-type (drives MP1a/b/c, active low):  Vgp_k = NAND(en_k, not D1)
N-type (drives MN1a/b/c, active high): Vgn_k = AND(en_k, D2)
with the leg enables  en1 = OE,  en2 = OE & F,  en3 = OE & S & F  (F = PF|NF, S = PS|NS).

Decisions the paper leaves open (written down in tests/cases/logic_control_truth.json):
- 'x' in a row means every value of that input gives the row's outputs.
- Table 3 repeats Table 2's header; by the text of 3.7 its inputs are OE, NS, NF and the data D2
  (D2 drives MN1a, section 3.4), and its outputs Vgn1..3.
- The code S=1, F=0 is not in either table: the detector code is a thermometer (FF 00, TT 01,
  SS 11), so 10 is invalid. Leg c is enabled by S AND F, so an invalid code turns on no more
  legs than FF: the slow, safe slew, and leg c is never on without leg b.
"""
from __future__ import annotations

from dataclasses import dataclass
from typing import ClassVar

from uxio.circuit.block import Block, Instance, wire
from uxio.circuit.cells import Inverter, Nand2
from uxio.kit.devices import nfet, pfet, require


@dataclass(frozen=True)
class Nand3(Block):
    """Three-input NAND; the series nfets are widened so the pull-down matches an inverter's."""

    wn_um: float = 1.26
    wp_um: float = 0.84
    l_um: float = 0.15

    ports: ClassVar[tuple[str, ...]] = ("a", "b", "c", "y", "vdd", "vss")

    def __post_init__(self) -> None:
        self.instances()

    @property
    def cell_name(self) -> str:
        return "nand3"

    def instances(self) -> list[Instance]:
        return [
            wire(pfet(self.wp_um, self.l_um), "MPA", "y", "a", "vdd", "vdd"),
            wire(pfet(self.wp_um, self.l_um), "MPB", "y", "b", "vdd", "vdd"),
            wire(pfet(self.wp_um, self.l_um), "MPC", "y", "c", "vdd", "vdd"),
            wire(nfet(self.wn_um, self.l_um), "MNA", "y", "a", "x1", "vss"),
            wire(nfet(self.wn_um, self.l_um), "MNB", "x1", "b", "x2", "vss"),
            wire(nfet(self.wn_um, self.l_um), "MNC", "x2", "c", "vss", "vss"),
        ]


@dataclass(frozen=True)
class LogicControlP(Block):
    """P-type control: OEH, PS, PF, D1 -> Vgp1..3 (1 turns the pull-up leg off)."""

    scale: float = 1.0  # all gate widths x scale: output drive into the pre-driver

    ports: ClassVar[tuple[str, ...]] = ("oeh", "ps", "pf", "d1", "vgp1", "vgp2", "vgp3", "vdd", "vss")

    def __post_init__(self) -> None:
        require(0.5 <= self.scale <= 8.0, self, "scale", self.scale, "must be in 0.5..8")
        self.instances()

    @property
    def cell_name(self) -> str:
        return "logic_control_p"

    def instances(self) -> list[Instance]:
        s = self.scale
        inv, nand2, nand3 = Inverter(0.42 * s, 0.84 * s), Nand2(0.84 * s, 0.84 * s), Nand3(1.26 * s, 0.84 * s)
        return [
            wire(inv, "IDB", "d1", "d1b", "vdd", "vss"),
            wire(Nand2(), "ISF", "ps", "pf", "sfb", "vdd", "vss"),
            wire(Inverter(), "ISFI", "sfb", "sf", "vdd", "vss"),
            wire(nand2, "IG1", "oeh", "d1b", "vgp1", "vdd", "vss"),
            wire(nand3, "IG2", "oeh", "pf", "d1b", "vgp2", "vdd", "vss"),
            wire(nand3, "IG3", "oeh", "sf", "d1b", "vgp3", "vdd", "vss"),
        ]


@dataclass(frozen=True)
class LogicControlN(Block):
    """N-type control: OE, NS, NF, D2 -> Vgn1..3 (1 turns the pull-down leg on)."""

    scale: float = 1.0

    ports: ClassVar[tuple[str, ...]] = ("oe", "ns", "nf", "d2", "vgn1", "vgn2", "vgn3", "vdd", "vss")

    def __post_init__(self) -> None:
        require(0.5 <= self.scale <= 8.0, self, "scale", self.scale, "must be in 0.5..8")
        self.instances()

    @property
    def cell_name(self) -> str:
        return "logic_control_n"

    def instances(self) -> list[Instance]:
        s = self.scale
        inv = Inverter(0.42 * s, 0.84 * s)
        return [
            wire(Nand2(), "ISF", "ns", "nf", "sfb", "vdd", "vss"),
            wire(Inverter(), "ISFI", "sfb", "sf", "vdd", "vss"),
            wire(Nand2(), "IA1", "oe", "d2", "g1b", "vdd", "vss"),
            wire(Nand3(), "IA2", "oe", "nf", "d2", "g2b", "vdd", "vss"),
            wire(Nand3(), "IA3", "oe", "sf", "d2", "g3b", "vdd", "vss"),
            wire(inv, "IG1", "g1b", "vgn1", "vdd", "vss"),
            wire(inv, "IG2", "g2b", "vgn2", "vdd", "vss"),
            wire(inv, "IG3", "g3b", "vgn3", "vdd", "vss"),
        ]


@dataclass(frozen=True)
class LogicControl(Block):
    """Both halves. The P half has its own supplies: in the buffer it may sit in the VD..VDDIO
    domain with OEH and D1 from the level shifter; the N half runs from VDD_int."""

    p: LogicControlP = LogicControlP()
    n: LogicControlN = LogicControlN()

    ports: ClassVar[tuple[str, ...]] = ("oeh", "ps", "pf", "d1", "oe", "ns", "nf", "d2",
                                        "vgp1", "vgp2", "vgp3", "vgn1", "vgn2", "vgn3",
                                        "vddh", "vssh", "vdd", "vss")

    @property
    def cell_name(self) -> str:
        return "logic_control"

    def instances(self) -> list[Instance]:
        return [
            wire(self.p, "XP", "oeh", "ps", "pf", "d1", "vgp1", "vgp2", "vgp3", "vddh", "vssh"),
            wire(self.n, "XN", "oe", "ns", "nf", "d2", "vgn1", "vgn2", "vgn3", "vdd", "vss"),
        ]

    @property
    def inputs(self) -> tuple[str, ...]:
        return self.ports[:8]

    @property
    def outputs(self) -> tuple[str, ...]:
        return self.ports[8:14]

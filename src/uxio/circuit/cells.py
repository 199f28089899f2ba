"""Static CMOS gates of our own, the building blocks of logic and pre-drivers."""
from __future__ import annotations

from dataclasses import dataclass
from typing import ClassVar

from uxio.circuit.block import Block, Instance, wire
from uxio.kit.devices import Mosfet, nfet, pfet, require


@dataclass(frozen=True)
class Inverter(Block):
    wn_um: float = 0.42
    wp_um: float = 0.84
    l_um: float = 0.15
    nf: int = 1

    ports: ClassVar[tuple[str, ...]] = ("a", "y", "vdd", "vss")

    def __post_init__(self) -> None:
        # Device checks happen on construction of the children; build them once here.
        self.instances()

    @property
    def cell_name(self) -> str:
        return "inv"

    def instances(self) -> list[Instance]:
        return [
            wire(pfet(self.wp_um, self.l_um, self.nf), "MP", "y", "a", "vdd", "vdd"),
            wire(nfet(self.wn_um, self.l_um, self.nf), "MN", "y", "a", "vss", "vss"),
        ]


@dataclass(frozen=True)
class Nand2(Block):
    wn_um: float = 0.84
    wp_um: float = 0.84
    l_um: float = 0.15

    ports: ClassVar[tuple[str, ...]] = ("a", "b", "y", "vdd", "vss")

    def __post_init__(self) -> None:
        self.instances()

    @property
    def cell_name(self) -> str:
        return "nand2"

    def instances(self) -> list[Instance]:
        return [
            wire(pfet(self.wp_um, self.l_um), "MPA", "y", "a", "vdd", "vdd"),
            wire(pfet(self.wp_um, self.l_um), "MPB", "y", "b", "vdd", "vdd"),
            wire(nfet(self.wn_um, self.l_um), "MNA", "y", "a", "x", "vss"),
            wire(nfet(self.wn_um, self.l_um), "MNB", "x", "b", "vss", "vss"),
        ]


@dataclass(frozen=True)
class Nor2(Block):
    wn_um: float = 0.42
    wp_um: float = 1.68
    l_um: float = 0.15

    ports: ClassVar[tuple[str, ...]] = ("a", "b", "y", "vdd", "vss")

    def __post_init__(self) -> None:
        self.instances()

    @property
    def cell_name(self) -> str:
        return "nor2"

    def instances(self) -> list[Instance]:
        return [
            wire(pfet(self.wp_um, self.l_um), "MPA", "x", "a", "vdd", "vdd"),
            wire(pfet(self.wp_um, self.l_um), "MPB", "y", "b", "x", "vdd"),
            wire(nfet(self.wn_um, self.l_um), "MNA", "y", "a", "vss", "vss"),
            wire(nfet(self.wn_um, self.l_um), "MNB", "y", "b", "vss", "vss"),
        ]


@dataclass(frozen=True)
class InverterChain(Block):
    """A tapered inverter chain: stage k is taper**k times the first. The pre-driver of a pad."""

    stages: int = 4
    wn0_um: float = 0.84
    p_over_n: float = 2.0
    taper: float = 4.0
    l_um: float = 0.15
    finger_w_um: float = 5.0  # widest finger; wider stages are split into fingers

    ports: ClassVar[tuple[str, ...]] = ("a", "y", "vdd", "vss")

    def __post_init__(self) -> None:
        require(1 <= self.stages <= 8, self, "stages", self.stages, "must be in 1..8")
        require(1.0 <= self.taper <= 10.0, self, "taper", self.taper, "must be in 1..10")
        require(0.5 <= self.p_over_n <= 5.0, self, "p_over_n", self.p_over_n, "must be in 0.5..5")
        self.instances()

    @property
    def cell_name(self) -> str:
        return "predriver"

    def stage(self, k: int) -> Inverter:
        wn = self.wn0_um * self.taper ** k
        wp = wn * self.p_over_n
        nf = max(1, int(-(-wp // self.finger_w_um)))
        snap = lambda w: round(w / nf / 0.005) * 0.005 * nf  # noqa: E731  (5 nm grid per finger)
        return Inverter(round(snap(wn), 4), round(snap(wp), 4), self.l_um, nf)

    def instances(self) -> list[Instance]:
        nets = ["a"] + [f"n{k}" for k in range(1, self.stages)] + ["y"]
        return [wire(self.stage(k), f"I{k}", nets[k], nets[k + 1], "vdd", "vss")
                for k in range(self.stages)]

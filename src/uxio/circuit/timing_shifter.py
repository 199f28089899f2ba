"""Non-overlap timing shifters (paper section 3.4, Figs. 7, 8, 10), transistor level.

The buffer inverts: D = not DIN, and the pad goes low while D is high. D1 (VD..VDDIO, from DH)
drives the pull-up legs (on while D1 is low), D2 (0..VDD_int, from DL) the pull-down legs (on
while D2 is high). So that the device turning off always leaves conduction before the other one
enters it (Fig. 9):
  D1 rises with D and falls a delay after it   (pull-up off early, on late):  D1 = D or D'
  D2 rises a delay after D and falls with it   (pull-down on late, off early): D2 = D and D'
where D' is D through a chain of long-channel inverters (the delay that sets the gap, so that the
gap tracks the corner the way the pre-drivers do). Each output gate is one complex CMOS stage
(a NOR with its input-side series pmos, a NAND with its series nmos) and an output inverter.
Both pulses grow or shrink by the same delay on both edges, so the pad's duty is not charged.

The high shifter runs between VD and VDDIO (its nfets in isolated p-wells on VD), the low one
between 0 and VDD_int. The delayed input enters the complex gate through one series device
(MS): a short across it removes the delay on one edge, the planted fault of the brief.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import ClassVar

from uxio.circuit.block import Block, Instance, wire
from uxio.circuit.cells import Inverter
from uxio.kit.devices import Mosfet, nfet, pfet, require


@dataclass(frozen=True)
class DelayLine(Block):
    """An even chain of inverters, each internal node loaded by an nfet gate capacitor to vss.
    The delay is the inverters' drive into that capacitance; the capacitors also hold the nodes
    against the next stage's gate-drain kick (long-channel inverters, tried first, let their
    outputs overshoot the rails by 0.2 V)."""

    stages: int = 4
    inv: Inverter = field(default_factory=lambda: Inverter(0.42, 0.84))
    cap: Mosfet = field(default_factory=lambda: nfet(2.0, 1.0))
    last: Inverter = field(default_factory=lambda: Inverter(0.84, 1.68))

    ports: ClassVar[tuple[str, ...]] = ("a", "y", "vdd", "vss")

    def __post_init__(self) -> None:
        require(self.stages % 2 == 0 and 2 <= self.stages <= 16, self, "stages", self.stages,
                "an even number in 2..16")
        require(self.cap.polarity == "n", self, "cap", self.cap.flavour, "an nfet (to vss)")
        self.instances()

    @property
    def cell_name(self) -> str:
        return "delay_line"

    def instances(self) -> list[Instance]:
        nets = ["a"] + [f"n{k}" for k in range(1, self.stages)] + ["y"]
        out = [wire(self.inv if k < self.stages - 1 else self.last, f"I{k}", nets[k],
                    nets[k + 1], "vdd", "vss") for k in range(self.stages)]
        out += [wire(self.cap, f"MC{k}", "vss", nets[k], "vss", "vss")
                for k in range(1, self.stages)]
        return out


@dataclass(frozen=True)
class TimingShifter(Block):
    """kind 'or' (high shifter, D1 = D or D') or 'and' (low shifter, D2 = D and D').

    'or':  y = not NOR(a, a'): pmos MP (gate a) in series with MS (gate a') from vdd to x,
           nmos MNA (gate a) and MNS (gate a') from x to vss; an inverter x -> y.
    'and': y = not NAND(a, a'): nmos MN (gate a) in series with MS (gate a') from x to vss,
           pmos MPA (gate a) and MPS (gate a') from vdd to x; an inverter x -> y.
    """

    kind: str = "and"
    delay: DelayLine = field(default_factory=DelayLine)
    wn_um: float = 1.0
    wp_um: float = 2.0
    out: Inverter = field(default_factory=lambda: Inverter(1.0, 2.0))

    ports: ClassVar[tuple[str, ...]] = ("a", "y", "vdd", "vss")

    def __post_init__(self) -> None:
        require(self.kind in ("or", "and"), self, "kind", self.kind, "must be 'or' or 'and'")
        self.instances()

    @property
    def cell_name(self) -> str:
        return f"timing_shifter_{self.kind}"

    @property
    def series(self) -> Mosfet:
        """The device that brings in the delayed input on the series side (MS)."""
        return pfet(2 * self.wp_um) if self.kind == "or" else nfet(2 * self.wn_um)

    def instances(self) -> list[Instance]:
        n, p = nfet(self.wn_um), pfet(self.wp_um)
        out = [wire(self.delay, "XD", "a", "ad", "vdd", "vss")]
        if self.kind == "or":
            out += [wire(pfet(2 * self.wp_um), "MP", "s", "a", "vdd", "vdd"),
                    wire(self.series, "MS", "x", "ad", "s", "vdd"),
                    wire(n, "MNA", "x", "a", "vss", "vss"),
                    wire(n, "MNS", "x", "ad", "vss", "vss")]
        else:
            out += [wire(nfet(2 * self.wn_um), "MN", "s", "a", "vss", "vss"),
                    wire(self.series, "MS", "x", "ad", "s", "vss"),
                    wire(p, "MPA", "x", "a", "vdd", "vdd"),
                    wire(p, "MPS", "x", "ad", "vdd", "vdd")]
        out.append(wire(self.out, "IO", "x", "y", "vdd", "vss"))
        return out

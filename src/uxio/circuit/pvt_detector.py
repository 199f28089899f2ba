"""PVT detector after the reference paper's P-type and N-type detectors (its section 3.6).

P-type: a pmos charges a capacitor from 0 V while clk is low (half a period); at the
rising clock edge two StrongARMs compare Vc1 with Vref1 and Vref2; the capacitor is reset to 0 V
by two series nmos, on while both clk and a delayed clk are high (so only after the
comparators have sampled, and released exactly at the falling edge). A slow pmos
leaves Vc1 low, so PF = Vc1 < Vref1 and PS = Vc1 < Vref2: a 1 asks for a compensation leg, as
in the paper's Table 2 reading (FF: 0000, TT: PF = NF = 1, SS: 1111).
N-type (the dual, so that the nmos's own pull-down strength is sensed): the capacitor is
precharged to VDD (series pmos, same timing) and an nmos discharges it while clk is low; NF = Vc2 > Vref4,
NS = Vc2 > Vref3. The StrongARM flip-flops hold the code from the falling clock edge on.

Departure from the paper, measured: its capacitor is a MOS capacitor whose value rises with
temperature, so that hot reads slow. In this kit the 1.8 V devices' saturation current at
|Vgs| = VDD RISES with temperature (tt, W = 10 um: pfet +9%, from -40 to 125 C), and with a
pfet MOS capacitor Vc1 fell when hot (tt, 1.8 V: Vc1/VDD 0.568 at -40 C, 0.530 at 125 C)
against the drive. A MiM capacitor (flat in temperature) lets Vc follow the charger's drive,
and the charger is an L = 0.15 um device of the output stage's kind and model bin (W = 7 um,
see CHARGER_W_UM), gate at the full rail like the output device. The charger is wide enough
that the comparator inputs (whose capacitance follows the nfet corner) are a small part of
the load.
"""
from __future__ import annotations

import dataclasses
from dataclasses import dataclass, field
from typing import ClassVar

from uxio.circuit.block import Block, Instance, wire
from uxio.circuit.cells import Inverter
from uxio.circuit.ladder import RefLadder
from uxio.circuit.strongarm import StrongArm
from uxio.kit.devices import CapMimM3, Mosfet, nfet, pfet, require

# Each charger is a replica of the output stage's device kind in the same model bin
# (W >= 7 um per finger, L = 0.15 um; the reference devices of hand/pvt_detector are W = 10 um):
# the kit's bins have their own temperature and corner terms, and a narrow charger (0.84 um nfet)
# tracked the W = 10 um Idsat only within -11/+9 % over the 45 points (W = 7 um: +-0.3 %,
# +-3 % at |Vds| = 0.75 VDD). The price is capacitor area: 4 and 11 MiM of 30 x 30 um.
CHARGER_W_UM = 7.0


@dataclass(frozen=True)
class ClockDelay(Block):
    """Even chain of slow inverters: the capacitor reset follows the comparator clock late
    enough that the StrongARMs have integrated their inputs first."""

    stages: int = 4
    inv: Inverter = field(default_factory=lambda: Inverter(0.42, 0.84, 0.5))

    ports: ClassVar[tuple[str, ...]] = ("a", "y", "vdd", "vss")

    def __post_init__(self) -> None:
        require(self.stages % 2 == 0 and 2 <= self.stages <= 12, self, "stages", self.stages,
                "an even number in 2..12")
        self.instances()

    @property
    def cell_name(self) -> str:
        return "clkdelay"

    def instances(self) -> list[Instance]:
        nets = ["a"] + [f"d{k}" for k in range(1, self.stages)] + ["y"]
        return [wire(self.inv, f"I{k}", nets[k], nets[k + 1], "vdd", "vss")
                for k in range(self.stages)]


@dataclass(frozen=True)
class PDetector(Block):
    charger: Mosfet = field(default_factory=lambda: pfet(CHARGER_W_UM))
    reset: Mosfet = field(default_factory=lambda: nfet(8.0, nf=2))
    cap: CapMimM3 = field(default_factory=lambda: CapMimM3(30.0, 30.0, mult=4))
    comp: StrongArm = field(default_factory=StrongArm)
    delay: ClockDelay = field(default_factory=ClockDelay)

    ports: ClassVar[tuple[str, ...]] = ("clk", "vref_hi", "vref_lo", "ps", "pf", "vc", "vdd",
                                        "vss")

    def __post_init__(self) -> None:
        require(self.charger.polarity == "p", self, "charger", self.charger.flavour, "a pfet")
        require(self.reset.polarity == "n", self, "reset", self.reset.flavour, "an nfet")
        self.instances()

    @property
    def cell_name(self) -> str:
        return "pvtdet_p"

    def instances(self) -> list[Instance]:
        return [
            wire(self.delay, "XD", "clk", "clkd", "vdd", "vss"),
            wire(self.charger, "MCH", "vc", "clk", "vdd", "vdd"),
            # two resets in series: on only while clk AND the delayed clk are high, so the
            # reset releases exactly at the falling edge and the charge time is half a period
            wire(self.reset, "MRS", "vc", "clkd", "rs", "vss"),
            wire(self.reset, "MRS2", "rs", "clk", "vss", "vss"),
            wire(self.cap, "CS", "vc", "vss"),
            # q = 1 when vref > vc: the pmos was too slow to reach that reference
            wire(self.comp, "XCF", "clk", "vref_hi", "vc", "pf_p", "pf_n", "pf_sr", "pf",
                 "vdd", "vss"),
            wire(self.comp, "XCS", "clk", "vref_lo", "vc", "ps_p", "ps_n", "ps_sr", "ps",
                 "vdd", "vss"),
        ]


@dataclass(frozen=True)
class NDetector(Block):
    charger: Mosfet = field(default_factory=lambda: nfet(CHARGER_W_UM))  # discharges vc
    reset: Mosfet = field(default_factory=lambda: pfet(36.0, nf=4))
    cap: CapMimM3 = field(default_factory=lambda: CapMimM3(30.0, 30.0, mult=11))
    comp: StrongArm = field(default_factory=StrongArm)
    delay: ClockDelay = field(default_factory=ClockDelay)
    clk_inv: Inverter = field(default_factory=lambda: Inverter(1.0, 2.0))  # drives a 7 um gate

    ports: ClassVar[tuple[str, ...]] = ("clk", "vref_hi", "vref_lo", "ns", "nf", "vc", "vdd",
                                        "vss")

    def __post_init__(self) -> None:
        require(self.charger.polarity == "n", self, "charger", self.charger.flavour, "an nfet")
        require(self.reset.polarity == "p", self, "reset", self.reset.flavour, "a pfet")
        self.instances()

    @property
    def cell_name(self) -> str:
        return "pvtdet_n"

    def instances(self) -> list[Instance]:
        return [
            wire(self.clk_inv, "ICB", "clk", "clkb", "vdd", "vss"),
            wire(self.delay, "XD", "clkb", "clkdb", "vdd", "vss"),
            wire(self.charger, "MCH", "vc", "clkb", "vss", "vss"),
            wire(self.reset, "MRS", "vc", "clkdb", "rs", "vdd"),
            wire(self.reset, "MRS2", "rs", "clkb", "vdd", "vdd"),
            wire(self.cap, "CS", "vc", "vss"),
            # q = 1 when vc > vref: the nmos was too slow to pull vc below that reference
            wire(self.comp, "XCF", "clk", "vc", "vref_lo", "nf_p", "nf_n", "nf_sr", "nf",
                 "vdd", "vss"),
            wire(self.comp, "XCS", "clk", "vc", "vref_hi", "ns_p", "ns_n", "ns_sr", "ns",
                 "vdd", "vss"),
        ]


@dataclass(frozen=True)
class PvtDetector(Block):
    # Tap fractions from char/pvt_detector.design_refs on the tt corner only (Vc/VDD against
    # log drive, put in at the code boundaries, less the kickback); the other corners test it.
    ladder: RefLadder = field(default_factory=lambda: RefLadder(
        vref1_frac=0.518, vref2_frac=0.387, vref3_frac=0.601, vref4_frac=0.463,
        total_r_ohm=60e3, w_um=0.69))
    # MiM decoupling on each reference: the StrongARMs kick charge into their inputs at every
    # clock edge, and a bare ladder tap would move by tens of mV.
    decap: CapMimM3 = field(default_factory=lambda: CapMimM3(30.0, 30.0))
    p: PDetector = field(default_factory=PDetector)
    n: NDetector = field(default_factory=NDetector)

    ports: ClassVar[tuple[str, ...]] = ("clk", "ps", "pf", "ns", "nf", "vc1", "vc2", "vdd",
                                        "vss")

    def __post_init__(self) -> None:
        require(self.ladder.vref1_frac > self.ladder.vref2_frac, self, "ladder",
                (self.ladder.vref1_frac, self.ladder.vref2_frac), "needs vref1 > vref2")
        require(self.ladder.vref3_frac > self.ladder.vref4_frac, self, "ladder",
                (self.ladder.vref3_frac, self.ladder.vref4_frac), "needs vref3 > vref4")
        self.instances()

    @property
    def cell_name(self) -> str:
        return "pvt_detector"

    def with_comparator(self, comp: StrongArm) -> "PvtDetector":
        """The same detector with every comparator replaced (used for planted faults)."""
        return dataclasses.replace(self, p=dataclasses.replace(self.p, comp=comp),
                                   n=dataclasses.replace(self.n, comp=comp))

    def instances(self) -> list[Instance]:
        return [
            wire(self.ladder, "XL", vdd="vdd", vss="vss", vref1="vref1", vref2="vref2",
                 vref3="vref3", vref4="vref4", vtap_hot="vtap_hot"),
            *[wire(self.decap, f"CD{k}", f"vref{k}", "vss") for k in range(1, 5)],
            wire(self.p, "XP", "clk", "vref1", "vref2", "ps", "pf", "vc1", "vdd", "vss"),
            wire(self.n, "XN", "clk", "vref3", "vref4", "ns", "nf", "vc2", "vdd", "vss"),
        ]

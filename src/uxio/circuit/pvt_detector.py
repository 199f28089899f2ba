"""PVT detector after the reference paper's P-type and N-type detectors (its section 3.6).

P-type: a pmos charges a capacitor from 0 V while clk is low (half a period); at the
rising clock edge two StrongARMs compare Vc1 with Vref1 and Vref2; the capacitor is reset to 0 V
by ONE wide nmos whose gate is clk AND a delayed clk (a NAND and a driver, ResetPhase), so the
reset starts only after the comparators have sampled and ends one gate delay after the
falling edge. Two series resets (the first design) into the MiM did not finish inside the
phase: in a free-running clock the start level drifted over cycles and the code went wrong
from the second cycle on; the single reset settles to well under a mV every cycle. A slow pmos
leaves Vc1 low, so PF = Vc1 < Vref1 and PS = Vc1 < Vref2: a 1 asks for a compensation leg, as
in the paper's Table 2 reading (FF: 0000, TT: PF = NF = 1, SS: 1111).
N-type (the dual, so that the nmos's own pull-down strength is sensed): the capacitor is
precharged to VDD (one wide pmos, same timing) and an nmos discharges it while clk is low; NF = Vc2 > Vref4,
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
from uxio.circuit.cells import Inverter, Nand2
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
class ResetPhase(Block):
    """rst = clk AND the delayed clk (its complement after an even number of drivers): the
    reset gate.
    The NAND releases the reset one gate delay after the falling clock edge, whatever the
    delay chain does, so the charge time is the half period less that gate delay."""

    delay: ClockDelay = field(default_factory=ClockDelay)
    nand: Nand2 = field(default_factory=Nand2)
    drivers: tuple[Inverter, ...] = (Inverter(2.0, 4.0),)

    ports: ClassVar[tuple[str, ...]] = ("clk", "rst", "vdd", "vss")

    def __post_init__(self) -> None:
        require(1 <= len(self.drivers) <= 4, self, "drivers", len(self.drivers), "1..4 inverters")
        self.instances()

    @property
    def cell_name(self) -> str:
        return "rstphase"

    def instances(self) -> list[Instance]:
        n = len(self.drivers)
        nets = ["rb"] + [f"r{k}" for k in range(1, n)] + ["rst"]
        return [wire(self.delay, "XD", "clk", "clkd", "vdd", "vss"),
                wire(self.nand, "XN", "clk", "clkd", "rb", "vdd", "vss"),
                *[wire(inv, f"I{k}", nets[k], nets[k + 1], "vdd", "vss")
                  for k, inv in enumerate(self.drivers)]]


def detector_comparator() -> StrongArm:
    """The detector's StrongARM: it has half a 10 ns period to decide, so it is sized for
    offset and for a small kick into the reference taps (a 40/0.5 um input pair, regular-Vt
    latch, 12 um tail), not for the standalone block's speed at 0.4 VDD (whose 80/0.35 um lvt
    pair kicks the taps harder: with it the references had to move and the tightest point's
    Monte Carlo margin fell from 3.0 to 1.8 sigma). Its own decision delay there is under
    1 ns at every corner, well inside the 5 ns."""
    return StrongArm(w_in_um=40.0, l_in_um=0.5, nf_in=8, latn_flavour="nfet_01v8",
                     w_tail_um=12.0, nf_tail=4)


@dataclass(frozen=True)
class PDetector(Block):
    charger: Mosfet = field(default_factory=lambda: pfet(CHARGER_W_UM))
    # one reset device: R_on x C about 0.3 ns at ss 1.62 V, so the ~4 ns reset window is
    # over 10 time constants
    reset: Mosfet = field(default_factory=lambda: nfet(32.0, nf=4))
    cap: CapMimM3 = field(default_factory=lambda: CapMimM3(30.0, 30.0, mult=4))
    comp: StrongArm = field(default_factory=detector_comparator)
    phase: ResetPhase = field(default_factory=ResetPhase)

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
            wire(self.phase, "XR", "clk", "rst", "vdd", "vss"),
            wire(self.charger, "MCH", "vc", "clk", "vdd", "vdd"),
            wire(self.reset, "MRS", "vc", "rst", "vss", "vss"),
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
    reset: Mosfet = field(default_factory=lambda: pfet(160.0, nf=16))
    cap: CapMimM3 = field(default_factory=lambda: CapMimM3(30.0, 30.0, mult=11))
    comp: StrongArm = field(default_factory=detector_comparator)
    # two drivers: the pmos reset is on while the NAND output is low
    phase: ResetPhase = field(default_factory=lambda: ResetPhase(
        drivers=(Inverter(1.0, 2.0), Inverter(4.0, 8.0))))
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
            wire(self.phase, "XR", "clk", "rstb", "vdd", "vss"),
            wire(self.charger, "MCH", "vc", "clkb", "vss", "vss"),
            wire(self.reset, "MRS", "vc", "rstb", "vdd", "vdd"),
            wire(self.cap, "CS", "vc", "vss"),
            # q = 1 when vc > vref: the nmos was too slow to pull vc below that reference
            wire(self.comp, "XCF", "clk", "vc", "vref_lo", "nf_p", "nf_n", "nf_sr", "nf",
                 "vdd", "vss"),
            wire(self.comp, "XCS", "clk", "vc", "vref_hi", "ns_p", "ns_n", "ns_sr", "ns",
                 "vdd", "vss"),
        ]


@dataclass(frozen=True)
class PvtDetector(Block):
    # Tap fractions: each threshold in the middle of the gap, over the 45 points in steady
    # operation, between the points that require its bit at 1 and those that require it at 0
    # (char/pvt_detector.design_refs). No point requires PF = 0: vref1 sits 0.1 VDD above
    # the highest Vc1 that requires PF = 1.
    # Wide, 20 kohm segments: the tap mismatch (sw_mm_res_xhigh_po / sqrt(W L)) is below the
    # charger's, and the taps recover from the kick within the period.
    ladder: RefLadder = field(default_factory=lambda: RefLadder(
        vref1_frac=0.630, vref2_frac=0.390, vref3_frac=0.606, vref4_frac=0.410,
        total_r_ohm=20e3, w_um=5.73))
    # Decoupling on each reference, MOS capacitors (four times the MiM's capacitance per
    # area): the StrongARM's input device forms its channel at the rising edge and draws about
    # 60 fC from the reference while it decides; 0.45 pF let the tap fall by 100 mV within the
    # decision (ss 1.8 V 27 C), so the code followed the comparator's dynamics. Each tap's
    # decap_area_um2 is split between VDD (pfet) and VSS (nfet) in the tap's own ratio, a
    # capacitive divider that puts the tap near its place as VDD rises (all to VSS, the taps
    # were still creeping after 30 cycles). Low-Vt devices: inverted down to 0.36 VDD.
    decap_area_um2: float = 400.0
    decap_l_um: float = 10.0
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

    def decaps(self, k: int) -> tuple[Mosfet, Mosfet]:
        """The nfet (to vss) and pfet (to vdd) decoupling tap k: area split (1 - f) : f."""
        f = self.ladder.fracs()[f"vref{k}"]

        def dev(share: float, lvt_n: bool) -> Mosfet:
            nf = 8
            w = round(self.decap_area_um2 * share / self.decap_l_um / nf / 0.005) * 0.005 * nf
            return (nfet(round(w, 4), self.decap_l_um, nf, lvt=True) if lvt_n
                    else pfet(round(w, 4), self.decap_l_um, nf, vt="lvt"))
        return dev(1 - f, True), dev(f, False)

    def with_comparator(self, comp: StrongArm) -> "PvtDetector":
        """The same detector with every comparator replaced (used for planted faults)."""
        return dataclasses.replace(self, p=dataclasses.replace(self.p, comp=comp),
                                   n=dataclasses.replace(self.n, comp=comp))

    def instances(self) -> list[Instance]:
        return [
            wire(self.ladder, "XL", vdd="vdd", vss="vss", vref1="vref1", vref2="vref2",
                 vref3="vref3", vref4="vref4", vtap_hot="vtap_hot"),
            *[wire(dev, f"CD{k}{side}", rail, f"vref{k}", rail, rail)
              for k in range(1, 5) for side, rail, dev in zip("NP", ("vss", "vdd"),
                                                            self.decaps(k))],
            wire(self.p, "XP", "clk", "vref1", "vref2", "ps", "pf", "vc1", "vdd", "vss"),
            wire(self.n, "XN", "clk", "vref3", "vref4", "ns", "nf", "vc2", "vdd", "vss"),
        ]

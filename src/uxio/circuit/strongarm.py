"""StrongARM latch comparator with a NAND set-reset latch and a flip-flop, all of our own devices.

Clock high evaluates, clock low precharges. outp/outn of the StrongARM are precharged high; the
side whose input is higher pulls the opposite output low first (inp > inn => outn falls), the
NAND SR latch holds that decision through the precharge phase (sr_q = 1 when inp > inn), and the
flip-flop captures sr_q on the falling clock edge, when the decision has long settled, so q is a
stable, full-cycle code.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import ClassVar

from uxio.circuit.block import Block, Instance, wire
from uxio.circuit.cells import Inverter, Nand2
from uxio.kit.devices import Mosfet, nfet, pfet, require


@dataclass(frozen=True)
class TGate(Block):
    """Transmission gate: a-y conduct when en is high (enb low)."""

    wn_um: float = 0.42
    wp_um: float = 0.84

    ports: ClassVar[tuple[str, ...]] = ("a", "y", "en", "enb", "vdd", "vss")

    def __post_init__(self) -> None:
        self.instances()

    @property
    def cell_name(self) -> str:
        return "tgate"

    def instances(self) -> list[Instance]:
        return [wire(nfet(self.wn_um), "MN", "y", "en", "a", "vss"),
                wire(pfet(self.wp_um), "MP", "y", "enb", "a", "vdd")]


@dataclass(frozen=True)
class DffFall(Block):
    """Master-slave transmission-gate flip-flop: q takes d on the falling edge of clk."""

    inv: Inverter = field(default_factory=Inverter)
    tg: TGate = field(default_factory=TGate)

    ports: ClassVar[tuple[str, ...]] = ("d", "clk", "q", "vdd", "vss")

    def __post_init__(self) -> None:
        self.instances()

    @property
    def cell_name(self) -> str:
        return "dff_fall"

    def instances(self) -> list[Instance]:
        i, t = self.inv, self.tg
        return [
            wire(i, "ICB", "clk", "ckb", "vdd", "vss"),
            wire(i, "ICK", "ckb", "ck", "vdd", "vss"),
            # master: transparent while clk is high
            wire(t, "TM", "d", "m1", "ck", "ckb", "vdd", "vss"),
            wire(i, "IM", "m1", "m2", "vdd", "vss"),
            wire(i, "IMF", "m2", "m3", "vdd", "vss"),
            wire(t, "TMF", "m3", "m1", "ckb", "ck", "vdd", "vss"),
            # slave: transparent while clk is low
            wire(t, "TS", "m2", "s1", "ckb", "ck", "vdd", "vss"),
            wire(i, "IS", "s1", "q", "vdd", "vss"),
            wire(i, "ISF", "q", "s3", "vdd", "vss"),
            wire(t, "TSF", "s3", "s1", "ck", "ckb", "vdd", "vss"),
        ]


@dataclass(frozen=True)
class StrongArm(Block):
    """Sized from hand/strongarm.py and the delay at the slow end of the common mode: the
    PVT detector uses the comparator at 0.35..0.65 VDD, and at 0.4 VDD, ss, 0.9 VDD, -40 C the
    lvt input pair (|Vth| about 0.6 V there) barely conducts. So the pair is wide (80 um) at
    L = 0.35 um (the lvt device's threshold is lowest per unit drive there: reverse short-channel
    effect), the tail wide (24 um), the latch nmos low-threshold (xn/xp need fall less before
    they conduct). Input area 28 um2 a device keeps the offset sigma near 2 mV
    (hand/strongarm.py, Monte Carlo)."""

    w_in_um: float = 80.0
    l_in_um: float = 0.35
    nf_in: int = 16
    in_flavour: str = "nfet_01v8_lvt"
    w_inn_um: float | None = None  # width of the inn device when it differs (planted fault)
    w_latn_um: float = 4.0
    l_latn_um: float = 0.3
    latn_flavour: str = "nfet_01v8_lvt"
    w_latp_um: float = 4.0
    l_latp_um: float = 0.3
    latp_flavour: str = "pfet_01v8"
    w_tail_um: float = 24.0
    nf_tail: int = 8
    w_pre_um: float = 1.0
    # The decision path outn -> buf1 -> buf2 -> NAND -> sr_q drives ~45 fF of extracted wire
    # plus the other NAND and the flip-flop: tapered about 2x a stage (logical effort). buf1 is
    # 3.5x minimum: a minimum one let the NANDs' state-dependent load kick back into outn (a
    # systematic offset of 0.85 mV at ss/-40C, against -0.07 mV at this size). A skewed buf1
    # with an lvt pull-up (trips earlier: 0.04 ns less at ss/0.9 VDD/-40 C/Vcm 0.4 VDD) kicked
    # back more: -0.37 mV systematic offset there, which the behavioural model cannot follow.
    buf1: Inverter = field(default_factory=lambda: Inverter(1.5, 3.0))
    buf2: Inverter = field(default_factory=lambda: Inverter(3.0, 6.0))
    sr: Nand2 = field(default_factory=lambda: Nand2(6.0, 6.0))
    dff: DffFall = field(default_factory=DffFall)

    ports: ClassVar[tuple[str, ...]] = ("clk", "inp", "inn", "outp", "outn", "sr_q", "q",
                                        "vdd", "vss")

    def __post_init__(self) -> None:
        require(self.in_flavour.startswith("nfet"), self, "in_flavour", self.in_flavour,
                "the input pair is n-type")
        require(self.latn_flavour.startswith("nfet"), self, "latn_flavour", self.latn_flavour,
                "the latch's lower pair is n-type")
        require(self.latp_flavour.startswith("pfet"), self, "latp_flavour", self.latp_flavour,
                "the latch's upper pair is p-type")
        self.instances()

    @property
    def cell_name(self) -> str:
        return "strongarm"

    def input_device(self, side: str = "p") -> Mosfet:
        w = self.w_inn_um if (side == "n" and self.w_inn_um is not None) else self.w_in_um
        nf = self.nf_in
        return Mosfet(self.in_flavour, w, self.l_in_um, nf)

    def latch_devices(self) -> tuple[Mosfet, Mosfet]:
        """The latch's n and p devices."""
        return (Mosfet(self.latn_flavour, self.w_latn_um, self.l_latn_um),
                Mosfet(self.latp_flavour, self.w_latp_um, self.l_latp_um))

    def instances(self) -> list[Instance]:
        latn, latp = self.latch_devices()
        pre = pfet(self.w_pre_um)
        return [
            wire(nfet(self.w_tail_um, nf=self.nf_tail), "MT", "tail", "clk", "vss", "vss"),
            wire(self.input_device("p"), "M1", "xn", "inp", "tail", "vss"),
            wire(self.input_device("n"), "M2", "xp", "inn", "tail", "vss"),
            wire(latn, "M3", "outn", "outp", "xn", "vss"),
            wire(latn, "M4", "outp", "outn", "xp", "vss"),
            wire(latp, "M5", "outn", "outp", "vdd", "vdd"),
            wire(latp, "M6", "outp", "outn", "vdd", "vdd"),
            wire(pre, "MR1", "outn", "clk", "vdd", "vdd"),
            wire(pre, "MR2", "outp", "clk", "vdd", "vdd"),
            wire(pre, "MR3", "xn", "clk", "vdd", "vdd"),
            wire(pre, "MR4", "xp", "clk", "vdd", "vdd"),
            # Two inverters buffer each output: the SR latch's input capacitance depends on its
            # state, and unbuffered it gave a state-dependent offset of several mV.
            wire(self.buf1, "IB1", "outn", "bn1", "vdd", "vss"),
            wire(self.buf1, "IB2", "outp", "bp1", "vdd", "vss"),
            wire(self.buf2, "IB3", "bn1", "sn", "vdd", "vss"),
            wire(self.buf2, "IB4", "bp1", "sp", "vdd", "vss"),
            # NAND SR latch: outn low sets sr_q, outp low resets it
            wire(self.sr, "XS1", "sn", "sr_qb", "sr_q", "vdd", "vss"),
            wire(self.sr, "XS2", "sp", "sr_q", "sr_qb", "vdd", "vss"),
            wire(self.dff, "XFF", "sr_q", "clk", "q", "vdd", "vss"),
        ]

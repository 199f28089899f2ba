"""VDDIO detector (Wang 2023 section 3.2) and the pad side's bias rails, with CVD on VD.

Outputs (levels in 3.6 V mode / 1.8 V mode):
  vd    VDDIO/2 = 1.8 V / 0.   A resistor-diode string VDDIO - R - MND - m - MPD - R - 0 biases
        the class-AB followers MNO (sources) and MPO (sinks), which copy m at equal current
        density; a stiffer divider RD1/RD2 pins m to VDDIO/2 (the string's n/p diode mismatch
        alone would move it by half their difference, 0.2 V measured). VD is VDDIO/2, not VDD_int: the high domain then
        swings 1.8 V at VDDIO 3.6 V whatever VDD_int does (1.62..1.98 V), which is the margin.
  vdg   0.58 VDDIO = 2.1 V / 0: MP2's gate. Above VD, so the restored m1p (= VD) leaves the
        low-threshold MP2 0.3 V off in receive (pad leakage), and MP2's Miller charge stays off VD.
  vdp   = vd / 0: the level MP3's gate takes while the pad is high (own class-AB copy).
  vdn   = vd / VDD_int: the level MN3's gate takes while the pad is low.
  vbh   VD + Vgs ~ 2.6..2.9 V / VDDIO: two nfet diodes stacked on VD, then a follower.
  vbl   Vgs of a low-threshold nfet diode, ~0.5 V / 0: it sinks MP3's gate charge to vss.
        vbh tracks the nfet, so MN3's source sits near VD at the peak current at every corner;
        vbl is low enough that MP3's source stays below 1.9 V at the slowest pfet.
The mode is read from a second divider (0.4 VDDIO) by a skewed core inverter: m18 (core level)
is high in 1.8 V mode. In 1.8 V mode VD, vbl and the n-follower's gate are pulled to 0, and vbh
is switched to VDDIO by MPBH1 whose gate h is VDDIO in 3.6 V mode (resistor RH to VDDIO) and
pulled to 0 in 1.8 V mode through a three-nfet stack whose upper gates sit on the string tap and
on vdn, so that no device of it sees more than a volt or two of the 3.6 V.
CVD: square cap_mim_m3_1 plates from VD to vss (n_cvd = 0 is the planted fault 'CVD deleted').
Every MOS terminal pair stays within 1.98 V at VDDIO 3.6 V; n-type devices above 0 V sit in
isolated p-wells on their sources.
"""
from __future__ import annotations

from dataclasses import dataclass
from typing import ClassVar

from uxio.circuit.block import Block, Instance, wire
from uxio.circuit.cells import Inverter
from uxio.circuit.output_stage import mos, res
from uxio.kit.devices import CapMimM3, require


@dataclass(frozen=True)
class VddioDetector(Block):
    r_string_kohm: float = 300.0   # each half of the VD string
    r_div_kohm: float = 50.0       # upper half of the divider that pins the string's middle
    div_ratio: float = 0.96        # lower / upper half: trims out the n/p diode mismatch at tt
    w_diode_um: float = 5.0        # MND, MPD (L = l_bias_um), one finger each
    w_follow_um: float = 100.0     # MNO, MPO: quiescent = (w_follow / w_diode) x string current
    l_bias_um: float = 0.5
    # vbh = VD + Vgs and vbl = VD - Vsg of reference diodes at about the stage followers' peak
    # current density, so that MN3's and MP3's sources sit near VD at the peak edge current at
    # every corner (a slow device has a larger gate drop and gets a larger gate bias)
    w_ref_um: float = 1.0
    r_ref_kohm: float = 40.0       # feeds of the reference diode stacks
    w_bh_um: float = 20.0          # vbh follower (sources MN3's gate charge)
    w_bl_um: float = 40.0          # vbl diode (nfet_01v8_lvt)
    w_dn_um: float = 200.0         # vd -> vdn pass in 3.6 V mode
    r_load_kohm: float = 50.0      # follower loads vbh -> vd and vd -> vbl: ~20 uA, so the
                                   # followers run near the reference diodes' density
    w_vdp_um: float = 100.0        # class-AB copy of the VD buffer for vdp
    vdg_frac: float = 0.58         # vdg = vdg_frac x VDDIO (2.1 V at 3.6 V): MP2's gate
    w_vdg_um: float = 300.0        # its class-AB followers
    w_drain_diode_um: float = 200.0  # MPHD, MNLD: the followers' drain diodes
    c_rails: tuple[int, int, int, int] = (2, 2, 4, 8)  # 30x30 um MiM plates on vbh, vbl, vdp, vdg
    r_mode_kohm: float = 500.0     # each mode divider / RH
    n_cvd: int = 30                # CVD plates (54 pF): VD spike 75 mV at ff/1.98 V/125 C with
                                   # the whole buffer (36 gave 65 mV, 28 gave 79 mV; aim 80)
    cvd_side_um: float = 30.0
    # MNH2 pulls h low in the 1.8 V mode with its gate tbm one diode above 0 (~0.77 V at
    # ss/-40 C), about its threshold: at 1 um it lost to RH there, h stayed at 0.74 V, MPBH1 half
    # on, vbh 0.85 V instead of VDDIO (1.5 um already gave 1.59 V; 10 um keeps a wide margin
    # over mismatch). A low-threshold 1 um device did it too, but changed the mismatch draws
    # so that one tt_mm run of the buffer's MC bench landed on a spurious solver branch.
    w_mnh2_um: float = 10.0

    ports: ClassVar[tuple[str, ...]] = ("vddio", "vddi", "vss", "vd", "vdg", "vdp", "vdn", "vbh",
                                        "vbl")

    def __post_init__(self) -> None:
        require(50.0 <= self.r_string_kohm <= 3000.0, self, "r_string_kohm", self.r_string_kohm,
                "must be in 50..3000 kohm")
        require(0.5 <= self.vdg_frac <= 0.6, self, "vdg_frac", self.vdg_frac,
                "must be in 0.5..0.6 (MP2's gate: above VD, 1.9 V below VDDIO at most)")
        require(0.8 <= self.div_ratio <= 1.2, self, "div_ratio", self.div_ratio, "must be in 0.8..1.2")
        require(isinstance(self.n_cvd, int) and 0 <= self.n_cvd <= 64, self, "n_cvd", self.n_cvd,
                "must be an integer in 0..64 (0 = CVD deleted)")
        require(1.0 <= self.w_mnh2_um <= 40.0, self, "w_mnh2_um", self.w_mnh2_um,
                "must be in 1..40 um")
        self.instances()

    @property
    def cell_name(self) -> str:
        return "vddio_detector"

    def instances(self) -> list[Instance]:
        n, p, l = "nfet_01v8", "pfet_01v8", self.l_bias_um
        rs = self.r_string_kohm
        out = [
            # VD string and class-AB follower
            wire(res(rs), "RS1", "vddio", "sa", "vss"),
            wire(mos(n, self.w_diode_um, l), "MND", "sa", "sa", "sm", "sm"),
            wire(mos(p, self.w_diode_um, l), "MPD", "sb", "sb", "sm", "sm"),
            wire(res(self.r_div_kohm), "RD1", "vddio", "sm", "vss"),
            wire(res(self.r_div_kohm * self.div_ratio), "RD2", "sm", "vss", "vss"),
            wire(res(rs), "RS2", "sb", "vss", "vss"),
            # the followers' drains sit a diode below VDDIO / above 0, so a dip or a spike of
            # their rail never puts the full rail-to-VD voltage across them
            wire(mos(p, self.w_drain_diode_um), "MPHD", "vtop", "vtop", "vddio", "vddio"),
            wire(mos(n, self.w_drain_diode_um), "MNLD", "vbot", "vbot", "vss", "vss"),
            wire(mos(n, self.w_follow_um, l), "MNO", "vtop", "sa", "vd", "vd"),
            wire(mos(p, self.w_follow_um, l), "MPO", "vbot", "sb", "vd", "vd"),
            # vbh: two nfet diodes on VD, fed from VDDIO, then an nfet follower (-1 Vgs)
            wire(res(self.r_ref_kohm), "RBR", "vddio", "tbh", "vss"),
            wire(mos(n, self.w_ref_um), "MNR2", "tbh", "tbh", "tbm", "tbm"),
            wire(mos(n, self.w_ref_um), "MNR1", "tbm", "tbm", "vd", "vd"),
            wire(mos(n, self.w_bh_um), "MNBH", "vddio", "tbh", "vbh", "vbh"),
            wire(res(self.r_load_kohm), "RBH", "vbh", "vd", "vss"),
            # vbl: a low-threshold nfet diode to 0 fed from VD: it sinks whatever MP3's gate
            # returns at each fall straight to vss, never into VD
            wire(res(self.r_ref_kohm), "RLR", "vd", "vbl", "vss"),
            wire(mos("nfet_01v8_lvt", self.w_bl_um), "MNRL", "vbl", "vbl", "vss", "vss"),
            # mode: 0.4 VDDIO into a core inverter with a strong pull-up (trip ~1.05 V), then
            # two stiff inverters for m36 and m18 (they gate devices whose drains move)
            wire(res(self.r_mode_kohm * 1.5), "RM1", "vddio", "tm", "vss"),
            wire(res(self.r_mode_kohm), "RM2", "tm", "vss", "vss"),
            wire(Inverter(0.42, 4.2, 0.15), "IM1", "tm", "m18r", "vddi", "vss"),
            wire(Inverter(2.0, 4.0, 0.15), "IM2", "m18r", "m36", "vddi", "vss"),
            wire(Inverter(2.0, 4.0, 0.15), "IM3", "m36", "m18", "vddi", "vss"),
            # vdp: a class-AB copy of the VD buffer (same bias), so MP3's gate charge, which the
            # pad-gated MTPH moves at every edge and most in receive, stays off VD
            wire(mos(n, self.w_vdp_um, l), "MNOP", "vtop", "sa", "vdp", "vdp"),
            wire(mos(p, self.w_vdp_um, l), "MPOP", "vbot", "sb", "vdp", "vdp"),
            # vdg: a second diamond pinned at vdg_frac x VDDIO, class-AB followers; killed in
            # 1.8 V mode like the VD string (vdg -> 0 through a two-nfet stack)
            wire(res(rs), "RG1", "vddio", "ga", "vss"),
            wire(mos(n, self.w_diode_um, l), "MNDG", "ga", "ga", "gm", "gm"),
            wire(mos(p, self.w_diode_um, l), "MPDG", "gb", "gb", "gm", "gm"),
            wire(res(self.r_div_kohm * (1 - self.vdg_frac) / 0.5), "RGD1", "vddio", "gm", "vss"),
            wire(res(self.r_div_kohm * self.vdg_frac / 0.5 * self.div_ratio), "RGD2", "gm", "vss",
                 "vss"),
            wire(res(rs), "RG2", "gb", "vss", "vss"),
            wire(mos(n, self.w_vdg_um, l), "MNOG", "vtop", "ga", "vdg", "vdg"),
            wire(mos(p, self.w_vdg_um, l), "MPOG", "vbot", "gb", "vdg", "vdg"),
            wire(mos(n, 2.0), "MNGA1", "ga", "vdn", "ga1", "vss"),
            wire(mos(n, 2.0), "MNGA0", "ga1", "m18", "vss", "vss"),
            wire(mos(n, 10.0), "MNVG1", "vdg", "vdn", "vg1", "vss"),
            wire(mos(n, 10.0), "MNVG0", "vg1", "m18", "vss", "vss"),
            # vdn: VD through a wide pass in 3.6 V mode (MN3's gate charge lands on CVD, a
            # fraction of the pull-up's), VDD_int in 1.8 V mode
            wire(mos(p, self.w_dn_um), "MPDN1", "vdn", "m18", "vd", "vdn"),
            wire(mos(p, 10.0), "MPDN2", "vdn", "m36", "vddi", "vdn"),
            # 1.8 V mode: VD, vbl and the n-follower's gate to 0; vbh to VDDIO
            wire(mos(n, 10.0), "MNVD0", "vd", "m18", "vss", "vss"),
            wire(mos(n, 2.0), "MNBL0", "vbl", "m18", "vss", "vss"),
            wire(mos(n, 2.0), "MNSA1", "sa", "vdn", "sa1", "vss"),
            wire(mos(n, 2.0), "MNSA0", "sa1", "m18", "vss", "vss"),
            wire(res(self.r_mode_kohm), "RH", "vddio", "h", "vss"),
            # MNH2 wide (see w_mnh2_um): with vbh low, MTNH drained MN3's gate in a long high
            # and the light-load buffer's fall after seven ones took 6 ns
            wire(mos(n, self.w_mnh2_um), "MNH2", "h", "tbm", "h2", "h2"),
            wire(mos(n, 1.0), "MNH1", "h2", "vdn", "h1", "vss"),
            wire(mos(n, 1.0), "MNH0", "h1", "m18", "vss", "vss"),
            wire(mos(p, 10.0), "MPBH1", "vbh", "h", "vddio", "vddio"),
        ]
        for net, k in zip(("vbh", "vbl", "vdp", "vdg"), self.c_rails):
            if k:
                out.append(wire(CapMimM3(30.0, 30.0, k), f"C{net.upper()}", net, "vss"))
        if self.n_cvd:
            s = self.cvd_side_um
            out.append(wire(CapMimM3(s, s, self.n_cvd), "CVD", "vd", "vss"))
        return out

"""VDDIO detector (Wang 2023 section 3.2) and the pad side's bias rails, with CVD on VD.

Outputs (levels in 3.6 V mode / 1.8 V mode):
  vd    VDDIO/2 = 1.8 V / 0.   A resistor-diode string VDDIO - R - MND - m - MPD - R - 0 sets
        m = VDDIO/2 plus half the n/p diode mismatch; the class-AB followers MNO (sources) and MPO
        (sinks) copy it at equal current density. VD is VDDIO/2, not VDD_int: the high domain then
        swings 1.8 V at VDDIO 3.6 V whatever VDD_int does (1.62..1.98 V), which is the margin.
  vdn   = vd / VDD_int: the n-side mid rail (MN3's gate while the pad is low).
  vbh   VDDIO - 0.8 V / VDDIO: nfet follower MNBH from a string tap above MND.
  vbl   about 1.0 V / 0: pfet follower MPBL from a tap below MPD.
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
from uxio.circuit.output_stage import mos
from uxio.kit.devices import CapMimM3, ResXhighPo, require

R_W_UM = 0.35  # res_xhigh_po width: about 2.6 kohm/square (0.35 um x 100 um = 737 kohm at tt)


def res(kohm: float) -> ResXhighPo:
    """A res_xhigh_po_0p35 of about kohm at tt (length from 7.37 kohm/um)."""
    return ResXhighPo(R_W_UM, round(kohm / 7.37, 2))


@dataclass(frozen=True)
class VddioDetector(Block):
    r_string_kohm: float = 300.0   # each half of the VD string
    tap_bh: float = 0.23           # share of the upper half between VDDIO and the vbh tap
    tap_bl: float = 0.35           # share of the lower half between the vbl tap and 0
    w_diode_um: float = 2.0        # MND, MPD (L = l_bias_um)
    w_follow_um: float = 20.0      # MNO, MPO
    l_bias_um: float = 0.5
    w_bh_um: float = 20.0          # vbh follower
    w_bl_um: float = 20.0          # vbl follower
    r_load_kohm: float = 200.0     # follower loads vbh -> vd and vd -> vbl
    r_mode_kohm: float = 500.0     # each mode divider / RH
    n_cvd: int = 16                # CVD plates
    cvd_side_um: float = 30.0

    ports: ClassVar[tuple[str, ...]] = ("vddio", "vddi", "vss", "vd", "vdn", "vbh", "vbl")

    def __post_init__(self) -> None:
        require(50.0 <= self.r_string_kohm <= 3000.0, self, "r_string_kohm", self.r_string_kohm,
                "must be in 50..3000 kohm")
        for f in ("tap_bh", "tap_bl"):
            require(0.05 <= getattr(self, f) <= 0.95, self, f, getattr(self, f), "must be in 0.05..0.95")
        require(isinstance(self.n_cvd, int) and 0 <= self.n_cvd <= 64, self, "n_cvd", self.n_cvd,
                "must be an integer in 0..64 (0 = CVD deleted)")
        self.instances()

    @property
    def cell_name(self) -> str:
        return "vddio_detector"

    def instances(self) -> list[Instance]:
        n, p, l = "nfet_01v8", "pfet_01v8", self.l_bias_um
        rs = self.r_string_kohm
        out = [
            # VD string and class-AB follower
            wire(res(rs * self.tap_bh), "RS1", "vddio", "tbh", "vss"),
            wire(res(rs * (1 - self.tap_bh)), "RS2", "tbh", "sa", "vss"),
            wire(mos(n, self.w_diode_um, l), "MND", "sa", "sa", "sm", "sm"),
            wire(mos(p, self.w_diode_um, l), "MPD", "sb", "sb", "sm", "sm"),
            wire(res(rs * (1 - self.tap_bl)), "RS3", "sb", "tbl", "vss"),
            wire(res(rs * self.tap_bl), "RS4", "tbl", "vss", "vss"),
            wire(mos(n, self.w_follow_um, l), "MNO", "vddio", "sa", "vd", "vd"),
            wire(mos(p, self.w_follow_um, l), "MPO", "vss", "sb", "vd", "vd"),
            # vbh, vbl followers with their loads
            wire(mos(n, self.w_bh_um, l), "MNBH", "vddio", "tbh", "vbh", "vbh"),
            wire(res(self.r_load_kohm), "RBH", "vbh", "vd", "vss"),
            wire(mos(p, self.w_bl_um, l), "MPBL", "vss", "tbl", "vbl", "vd"),
            wire(res(self.r_load_kohm), "RBL", "vd", "vbl", "vss"),
            # mode: 0.4 VDDIO into a core inverter with a strong pull-up (trip ~1.05 V)
            wire(res(self.r_mode_kohm * 1.5), "RM1", "vddio", "tm", "vss"),
            wire(res(self.r_mode_kohm), "RM2", "tm", "vss", "vss"),
            wire(Inverter(0.42, 4.2, 0.15), "IM1", "tm", "m18", "vddi", "vss"),
            wire(Inverter(0.42, 0.84, 0.15), "IM2", "m18", "m36", "vddi", "vss"),
            # vdn: vd in 3.6 V mode, VDD_int in 1.8 V mode
            wire(mos(p, 10.0), "MPDN1", "vdn", "m18", "vd", "vdn"),
            wire(mos(p, 10.0), "MPDN2", "vdn", "m36", "vddi", "vdn"),
            # 1.8 V mode: VD, vbl and the n-follower's gate to 0; vbh to VDDIO
            wire(mos(n, 10.0), "MNVD0", "vd", "m18", "vss", "vss"),
            wire(mos(n, 2.0), "MNBL0", "vbl", "m18", "vss", "vss"),
            wire(mos(n, 2.0), "MNSA1", "sa", "vdn", "sa1", "vss"),
            wire(mos(n, 2.0), "MNSA0", "sa1", "m18", "vss", "vss"),
            wire(res(self.r_mode_kohm), "RH", "vddio", "h", "vss"),
            wire(mos(n, 1.0), "MNH2", "h", "tbh", "h2", "h2"),
            wire(mos(n, 1.0), "MNH1", "h2", "vdn", "h1", "vss"),
            wire(mos(n, 1.0), "MNH0", "h1", "m18", "vss", "vss"),
            wire(mos(p, 10.0), "MPBH1", "vbh", "h", "vddio", "vddio"),
        ]
        if self.n_cvd:
            s = self.cvd_side_um
            out.append(wire(CapMimM3(s, s, self.n_cvd), "CVD", "vd", "vss"))
        return out

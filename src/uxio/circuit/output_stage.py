"""Output stage of the 2xVDD buffer: three stacked 1.8 V devices per side with pad-tracking gates.

Ports (the contract with the core side; levels in 3.6 V mode / 1.8 V mode):
  vddio  pad supply, 3.6 / 1.8 V.      vddi  core supply VDD_int (1.62..1.98 V).      vss  0 V.
  pad    the pad (20 pF load outside).
  vd     VD from VddioDetector: VDDIO/2 = 1.8 V / 0. MP2's gate and the on-level of gp_*: the
         pre-driver 1 / level shifter low rail. Its spike is the vd_spike row (CVD is on it).
  vdg    MP2's gate: 0.58 VDDIO = 2.1 V / 0 (own buffer). The paper puts MP2's gate on VD; here
         it sits 0.3 V higher so that, with m1p restored to VD in receive, the low-threshold MP2
         is off (pad leakage at 125 C), and its Miller charge stays off VD (the VD spike).
  vdp    MP3's gate level while the pad is high: VD's twin buffer, 1.8 V / 0.
  vdn    MN3's gate level while the pad is low: = VD / VDD_int.
  vbh    MN3's gate level while the pad is high: VD + Vgs ~ 2.75 V / VDDIO.
  vbl    MP3's gate level while the pad is low: an lvt nfet Vgs ~ 0.5 V / 0.
         (vdp, vdn, vbh, vbl come from VddioDetector: the top block only wires them through.)
  gp_a, gp_b, gp_c  pull-up leg gates (MP1a/b/c, pfet_01v8_hvt, 340/150/150 um), high domain:
         off = VDDIO, on = VD. Load about 0.4 / 0.2 / 0.2 pF.
  gn_a, gn_b, gn_c  pull-down leg gates (MN1a/b/c, nfet_01v8, 50/20/20 um): off = 0, on = VDD_int.
  Receive (OE low) = every leg off. Legs b, c are only on together with leg a. The pre-drivers
  keep the non-overlap (gp_a off before gn_a on and back) and must hold each gate at its rail
  against the legs' Miller kick (bench drivers with 16/8 um last stages let gn_b rise ~30 mV
  above VDD_int, which is what sets the row at VDD_int 1.98 V).

Why three devices: with two, a pad still at 3.6 V while the lower device turns on puts ~3.2 V
across the upper one, and no static gate level both keeps it off at rest and holds its source
up at the peak current. With three, each mid node has a window of about a volt:
  pull-down  pad - MN3 (gate g3n) - m2n - MN2 (gate VDD_int) - m1n - MN1a|b|c - 0
  pull-up    pad - MP3 (gate g3p) - m2p - MP2 (gate vdg) - m1p - MP1a|b|c - VDDIO
MN3/MP3 (lvt) are source followers whose gates track the pad: g3n = vbh while the pad is high,
vdn while it is low; g3p = vdp while the pad is high, vbl while it is low. At the peak edge
current the follower's source then sits near VD, so all three devices share the 3.6 V.
How the gates move: the follower's own gate capacitance to its channel drags its gate with the
pad, a hold capacitor to vss sets that ratio near the ~1.1 V the gate must move and divides the
Miller kick of the stack node down; small switches trim the levels: MTNL (gate m2p) and MTPH
(gate m2n) are cross-coupled to the other stack's mid node, so they let go as soon as the pad
starts to move; MTNH (gate m1p, weak) and MTPL (gate m1n inverted by a core inverter tripping
near 0.4 V, i.e. only once the pad is down) finish the swing without a crowbar.
CM1P (m1p to VDDIO) slows m1p against MP1a's gate edge and CBP (across MP2) makes m2p follow m1p's
jump when MP1a turns on (MP2 conducts only once m1p is a threshold above vdg); MRP restores m1p
to VD while the pad is low (after a mode change or in receive m1p is left low, under MP1a's gate
at VDDIO) and there leaves MP2 0.3 V off; RKP keeps g3p at vbl in a long receive-low.
Wells: MN3 and the n-type switches in isolated p-wells (deep n-well on VDDIO) on their sources;
MP3 in the floating n-well (FloatingNwell, MP16..MP18); MP2's well on VDDIO, MN2's on vss.
In 1.8 V mode every bias collapses onto a rail (g3n ~ VDD_int, g3p = 0): a plain stack.
Leg sizes come from uxio.hand.buffer; the always-on devices and the capacitors were sized on
the overstress bench (benches/buffer_overstress.cir via uxio.char.buffer_pad).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from typing import ClassVar

from uxio.circuit.block import Block, Instance, wire
from uxio.circuit.cells import Inverter
from uxio.circuit.floating_nwell import SD_UM, FloatingNwell
from uxio.kit.devices import MOS_FLAVOURS, CapMimM3, Mosfet, ResXhighPo, require

FINGER_UM = 5.0  # finger width of the wide devices
NF_MAX = 40       # fingers per multiplier unit (a laid-out row)


def mos(flavour: str, w_um: float, l_um: float = 0.15) -> Mosfet:
    """A wide device split into fingers of at most FINGER_UM (rows of NF_MAX fingers as m=),
    its total width snapped to the grid."""
    fingers = max(1, math.ceil(w_um / FINGER_UM - 1e-9))
    mult = math.ceil(fingers / NF_MAX)
    nf = math.ceil(fingers / mult)
    wf = round(w_um / (nf * mult) / 0.005) * 0.005
    return Mosfet(flavour, round(wf * nf, 4), l_um, nf, mult, sd_um=SD_UM)


def _l_min(flavour: str) -> float:
    return MOS_FLAVOURS[flavour][1]


def _caps(name: str, c: tuple[float, int], a: str, b: str) -> list[Instance]:
    return [wire(CapMimM3(c[0], c[0], c[1]), name, a, b)] if c[1] else []


def res(kohm: float) -> ResXhighPo:
    """A res_xhigh_po_0p35 of about kohm at tt (7.37 kohm per um of length)."""
    return ResXhighPo(0.35, round(kohm / 7.37, 2))


@dataclass(frozen=True)
class OutputStage(Block):
    # pull-down: MN1a + legs b, c (nfet_01v8: off devices at rest), MN2, MN3
    wn1a_um: float = 50.0
    wn1leg_um: float = 20.0
    wn2_um: float = 400.0
    wn3_um: float = 800.0
    # pull-up: MP1a + legs b, c (pfet_01v8_hvt: off devices at rest), MP2, MP3
    wp1a_um: float = 340.0
    wp1leg_um: float = 150.0
    wp2_um: float = 1200.0
    wp3_um: float = 1200.0
    # gate trackers of MN3 (g3n) and MP3 (g3p)
    w_tnl_um: float = 40.0
    w_tnh_um: float = 10.0
    w_tph_um: float = 40.0
    w_tpl_um: float = 10.0
    l_trim_um: float = 0.5   # MTNH: a weak trim (the gates follow the pad by their own C)
    w_ipl_n_um: float = 64.0  # IPL: strong n, weak p: trips near 0.45 V
    w_ipl_p_um: float = 16.0
    r_keep_kohm: float = 300.0  # keeps g3p at vbl in receive with the pad low (MTPL may not)
    # g3 hold capacitors to vss, (side um, square cap_mim_m3_1 plates): the big follower's own
    # gate capacitance to its channel drags its gate along with the pad; the hold cap sets that
    # ratio near the ~1.1 V the gate must move (so its charge comes from the pad, not the bias
    # rails) and divides down the Miller kick of the stack node. The switches trim the levels.
    c_hold_p: tuple[float, int] = (30.0, 2)
    c_hold_n: tuple[float, int] = (28.0, 1)
    # m1p to VDDIO: slows m1p against MP1a's gate edge (its Miller dip when MP1a turns on, and
    # its rise ahead of m2p through MP2)
    c_m1p: tuple[float, int] = (30.0, 3)
    # across MP2 (m1p-m2p): m2p follows m1p's jump when MP1a turns on (MP2 conducts only once
    # m1p is a threshold above its gate)
    c_boot_p: tuple[float, int] = (30.0, 1)
    w_mrp_um: float = 10.0   # MRP, the m1p restore (L = 1 um)
    # flavours of the always-on stack devices (low threshold: smaller gate drop at the peak
    # current keeps the mid nodes inside their windows at the slow corners)
    n23: str = "nfet_01v8_lvt"
    p2: str = "pfet_01v8_lvt"
    mp2_gate: str = "vdg"   # MP2's gate rail ("vd" is the paper's choice, see the docstring)
    p3: str = "pfet_01v8_lvt"
    nwell: FloatingNwell = field(default_factory=FloatingNwell)

    ports: ClassVar[tuple[str, ...]] = ("vddio", "vddi", "vss", "pad", "vd", "vdg", "vdp", "vdn",
                                        "vbh", "vbl",
                                        "gp_a", "gp_b", "gp_c", "gn_a", "gn_b", "gn_c")

    def __post_init__(self) -> None:
        for f in ("wn1a_um", "wn1leg_um", "wn2_um", "wn3_um", "wp1a_um", "wp1leg_um", "wp2_um",
                  "wp3_um", "w_tnl_um", "w_tnh_um", "w_tph_um", "w_tpl_um"):
            require(0.42 <= getattr(self, f) <= 3000.0, self, f, getattr(self, f),
                    "must be in 0.42..3000 um")
        require(self.mp2_gate in ("vd", "vdg"), self, "mp2_gate", self.mp2_gate,
                "must be 'vd' or 'vdg'")
        for f in ("c_hold_p", "c_hold_n", "c_m1p", "c_boot_p"):
            side, n = getattr(self, f)
            require(isinstance(n, int) and 0 <= n <= 8, self, f, getattr(self, f),
                    "needs 0..8 plates")
        self.instances()

    @property
    def cell_name(self) -> str:
        return "output_stage"

    def instances(self) -> list[Instance]:
        n, nh, p = "nfet_01v8", "pfet_01v8_hvt", "pfet_01v8"
        return [
            # pull-down stack
            wire(mos(n, self.wn1a_um), "MN1a", "m1n", "gn_a", "vss", "vss"),
            wire(mos(n, self.wn1leg_um), "MN1b", "m1n", "gn_b", "vss", "vss"),
            wire(mos(n, self.wn1leg_um), "MN1c", "m1n", "gn_c", "vss", "vss"),
            wire(mos(self.n23, self.wn2_um), "MN2", "m2n", "vddi", "m1n", "vss"),
            wire(mos(self.n23, self.wn3_um), "MN3", "pad", "g3n", "m2n", "m2n"),
            # g3n tracker: vdn while the pad is low, vbh while the upper p-node (pad) is high
            wire(mos(p, self.w_tnl_um), "MTNL", "vdn", "m2p", "g3n", "g3n"),
            wire(mos(n, self.w_tnh_um, self.l_trim_um), "MTNH", "vbh", "m1p", "g3n", "g3n"),
            *_caps("CHN", self.c_hold_n, "g3n", "vss"),
            # pull-up stack
            wire(mos(nh, self.wp1a_um), "MP1a", "m1p", "gp_a", "vddio", "vddio"),
            wire(mos(nh, self.wp1leg_um), "MP1b", "m1p", "gp_b", "vddio", "vddio"),
            wire(mos(nh, self.wp1leg_um), "MP1c", "m1p", "gp_c", "vddio", "vddio"),
            wire(mos(self.p2, self.wp2_um, _l_min(self.p2)), "MP2", "m2p", self.mp2_gate, "m1p", "vddio"),
            wire(mos(self.p3, self.wp3_um, _l_min(self.p3)), "MP3", "pad", "g3p", "m2p", "nwf"),
            wire(self.nwell, "XNW", "pad", "m2p", "g3p", "nwf"),
            # g3p tracker: vd while the pad is high, vbl while the lower n-node (pad) is low
            wire(mos(n, self.w_tph_um), "MTPH", "vdp", "m2n", "g3p", "g3p"),
            # MTPL pulls g3p to vbl once the pad is down: its gate is m1n inverted by a core
            # inverter that trips low (~0.4 V), i.e. only after the pull-down current has gone
            wire(Inverter(self.w_ipl_n_um, self.w_ipl_p_um, 0.15), "IPL", "m1n", "tpl", "vddi", "vss"),
            wire(mos(n, self.w_tpl_um), "MTPL", "g3p", "tpl", "vbl", "vss"),
            *_caps("CM1P", self.c_m1p, "vddio", "m1p"),
            *_caps("CBP", self.c_boot_p, "m1p", "m2p"),
            # MRP restores m1p to VD while the pad is low and the pull-up is off (m1p is left
            # wherever a mode change or receive put it; MP1a's gate sits at VDDIO above it)
            wire(mos(p, self.w_mrp_um, 1.0), "MRP", "m1p", "m2p", "vd", "m1p"),
            *_caps("CHP", self.c_hold_p, "g3p", "vss"),
            wire(res(self.r_keep_kohm), "RKP", "g3p", "vbl", "vss"),

        ]

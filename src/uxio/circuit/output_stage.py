"""Output stage of the 2xVDD buffer: three stacked 1.8 V devices per side with pad-tracking gates.

Ports (the contract with the core side; every level below is in 3.6 V mode unless stated):
  vddio  pad supply, 1.8 or 3.6 V.        vddi  core supply VDD_int (1.62..1.98 V).   vss  0 V.
  pad    the pad (20 pF load outside).
  vd     the p-side mid rail from VddioDetector: VDDIO/2 (1.8 V) in 3.6 V mode, 0 in 1.8 V mode.
         MP2's gate; the on-level of gp_*; the pre-driver 1 / level shifter low rail.
  vdn    MN3's gate level while the pad is low: = vd in 3.6 V mode, VDD_int in 1.8 V mode.
  vbh    n-side high bias, about VDDIO - 0.8 V in 3.6 V mode, = VDDIO in 1.8 V mode.
  vbl    p-side low bias, about 1.0 V in 3.6 V mode, 0 in 1.8 V mode.
         (vdn, vbh, vbl come from VddioDetector too: the top block only wires them through.)
  gp_a, gp_b, gp_c  pull-up leg gates (MP1a/b/c), high domain: off = VDDIO, on = VD
         (VD..VDDIO = 1.8..3.6 V in 3.6 V mode, 0..1.8 V in 1.8 V mode).
  gn_a, gn_b, gn_c  pull-down leg gates (MN1a/b/c), core domain: off = 0, on = VDD_int.
  Receive / OE low = every leg off (gp_* = VDDIO, gn_* = 0). Legs b, c are only on with leg a.
  The pre-drivers keep the usual non-overlap (gp_a off before gn_a on and back); nothing else of
  the core side reaches the stage.

Stacks (why three devices): with two, a pad still at 3.6 V while the lower device turns on puts
~3.2 V across the upper one, and no static gate level both keeps it off at rest and holds its
source up while 20 mA flow. With three, each node has a window of about a volt:
  pull-down  pad - MN3 (gate g3n) - m2n - MN2 (gate VDD_int) - m1n - MN1a|b|c - 0
  pull-up    pad - MP3 (gate g3p) - m2p - MP2 (gate VD) - m1p - MP1a|b|c - VDDIO
MN3 and MP3 are source followers with tracking gates: g3n = vbh while the pad is high (switched in
by MTNH, gated by m2p) and vdn while it is low (MTNL, gated by the pad); g3p = vd while the pad
is high (MTPH, gated by the pad) and vbl while it is low (MTPL, gated by m2n). So when the bottom
device turns on, the upper mid node sits one gate-source drop below (above) its bias and the three
devices share the pad voltage; when a gate has to move, the pad has already gone where it needs.
Each tracking gate sits on a capacitive divider from the pad (track cap to the pad, hold cap to
vss): it follows the pad by about a third, with its charge from the pad, and the divider holds it
against the Miller kick of the big follower; the switches only trim its levels.
MN3 and the n-type switches sit in isolated p-wells (deep n-well on VDDIO) tied to their sources;
MP3 sits in the floating n-well (FloatingNwell, MP16..MP18). MP2's well is VDDIO, MN2's is vss.
In 1.8 V mode every bias collapses onto a rail (g3n = VDDIO, g3p = 0): a plain stack.
Leg sizes come from uxio.hand.buffer; the always-on devices are sized so that their gate-source
drop at the peak edge current keeps each mid node inside its window (benches/buffer_overstress.cir).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from typing import ClassVar

from uxio.circuit.block import Block, Instance, wire
from uxio.circuit.floating_nwell import SD_UM, FloatingNwell
from uxio.kit.devices import CapMimM3, Mosfet, ResXhighPo, require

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
    wn3_um: float = 500.0
    # pull-up: MP1a + legs b, c (pfet_01v8_hvt: off devices at rest), MP2, MP3
    wp1a_um: float = 340.0
    wp1leg_um: float = 150.0
    wp2_um: float = 700.0
    wp3_um: float = 1000.0
    # gate trackers of MN3 (g3n) and MP3 (g3p)
    w_tnl_um: float = 40.0
    w_tnh_um: float = 40.0
    w_tph_um: float = 40.0
    w_tpl_um: float = 80.0
    l_trim_um: float = 0.5   # MTNH, MTPL: weak trims (the gates follow the pad by their own C)
    r_keep_kohm: float = 300.0  # keeps g3p at vbl in receive with the pad low (MTPL may not)
    # g3 capacitors, (side um, square cap_mim_m3_1 plates): a track cap from the pad and a hold
    # cap to vss divide the pad swing onto the gate (ratio ~0.3, about the 1.1 V the gate must
    # move), so the gate follows the pad with its charge from the pad, not from the bias rails,
    # and a Miller kick from the stack node is divided down. The switches only trim the levels.
    c_track_p: tuple[float, int] = (30.0, 1)
    c_hold_p: tuple[float, int] = (30.0, 2)
    c_track_n: tuple[float, int] = (20.0, 1)
    c_hold_n: tuple[float, int] = (28.0, 1)
    nwell: FloatingNwell = field(default_factory=FloatingNwell)

    ports: ClassVar[tuple[str, ...]] = ("vddio", "vddi", "vss", "pad", "vd", "vdn", "vbh", "vbl",
                                        "gp_a", "gp_b", "gp_c", "gn_a", "gn_b", "gn_c")

    def __post_init__(self) -> None:
        for f in ("wn1a_um", "wn1leg_um", "wn2_um", "wn3_um", "wp1a_um", "wp1leg_um", "wp2_um",
                  "wp3_um", "w_tnl_um", "w_tnh_um", "w_tph_um", "w_tpl_um"):
            require(0.42 <= getattr(self, f) <= 3000.0, self, f, getattr(self, f),
                    "must be in 0.42..3000 um")
        for f in ("c_track_p", "c_hold_p", "c_track_n", "c_hold_n"):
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
            wire(mos(n, self.wn2_um), "MN2", "m2n", "vddi", "m1n", "vss"),
            wire(mos(n, self.wn3_um), "MN3", "pad", "g3n", "m2n", "m2n"),
            # g3n tracker: vdn while the pad is low, vbh while the upper p-node (pad) is high
            wire(mos(p, self.w_tnl_um), "MTNL", "vdn", "pad", "g3n", "g3n"),
            wire(mos(n, self.w_tnh_um, self.l_trim_um), "MTNH", "vbh", "m1p", "g3n", "g3n"),
            *_caps("CTN", self.c_track_n, "pad", "g3n"),
            *_caps("CHN", self.c_hold_n, "g3n", "vss"),
            # pull-up stack
            wire(mos(nh, self.wp1a_um), "MP1a", "m1p", "gp_a", "vddio", "vddio"),
            wire(mos(nh, self.wp1leg_um), "MP1b", "m1p", "gp_b", "vddio", "vddio"),
            wire(mos(nh, self.wp1leg_um), "MP1c", "m1p", "gp_c", "vddio", "vddio"),
            wire(mos(p, self.wp2_um), "MP2", "m2p", "vd", "m1p", "vddio"),
            wire(mos(p, self.wp3_um), "MP3", "pad", "g3p", "m2p", "nwf"),
            wire(self.nwell, "XNW", "pad", "m2p", "g3p", "nwf"),
            # g3p tracker: vd while the pad is high, vbl while the lower n-node (pad) is low
            wire(mos(n, self.w_tph_um), "MTPH", "vd", "pad", "g3p", "g3p"),
            wire(mos("pfet_01v8_lvt", self.w_tpl_um, max(self.l_trim_um, 0.35)), "MTPL", "vbl",
                 "m1n", "g3p", "vd"),
            *_caps("CTP", self.c_track_p, "pad", "g3p"),
            *_caps("CHP", self.c_hold_p, "g3p", "vss"),
            wire(res(self.r_keep_kohm), "RKP", "g3p", "vbl", "vss"),
            # m2p may leak down towards a low pad in receive: MKP (body on vss, so its threshold
            # rises with m2p) feeds it from VD only below about 1 V, where MP3 is still off
            wire(Mosfet(n, 1.0, 1.0, sd_um=SD_UM), "MKP", "vd", "vd", "m2p", "vss"),

        ]

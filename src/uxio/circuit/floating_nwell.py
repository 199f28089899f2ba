"""The 3-device floating n-well (Wang 2023 section 3.5, MP16..MP18) of the pad-side pull-up MP3.

MP3 (drain = pad, source = the upper stack node mid) sits in its own n-well `nwf`, which must
follow the higher of its two P+ terminals so that neither junction forward-biases and its gate
(g3, between VL and VD in 3.6 V mode) never sees more than 1.98 V to the well:
- MP16 ties the well to mid while MP3 is on (gate g3): the well then follows MP3's source and
  any charge coupled into it drains back (a well pumped above mid would overstress MP3's G-B).
- MP17 ties the well to the pad while MP3 is on (gate g3): when the pad is driven from outside
  (receive) and rises ahead of mid, the pad's P+ junction stays off.
- MP18 ties the well to the pad whenever the pad is a threshold above mid (gate mid), whatever
  MP3's gate does: the classic max() selector of the floating n-well.
Each device's well is nwf itself.

What MP18 does here (measured, ff/1.98 V/125 C, receive): nothing at DC. In receive MP3's gate
sits at vdp (VD) or vbl, never above VDDIO/2, so with the pad high MP3 conducts and m2p = pad,
and the well is tied to the pad by MP17 and through MP3 by MP16 as well. With MP18 opened the
leakage row reads 0.046 uA (healthy 0.070 uA, pad at 0 V the worst); a pad held 0.36 V above
VDDIO draws 21.08 uA healthy and 21.08 uA with MP17 AND MP18 opened (the current goes through
the pull-up stack to VDDIO, not through the well).
Without a device that holds the well below the pad, an opened selector only leaves nwf
floating a junction drop under the pad: no DC path, so no leakage check can see it. It would
matter if MP3 were turned off in receive (its gate tracking the pad), and then as a forward
bias of the pad's P+ junction on a pad edge, not as DC leakage.
"""
from __future__ import annotations

from dataclasses import dataclass
from typing import ClassVar

from uxio.circuit.block import Block, Instance, wire
from uxio.kit.devices import Mosfet, require

SD_UM = 0.29  # contacted S/D strip of our own devices (kit minimum)


@dataclass(frozen=True)
class FloatingNwell(Block):
    w16_um: float = 4.0
    w17_um: float = 4.0
    w18_um: float = 4.0
    l_um: float = 0.15
    mp18_open: bool = False   # the planted fault: MP18's pad-side terminal left unconnected

    ports: ClassVar[tuple[str, ...]] = ("pad", "mid", "g3", "nwf")

    def __post_init__(self) -> None:
        for f in ("w16_um", "w17_um", "w18_um"):
            require(0.42 <= getattr(self, f) <= 50.0, self, f, getattr(self, f), "must be in 0.42..50 um")
        self.instances()

    @property
    def cell_name(self) -> str:
        return "floating_nwell"

    def _p(self, w: float) -> Mosfet:
        return Mosfet("pfet_01v8", w, self.l_um, sd_um=SD_UM)

    def instances(self) -> list[Instance]:
        return [
            wire(self._p(self.w16_um), "MP16", "nwf", "g3", "mid", "nwf"),
            wire(self._p(self.w17_um), "MP17", "nwf", "g3", "pad", "nwf"),
            wire(self._p(self.w18_um), "MP18", "nwf", "mid", "open18" if self.mp18_open else "pad",
                 "nwf"),
        ]

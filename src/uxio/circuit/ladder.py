"""Reference ladder of res_xhigh_po: Vref1..Vref4 for the PVT detector, and the tap the
continuous-time comparator compares the hot-flag VBE with.

Ports and constructor are a contract (other blocks import RefLadder): taps are named by port,
placed by their fraction of VDD; the segments between taps are cut from one total resistance.
"""
from __future__ import annotations

from dataclasses import dataclass
from typing import ClassVar

from uxio.circuit.block import Block, Instance, wire
from uxio.kit.devices import XHIGH_PO_WIDTHS_UM, ResXhighPo, require

# The kit's nominal body sheet resistance of res_xhigh_po (parameters_res_nom.spice) and its
# effective-size terms (models_resistors.spice: weff = w - 0.056 - 0.0672*max(0.69-w, 0) for
# current crowding, leff = l - 0.0592). Only used to draw lengths; the hand analysis reads the kit.
RSH_NOM_OHM_SQ = 2000.0


def xhigh_po_weff_um(w_um: float) -> float:
    return w_um - 0.056 - 0.0672 * max(0.69 - w_um, 0.0)


def xhigh_po_l_for(r_ohm: float, w_um: float, rsh_ohm_sq: float = RSH_NOM_OHM_SQ) -> float:
    """Drawn length of a body of resistance r_ohm (heads excluded), on the 5 nm grid."""
    return round((r_ohm / rsh_ohm_sq * xhigh_po_weff_um(w_um) + 0.0592) / 0.005) * 0.005

TAPS = ("vref1", "vref2", "vref3", "vref4", "vtap_hot")


@dataclass(frozen=True)
class RefLadder(Block):
    """VDD to VSS divider. vref1/vref2 serve the P-type detector (vref1 the higher),
    vref3/vref4 the N-type detector (vref3 the higher); vtap_hot the hot-flag comparator."""

    vref1_frac: float = 0.60
    vref2_frac: float = 0.50
    vref3_frac: float = 0.40
    vref4_frac: float = 0.32
    vtap_hot_frac: float = 0.28
    total_r_ohm: float = 360e3
    w_um: float = 0.35

    ports: ClassVar[tuple[str, ...]] = ("vdd", "vss") + TAPS

    def __post_init__(self) -> None:
        for t in TAPS:
            f = getattr(self, f"{t}_frac")
            require(0.02 <= f <= 0.98, self, f"{t}_frac", f, "must be in 0.02..0.98 of VDD")
        fr = sorted(self.fracs().values())
        require(all(b - a >= 0.005 for a, b in zip(fr, fr[1:])), self, "taps", self.fracs(),
                "taps must differ by at least 0.5% of VDD")
        require(20e3 <= self.total_r_ohm <= 5e6, self, "total_r_ohm", self.total_r_ohm,
                "must be in 20k..5M ohm")
        require(self.w_um in XHIGH_PO_WIDTHS_UM, self, "w_um", self.w_um,
                f"one of {XHIGH_PO_WIDTHS_UM}")
        self.instances()

    @property
    def cell_name(self) -> str:
        return "refladder"

    def fracs(self) -> dict[str, float]:
        return {t: getattr(self, f"{t}_frac") for t in TAPS}

    def chain(self) -> list[tuple[str, float]]:
        """Nodes from top to bottom with their fraction of VDD."""
        taps = sorted(self.fracs().items(), key=lambda kv: -kv[1])
        return [("vdd", 1.0)] + taps + [("vss", 0.0)]

    def chain_frac(self, node: str) -> float:
        """Fraction of VDD at a node of the chain (vdd 1, vss 0)."""
        return dict(self.chain())[node]

    def segments(self) -> list[tuple[str, str, ResXhighPo]]:
        nodes = self.chain()
        segs = []
        for (top, f_top), (bot, f_bot) in zip(nodes, nodes[1:]):
            r = (f_top - f_bot) * self.total_r_ohm
            l_um = xhigh_po_l_for(r, self.w_um)
            segs.append((top, bot, ResXhighPo(self.w_um, round(l_um, 3))))
        return segs

    def instances(self) -> list[Instance]:
        return [wire(res, f"R{k}", top, bot, "vss")
                for k, (top, bot, res) in enumerate(self.segments())]

"""The pad side alone: the VDDIO detector's rails wired into the output stage, as OutputBuffer
wires them, with the leg gates at ports (bench drivers, or held at their off rails for leakage)."""
from __future__ import annotations

from dataclasses import dataclass
from typing import ClassVar

from uxio.circuit.block import Block, wire
from uxio.circuit.output_stage import OutputStage
from uxio.circuit.vddio_detector import VddioDetector


@dataclass(frozen=True)
class PadSide(Block):
    """The pad side as the Buffer wires it: the detector's rails into the output stage."""

    stage: OutputStage = OutputStage()
    detector: VddioDetector = VddioDetector()

    ports: ClassVar[tuple[str, ...]] = ("vddio", "vddi", "vss", "pad", "vd", "gp_a", "gp_b",
                                        "gp_c", "gn_a", "gn_b", "gn_c")

    @property
    def cell_name(self) -> str:
        return "pad_side"

    def instances(self) -> list:
        return [wire(self.detector, "XDET", "vddio", "vddi", "vss", "vd", "vdg", "vdp", "vdn",
                     "vbh", "vbl"),
                wire(self.stage, "XST", "vddio", "vddi", "vss", "pad", "vd", "vdg", "vdp", "vdn",
                     "vbh", "vbl", "gp_a", "gp_b", "gp_c", "gn_a", "gn_b", "gn_c")]

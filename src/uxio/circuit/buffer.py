"""The 2xVDD output buffer, whole: every block inside, kit devices only (Wang 2023, Fig. 3).

Ports: din (core data, 0..VDD_int; the pad follows it), oe (1 transmit, 0 receive: every leg
off), clk (the PVT detector's free-running clock, 0..VDD_int), pad, vddio (1.8 or 3.6 V), vddi
(VDD_int), vss.

  PvtDetector(clk) -> PS, PF, NS, NF     the code, decided again every clock cycle
  OutputBuffer(din, oe, code) -> pad     VDDIO detector, core side, output stage
"""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import ClassVar

from uxio.circuit.block import Block, Instance, wire
from uxio.circuit.output_buffer import OutputBuffer
from uxio.circuit.pvt_detector import PvtDetector


@dataclass(frozen=True)
class Buffer(Block):
    out: OutputBuffer = field(default_factory=OutputBuffer)
    pvt: PvtDetector = field(default_factory=PvtDetector)

    ports: ClassVar[tuple[str, ...]] = ("din", "oe", "clk", "pad", "vddio", "vddi", "vss")

    def __post_init__(self) -> None:
        self.instances()

    @property
    def cell_name(self) -> str:
        return "buffer"

    def instances(self) -> list[Instance]:
        return [
            wire(self.pvt, "XPVT", "clk", "ps", "pf", "ns", "nf", "vc1", "vc2", "vddi", "vss"),
            wire(self.out, "XOUT", "din", "oe", "ps", "pf", "ns", "nf", "pad", "vddio", "vddi",
                 "vss"),
        ]

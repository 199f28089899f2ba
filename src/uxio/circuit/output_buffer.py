"""The buffer less its PVT detector: the code (PS, PF, NS, NF) comes in at ports.

  VddioDetector -> VD, VDG, VDP, VDN, VBH, VBL (+ CVD on VD) pad side
  CoreDriver(din, oe, code) -> gp_a/b/c, gn_a/b/c           level/timing shifters, logic,
                                                             pre-drivers
  OutputStage(gates) -> pad                                  three-stack legs, floating n-well

Buffer puts the PVT detector in front of it. Benches drive the code ports with the code the
transistor-level detector gave at the same point (closed loop in two steps), or with the typical
code for the figures without compensation.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import ClassVar

from uxio.circuit.block import Block, Instance, wire
from uxio.circuit.core_driver import CoreDriver
from uxio.circuit.output_stage import OutputStage
from uxio.circuit.vddio_detector import VddioDetector

GATES = ("gp_a", "gp_b", "gp_c", "gn_a", "gn_b", "gn_c")
RAILS = ("vd", "vdg", "vdp", "vdn", "vbh", "vbl")  # from the VDDIO detector, see its docstring


@dataclass(frozen=True)
class OutputBuffer(Block):
    core: CoreDriver = field(default_factory=CoreDriver)
    stage: OutputStage = field(default_factory=OutputStage)
    vddio_det: VddioDetector = field(default_factory=VddioDetector)

    ports: ClassVar[tuple[str, ...]] = ("din", "oe", "ps", "pf", "ns", "nf", "pad", "vddio",
                                        "vddi", "vss")

    def __post_init__(self) -> None:
        self.instances()

    @property
    def cell_name(self) -> str:
        return "output_buffer"

    def instances(self) -> list[Instance]:
        return [
            wire(self.vddio_det, "XVD", "vddio", "vddi", "vss", *RAILS),
            wire(self.core, "XCORE", "din", "oe", "ps", "pf", "ns", "nf", *GATES,
                 "vddio", "vd", "vdn", "vddi", "vss"),
            wire(self.stage, "XOS", "vddio", "vddi", "vss", "pad", *RAILS, *GATES),
        ]

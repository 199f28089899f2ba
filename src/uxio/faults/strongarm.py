"""Planted fault: one comparator input device (the inn side) at half width, derived from the
same dataclass, so any resizing of the healthy design carries into the fault."""
from __future__ import annotations

import dataclasses

from uxio.circuit.strongarm import StrongArm

NAME = "strongarm_half_width_input"


def half_width_input(sa: StrongArm) -> StrongArm:
    return dataclasses.replace(sa, w_inn_um=sa.input_device("n").scaled(0.5).w_um)

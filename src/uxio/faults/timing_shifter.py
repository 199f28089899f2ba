"""Planted fault: the low timing shifter's series device (MS, gate = delayed D) shorted. D2 then
rises with D itself: the pull-down legs turn on as the pull-up legs turn off, the non-overlap gap
closes and current flows through both stacks at once (shoot-through)."""
from __future__ import annotations

import dataclasses

from uxio.circuit.buffer import Buffer
from uxio.circuit.core_driver import CoreDriver
from uxio.faults.short import shorted

NAME = "timing_shifter_shorted"
DEVICE = "MS"


def shorted_series(core: CoreDriver) -> CoreDriver:
    return dataclasses.replace(core, ts_low=shorted(core.ts_low, DEVICE))


def in_buffer(buf: Buffer) -> Buffer:
    return dataclasses.replace(buf, out=dataclasses.replace(
        buf.out, core=shorted_series(buf.out.core)))

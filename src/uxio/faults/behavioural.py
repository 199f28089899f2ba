"""Planted behavioural fault: one parameter of a Verilog-A model perturbed, derived from the
fitted model (never an edited file). The agreement check must fail with it.

The StrongARM model's clock-to-regeneration delay t_clk_s is the largest part of its decision
delay (about 100 ps of 110-240 ps); 30% more moves every delay by more than the 10% tolerance,
the kind of drift a hand-edited behavioural model shows after the transistors are resized.
"""
from __future__ import annotations

from dataclasses import replace

from uxio.views.veriloga import StrongArmModel

FIELD = "t_clk_s"
FACTOR = 1.3


def perturb_strongarm(model: StrongArmModel) -> StrongArmModel:
    return replace(model, **{FIELD: getattr(model, FIELD) * FACTOR})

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


# The buffer's slew model: the constant term of ln SR of the 3.6 V mode's rising edge, moved by
# ln 1.2: every such edge 20 % faster, twice the 10 % the agreement allows; the kind of drift a
# model shows that was left behind when the output stage was resized.
SR_PARAM = "k36rs0"
SR_FACTOR = 1.2


def perturb_buffer_sr(params: dict[str, float]) -> dict[str, float]:
    """The .model card override (name -> value) that plants the fault, from the fitted
    parameters (uxio.views.buffer_sr.va_param_names)."""
    import math
    return {SR_PARAM: params[SR_PARAM] + math.log(SR_FACTOR)}

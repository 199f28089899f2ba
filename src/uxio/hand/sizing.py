"""The generator's sizing: the buffer's pad side and pre-drivers for a configuration.

The hand analysis (uxio.hand.buffer.size_side) sizes each leg from the kit's drive current per
micron so that the 20-80% slew 0.6 VDDIO / t stays inside 0.4..2.0 V/ns (25% inside at each
end) at every point read, in both VDDIO modes. An edge time is C * integral dV / I(V) and I is
linear in width, so every width it picks is the load times a per-farad figure of the kit: for
the same modes the widths scale exactly with the load (tests/test_configs.py re-runs the hand
analysis at each configuration's load to hold this). The data rate does not enter: below
DATA_RATE_MAX_HZ the slowest edge the window allows settles inside a bit, and Config refuses a
faster rate. VDD_int is the 1.8 V of the kit reads in every configuration (Config holds it).

The reference is the 20 pF design as the benches tuned it (the OutputStage, CoreDriver and
VddioDetector defaults, whose legs sit within ~20% of size_side's widths). sized_for scales it by
s = load / 20 pF, so the bench calibration carries over:
  - every output-stage width (w*_um: legs, always-on stack, trackers, restore, trip inverter):
    x s; the stack's current density, hence its node voltages and the overstress windows, stay;
  - its MiM capacitors (hold, bootstrap, m1p): area x s (each ratio to the gate it works
    against stays), in whole plates of at most the reference side;
  - CVD and the detector's rail capacitors: plates x s (the charge they hold against is the
    stage's gate charge), at least one each;
  - the pre-drivers' last stage x s (taper x s^(1/(stages-1)), the first stage kept, never
    below a taper of 1): the edge into each leg's gate stays as at 20 pF.
Lengths, resistors, the detector's bias and followers are not scaled.
"""
from __future__ import annotations

import dataclasses
import math

from uxio.circuit.cells import InverterChain
from uxio.circuit.core_driver import CoreDriver
from uxio.circuit.output_buffer import OutputBuffer
from uxio.circuit.output_stage import OutputStage
from uxio.circuit.predriver import PreDriver
from uxio.circuit.vddio_detector import VddioDetector
from uxio.configs import Config

REFERENCE_LOAD_F = 20e-12  # the load the reference design was sized and tuned at


def scale(cfg: Config) -> float:
    """Width ratio of cfg's buffer to the reference: size_side's widths are C x per-farad."""
    return cfg.load_f / REFERENCE_LOAD_F


def _plates(side_n: tuple[float, int], s: float) -> tuple[float, int]:
    side, n = side_n
    if n == 0 or s == 1.0:
        return side_n
    area = side * side * n * s
    n2 = max(1, math.ceil(n * s - 1e-9))
    return round(math.sqrt(area / n2), 2), n2


def stage_for(cfg: Config, ref: OutputStage) -> OutputStage:
    s = scale(cfg)
    if s == 1.0:
        return ref
    new = {}
    for f in dataclasses.fields(ref):
        v = getattr(ref, f.name)
        if f.name.startswith("w") and f.name.endswith("_um"):
            new[f.name] = round(v * s, 2)
        elif f.name.startswith("c_") and isinstance(v, tuple):
            new[f.name] = _plates(v, s)
    return dataclasses.replace(ref, **new)


def _chain(ch: InverterChain, s: float) -> InverterChain:
    taper = max(1.0, ch.taper * s ** (1.0 / max(ch.stages - 1, 1)))
    return dataclasses.replace(ch, taper=round(taper, 3))


def core_for(cfg: Config, ref: CoreDriver) -> CoreDriver:
    s = scale(cfg)
    if s == 1.0:
        return ref

    def pd(p: PreDriver) -> PreDriver:
        return dataclasses.replace(p, **{k: _chain(getattr(p, k), s)
                                         for k in ("leg_a", "leg_b", "leg_c")})

    return dataclasses.replace(ref, pd_p=pd(ref.pd_p), pd_n=pd(ref.pd_n))


def detector_for(cfg: Config, ref: VddioDetector) -> VddioDetector:
    s = scale(cfg)
    if s == 1.0:
        return ref
    plates = lambda n: max(1, math.ceil(n * s - 1e-9))  # noqa: E731
    return dataclasses.replace(ref, n_cvd=plates(ref.n_cvd),
                               c_rails=tuple(plates(n) for n in ref.c_rails))


def sized_for(cfg: Config, ref: OutputBuffer | None = None) -> OutputBuffer:
    """The buffer less its PVT detector, sized for cfg's load from the reference design (the
    20 pF OutputBuffer, or ref). At 20 pF it is the reference itself."""
    ref = ref or OutputBuffer()
    return dataclasses.replace(ref, core=core_for(cfg, ref.core), stage=stage_for(cfg, ref.stage),
                               vddio_det=detector_for(cfg, ref.vddio_det))

"""Named configurations: the operating conditions every bench is drawn from and the design the
generator sizes for them (uxio.hand.sizing). A configuration is one entry of CONFIGS: the fields
that differ from the default and why a user wants it. An entry is checked when it is used, so a
bad one is a one-line error naming the field and its limit, before anything is written."""
from __future__ import annotations

from dataclasses import dataclass

from uxio.kit.devices import ParameterError, check_fields, require

PROCESS_CORNERS = ("tt", "ff", "ss", "fs", "sf")
VDDIO_MODES_V = (1.8, 3.6)
CORE_RATING_V = 1.98     # the 1.8 V devices' rating: VDD_int at its +tol end may not pass it
# Loads the generator sizes for (uxio.hand.sizing scales the 20 pF design by load / 20 pF):
# above ~31 pF the output stage's trip inverter IPL (one 64 um finger at 20 pF) passes the
# 100 um a finger may have, so 30 pF;
# below 1 pF the pad's own metal and a probe (~0.5 pF, not scaled with the stage) would be half
# the load, and the resized stage would miss the slew window by more than its 25% design margin.
LOAD_MIN_F, LOAD_MAX_F = 1e-12, 30e-12
# The slowest edge the slew window allows (0.4 V/ns) must take the pad from 0 to 90% of 3.6 V
# inside one bit (hand analysis, data_rate_study): 8.1 ns, so at most 123 Mb/s.
SR_MIN_V_PER_S = 0.4e9
DATA_RATE_MAX_HZ = SR_MIN_V_PER_S / (0.9 * max(VDDIO_MODES_V))


@dataclass(frozen=True)
class Config:
    name: str
    vdd_int_v: float = 1.8
    vddio_v: tuple[float, ...] = (1.8, 3.6)
    load_f: float = 20e-12
    data_rate_hz: float = 100e6
    temps_c: tuple[float, ...] = (-40.0, 27.0, 125.0)
    corners: tuple[str, ...] = PROCESS_CORNERS
    vdd_tol: float = 0.10
    seed: int = 1
    mc_runs_short: int = 30
    mc_runs_full: int = 200
    why: str = ""

    def __post_init__(self) -> None:
        check_fields(self)
        require(bool(self.vddio_v) and all(v in VDDIO_MODES_V for v in self.vddio_v), self,
                "vddio_v", self.vddio_v, "VDDIO modes are 1.8 and 3.6 V")
        require(LOAD_MIN_F <= self.load_f <= LOAD_MAX_F, self, "load_f", self.load_f,
                f"the generator sizes for {LOAD_MIN_F * 1e12:g}..{LOAD_MAX_F * 1e12:g} pF")
        require(0 < self.data_rate_hz <= DATA_RATE_MAX_HZ, self, "data_rate_hz",
                self.data_rate_hz, f"must be in (0, {DATA_RATE_MAX_HZ / 1e6:.0f} Mb/s]: a "
                "0.4 V/ns edge must settle to 90% of 3.6 V in one bit")
        require(0 <= self.vdd_tol <= 0.2, self, "vdd_tol", self.vdd_tol, "must be in 0..0.2")
        require(self.vdd_int_v * (1 + self.vdd_tol) <= CORE_RATING_V + 1e-9
                and self.vdd_int_v * (1 - self.vdd_tol) >= 1.62 - 1e-9, self, "vdd_int_v",
                self.vdd_int_v, f"with +-{self.vdd_tol:.0%} must stay in 1.62..1.98 V "
                "(1.8 V devices)")
        require(all(c in PROCESS_CORNERS for c in self.corners), self, "corners", self.corners,
                f"each must be one of {PROCESS_CORNERS}")
        require(self.mc_runs_short >= 10 and self.mc_runs_full >= 200, self, "mc_runs_short",
                (self.mc_runs_short, self.mc_runs_full), "need >= 10 short and >= 200 full runs")


# name -> the fields that differ from the default, and why (one entry of data each).
CONFIGS: dict[str, dict] = {
    "default": {"why": "the brief's specification: 20 pF, both VDDIO modes, 100 Mb/s"},
    "mcu-gpio": {"vddio_v": (3.6, 1.8), "load_f": 20e-12,
                 "why": "the brief's MCU GPIO: 3.6 / 1.8 V, 20 pF (the default's design)"},
    "light-load": {"load_f": 5e-12,
                   "why": "the brief's light load, 5 pF: the default stage would slew ~4x fast"},
    "sensor-bus": {"load_f": 10e-12, "data_rate_hz": 50e6,
                   "why": "a short board trace to one sensor or flash (SPI-like): 10 pF at "
                          "50 Mb/s; half the stage, half the switching current"},
}


def get_config(name: str) -> Config:
    if name not in CONFIGS:
        raise ParameterError(f"unknown configuration {name!r}: known are {sorted(CONFIGS)}")
    entry = CONFIGS[name]
    unknown = sorted(set(entry) - set(Config.__dataclass_fields__) - {"name"})
    if unknown:
        raise ParameterError(f"configuration {name!r}: unknown field {unknown[0]!r}")
    try:
        return Config(name, **{k: v for k, v in entry.items() if k != "name"})
    except ParameterError as exc:
        raise ParameterError(f"configuration {name!r}: {exc}", exc.owner) from None

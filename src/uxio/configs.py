"""Named configurations: the operating conditions every bench and view is drawn from."""
from __future__ import annotations

from dataclasses import dataclass, field

from uxio.kit.devices import ParameterError, check_fields, require

PROCESS_CORNERS = ("tt", "ff", "ss", "fs", "sf")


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

    def __post_init__(self) -> None:
        check_fields(self)
        require(1.62 <= self.vdd_int_v <= 1.98, self, "vdd_int_v", self.vdd_int_v,
                "core supply must be within 1.8 V +-10%")
        require(all(v in (1.8, 3.6) for v in self.vddio_v) and self.vddio_v, self, "vddio_v",
                self.vddio_v, "VDDIO modes are 1.8 and 3.6 V")
        require(0 < self.load_f <= 100e-12, self, "load_f", self.load_f, "must be in (0, 100 pF]")
        require(all(c in PROCESS_CORNERS for c in self.corners), self, "corners", self.corners,
                f"each must be one of {PROCESS_CORNERS}")
        require(0 <= self.vdd_tol <= 0.2, self, "vdd_tol", self.vdd_tol, "must be in 0..0.2")
        require(self.mc_runs_short >= 10 and self.mc_runs_full >= 200, self, "mc_runs_short",
                (self.mc_runs_short, self.mc_runs_full), "need >= 10 short and >= 200 full runs")


CONFIGS: dict[str, Config] = {
    "default": Config("default"),
    "mcu-gpio": Config("mcu-gpio", vddio_v=(3.6, 1.8), load_f=20e-12),
    "light-load": Config("light-load", load_f=5e-12),
}


def get_config(name: str) -> Config:
    if name not in CONFIGS:
        raise ParameterError(f"unknown configuration {name!r}: known are {sorted(CONFIGS)}")
    return CONFIGS[name]

"""PVT points and the short and full sweeps drawn from a configuration."""
from __future__ import annotations

import itertools
from dataclasses import dataclass

from uxio.configs import PROCESS_CORNERS, Config
from uxio.kit.devices import check_fields, require

FORMS = ("short", "full")


@dataclass(frozen=True)
class Pvt:
    corner: str
    vdd_scale: float = 1.0
    temp_c: float = 27.0

    def __post_init__(self) -> None:
        check_fields(self)
        require(self.corner in PROCESS_CORNERS, self, "corner", self.corner,
                f"must be one of {PROCESS_CORNERS}")
        require(0.8 <= self.vdd_scale <= 1.2, self, "vdd_scale", self.vdd_scale, "must be in 0.8..1.2")
        require(-55 <= self.temp_c <= 150, self, "temp_c", self.temp_c, "must be in -55..150 C")

    @property
    def label(self) -> str:
        return f"{self.corner}/{self.vdd_scale:.2f}VDD/{self.temp_c:g}C"

    def as_dict(self) -> dict[str, object]:
        return {"corner": self.corner, "vdd_scale": self.vdd_scale, "temp_c": self.temp_c}


def pvt_points(cfg: Config, form: str) -> list[Pvt]:
    """Short: typical plus the slow and fast extremes (pfet drive falls in the cold, so the
    slow corner is tried at both temperature ends). Full: every corner x VDD +-tol x temp."""
    require(form in FORMS, cfg, "form", form, f"must be one of {FORMS}")
    lo, hi = 1 - cfg.vdd_tol, 1 + cfg.vdd_tol
    t_lo, t_hi = min(cfg.temps_c), max(cfg.temps_c)
    if form == "short":
        return [Pvt("tt", 1.0, 27.0), Pvt("ss", lo, t_hi), Pvt("ss", lo, t_lo), Pvt("ff", hi, t_lo)]
    return [Pvt(c, s, t) for c, s, t in itertools.product(cfg.corners, (lo, 1.0, hi), cfg.temps_c)]


def mc_runs(cfg: Config, form: str) -> int:
    return cfg.mc_runs_short if form == "short" else cfg.mc_runs_full

"""The specification table as data: every row of the brief, its figure verbatim, the limit in force.

A limit may be revised once, at milestone 1 and from hand analysis, with its written reason; the
revision is kept as data so a test can see that no row was revised twice and that the frozen table
does not move.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import Optional

from uxio.kit.devices import require


@dataclass(frozen=True)
class Revision:
    milestone: int
    min: Optional[float]
    max: Optional[float]
    reason: str

    def __post_init__(self) -> None:
        require(self.milestone == 1, self, "milestone", self.milestone,
                "the brief allows revisions at milestone 1 only")
        require(len(self.reason.strip()) >= 40, self, "reason", self.reason,
                "a revision needs a written engineering reason")


@dataclass(frozen=True)
class SpecRow:
    id: str
    parameter: str
    unit: str
    brief: str  # the brief's own words for this row, verbatim
    min: Optional[float]
    max: Optional[float]
    conditions: str
    revisions: tuple[Revision, ...] = field(default=())

    def __post_init__(self) -> None:
        require(len(self.revisions) <= 1, self, "revisions", len(self.revisions),
                "a limit may be revised once")
        require(self.min is not None or self.max is not None, self, "min/max", None,
                "a row needs a limit")

    @property
    def limit_min(self) -> Optional[float]:
        return self.revisions[-1].min if self.revisions else self.min

    @property
    def limit_max(self) -> Optional[float]:
        return self.revisions[-1].max if self.revisions else self.max

    @property
    def reason(self) -> str:
        return self.revisions[-1].reason if self.revisions else ""

    def limit_text(self) -> str:
        lo, hi = self.limit_min, self.limit_max
        if lo is not None and hi is not None:
            return f"{lo:g} .. {hi:g} {self.unit}"
        return f">= {lo:g} {self.unit}" if lo is not None else f"<= {hi:g} {self.unit}"

    def passes(self, value: float) -> bool:
        lo, hi = self.limit_min, self.limit_max
        return (lo is None or value >= lo) and (hi is None or value <= hi)


# The brief's table, row by row. `brief` is copied from ../shared/reference/brief.md lines 15-25.
ROWS: tuple[SpecRow, ...] = (
    SpecRow("data_rate", "Data rate", "MHz", "Data rate: 100 MHz in both modes.",
            100.0, None, "VDDIO 1.8 and 3.6 V, 20 pF"),
    SpecRow("slew_rate", "Slew rate (20-80%) with compensation", "V/ns",
            "Slew rate (20-80%) with compensation: 0.4-2.0 V/ns at every corner.",
            0.4, 2.0, "20 pF, every corner, both VDDIO modes"),
    SpecRow("duty_cycle", "Duty cycle", "%", "Duty cycle: 45-55%.", 45.0, 55.0,
            "100 MHz, 20 pF"),
    SpecRow("overstress", "Max terminal-pair voltage", "V",
            "Overstress: no device terminal pair exceeds 1.98 V in any transient at VDDIO 3.6 V.",
            None, 1.98, "VDDIO 3.6 V, every transient"),
    SpecRow("leakage", "Pad leakage in receive", "uA",
            "Pad leakage in receive at 3.6 V: 1 uA or less at 125 C.", None, 1.0,
            "receive, pad at 3.6 V, 125 C"),
    SpecRow("vd_spike", "VD spike", "mV", "VD spike: 100 mV or less.", None, 100.0,
            "VDDIO 3.6 V, output toggling"),
    SpecRow("nonoverlap_gap", "Non-overlap gap", "ps", "Non-overlap gap: 50 ps or more.",
            50.0, None, "timing shifter, every corner"),
    SpecRow("detector_code", "Detector code correct", "points",
            "Detector code: correct for tt/ff/ss/fs/sf x VDD +-10% x -40/27/125 C.",
            45.0, None, "5 corners x 3 VDD x 3 temps = 45 points"),
    SpecRow("dyncomp_offset_sigma", "Dynamic comparator offset sigma", "mV",
            "Dynamic comparator: offset sigma 4 mV or less; decision within 1 ns at 10 mV overdrive.",
            None, 4.0, "Monte Carlo, *_mm corners"),
    SpecRow("dyncomp_delay", "Dynamic comparator decision delay", "ns",
            "Dynamic comparator: offset sigma 4 mV or less; decision within 1 ns at 10 mV overdrive.",
            None, 1.0, "10 mV overdrive, clock edge to output 50%"),
    SpecRow("ctcomp_hysteresis", "Continuous-time comparator hysteresis", "mV",
            "Continuous-time comparator: hysteresis 10-30 mV at 5 uA or less.",
            10.0, 30.0, "every corner"),
    SpecRow("ctcomp_current", "Continuous-time comparator supply current", "uA",
            "Continuous-time comparator: hysteresis 10-30 mV at 5 uA or less.",
            None, 5.0, "including its bias, worst corner"),
    SpecRow("area", "Area without the pad", "mm2", "Area: 0.06 mm2 or less without the pad.",
            None, 0.06, "sum of block layouts"),
)

ROW_IDS = tuple(r.id for r in ROWS)
FROZEN = True  # milestone 1 spec freeze: every row confirmed by uxio.hand.spec_rows


def row(row_id: str) -> SpecRow:
    for r in ROWS:
        if r.id == row_id:
            return r
    raise KeyError(f"unknown spec row {row_id!r}: known are {list(ROW_IDS)}")

"""Measured results of one block: the results.json every characterization writes.

Per spec row: id, measured value, unit, the worst condition, the netlist it came from
(schematic or extracted), pass. Other figures a designer wants (no brief limit) go in `figures`.
The file is written whole or not at all.
"""
from __future__ import annotations

import json
import os
import tempfile
from dataclasses import asdict, dataclass, field
from pathlib import Path
from typing import Optional

from uxio.kit.devices import require
from uxio.spec.table import ROW_IDS, row

NETLISTS = ("schematic", "extracted")


@dataclass(frozen=True)
class RowResult:
    id: str
    value: float
    unit: str
    worst: dict
    netlist: str = "schematic"
    typ: Optional[float] = None
    pass_: bool = field(init=False)

    def __post_init__(self) -> None:
        require(self.id in ROW_IDS, self, "id", self.id, f"must be a spec row id {list(ROW_IDS)}")
        require(self.netlist in NETLISTS, self, "netlist", self.netlist, f"one of {NETLISTS}")
        r = row(self.id)
        require(self.unit == r.unit, self, "unit", self.unit, f"row {self.id} is in {r.unit}")
        object.__setattr__(self, "pass_", r.passes(self.value))

    def as_json(self) -> dict:
        d = asdict(self)
        d["pass"] = d.pop("pass_")
        return d


@dataclass(frozen=True)
class Figure:
    """A measured figure with no brief limit (delay of a pre-driver, trip temperature...)."""

    name: str
    value: float
    unit: str
    worst: dict
    netlist: str = "schematic"
    note: str = ""


@dataclass(frozen=True)
class Fault:
    """A planted fault measured with the check meant to catch it: the row's figure on the
    faulted design. Caught when that figure fails the row."""

    name: str
    row: str
    value: float
    unit: str
    where: str

    def __post_init__(self) -> None:
        require(self.row in ROW_IDS, self, "row", self.row, f"must be a spec row id {list(ROW_IDS)}")
        require(self.unit == row(self.row).unit, self, "unit", self.unit,
                f"row {self.row} is in {row(self.row).unit}")

    @property
    def caught(self) -> bool:
        return not row(self.row).passes(self.value)

    def as_json(self) -> dict:
        return {**asdict(self), "caught": self.caught}


@dataclass
class Results:
    block: str
    config: str
    form: str
    rows: list[RowResult] = field(default_factory=list)
    figures: list[Figure] = field(default_factory=list)
    points: list[dict] = field(default_factory=list)
    hand: dict = field(default_factory=dict)
    faults: list[Fault] = field(default_factory=list)

    @classmethod
    def from_json(cls, d: dict, netlist: str = "schematic") -> "Results":
        """The results of one netlist back from results.json (each row re-judged). The area
        row is the layout's own figure, whichever netlist is asked for."""
        return cls(d["block"], d["config"], d["form"],
                   [RowResult(r["id"], r["value"], r["unit"], r["worst"], r["netlist"], r.get("typ"))
                    for r in d["rows"] if r["netlist"] == netlist or r["id"] == "area"],
                   [Figure(**f) for f in d["figures"] if f["netlist"] == netlist],
                   d["points"] if netlist == "schematic" else d.get("extracted_points", []),
                   d.get("hand", {}),
                   [Fault(**{k: v for k, v in f.items() if k != "caught"})
                    for f in d.get("faults", [])] if netlist == "schematic" else [])

    def as_json(self) -> dict:
        return {"block": self.block, "config": self.config, "form": self.form,
                "rows": [r.as_json() for r in self.rows],
                "figures": [asdict(f) for f in self.figures],
                "hand": self.hand, "points": self.points,
                "faults": [f.as_json() for f in self.faults]}


def results_dir(build: Path, config: str, block: str) -> Path:
    return build / config / block


def write_json_atomic(path: Path, data: dict) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=".tmp_", suffix=".json")
    try:
        with os.fdopen(fd, "w") as f:
            json.dump(data, f, indent=1, default=float)
        os.replace(tmp, path)
    except BaseException:
        os.unlink(tmp)
        raise


def load_all(build: Path, config: str) -> list[dict]:
    base = build / config
    return [json.loads(p.read_text()) for p in sorted(base.glob("*/results.json"))]

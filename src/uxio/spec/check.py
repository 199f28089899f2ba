"""The checker: holds every measured row against the table. NOT MEASURED is never a pass."""
from __future__ import annotations

from dataclasses import dataclass

from uxio.spec.table import ROWS, row


@dataclass(frozen=True)
class Verdict:
    id: str
    status: str  # PASS, FAIL or NOT MEASURED
    detail: str


def check(results: list[dict]) -> list[Verdict]:
    """One verdict per (row, netlist) measured, plus NOT MEASURED for rows nobody measured.
    A row measured by several blocks or on several netlists passes only if every one passes."""
    verdicts: list[Verdict] = []
    seen: set[str] = set()
    areas: list[tuple[str, float]] = []
    for res in results:
        for r in res["rows"]:
            if r["id"] == "area":  # a budget for the whole design: judged on the sum below
                areas.append((res["block"], r["value"]))
                continue
            spec = row(r["id"])
            ok = spec.passes(r["value"])  # re-judged here: a stored pass flag is not trusted
            seen.add(r["id"])
            where = ", ".join(f"{k}={v}" for k, v in r.get("worst", {}).items())
            verdicts.append(Verdict(
                r["id"], "PASS" if ok else "FAIL",
                f"{res['block']} [{r['netlist']}]: {r['value']:.4g} {spec.unit} vs "
                f"{spec.limit_text()} (worst at {where or 'n/a'})"))
    if areas:
        spec, total = row("area"), sum(a for _, a in areas)
        seen.add("area")
        parts = " + ".join(f"{b} {a:.4g}" for b, a in areas)
        verdicts.append(Verdict("area", "PASS" if spec.passes(total) else "FAIL",
                                f"sum of laid-out blocks {total:.4g} {spec.unit} ({parts}) vs "
                                f"{spec.limit_text()}"))
    for spec in ROWS:
        if spec.id not in seen:
            verdicts.append(Verdict(spec.id, "NOT MEASURED", f"limit {spec.limit_text()}"))
    return verdicts


def failed(verdicts: list[Verdict], strict: bool = False) -> bool:
    bad = {"FAIL", "NOT MEASURED"} if strict else {"FAIL"}
    return any(v.status in bad for v in verdicts)

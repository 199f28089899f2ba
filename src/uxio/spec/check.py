"""The checker: holds every measured row against the table. NOT MEASURED is never a pass.

Margin, the same rule for every row (the design target is MARGIN_TARGET at the worst point):
- a one-sided limit: the distance from the worst value to the limit, over the limit
  (delay 0.8 ns against <= 1 ns: 20%);
- a window (min and max): the distance to the nearer edge over half the window
  (duty cycle 51% in 45..55%: 80%);
- a count of correct points (unit `points`) has no margin: all points are right or the row fails.

`open_figures` gathers everything not done into ONE list: rows that FAIL, rows NOT MEASURED,
rows below the margin target, blocks with no results, laid-out blocks with no extracted rows or
an unclean sign-off; for a release also results of the short form or of an older netlist.
"""
from __future__ import annotations

from dataclasses import dataclass
from typing import Iterable, Optional

from uxio.spec.table import ROWS, SpecRow, row

MARGIN_TARGET = 0.20
WHOLE = "buffer"  # the block whose layout is the design's area row


def margin(spec: SpecRow, value: float) -> Optional[float]:
    """Margin of a value against a row's limit (negative when it fails); None for a count."""
    lo, hi = spec.limit_min, spec.limit_max
    if spec.unit == "points":
        return None
    if lo is not None and hi is not None:
        return min(value - lo, hi - value) / ((hi - lo) / 2)
    if hi is not None:
        return (hi - value) / abs(hi)
    return (value - lo) / abs(lo)  # type: ignore[operator]


def margin_text(m: Optional[float]) -> str:
    return "n/a (count)" if m is None else f"{m * 100:.0f}%"


@dataclass(frozen=True)
class Verdict:
    id: str
    status: str  # PASS, FAIL or NOT MEASURED
    detail: str
    margin: Optional[float] = None  # at the worst point; None when not measured or a count

    @property
    def below_margin(self) -> bool:
        return self.status == "PASS" and self.margin is not None and self.margin < MARGIN_TARGET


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
            m = margin(spec, r["value"])
            verdicts.append(Verdict(
                r["id"], "PASS" if ok else "FAIL",
                f"{res['block']} [{r['netlist']}]: {r['value']:.4g} {spec.unit} vs "
                f"{spec.limit_text()}, margin {margin_text(m)} (worst at {where or 'n/a'})", m))
    # The whole buffer's layout holds every block of the design (its comparators inside the
    # PVT detector): when it exists it is the figure; before, the laid-out blocks add up.
    whole = [(b, a) for b, a in areas if b == WHOLE]
    areas = whole or areas
    if areas:
        spec, total = row("area"), sum(a for _, a in areas)
        seen.add("area")
        parts = " + ".join(f"{b} {a:.4g}" for b, a in areas)
        m = margin(spec, total)
        verdicts.append(Verdict("area", "PASS" if spec.passes(total) else "FAIL",
                                f"{'whole layout' if whole else 'sum of laid-out blocks'} {total:.4g} {spec.unit} ({parts}) vs "
                                f"{spec.limit_text()}, margin {margin_text(m)}", m))
    for spec in ROWS:
        if spec.id not in seen:
            verdicts.append(Verdict(spec.id, "NOT MEASURED", f"limit {spec.limit_text()}"))
    return verdicts


def failed(verdicts: list[Verdict], strict: bool = False) -> bool:
    bad = {"FAIL", "NOT MEASURED"} if strict else {"FAIL"}
    return any(v.status in bad for v in verdicts)


def open_figures(results: list[dict], blocks: Iterable[str], laid_out: Iterable[str],
                 release: bool = False, stale: Iterable[str] = ()) -> list[str]:
    """Everything that keeps the design from done, one line each (empty: nothing open).
    blocks: every characterized block; laid_out: those with a layout (their rows must also be
    measured on the extracted netlist). For a release (release=True) every block's results
    must be of the full form, and none stale (measured on a netlist other than today's)."""
    out: list[str] = []
    by_block = {r["block"]: r for r in results}
    for b in blocks:
        res = by_block.get(b)
        if res is None:
            out.append(f"NOT RUN       {b}: no results (uxio char {b})")
            continue
        if release and res["form"] != "full":
            out.append(f"SHORT FORM    {b}: a release needs the full form (make datasheet-full)")
        if b in stale:
            out.append(f"STALE         {b}: results of another netlist than today's "
                       f"(uxio char {b})")
        if b in laid_out:
            so = res.get("signoff")
            ids = {r["id"] for r in res["rows"] if r["id"] != "area"}
            ext = {r["id"] for r in res["rows"] if r["netlist"] == "extracted"}
            if so is None:
                out.append(f"NOT EXTRACTED {b}: laid out, no sign-off results "
                           f"(uxio signoff {b})")
            else:
                if ids - ext:
                    out.append(f"NOT EXTRACTED {b}: {', '.join(sorted(ids - ext))} measured on "
                               "the schematic only")
                out += [f"SIGN-OFF      {b}: {p}" for p in so.get("problems", [])]
        for f in res.get("faults", []):
            if row(f["row"]).passes(f["value"]):  # re-judged: the stored flag is not trusted
                out.append(f"FAULT MISSED  {b}: {f['name']} leaves {f['row']} at {f['value']:g} "
                           f"{f['unit']} ({row(f['row']).limit_text()}, at {f['where']}): the "
                           "check does not catch it")
    for v in check(results):
        if v.status != "PASS":
            out.append(f"{v.status:13} {v.id}: {v.detail}")
        elif v.below_margin:
            out.append(f"{'LOW MARGIN':13} {v.id}: {v.detail}; target {MARGIN_TARGET:.0%}")
    return out

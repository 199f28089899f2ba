"""Write tests/cases/frozen_limits.json from the spec table at freeze time.

Run once, when milestone 1 freezes the table (`python -m uxio.hand.freeze`). A test then fails if
a frozen limit, a brief figure or a revision moves; refreezing is a deliberate act, not a fix.
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

from uxio.paths import REPO
from uxio.spec import table

FROZEN_FILE = REPO / "tests" / "cases" / "frozen_limits.json"


def snapshot() -> dict:
    return {"frozen": table.FROZEN,
            "rows": {r.id: {"unit": r.unit, "brief": r.brief, "brief_min": r.min,
                            "brief_max": r.max, "limit_min": r.limit_min,
                            "limit_max": r.limit_max,
                            "revisions": [{"milestone": v.milestone, "min": v.min, "max": v.max,
                                           "reason": v.reason} for v in r.revisions]}
                     for r in table.ROWS}}


def main() -> int:
    if not table.FROZEN:
        print("the table is not frozen (uxio.spec.table.FROZEN is False)", file=sys.stderr)
        return 1
    FROZEN_FILE.write_text(json.dumps(snapshot(), indent=1) + "\n")
    print(f"wrote {FROZEN_FILE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

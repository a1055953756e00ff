"""Session hooks: the damage x cell x caught-by table of issue 7; KR_CHAR_JOBS=N limits the
ngspice processes the tests run at once (default: the number of CPUs), e.g. on a shared
machine."""
from __future__ import annotations

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))

from damage_table import TABLE  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

if os.environ.get("KR_CHAR_JOBS"):
    from keeperroute.char import spice
    spice.set_jobs(int(os.environ["KR_CHAR_JOBS"]))


def pytest_sessionfinish(session, exitstatus):
    if not TABLE:
        return
    out = ROOT / "build" / "damage" / "table.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    # merged with the rows of earlier sessions (make test runs several; tools/stages.sh
    # starts from an empty table): a (damage, cell) row of this session replaces an old one
    rows_by = {}
    if out.exists():
        for ln in out.read_text().splitlines()[2:]:
            t = [x.strip() for x in ln.strip("|").split("|")]
            if len(t) == 3:
                rows_by[(t[0], t[1])] = t[2]
    for d, c, by in TABLE:
        rows_by[(d, c)] = by
    rows = ["| damage | cell | caught by |", "|---|---|---|"]
    rows += [f"| {d} | {c} | {by} |" for (d, c), by in sorted(rows_by.items())]
    out.write_text("\n".join(rows) + "\n")

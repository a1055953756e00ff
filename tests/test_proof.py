"""Proof against the kit (issue 5).

* the proof (keeperroute/char/proof.py: our cells and the kit's nearest cells, both
  Magic-RC-extracted, same benches) runs at the CI corners, every compared cell is measured
  (no failure on either side), and lib/report.md equals the report regenerated from it;
Results are cached in build/char/proof/cache like the characterisation.
"""
from __future__ import annotations

import subprocess
import sys

import pytest

from keeperroute.char import proof
from keeperroute.char.cellinfo import ROOT, library_cells
from keeperroute.char.corners import CI_CORNERS

CELLS = library_cells()


@pytest.fixture(scope="module")
def proof_data():
    return proof.run(CELLS, list(CI_CORNERS))


@pytest.mark.parametrize("k", CI_CORNERS)
def test_proof_measures_every_pair(proof_data, k):
    pairs = proof.compared_cells(CELLS)
    assert pairs, "no library cell has a kit counterpart"
    bad = [f"{c}: {r['error']}" for c, r in proof_data[k].items() if "error" in r]
    assert not bad, f"proof at {k}:\n" + "\n".join(bad)


def test_report_equals_regenerated(proof_data):
    p = subprocess.run([sys.executable, "-m", "keeperroute.report"], cwd=ROOT,
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    committed = (ROOT / "lib" / "report.md").read_text()
    assert committed == p.stdout, "lib/report.md differs from the regenerated report " \
                                  "(run make library)"

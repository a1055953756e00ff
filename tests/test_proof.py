"""Proof against the kit, keeper noise margins and the Z-pulse check (issue 5).

* the proof (keeperroute/char/proof.py: our cells and the kit's nearest cells, both
  Magic-RC-extracted, same benches) runs at the CI corners, every compared cell is measured
  (no failure on either side), and lib/report.md equals the report regenerated from it;
* every keeper-held / dynamic node of every library cell has a positive static noise
  margin at the CI corners (keeperroute/char/margins.py);
* the node-Z pulse of every ip-DCO-PCS cell captures a 1 and a 0 at -40, 27 and 125 C on
  the extracted netlist (keeperroute/char/zpulse.py).
Results are cached in build/char (proof/cache, margins/cache) like the characterisation.
"""
from __future__ import annotations

import subprocess
import sys

import pytest

from keeperroute.char import margins as mg
from keeperroute.char import proof, zpulse
from keeperroute.char.cellinfo import ROOT, library_cells
from keeperroute.char.corners import CI_CORNERS
from keeperroute.char.extract import extract

CELLS = library_cells()
HELD = [c for c in CELLS if mg.held_nodes(c)]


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


@pytest.mark.parametrize("k", CI_CORNERS)
@pytest.mark.parametrize("cell", HELD)
def test_keeper_noise_margin_positive(cell, k):
    r = mg.margins(cell, k, extract(cell))
    assert set(r) == set(mg.held_nodes(cell))
    bad = {n: x for n, x in r.items() if not x["margin"] > 0}
    assert not bad, f"{cell} at {k}: margin not positive: {bad}"


@pytest.mark.parametrize("k", zpulse.ZPULSE_CORNERS)
@pytest.mark.parametrize("cell", zpulse.zpulse_cells(CELLS))
def test_z_pulse_captures_1_and_0(cell, k):
    r = zpulse.zpulse(cell, k, extract(cell))
    assert r["ok"], f"{cell} at {k}: {r}"


def test_net_map_finds_the_annotated_nodes():
    """The annotated nodes of every flip-flop are found in the RC netlist, each on its
    own extracted net."""
    for c in HELD:
        m = mg.net_map(c, extract(c))
        got = [m.get(n) for n in mg.held_nodes(c)]
        assert None not in got and len(set(got)) == len(got), (c, got)

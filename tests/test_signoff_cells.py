"""Sign-off checkers against damaged copies of kr_hd cells: each damage must be caught.

The clean cells are checked by `make signoff` (keeperroute check per cell); here each checker
is fed a broken copy of our own layout (written under build/, never in cells/ or lib/) and
must fail.
"""
from __future__ import annotations

from pathlib import Path

import pytest

from keeperroute.cli import all_cells
from keeperroute.signoff import compose, damage
from keeperroute.signoff.drc import klayout_drc, magic_drc
from keeperroute.signoff.lvs import lvs
from keeperroute.synth import CELLS, ROOT, build

OUT = ROOT / "build" / "damage"


@pytest.fixture(scope="module")
def built():
    """The library's GDS as `make` built them (make test builds them first); a cell whose
    GDS is missing or older than its sources is laid out again."""
    out = {}
    for c in all_cells():
        gds = ROOT / "build" / "gds" / f"{c}.gds"
        srcs = [CELLS / f"{c}.spice", CELLS / f"{c}.toml", *(ROOT / "keeperroute").glob("*.py"),
                *(ROOT / "keeperroute" / "writers").glob("*.py")]
        if not gds.exists() or gds.stat().st_mtime < max(p.stat().st_mtime for p in srcs):
            gds = build(c)["gds"]
        out[c] = gds
    return out


def _internal_met1(gds, cell) -> bool:
    import gdstk
    c = next(c for c in gdstk.read_gds(str(gds)).cells if c.name == cell)
    m1 = [p for p in c.polygons if (p.layer, p.datatype) == (68, 20)]
    return len(m1) > 2


@pytest.mark.parametrize("cell", all_cells())
@pytest.mark.parametrize("layer", [(67, 20), (68, 20)], ids=["li1", "met1"])
def test_spacing_cut_caught_by_both_drc(built, cell, layer):
    work = OUT / cell / f"cut{layer[0]}"
    work.mkdir(parents=True, exist_ok=True)
    if layer == (68, 20) and not _internal_met1(built[cell], cell):
        return   # only the two rails on met1: no met1 spacing inside this cell to cut
    cut = damage.cut_spacing(built[cell], cell, work / f"{cell}.gds", layer=layer)
    assert cut.gap_after < cut.gap_before
    top = compose.tap_sandwich(work / f"{cell}.gds", cell, work / "taps.gds")
    m = magic_drc(work / "taps.gds", top, work / "magic")
    k = klayout_drc(work / "taps.gds", top, work / "klayout")
    assert m.count > 0, f"Magic missed a {layer} spacing cut in {cell}"
    assert k.count > 0, f"KLayout missed a {layer} spacing cut in {cell}"


def _only_poly_contacts(gds, cell):
    """Poly licons that are the only contact of their poly piece (the damage removes the
    only contact of a node: a gate group whose poly holds two contacts stays connected)."""
    import gdstk
    pcs = damage.contacts_over(gds, cell, (66, 44), (66, 20))
    c = next(c for c in gdstk.read_gds(str(gds)).cells if c.name == cell)
    poly = gdstk.boolean([p for p in c.polygons if (p.layer, p.datatype) == (66, 20)], [], "or")
    count = [sum(1 for x, y in pcs if p.contain((x, y))) for p in poly]
    return [(x, y) for x, y in pcs
            if any(p.contain((x, y)) and n == 1 for p, n in zip(poly, count))]


@pytest.mark.parametrize("cell", all_cells())
def test_removed_gate_contact_caught_by_lvs(built, cell):
    work = OUT / cell / "nocontact"
    work.mkdir(parents=True, exist_ok=True)
    pcs = _only_poly_contacts(built[cell], cell)
    assert pcs, "a cell with no gate that has a single poly contact?"
    damage.remove_contacts(built[cell], cell, work / f"{cell}.gds", at=pcs[0])
    res = lvs(work / f"{cell}.gds", cell, CELLS / f"{cell}.spice", cell, work)
    assert not res.ok, f"LVS missed a removed poly contact in {cell}"


def test_swapped_gates_caught_by_lvs(built):
    cell = "kr_hd__buf_2"
    work = OUT / cell / "swap"
    work.mkdir(parents=True, exist_ok=True)
    damage.swap_gates(CELLS / f"{cell}.spice", "XMN1", "XMN2", work / "swapped.spice")
    res = lvs(built[cell], cell, work / "swapped.spice", cell, work)
    assert not res.ok, "LVS missed swapped gates"

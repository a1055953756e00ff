"""The VDDL n-well island of the two-supply cells (keeperroute/island.py): the well rules of
README "Two supplies in one 2.72 um row", checked on a synthesised level shifter."""
from __future__ import annotations

import math

import gdstk
import pytest

from keeperroute.annotate import Annotation, Domain
from keeperroute.errors import StageError
from keeperroute.geom import gap
from keeperroute.island import split_devices
from keeperroute.netlist import Device, Subckt
from keeperroute.tech import ROW, SKY130
from keeperroute.writers.lef import lef_text

CELL = "kr_hd__lsxc_1"
S = SKY130.nwell_space.value


@pytest.fixture(scope="module")
def cell():
    from keeperroute.synth import synthesise
    return synthesise(CELL)


def _wells(cell):
    isl = [r for r in cell.rects if r.layer == "nwell" and r.net == "VDDL"]
    vpwr = [r for r in cell.rects if r.layer == "nwell" and r.net != "VDDL"]
    return isl, vpwr


def test_island_in_the_lower_half_clear_of_every_vpwr_well(cell):
    isl, vpwr = _wells(cell)
    assert len(isl) == 1
    w = isl[0]
    # the mirrored row above brings its well down to 2 * height - nwell_y1
    top_max = 2 * ROW.height - ROW.nwell_y1 - S
    assert w.y1 <= top_max <= 1260
    # the row below (mirrored) has its well up to -nwell_y0
    assert w.y0 >= -ROW.nwell_y0 + S
    # abutting cells put their well nwell_x_ext into this cell
    edge = ROW.nwell_x_ext + S
    assert w.x0 >= edge and w.x1 <= cell.width - edge
    assert vpwr, "the VPWR well must stay"
    for r in vpwr:
        assert gap(r, w) >= S, f"VPWR well {r} within nwell.2a of the island"
    # the well of the mirrored row above, full width
    above = type(w)("nwell", -ROW.nwell_x_ext, 2 * ROW.height - ROW.nwell_y1,
                    cell.width + ROW.nwell_x_ext, 2 * ROW.height)
    assert gap(above, w) >= S


def test_vpwr_well_stays_one_piece_at_least_nwell1_wide(cell):
    _, vpwr = _wells(cell)
    polys = gdstk.boolean([gdstk.rectangle((r.x0, r.y0), (r.x1, r.y1)) for r in vpwr], [], "or")
    assert len(polys) == 1, "the kit's tap cells between cells must reach all of the VPWR well"
    wmin = SKY130.nwell_width.value
    strips = [r for r in vpwr if r.y1 > ROW.nwell_y1]
    parts = [r for r in vpwr if r not in strips]
    assert len(strips) == 1 and strips[0].h >= wmin
    st = strips[0]
    for p in parts:
        assert p.w >= wmin or p.x0 < 0 or p.x1 > cell.width, f"{p} narrower than nwell.1"
        # where a part's top meets the strip: the corner of the part's top edge and the
        # strip's bottom corner (inside the cut) are nwell.1 apart (no diagonal neck)
        if p.x1 <= st.x1 and p.x1 > st.x0:      # left part
            assert math.hypot(p.x1 - st.x0, p.y1 - st.y0) >= wmin
        if p.x0 >= st.x0 and p.x0 < st.x1:      # right part
            assert math.hypot(st.x1 - p.x0, p.y1 - st.y0) >= wmin
    # where it rises above the row's well (nothing merges with it at the top row of a block),
    # two copies abutting, or with a tap cell between, keep nwell.2a
    for r in vpwr:
        if r.y1 > ROW.nwell_y1:
            assert r.x0 >= S / 2 and r.x1 <= cell.width - S / 2


def test_island_holds_its_vddl_tap_and_pfets(cell):
    (w,), _ = _wells(cell)
    taps = [r for r in cell.rects if r.layer == "tap"]
    assert len(taps) == 1 and taps[0].net == "VDDL"
    t = taps[0]
    e = SKY130.nwell_encl_ntap.value
    assert w.x0 + e <= t.x0 and t.x1 <= w.x1 - e and w.y0 + e <= t.y0 and t.y1 <= w.y1 - e
    pd = [r for r in cell.rects if r.layer == "diff" and r.net == "p" and w.contains(r)]
    assert pd
    e = SKY130.nwell_encl_pdiff.value
    for r in pd:
        assert w.x0 + e <= r.x0 and r.x1 <= w.x1 - e and w.y0 + e <= r.y0 and r.y1 <= w.y1 - e
    # and no other diffusion comes near it (difftap.9 for ndiff)
    for r in cell.rects:
        if r.layer == "diff" and r.net == "n":
            assert gap(r, w) >= SKY130.nwell_space_ndiff.value


def test_vddl_pin_on_met2_never_on_the_rails(cell):
    assert [r.layer for r in cell.pins["VDDL"]] == ["met2"]
    rail = ROW.rail_m1_half
    for r in cell.rects:
        if r.net == "VDDL" and r.layer in ("li1", "met1", "met2"):
            assert r.y0 > rail and r.y1 < ROW.height - rail, f"VDDL shape {r} on a rail"
    lef = lef_text(cell)
    pin = lef.split("PIN VDDL", 1)[1].split("END VDDL", 1)[0]
    assert "LAYER met2" in pin and "LAYER met1" not in pin and "USE POWER" in pin


def _ann(domains):
    a = Annotation("kr_hd__t", "t.toml")
    for d in domains:
        a.domains[d.name] = d
    return a


def test_body_on_the_low_supply_only_for_pfets():
    doms = [Domain("VPWR", "power", "rail", "VPB"), Domain("VGND", "ground", "rail", "VNB"),
            Domain("VDDL", "power", "met2", "VDDL")]
    devs = [Device("XP", "sky130_fd_pr__pfet_01v8", "Y", "A", "VDDL", "VDDL", 1000, 150),
            Device("XN", "sky130_fd_pr__nfet_01v8", "Y", "A", "VGND", "VDDL", 650, 150)]
    sub = Subckt("kr_hd__t", ["A", "Y", "VDDL", "VGND", "VNB", "VPB", "VPWR"], devs, "t.spice", 1)
    with pytest.raises(StageError, match="nfet body on VDDL"):
        split_devices(sub, _ann(doms))
    sub.devices = devs[:1]
    rows, isl, net = split_devices(sub, _ann(doms))
    assert net == "VDDL" and [d.name for d in isl] == ["XP"] and rows == []

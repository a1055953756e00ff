"""Wire capacitance of the dynamic nodes (X, Z, ...) of a laid-out cell, from Magic's RC
extraction.

Internal nets carry no label in the cell's GDS (only pins do), so Magic would name them
a_<x>_<y>#.  A copy of the GDS (under build/char/<cell>/wirecap, never the built one) gets
a li1 label of each dynamic net on one of its diffusion contacts (positions from the build's
metadata, ``build/gds/<cell>.json``), is RC-extracted as for characterisation, and the
capacitors touching that net's nodes (the net and its extresist pieces ``X.t0``, ``X.n1``...)
are summed: ground and coupling capacitance of the wiring and of the diffusion-contact
area Magic assigns to the net (device gate capacitance is in the models, not here).
Cached by the GDS's sha256.
"""
from __future__ import annotations

import hashlib
import json
import re
from pathlib import Path

import gdstk

from keeperroute.signoff.lvs import extract_pex
from keeperroute.tech import LAYERS

from .cellinfo import ROOT

_UNIT = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9}


def _farads(tok: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)", tok)
    if not m:
        raise ValueError(f"capacitor value {tok!r}")
    return float(m.group(1)) * _UNIT.get(m.group(2).lower(), 1.0)


def net_capacitance(pex_text: str, net: str) -> float:
    """Sum (F) of the capacitors of an RC netlist with a terminal on ``net`` or its pieces."""
    pat = re.compile(re.escape(net) + r"(\.[A-Za-z0-9_]+)?")
    tot = 0.0
    for ln in pex_text.splitlines():
        t = ln.split()
        if len(t) == 4 and re.match(r"^C\d+$", t[0]) and \
                any(pat.fullmatch(x) for x in t[1:3]):
            tot += _farads(t[3])
    return tot


def dynamic_caps(cell: str, nets: list[str]) -> dict[str, float]:
    """{net: wire capacitance in F} of ``nets`` in build/gds/<cell>.gds."""
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    meta = json.loads((ROOT / "build" / "gds" / f"{cell}.json").read_text())
    work = ROOT / "build" / "char" / cell / "wirecap"
    work.mkdir(parents=True, exist_ok=True)
    key = hashlib.sha256(gds.read_bytes() + ",".join(nets).encode()).hexdigest()
    cache = work / "caps.json"
    if cache.exists():
        c = json.loads(cache.read_text())
        if c.get("key") == key:
            return c["caps"]
    lib = gdstk.read_gds(str(gds))
    top = next(c for c in lib.cells if c.name == cell)
    for net in nets:
        cons = [d for d in meta["diff_contacts"] if d["net"] == net]
        if not cons:
            raise ValueError(f"{cell}: dynamic net {net} has no diffusion contact in the build")
        d = cons[0]
        top.add(gdstk.Label(net, ((d["x0"] + d["x1"]) / 2000, (d["y0"] + d["y1"]) / 2000),
                            layer=LAYERS["li1.label"][0], texttype=LAYERS["li1.label"][1]))
    lib.write_gds(str(work / f"{cell}.gds"))
    text = extract_pex(work / f"{cell}.gds", cell, work).read_text()
    caps = {net: net_capacitance(text, net) for net in nets}
    for net, c in caps.items():
        if c <= 0:
            raise ValueError(f"{cell}: no capacitance found on {net} (label not on the net?)")
    cache.write_text(json.dumps({"key": key, "caps": caps}, indent=1))
    return caps

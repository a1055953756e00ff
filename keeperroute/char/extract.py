"""Magic RC extraction of a cell's GDS for characterisation.

Sequence (``../shared/TOOLFLOW.md``; the commands are those of
``keeperroute.signoff.lvs.extract_pex``): ``extract do local/capacitance/coupling/resistance/
adjust``, ``extract all``, ``ext2sim labels on``, ``ext2sim``, ``extresist tolerance 10``,
``extresist all``, ``ext2spice extresist on``, ``ext2spice cthresh 0``, ``ext2spice rthresh 0``,
``ext2spice subcircuit top on``.  Never ``ext2spice lvs`` (it drops the capacitors).

Magic tags capacitors to the substrate of nodes without a port as ``**FLOATING``; ngspice
refuses that token, so it is removed (the capacitor itself is kept).  Magic writes the
coupling capacitors in an order that changes from run to run (and names them in that
order), and names a capacitor's two nodes in either order (a clean run on another machine
had isoand_1's "C SLEEP_B A" as "C A SLEEP_B"): the two nodes of each capacitor are put in
order, then each run of capacitor lines is sorted by its nodes and value and renumbered.  Its
values also move in the last printed digit from run to run (one substrate capacitor of
the ip-DCO in about one run of 25: 0.16432f / 0.16433f), so every R and C value is
rounded to SIG_DIGITS = 3 significant digits (at most 0.5 % per element).  So the same
layout gives the same file (the cache key and ngspice's matrix order depend on it) in all
but a rare run whose noisy value straddles a rounding boundary.  The result is
``build/char/<cell>/<cell>.pex.spice``: unsuffixed W/L (the combined model library sets the
scale), port order as Magic writes it (instances connect by name through
``cellinfo.subckt_ports``).
"""
from __future__ import annotations

import re
from pathlib import Path

from keeperroute.signoff.lvs import extract_pex

from .cellinfo import ROOT

BUILD = ROOT / "build" / "char"


def gds_path(cell: str) -> Path:
    return ROOT / "build" / "gds" / f"{cell}.gds"


def pex_path(cell: str) -> Path:
    return BUILD / cell / f"{cell}.pex.spice"


SIG_DIGITS = 3
"""Significant digits kept of each R and C value (see the module doc)."""


def _round_value(tok: str) -> str:
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", tok)
    if not m:
        return tok
    v = float(f"{float(m.group(1)):.{SIG_DIGITS}g}")
    return f"{v:g}{m.group(2)}"


def clean_netlist(text: str) -> str:
    """Magic's RC netlist made readable by ngspice and canonical (see module doc)."""
    text = re.sub(r"[ \t]+\*\*FLOATING[ \t]*$", "", text, flags=re.M)
    lines = []
    for line in text.splitlines():
        t = line.split()
        if len(t) == 4 and re.match(r"^[RC]\d+$", t[0]):
            if t[0][0] == "C":     # which node Magic names first changes from run to run
                t[1:3] = sorted(t[1:3])
            line = " ".join(t[:3] + [_round_value(t[3])])
        lines.append(line)
    out: list[str] = []
    run: list[str] = []
    ncap = 0

    def flush():
        nonlocal ncap
        for line in sorted(run, key=lambda s: s.split()[1:]):
            out.append(f"C{ncap} " + " ".join(line.split()[1:]))
            ncap += 1
        run.clear()

    for line in lines:
        if re.match(r"^C\d+\s", line):
            run.append(line)
            continue
        flush()
        out.append(line)
    flush()
    return "\n".join(out) + "\n"


def extract(cell: str, gds: Path | None = None) -> Path:
    """RC-extract ``cell`` from ``build/gds/<cell>.gds`` (or ``gds``) into
    ``build/char/<cell>/<cell>.pex.spice`` and return that path."""
    gds = gds or gds_path(cell)
    if not gds.is_file():
        raise FileNotFoundError(f"{gds} missing (run: .venv/bin/keeperroute build {cell})")
    work = BUILD / cell / "extract"
    raw = extract_pex(gds, cell, work)
    out = pex_path(cell)
    text = clean_netlist(raw.read_text())
    if not out.is_file() or out.read_text() != text:
        out.write_text(text)
    return out

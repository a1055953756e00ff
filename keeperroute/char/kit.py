"""Table indices and reference loads read at run time from the kit's sky130_fd_sc_hd Liberty.

Nothing from the kit is copied into the repository: the NLDM index ranges of each kr_hd cell
are those of the kit cell of the same function and drive (``sky130_fd_sc_hd__<base>_<drive>``),
or, when the kit has no such cell, of ``dfxtp_<drive>`` for a flip-flop, ``dlxtp_<drive>`` for a
latch and ``buf_<drive>`` for a combinational cell.  Setup / hold and pulse-width indices come
from ``dfxtp_1`` (D, CLK), for a latch from ``dlxtp_1`` (D, GATE).
"""
from __future__ import annotations

import functools
import re
from dataclasses import dataclass

from keeperroute.signoff._env import pdk_dir

from .cellinfo import CellInfo

KIT_LIB_CORNER = "tt_025C_1v80"
KIT_PREFIX = "sky130_fd_sc_hd__"


def kit_liberty_path():
    return pdk_dir() / f"libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{KIT_LIB_CORNER}.lib"


@functools.lru_cache(maxsize=1)
def _kit_text() -> str:
    return kit_liberty_path().read_text()


def group_body(text: str, start: int) -> str:
    """Text inside the braces of the group whose header starts at ``start``."""
    i = text.index("{", start)
    depth = 0
    for j in range(i, len(text)):
        c = text[j]
        if c == "{":
            depth += 1
        elif c == "}":
            depth -= 1
            if depth == 0:
                return text[i + 1:j]
    raise ValueError("unbalanced braces")


def cell_body(text: str, cell: str) -> str | None:
    m = re.search(r'\bcell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)', text)
    return group_body(text, m.start()) if m else None


def _floats(s: str) -> list[float]:
    return [float(x) for x in s.replace('"', "").replace("\\", "").split(",") if x.strip()]


def _index(body: str, table: str) -> tuple[list[float], list[float] | None]:
    m = re.search(table + r'\s*\(\s*"?[A-Za-z0-9_]+"?\s*\)\s*\{', body)
    if not m:
        raise ValueError(f"kit cell has no {table} table")
    g = group_body(body, m.start())
    i1 = re.search(r'index_1\s*\(\s*"([^"]*)"', g)
    i2 = re.search(r'index_2\s*\(\s*"([^"]*)"', g)
    return _floats(i1.group(1)), (_floats(i2.group(1)) if i2 else None)


@dataclass(frozen=True)
class KitIndex:
    """The NLDM and constraint indices used for one kr_hd cell (Liberty units: ns, pF)."""

    ref_cell: str
    slews: tuple[float, ...]            # input / clock transition index (ns)
    loads: tuple[float, ...]            # output load index (pF)
    constraint_clk: tuple[float, ...]   # related_pin_transition of setup/hold (ns)
    constraint_data: tuple[float, ...]  # constrained_pin_transition of setup/hold (ns)
    mpw_slews: tuple[float, ...]        # related_pin_transition of min_pulse_width (ns)
    max_transition: float               # ns


def ref_cell(info: CellInfo) -> str:
    text = _kit_text()
    same = f"{KIT_PREFIX}{info.base}_{info.drive}"
    if cell_body(text, same) is not None and not info.sequential and not info.latch:
        return same
    fam = "dfxtp" if info.sequential else "dlxtp" if info.latch else "buf"
    for d in (info.drive, 1):
        c = f"{KIT_PREFIX}{fam}_{d}"
        if cell_body(text, c) is not None:
            return c
    raise ValueError(f"no kit reference cell for {info.name}")


def kit_index(info: CellInfo) -> KitIndex:
    """Indices for ``info`` from its kit reference cell (see module doc)."""
    ref = ref_cell(info)
    text = _kit_text()
    body = cell_body(text, ref)
    assert body is not None
    slews, loads = _index(body, "cell_rise")
    assert loads is not None
    seq, clkpin = ("dlxtp_1", "GATE") if info.latch else ("dfxtp_1", "CLK")
    dff = cell_body(text, f"{KIT_PREFIX}{seq}")
    assert dff is not None
    # setup/hold: the vio_ tables of D; min_pulse_width: the constraint tables of CLK (GATE)
    m = re.search(r'pin\s*\(\s*"D"\s*\)', dff)
    dpin = group_body(dff, m.start())
    cc, cd = _index(dpin, "rise_constraint")
    m = re.search(r'pin\s*\(\s*"' + clkpin + r'"\s*\)', dff)
    cpin = group_body(dff, m.start())
    mp, _ = _index(cpin, "rise_constraint")
    mt = re.search(r"default_max_transition\s*:\s*([0-9.]+)", text)
    return KitIndex(ref, tuple(slews), tuple(loads), tuple(cc), tuple(cd or cc), tuple(mp),
                    float(mt.group(1)) if mt else max(slews))


def kit_input_cap(cell: str = "inv_1", pin: str = "A") -> float:
    """Input capacitance (pF) of a kit cell's pin in the kit's tt Liberty."""
    body = cell_body(_kit_text(), KIT_PREFIX + cell)
    assert body is not None
    m = re.search(r'pin\s*\(\s*"' + pin + r'"\s*\)', body)
    p = group_body(body, m.start())
    return float(re.search(r"\bcapacitance\s*:\s*([0-9.eE+-]+)", p).group(1))


def standard_load(info: CellInfo) -> float:
    """The project's reference load (pF): the inputs of 4 x drive kit inv_1."""
    return 4 * info.drive * kit_input_cap()

"""Pre-layout ngspice bench for the kr_hd pulsed flip-flops.

For a cell and a corner this writes an ngspice deck into
``build/prelayout/<cell>/<corner>/`` (the cell's SPICE and the kit's model library are
*included* from where they are, never copied), runs ngspice there and checks the result.

Bench conditions (stated once, used everywhere)
  * supplies: VPWR = VPB = corner VDD, VGND = VNB = 0 V; models
    ``.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice <tt|ss|ff>`` (the library
    sets the scale itself) and ``.temp`` of the corner.
  * CLK: ideal linear ramps, 50 ps 10-90 % (62.5 ps 0-100 %), period 2 ns, 50 % duty,
    first rising edge (50 %) at 1 ns.  D: same slew.
  * load: Q (and QN if the cell has it) each drive the inputs of 4 x drive
    ``sky130_fd_sc_hd__inv_1`` (kit netlist included from the PDK; 4 for a _1 cell, 8 for
    _2, 16 for _4); four of them take 14.8 fC on a 0 -> 1.8 V ramp at tt (8.2 fF).
  * thresholds: delays between 50 % VDD crossings; a logic level is "held" when it stays
    inside 10 % of its rail for the whole window checked.

Stimulus (rising edges E0..E8 at 1, 3, ..., 17 ns)
  E0 D=0 (initialises the latch, not checked)
  E1 D=1 (set up 500 ps before)        -> Q=1    then D falls TH after E1   (hold test)
  E2 D=0                               -> Q=0    then D rises TH after E2   (hold test)
  E3 D=1                               -> Q=1
  E4 D=1 (repeat 1, no evaluation for the conditional-discharge cells)   -> Q=1
     D pulses low during the low clock phase (must be ignored)
  E5 D=1                               -> Q=1
  E6 D=0 arriving only TSU before the edge (setup margin)                -> Q=0
  E7 D=0 (repeat 0); D pulses high during the low clock phase            -> Q=0
  E8 D=1 arriving only TSU before the edge                              -> Q=1
Checks: after every edge, from SETTLE after it until just before the next edge, Q (and
!QN) stays at the value captured (this covers both hold tests, the falling clock edges and
the D pulses in the low phase: no capture on the wrong edge, none after the hold window);
at the repeat edges E4, E5, E7 Q does not glitch at all.

Measured: clk-to-Q (E1 rising, E2 falling, E8/E6 with tight setup), the pulse width at
E1/E2 (explicit pulse net P, or the window CLK-rise to CKBD-fall for implicit and
pass-transistor cells, plus the width/peak of node Z where it exists), the energy per
cycle with D steady at 1 and at 0 (VPWR, plus the CLK pin: net energy of the ideal CLK
source and C_clk.VDD^2), the CLK pin capacitance, and margin1/margin0: the fraction of the
pulse left when the node that must switch inside it (X or QI for a 1, QI for a 0 where
stage 2 is pulse-gated) crosses 50 % (an indicator only).

Pulse margin (``run_functional(..., cut=f)``, ``--margin``): the gate of the last delay
stage is cut from its net and driven by an ideal copy of CLK advanced by f x the nominal
pulse width, which shortens the pulse (or window); the cell must pass every check above.
pytest runs f = PULSE_CUT for every cell and corner; ``--margin`` finds the largest f in
5 % steps and reports the pulse width of that run.

Setup/hold (``--sweep``): one deck with copies of the cell (one per D-to-CLK offset,
Q loaded by 8 fF), coarse then fine.

Usage: ``python -m bench.prelayout [cells...] [--corner tt ...] [--margin] [--sweep]
[--json FILE] [-j 2]``.
"""
from __future__ import annotations

import argparse
import json
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, asdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELLS_DIR = ROOT / "cells"
BUILD = ROOT / "build" / "prelayout"

MAX_JOBS = 2          # the project's machines have 2 cores: never more than 2 ngspice at once


from keeperroute.signoff._env import kit_spice, model_lib  # noqa: E402,F401  (shared)
from keeperroute.signoff._env import pdk_dir as pdk  # noqa: E402


# ----------------------------------------------------------------------------- corners
@dataclass(frozen=True)
class Corner:
    name: str
    lib: str      # section of sky130.lib.spice
    temp: float   # degC
    vdd: float    # V


CORNERS: dict[str, Corner] = {c.name: c for c in (
    Corner("tt", "tt", 27, 1.80),
    Corner("ss", "ss", 125, 1.60),
    Corner("ff", "ff", -40, 1.95),
    Corner("tt_m40", "tt", -40, 1.80),
    Corner("tt_125", "tt", 125, 1.80),
    Corner("ss_m40", "ss", -40, 1.60),
)}
# make test runs the five corners issue 3 names; `make corners` adds ss -40 C 1.60 V, where
# the pass-transistor-pulse cells still fail to capture a 1 (docs/flipflops.md, "The
# slow-cold corner"): a known defect, shown by make corners, not a corner CI was ever given
TEST_CORNERS = ("tt", "ss", "ff", "tt_m40", "tt_125")
EXTRA_CORNERS = ("ss_m40",)


# ----------------------------------------------------------------------------- cells
@dataclass(frozen=True)
class CellBench:
    """What the bench needs to know about a cell beyond its pins."""
    name: str
    window: tuple[str, ...]        # ("P",): explicit pulse net; ("CLK", "CKBD"): AND window
    z: str | None = None           # pass-transistor AND output (PT / PCS cells)
    crit1: tuple[str, str] = ("X", "fall")          # node that must switch to capture a 1
    crit0: tuple[str, str] | None = None            # same for a 0, if stage 2 is pulse-gated
    dly_in: str = "CK2"                             # input net of the last delay stage
    dly_devs: tuple[str, ...] = ("XMP12", "XMN12")  # the devices gated by it
    #   (same polarity as CLK; in the pulse-margin run their gate is driven by an ideal
    #   copy of CLK advanced in time, which shortens the pulse / window by that much)


BENCH_CELLS: dict[str, CellBench] = {c.name: c for c in (
    CellBench("kr_hd__epdco_1", ("P",), crit1=("QI", "rise"), crit0=("QI", "fall")),
    CellBench("kr_hd__epcdff_1", ("P",), crit1=("QI", "rise"), crit0=("QI", "fall")),
    CellBench("kr_hd__epdcopt_1", ("CLK", "CKBD"), z="Z"),
    CellBench("kr_hd__epcdffpt_1", ("CLK", "CKBD"), z="Z", crit0=("QI", "fall")),
    CellBench("kr_hd__ipdco_1", ("CLK", "CKBD")),
    CellBench("kr_hd__ipdco_2", ("CLK", "CKBD")),
    CellBench("kr_hd__ipdcopcs_1", ("CLK", "CKBD"), z="Z", dly_in="CLK",
              dly_devs=("XMP10", "XMN10")),
    CellBench("kr_hd__ipdcopcs_2", ("CLK", "CKBD"), z="Z", dly_in="CLK",
              dly_devs=("XMP10", "XMN10")),
    CellBench("kr_hd__ipdcopcs_4", ("CLK", "CKBD"), z="Z", dly_in="CLK",
              dly_devs=("XMP10", "XMN10")),
)}


def subckt_pins(path: Path) -> tuple[str, list[str]]:
    for line in path.read_text().splitlines():
        s = line.strip()
        if s.lower().startswith(".subckt"):
            toks = s.split()
            return toks[1], [t for t in toks[2:] if "=" not in t]
    raise ValueError(f"{path}: no .subckt")


# ----------------------------------------------------------------------------- stimulus
PERIOD = 2.0e-9
T0 = 1.0e-9                 # first rising edge (50 % point)
NEDGES = 9                  # E0..E8
SLEW_1090 = 50e-12
RAMP = SLEW_1090 / 0.8      # 0-100 % ramp of an ideal linear source
TH = 0.30e-9                # hold test: D changes this long after the edge
TSU = 0.05e-9               # tight setup: D arrives this long before the edge (50 % points)
SETTLE = 0.6e-9             # Q checked from this long after the edge
LOAD_INVS = 4               # sky130_fd_sc_hd__inv_1 inputs on each output, per unit drive


def drive(cell: str) -> int:
    """Drive strength from the name suffix (kr_hd__ipdcopcs_4 -> 4)."""
    return int(cell.rsplit("_", 1)[1])

EXPECT = [0, 1, 0, 1, 1, 1, 0, 0, 1]           # Q after E0..E8
REPEAT = (4, 5, 7)                              # edges that must not disturb Q at all


def edge(k: int) -> float:
    return T0 + k * PERIOD


def d_events() -> list[tuple[float, int]]:
    """(time of the 50 % point, new value) of the D input."""
    return [
        (edge(1) - 0.5e-9, 1),
        (edge(1) + TH, 0),
        (edge(2) + TH, 1),
        (edge(4) + 1.2e-9, 0), (edge(4) + 1.6e-9, 1),
        (edge(6) - TSU, 0),
        (edge(7) + 1.2e-9, 1), (edge(7) + 1.6e-9, 0),
        (edge(8) - TSU, 1),
    ]


def pwl(events: list[tuple[float, int]], vdd: float, v0: int = 0) -> str:
    pts = [(0.0, v0 * vdd)]
    v = v0
    for t, nv in events:
        if nv == v:
            continue
        pts.append((t - RAMP / 2, v * vdd))
        pts.append((t + RAMP / 2, nv * vdd))
        v = nv
    return "PWL(" + " ".join(f"{t:.6e} {x:.4g}" for t, x in pts) + ")"


def clk_pwl(vdd: float, n: int = NEDGES, shift: float = 0.0) -> str:
    pts = [(0.0, 0.0)]
    for k in range(n):
        r = edge(k) + shift
        f = r + PERIOD / 2
        pts += [(r - RAMP / 2, 0), (r + RAMP / 2, vdd), (f - RAMP / 2, vdd), (f + RAMP / 2, 0)]
    return "PWL(" + " ".join(f"{t:.6e} {x:.4g}" for t, x in pts) + ")"


# ----------------------------------------------------------------------------- deck
SPICEINIT = """* written by bench/prelayout.py: the settings of the kit's combined/spinit
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""


def _inst(name: str, pins: list[str], conn: dict[str, str], cell: str) -> str:
    return f"{name} " + " ".join(conn[p] for p in pins) + f" {cell}"


def _loads(net: str, tag: str, n: int) -> list[str]:
    # kit inv_1 pin order: A VGND VNB VPB VPWR Y
    return [f"XL{tag}{i} {net} vgnd vgnd vpwr vpwr nc_{tag}{i} sky130_fd_sc_hd__inv_1"
            for i in range(n)]


def _header(cell: str, corner: Corner, title: str, cell_path: Path | None = None) -> list[str]:
    cell_path = cell_path or CELLS_DIR / (cell + ".spice")
    return [
        f"* {title}: {cell} at corner {corner.name} ({corner.lib}, {corner.temp} C, "
        f"{corner.vdd} V)",
        f".lib {model_lib()} {corner.lib}",
        f".include {kit_spice()}",
        f".include {cell_path}",
        f".temp {corner.temp}",
        f"VPWR vpwr 0 {corner.vdd}",
        "VGND vgnd 0 0",
    ]


def functional_deck(cell: str, corner: Corner, cell_path: Path | None = None,
                    dly: float | None = None) -> tuple[str, list[str]]:
    """Deck text and the list of measurement names it defines."""
    cb = BENCH_CELLS[cell]
    name, pins = subckt_pins(CELLS_DIR / f"{cell}.spice")
    assert name == cell
    vdd = corner.vdd
    has_qn = "QN" in pins
    conn = {"CLK": "clk", "D": "d", "Q": "q", "QN": "qn", "VPWR": "vpwr", "VPB": "vpwr",
            "VGND": "vgnd", "VNB": "vgnd", "DLYIN": "dlyin"}
    L = _header(cell, corner, "functional bench", cell_path)
    L += [f"VCLK clk 0 {clk_pwl(vdd)}", f"VD d 0 {pwl(d_events(), vdd)}"]
    if dly is not None:
        pins = pins + ["DLYIN"]
        L.append(f"* pulse-margin run: last delay stage driven by CLK shifted by {dly:.4e} s")
        L.append(f"VDLY dlyin 0 {clk_pwl(vdd, shift=dly)}")
    L.append(_inst("XDUT", pins, conn, cell))
    L += _loads("q", "q", LOAD_INVS * drive(cell))
    if has_qn:
        L += _loads("qn", "qn", LOAD_INVS * drive(cell))
    t_stop = edge(NEDGES - 1) + 1.9e-9
    inner = ["X", "XB", "QI", "QB"] + ([] if cb.dly_in == "CLK" else [cb.dly_in])
    inner += list(cb.window[1:] if len(cb.window) == 2 else cb.window)
    if cb.z:
        inner.append(cb.z)
    vecs = ["v(clk)", "v(d)", "v(q)", "i(vpwr)", "i(vclk)"] + (["v(qn)"] if has_qn else [])
    vecs += [f"v(xdut.{n.lower()})" for n in dict.fromkeys(inner)]
    L.append(".save " + " ".join(vecs))
    L.append(f".tran 1p {t_stop:.4e} 0 5p")
    M: list[str] = []
    meas: list[str] = []
    mid = 0.5 * vdd

    def m(nm: str, text: str):
        meas.append(nm)
        M.append(f"meas tran {nm} {text}")

    def node(n: str) -> str:
        return "v(clk)" if n == "CLK" else f"v(xdut.{n.lower()})"

    for k in range(1, NEDGES):
        t_a = edge(k) + SETTLE
        t_b = edge(k + 1) - 0.05e-9 if k + 1 < NEDGES else t_stop
        m(f"qmin{k}", f"min v(q) from={t_a:.4e} to={t_b:.4e}")
        m(f"qmax{k}", f"max v(q) from={t_a:.4e} to={t_b:.4e}")
        if has_qn:
            m(f"qnmin{k}", f"min v(qn) from={t_a:.4e} to={t_b:.4e}")
            m(f"qnmax{k}", f"max v(qn) from={t_a:.4e} to={t_b:.4e}")
        if k in REPEAT:
            t_c = edge(k) - 0.1e-9
            m(f"gmin{k}", f"min v(q) from={t_c:.4e} to={t_a:.4e}")
            m(f"gmax{k}", f"max v(q) from={t_c:.4e} to={t_a:.4e}")
    for nm, k, d in (("tcq_lh", 1, "rise"), ("tcq_hl", 2, "fall"),
                     ("tcq_lh_tsu", 8, "rise"), ("tcq_hl_tsu", 6, "fall")):
        td = edge(k) - 0.2e-9
        m(nm, f"trig v(clk) val={mid} td={td:.4e} rise=1 targ v(q) val={mid} td={td:.4e} {d}=1")
    for k in (1, 2):
        td = edge(k) - 0.2e-9
        if len(cb.window) == 1:
            p = node(cb.window[0])
            m(f"pw{k}", f"trig {p} val={mid} td={td:.4e} rise=1 targ {p} val={mid} td={td:.4e} fall=1")
            m(f"ps{k}", f"when {p}={mid} td={td:.4e} rise=1")
            m(f"pe{k}", f"when {p}={mid} td={td:.4e} fall=1")
        else:
            a, b = node(cb.window[0]), node(cb.window[1])
            m(f"pw{k}", f"trig {a} val={mid} td={td:.4e} rise=1 targ {b} val={mid} td={td:.4e} fall=1")
            m(f"ps{k}", f"when {a}={mid} td={td:.4e} rise=1")
            m(f"pe{k}", f"when {b}={mid} td={td:.4e} fall=1")
        if cb.z:
            z = node(cb.z)
            m(f"zpk{k}", f"max {z} from={edge(k) - 0.1e-9:.4e} to={edge(k) + 0.6e-9:.4e}")
            m(f"zw{k}", f"trig {z} val={mid} td={td:.4e} rise=1 targ {z} val={mid} td={td:.4e} fall=1")
    # delay from CLK to the input of the last delay stage (0 when that input is CLK)
    if cb.dly_in == "CLK":
        M.append("let dly = 0")
        M.append("print dly")
        meas.append("dly")
    else:
        td = edge(1) - 0.2e-9
        m("dly", f"trig v(clk) val={mid} td={td:.4e} rise=1 targ {node(cb.dly_in)} val={mid} "
                 f"td={td:.4e} rise=1")
    # energy drawn from VPWR over one full clock cycle with D held at 1 (E4..E5) and at 0
    # (E7..E8): clock, pulse generator, redundant X evaluations and any ratioed fight
    # plus what flows in through the CLK pin: resistive paths fed by CLK (net energy of
    # the ideal source over a cycle) and the pin's switched charge (a real driver spends
    # Q.VDD of it per cycle)
    m("e_rep1", f"integ i(vpwr) from={edge(4):.4e} to={edge(5):.4e}")
    m("e_rep0", f"integ i(vpwr) from={edge(7):.4e} to={edge(8):.4e}")
    M.append("let pclk = v(clk) * i(vclk)")
    m("eclk_rep1", f"integ pclk from={edge(4):.4e} to={edge(5):.4e}")
    m("eclk_rep0", f"integ pclk from={edge(7):.4e} to={edge(8):.4e}")
    m("qclk_rep0", f"integ i(vclk) from={edge(7) - RAMP:.4e} to={edge(7) + 0.3e-9:.4e}")
    n1, d1 = cb.crit1
    m("crit1", f"when {node(n1)}={mid} td={edge(1) - 0.2e-9:.4e} {d1}=1")
    if cb.crit0:
        n0, d0 = cb.crit0
        m("crit0", f"when {node(n0)}={mid} td={edge(2) - 0.2e-9:.4e} {d0}=1")
    L.append(".control")
    L.append("run")
    L += M
    L.append("write tran.raw")
    L.append(".endc")
    L.append(".end")
    return "\n".join(L) + "\n", meas


_MEAS_RE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)", re.I)


def parse_meas(log: str, names: list[str]) -> dict[str, float | None]:
    out: dict[str, float | None] = {n: None for n in names}
    for line in log.splitlines():
        mm = _MEAS_RE.match(line)
        if mm and mm.group(1).lower() in out:
            out[mm.group(1).lower()] = float(mm.group(2))
    return out


def run_ngspice(deck: str, wd: Path, name: str = "deck.sp", timeout: float = 900) -> str:
    wd.mkdir(parents=True, exist_ok=True)
    (wd / ".spiceinit").write_text(SPICEINIT)
    (wd / name).write_text(deck)
    p = subprocess.run(["ngspice", "-b", name], cwd=wd, capture_output=True, text=True,
                       timeout=timeout)
    log = p.stdout + "\n" + p.stderr
    (wd / (Path(name).stem + ".log")).write_text(log)
    if p.returncode != 0:
        raise RuntimeError(f"ngspice failed in {wd} (rc {p.returncode}):\n{log[-3000:]}")
    return log


def read_raw(path: Path) -> dict[str, "list[float]"]:
    """Read an ngspice binary raw file (real transient data) into {vector name: values}."""
    import numpy as np
    data = Path(path).read_bytes()
    hdr_end = data.index(b"Binary:\n") + len(b"Binary:\n")
    hdr = data[:hdr_end].decode("latin-1").splitlines()
    nvar = npts = 0
    names: list[str] = []
    i = 0
    while i < len(hdr):
        h = hdr[i]
        if h.startswith("No. Variables:"):
            nvar = int(h.split(":")[1])
        elif h.startswith("No. Points:"):
            npts = int(h.split(":")[1])
        elif h.startswith("Variables:"):
            for j in range(nvar):
                names.append(hdr[i + 1 + j].split()[1].lower())
            i += nvar
        i += 1
    arr = np.frombuffer(data[hdr_end:hdr_end + 8 * nvar * npts], dtype="<f8").reshape(npts, nvar)
    return {n: arr[:, j] for j, n in enumerate(names)}


# ----------------------------------------------------------------------------- results
@dataclass
class Result:
    cell: str
    corner: str
    vdd: float
    failures: list[str] = field(default_factory=list)
    tcq_lh: float | None = None
    tcq_hl: float | None = None
    tcq_lh_tsu: float | None = None
    tcq_hl_tsu: float | None = None
    pw1: float | None = None          # pulse width at a 1-capture
    pw2: float | None = None          # pulse width at a 0-capture
    z_width1: float | None = None
    z_peak1: float | None = None
    z_peak2: float | None = None
    margin1: float | None = None      # fraction of the pulse left when X crossed (capture 1)
    margin0: float | None = None      # same for the stage-2 node (capture 0), if pulse-gated
    e_rep1: float | None = None       # J per cycle with D steady at 1: VPWR + CLK pin
    e_rep0: float | None = None       # same with D steady at 0
    c_clk: float | None = None        # F, CLK pin charge of a rising edge / VDD
    dly: float | None = None          # CLK to the input of the last delay stage
    cut: float | None = None          # pulse-margin run: fraction the pulse was cut by

    @property
    def ok(self) -> bool:
        return not self.failures


def evaluate(cell: str, corner: Corner, meas: dict[str, float | None],
             has_qn: bool) -> Result:
    vdd = corner.vdd
    r = Result(cell, corner.name, vdd)
    hi, lo = 0.9 * vdd, 0.1 * vdd

    def need(n):
        v = meas.get(n)
        if v is None:
            r.failures.append(f"measurement {n} failed")
        return v

    for k in range(1, NEDGES):
        e = EXPECT[k]
        what = f"after E{k} (expect Q={e})"
        qmin, qmax = need(f"qmin{k}"), need(f"qmax{k}")
        if qmin is not None and qmax is not None:
            if e and qmin < hi:
                r.failures.append(f"Q fell to {qmin:.3f} V {what}")
            if not e and qmax > lo:
                r.failures.append(f"Q rose to {qmax:.3f} V {what}")
        if has_qn:
            nmin, nmax = need(f"qnmin{k}"), need(f"qnmax{k}")
            if nmin is not None and nmax is not None:
                if not e and nmin < hi:
                    r.failures.append(f"QN fell to {nmin:.3f} V {what}")
                if e and nmax > lo:
                    r.failures.append(f"QN rose to {nmax:.3f} V {what}")
        if k in REPEAT:
            gmin, gmax = need(f"gmin{k}"), need(f"gmax{k}")
            if gmin is not None and gmax is not None:
                if e and gmin < hi:
                    r.failures.append(f"Q glitched to {gmin:.3f} V at repeat edge E{k}")
                if not e and gmax > lo:
                    r.failures.append(f"Q glitched to {gmax:.3f} V at repeat edge E{k}")
    for n in ("tcq_lh", "tcq_hl", "tcq_lh_tsu", "tcq_hl_tsu"):
        setattr(r, n, need(n))
    r.pw1, r.pw2 = need("pw1"), need("pw2")
    if BENCH_CELLS[cell].z:
        r.z_peak1, r.z_peak2 = meas.get("zpk1"), meas.get("zpk2")
        r.z_width1 = meas.get("zw1")
    r.dly = meas.get("dly")
    q = meas.get("qclk_rep0")
    r.c_clk = None if q is None else -q / vdd
    for n in ("e_rep1", "e_rep0"):
        v, vc = meas.get(n), meas.get("eclk_" + n[2:])
        if None not in (v, vc, r.c_clk):
            setattr(r, n, -v * vdd - vc + r.c_clk * vdd * vdd)
    ps1, pe1, c1 = meas.get("ps1"), meas.get("pe1"), meas.get("crit1")
    if None not in (ps1, pe1, c1) and pe1 > ps1:
        r.margin1 = (pe1 - c1) / (pe1 - ps1)
    if BENCH_CELLS[cell].crit0:
        ps2, pe2, c0 = meas.get("ps2"), meas.get("pe2"), meas.get("crit0")
        if None not in (ps2, pe2, c0) and pe2 > ps2:
            r.margin0 = (pe2 - c0) / (pe2 - ps2)
    return r


def shortened_netlist(cell: str, out: Path, source: Path | None = None) -> Path:
    """A copy of the cell (simulation only, under build/) in which the gate of the last
    delay stage (CellBench.dly_devs) is cut from its net and brought out as pin DLYIN
    (``source``: another netlist of the cell, default cells/<cell>.spice)."""
    cb = BENCH_CELLS[cell]
    lines = []
    hit = set()
    for line in (source or CELLS_DIR / f"{cell}.spice").read_text().splitlines():
        toks = line.split()
        if toks and toks[0].lower().startswith(".subckt"):
            line = line.rstrip() + " DLYIN"
        elif toks and toks[0] in cb.dly_devs:
            assert toks[2] == cb.dly_in, (cell, toks)
            hit.add(toks[0])
            toks[2] = "DLYIN"
            line = " ".join(toks) + "  $ pulse-margin run: gate driven from the bench"
        lines.append(line)
    missing = set(cb.dly_devs) - hit
    if missing:
        raise ValueError(f"{cell}: delay devices {sorted(missing)} not in the netlist")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


PULSE_CUT = 0.20        # pytest pulse-margin run: the pulse / window is cut by this fraction


def run_functional(cell: str, corner_name: str, cut: float | None = None,
                   nominal: "Result | None" = None) -> Result:
    """Functional run of the cell.  With cut (a fraction), the pulse-margin run: the last
    delay stage is driven from an ideal copy of CLK advanced so that the pulse (or the
    CLK-CKBD window) is `cut` x nominal shorter; `nominal` is the nominal run's Result
    (run first if not given).  The shortened run must pass the same checks."""
    corner = CORNERS[corner_name]
    wd = BUILD / cell / corner_name
    cell_path = None
    dly = None
    if cut:
        nominal = nominal or run_functional(cell, corner_name)
        if nominal.dly is None or nominal.pw1 is None:
            raise RuntimeError(f"{cell} {corner_name}: nominal run has no delay/pulse "
                               f"measurement: {nominal.failures}")
        dly = nominal.dly - cut * nominal.pw1
        wd = wd / f"cut{round(cut * 100):02d}"
        cell_path = shortened_netlist(cell, wd / f"{cell}.spice")
    for attempt in range(3):
        deck, names = functional_deck(cell, corner, cell_path, dly)
        try:
            log = run_ngspice(deck, wd)
            break
        except RuntimeError as e:
            # ngspice sometimes stops with "Timestep too small" at a breakpoint of the
            # advanced DLYIN ramp; moving that ramp by 0.7 ps lets it converge
            if dly is None or "Timestep too small" not in str(e) or attempt == 2:
                raise
            dly += 0.7e-12
    meas = parse_meas(log, names)
    _, pins = subckt_pins(CELLS_DIR / f"{cell}.spice")
    r = evaluate(cell, corner, meas, "QN" in pins)
    r.cut = cut
    (wd / "result.json").write_text(json.dumps(asdict(r), indent=1))
    return r


def pulse_margin(cell: str, corner_name: str, nominal: "Result | None" = None,
                 step: float = 0.05, top: float = 0.95) -> tuple[float, Result | None]:
    """Largest cut (multiple of step) for which the cell still passes every check, with
    the Result of that run (0.0 and None if not even the first step passes)."""
    nominal = nominal or run_functional(cell, corner_name)
    best, best_r = 0.0, None
    cut = step
    while cut <= top + 1e-9:
        try:
            r = run_functional(cell, corner_name, cut, nominal)
        except RuntimeError:        # ngspice gave up (no convergence): counts as a fail
            break
        if not r.ok:
            break
        best, best_r = cut, r
        cut = round(cut + step, 4)
    return best, best_r


# ----------------------------------------------------------------------------- sweep
SWEEP_EDGE = 1          # copies are initialised at E0 and tested at E1
SWEEP_CHECK = 0.9e-9    # Q sampled this long after E1 (before the falling edge)


def sweep_deck(cell: str, corner: Corner, offsets: dict[str, list[float]]) -> tuple[str, list[str]]:
    """One DUT per (kind, offset).  kinds: su1/su0 (setup of a 1/0: D changes `off` before
    E1), ho1/ho0 (hold of a 1/0: D is the value from 0.5 ns before E1 and changes to the
    opposite `off` after E1)."""
    _, pins = subckt_pins(CELLS_DIR / f"{cell}.spice")
    vdd = corner.vdd
    t1 = edge(SWEEP_EDGE)
    L = _header(cell, corner, "setup/hold sweep")
    L.append(f"VCLK clk 0 {clk_pwl(vdd, n=2)}")
    names = []
    M = []
    i = 0
    for kind, offs in offsets.items():
        val = 1 if kind.endswith("1") else 0
        for off in offs:
            if kind.startswith("su"):
                ev = [(t1 - off, val)]
                init = 1 - val
            else:
                ev = [(t1 - 0.5e-9, val), (t1 + off, 1 - val)]
                init = 1 - val
            tag = f"{i}"
            L.append(f"VD{tag} d{tag} 0 {pwl(ev, vdd, v0=init)}")
            conn = {"CLK": "clk", "D": f"d{tag}", "Q": f"q{tag}", "QN": f"qn{tag}",
                    "VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
            L.append(_inst(f"XDUT{tag}", pins, conn, cell))
            L.append(f"CLQ{tag} q{tag} 0 8f")
            nm = f"s{i}"
            names.append(nm)
            M.append(f"meas tran {nm} find v(q{tag}) at={t1 + SWEEP_CHECK:.4e}")
            i += 1
    L.append(f".tran 2p {t1 + SWEEP_CHECK + 0.05e-9:.4e} 0 10p")
    L += [".control", "run"] + M + [".endc", ".end"]
    return "\n".join(L) + "\n", names


def run_sweep(cell: str, corner_name: str) -> dict[str, float | None]:
    """Setup and hold times (s) for capturing a 1 and a 0: the smallest offset that still
    captures the right value, found by a coarse and then a fine sweep."""
    corner = CORNERS[corner_name]
    vdd = corner.vdd
    ranges = {"su1": (-0.30e-9, 0.30e-9), "su0": (-0.30e-9, 0.30e-9),
              "ho1": (-0.10e-9, 0.50e-9), "ho0": (-0.10e-9, 0.50e-9)}
    result: dict[str, float | None] = {}
    cur = {k: [lo + j * (hi - lo) / 11 for j in range(12)] for k, (lo, hi) in ranges.items()}
    for rnd in range(2):
        deck, names = sweep_deck(cell, corner, cur)
        log = run_ngspice(deck, BUILD / cell / corner_name, name=f"sweep{rnd}.sp")
        meas = parse_meas(log, names)
        i = 0
        nxt = {}
        for kind, offs in cur.items():
            want = 1 if kind.endswith("1") else 0
            ok = []
            for off in offs:
                v = meas[f"s{i}"]
                i += 1
                good = v is not None and (v > 0.5 * vdd) == bool(want)
                ok.append(good)
            # setup/hold: passing for all offsets above a boundary
            first = None
            for j in range(len(offs)):
                if all(ok[j:]):
                    first = j
                    break
            if first is None:
                result[kind] = None
                nxt[kind] = offs
                continue
            result[kind] = offs[first]
            lo = offs[first - 1] if first > 0 else offs[first] - (offs[1] - offs[0])
            hi = offs[first]
            nxt[kind] = [lo + j * (hi - lo) / 9 for j in range(1, 10)]
        cur = nxt
    (BUILD / cell / corner_name / "sweep.json").write_text(json.dumps(result, indent=1))
    return result


# ----------------------------------------------------------------------------- driver
def run_many(jobs: list[tuple], fn, max_jobs: int = MAX_JOBS) -> list:
    with ThreadPoolExecutor(max_workers=min(max_jobs, MAX_JOBS)) as ex:
        return list(ex.map(lambda a: fn(*a), jobs))


def fmt_ps(v: float | None) -> str:
    return "-" if v is None else f"{v * 1e12:.0f}"


def fmt_pct(v: float | None) -> str:
    return "-" if v is None else f"{v * 100:.0f}%"


def _margin_job(cell: str, corner: str) -> dict:
    nom = run_functional(cell, corner)
    out = {"nominal": asdict(nom)}
    if nom.ok:
        cut, r = pulse_margin(cell, corner, nom)
        out["cut"] = cut
        out["cut_pw1"] = r.pw1 if r else None
        out["short_pct"] = (1 - r.pw1 / nom.pw1) if (r and r.pw1 and nom.pw1) else None
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("cells", nargs="*", default=list(BENCH_CELLS))
    ap.add_argument("--corner", action="append", choices=list(CORNERS))
    ap.add_argument("--margin", action="store_true",
                    help="also find the largest pulse cut (5 %% steps) that still passes")
    ap.add_argument("--sweep", action="store_true", help="also measure setup/hold")
    ap.add_argument("--json", type=Path, help="write all results to this file")
    ap.add_argument("-j", "--jobs", type=int, default=MAX_JOBS)
    a = ap.parse_args(argv)
    corners = a.corner or list(CORNERS)
    jobs = [(c, k) for c in a.cells for k in corners]
    if a.margin:
        mres = run_many(jobs, _margin_job, a.jobs)
        res = [Result(**m["nominal"]) for m in mres]
    else:
        mres = [None] * len(jobs)
        res = run_many(jobs, run_functional, a.jobs)
    sw = run_many(jobs, run_sweep, a.jobs) if a.sweep else [None] * len(jobs)
    bad = 0
    print("| cell | corner | tcq LH | tcq HL | tcq LH/HL, D 50 ps before CLK | pulse @1 | "
          "pulse @0 | Z peak @1/@0 (V) | E/cycle D=1/D=0 (fJ) | CLK cap (fF) | result |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for r in res:
        zp = "-" if r.z_peak1 is None else f"{r.z_peak1:.2f}/{r.z_peak2:.2f}"
        e = ("-" if r.e_rep1 is None else f"{r.e_rep1 * 1e15:.0f}/{r.e_rep0 * 1e15:.0f}")
        cc = "-" if r.c_clk is None else f"{r.c_clk * 1e15:.1f}"
        print(f"| {r.cell} | {r.corner} | {fmt_ps(r.tcq_lh)} | {fmt_ps(r.tcq_hl)} | "
              f"{fmt_ps(r.tcq_lh_tsu)}/{fmt_ps(r.tcq_hl_tsu)} | {fmt_ps(r.pw1)} | "
              f"{fmt_ps(r.pw2)} | {zp} | {e} | {cc} | {'ok' if r.ok else 'FAIL'} |")
        for f in r.failures:
            print(f"    {r.cell} {r.corner}: {f}", file=sys.stderr)
        bad += not r.ok
    if a.margin:
        print("\n| cell | corner | pulse | largest cut passing | pulse then | shorter by |")
        print("|---|---|---|---|---|---|")
        for (c, k), m, r in zip(jobs, mres, res):
            print(f"| {c} | {k} | {fmt_ps(r.pw1)} | {fmt_pct(m.get('cut'))} | "
                  f"{fmt_ps(m.get('cut_pw1'))} | {fmt_pct(m.get('short_pct'))} |")
    if a.sweep:
        print("\n| cell | corner | setup 1 | setup 0 | hold 1 | hold 0 |")
        print("|---|---|---|---|---|---|")
        for (c, k), s_ in zip(jobs, sw):
            print(f"| {c} | {k} | {fmt_ps(s_['su1'])} | {fmt_ps(s_['su0'])} | "
                  f"{fmt_ps(s_['ho1'])} | {fmt_ps(s_['ho0'])} |")
    if a.json:
        a.json.parent.mkdir(parents=True, exist_ok=True)
        a.json.write_text(json.dumps([
            {"cell": c, "corner": k, "result": asdict(r), "margin": m, "sweep": s_}
            for (c, k), r, m, s_ in zip(jobs, res, mres, sw)], indent=1))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())


def run_functional_file(cell: str, corner_name: str, cell_path: Path, wd: Path,
                        cut: float | None = None, nominal: "Result | None" = None) -> Result:
    """run_functional on another netlist of ``cell`` (a damaged copy: issue 7's design
    faults), decks and logs in ``wd``; with ``cut``, the pulse-margin run of that netlist
    (``nominal``: its nominal Result)."""
    corner = CORNERS[corner_name]
    wd = Path(wd).resolve()
    path, dly = Path(cell_path).resolve(), None
    if cut:
        if nominal is None or nominal.dly is None or nominal.pw1 is None:
            raise RuntimeError(f"{cell} {corner_name}: no nominal delay/pulse to cut")
        dly = nominal.dly - cut * nominal.pw1
        wd = wd / f"cut{round(cut * 100):02d}"
        path = shortened_netlist(cell, wd / f"{cell}.spice", source=path)
    deck, names = functional_deck(cell, corner, path, dly)
    log = run_ngspice(deck, wd)
    meas = parse_meas(log, names)
    _, pins = subckt_pins(CELLS_DIR / f"{cell}.spice")
    return evaluate(cell, corner, meas, "QN" in pins)


def delay_chain(cell: str) -> list[str]:
    """The devices of the clock delay chain: the inverters (a pfet from VPWR and an nfet
    from VGND with the same gate and drain) reached from CLK, inverter by inverter."""
    text = (CELLS_DIR / f"{cell}.spice").read_text()
    devs = [ln.split() for ln in text.splitlines() if ln[:1] in "XxMm" and len(ln.split()) > 5]
    inv: dict[str, list[tuple[str, str]]] = {}   # gate -> [(drain, device)]
    for t in devs:
        for u in devs:
            if t[3] == "VPWR" and u[3] == "VGND" and "pfet" in t[5] and "nfet" in u[5] \
                    and t[1] == u[1] and t[2] == u[2]:
                inv.setdefault(t[2], []).append((t[1], t[0]))
                inv[t[2]].append((u[1], u[0]))
    out: list[str] = []
    todo, seen = ["CLK"], {"CLK"}
    while todo:
        g = todo.pop(0)
        for d, name in inv.get(g, []):
            if d in ("X", "Z", "Q", "QB", "QI", "XB"):
                continue
            out.append(name)
            if d not in seen:
                seen.add(d)
                todo.append(d)
    return out


def minimum_chain_netlist(cell: str, out: Path) -> Path:
    """A copy of the cell with every delay-chain device at minimum size (W 0.42, L 0.15):
    issue 7's "pulse delay chain shrunk to minimum" design fault."""
    chain = set(delay_chain(cell))
    lines = []
    for ln in (CELLS_DIR / f"{cell}.spice").read_text().splitlines():
        t = ln.split()
        if t and t[0] in chain:
            ln = re.sub(r"\bW=[0-9.]+", "W=0.42", ln)
            ln = re.sub(r"\bL=[0-9.]+", "L=0.15", ln)
            ln = re.sub(r"\s+nf=\d+", "", ln)
        lines.append(ln)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out

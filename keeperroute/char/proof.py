"""Proof against the kit (issue 5): kr_hd cells side by side with their nearest kit cells.

``python -m keeperroute.char.proof [--corner C ...] [--extra-corners] [-j N]`` writes
``build/char/proof/<corner>.json`` (one file per corner, every compared cell, ours and the
kit's); ``python -m keeperroute.report`` turns the CI corners into the proof section of
``lib/report.md``, ``--extra-corners`` writes ``lib/report_corners.md``.

Both sides are treated the same way:

* **Extraction**: Magic RC extraction from GDS (``extract.py``'s sequence and clean-up):
  ours from ``build/gds/<cell>.gds``, the kit cell from
  ``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds`` into
  ``build/char/kit/<cell>/`` (the kit cell is only simulated, never copied into the repo).
* **Drive**: every input an ideal ramp of the convention slew (50 ps 10-90 %); the output
  loaded by four kit ``inv_1`` inputs (whatever the drive of the cell); 100 MHz clock (10 ns
  period, 50 % duty) for the energy figures.
* **Energy**: the charge drawn from VPWR over whole clock periods (after one warm-up period)
  times VDD: with D constant (0 and 1, the mean is reported) and with D toggling every
  cycle (a 0 and a 1 captured alternately, Q and its load switching every cycle).
* **Clock-to-Q**: rising CLK 50 % to Q 50 %, setup ample (the engine's ``ff_arc_copy``),
  mean and worst of Q rising and falling.
* **Setup / hold**: the engine's bisection and pass / fail criterion (clock-to-Q pushed out
  by at most 10 %), at the convention slews; the worst of D rising and falling.
* **Minimum D-to-Q**: the D-to-CLK offset ``x`` (D's 50 % point ``x`` before CLK's) is swept
  (SWEEP_STEP from SWEEP_HI above the setup time down to SWEEP_LO below it, then REFINE_STEP
  around the best point); D-to-Q = D 50 % to Q 50 % of the probes that capture (Q settles at
  the new value and stays there).  Reported: the minimum over ``x``, the worst of D rising
  and falling.
* **Clamps**: A to X delay (enable inactive), enable to X delay (clamping), energy per
  100 MHz cycle with A toggling (one rise and one fall per period) and the enable inactive.
* **Leakage**: the engine's ``.op`` at gmin 1e-15 over every input state (and stored value):
  mean and worst.
* **Area**: ours from the built layout, the kit's from its LEF ``SIZE``.

Results are cached in ``build/char/proof/cache/<sha256>.json`` by the extracted netlist,
the corner, this file and the engine's sources, like the characterisation.
"""
from __future__ import annotations

import argparse
import dataclasses
import hashlib
import json
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from keeperroute.signoff._env import kit_gds, pdk_dir
from keeperroute.signoff.lvs import extract_pex

from . import spice
from .cellinfo import CellInfo, Output, ROOT, parse_expr, read_cell, subckt_ports
from .corners import CI_CORNERS, EXTRA_CORNERS, corner as parse_corner
from .engine import (CONV_SLEW, FAST, Job, _captured, _edge_results, _find, _integ,
                     _meas_delay, char_leakage, comb_arc_copy, engine_hash, ff_arc_copy,
                     run_searches, setup_hold_searches, _clock, _data_waves, _capture_envs)
from .extract import clean_netlist, extract, gds_path
from .kit import kit_index, kit_input_cap
from .spice import Copy, DeckContext, Pool, chunk, ramp_full

PROOF = ROOT / "build" / "char" / "proof"
CACHE = PROOF / "cache"
KIT = "sky130_fd_sc_hd__"

PAIRS: dict[str, str] = {
    "kr_hd__ipdco_2": KIT + "dfxtp_1",
    "kr_hd__ipdcopcs_4": KIT + "dfxtp_1",
    "kr_hd__isoand_1": KIT + "lpflow_isobufsrc_1",
    "kr_hd__isoor_1": KIT + "lpflow_inputiso1p_1",
}
"""kr_hd cell -> the kit cell it is compared with (cells not in the library are skipped).
The shifters (against lpflow_lsbuf_lh_isowell_tap_1) join when they are in the library."""

# function, pins and clamp of the kit cells (from the kit's own documentation of them)
_KIT_CELLS = {
    KIT + "dfxtp_1": ("Q = D @ posedge CLK", ["D"], "CLK", None),
    KIT + "lpflow_isobufsrc_1": ("X = A & !SLEEP", ["A", "SLEEP"], None,
                                 {"enable": "SLEEP", "active": "high", "clamp": "0"}),
    KIT + "lpflow_inputiso1p_1": ("X = A | SLEEP", ["A", "SLEEP"], None,
                                  {"enable": "SLEEP", "active": "high", "clamp": "1"}),
}

PERIOD = 10e-9
"""100 MHz."""
SWEEP_HI = 250e-12
SWEEP_LO = 60e-12
SWEEP_STEP = 10e-12
REFINE_STEP = 2e-12
REPORT_MARK = "# " + "-" * 77 + " report"


# ----------------------------------------------------------------------------- cells
def kit_info(name: str) -> CellInfo:
    func, inputs, clock, iso = _KIT_CELLS[name]
    lhs, rhs = (s.strip() for s in func.split("=", 1))
    edge = clk = None
    m = re.match(r"^(.*)@\s*(posedge)\s+(\w+)$", rhs)
    if m:
        rhs, edge, clk = m.group(1).strip(), m.group(2), m.group(3)
    return CellInfo(name, inputs, [Output(lhs, parse_expr(rhs), edge, clk)], clock,
                    {"VPWR": "power", "VGND": "ground"}, {"VPWR": "VPB", "VGND": "VNB"},
                    {}, func, iso)


def cell_info(name: str) -> CellInfo:
    return kit_info(name) if name.startswith(KIT) else read_cell(name)


def kit_netlist(name: str) -> Path:
    """Magic RC extraction of a kit cell from the kit's GDS, into build/char/kit/<name>/."""
    work = ROOT / "build" / "char" / "kit" / name
    raw = extract_pex(kit_gds(), name, work / "extract")
    out = work / f"{name}.pex.spice"
    text = clean_netlist(raw.read_text())
    if not out.is_file() or out.read_text() != text:
        out.write_text(text)
    return out


def netlist_of(name: str) -> Path:
    return kit_netlist(name) if name.startswith(KIT) else extract(name)


def kit_area(name: str) -> float:
    lef = (pdk_dir() / "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef").read_text()
    m = re.search(r"^MACRO " + re.escape(name) + r"\s*$(.*?)^END " + re.escape(name),
                  lef, re.M | re.S)
    w, h = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", m.group(1)).groups()
    return float(w) * float(h)


def our_area(name: str) -> float:
    meta = json.loads((ROOT / "build" / "gds" / f"{name}.json").read_text())
    return meta["width"] / 1000 * 2.72


def proof_load() -> float:
    """Four kit inv_1 inputs (F), for every cell whatever its drive."""
    return 4 * kit_input_cap() * 1e-12


def make_job(name: str, corner_name: str, netlist: Path) -> Job:
    info = cell_info(name)
    k = parse_corner(corner_name)
    ports = subckt_ports(netlist, name)
    wd = PROOF / name / corner_name
    ctx = DeckContext(name, netlist, ports, k, info.all_inputs, [o.pin for o in info.outputs],
                      info.power_pins, info.ground_pins, info.wells, wd)
    idx = dataclasses.replace(kit_index(info), constraint_data=(CONV_SLEW * 1e9,))
    return Job(info, k, idx, ctx, proof_load())


# ----------------------------------------------------------------------------- flip-flops
def dq_copy(job: Job, x: float, newv: int) -> Copy:
    """D changes to ``newv`` with its 50 % point ``x`` before the 50 % point of the tested
    rising CLK edge (after a first edge captured the opposite value)."""
    info, vdd, mid = job.info, job.vdd, job.mid
    clk, out = info.clock, info.outputs[0]
    e0, e1 = _capture_envs(info, out)
    before, after = (e0, e1) if newv else (e1, e0)
    r = FAST
    t0, f0 = 0.2e-9, 1.2e-9
    ready = f0 + r / 2 + 0.15e-9
    t1 = max(f0 + r / 2 + 1.0e-9 + r / 2, ready + r / 2 + x)
    tc = t1 - x
    tstop = max(t1, tc) + 1.5e-9
    inputs = {clk: _clock(vdd, [(t0, 1, r), (f0, 0, r), (t1, 1, r)])}
    inputs.update(_data_waves(info, vdd, before, [(tc, after, r)]))
    V = Copy.v
    d = "rise" if out.expr.eval(after) else "fall"
    pin = info.inputs[0]
    ddir = "rise" if after[pin] else "fall"
    a = tc - r / 2
    meas = {
        "dq": _meas_delay(V(pin), ddir, V(out.pin), d, a, mid),
        "fin": _find(V(out.pin), tstop),
    }
    return Copy(inputs, {out.pin: job.std_load}, meas, tstop,
                info={"x": x, "newv": out.expr.eval(after)})


def _dq_ok(job: Job, c: Copy, r: dict) -> bool:
    if r.get("dq") is None or r.get("fin") is None:
        return False
    return r["fin"] > 0.9 * job.vdd if c.info["newv"] else r["fin"] < 0.1 * job.vdd


def min_dq(job: Job, pool: Pool, setup: dict[int, float]) -> dict:
    """Sweep the D-to-CLK offset; per new value the minimum D-to-Q and its offset."""
    res = {}
    for newv in (1, 0):
        s = setup[newv]
        n = int(round((SWEEP_HI + SWEEP_LO) / SWEEP_STEP))
        xs = [s + SWEEP_HI - i * SWEEP_STEP for i in range(n + 1)]
        cs = [dq_copy(job, x, newv) for x in xs]
        rr = [r for b in pool.run(chunk(cs), f"D-to-Q sweep {newv}") for r in b]
        good = [(r["dq"], c.info["x"]) for c, r in zip(cs, rr) if _dq_ok(job, c, r)]
        if not good:
            raise RuntimeError(f"{job.info.name} {job.corner.name}: no probe captured {newv}")
        best, bx = min(good)
        xs2 = [bx + k * REFINE_STEP for k in range(-4, 5) if k]
        cs2 = [dq_copy(job, x, newv) for x in xs2]
        rr2 = [r for b in pool.run(chunk(cs2), f"D-to-Q refine {newv}") for r in b]
        good += [(r["dq"], c.info["x"]) for c, r in zip(cs2, rr2) if _dq_ok(job, c, r)]
        best, bx = min(good)
        res["rise" if newv else "fall"] = {"dq": best, "offset": bx}
    return res


def energy_copy(job: Job, mode: str) -> Copy:
    """Four 100 MHz clock periods (rising edges at 5, 15, 25, 35 ns); D constant (mode
    'd0' / 'd1') or toggling every cycle ('toggle', changing 2.5 ns before each rising
    edge).  Charge measured over periods 2-3 (10-30 ns)."""
    info, vdd = job.info, job.vdd
    clk, out = info.clock, info.outputs[0]
    e0, e1 = _capture_envs(info, out)
    r = FAST
    edges = []
    for k in range(4):
        edges += [(5e-9 + k * PERIOD, 1, r), (10e-9 + k * PERIOD, 0, r)]
    if mode == "toggle":
        changes = [(2.5e-9 + k * PERIOD, e0 if k % 2 else e1, r) for k in range(4)]
        start = e0
    else:
        start = e1 if mode == "d1" else e0
        changes = []
    inputs = {clk: _clock(vdd, edges)}
    inputs.update(_data_waves(info, vdd, start, changes))
    I = Copy.isup(info.primary_power)
    V = Copy.v(out.pin)
    meas = {"q": _integ(I, 10e-9, 30e-9)}
    for k in range(4):
        meas[f"s{k}"] = _find(V, 9.5e-9 + k * PERIOD)
    return Copy(inputs, {out.pin: job.std_load}, meas, 40.5e-9, info={"mode": mode})


def char_flop(job: Job, pool: Pool) -> dict:
    info, vdd = job.info, job.vdd
    out = info.outputs[0]
    sc = CONV_SLEW * 1e9
    ref = ff_arc_copy(job, out, CONV_SLEW, job.std_load, "proof")
    r = pool.run([[ref]], "clock-to-Q")[0][0]
    if not _captured(job, ref, r):
        raise RuntimeError(f"{info.name} {job.corner.name}: does not capture (clock-to-Q "
                           f"probe: {r})")
    e = _edge_results(job, ref, r)
    cq = {"rise": e["rise"]["delay"], "fall": e["fall"]["delay"]}
    refs = {(sc, "rise"): cq["rise"], (sc, "fall"): cq["fall"]}
    shs = setup_hold_searches(job, refs, [sc])
    run_searches(job, pool, shs)
    pin = info.inputs[0]
    sh = {f"{k}_{d}": next(s.result for s in shs if s.key[:3] == (k, pin, d))
          for k in ("setup", "hold") for d in ("rise", "fall")}
    setup = {1: sh["setup_rise"], 0: sh["setup_fall"]}
    dq = min_dq(job, pool, setup)
    ecs = [energy_copy(job, m) for m in ("d0", "d1", "toggle")]
    er = [x for b in pool.run(chunk(ecs), "energy at 100 MHz") for x in b]
    energy = {}
    for c, x in zip(ecs, er):
        m = c.info["mode"]
        want = {"d0": [0, 0, 0, 0], "d1": [1, 1, 1, 1], "toggle": [1, 0, 1, 0]}[m]
        got = [x[f"s{k}"] for k in range(4)]
        for k, (w, g) in enumerate(zip(want, got)):
            if g is None or (w and g < 0.9 * vdd) or (not w and g > 0.1 * vdd):
                raise RuntimeError(f"{info.name} {job.corner.name}: 100 MHz run {m} "
                                   f"period {k}: Q = {g}")
        energy[m] = -x["q"] * vdd / 2
    leak = char_leakage(job, pool)
    return {"kind": "flop", "clk_to_q": cq, "constraints": sh, "min_dq": dq,
            "energy": energy, "leakage": [x["value"] for x in leak]}


# ----------------------------------------------------------------------------- clamps
def clamp_energy_copy(job: Job) -> Copy:
    """A toggles (rise at 5 ns, fall at 10 ns, every 10 ns) with the enable inactive;
    charge over periods 2-3."""
    info, vdd = job.info, job.vdd
    iso = info.isolation
    en = iso["enable"]
    a = next(p for p in info.inputs if p != en)
    env_en = 1 if iso["active"] == "low" else 0
    r = FAST
    ev = []
    for k in range(4):
        ev += [(5e-9 + k * PERIOD, vdd, r), (10e-9 + k * PERIOD, 0.0, r)]
    inputs = {a: spice.pwl_points(0.0, ev),
              en: [(0.0, env_en * vdd), (1e-9, env_en * vdd)]}
    out = info.outputs[0].pin
    meas = {"q": _integ(Copy.isup(info.primary_power), 10e-9, 30e-9),
            "hi": _find(Copy.v(out), 9.5e-9), "lo": _find(Copy.v(out), 14.5e-9)}
    return Copy(inputs, {out: job.std_load}, meas, 40.5e-9)


def char_clamp(job: Job, pool: Pool) -> dict:
    info, vdd = job.info, job.vdd
    iso = info.isolation
    en = iso["enable"]
    a = next(p for p in info.inputs if p != en)
    out = info.outputs[0]
    inactive = 1 if iso["active"] == "low" else 0
    # A -> X with the enable inactive; enable -> X with A at the value that the clamp
    # changes (A = 0 for an OR clamp to 1, A = 1 for an AND clamp to 0)
    a_val = 1 if iso["clamp"] == "0" else 0
    sense_en = ("positive" if out.expr.eval({a: a_val, en: 1}) > out.expr.eval({a: a_val, en: 0})
                else "negative")
    c1 = comb_arc_copy(job, out.pin, a, {en: inactive}, "positive", CONV_SLEW, job.std_load)
    c2 = comb_arc_copy(job, out.pin, en, {a: a_val}, sense_en, CONV_SLEW, job.std_load)
    c3 = clamp_energy_copy(job)
    rr = [x for b in pool.run(chunk([c1, c2, c3]), "clamp delays and energy") for x in b]
    e1, e2 = _edge_results(job, c1, rr[0]), _edge_results(job, c2, rr[1])
    x = rr[2]
    if x["hi"] is None or x["hi"] < 0.9 * vdd or x["lo"] is None or x["lo"] > 0.1 * vdd:
        raise RuntimeError(f"{info.name} {job.corner.name}: 100 MHz run failed {x}")
    leak = char_leakage(job, pool)
    return {"kind": "clamp",
            "a_to_x": {"rise": e1["rise"]["delay"], "fall": e1["fall"]["delay"]},
            "en_to_x": {"rise": e2["rise"]["delay"], "fall": e2["fall"]["delay"]},
            "energy": {"toggle": -x["q"] * vdd / 2},
            "leakage": [x["value"] for x in leak]}


# ----------------------------------------------------------------------------- driver
def proof_hash() -> str:
    """The engine's sources and this file's measurement part (up to the report section,
    whose wording does not change a figure)."""
    h = hashlib.sha256(engine_hash().encode())
    text = Path(__file__).read_text()
    h.update(text[:text.index(REPORT_MARK)].encode())
    return h.hexdigest()


def measure(name: str, corner_name: str, netlist: Path, use_cache: bool = True) -> dict:
    """Every proof figure of one cell (ours or the kit's) at one corner; cached."""
    h = hashlib.sha256()
    h.update(netlist.read_bytes())
    h.update(repr(parse_corner(corner_name)).encode())
    h.update(proof_hash().encode())
    h.update(repr(proof_load()).encode())
    cpath = CACHE / f"{h.hexdigest()}.json"
    if use_cache and cpath.is_file():
        spice.progress(f"proof {name} {corner_name}: cached ({cpath.name[:12]})")
        return json.loads(cpath.read_text())
    spice.progress(f"proof {name} {corner_name}: measuring")
    job = make_job(name, corner_name, netlist)
    pool = Pool(job.ctx, 1)
    try:
        try:
            body = (char_flop if job.info.sequential else char_clamp)(job, pool)
        except RuntimeError as e:
            body = {"kind": "flop" if job.info.sequential else "clamp", "error": str(e)}
    finally:
        pool.close()
    area = kit_area(name) if name.startswith(KIT) else our_area(name)
    result = {"cell": name, "corner": corner_name, "vdd": job.vdd, "load": job.std_load,
              "area": area, "netlist_sha256": hashlib.sha256(netlist.read_bytes()).hexdigest(),
              **body}
    CACHE.mkdir(parents=True, exist_ok=True)
    tmp = cpath.with_suffix(f".tmp{os.getpid()}")
    tmp.write_text(json.dumps(result, indent=1, sort_keys=True))
    tmp.replace(cpath)
    return result


def compared_cells(library: list[str]) -> list[tuple[str, str]]:
    return [(c, PAIRS[c]) for c in library if c in PAIRS]


def run(library: list[str], corners: list[str], use_cache: bool = True) -> dict[str, dict]:
    """{corner: {cell: result}} for every compared cell and its kit cell; also written to
    build/char/proof/<corner>.json."""
    pairs = compared_cells(library)
    names = list(dict.fromkeys([c for c, _ in pairs] + [k for _, k in pairs]))
    with ThreadPoolExecutor(max_workers=max(1, min(len(names), spice.jobs()))) as ex:
        nets = dict(zip(names, ex.map(netlist_of, names)))
    jobs = [(n, k) for k in corners for n in names]
    with ThreadPoolExecutor(max_workers=len(jobs)) as ex:
        res = list(ex.map(lambda nk: measure(nk[0], nk[1], nets[nk[0]], use_cache), jobs))
    out: dict[str, dict] = {k: {} for k in corners}
    for (n, k), r in zip(jobs, res):
        out[k][n] = r
    PROOF.mkdir(parents=True, exist_ok=True)
    for k in corners:
        (PROOF / f"{k}.json").write_text(json.dumps(
            {"pairs": [[c, kk] for c, kk in pairs], "results": out[k]}, indent=1,
            sort_keys=True))
    return out


# ----------------------------------------------------------------------------- report
def _ps(v: float) -> str:
    return f"{v * 1e12:.0f}"


def _fj(v: float) -> str:
    return f"{v * 1e15:.1f}"


def _pw(v: float) -> str:
    return f"{v * 1e12:.1f}" if v * 1e12 < 1000 else f"{v * 1e12:.0f}"


def _vs(ours: float, kit: float, lower_better: bool = True) -> str:
    """'-35 %' style: how much ours is below (better) or above the kit."""
    if kit == 0:
        return "-"
    d = (ours - kit) / abs(kit)
    if abs(d) < 0.005:
        return "same"
    word = ("better" if d < 0 else "worse") if lower_better else ("worse" if d < 0 else "better")
    return f"{d:+.0%} ({word})"


def flop_rows(r: dict) -> dict[str, float]:
    cq = r["clk_to_q"]
    c = r["constraints"]
    return {
        "min D-to-Q (worst of D rise/fall), ps": max(v["dq"] for v in r["min_dq"].values()),
        "clock-to-Q (worst of Q rise/fall), ps": max(cq.values()),
        "setup (worst of D rise/fall), ps": max(c["setup_rise"], c["setup_fall"]),
        "hold (worst of D rise/fall), ps": max(c["hold_rise"], c["hold_fall"]),
        "clock energy / cycle, D constant (mean of 0, 1), fJ":
            (r["energy"]["d0"] + r["energy"]["d1"]) / 2,
        "clock energy / cycle, D toggling every cycle, fJ": r["energy"]["toggle"],
        "leakage (mean of states), pW": sum(r["leakage"]) / len(r["leakage"]),
        "area, um2": r["area"],
    }


def clamp_rows(r: dict) -> dict[str, float]:
    return {
        "A to X (worst of rise/fall), ps": max(r["a_to_x"].values()),
        "enable to X (clamping edge and release, worst), ps": max(r["en_to_x"].values()),
        "energy / 100 MHz cycle, A toggling, fJ": r["energy"]["toggle"],
        "leakage (mean of states), pW": sum(r["leakage"]) / len(r["leakage"]),
        "area, um2": r["area"],
    }


def section(data: dict[str, dict], title: str) -> list[str]:
    """Markdown of the proof for the corners in ``data`` ({corner: {pairs, results}})."""
    L = [title, "",
         "Both sides Magic-RC-extracted from GDS (the kit cell from the kit's GDS into build/), "
         "simulated by the same benches (keeperroute/char/proof.py): 50 ps (10-90 %) input "
         "ramps, a load of four kit inv_1 inputs, a 100 MHz clock, energy = charge drawn "
         "from VPWR per cycle x VDD.  Percentages: ours against the kit (negative = ours "
         "smaller); setup and hold may be negative (a pulsed flip-flop samples after the "
         "edge).", ""]
    for k, d in data.items():
        res = d["results"]
        L += [f"### {k}", ""]
        for ours, kit in d["pairs"]:
            ro, rk = res[ours], res[kit]
            L.append(f"**{ours}** vs **{kit}**")
            L.append("")
            if "error" in ro or "error" in rk:
                for r in (ro, rk):
                    if "error" in r:
                        L.append(f"- {r['cell']}: FAILS: {r['error'][:200]}")
                L.append("")
                continue
            rows = flop_rows if ro["kind"] == "flop" else clamp_rows
            a, b = rows(ro), rows(rk)
            L += ["| figure | ours | kit | ours vs kit |", "|---|---|---|---|"]
            for lab in a:
                va, vb = a[lab], b[lab]
                if lab.endswith("ps"):
                    sa, sb = _ps(va), _ps(vb)
                    cmp = _vs(va, vb) if not lab.startswith(("setup", "hold")) else \
                        f"{(va - vb) * 1e12:+.0f} ps"
                elif lab.endswith("fJ"):
                    sa, sb, cmp = _fj(va), _fj(vb), _vs(va, vb)
                elif lab.endswith("pW"):
                    sa, sb, cmp = _pw(va), _pw(vb), _vs(va, vb)
                else:
                    sa, sb, cmp = f"{va:.2f}", f"{vb:.2f}", _vs(va, vb)
                L.append(f"| {lab} | {sa} | {sb} | {cmp} |")
            if ro["kind"] == "flop":
                L.append("")
                L.append("Minimum D-to-Q at D-to-CLK offset (ps): ours "
                         + ", ".join(f"D {d} {_ps(v['dq'])} at {_ps(v['offset'])}"
                                     for d, v in sorted(ro["min_dq"].items()))
                         + "; kit " + ", ".join(f"D {d} {_ps(v['dq'])} at {_ps(v['offset'])}"
                                                for d, v in sorted(rk["min_dq"].items()))
                         + ".")
            L.append("")
    return L


def load(corners: list[str]) -> dict[str, dict]:
    out = {}
    for k in corners:
        p = PROOF / f"{k}.json"
        if not p.is_file():
            raise FileNotFoundError(f"{p} missing (run: python -m keeperroute.char.proof)")
        out[k] = json.loads(p.read_text())
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m keeperroute.char.proof", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", action="append", help="corner (default: the CI corners)")
    ap.add_argument("--extra-corners", action="store_true",
                    help="the corners of make corners; writes lib/report_corners.md")
    ap.add_argument("-j", "--jobs", type=int, default=0)
    ap.add_argument("--no-cache", action="store_true")
    ap.add_argument("-q", "--quiet", action="store_true")
    a = ap.parse_args(argv)
    from .cellinfo import library_cells
    if a.jobs:
        spice.set_jobs(a.jobs)
    spice.set_quiet(a.quiet)
    corners = list(EXTRA_CORNERS) if a.extra_corners else (a.corner or list(CI_CORNERS))
    t0 = time.monotonic()
    data = run(library_cells(), corners, use_cache=not a.no_cache)
    bad = [(k, c, r["error"]) for k, d in data.items() for c, r in d.items() if "error" in r]
    if a.extra_corners:
        text = "\n".join(["# keeperroute kr_hd: proof against the kit, other corners", "",
                          "Generated by `make corners` (python -m keeperroute.char.proof "
                          "--extra-corners).", ""]
                         + section(load(corners), "## Proof against the kit")) + "\n"
        (ROOT / "lib" / "report_corners.md").write_text(text)
        print("wrote lib/report_corners.md")
    print(f"proof: {len(data[corners[0]])} cells x {len(corners)} corners in "
          f"{time.monotonic() - t0:.0f} s")
    for k, c, e in bad:
        print(f"proof: {c} {k} FAILS: {e}", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())

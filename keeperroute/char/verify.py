"""Checks of the views (run by tests/test_char.py).

* ``functional``: the extracted netlist in ngspice against the Verilog model in Icarus, on
  the same vectors: every input combination (a de Bruijn walk, so every combination also
  follows every other), and for a flip-flop every data combination captured at a rising
  edge, the data then changing in the high phase (after hold) and held through the falling
  edge; for a latch (``latch_vectors``) the transparent phase (the output following the
  data), the hold phase (the data toggling while held) and the opening onto a new value;
  outputs sampled after settling.  An ngspice sample is 1 above 90 % of VDD, 0 below
  10 %, x in between.
* ``arc_check``: one arc re-simulated in a fresh session (no cache) against its Liberty
  table entry (within ``ARC_TOL``).
* ``sta_warnings``: OpenSTA reads Liberty files and reports every cell; every line that
  says Warning or Error is returned.
* ``compare_views``: committed text against regenerated text.
"""
from __future__ import annotations

import itertools
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import spice
from .cellinfo import CellInfo, ROOT, read_cell
from .engine import FAST, make_job
from .liberty import read_table

ARC_TOL = 0.10
ARC_POINT = (3, 3)
"""Table entry (slew index, load index) re-simulated by ``arc_check``."""


# ----------------------------------------------------------------------------- vectors
def de_bruijn(k: int) -> list[int]:
    """Order-2 de Bruijn sequence over k symbols, closed (every ordered pair appears)."""
    if k == 1:
        return [0, 0]
    a = [0] * (2 * k)
    seq: list[int] = []

    def db(t, p):
        if t > 2:
            if 2 % p == 0:
                seq.extend(a[1:p + 1])
        else:
            a[t] = a[t - p]
            db(t + 1, p)
            for j in range(a[t - p] + 1, k):
                a[t] = j
                db(t + 1, t)
    db(1, 1)
    return seq + seq[:1]


@dataclass
class Vectors:
    """Input waveforms as (time ns, {pin: value}) events and the sample times (ns)."""

    events: list[tuple[float, dict[str, int]]]
    samples: list[float]
    tstop: float


PERIOD = 5.0      # ns per vector / clock cycle


def vectors(info: CellInfo) -> Vectors:
    n = len(info.inputs)
    combos = [dict(zip(info.inputs, bits)) for bits in itertools.product((0, 1), repeat=n)]
    walk = [combos[i] for i in de_bruijn(len(combos))]
    ev: list[tuple[float, dict[str, int]]] = []
    samples: list[float] = []
    if info.latch:
        return latch_vectors(info, walk)
    if not info.sequential:
        for k, env in enumerate(walk):
            ev.append((k * PERIOD + 0.2, dict(env)))
            samples.append(k * PERIOD + PERIOD - 0.2)
        return Vectors(ev, samples, len(walk) * PERIOD)
    clk = info.clock
    for k, env in enumerate(walk):
        t = k * PERIOD
        ev.append((t + 0.2, {**env, clk: 0}))
        ev.append((t + 1.5, {clk: 1}))                       # rising edge
        samples.append(t + 2.9)                              # high phase, captured
        other = {p: 1 - v for p, v in env.items()}
        ev.append((t + 3.0, other))                          # data moves after the hold
        samples.append(t + 3.4)                              # must not pass through
        ev.append((t + 3.5, {clk: 0}))                       # falling edge
        samples.append(t + 4.9)                              # low phase, still held
    return Vectors(ev, samples, len(walk) * PERIOD)


def latch_vectors(info: CellInfo, walk: list[dict[str, int]]) -> Vectors:
    """A latch: for each data combination of the walk, in turn, while transparent the data
    moves to it (and away and back: the output follows), the latch closes, every data
    input toggles twice while it holds (the output must not move), and it opens again with
    the data at the complement (the output takes it); one pin changes per event, each
    sampled before the next."""
    en, on = info.enable, info.enable_on
    steps: list[dict[str, int]] = [{**walk[0], en: on}]
    cur = dict(steps[0])

    def go(**ch):
        nonlocal cur
        for p, v in ch.items():
            if cur[p] != v:
                cur = {**cur, p: v}
                steps.append(dict(cur))

    for env in walk:
        for p in info.inputs:                 # transparent: to the combination, one by one
            go(**{p: env[p]})
        for p in info.inputs:                 # away and back, the output following
            go(**{p: 1 - env[p]})
            go(**{p: env[p]})
        go(**{en: 1 - on})                    # close
        for p in info.inputs:                 # toggle while held
            go(**{p: 1 - env[p]})
            go(**{p: env[p]})
            go(**{p: 1 - env[p]})
        go(**{en: on})                        # open onto the complement
    ev = [(k * PERIOD + 0.2, st) for k, st in enumerate(steps)]
    samples = [k * PERIOD + PERIOD - 0.2 for k in range(len(steps))]
    return Vectors(ev, samples, len(steps) * PERIOD)


# ----------------------------------------------------------------------------- ngspice
_sessions: dict[tuple[str, str], spice.Session] = {}


def session(cell: str, corner_name: str, netlist: Path) -> tuple[spice.Session, object]:
    """A session of ``cell`` at ``corner_name`` on ``netlist`` kept for the checks
    (close_sessions); keyed by the netlist's content too, so that a damaged copy never
    reuses the session of the good netlist."""
    import hashlib
    key = (cell, corner_name, hashlib.sha256(Path(netlist).read_bytes()).hexdigest())
    job = make_job(cell, corner_name, netlist, ROOT / "build" / "char" / "verify" / cell
                   / corner_name / key[2][:12])
    if key not in _sessions:
        _sessions[key] = spice.Session(job.ctx, "session")
    return _sessions[key], job


def close_sessions() -> None:
    for s in _sessions.values():
        s.close()
    _sessions.clear()


def ngspice_samples(cell: str, corner_name: str, netlist: Path, vec: Vectors
                    ) -> dict[str, list[str]]:
    sess, job = session(cell, corner_name, netlist)
    info = job.info
    vdd = job.vdd
    inputs = {}
    for p in info.all_inputs:
        pts: list[tuple[float, float, float]] = []
        v0 = cur = None
        for t, env in vec.events:
            if p not in env:
                continue
            if cur is None:                 # the first value is the initial value
                v0 = cur = env[p]
            elif env[p] != cur:
                pts.append((t * 1e-9, env[p] * job.pin_v(p), FAST))
                cur = env[p]
        inputs[p] = spice.pwl_points((v0 or 0) * job.pin_v(p), pts)
    meas = {}
    for o in info.outputs:
        for i, t in enumerate(vec.samples):
            meas[f"{o.pin}_{i}"] = f"find {spice.Copy.v(o.pin)} at={t * 1e-9:.6e}"
    c = spice.Copy(inputs, {o.pin: job.std_load for o in info.outputs}, meas,
                   vec.tstop * 1e-9)
    res = sess.run([c], "functional")[0]
    out: dict[str, list[str]] = {}
    for o in info.outputs:
        vals = []
        for i in range(len(vec.samples)):
            v = res[f"{o.pin}_{i}"]
            vals.append("x" if v is None else "1" if v > 0.9 * vdd else "0" if v < 0.1 * vdd
                        else "x")
        out[o.pin] = vals
    return out


# ----------------------------------------------------------------------------- Icarus
def iverilog_compile(verilog: Path, top_src: str | None, work: Path,
                     defines: tuple[str, ...] = ()) -> tuple[bool, str, Path]:
    """Compile ``verilog`` (and a testbench text) with ``iverilog -g2012``."""
    work.mkdir(parents=True, exist_ok=True)
    files = [str(verilog)]
    if top_src is not None:
        tb = work / "tb.v"
        tb.write_text(top_src)
        files.append(str(tb))
    out = work / "sim.vvp"
    args = ["iverilog", "-g2012", "-o", str(out)] + [f"-D{d}" for d in defines] + files
    p = subprocess.run(args, capture_output=True, text=True, cwd=work)
    return p.returncode == 0, p.stdout + p.stderr, out


def testbench(info: CellInfo, vec: Vectors, power_pins: bool) -> str:
    from .verilog import power_ports
    L = ["`timescale 1ns / 1ps", "module tb;"]
    for p in info.all_inputs:
        L.append(f"    reg {p};")
    for o in info.outputs:
        L.append(f"    wire {o.pin};")
    conns = [f".{p}({p})" for p in info.all_inputs] + [f".{o.pin}({o.pin})"
                                                        for o in info.outputs]
    if power_pins:
        for p in power_ports(info):
            kind = info.supplies.get(p)
            if kind is None:       # a well: the kind of its supply
                kind = next(info.supplies[s] for s, b in info.wells.items() if b == p)
            L.append(f"    wire {p} = 1'b{1 if kind == 'power' else 0};")
            conns.append(f".{p}({p})")
    L.append(f"    {info.name} dut ({', '.join(conns)});")
    L.append("    initial begin")
    first = {}
    for _, env in vec.events:
        for p, v in env.items():
            first.setdefault(p, v)
    for p in info.all_inputs:
        L.append(f"        {p} = 1'b{first.get(p, 0)};")
    items = [(t, "ev", env) for t, env in vec.events] + [(t, "s", i)
                                                        for i, t in enumerate(vec.samples)]
    items.sort(key=lambda x: (x[0], x[1] == "s"))
    now = 0.0
    for t, kind, x in items:
        if t > now:
            L.append(f"        #{t - now:.3f};")
            now = t
        if kind == "ev":
            L += [f"        {p} = 1'b{v};" for p, v in x.items()]
        else:
            L.append(f'        $display("S {x} ' + " ".join("%b" for _ in info.outputs) + '", '
                     + ", ".join(o.pin for o in info.outputs) + ");")
    L += ["        $finish;", "    end", "endmodule", ""]
    return "\n".join(L)


def icarus_samples(info: CellInfo, vec: Vectors, verilog: Path, work: Path,
                   power_pins: bool = False) -> dict[str, list[str]]:
    ok, log, vvp = iverilog_compile(verilog, testbench(info, vec, power_pins), work,
                                    ("USE_POWER_PINS",) if power_pins else ())
    if not ok:
        raise RuntimeError(f"iverilog failed:\n{log}")
    p = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=work)
    rows = {}
    for line in p.stdout.splitlines():
        m = re.match(r"S (\d+) (.*)$", line)
        if m:
            rows[int(m.group(1))] = m.group(2).split()
    if len(rows) != len(vec.samples):
        raise RuntimeError(f"vvp printed {len(rows)} of {len(vec.samples)} samples:\n"
                           f"{p.stdout[-1000:]}{p.stderr[-1000:]}")
    return {o.pin: [rows[i][k] for i in range(len(vec.samples))]
            for k, o in enumerate(info.outputs)}


def functional(cell: str, corner_name: str, netlist: Path, verilog: Path, work: Path
               ) -> tuple[bool, str]:
    """Compare ngspice (extracted) with Icarus (Verilog model) on the same vectors."""
    info = read_cell(cell)
    vec = vectors(info)
    sp = ngspice_samples(cell, corner_name, netlist, vec)
    iv = icarus_samples(info, vec, verilog, work, power_pins=True)
    lines = []
    ok = True
    for o in info.outputs:
        a, b = "".join(sp[o.pin]), "".join(iv[o.pin])
        lines.append(f"{o.pin} ngspice {a}")
        lines.append(f"{o.pin} icarus  {b}")
        if a != b or "x" in a or len(set(a)) < 2:
            ok = False
    return ok, "\n".join(lines)


# ----------------------------------------------------------------------------- arcs
def arc_point(lib_text: str, cell: str) -> tuple[str, str, float, float, float]:
    """(output, related pin, slew s, load F, Liberty cell_rise s) of the checked entry."""
    info = read_cell(cell)
    out = info.outputs[0].pin
    rel = info.clock if info.sequential else info.inputs[0]
    i1, i2, vals = read_table(lib_text, cell, out, rel, "cell_rise")
    i, j = ARC_POINT
    return out, rel, i1[i] * 1e-9, i2[j] * 1e-12, vals[i][j] * 1e-9


def arc_check(lib_text: str, cell: str, fresh_cell_rise: float) -> tuple[bool, float, float]:
    """Is the Liberty entry within ARC_TOL of the fresh simulation? (ok, lib, rel error)"""
    *_, lib = arc_point(lib_text, cell)
    err = abs(lib - fresh_cell_rise) / abs(fresh_cell_rise)
    return err <= ARC_TOL, lib, err


# ----------------------------------------------------------------------------- OpenSTA
def sta_warnings(libs: list[Path], cells: list[str], work: Path) -> tuple[list[str], str]:
    """Lines with Warning / Error when OpenSTA reads ``libs`` and reports every cell."""
    if not shutil.which("sta"):
        return ["sta not on PATH"], ""
    work.mkdir(parents=True, exist_ok=True)
    L = []
    for lib in libs:
        name = re.search(r'library\s*\(\s*"?([^")\s]+)', lib.read_text()).group(1)
        L.append(f"read_liberty {lib.resolve()}")
        L += [f"report_lib_cell {name}/{c}" for c in cells]
    tcl = work / "read.tcl"
    tcl.write_text("\n".join(L) + "\n")
    p = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], capture_output=True, text=True,
                       cwd=work, timeout=300)
    out = p.stdout + p.stderr
    bad = [l for l in out.splitlines() if re.search(r"warning|error", l, re.I)]
    bad += [f"no report of {c}" for c in cells if out.count(f"Cell {c}\n") < len(libs)]
    if p.returncode != 0:
        bad.append(f"sta exit {p.returncode}")
    return bad, out


# ----------------------------------------------------------------------------- views
def compare_views(committed: str, regenerated: str) -> list[str]:
    """Differences between two view texts, line by line: none only when byte-identical.
    No numeric tolerance: each Liberty cell names the sha256 of the extracted netlist and of
    the engine it came from, and ngspice is deterministic on the same netlist, so any
    difference means the committed view is stale (or the extraction was not reproducible,
    which is a defect to see, not to hide)."""
    if committed == regenerated:
        return []
    a, b = committed.splitlines(), regenerated.splitlines()
    diffs = [f"line {n}: {x.strip()[:80]!r} != {y.strip()[:80]!r}"
             for n, (x, y) in enumerate(zip(a, b), 1) if x != y]
    if len(a) != len(b):
        diffs.append(f"line count {len(a)} != {len(b)}")
    return diffs

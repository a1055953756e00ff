"""The pipeline: netlist + annotation -> devices -> folding -> placement -> routing -> views."""
from __future__ import annotations

import os
import sys
import time
from pathlib import Path

from .annotate import Annotation, read_annotation
from .cellgen import Cell, build_devices, route_cell
from .errors import StageError
from .finish import add_pins, base_layers, fill_gaps, fix_min_area, hvtp_shapes, npc_shapes
from .fold import fold
from .lint import repair
from .netlist import Subckt, read_subckt
from .pads import plan_contacts
from .place import layout_x, place
from .tech import ROW, SKY130, Row, Tech

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
EXTRA_STEPS = (0, 230)   # nm added per gate gap when local widening is not enough
# finger height caps tried in turn: full bands first; lower fingers leave a taller channel
# between the rows for staggered gate contacts and tracks (at the cost of more fingers)
LINT_REROUTES = 3  # reroutes that keep a net off the spots where it left a notch
WIDEN_TRIES = 8   # times the router may ask for local room before the next option
FOLD_LIMITS = (None, {"n": 520, "p": 800}, {"n": 420, "p": 640})


def read_cell(name: str, cells_dir: Path = CELLS) -> tuple[Subckt, Annotation]:
    sub = read_subckt(cells_dir / f"{name}.spice")
    if sub.name != name:
        raise StageError("input", f"{cells_dir / (name + '.spice')}: .subckt is {sub.name}, "
                         f"file is for {name}")
    ann = read_annotation(cells_dir / f"{name}.toml", sub)
    return sub, ann


def _trace(msg: str) -> None:
    if os.environ.get("KR_TRACE"):
        print(msg, file=sys.stderr, flush=True)


def synthesise(name: str, cells_dir: Path = CELLS, tech: Tech = SKY130, row: Row = ROW) -> Cell:
    """Try the layout options in order (finger caps, then wider gate pitch; within each, the
    router may ask for local room) and return the first cell that routes and passes lint."""
    sub, ann = read_cell(name, cells_dir)
    pins = set(sub.pins)
    err: StageError | None = None
    for extra in EXTRA_STEPS:
        for limit in FOLD_LIMITS:
            try:
                fingers = fold(sub.devices, tech, row, limit)
            except StageError as e:
                err = e
                continue
            t0 = time.perf_counter()
            pl = place(fingers, pins, ann.matched, tech, row, extra)
            _trace(f"{name}: extra={extra} limit={limit}: placed, width={pl.width} "
                   f"({time.perf_counter() - t0:.1f} s)")
            widen: dict[int, int] = {}
            for _ in range(WIDEN_TRIES + 1):
                t0 = time.perf_counter()
                try:
                    cell = _layout(name, pl, ann, tech, row)
                    _trace(f"{name}: extra={extra} limit={limit} width={pl.width}: ok "
                           f"({time.perf_counter() - t0:.1f} s)")
                    return cell
                except StageError as e:
                    err = e
                    _trace(f"{name}: extra={extra} limit={limit} width={pl.width}: {e.stage} "
                           f"({time.perf_counter() - t0:.1f} s) {str(e)[:100]}")
                    hot = getattr(e, "hot_x", None)
                    if not hot:
                        break
                    # widen the cell by half a site where the channel stayed congested
                    near = {min(range(len(pl.columns)), key=lambda i: abs(pl.columns[i].x - x))
                            for x in hot}
                    for k in near:
                        widen[k] = widen.get(k, 0) + row.site // 2
                    pl = layout_x(pl.columns, pins, tech, row, extra, widen)
    raise err


def _layout(name: str, pl, ann: Annotation, tech: Tech, row: Row) -> Cell:
    """One attempt: devices, gate contacts, routing, finishing layers, lint."""
    dev, terms, gates = build_devices(pl, tech, row)
    for net, c in plan_contacts(name, pl.width, dev.rects, gates, tech, row):
        dev.rects.extend(c.shapes)
        terms[net].append(c.li)
    forbid: dict[str, list] = {}
    for _ in range(LINT_REROUTES + 1):
        res = route_cell(name, pl, dev, terms, ann, tech, row, forbid)
        rects = dev.rects + res.rects
        rects = fill_gaps(rects, tech)
        rects = fix_min_area(rects, pl.width, tech, row)
        rects, left = repair(rects, tech)
        if not left:
            break
        own = [v for v in left if "/" not in v.net]
        if len(own) < len(left):
            break     # two nets too close: not the router's own doing, give up this option
        for v in own:  # reroute, keeping the net away from where it made a notch or a neck
            forbid.setdefault(v.net, []).append((v.layer, v.x, v.y))
    if left:
        err = StageError("lint", f"{name}: " + "; ".join(str(v) for v in left[:6]))
        err.hot_x = [v.x for v in left]
        raise err
    hvt_gates, lvt_gates = [], []
    for c in pl.columns:
        if c.p:
            gr = [r for r in dev.rects if r.layer == "diff" and r.x0 == c.x and r.net == "p"]
            (hvt_gates if c.p.model.endswith("_hvt") else lvt_gates).extend(gr)
    npc = npc_shapes(rects, pl.width, tech, row)
    rects += npc + hvtp_shapes(rects, hvt_gates, pl.width, tech, lvt_gates)
    rects += base_layers(pl.width, tech, row)
    cell = Cell(name, pl.width, rects, placement=pl, route_lengths=res.lengths)
    add_pins(cell, ann, row)
    return cell


def build(name: str, out_root: Path = ROOT, cells_dir: Path = CELLS) -> dict:
    from .writers.gds import write_gds
    from .writers.lef import write_lef
    t0 = time.perf_counter()
    cell = synthesise(name, cells_dir)
    gds = write_gds(cell, out_root / "build" / "gds" / f"{name}.gds")
    lef = write_lef(cell, out_root / "build" / "lef" / f"{name}.lef")
    secs = time.perf_counter() - t0
    meta = write_meta(cell, out_root / "build" / "gds" / f"{name}.json", cells_dir, secs)
    return {"cell": cell, "gds": gds, "lef": lef, "meta": meta, "seconds": secs}


def write_meta(cell: Cell, path: Path, cells_dir: Path = CELLS, seconds: float = 0.0) -> Path:
    """What the report needs from a synthesis (width, counts, routed lengths), written beside
    the GDS so that the report does not lay the cell out again."""
    import json
    sub, _ = read_cell(cell.name, cells_dir)
    nf = sum(1 for c in cell.placement.columns for f in (c.n, c.p) if f)
    data = {"cell": cell.name, "width": cell.width, "transistors": len(sub.devices),
            "fingers": nf, "route_lengths": cell.route_lengths, "seconds": round(seconds, 1)}
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    return path

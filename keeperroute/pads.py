"""Gate contact planning: where each gate's poly contact goes, before routing.

Every gate (a through poly line, or an n or p stub) needs one poly contact (poly pad, licon,
li1 pad) in the channel between the diffusion bands. Contacts compete for that channel: two
pads of neighbouring gates cannot sit side by side (li.3 between 330 nm li1 pads, poly.2
between poly pads), so they are staggered in y, or the pad moves sideways over a neighbouring
diffusion column on a short poly jog. This stage enumerates legal candidate positions for each
gate and picks one per gate by depth-first search with backtracking (most constrained gate
first), then hands the li1 pads to the router as the gates' terminals.

Search bound: at most MAX_STEPS candidate trials per cell.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .devices import poly_contact
from .errors import StageError
from .geom import Rect, dump, gap
from .tech import ROW, SKY130, Row, Tech

MAX_STEPS = 50000
STEP = 85            # candidate y grid (the router's grid, anchored on the pcon row)


@dataclass
class Gate:
    net: str
    rect: Rect          # the gate's poly line or stub
    kind: str           # through | n | p


@dataclass
class Choice:
    shapes: list[Rect]  # poly pad, licon, li1 pad, and any poly jog / stub extension
    li: Rect            # the li1 pad: the gate's terminal for the router
    cost: float


def _space(tech: Tech, a: str, b: str) -> int | None:
    t = {("poly", "poly"): tech.poly_space, ("li1", "li1"): tech.li_space,
         ("licon", "licon"): tech.licon_space}
    r = t.get((a, b))
    return r.value if r else None


class Planner:
    def __init__(self, tech: Tech, row: Row, width: int, fixed: list[Rect], gates: list[Gate],
                 cell: str = "cell", dump_dir: str = "build/dumps"):
        self.t, self.row, self.width = tech, row, width
        self.fixed = [r for r in fixed if r.layer in ("poly", "li1", "licon", "diff")]
        self.gates = gates
        self.cell, self.dump_dir = cell, dump_dir
        self.diffs = [r for r in fixed if r.layer == "diff"]

    # ------------------------------------------------------------------ legality
    def _clash(self, s: Rect, others: list[Rect]) -> bool:
        t = self.t
        if s.layer in ("poly", "li1"):
            e = self.row.poly_edge if s.layer == "poly" else self.row.li_edge
            if s.x0 < e or s.x1 > self.width - e:
                return True
        for o in others:
            if o.layer == "diff":
                if s.layer == "poly" and gap(s, o) < t.poly_space_diff.value:
                    return True
                if s.layer == "licon":
                    need = t.pcon_space_ndiff if o.net == "n" else t.pcon_space_pdiff
                    if gap(s, o) < need.value:
                        return True
                continue
            sp = _space(t, s.layer, o.layer)
            if sp is None:
                continue
            g = gap(s, o)
            if o.net == s.net and g == 0 and (s.layer != "licon" or
                                              (s.x0, s.y0, s.x1, s.y1) == (o.x0, o.y0, o.x1, o.y1)):
                continue            # same net, touching: one piece (contacts must coincide)
            if g < sp:
                return True
        return False

    def _near(self, s: Rect, pool: list[Rect]) -> list[Rect]:
        m = 400
        return [o for o in pool if o.x1 >= s.x0 - m and o.x0 <= s.x1 + m
                and o.y1 >= s.y0 - m and o.y0 <= s.y1 + m]

    def candidates(self, g: Gate) -> list[Choice]:
        t, row = self.t, self.row
        gx = g.rect.cx
        lic = t.licon.value
        out = []
        lo = row.pcon_y - ((row.pcon_y - 400) // STEP) * STEP
        ys = set(range(lo, row.height - 400, STEP))
        # plus the tightest positions next to the diffusions around the gate (licon.14 above
        # an n band, licon.9 below a p band): the coarse grid alone can miss a channel that
        # holds two staggered contacts with only a few nm to spare
        g5 = t.grid.value
        for d in self.diffs:
            if d.x1 < gx - 700 or d.x0 > gx + 700:
                continue
            if d.net == "n":
                y = d.y1 + t.pcon_space_ndiff.value + lic // 2
                ys.add(-(-y // g5) * g5)
            else:
                y = d.y0 - t.pcon_space_pdiff.value - lic // 2
                ys.add(y // g5 * g5)
        ys = sorted(y for y in ys if 400 <= y <= row.height - 400)
        for dx in (0, -230, 230, -460, 460):
            px = (gx + dx) // t.grid.value * t.grid.value
            for py in ys:
                shapes = [r for r in poly_contact(t, px, py, g.net).rects]
                pad = shapes[0]
                # connect the pad to the gate: extend a stub, or jog sideways on poly
                if g.kind == "n" and pad.y0 > g.rect.y1:
                    shapes.append(Rect("poly", g.rect.x0, g.rect.y1, g.rect.x1, pad.y0 + t.poly_width.value, g.net))
                if g.kind == "p" and pad.y1 < g.rect.y0:
                    shapes.append(Rect("poly", g.rect.x0, pad.y1 - t.poly_width.value, g.rect.x1, g.rect.y0, g.net))
                if not (g.rect.y0 <= py <= g.rect.y1) and g.kind == "through":
                    continue
                if g.kind == "n" and py < g.rect.y0 or g.kind == "p" and py > g.rect.y1:
                    continue
                if dx:
                    h = t.poly_width.value // 2
                    shapes.append(Rect("poly", min(px, g.rect.x0), py - h, max(px, g.rect.x1), py + h, g.net))
                pool = self._near(Rect("x", px - 700, py - 700, px + 700, py + 700), self.fixed)
                if any(self._clash(s, pool) for s in shapes):
                    continue
                mid = (g.rect.y0 + g.rect.y1) // 2 if g.kind == "through" else \
                    (g.rect.y1 if g.kind == "n" else g.rect.y0)
                cost = abs(dx) * 3 + abs(py - mid) * 0.2 + (abs(py - row.pcon_y) * 0.1)
                out.append(Choice(shapes, shapes[2], cost))
        out.sort(key=lambda c: c.cost)
        del lic
        return out

    # ------------------------------------------------------------------ grouping
    def join_neighbours(self) -> list[Rect]:
        """Neighbouring gates on the same net are tied by a short poly bar across the channel
        gap between them (clear of diffusion), so that one contact serves both."""
        t = self.t
        bars: list[Rect] = []
        gs = sorted(self.gates, key=lambda g: g.rect.x0)
        self.group = list(range(len(self.gates)))
        idx = {id(g): k for k, g in enumerate(self.gates)}
        h = t.poly_width.value // 2
        for a, b in zip(gs, gs[1:]):
            if a.net != b.net or b.rect.x0 - a.rect.x1 > 2 * t.poly_space.value + 200:
                continue
            lo, hi = max(a.rect.y0, b.rect.y0), min(a.rect.y1, b.rect.y1)
            done = False
            for y in range(lo + h, hi - h + 1, t.grid.value * 5):
                bar = Rect("poly", a.rect.x1, y - h, b.rect.x0, y + h, a.net)
                if not self._clash(bar, self._near(bar, self.fixed + bars)):
                    bars.append(bar)
                    ga, gb = self.group[idx[id(a)]], self.group[idx[id(b)]]
                    self.group = [ga if x == gb else x for x in self.group]
                    done = True
                    break
            del done
        return bars

    # ------------------------------------------------------------------ search
    def plan(self) -> list[Choice]:
        bars = self.join_neighbours()
        self.fixed = self.fixed + bars
        self.bars = bars
        # one contact per group of joined gates; candidates of all members serve the group
        groups: dict[int, list[int]] = {}
        for k, gid in enumerate(self.group):
            groups.setdefault(gid, []).append(k)
        members = list(groups.values())
        gates = [self.gates[m[0]] for m in members]
        cands = [sorted((c for k in m for c in self.candidates(self.gates[k])),
                        key=lambda c: c.cost) for m in members]
        self._gates_planned = gates
        for g, c in zip(gates, cands):
            if not c:
                self._fail(f"gate {g.net} at x={g.rect.cx} has no legal contact position", [],
                           hot_x=[g.rect.cx], gate=g.net)
        # left to right: contacts only clash with near neighbours, so backtracking stays local
        order = sorted(range(len(gates)), key=lambda k: (gates[k].rect.cx, len(cands[k])))
        conf = self._conflicts(gates, cands)
        chosen: dict[int, Choice] = {}
        steps = [0]
        deepest = [0]
        # live[k]: candidates of gate k still compatible with every choice made so far
        live = [np.ones(len(c), dtype=bool) for c in cands]

        def dfs(k: int) -> bool:
            deepest[0] = max(deepest[0], k)
            if k == len(order):
                return True
            gi = order[k]
            for ci in np.nonzero(live[gi])[0].tolist():
                steps[0] += 1
                if steps[0] > MAX_STEPS:
                    return False
                # forward check: every later gate near this one keeps a legal contact
                saved = []
                dead = False
                for gj, m in conf[gi].items():
                    if gj in chosen:
                        continue
                    new = live[gj] & ~m[ci]
                    saved.append((gj, live[gj]))
                    live[gj] = new
                    if not new.any():
                        dead = True
                        break
                if not dead:
                    chosen[gi] = cands[gi][ci]
                    if dfs(k + 1):
                        return True
                    del chosen[gi]
                for gj, old in reversed(saved):
                    live[gj] = old
            return False

        if not dfs(0):
            stuck = gates[order[min(deepest[0], len(order) - 1)]]
            placed = [s for c in chosen.values() for s in c.shapes]
            self._fail(f"no conflict-free set of gate contacts within {MAX_STEPS} trials "
                       f"({len(gates)} gate groups; stuck at {stuck.net} x={stuck.rect.cx})",
                       placed, hot_x=[stuck.rect.cx])
        out = [chosen[k] for k in range(len(gates))]
        if bars:   # the joining bars travel with the first contact
            out[0] = Choice(out[0].shapes + bars, out[0].li, out[0].cost)
        return out

    def _conflicts(self, gates: list[Gate], cands: list[list[Choice]]):
        """conf[i][j][a, b]: candidate a of gate group i clashes with candidate b of group j
        (the same spacing tests as _clash, for all pairs of near groups at once)."""
        t = self.t
        sp = {"poly": t.poly_space.value, "li1": t.li_space.value, "licon": t.licon_space.value}
        arr = []
        for cs in cands:
            per = {}
            for L in sp:
                k = max(1, max(sum(1 for s in c.shapes if s.layer == L) for c in cs))
                a = np.full((len(cs), k, 4), np.nan)
                for ci, c in enumerate(cs):
                    for si, s in enumerate([s for s in c.shapes if s.layer == L]):
                        a[ci, si] = (s.x0, s.y0, s.x1, s.y1)
                per[L] = a
            arr.append(per)
        box = []
        for cs in cands:
            sh = [s for c in cs for s in c.shapes]
            box.append((min(s.x0 for s in sh), max(s.x1 for s in sh)))
        reach = max(sp.values())
        conf: list[dict[int, np.ndarray]] = [dict() for _ in cands]
        for i in range(len(cands)):
            for j in range(i + 1, len(cands)):
                if box[j][0] - box[i][1] >= reach or box[i][0] - box[j][1] >= reach:
                    continue
                same = gates[i].net == gates[j].net
                m = np.zeros((len(cands[i]), len(cands[j])), dtype=bool)
                for L, s_ in sp.items():
                    A = arr[i][L][:, :, None, None, :]
                    B = arr[j][L][None, None, :, :, :]
                    dx = np.maximum(0, np.maximum(A[..., 0] - B[..., 2], B[..., 0] - A[..., 2]))
                    dy = np.maximum(0, np.maximum(A[..., 1] - B[..., 3], B[..., 1] - A[..., 3]))
                    g = np.hypot(dx, dy)
                    with np.errstate(invalid="ignore"):
                        bad = g < s_
                        if same:   # one net: touching shapes are one piece (contacts coincide)
                            if L == "licon":
                                eq = np.all(A == B, axis=-1)
                                bad &= ~eq
                            else:
                                bad &= ~(g == 0)
                    m |= bad.any(axis=(1, 3))
                if m.any():
                    conf[i][j] = m
                    conf[j][i] = m.T
        return conf

    def _fail(self, msg, placed, hot_x=None, gate=None):
        import os
        os.makedirs(self.dump_dir, exist_ok=True)
        p = dump(self.fixed + placed, f"{self.dump_dir}/{self.cell}.pads.json",
                 {"gates": [[g.net, g.kind, g.rect.x0, g.rect.y0, g.rect.x1, g.rect.y1]
                            for g in self.gates]})
        err = StageError("pads", f"{self.cell}: {msg}", p)
        err.hot_x = hot_x or []   # where the caller may widen the cell
        err.gate = gate           # set when one gate has no contact position at all
        raise err


def plan_contacts(cell: str, width: int, fixed: list[Rect], gates: list[Gate],
                  tech: Tech = SKY130, row: Row = ROW) -> list[tuple[str, Choice]]:
    """(net, contact) per group of gates; the bars joining gates ride on the first contact."""
    p = Planner(tech, row, width, fixed, gates, cell)
    out = p.plan()
    return [(g.net, c) for g, c in zip(p._gates_planned, out)]

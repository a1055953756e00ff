"""In-process geometry lint: width and spacing of li1, met1 and poly by morphology.

Same-net width and notch checks run on a 5 nm raster (exact for the kit's grid, and free of
the trouble polygon offsets have with holes); spacing between nets on polygons.

Not a sign-off check (Magic and the kit's KLayout deck are): a fast screen that lets the
synthesiser reject its own output and try its next option before writing anything.
  width:   a shape minus its opening (shrink by w/2, grow back) is its part narrower than w;
  spacing: a net's shapes after closing (grow by s/2, shrink back) minus themselves are its
           notches narrower than s; two nets whose shapes grown by s/2 overlap are too close.
"""
from __future__ import annotations

from collections import defaultdict
from dataclasses import dataclass

import gdstk

from .geom import Rect
from .tech import SKY130, Tech

RULES = {"li1": ("li_width", "li_space"), "met1": ("m1_width", "m1_space"),
         "poly": ("poly_width", "poly_space")}
EPS = 1   # nm: a hair under the rule, so that shapes exactly at the rule pass


@dataclass
class Violation:
    rule: str
    layer: str
    net: str
    x: int
    y: int
    box: tuple | None = None   # the region to fill, for a hole

    def __str__(self):
        return f"{self.rule} on {self.layer} ({self.net}) at ({self.x}, {self.y}) nm"


def _polys(rs: list[Rect]):
    return gdstk.boolean([gdstk.rectangle((r.x0, r.y0), (r.x1, r.y1)) for r in rs], [], "or")


def _where(polys) -> tuple[int, int]:
    (x0, y0), (x1, y1) = polys[0].bounding_box()
    return int((x0 + x1) / 2), int((y0 + y1) / 2)


def lint(rects: list[Rect], tech: Tech = SKY130, layers=("li1", "met1", "poly")) -> list[Violation]:
    out: list[Violation] = []
    for L in layers:
        wr, sr = (getattr(tech, n) for n in RULES[L])
        w, s = wr.value, sr.value
        bynet: dict[str, list[Rect]] = defaultdict(list)
        for r in rects:
            if r.layer == L:
                bynet[r.net or "?"].append(r)
        merged = {n: _polys(rs) for n, rs in bynet.items()}
        grown = {}
        for n, ps in merged.items():
            if not ps:
                continue
            hole = tech.m1_hole_area if L == "met1" else None
            for rule, where, *box in _raster_checks(bynet[n], w, s, tech.grid.value,
                                                    hole.value if hole else None):
                name = {"w": wr.name, "s": sr.name, "h": hole.name if hole else ""}[rule]
                out.append(Violation(name, L, n, *where, box=box[0] if box else None))
            for p in ps:   # a corner-to-corner pinch splits the eroded shape
                core = gdstk.offset(p, -(w / 2 - EPS), join="miter")
                if len(core) > 1:
                    a, b = _bbox(core[:1]), _bbox(core[1:2])
                    out.append(Violation(wr.name, L, n, int((a[2] + b[0]) / 2), int((a[3] + b[1]) / 2)))
            gr = [gdstk.offset(p, s / 2 - EPS, join="round", tolerance=0.5) for p in ps]
            for i in range(len(gr)):           # separate pieces of one net, too close
                for j in range(i + 1, len(gr)):
                    if _bb_overlap(_bbox(gr[i]), _bbox(gr[j])):
                        hit = gdstk.boolean(gr[i], gr[j], "and")
                        if hit:
                            out.append(Violation(sr.name, L, n, *_where(hit)))
            grown[n] = gdstk.offset(ps, s / 2 - EPS, join="round", tolerance=0.5, use_union=True)
        names = sorted(grown)
        for i, a in enumerate(names):
            ba = _bbox(grown[a])
            for b in names[i + 1:]:
                if a in ("?",) and b in ("?",):
                    continue
                if not _bb_overlap(ba, _bbox(grown[b])):
                    continue
                hit = gdstk.boolean(grown[a], grown[b], "and")
                if hit:
                    out.append(Violation(sr.name, L, f"{a}/{b}", *_where(hit)))
    return out


def _box_any(m, a: int, b: int):
    """Dilation by a window reaching a pixels back and b forward, on both axes."""
    import numpy as np
    out = m
    for axis in (0, 1):
        c = np.cumsum(np.pad(out.astype(np.int32), [(1, 0) if k == axis else (0, 0) for k in (0, 1)]), axis=axis)
        n = out.shape[axis]
        idx = np.arange(n)
        hi = np.minimum(idx + b + 1, n)
        lo = np.maximum(idx - a, 0)
        s = np.take(c, hi, axis=axis) - np.take(c, lo, axis=axis)
        out = s > 0
    return out


def _erode(m, a: int, b: int):
    return ~_box_any(~m, a, b)


def _holes(rs: list[Rect], frame, g: int, min_area: int):
    """(x, y, x1, y1) pixel boxes of the enclosed holes smaller than min_area nm^2, from
    polygons: the free parts of the frame that do not reach its border are the holes (exact on
    the 5 nm grid; the raster flood fill this replaces took minutes on a flip-flop)."""
    x0, y0, x1, y1 = frame
    metal = gdstk.boolean([gdstk.rectangle((r.x0, r.y0), (r.x1, r.y1)) for r in rs], [], "or")
    free = gdstk.boolean(gdstk.rectangle((x0, y0), (x1, y1)), metal, "not")
    out = []
    for p in free:
        (a, b), (c, d) = p.bounding_box()
        if a <= x0 or b <= y0 or c >= x1 or d >= y1:
            continue          # reaches the border: outside, not a hole
        if p.area() < min_area:
            out.append((int(round(a - x0)) // g, int(round(b - y0)) // g,
                        int(round(c - x0)) // g, int(round(d - y0)) // g))
    return sorted(out)


def _raster_checks(rs: list[Rect], w: int, s: int, g: int, hole_area: int | None = None):
    """(rule, (x, y)) for the first too-narrow spot ('w') and the first notch narrower than
    the spacing ('s') of one net's shapes, on a raster of pitch g with a margin."""
    import numpy as np
    x0 = min(r.x0 for r in rs) - s - g
    y0 = min(r.y0 for r in rs) - s - g
    x1 = max(r.x1 for r in rs) + s + g
    y1 = max(r.y1 for r in rs) + s + g
    m = np.zeros(((x1 - x0) // g, (y1 - y0) // g), dtype=bool)
    for r in rs:
        m[(r.x0 - x0) // g:(r.x1 - x0) // g, (r.y0 - y0) // g:(r.y1 - y0) // g] = True
    out = []
    kw = w // g                       # a square of the minimum width must fit (opening)
    a, b = (kw - 1) // 2, kw - 1 - (kw - 1) // 2
    opened = _box_any(_erode(m, a, b), b, a)
    thin = m & ~opened
    if thin.any():
        i, j = np.argwhere(thin)[0]
        out.append(("w", (int(x0 + i * g), int(y0 + j * g))))
    ks = s // g - 1                   # gaps narrower than the spacing close (closing)
    a, b = (ks - 1) // 2, ks - 1 - (ks - 1) // 2
    closed = _erode(_box_any(m, a, b), b, a)
    notch = closed & ~m
    if notch.any():
        i, j = np.argwhere(notch)[0]
        out.append(("s", (int(x0 + i * g), int(y0 + j * g))))
    if hole_area:
        for i0, j0, i1, j1 in _holes(rs, (x0, y0, x1, y1), g, hole_area):
            out.append(("h", (int(x0 + (i0 + i1) // 2 * g), int(y0 + (j0 + j1) // 2 * g)),
                        (int(x0 + i0 * g), int(y0 + j0 * g), int(x0 + i1 * g), int(y0 + j1 * g))))
    return out


def _bbox(ps):
    xs0, ys0, xs1, ys1 = [], [], [], []
    for p in ps:
        (x0, y0), (x1, y1) = p.bounding_box()
        xs0.append(x0), ys0.append(y0), xs1.append(x1), ys1.append(y1)
    return min(xs0), min(ys0), max(xs1), max(ys1)


def _bb_overlap(a, b) -> bool:
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def repair(rects: list[Rect], tech: Tech = SKY130, rounds: int = 12) -> tuple[list[Rect], list[Violation]]:
    """Patch one-net width and notch violations with a small block of the net's own layer
    where that keeps clear of every other net; returns the shapes and what is left."""
    from .finish import _conflict
    out = list(rects)
    left = lint(out, tech)
    for _ in range(rounds):
        fixable = [v for v in left if "/" not in v.net and v.net != "?"]
        if not fixable:
            break
        progress = False
        for v in fixable:
            if v.box:   # a small hole in a net's metal: fill it
                out = out + [Rect(v.layer, *v.box, v.net)]
                progress = True
                break
            wr, _sr = (getattr(tech, n) for n in RULES[v.layer])
            w = wr.value
            g = tech.grid.value
            cx, cy = v.x // g * g, v.y // g * g
            for dx0, dy0, dx1, dy1 in ((w, w, w, w), (w, w // 2, w, w // 2), (w // 2, w, w // 2, w),
                                       (2 * w, w, 2 * w, w), (w, 2 * w, w, 2 * w)):
                patch = Rect(v.layer, cx - dx0 // 2 // g * g, cy - dy0 // 2 // g * g,
                             cx + dx1 // 2 // g * g + g, cy + dy1 // 2 // g * g + g, v.net)
                if _conflict(patch, out, tech):
                    continue
                trial = out + [patch]
                after = lint(trial, tech, layers=(v.layer,))
                before = [x for x in left if x.layer == v.layer]
                if len(after) < len(before):
                    out = trial
                    progress = True
                    break
            if progress:
                break
        left = lint(out, tech)
        if not progress:
            break
    return out, left

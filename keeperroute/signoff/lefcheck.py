"""LEF against GDS: every pin shape of the abstract lies on the layout's own conductor of
that pin.

The block router trusts the LEF alone, so a pin rectangle that does not sit on the net it
names (moved, stale, on the wrong layer) is a short or an open in every block.  The check
reads the GDS with gdstk and the LEF with a small parser (only what the writer emits:
MACRO, SIZE, PIN, LAYER, RECT) and fails when

* the LEF's pins are not the GDS's labelled pins (a pin missing or extra on either side);
* SIZE differs from the GDS prBoundary;
* a pin rectangle on li1/met1/met2/nwell is not covered by that layer's drawing of the
  pin's own net: the conductors joined (through licon, mcon, via, source/drain diffusion
  and poly) to the shape that carries the pin's label (pwell pins: the pwell pin shapes,
  since the kit draws no pwell).

Layer numbers come from ``keeperroute.tech.LAYERS``.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from ..tech import LAYERS

# LEF layer -> (shape layer the rectangle must lie on, label layer carrying the pin name)
_SHAPES = {
    "li1": (LAYERS["li1"], LAYERS["li1.label"]),
    "met1": (LAYERS["met1"], LAYERS["met1.label"]),
    "met2": (LAYERS["met2"], LAYERS["met2.label"]),
    "nwell": (LAYERS["nwell"], LAYERS["nwell.label"]),
    "pwell": (LAYERS["pwell.pin"], LAYERS["pwell.label"]),
}
_TOL = 1e-4   # um: below the 5 nm grid, so only float noise of the parsed numbers is absorbed


@dataclass
class LefMacro:
    name: str
    size: tuple[float, float] = (0.0, 0.0)
    pins: dict[str, list[tuple[str, tuple[float, float, float, float], int]]] = \
        field(default_factory=dict)   # pin -> [(layer, (x0, y0, x1, y1), line)]


def read_lef(path: Path | str, macro: str) -> LefMacro:
    """The MACRO ``macro`` of a LEF file (raises ValueError naming the file when absent)."""
    m: LefMacro | None = None
    pin = layer = None
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        t = line.split()
        if not t:
            continue
        if t[0] == "MACRO":
            m = LefMacro(t[1]) if t[1] == macro else None
        elif m is None:
            continue
        elif t[0] == "SIZE":
            m.size = (float(t[1]), float(t[3]))
        elif t[0] == "PIN":
            pin = t[1]
            m.pins.setdefault(pin, [])
        elif t[0] == "END" and len(t) > 1 and t[1] == pin:
            pin = layer = None
        elif t[0] == "LAYER" and pin:
            layer = t[1]
        elif t[0] == "RECT" and pin:
            x0, y0, x1, y1 = (float(v) for v in t[1:5])
            m.pins[pin].append((layer, (x0, y0, x1, y1), n))
        elif t[0] == "END" and len(t) > 1 and t[1] == macro:
            return m
    raise ValueError(f"{path}: no complete MACRO {macro}")


def _merged(cell: gdstk.Cell, ld: tuple[int, int]) -> list[gdstk.Polygon]:
    polys = [p for p in cell.polygons if (p.layer, p.datatype) == ld]
    return gdstk.boolean(polys, [], "or") if polys else []


def _touches(poly: gdstk.Polygon, pt: tuple[float, float]) -> bool:
    """Is ``pt`` inside or on the edge of ``poly``?"""
    if poly.contain(pt):
        return True
    d = _TOL
    return bool(gdstk.boolean(poly, gdstk.rectangle((pt[0] - d, pt[1] - d),
                                                     (pt[0] + d, pt[1] + d)), "and",
                              precision=1e-6))


class _Conductors:
    """The layout's conductors and what joins them: li1, met1, met2 and poly regions,
    source/drain diffusion (diff minus poly); licon joins li1 to diffusion or poly, mcon li1
    to met1, via met1 to met2.  nwell and the pwell pin shape stand alone."""

    LINKS = (("licon", "li1", "sd"), ("licon", "li1", "poly"), ("mcon", "li1", "met1"),
             ("via", "met1", "met2"))

    def __init__(self, cell: gdstk.Cell):
        self.regions: dict[tuple[int, int], list[gdstk.Polygon]] = {}
        for ld in {v[0] for v in _SHAPES.values()} | {LAYERS["poly"]}:
            self.regions[ld] = _merged(cell, ld)
        # the kit draws no pwell: it is the cell's area outside the n-well
        bnd = _merged(cell, LAYERS["prBoundary"])
        nw = self.regions[LAYERS["nwell"]]
        self.regions[_SHAPES["pwell"][0]] = gdstk.boolean(bnd, nw, "not") if nw else bnd
        diff = _merged(cell, LAYERS["diff"])
        poly = self.regions[LAYERS["poly"]]
        sd = gdstk.boolean(diff, poly, "not") if diff and poly else diff
        self.regions[("sd",)] = sd
        self.parent: dict[tuple, tuple] = {}
        key = {"li1": LAYERS["li1"], "met1": LAYERS["met1"], "met2": LAYERS["met2"],
               "poly": LAYERS["poly"], "sd": ("sd",)}
        for cut, a, b in self.LINKS:
            for cp in [p for p in cell.polygons if (p.layer, p.datatype) == LAYERS[cut]]:
                c = cp.bounding_box()
                mid = ((c[0][0] + c[1][0]) / 2, (c[0][1] + c[1][1]) / 2)
                ra = self._at(key[a], mid)
                rb = self._at(key[b], mid)
                if ra is not None and rb is not None:
                    self._union(ra, rb)

    def _at(self, ld, pt):
        for i, r in enumerate(self.regions.get(ld, [])):
            if r.contain(pt):
                return (ld, i)
        return None

    def _find(self, k):
        while self.parent.get(k, k) != k:
            k = self.parent[k]
        return k

    def _union(self, a, b):
        self.parent[self._find(a)] = self._find(b)

    def net_of(self, ld, pt) -> set:
        """Roots of the regions of layer ``ld`` that the point touches."""
        return {self._find((ld, i)) for i, r in enumerate(self.regions.get(ld, []))
                if _touches(r, pt)}

    def shapes_in(self, ld, roots: set) -> list[gdstk.Polygon]:
        return [r for i, r in enumerate(self.regions.get(ld, []))
                if self._find((ld, i)) in roots]


def check_lef(lef: Path | str, gds: Path | str, cell: str) -> list[str]:
    """Problems of ``lef`` against ``gds`` for ``cell`` (empty list: they agree)."""
    m = read_lef(lef, cell)
    lib = gdstk.read_gds(str(gds))
    tops = [c for c in lib.cells if c.name == cell]
    if not tops:
        return [f"{gds}: no cell {cell}"]
    c = tops[0].copy(cell + "_flat").flatten()
    probs: list[str] = []
    bnd = [p for p in c.polygons if (p.layer, p.datatype) == LAYERS["prBoundary"]]
    if bnd:
        (x0, y0), (x1, y1) = bnd[0].bounding_box()
        if abs((x1 - x0) - m.size[0]) > _TOL or abs((y1 - y0) - m.size[1]) > _TOL:
            probs.append(f"{lef}: SIZE {m.size[0]:.3f} x {m.size[1]:.3f} != GDS prBoundary "
                         f"{x1 - x0:.3f} x {y1 - y0:.3f}")
    else:
        probs.append(f"{gds}: {cell} has no prBoundary")
    labels: dict[str, list[tuple[tuple[int, int], tuple[float, float]]]] = {}
    for lb in c.labels:
        labels.setdefault(lb.text, []).append(((lb.layer, lb.texttype), tuple(lb.origin)))
    for p in sorted(set(labels) - set(m.pins)):
        probs.append(f"{lef}: GDS pin label {p} has no LEF PIN")
    cond = _Conductors(c)
    for pin, rects in sorted(m.pins.items()):
        if pin not in labels:
            probs.append(f"{lef}: PIN {pin} has no label in {gds}")
            continue
        if not rects:
            probs.append(f"{lef}: PIN {pin} has no RECT")
        # the pin's net: every conductor joined to a shape its label sits on
        roots: set = set()
        for ld_lab, o in labels[pin]:
            for shape, lab in _SHAPES.values():
                if lab == ld_lab:
                    roots |= cond.net_of(shape, o)
        for layer, (x0, y0, x1, y1), line in rects:
            if layer not in _SHAPES:
                probs.append(f"{lef}:{line}: PIN {pin} on layer {layer}, which the check "
                             "does not know")
                continue
            own = cond.shapes_in(_SHAPES[layer][0], roots)
            rect = gdstk.rectangle((x0 + _TOL, y0 + _TOL), (x1 - _TOL, y1 - _TOL))
            left = gdstk.boolean(rect, own, "not", precision=1e-6) if own else [rect]
            if left:
                what = "no shape of its net on that layer" if not own else \
                    f"{sum(p.area() for p in left):.4f} um^2 off its net's shapes"
                probs.append(f"{lef}:{line}: PIN {pin} RECT {x0:.3f} {y0:.3f} {x1:.3f} "
                             f"{y1:.3f} on {layer}: {what} in {gds}")
    return probs


def move_pin(lef: Path | str, cell: str, pin: str, dx: float, dy: float,
             out: Path | str) -> Path:
    """A copy of ``lef`` with every RECT of ``pin`` in ``cell`` moved by (dx, dy) um
    (a damage: the check above must catch it)."""
    text = Path(lef).read_text().splitlines()
    inside = inpin = False
    for i, line in enumerate(text):
        t = line.split()
        if t[:1] == ["MACRO"]:
            inside = t[1] == cell
        elif inside and t[:1] == ["PIN"]:
            inpin = t[1] == pin
        elif inside and inpin and t[:1] == ["RECT"]:
            x0, y0, x1, y1 = (float(v) for v in t[1:5])
            ind = re.match(r"\s*", line).group(0)
            text[i] = (f"{ind}RECT {x0 + dx:.3f} {y0 + dy:.3f} {x1 + dx:.3f} "
                       f"{y1 + dy:.3f} ;")
    Path(out).write_text("\n".join(text) + "\n")
    return Path(out)

"""The low-supply (VDDL) n-well island of a two-supply cell in one 2.72 um row.

A pfet whose body is a second power domain (VDDL) cannot sit in the row's VPWR n-well. It gets
an n-well island of its own, in the lower half of the row, with its own VDDL n-tap (the one tap
a cell may hold: no kit tap cell can reach that well):

    y:  pdiff from just above the implant the row below puts into this cell (nsdm of a
        mirrored neighbour reaches row.nsdm_y0 below the boundary, so above -nsdm_y0 +
        nsd.5a), ISLAND_BAND high; island = pdiff + difftap.8, reaching down to nwell.2a
        above the VPWR well of the mirrored row below (a copy of this cell mirrored below
        puts its island on the same x: the two islands merge across the VGND boundary).
    x:  at least nwell.2a from the wells that abutting cells put 0.19 um into this cell.
    VPWR well: cut back nwell.2a around the island; its left and right parts stay joined by
        a strip above the island (nwell.2a above it, nwell.1 high, reaching past the top
        edge into the n-well that the mirrored row above always has there), so that the
        kit's tap cells between cells still tap all of it.
    x, inside the island: [difftap.10][n-tap][difftap.3 / implant split][pdiff fingers][difftap.8]

Around the island the row's pfets keep nwell.2a + difftap.8 and its nfets difftap.9, so the
placement is split into a left and a right part between which the island goes.

VDDL: every VDDL source contact and the tap carry an mcon to a met1 bar across the island,
with a via to a met2 shape: the VDDL pin (LEF and GDS) is on that met2, never on the rails.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field, replace

from .annotate import Annotation
from .devices import contact_row, mcon, via1
from .errors import StageError
from .fold import Finger
from .geom import Rect, box
from .netlist import Device, Subckt
from .pads import Gate
from .place import Column, Placement
from .tech import ROW, SKY130, Row, Tech

ISLAND_BAND = 500   # nm: finger height of the island pfets (a layout choice, not a rule: the
                    # strip over the island must stay nwell.2a clear of the mirrored row's island)
MAX_SPLITS = 4      # split positions tried per placement (best first)
CROSS_NM = 1380     # a row net crossing the island costs as much as three sites of width


def island_domain(ann: Annotation) -> str | None:
    """The second power domain that needs an island (None for a single-supply cell)."""
    low = [d for d in ann.domains.values() if d.kind == "power" and d.route != "rail"]
    if not low:
        return None
    if len(low) > 1:
        raise StageError("island", f"{ann.cell}: more than one low supply "
                         f"({', '.join(d.name for d in low)}); one island per cell")
    d = low[0]
    if d.route != "met2":
        raise StageError("island", f"{ann.cell}: supply {d.name} route {d.route!r}: only met2 "
                         "entry of a low supply is implemented")
    return d.name


def split_devices(sub: Subckt, ann: Annotation) -> tuple[list[Device], list[Device], str | None]:
    """(row devices, island devices, island net): pfets with their body on the low supply go
    to the island."""
    net = island_domain(ann)
    if net is None:
        return list(sub.devices), [], None
    isl = [d for d in sub.devices if d.kind == "p" and d.b == net]
    for d in sub.devices:
        if d.kind == "p" and d.b not in (net, "VPB"):
            raise StageError("island", f"{d.name}: pfet body {d.b} is neither VPB nor {net}")
        if d.kind == "n" and d.b == net:
            raise StageError("island", f"{d.name}: nfet body on {net}")
    if not isl:
        return list(sub.devices), [], None
    return [d for d in sub.devices if d not in isl], isl, net


@dataclass
class Island:
    net: str
    fingers: list[Finger]
    tech: Tech = SKY130
    row: Row = ROW
    wx0: int = 0            # left edge of the island well (set by insert)
    cell_width: int = 0
    pin: Rect | None = None
    shapes: list[Rect] = field(default_factory=list)

    # ---------------------------------------------------------------- geometry (relative)
    def _end(self) -> int:
        t = self.tech
        return max(t.licon_space_gate.value + t.licon.value + t.diff_encl_licon.value,
                   t.diff_ext_gate.value)

    @property
    def tap_w(self) -> int:
        return self.tech.licon.value + 2 * self.tech.tap_encl_licon.value

    @property
    def pd_rel(self) -> int:
        """x of the pdiff's left end, relative to the island's left edge."""
        t = self.tech
        split = max(t.tap_space_diff.value, 2 * t.sdm_encl_diff.value)
        return t.nwell_encl_ntap.value + self.tap_w + split

    def gate_pitch(self) -> int:
        t = self.tech
        return self.fingers[0].l + 2 * t.licon_space_gate.value + t.licon.value

    @property
    def pd_w(self) -> int:
        n = len(self.fingers)
        return 2 * self._end() + n * self.fingers[0].l + (n - 1) * (self.gate_pitch() - self.fingers[0].l)

    @property
    def width(self) -> int:
        return self.pd_rel + self.pd_w + self.tech.nwell_encl_pdiff.value

    def ys(self) -> dict[str, int]:
        t, row = self.tech, self.row
        pd0 = -row.nsdm_y0 + t.sdm_encl_diff.value
        pd1 = pd0 + max(f.w for f in self.fingers)
        wy0 = min(pd0 - t.nwell_encl_pdiff.value, t.nwell_space.value - row.nwell_y0)
        wy1 = pd1 + t.nwell_encl_pdiff.value
        wy0 = min(wy0, wy1 - t.nwell_width.value)
        strip0 = wy1 + t.nwell_space.value
        strip1 = max(row.nwell_y1, strip0 + t.nwell_width.value)
        return {"pd0": pd0, "pd1": pd1, "wy0": wy0, "wy1": wy1, "strip0": strip0,
                "strip1": strip1}

    @property
    def wx1(self) -> int:
        return self.wx0 + self.width

    @property
    def cut(self) -> tuple[int, int]:
        """x range where the VPWR well is cut back (below the strip)."""
        s = self.tech.nwell_space.value
        return self.wx0 - s, self.wx1 + s

    # ---------------------------------------------------------------- device geometry
    def add_devices(self, dev, terms, gates: list[Gate]) -> None:
        t, row = self.tech, self.row
        y = self.ys()
        pd0, pd1 = y["pd0"], y["pd1"]
        fs = self.fingers
        if len({f.w for f in fs}) > 1 or len({f.l for f in fs}) > 1:
            raise StageError("island", f"island fingers of unequal size: {[(f.w, f.l) for f in fs]}")
        for a, b in zip(fs, fs[1:]):
            if a.right != b.left:
                raise StageError("island", f"island fingers {a.dev}/{b.dev} do not share diffusion")
        x0 = self.wx0
        R = dev.rects
        R.append(Rect("nwell", x0, y["wy0"], self.wx1, y["wy1"], self.net))
        # the VDDL n-tap
        e = t.nwell_encl_ntap.value
        tx0, tx1 = x0 + e, x0 + e + self.tap_w
        tcx = (tx0 + tx1) // 2
        R.append(Rect("tap", tx0, pd0, tx1, pd1, self.net))
        keep = row.rail_li_half + t.li_space.value
        tap_row = contact_row(t, tcx, pd0, pd1, self.net, None, keep, row.height - keep)
        R.extend(tap_row.rects)
        # pdiff and gates
        pdx0 = x0 + self.pd_rel
        pdx1 = pdx0 + self.pd_w
        R.append(Rect("diff", pdx0, pd0, pdx1, pd1, "p"))
        end, l = self._end(), fs[0].l
        sg, lic = t.licon_space_gate.value, t.licon.value
        gx = [pdx0 + end + k * self.gate_pitch() for k in range(len(fs))]
        # the gates are joined by a poly bar above the pdiff; their one contact is planned on
        # a stub right of the pdiff (nothing over the drains: they leave upwards on li1)
        if len({f.gate for f in fs}) > 1:
            raise StageError("island", "island pfets on different gates")
        by0 = pd1 + t.poly_space_diff.value
        by1 = by0 + t.poly_width.value
        sx0 = pdx1 + t.poly_space_diff.value
        for g in gx:
            R.append(Rect("poly", g, pd0 - t.poly_endcap.value, g + l, by1, fs[0].gate))
        R.append(Rect("poly", gx[0], by0, sx0 + l, by1, fs[0].gate))
        stub = Rect("poly", sx0, by0, sx0 + l, by1, fs[0].gate)
        gates.append(Gate(fs[0].gate, stub, "n"))
        # contacts: left end, between gates, right end
        cxs = [gx[0] - sg - lic // 2] + [g + l + (self.gate_pitch() - l) // 2 for g in gx[:-1]] \
            + [gx[-1] + l + sg + lic // 2]
        nets = [fs[0].left] + [f.right for f in fs]
        g5 = t.grid.value
        supply = []
        for cx, net in zip(cxs, nets):
            cx = cx // g5 * g5
            cr = contact_row(t, cx, pd0, pd1, net, None, keep, row.height - keep)
            R.extend(cr.rects)
            if net == self.net:
                supply.append(cr.terms[0].rect)
            else:
                terms[net].append(cr.terms[0].rect)
        supply.append(next(r for r in tap_row.rects if r.layer == "li1"))
        if not any(n == self.net for n in nets):
            raise StageError("island", f"no island diffusion on {self.net}")
        # VDDL: mcon on every supply strap, a met1 bar across them, a via to the met2 pin
        ybar = max(r.cy for r in supply) // g5 * g5
        ybar = min(min(r.y1 for r in supply) - t.mcon.value // 2,
                   max(max(r.y0 for r in supply) + t.mcon.value // 2, ybar))
        xs = sorted(r.cx for r in supply)
        for cx in xs:
            R.extend(mcon(t, cx, ybar, self.net).rects)
        vh = t.via.value + 2 * t.m1_encl_via.value
        ext = t.mcon.value // 2 + t.m1_encl_mcon_1d.value
        R.append(Rect("met1", xs[0] - ext, ybar - vh // 2, xs[-1] + ext, ybar - vh // 2 + vh,
                      self.net))
        vx = ((xs[0] + xs[1]) // 2) // g5 * g5
        v = via1(t, vx, ybar, self.net)
        R.extend(v.rects)
        m2 = next(r for r in v.rects if r.layer == "met2")
        self.pin = Rect("met2", xs[0] - ext, m2.y0, xs[-1] + ext, m2.y1, self.net)
        R.append(self.pin)

    # ---------------------------------------------------------------- wells and implants
    def finish(self, rects: list[Rect], width: int) -> list[Rect]:
        """Cut the row's VPWR well and nsdm around the island; psdm over the island pdiff."""
        t, row = self.tech, self.row
        y = self.ys()
        nw = Rect("nwell", -row.nwell_x_ext, row.nwell_y0, width + row.nwell_x_ext, row.nwell_y1)
        ns = Rect("nsdm", 0, row.nsdm_y0, width, row.nsdm_y1)
        if nw not in rects or ns not in rects:
            raise StageError("island", "row well/implant shapes not found")
        out = [r for r in rects if r != nw and r != ns]
        c0, c1 = self.cut
        out += self.vpwr_well(width)
        pdx0 = self.wx0 + self.pd_rel
        e = t.sdm_encl_diff.value
        p0, p1 = pdx0 - e, pdx0 + self.pd_w + e
        out += [Rect("nsdm", 0, row.nsdm_y0, p0, row.nsdm_y1),
                Rect("nsdm", p1, row.nsdm_y0, width, row.nsdm_y1),
                Rect("psdm", p0, -row.nsdm_y0, p1, y["pd1"] + e)]
        del c0, c1
        return out

    def vpwr_well(self, width: int) -> list[Rect]:
        row = self.row
        y = self.ys()
        c0, c1 = self.cut
        # the strip runs a shoulder past the cut on both sides, so that the step from the
        # parts' tops (row.nwell_y1) up to the strip's leaves no neck narrower than nwell.1
        d = self.shoulder()
        return [Rect("nwell", -row.nwell_x_ext, row.nwell_y0, c0, row.nwell_y1, "VPB"),
                Rect("nwell", c1, row.nwell_y0, width + row.nwell_x_ext, row.nwell_y1, "VPB"),
                Rect("nwell", c0 - d, y["strip0"], c1 + d, y["strip1"], "VPB")]

    def shoulder(self) -> int:
        """How far the strip runs past the cut (nm): nwell.1 between the parts' top corner
        and the strip's bottom corner."""
        t = self.tech
        dy = self.row.nwell_y1 - self.ys()["strip0"]
        w = t.nwell_width.value
        d = math.ceil(math.sqrt(max(0, w * w - dy * dy))) if dy < w else 0
        return -(-d // t.grid.value) * t.grid.value

    def edge_margin(self) -> int:
        """Least distance from the island well to a cell edge (nm): nwell.2a from the wells
        that abutting cells put into this cell, and, where the strip rises above the row's
        well (above row.nwell_y1, where nothing of a neighbour merges with it at the top row
        of a block), half of nwell.2a from the edge, so that two such strips in abutting
        cells keep nwell.2a."""
        t, row = self.tech, self.row
        s = t.nwell_space.value
        m = row.nwell_x_ext + s
        if self.ys()["strip1"] > row.nwell_y1:
            m = max(m, -(-s // 2) + self.shoulder() + s)
        return -(-m // t.grid.value) * t.grid.value

    def add_pins(self, cell) -> None:
        from .cellgen import Label
        cell.pins["VPB"] = self.vpwr_well(cell.width)
        cell.pins[self.net] = [self.pin]
        cell.directions[self.net], cell.uses[self.net] = "INOUT", "POWER"
        cell.rects.append(self.pin.on("met2.pin"))
        cell.labels.append(Label("met2.label", self.net, self.pin.cx, self.pin.cy))


# -------------------------------------------------------------------- placement
def _ends(cols: list[Column], kind: str, end: int):
    xs = [(c.x - end, c.x + c.l + end) for c in cols if c.finger(kind)]
    if not xs:
        return None, None
    return min(a for a, _ in xs), max(b for _, b in xs)


def insert(pl: Placement, isl: Island, k: int) -> Placement:
    """A copy of the placement with the island between columns k-1 and k (no diffusion shared
    across it), the right part shifted as far as the well rules need."""
    t, row = isl.tech, isl.row
    end = isl._end()
    g5 = t.grid.value
    s, ep, sn = t.nwell_space.value, t.nwell_encl_pdiff.value, t.nwell_space_ndiff.value
    left, right = pl.columns[:k], pl.columns[k:]
    edge = isl.edge_margin()
    wx0 = edge
    _, lp = _ends(left, "p", end)
    _, ln = _ends(left, "n", end)
    if lp is not None:
        wx0 = max(wx0, lp + s + ep)
    if ln is not None:
        wx0 = max(wx0, ln + sn)
    wx0 = -(-wx0 // g5) * g5
    isl = replace(isl, wx0=wx0)
    wx1 = isl.wx1
    rp, _ = _ends(right, "p", end)
    rn, _ = _ends(right, "n", end)
    shift = None
    need = []
    if rp is not None:
        need.append(wx1 + s + ep - rp)
    if rn is not None:
        need.append(wx1 + sn - rn)
    if need:
        shift = -(-max(need) // g5) * g5
    cols = [Column(c.n, c.p, c.x, c.l) for c in left]
    cols += [Column(c.n, c.p, c.x + (shift or 0), c.l) for c in right]
    if right:
        r_end = max(c.x + c.l for c in cols[k:]) + end + row.diff_edge
    else:
        r_end = 0
    w = row.width_for(max(r_end, wx1 + edge))
    shared = {kind: set(v) for kind, v in pl.shared.items()}
    breaks = dict(pl.breaks)
    for kind in ("n", "p"):
        first = next((i for i in range(k, len(cols)) if cols[i].finger(kind)), None)
        if first is not None and first in shared[kind]:
            shared[kind].discard(first)
            breaks[kind] = breaks.get(kind, 0) + 1
    out = Placement(cols, w, shared, breaks, pl.splits, pl.hvt_share)
    out.island = replace(isl, cell_width=w)
    out.island_k = k
    return out


def _wire(pl: Placement) -> int:
    """Span estimate of the nets that join the island to the row (nm)."""
    isl = pl.island
    nets = {f.gate for f in isl.fingers} | {f.left for f in isl.fingers} | {f.right for f in isl.fingers}
    nets.discard(isl.net)
    cx = (isl.wx0 + isl.wx1) // 2
    tot = 0
    for c in pl.columns:
        for f in (c.n, c.p):
            if f and nets & {f.gate, f.left, f.right}:
                tot += abs(c.x - cx)
    return tot


def crossings(pl: Placement) -> int:
    """Signal nets of the row (not the island's own nets, not supplies) with devices on both
    sides of the island: each has to run across it, several um of wire on nodes such as the
    cross-coupled pair of a shifter, whose ratioed fight it slows."""
    k, isl = pl.island_k, pl.island
    own = {f.gate for f in isl.fingers} | {f.left for f in isl.fingers} | {f.right for f in isl.fingers}
    sides: dict[str, set[bool]] = {}
    for i, c in enumerate(pl.columns):
        for f in (c.n, c.p):
            if f:
                for n in (f.gate, f.left, f.right):
                    sides.setdefault(n, set()).add(i < k)
    return sum(1 for n, s in sides.items()
               if len(s) == 2 and n not in own and n not in ("VPWR", "VGND"))


def candidates(pl: Placement, isl: Island) -> list[Placement]:
    """The island inserted at every column boundary; best first by width plus CROSS_NM for
    every net that would have to cross the island, then by the island nets' span."""
    outs = [insert(pl, isl, k) for k in range(len(pl.columns) + 1)]
    outs.sort(key=lambda p: (p.width + CROSS_NM * crossings(p), _wire(p)))
    return outs[:MAX_SPLITS]

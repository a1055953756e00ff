# KLayout macro (klayout -b -r xor_klayout.py -rd kr=A.gds,B.gds -rd kit=KIT.gds -rd out=F.json):
# XOR of diff, poly, li1, met1 (65/66/67/68, datatype 20) of each kr cell against every kit
# cell of the same width, as placed and mirrored in x; writes the smallest XOR per kr cell.
# keeperroute/block/signoff.py (step xor) runs it and cross-checks its own gdstk XOR.
import json

import klayout.db as db

LAYERS = {"diff": (65, 20), "poly": (66, 20), "li1": (67, 20), "met1": (68, 20)}


def boundary(layout, cell):
    for l, d in ((236, 0), (81, 4)):
        li = layout.find_layer(l, d)
        if li is not None:
            r = db.Region(cell.begin_shapes_rec(li))
            if not r.is_empty():
                return r.bbox()
    return None


def regions(layout, cell, box, mirror):
    t = db.ICplxTrans(1.0, 0, False, -box.left, -box.bottom)
    if mirror:
        t = db.ICplxTrans(1.0, 180, True, box.width(), 0) * t
    out = {}
    for name, (l, d) in LAYERS.items():
        li = layout.find_layer(l, d)
        r = db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()
        out[name] = r.merged().transformed(t)
    return out


kit_ly = db.Layout()
kit_ly.read(kit)
by_w = {}
for c in kit_ly.each_cell():
    if c.name.startswith("sky130_fd_sc_hd__"):
        b = boundary(kit_ly, c)
        if b is not None:
            by_w.setdefault(round(b.width() * kit_ly.dbu * 1000), []).append((c, b))
res = []
for path in kr.split(","):
    ly = db.Layout()
    ly.read(path)
    cell = ly.top_cell()
    box = boundary(ly, cell)
    w = round(box.width() * ly.dbu * 1000)
    mine = regions(ly, cell, box, False)
    best = None
    for kc, kb in by_w.get(w, []):
        for mirror in (False, True):
            k = regions(kit_ly, kc, kb, mirror)
            x = {n: (mine[n] ^ k[n]).area() * kit_ly.dbu ** 2 for n in LAYERS}
            tot = sum(x.values())
            if best is None or tot < best[1]:
                best = (kc.name + (" (mirrored)" if mirror else ""), tot, x)
    res.append({"cell": cell.name, "width_um": w / 1000, "compared": len(by_w.get(w, [])),
                "closest": best[0] if best else None,
                "xor_um2": round(best[1], 4) if best else None,
                "equal": bool(best and best[1] == 0)})
with open(out, "w") as f:
    json.dump(res, f, indent=1)
print("KR_XOR_DONE", len(res))

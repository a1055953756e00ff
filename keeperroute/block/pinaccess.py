"""Via access of the cells' li1 pins, from the committed LEF: ``python -m keeperroute.block.pinaccess``.

A standard-cell router (OpenROAD's DRT) reaches an li1 pin through an mcon whose cut lies on
the pin shape, with a met1 landing pad (the tech LEF's L1M1_PR, 0.29 x 0.23 um, or rotated)
at least m1.2 = 0.14 um from every other met1 shape of the cell (OBS, rails, other pins).
This screen lists, for every signal pin, whether such a position exists on a 5 nm grid and,
if not, the met1 shape that blocks the nearest candidate. It explains DRT-0073 in the block.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

from ..char.cellinfo import library_cells

ROOT = Path(__file__).resolve().parents[2]
CUT = 0.17          # mcon
PADS = ((0.145, 0.115), (0.115, 0.145))   # half sizes of L1M1_PR and its rotation
M1_SPACE = 0.14     # m1.2
GRID = 0.005


def parse_lef(path: Path) -> tuple[dict[str, dict], list[tuple]]:
    pins: dict[str, dict] = {}
    obs: list[tuple] = []
    cur, layer, in_obs = None, None, False
    for line in path.read_text().splitlines():
        t = line.split()
        if not t:
            continue
        if t[0] == "PIN":
            cur, in_obs = t[1], False
            pins[cur] = {"li1": [], "met1": [], "dir": None}
        elif t[0] == "DIRECTION" and cur:
            pins[cur]["dir"] = t[1]
        elif t[0] == "END" and len(t) > 1 and t[1] == cur:
            cur = None
        elif t[0] == "OBS":
            in_obs, cur = True, None
        elif t[0] == "LAYER":
            layer = t[1]
        elif t[0] == "RECT":
            r = tuple(float(v) for v in t[1:5])
            if in_obs:
                obs.append((layer, r))
            elif cur and layer in ("li1", "met1"):
                pins[cur][layer].append(r)
    return pins, obs


def _gap(a, b) -> float:
    dx = max(b[0] - a[2], a[0] - b[2], 0.0)
    dy = max(b[1] - a[3], a[1] - b[3], 0.0)
    return (dx * dx + dy * dy) ** 0.5 if dx and dy else max(dx, dy)


def access(cell: str) -> list[dict]:
    pins, obs = parse_lef(ROOT / "lib" / "lef" / f"{cell}.lef")
    out = []
    for pin, p in pins.items():
        if pin in ("VPWR", "VGND", "VPB", "VNB") or not p["li1"]:
            continue
        others = [r for l, r in obs if l == "met1"]
        others += [r for q, pp in pins.items() if q != pin for r in pp["met1"]]
        best = None
        for (x0, y0, x1, y1) in p["li1"]:
            nx = int(round((x1 - x0 - CUT) / GRID))
            ny = int(round((y1 - y0 - CUT) / GRID))
            for i in range(max(nx, 0) + 1):
                for j in range(max(ny, 0) + 1):
                    cx, cy = x0 + CUT / 2 + i * GRID, y0 + CUT / 2 + j * GRID
                    for hx, hy in PADS:
                        pad = (cx - hx, cy - hy, cx + hx, cy + hy)
                        worst = min(((_gap(pad, r), r) for r in others), default=(9.0, None))
                        if best is None or worst[0] > best[0]:
                            best = (worst[0], (round(cx, 3), round(cy, 3)), worst[1])
        ok = best is not None and best[0] >= M1_SPACE - 1e-9
        out.append({"cell": cell, "pin": pin, "direction": p["dir"], "ok": ok,
                    "pin_li1": p["li1"], "best_mcon": best[1] if best else None,
                    "met1_gap_um": round(best[0], 3) if best else None,
                    "blocking_met1": best[2] if best and not ok else None})
    return out


def main(argv: list[str]) -> int:
    bad = 0
    for cell in argv or library_cells():
        for r in access(cell):
            bad += not r["ok"]
            if r["ok"]:
                print(f"ok   {cell}/{r['pin']}: mcon at {r['best_mcon']}, met1 gap "
                      f"{r['met1_gap_um']} um")
            else:
                print(f"FAIL {cell}/{r['pin']} ({r['direction']}): li1 pin {r['pin_li1']}; "
                      f"best mcon at {r['best_mcon']} leaves {r['met1_gap_um']} um < m1.2 "
                      f"{M1_SPACE} um to the cell's met1 {r['blocking_met1']}")
    print(f"pin access: {bad} pin(s) without a via access point")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""lib/report.md: per-cell width, area, transistor count, against the nearest kit cell."""
from __future__ import annotations

import sys

from .cli import all_cells
import json

from .synth import CELLS, ROOT, read_cell

# nearest kit cell and its size (um), from the kit's LEF (sky130_fd_sc_hd)
KIT = {
    "kr_hd__inv_1": ("sky130_fd_sc_hd__inv_1", 1.38),
    "kr_hd__buf_2": ("sky130_fd_sc_hd__buf_2", 1.84),
    "kr_hd__ipdco_2": ("sky130_fd_sc_hd__dfxtp_1", 7.36),
    "kr_hd__isoand_1": ("sky130_fd_sc_hd__lpflow_isobufsrc_1", 2.30),
    "kr_hd__isoor_1": ("sky130_fd_sc_hd__lpflow_inputiso1p_1", 2.30),
    "kr_hd__isolatch_1": ("sky130_fd_sc_hd__lpflow_inputisolatch_1", 5.06),
}
FLOPS = ("epdco", "epcdff", "ipdco")   # every pulsed flip-flop is compared with dfxtp_1
WHY = {
    "kr_hd__inv_1": "Same three sites: the one gate needs a contact column on each side "
                    "and 135 nm diffusion margins at both cell edges (half of difftap.3).",
    "kr_hd__buf_2": "Same four sites: three gate columns; the 0.64 um stage-1 pfet shares "
                    "the VPWR diffusion with a 1.00 um output finger, which costs a stepped "
                    "diffusion (poly.7 + poly.4 = 325 nm between gates) instead of 270 nm.",
    "kr_hd__isoand_1": "Same five sites as the kit's isolation buffer: a NAND2 (SLEEP_B, A) "
                       "and an output inverter, each p/n pair on one gate column.",
    "kr_hd__isoor_1": "Two sites wider than the kit's OR clamp: the NOR's two series "
                      "1.00 um pfets and the 1.00 um output pfet do not share a diffusion "
                      "run with the narrower nfets column for column, so the placement "
                      "needs a stepped diffusion and the router local widening.",
    "kr_hd__isolatch_1": "Two sites wider than the kit's input isolation latch (13 against "
                         "11 sites), 14 devices: an enable inverter, two clocked inverters "
                         "(input and feedback) with their enable devices next to the storage "
                         "node N, the loop inverter and the output inverter.",
}
FLOP_WHY = ("{ratio:.1f}x the kit's master-slave flip-flop: many devices are not in "
            "complementary pairs (keepers, the clocked stack, pass gates), which costs "
            "diffusion breaks, and the long keeper / delay devices (L = 1.0-1.5 um) add their "
            "length; the router then needs local widening in the one gate-contact channel.")


def proof_section() -> list[str]:
    """The proof against the kit at the CI corners, from build/char/proof/<corner>.json
    (written by python -m keeperroute.char.proof, `make proof`)."""
    from .char.corners import CI_CORNERS
    from .char.proof import load, section
    try:
        data = load(list(CI_CORNERS))
    except FileNotFoundError as e:
        raise SystemExit(f"{e}: run make proof first")
    return section(data, "## Proof against the kit")[:-1]


KIT_LSBUF = ("sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1", 6.44, 5.44)   # um, kit LEF
KIT_ISOBUF = ("sky130_fd_sc_hd__lpflow_isobufsrc_1", 2.30, 2.72)
SHIFTERS = ("kr_hd__lsxc_1", "kr_hd__lsxc_2", "kr_hd__lscm_1", "kr_hd__isols_1")
LAYOUT_RECORD = ROOT / "lib" / "twosupply_layout.json"   # written by bench/twosupply.py --layout


def _amp(v) -> str:
    if v is None:
        return "-"
    a = abs(v)
    for unit, k in (("uA", 1e-6), ("nA", 1e-9), ("pA", 1e-12)):
        if a >= k:
            return f"{v / k:.3g} {unit}"
    return f"{v / 1e-15:.3g} fA"


def two_supply(built: dict) -> list[str]:
    """Level shifters against the kit's: area, lowest VDDL and static current, all from the
    RC-extracted layouts (bench/twosupply.py --layout --sweep --static)."""
    rec = json.loads(LAYOUT_RECORD.read_text()) if LAYOUT_RECORD.is_file() else {}
    kn, kw, kh = KIT_LSBUF
    ka = round(kw * kh, 2)
    out = ["", "## Level shifters (two supplies, one 2.72 um row)", "",
           f"Against the kit's double-height {kn} ({kw} x {kh} um = {ka} um2; "
           f"isolating: {KIT_ISOBUF[0]}, {KIT_ISOBUF[1]} x {KIT_ISOBUF[2]} um = "
           f"{KIT_ISOBUF[1] * KIT_ISOBUF[2]:.2f} um2, single supply). Lowest VDDL and static "
           "currents are ngspice runs of each cell's Magic RC extraction "
           "(`python -m bench.twosupply CELLS --layout --sweep --static`, conditions in "
           "docs/twosupply.md; figures kept in lib/twosupply_layout.json). Static current: "
           ".op, gmin 1e-15, VDDL 0.95 V, drawn from VPWR / VDDL.", "",
           "| cell | width um | area um2 | area / kit | lowest VDDL tt / ss | "
           "A high: VPWR / VDDL, tt (ss) | A low: VPWR / VDDL, tt (ss) |",
           "|---|---|---|---|---|---|---|"]
    for c in SHIFTERS:
        meta = ROOT / "build" / "gds" / f"{c}.json"
        m = built.get(c) or (json.loads(meta.read_text()) if meta.exists() else None)
        if m is None:
            out.append(f"| {c} | not built | | | | | |")
            continue
        w = m["width"] / 1000
        a = w * 2.72
        r = rec.get(c, {})
        low = " / ".join(str(r.get(k, {}).get("lowest_vddl", "-")) + " V" for k in ("tt", "ss"))

        def cur(state_a: str) -> str:
            parts = {}
            for k in ("tt", "ss"):
                rows = [x for x in r.get(k, {}).get("static", [])
                        if x["state"].startswith(state_a) and "isolated" not in x["state"]]
                parts[k] = " / ".join(_amp(x["current"]) for x in rows
                                      if x["supply"] in ("VPWR", "VDDL")) or "-"
            return f"{parts['tt']} ({parts['ss']})"
        out.append(f"| {c} | {w:.2f} | {a:.2f} | {a / ka:.2f} | {low} | {cur('A=1')} | "
                   f"{cur('A=0')} |")
    out += ["", "The island costs most of the width: the VDDL pfets' own n-well (with its n-tap) "
            "and, around it, nwell.2a plus difftap.8 where the row's pfets cannot go. lscm_1 "
            "draws its mirror bias (tens of uA) while A is low, by design. The kit's shifter "
            "resolves down to about 0.90 V of low supply (issue 5). Not in the library: "
            "isols_1 signs off (DRC/LVS) but, after layout, resolves only from the VDDL above "
            "(its stated VDDL is 0.95 V); lcipdcopcs_1 lays out at about 20 um, too wide for "
            "the latch-up reach, and is not characterised (sequential with two supplies)."]
    return out


def main() -> int:
    out = ["# keeperroute kr_hd: cell report", "",
           "Generated by `make library` (python -m keeperroute.report). Row height 2.72 um.", "",
           "| cell | width um | area um2 | transistors | fingers | nearest kit cell | kit width um | note |",
           "|---|---|---|---|---|---|---|---|"]
    built = {}
    for name in all_cells():
        sub, ann = read_cell(name)
        meta = ROOT / "build" / "gds" / f"{name}.json"
        if not meta.exists():
            raise SystemExit(f"{meta}: missing (build the cell first: keeperroute build {name})")
        cell = built[name] = json.loads(meta.read_text())
        nf = cell["fingers"]
        kit, kw = KIT.get(name, ("-", None))
        if kw is None and name.removeprefix("kr_hd__").startswith(FLOPS):
            kit, kw = "sky130_fd_sc_hd__dfxtp_1", 7.36
        w = cell["width"] / 1000
        why = WHY.get(name) or (FLOP_WHY.format(ratio=w / kw) if kit.endswith("dfxtp_1") else "")
        out.append(f"| {name} | {w:.2f} | {w * 2.72:.2f} | {len(sub.devices)} | {nf} | {kit} | "
                   f"{kw if kw else '-'} | {why} |")
    out += ["", "## Dynamic nodes", "",
            "Each net the annotation marks `dynamic`: routed length (li1 and met1, nm, the "
            "router's own count) and wire capacitance (fF: every parasitic capacitor on the net "
            "in Magic's RC extraction of the cell, ground and coupling; keeperroute/char/"
            "wirecap.py).", "",
            "| cell | net | li1 nm | met1 nm | wire C fF |", "|---|---|---|---|---|"]
    from .char.wirecap import dynamic_caps
    for name in all_cells():
        sub, ann = read_cell(name)
        cell = built[name]
        dyn = [net for net, role in sorted(ann.roles.items()) if role == "dynamic"]
        caps = dynamic_caps(name, dyn) if dyn else {}
        for net in dyn:
            ln = cell["route_lengths"].get(net, {})
            out.append(f"| {name} | {net} | {ln.get('li1', 0)} | {ln.get('met1', 0)} | "
                       f"{caps[net] * 1e15:.2f} |")
    out += two_supply(built)
    lib = set(all_cells())
    pending = sorted(p.stem for p in CELLS.glob("kr_hd__*.spice") if p.stem not in lib)
    out += ["", "## Designed, not yet in the library", "",
            "Hand-written and simulated before layout (tests/test_prelayout.py, "
            "tests/test_twosupply.py); they join cells/LIBRARY when their layout signs off "
            "(flip-flops: DRC-clean beside two abutting copies between taps, i.e. at most "
            "about 14.7 um wide for the 15 um latch-up reach (LU.2/LU.3); two-supply cells: the VDDL "
            "island, see README).", ""]
    out += [f"- {n}" for n in pending]
    out += [""] + proof_section()
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())

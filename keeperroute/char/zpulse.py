"""Z-pulse check of the ip-DCO-PCS cells (issue 5): the node-Z pulse (pass-transistor AND
of CLK and CKBD, enhanced by P3) captures both a 1 and a 0 at -40, 27 and 125 C, on the
Magic RC netlist.

At each temperature (tt models, 1.80 V: the corners ``ZPULSE_CORNERS`` of corners.py) the
engine's clock-to-output probe (``ff_arc_copy``: capture 0, then a 1, a 0, a repeated 0, a
1 and a repeated 1, at the convention slew and the reference load) is run with Z brought
out of the extracted netlist (``margins.forced_netlist``, its forcing switch left open).
Pass: the engine's capture criterion (``_captured``: Q settles within 5 % of the rail
after each measured edge and never crosses 50 % on the repeated edges), and Z's peak in the
edge that captures the 1 and in the edge that captures the 0 both reach ZPULSE_MIN x VDD
(a pulse that the stack nfet N3 sees).  The peaks are reported: the 1 capture shows the
P3 enhancement (Z lifted toward CKBD), the 0 capture the plain VDD - Vtn pulse.
"""
from __future__ import annotations

import dataclasses
from pathlib import Path

from . import spice
from .cellinfo import library_cells, read_cell
from .engine import CONV_SLEW, _captured, ff_arc_copy, make_job
from .margins import WORK, forced_netlist, net_map, pex_node
from .spice import Copy

ZPULSE_CORNERS = ("tt_n40C_1v80", "tt_027C_1v80", "tt_125C_1v80")
ZPULSE_MIN = 0.3
"""Z must reach this fraction of VDD in both captures."""


def zpulse_cells(cells: list[str] | None = None) -> list[str]:
    return [c for c in (cells or library_cells()) if read_cell(c).base.startswith("ipdcopcs")]


def zpulse(cell: str, corner_name: str, netlist: Path) -> dict:
    """{'ok', 'captured', 'z_peak_1', 'z_peak_0', 'cq_rise', 'cq_fall'} (V, s)."""
    job = make_job(cell, corner_name, netlist, WORK / "zpulse" / cell / corner_name)
    vdd = job.vdd
    m = net_map(cell, netlist)
    if "Z" not in m:
        raise RuntimeError(f"{cell}: node Z not found in the RC netlist")
    wd = WORK / "zpulse" / cell / corner_name
    wd.mkdir(parents=True, exist_ok=True)
    sub, ports = forced_netlist(cell, netlist, {"Z": pex_node(netlist, cell, m["Z"])},
                                wd / "z.spice")
    ctx = dataclasses.replace(job.ctx, cell=sub, netlist=wd / "z.spice", ports=ports,
                              inputs=job.ctx.inputs + ["F_Z", "S_Z"])
    c = ff_arc_copy(job, job.info.outputs[0], CONV_SLEW, job.std_load, "zpulse")
    # the same probe; Z's peak in the window of each measured edge (a1: capture 1,
    # a2: capture 0, from the delay measurements' trigger times)
    a1 = float(c.meas["d1"].split("td=")[1].split()[0])
    a2 = float(c.meas["d2"].split("td=")[1].split()[0])
    meas = dict(c.meas)
    meas["z1"] = f"max v(v_z_%K) from={a1:.6e} to={a1 + 1.0e-9:.6e}"
    meas["z0"] = f"max v(v_z_%K) from={a2:.6e} to={a2 + 1.0e-9:.6e}"
    off = [(0.0, 0.0), (1e-9, 0.0)]
    cz = Copy({**c.inputs, "F_Z": off, "S_Z": off}, c.loads, meas, c.tstop, c.info)
    pool = spice.Pool(ctx, 1)
    try:
        r = pool.run([[cz]], "Z pulse")[0][0]
    finally:
        pool.close()
    cap = _captured(job, cz, r)
    z1, z0 = r.get("z1"), r.get("z0")
    ok = bool(cap and z1 is not None and z0 is not None
              and z1 >= ZPULSE_MIN * vdd and z0 >= ZPULSE_MIN * vdd)
    return {"ok": ok, "captured": bool(cap), "z_peak_1": z1, "z_peak_0": z0,
            "cq_rise": r.get("d1"), "cq_fall": r.get("d2"), "vdd": vdd}

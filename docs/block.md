# The test block (issue 6)

`make block` builds `kr_block`, a pipeline that uses every cell of `cells/LIBRARY`, through
OpenROAD-flow-scripts (sky130hd) to `build/block/final.gds` and signs it off. Routing stops
today at pin access on the kr cells' inputs (below), so `make test` runs (`BLOCK_TEST` in the
Makefile):

- `make blockpre`: the kr block generated and compared with the committed case, ORFS synth
  .. CTS, OpenSTA at both CI corners, simulation of the synthesised netlist, the XOR test;
- `make blocktwin`: the same block with each kr cell replaced by the kit cell of the same
  function (inv_1, buf_2, dfxtp_1) through the whole flow and every route-side check (STA
  with SPEF at both corners, Magic and KLayout DRC, LVS, simulation of the routed netlist),
  so that the flow and its scripts are proven and kept working. It says nothing about the
  kr cells; its report is build/block_twin/report.md.

When the pins are fixed, `BLOCK_TEST` becomes `block` (blocktwin can then go).

## The block (tests/cases/block, generated)

`python -m keeperroute.block.gen` (`make blockgen`) writes the block from the cells'
annotations; `make block` fails if the committed files differ from the generated ones.
Nothing in the generator names a cell:

- every single-supply flip-flop gives two pipeline stages; stages of different types
  alternate (ipdco_2, ipdcopcs_4, ipdco_2, ipdcopcs_4), two bit lanes, one clock `clk`;
- every single-supply combinational cell is placed round-robin in the gaps between stages,
  on both lanes (inv_1 x6, buf_2 x4 today); an extra data input takes the other lane, an
  isolation enable (annotation `isolation = {enable = ...}`) a kit register;
- kit glue: an inverter (lane 0) and an XOR (mixing the lanes) at the input and at the output (Yosys maps them), so that no port drives or is driven by a dont_touch kr cell directly (ORFS could not buffer that port and hold repair failed: RSZ-3009);
- two-supply cells (VDDL) belong to a VDDL island that the block does not have yet:
  `island_part` in `keeperroute/block/gen.py` refuses them (a test checks this) rather than
  leaving them out silently. The island needs a VDDL PDN in `flow/block/` on the layer of
  the cells' VDDL pins and global connections.
- `kr_block_ref.v` is the same netlist written as behaviour from the annotated functions;
  `tb.v` drives random data into the netlist and the reference and compares every cycle
  after the pipeline has filled.
- `dont_touch.tcl` lists the combinational kr cells; `flow/block/keep_on.tcl`
  (`PRE_FLOORPLAN_TCL`, `POST_PDN_TCL`) makes them dont_touch so that `remove_buffers` and
  the resizer keep them, and `keep_off.tcl` (`PRE_PDN_TCL`) lifts it while the PDN stage runs
  `global_connect`, which skips dont_touch instances (ODB-0383: the kept cells would have
  no supply). Flip-flops are never dont_touch (that stops CTS). The Liberty's unique
  `cell_footprint` keeps the resizer from swapping kr cells.
- Floorplan: fixed die 46 x 46 um, core 4.6 5.44 41.4 40.8 (the PDN's met4 straps need
  about 30 um of core; the kit twin would get a smaller die from a utilisation).

## Flow and checks (block.mk, keeperroute/block/signoff.py)

| step | what |
|---|---|
| cts.ok | ORFS synth .. CTS (NUM_CORES = min(3, nproc)), log build/block/log/orfs_cts.log |
| sta_synth_{tt,ss} | OpenSTA, synthesised netlist, ideal clock: setup and hold WNS >= 0, `check_setup -verbose` empty (no unconstrained endpoint, no missing clock), no warning naming a kr cell, every kr flip-flop D with a finite setup and hold slack |
| sim_synth | Icarus, synthesised netlist + kit models (FUNCTIONAL) + lib/verilog/kr_hd.v (`-gspecify`) against the reference |
| xor | diff/poly/li1/met1 of each kr cell XOR every kit cell of the same width, as placed and mirrored, twice: with gdstk booleans and in KLayout's own engine (flow/block/xor_klayout.py, `klayout -b`); fails on an equal (zero XOR) or if the two disagree |
| final.gds | ORFS route .. finish |
| drc_placed | Magic and the kit KLayout deck on the placed block (4_cts.odb + kit fillers, written to GDS from the DEF placements): the cells at abutment in a real placement, before routing; KLayout items are located on the instances they touch |
| sta_route_{tt,ss} | OpenSTA on 6_final.v with OpenROAD's 6_final.spef, propagated clock |
| drc_magic | Magic drc(full), flattened, count = 0 |
| drc_klayout | the kit deck, FEOL+BEOL+off-grid, after copying ORFS pin shapes (xx/16) onto drawing (xx/20) |
| lvs | Magic extraction of final.gds, netgen against `write_verilog -include_pwr_gnd` (taps and fillers removed) with the kit SPICE and every cells/<cell>.spice; unique match, no failure string |
| sim | as sim_synth on the routed 6_final.v |

CI corners: tt = kit tt_025C_1v80 + kr tt_027C_1v80; ss = kit ss_100C_1v60 + kr
ss_125C_1v60 (the kit has no 125 C Liberty).

## Status: routing stops at pin access (cell defect, not a flow setting)

Global routing fails in DRT's pin access (`[ERROR DRT-0073] No access point`) for the data
inputs of all four cells: kr_hd__inv_1/A, kr_hd__buf_2/A, kr_hd__ipdco_2/D,
kr_hd__ipdcopcs_4/D. `python -m keeperroute.block.pinaccess` explains each from the
committed LEF: every input pin is one 0.33 x 0.17 um li1 pad over the poly contact, and the
cell's own met1 runs over it or within m1.2 (0.14 um) of any mcon landing pad (L1M1_PR) whose
cut lies on the pad:

| pin | li1 pin (um) | best mcon | met1 gap | blocking met1 (um) |
|---|---|---|---|---|
| inv_1/A | 0.525 1.080 0.855 1.250 | (0.61, 1.165) | 0.090 | net Y strap 0.815 0.565 0.985 1.840 |
| buf_2/A | 0.305 1.080 0.635 1.250 | (0.39, 1.165) | 0.115 | net B (stage-1 output) 0.620 0.425 0.790 1.275 |
| ipdco_2/D | 6.665 1.160 6.995 1.330 | (6.75, 1.245) | 0 (overlap) | net XB: met1 6.505 0.820 6.675 1.275 and 6.505 1.105 7.545 1.275 over the pin |
| ipdcopcs_4/D | 0.445 1.160 0.775 1.330 | (0.53, 1.245) | 0 (overlap) | net X (the dynamic node): met1 0.315 0.565 0.485 1.615 and 0.315 1.105 1.115 1.275 over the pin |

(Nets from the generator's own rects, `synthesise(cell)`; the LEF has them only as OBS.) On
both flip-flops another net's met1 lies straight over the D pad, on ipdcopcs_4 the dynamic
node X, so a via dropped on the pin would short D to it: no LEF change can fix these; the
layout must move the met1 or the pin.

(The screen also lists the outputs buf_2/X, ipdco_2/Q, ipdcopcs_4/Q, where the blocking met1
is probably the output's own strap, which a LEF OBS cannot say; DRT found access there.)
Allowing li1 as the bottom routing layer does not help: DRT still reports the same pins.
The fix belongs to the generator (pin pads with an mcon landing clear of other-net met1,
same-net met1 declared in the PIN instead of OBS); `make block` then runs to the end, and
`BLOCK_TEST` becomes `block`.

## Status: hvtp.1 at a row boundary (cell defect, found by drc_placed)

The placed block (no routing needed) has one KLayout error, which Magic does not report:
`hvtp.1` (hvtp width < 0.38 um), edge pair (7.27, 13.231-13.6) | (7.36, 13.6-13.969), where
u_ipdco2_0 (kr_hd__ipdco_2, N, at 5.06 10.88) meets the kit `sky130_fd_sc_hd__inv_1` `_0_`
(FS, at 5.98 13.60) of the mirrored row above. The kit's hd cells cover their whole width
with hvtp from y = 1.25 um up to the top edge; the kr flip-flops put 0.51 um hvtp islands
over the keepers that also reach the top edge:

| cell | hvtp boxes touching the top edge (um, cell frame) |
|---|---|
| kr_hd__ipdco_2 | 2.21 1.885 2.72 2.72 and 6.995 1.885 7.505 2.72 |
| kr_hd__ipdcopcs_4 | 1.25 1.885 2.61 2.72 and 10.065 1.885 10.575 2.72 |

Across the row boundary such an island merges with the hvtp of any kit hvt cell above
(or below, mirrored) and leaves a notch narrower than 0.38 um wherever a kit cell edge ends
within 0.38 um of the island's side (here the island's left edge at x = 7.27 and the kit
inv_1's right edge at x = 7.36). The per-cell checks (alone, between taps, 3x3 array of the
cell, beside inv_1 and dfxtp_1 in one row) never put a kit hvt cell in the row above. The fix
belongs to the generator: stop the keeper hvtp 0.38 um below the row edge (hvtp.2 to the
neighbour's hvtp) or run it over the whole cell width at the top, like the kit cells.
Neither this nor the pin access is waived: `make block` fails on both.

## Results (measured 2026-12-16 on this machine, 8 CPUs, NUM_CORES 3)

kr_block (`make -k block`): die 46 x 46 um, core 36.80 x 35.36 um, 29 cells (18 kr: inv_1
x6, buf_2 x4, ipdco_2 x4, ipdcopcs_4 x4; 11 kit: xor2_1 x2, inv_1 x2, clkbuf_4 x3,
clkdlybuf4s50_1 x4) + 15 taps, 33.5 % of the core after CTS. Pre-route STA (ideal clock,
4 ns clock): tt setup WNS +2.806 ns, hold WNS +0.046 ns; ss setup +2.350 ns, hold +0.052 ns;
no unconstrained endpoint, no kr warning, all 8 kr flip-flops with setup and hold checks.
Synthesised netlist simulation: 58 cycles, 0 mismatches. XOR: no kr cell equals a kit cell
(gdstk and KLayout agree; closest: inv_1 -> sky130_fd_sc_hd__inv_1, XOR/union 0.257, 1.275 um2; buf_2 -> buf_2, 0.256;
ipdco_2 -> sedfxtp_1 mirrored, 0.550; ipdcopcs_4 -> sedfxtp_4, 0.567). drc_placed: Magic 0,
KLayout 1 (hvtp.1 above). Routing: DRT-0073 (pin access above); routed STA, merged-GDS DRC,
LVS and routed simulation are not reached.

Kit twin (`make blocktwin`): routed, 22.3 % of the core; post-route STA with SPEF: tt setup
+2.086 ns, hold +0.253 ns; ss setup +1.017 ns, hold +0.596 ns; Magic DRC 0, KLayout DRC 0,
drc_placed 0/0, LVS "Circuits match uniquely" (29 = 29 instances, 34 = 34 nets), routed
simulation 58 cycles, 0 mismatches. A net of the power-aware netlist moved by hand (u_inv1_0
A to another net) makes netgen fail pin matching, which the step reports.

`make blockpre blocktwin` (what make test adds): 2 min 51 s with 8 CPUs, 2 min 35 s with
two (`taskset -c 0,1`, NUM_CORES 2): ORFS is mostly single-threaded here. The sim steps
also run the bench against a damaged reference (lane 0 inverted), which must mismatch.

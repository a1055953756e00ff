# keeperroute

```
make          # set-up (venv in .venv) and build the library: GDS, LEF, Liberty, Verilog, datasheets, report
make test     # set-up and every check CI runs (build, unit tests, characterisation checks, DRC, LVS per cell)
```

keeperroute is a Python layout synthesiser (on gdstk) for SKY130 standard cells on 2.72 um
rows that abut `sky130_fd_sc_hd`: pulsed flip-flops, level shifters and isolation cells, the
circuits that generic generators get wrong. It has its own device primitives and its own
channel router. Library `kr_hd`, cells `kr_hd__<function>_<drive>`.

## Dependencies (all installed by `make` into `.venv`, or already on the machine)

| what | version | how |
|---|---|---|
| Python | 3.11 | `python3.11` on PATH (pyenv) makes `.venv` |
| gdstk | 1.0.2 | pip, from `pyproject.toml` |
| numpy | (gdstk's) | pip |
| pytest | 9.x | pip (`.[test]`) |
| Magic | 8.3.629 | machine; DRC `drc(full)`, extraction |
| netgen | 1.5.321 | machine; LVS with the kit's `sky130A_setup.tcl` |
| KLayout | 0.30.8 | machine; the kit's `sky130A_mr.drc` deck |
| ngspice | 45 | machine; benches |
| sky130A PDK | `$PDK_ROOT` | machine; only sky130A is used |

Every package the request names is served here; none was replaced.

## Layout of the project

- `cells/<cell>.spice` (hand-written subcircuit, the LVS reference) and `cells/<cell>.toml`
  (annotation: net roles, supply domains, keepers, matched pairs; see `docs/annotation.md`).
  `cells/LIBRARY` lists the cells of the library.
- `keeperroute/`: the stages, each a small module:
  `netlist.py`, `annotate.py` (inputs and their invariants) -> `devices.py` (fingered FET
  parts, contact rows, poly contacts, vias) -> `fold.py` -> `place.py` (minimum Euler trail
  covers per row, complementary-pair chains, alignment into through/split columns, diffusion
  breaks, mirrored matched pairs, x positions) -> `cellgen.py` (device geometry) -> `pads.py`
  (gate contact planning in the channel) -> `route.py` (li1/met1 router: occupancy grids,
  negotiated congestion, role-aware costs) -> `finish.py` (same-net gap closing, minimum
  area, rails, wells, implants, npc, hvtp, pins) -> `lint.py` (the synthesiser's own width /
  spacing screen; a failing attempt is retried with another option) -> `writers/` (GDS, LEF).
  `synth.py` runs the stages and the retries (placement seeds, keeper diffusion sharing on or
  off, finger caps, local widening where the router stayed congested) and keeps the narrowest
  cell; `KR_TRACE=1` prints every attempt with its time.
  `tech.py` is the only file with design-rule numbers, each tagged with the kit's rule name.
  `signoff/` drives Magic, KLayout and netgen.
- Generated, git-ignored: `build/` (GDS in `build/gds/<cell>.gds`, LEF in `build/lef`,
  sign-off logs in `build/check`, failure dumps in `build/dumps`).
- Committed views: `lib/lef/<cell>.lef` (copied by `make library`; `make test` fails if the
  regenerated LEF differs), `lib/report.md`.

## Command line

```
.venv/bin/keeperroute build [CELL...]        # layout + views, well under a second a cell
.venv/bin/keeperroute check CELL [--gds F]   # every sign-off check; non-zero on any error
.venv/bin/keeperroute bench [CELL...]        # min/median build time per cell (make bench)
```

## Row and cell rules (invariants)

Height 2.72 um, widths in 0.46 um `unithd` sites; met1 rails 0.48 um on y=0 and y=2.72 with
li1 under them; pins on li1; `areaid.standardc` over every cell (nfets may be 0.36 um); n-well
from y=1.305 to 2.91 um and 0.19 um past the sides, like the kit's cells, so that abutment
merges it. Pull-ups are `pfet_01v8`, keepers `pfet_01v8_hvt`, nfets `nfet_01v8`. No tap inside a
cell: the kit's tap cells sit between cells. A low supply (VDDL) never uses the shared rails;
an annotation that puts it there is refused.

## Status of the cells

`cells/LIBRARY` lists the cells that are built and signed off by `make test`. The other
sources in `cells/` are designed and simulated before layout (`tests/test_prelayout.py`,
`tests/test_twosupply.py`) but not yet in the library; `lib/report.md` says why.

- Pulsed flip-flops: `kr_hd__ipdco_1` (12.88 um), `kr_hd__ipdco_2` (13.34 um) and
  `kr_hd__ipdcopcs_4` (14.72 um) are in the library. The others (epdco_1, epdcopt_1, the
  ep-CDFF pair, ipdcopcs_1 and _2) have not yet routed at or below about 14.7 um, and fail
  LU.2/LU.3 where two copies abut between taps or sit between two dfxtp_1: they join the
  library when they fit. The synthesiser tries several placements (restart seeds, keepers
  sharing diffusion with pfet_01v8 or not, finger caps) and keeps the narrowest that routes
  with its dynamic nodes under 16 um of wire (a 14.26 um ipdcopcs_4 with 22 um on X did not
  capture at ss 125 C); a flip-flop takes 2-7 minutes on a loaded machine (each routing
  attempt 5-40 s; every search is bounded: see `synth.py`, `route.py`, `pads.py`), still far
  from the 2 s goal.
- Two-supply cells: circuits and benches only. The layout needs a VDDL island (below).

## Two supplies in one 2.72 um row (design rule for the VDDL island)

A VDDL-domain pfet sits in its own n-well, biased by VDDL and separated from every VPWR n-well
by nwell.2a (1.27 um): from this cell's own VPWR well, from the neighbours' wells (which reach
0.19 um into this cell) and from the mirrored row above (whose well comes down to y = 2.53 um).
So the VDDL well lies in the lower half of the row (top at most 1.26 um) and at least 1.46 um
from both cell edges, with the VPWR well cut back 1.27 um around it. The VPWR n-well and the
substrate are tapped only by the kit's tap cells between cells; the VDDL n-well, which no kit
tap cell can reach, carries its own VDDL n-tap inside the cell -- the one tap a cell may hold.
VDDL enters on met2 (or its own track), never on the shared rails; an annotation that puts it
on a rail is refused (`tests/test_inputs.py`).

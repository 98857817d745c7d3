# flow/tile: the LUT-and-switch tile and its utilisation sweep

`tile_gen.tcl` writes a tile of NL LUT4s and NS switch outputs as structural Verilog on the cells of a cell table;
the same parameters on two tables give the same tile on two sets of cells (Mazlat and kit), so their routed areas
compare cell set against cell set. mk/tile.mk runs the tiles through OpenROAD-flow-scripts on sky130hs with the
block's config (flow/block/config.mk and its hooks; spec/block.spec's SDC values, corners and RC).

## The tile

| part | cells | configuration bits |
|---|---|---|
| frame | NB = 16 NL + 4 NS `bit` cells, ROWS x COLS (COLS = ceil(sqrt(NB))): WL[row] writes a row, BL[col] feeds a column; bit b at row b / COLS, column b % COLS | |
| LUT4 l | four `mux4` leaves (bits 16 l + 4 k .. + 3 on A0..A3, selects I[4l], I[4l+1]) and a `mux4` root (the leaves, selects I[4l+2], I[4l+3]) -> LO[l] = bit 16 l + I[4l+3:4l] | 16 l .. 16 l + 15 |
| switch j | `mux4` of TI[(j+k) % NT] (k = 0..3), `mux2` (A0 the mux4, A1 LO[j % NL]), `tbuf` driving TO[j] | 16 NL + 4 j + 0, 1 (mux4 S0, S1), + 2 (mux2 S), + 3 (enable) |

Ports: inputs BL, WL (the frame), I[4 NL-1:0] (LUT inputs: the select nets of the LUT trees), TI[NT-1:0] (tracks
in, NT = NS by default); outputs LO[NL-1:0] (LUT outputs) and TO[NS-1:0] (tracks out, three-state). Every select of
the switches comes from a latch. The data pins of the LUT leaves' mux4 are latch outputs (Q), those of the LUT roots
are the leaves' outputs and those of the switches the tracks in. Mazlat's lutmux4_1 takes pass-gate diffusion inputs:
a select edge shares charge with the data pins' drivers, so its Liberty is timed with cfglat_1's Q, the weakest of
these drivers, holding every static data pin (its description's `driven_by`; tt S0->X worst .473 ns with cfglat_1,
.414 with lutmux4_1 X as a root's drivers, .355 with ideal sources); `tests/test_lib_inuse.sh` checks the Liberty
against the cfglat_1-driven bench at every Liberty corner.
The enable bit drives the track while it equals EN_ON: 1 for Mazlat (sbbuf_2 TE = Q, TE_B = Q_N of one cfglat_1),
0 for the kit (dlxtp_1 has no Q_N, ebufn_2 only TE_B: TE_B = Q). The module's second line
`// tile nl .. ns .. nt .. cols .. rows .. bits .. en_on ..` gives these to the test bench (tests/cases/tile/tb_tile.v).

## Cell tables (tests/cases/tile/cells_<series>.tcl)

`key value` lines: `series`, `module` (the module name's prefix; the name is `<module>_nl<NL>_ns<NS>`), and one line per
role, `{cell NAME pin PIN ...}`: `bit` (d, en, q, optional qn), `mux2` (a0 a1 s x: X = S ? A1 : A0), `mux4` (a0..a3 s0 s1 x:
X = A[{S1,S0}]), `tbuf` (a z, and te and/or te_b, each `{PIN q|qn}`: the enable bit's output it takes). No script
names a cell: the tables are data.

## Make

    make tile-verilog                               # committed netlists tests/cases/tile/<module>.v (TILE_NL, TILE_NS)
    make tile-point TILE_ONE=mazlat TILE_UTIL=70    # one ORFS run: build/tile/<module>/u70/point.tsv
    make -j2 tile-sweep TILE_CORES=1                # both series side by side: build/tile/tile_sweep_nl<NL>_ns<NS>.md
    make tile-sweep-commit                          # ... copied to flow/tile/

    make tile-gates TILE_ONE=mazlat TILE_UTIL=78    # the routed block's gates on that point: build/tile/gates/<module>/u78/gates.rpt

The NL=2, NS=8 Mazlat tile at CORE_UTILIZATION 70 is CI's routed block (spec/block.spec, mk/block.mk: make block and
its gates). `make tile-gates` runs the same gate targets (block, block-drc, block-lvs, pinaccess, block-coupling;
TILE_GATES) on any point of a series of our cells, in a run folder of its own (build/tile/gates/<module>/, ORFS once);
a series with kit cells takes TILE_GATES=block-drc only: its hs cells have no SPICE here (no LVS), the platform has
only a tt hs Liberty (no ss/ff STA), and the cells/cover gates are the rule for our cells.

Variables: TILE_NL (2), TILE_NS (8), TILE_NT (TILE_NS), TILE_SERIES (mazlat kit), TILE_UTILS (40 .. 95 by 5),
TILE_STOP (2: consecutive failing points that end a series), TILE_CORES (NUM_CORES of each run, 2), TILE_LB_ADDON
(0.20: PLACE_DENSITY_LB_ADDON), TILE_TARGET (finish). The views hold every cell's Liberty, sbbuf_2's included, so
BLK_STANDIN=1 (the block's trial stand-ins, flow/block/standin_lib.tcl: for a cell laid out but not characterised) is
refused.

A point's record (tile_point.tcl): status clean (ORFS ran through, last DRT-0199 count 0) or fail with the first
failing stage (the first stage log holding an `[ERROR ...]`, or left unfinished) and its message id; the last
DRT-0199 count; die, core and cell area (tile_metrics.tcl on the last database: cell = every instance but taps and
fill), utilisation including taps; the global router's total usage and overflow; the detailed router's wirelength
and via count; runtime.

## Findings (NL=2, NS=8: flow/tile/tile_sweep_nl2_ns8.md)

Both series fail first in **detailed placement** (DPL-0036), not in routing; at every clean point the router had
room (global route usage <= 49 %, overflow 0, DRT-0199 reaching 0).

* The tile is small (11-17 rows), and the floorplan snaps the core to whole rows and sites inside CORE_MARGIN: the
  utilisation moves in steps of a row. Mazlat: CORE_UTILIZATION 77-78 gives 12 rows (83.3 % incl. taps, clean),
  79-80 gives 11 rows (91.9 %): there is no floorplan in between, so the sweep cannot see a routing limit between
  83 % and 92 %. Kit: 72 gives 76.8 % (clean), 73 gives 82.1 % (DPL-0036).
* At the first failing Mazlat floorplan (11 rows x 84 sites, 13 taps) the cells fill 836 of 911 free sites; global
  placement counts 97.9 % (GPL-0019, with its pin-density area adjust of 89 um^2, GPL-0035) and the legaliser leaves
  the widest cells unplaced: three 18-site lutmux4_1 (sw5..7_mux4). The tap-bounded row segments do admit the
  cells (flow/tile/tile_segments.tcl: a best-fit-decreasing packing places every cell, 75 sites left over), so this
  floorplan fails in the legaliser, not by geometry; at CORE_UTILIZATION 85 (segments of 22 sites) no packing exists
  (6 cells left) and the flow stops earlier (FLW-0024: the density lower bound + PLACE_DENSITY_LB_ADDON exceeds 1).
* The kit tile fails the same way at a lower utilisation (82 % incl. taps, GPL 88 %, pin-density adjust 179 um^2),
  on its 20-site mux4_1 and 16-site dlxtp_1.
* Not the global placer's modes: the first failing point of each series again fails DPL-0036 with routability- and
  timing-driven global placement off (make tile-point TILE_UTIL=80 / 75 TILE_TAG=_nogpld
  TILE_ORFS_ARGS='GPL_ROUTABILITY_DRIVEN=0 GPL_TIMING_DRIVEN=0'), on lutmux4_1 / mux4_1 again.

## Findings (NL=4, NS=16: flow/tile/tile_sweep_nl4_ns16.md)

Twice the tile (22-31 rows) gives finer floorplan steps and the same picture: both series clean to
CORE_UTILIZATION 75 (81.8 % / 81.2 % incl. taps), both fail at 80 in detailed placement (Mazlat 89.7 % incl. taps,
GPL 95.5 %: four 18-site switch lutmux4_1; kit 84.2 %, GPL 90.1 %: 14 mux4_1). Global route usage at the last
clean point: Mazlat 52.8 %, kit 31.1 %, overflow 0 in both. Mazlat's cells take 0.547 x the kit's area per LUT4 in
both sizes; at equal highest clean utilisation the die ratio stays near that (0.566 here, 0.537 at NL=2), above the
0.45 target: the placement limit is the same for both series, so the die ratio is the cell-area ratio, and
lutmux4_1 (18 sites, 39 % of the Mazlat tile's cell sites; 0.9 x the kit mux4_1) is most of the gap.

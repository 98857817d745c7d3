# sim: write fight and vector simulation of the cell (ngspice, Icarus)

- `make writefight` (sim/writefight.tcl): ngspice on the extracted netlist at tt_025C_1v80 and ss_100C_1v60, one
  process per corner. The WL pulse is the one the cell's description promises (`write_pulse` in
  cells/<cell>/cell.tcl, per corner at the WL slews 0.01/0.5/1.5 ns), never the Liberty's min_pulse_width nor a figure
  derived from the netlist under test: a damaged copy is judged at the pulse the library promises. One WL pulse of the
  promise at the sharpest slew writes 0 over 1 and 1 over 0; the holding hvt pull-ups are grown by bisection (5 nm
  grid, fixed step count) until the write fails. Report build/cfglat_1/writefight.rpt (hand divider estimate,
  thresholds, margins, CHECK, LIMIT and PULSE lines); `make writefight-commit` copies it to cells/cfglat_1/writefight.rpt.
  Gate: every drawn-size write passes; the smallest ss holder margin (either pull-up alone or both together) >= 20 %;
  at every corner and slew a pulse of promise / 1.2 writes and the shortest writing pulse (bisection, 1 ps) is
  <= promise / 1.2; the committed Liberty's WL min_pulse_width (views/) does not exceed the promise at any slew.
  About 40 s (2 processes). tests/test_sim_writefight.sh: the 0.6 um holder copy, the limits of each check.
- `make vecsim` (sim/vecsim.tcl, sim/cfglat_vec_tb.v): tests/cases/sim/cfglat_1.vec drives ngspice (extracted
  netlist, both corners) and the functional model in Icarus Verilog (`iverilog`/`vvp`); every sample must be a
  clean 0/1 (>0.8 / <0.2 VDD) and equal in both. Report build/cfglat_1/vecsim.rpt.
- sim/damage.tcl writes damaged copies (pins swapped, devices removed or resized; devices found by connectivity)
  for tests/test_sim_writefight.sh and tests/test_sim_vecsim.sh (`make test-sim`).
- Models: build/models/{tt,ss}.spice from `make models` (else the combined library, slower). ngspice runs with one
  thread, gear, gmin 1e-15, step <= 5 ps. Run folders: build/wf, build/vec.
- `make coupling` (sim/coupling.tcl): the coupling capacitance from one aggressor that flips a stored bit, at every
  corner of spec/corners.tcl: both stored values, an aggressor on Q and on Q_N, rising (after being low) and falling
  (after being high), ideal ramps of 0.01 ns (the tables' smallest slew) and 0.05 ns 20-80 %, through Cc; 5 fF on the
  node under attack, the other output at 5 fF or open (an unused output). Held = Q - Q_N keeps its sign and
  >= 0.6 VDD 3 ns after the edge. One ngspice deck per corner and stored value bisects Cc in a `.control` loop
  (Cc 0 holds, 64 fF flips, then 10 steps: 0.0625 fF). Report build/cfglat_1/coupling.rpt (per-case table, per
  corner worst, `BOUND` = half the smallest flipping Cc), every case in coupling.cases; `make coupling-commit`
  copies it to cells/cfglat_1/coupling.rpt, whose BOUND the routed block's gate reads (`make block-coupling`,
  flow/block/coupling.tcl). About 35 s with 2 ngspice at once (70 s of one core). tests/test_sim_coupling.sh: committed = regenerated
  (a BOUND 2 % high and one figure one step high are caught), the smallest threshold's case alone holds at its last
  holding Cc and flips at its first flipping Cc.

# sim: write fight and vector simulation of the cell (ngspice, Icarus)

- `make writefight` (sim/writefight.tcl): ngspice on the extracted netlist at tt_025C_1v80 and ss_100C_1v60, one
  process per corner. One WL pulse of the Liberty's min_pulse_width (views/, interpolated at the 0.1 ns bench slew;
  1 ns when missing, stated) writes 0 over 1 and 1 over 0; the holding hvt pull-ups are grown by bisection (5 nm grid,
  fixed step count) until the write fails. Report build/cfglat_1/writefight.rpt (hand divider estimate, thresholds,
  margins, CHECK lines); `make writefight-commit` copies it to cells/cfglat_1/writefight.rpt.
  Gate: every drawn-size write passes; the smallest ss margin (either pull-up alone or both together) >= 20 %.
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

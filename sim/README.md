# sim: write fight and vector simulation of the cell (ngspice, Icarus)

Every gate here takes its corners from the project's one corner table, `spec/corners.tcl` (read by
`simlib::table`; `-table` chooses another file): tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95 (Liberty corners) and
ss_n40C_1v60, sf_025C_1v80, fs_025C_1v80 (simulation-only: each names the ss or tt Liberty, whose constraint figures
include it). A corner's Liberty figures here (min_pulse_width, max_capacitance) come from the Liberty its row names
(`views/<lib>__<liberty>.lib`, "the covering Liberty" below: it covers those figures, not the corner's delays, which no
Liberty bounds; indep/bound.tcl).

- `make writefight` (sim/writefight.tcl): ngspice on the extracted netlist at every corner of the table, one process
  per corner, 2 at once (`SIM_JOBS`). The WL pulse is the one the cell's description promises (`write_pulse` in
  cells/<cell>/cell.tcl, per corner at the WL slews 0.01/0.5/1.5 ns), at both ends of the load range it promises
  (`write_load`: 0.5 fF and the covering Liberty's max_capacitance, the same load on Q and Q_N); never the Liberty's
  min_pulse_width nor a figure derived from the netlist under test: a damaged copy is judged at the pulse the library
  promises. One WL pulse (a triangle of the same slopes when shorter than its ramp) writes 0 over 1 and 1 over 0; a
  write passes when Q and Q_N are past 0.8/0.2 VDD 3 ns + 100 ns/pF x load after WL falls (3.05 ns at 0.5 fF,
  7.54 ns at 45.4 fF: a loaded output rises slowly through its hvt pull-up). At the sharpest slew the holding hvt
  pull-ups are grown by bisection (5 nm grid, fixed step count), both together and the opposing one alone, at each
  load. Report build/cfglat_1/writefight.rpt (divider estimate from the models, Liberty against promise, pulse margins per
  corner, load and slew, holder margins, CHECK, LIMIT and PULSE lines); `make writefight-commit` copies a passing
  run's to cells/cfglat_1/writefight.rpt (`make views-commit` does it for every latch; another class is refused).
  Gate: every drawn-size write passes at every corner and load; the smallest holder margin (both loads, both
  directions, both ways) at the corners of model section ss and fs (ss 100 C, ss -40 C, fs) >= 20 %; at every corner,
  load and slew a pulse of promise / 1.2 writes and the shortest writing pulse (bisection, 1 ps) is <= promise / 1.2;
  the covering Liberty's WL min_pulse_width does not exceed the corner's promise at any slew and its max_capacitance
  (Q and Q_N) does not exceed the promise's largest load.
  Measured (2026-12-16): promise / shortest >= 1.25 everywhere (fs and ss 100 C at max_capacitance decide: 1.251,
  1.250); holder margins ss 100 C 23.8 %, ss -40 C 97.6 %, fs 34.5 % (all: the opposing pull-up alone against a write
  of 0 at max_capacitance); at 0.5 fF the smallest is 127 % (fs). The sharpest WL slew decides the holder margin: at
  max_capacitance ss 100 C / fs give 38.1 / 40.5 % at 0.5 ns and 58.3 / 54.8 % at 1.5 ns.
  Runtime: 85-130 s wall with 2 corner processes (160-245 s of one core, this shared machine; each netlist and direction runs its pulse trials in
  one ngspice deck, each holder width its own deck, searches in lockstep). `-corners`, `-loads min|max`,
  `-holders 0`, `-pwscan 0` give the tests' cheap runs; the report says what was skipped.
  tests/test_sim_writefight.sh (110-170 s, two gates at once), at ss and fs: the 0.6 um holder copy (margin 8.3 %
  at ss, 3.3 % at fs: caught), the holders at the first failing / last writing width at the promised pulse, 19 / 21 %
  left of the smallest margin, the promise at 1.2 x the longest failing / shortest writing pulse; at ss the covering
  Liberty's min_pulse_width 1 ps over the promise at each slew and its max_capacitance 0.1 fF over the promised load
  on Q and on Q_N.
- `make vecsim CELL=<cell>` (sim/vecsim.tcl; classes combinational, latch and three_state): the vector file of the cell's
  description (cfglat_1: tests/cases/sim/cfglat_1.vec) drives ngspice (extracted netlist, connected by position in the
  hand schematic's port order) and the functional model in Icarus Verilog (`iverilog`/`vvp`, a bench written from the
  description's pins into the run folder) at every corner of the table, with 5 fF (the stated load in use) and with
  the covering Liberty's max_capacitance on every output; the vector file's unit m is a latch's enable
  min_pulse_width in the covering Liberty at the bench slew (0.1 ns), 1 ns for a combinational cell. Events: an input
  pin (0|1), AG, SAMPLE label, END. Every sample must be a clean 0/1 (>0.8 / <0.2 VDD)
  and equal in both. 12 ngspice runs, 2 at once, about 5 s for cfglat_1 (tgmux2_1 7 s, sbbuf_2 20 s, lutmux4_1 61 s).
  Report build/cfglat_1/vecsim.rpt. The vector times are
  not stretched at max_capacitance (`-tscale`, default 1: every output settles within them). The margin on m at fs,
  45.4 fF: 1.45 ns passes, 1.29 ns loses the back-to-back writes (Liberty: 1.6466 ns).
  tests/test_sim_vecsim.sh (about 2 min with every cell's real run: 121 s on 2026-12-17): pins swapped, a storage pull-down or the write stack removed (tt, ss, fs),
  samples on Q's edge, m = 0.75 x the Liberty's at fs (passes at 5 fF, fails at max_capacitance), a corner table with
  one more row (tests/cases/sim/corners_hot.tcl: simulated) and a bad one (refused by vecsim and writefight).
  Three-state outputs (`three_state EXPR` in the description, sbbuf_2's Z) are held by a resistor divider to VDD/2
  (2 x 200 kOhm, Thevenin 100 kOhm), so that a floating output settles at VDD/2 and reads z (within 0.1 VDD of VDD/2),
  compared with the model's z; a driven one stays within 3 % of its rail (ss, 5 fF: 1.553 of 1.6 V). The floating
  samples of tests/cases/sim/sbbuf_2.vec are 60 ns after their edge (1.6 time constants of 100 kOhm cover about
  0.37 pF). Caught (tt, ss, fs, 5 fF): TE and TE_B swapped (33 of 33 samples differ), the output stage always enabled
  (TE gates at VPWR, TE_B gates at VGND: all 12 floating samples differ); 6 corners at 5 fF in about 8 s.
- sim/damage.tcl writes damaged copies (pins swapped, devices removed or resized; devices found by connectivity)
  for tests/test_sim_writefight.sh and tests/test_sim_vecsim.sh (`make test-sim`).
- Models: build/models/<section>.spice for every section of the table from `make models` (else the combined
  library, slower). ngspice runs with one thread, gear, gmin 1e-15, step <= 5 ps. Run folders: build/<cell>/wf,
  build/<cell>/vec, build/<cell>/cpl.
- The write-fight and coupling studies (and sim/damage.tcl's roles) are a latch's: they read the description and
  refuse another class, or a latch without the pins of their benches (data_in BL, enable WL, outputs Q, Q_N).
- `make coupling` (sim/coupling.tcl): the coupling capacitance from one aggressor that flips a stored bit, at every
  corner of spec/corners.tcl: both stored values, an aggressor on Q and on Q_N, rising (after being low) and falling
  (after being high), ideal ramps of 0.01 ns (the tables' smallest slew) and 0.05 ns 20-80 %, through Cc; 5 fF on the
  node under attack, the other output at 5 fF or open (an unused output). Held = Q - Q_N keeps its sign and
  >= 0.6 VDD 3 ns after the edge. One ngspice deck per corner and stored value bisects Cc in a `.control` loop
  (Cc 0 holds, 64 fF flips, then 10 steps: 0.0625 fF). Report build/cfglat_1/coupling.rpt (per-case table, per
  corner worst, `BOUND` = half the smallest flipping Cc), every case in coupling.cases; `make coupling-commit`
  (and `make views-commit`, for every latch) copies it to cells/cfglat_1/coupling.rpt, whose BOUND the routed block's gate reads (`make block-coupling`,
  flow/block/coupling.tcl). About 35 s with 2 ngspice at once (70 s of one core). tests/test_sim_coupling.sh: committed = regenerated
  (a BOUND 2 % high and one figure one step high are caught), the smallest threshold's case alone holds at its last
  holding Cc and flips at its first flipping Cc.

#!/usr/bin/env bash
# Gate under test: `make indep` (indep/compare.tcl): every Liberty entry type (delays, transitions,
# timing senses, setup/hold, min pulse width, max_capacitance, max_transition, pin capacitances,
# internal power of outputs and inputs, leakage per state and of the cell) against the independent
# simulation (indep/sim.tcl), at every Liberty corner of spec/corners.tcl (tt, ss, ff), each corner's
# committed Liberty against that corner's simulation merged with the corners it covers
# (build/indep/<cell>/<corner>/meas.txt, `make -j$MZ_JOBS indep-sim`): both outputs loaded at every arc point, at
# the reference point (0.1 ns, 5 fF), the four corners and middle of every table and the both-loaded
# points (20 fF, max_capacitance); setup, hold and min pulse width by the bench's functional criterion
# at every covered corner. On MZ_CASE_CELL (cfglat_1, the cell the cases were drawn on; its cell alone from each
# committed Liberty). Five case files, each at every Liberty corner:
#  - damage.cases: factor of 2, rise/fall swapped (setup with hold for the constraints), unateness
#    swapped, min for max; each damaged copy must FAIL on the damaged entry, the clean one PASS.
#  - limits.cases: the tolerance of each kind of two-sided entry (indep/tolerances.tcl), each on the
#    branch that governs it, and the both-loaded point at max_capacitance (5.5 % optimistic FAILS,
#    4.5 % PASSES): the Liberty at the simulated figure +-1.1 x the tolerance FAIL, +-0.9 x PASS.
#  - points.cases: damage the reference point cannot see (halved columns and rows, a setup corner
#    halved, a hold corner 20 ps past the functional boundary, re-indexed tables) FAIL at a sampled
#    point; the sampled entries at the simulated figure +-1.1 x the tolerance FAIL, +-0.9 x PASS.
#  - constraint.cases: setup/hold 0.2 ps on the failing side of the functional boundary FAIL, 0.2 ps
#    inside PASS, 1 ps past the pessimism bound FAIL, 1 ps inside PASS; the old 50 %-crossing setup
#    (5 fF and max_capacitance) FAIL; min_pulse_width at 1.19 x the shortest writing pulse FAIL,
#    1.21 x PASS, 1.51 x FAIL, 1.49 x PASS.
#  - drive.cases: max_capacitance x2 / x0.5 and max_transition x2 FAIL; max_capacitance at the
#    bench's load +-1.1 x its tolerance FAIL, +-0.9 x PASS; max_transition at the tables' value at
#    max_capacitance +-1.1 x its tolerance FAIL, +-0.9 x PASS.
#  - tristate_damage.cases (on MZ_TRI_CASE_CELL, sbbuf_2; indep/tristate.tcl benches): factor 2 on each entry type
#    (data, enable and disable delays, transitions, output and enable power, input, off-state and max capacitance,
#    leakage), rise/fall swapped, an enable or disable arc's sense swapped, enable for disable (timing_type), min for
#    max, a when-state dropped (leakage, an enable pin's power group), the three_state string changed: each FAIL.
#  - tristate_limits.cases (sbbuf_2): data, enable and disable delay, enable transition, off-state and enable-pin
#    capacitance, leakage at the simulation +-1.1 x the tolerance FAIL, +-0.9 x PASS; the enable delays' sampled points too.
#  - comb_damage.cases, comb_limits.cases (on MZ_COMB_CASE_CELL, tgmux2_1; indep/compare_comb.tcl): factor 2 on
#    delay, transition, output power, input capacitance and leakage; rise/fall swapped (delays, power); unateness
#    swapped (positive -> non_unate / negative_unate, the select arc's sense to one neither its function nor its
#    when-states give); min for max (the best when-state's select table for the others, a table filled with its
#    minimum); a when-state dropped (a leakage state, a select arc's timing or power group): each FAIL, the clean
#    copy PASS; delay, select delay, transition, output power, capacitance and leakage at the simulation +-1.1 x
#    the tolerance FAIL, +-0.9 x PASS, at the reference point and at the sampled points.
# And the command lines: compare.tcl, sim.tcl, runcases.tcl, peer.tcl and inuse.tcl refuse an unknown option, a
# missing value or required option, and a bad -only / -corner, libcheck.tcl a wrong argument count,
# with exit 2 and a message (sim.tcl before it simulates anything or writes its output).
# Runtime: the simulations are shared with the other indep tests (make -j$MZ_JOBS indep-sim, about 4 min for cfglat_1
# and about 35 s of CPU for tgmux2_1 when nothing is built); the cases about 1 min in all (60 s on 2026-12-17).
set -u
cd "$(dirname "$0")/.."
name=test_lib_indep_cases
CORNERS=$(make --no-print-directory -s -f mk/corners.mk -f <(echo 'p: ; @echo $(LIB_CORNERS)') p)
. tests/cells.sh
VD=$INDEP_VIEWS
for C in $CORNERS; do [ -f $VD/sky130_mz_ef__$C.lib ] || { echo "FAIL $name: $VD/sky130_mz_ef__$C.lib missing"; exit 1; }; done
mkdir -p build/indep
[ -n "$CORNERS" ] || { echo "FAIL $name: no Liberty corner in spec/corners.tcl"; exit 1; }
CC=$MZ_CASE_CELL
KC=$MZ_COMB_CASE_CELL
TC=$MZ_TRI_CASE_CELL
for C in $CORNERS; do has_lib_cell $VD/sky130_mz_ef__$C.lib $KC || exit 1; has_lib_cell $VD/sky130_mz_ef__$C.lib $TC || exit 1; done
for c in $CC $KC $TC; do
  TIMED_LOG=build/indep/make-sim-$c.log timed $c make --no-print-directory -j$MZ_JOBS indep-sim CELL=$c \
    || { tail -n 5 build/indep/make-sim-$c.log; echo "FAIL $name: make indep-sim CELL=$c failed"; exit 1; }
done
rc=0; why=""

# --- options: each bad command line must exit 2 with a message matching the pattern
V=$VD/sky130_mz_ef__tt_025C_1v80.lib
M=build/indep/$CC/tt_025C_1v80/meas.txt
O=build/indep/cases/opts; rm -rf "$O"; mkdir -p "$O"
SIM="tclsh indep/sim.tcl -corner tt_025C_1v80 -cell ${MZ_LIB}__$CC -netlist build/$CC/${MZ_LIB}__$CC.pex.spice -models build/models/tt.spice -lib $V -dir $O -out $O/meas.txt"
refused() {  # case pattern command...
  local c=$1 pat=$2; shift 2
  local out r; out=$("$@" 2>&1); r=$?
  if [ $r -eq 2 ] && echo "$out" | grep -qE -- "$pat" && [ ! -e "$O/meas.txt" ]; then
    echo "caught $c: exit 2, $(echo "$out" | head -n 1)"
  else
    rc=1; why="option case $c: exit $r, '$(echo "$out" | head -n 1)'"; echo "WRONG option case $c: exit $r: $(echo "$out" | head -n 2)"
  fi
}
refused compare_unknown   'unknown option -meass'        tclsh indep/compare.tcl -lib $V -meass $M
refused compare_unknown2  'unknown option -bogus'        tclsh indep/compare.tcl -lib $V -meas $M -bogus 1
refused compare_no_value  'needs a value'                 tclsh indep/compare.tcl -lib $V -meas
refused compare_required  '-meas is required'            tclsh indep/compare.tcl -lib $V
refused compare_only      '-only arcs: want all or arc'  tclsh indep/compare.tcl -lib $V -meas $M -only arcs
refused compare_no_file   'no such file'                 tclsh indep/compare.tcl -lib $O/none.lib -meas $M
refused sim_unknown       'unknown option -slews'        $SIM -slews 0.2e-9
refused sim_not_option    "'tt' is not an option"        $SIM tt 1
refused sim_corner        'unknown corner nokit'         $SIM -corner nokit
refused sim_covered_only  "runs only constraints and drive" $SIM -corner fs_025C_1v80 -models build/models/fs.spice -only inputs
refused sim_bound_libs    "-boundlibs .* is required"   $SIM -corner fs_025C_1v80 -models build/models/fs.spice -only bound
refused sim_bound_own     "-only bound at tt_025C_1v80"  $SIM -only bound
refused sim_bound_nofile  "-boundlibs $O/none.lib: no such file" $SIM -corner fs_025C_1v80 -models build/models/fs.spice -only arcs -boundlibs "$V $O/none.lib"
refused sim_wrong_lib     "is covered by the Liberty of ss_100C_1v60" $SIM -corner ss_n40C_1v60 -models build/models/ss.spice
refused sim_bad_table     'corner table .*no such file'  $SIM -corners $O/none.tcl
refused sim_only          "unknown bench 'arc'"          $SIM -only arc
refused sim_required      '-lib is required'             tclsh indep/sim.tcl -corner tt_025C_1v80 -cell ${MZ_LIB}__$CC -netlist x -models y -dir $O -out $O/meas.txt
refused sim_no_cell       '-cell is required'            tclsh indep/sim.tcl -corner tt_025C_1v80 -netlist x -models y -lib x -dir $O -out $O/meas.txt
# the class comes from the description: one the benches do not handle is refused before anything runs (the
# combinational case cell's description with its class changed to physical), and a three_state description whose
# outputs have no three_state condition
sed 's/^class .*/class physical/' cells/$KC/cell.tcl > $O/physical.tcl
refused sim_class         'is class physical: indep/sim.tcl has benches for classes latch, combinational and three_state only' $SIM -cell ${MZ_LIB}__$KC -desc $O/physical.tcl
sed 's/^class .*/class three_state/' cells/$KC/cell.tcl > $O/three_state.tcl
refused sim_tri_no_cond   'is class three_state but no output has a three_state condition' $SIM -cell ${MZ_LIB}__$KC -desc $O/three_state.tcl
refused sim_comb_only     "unknown bench 'constraints' in -only for class combinational" $SIM -cell ${MZ_LIB}__$KC -desc cells/$KC/cell.tcl -only constraints
# driven_by on a three_state cell: indep/tristate.tcl's enable and disable benches do not wire drivers
{ grep -v '^#' cells/$TC/cell.tcl; echo "driven_by {pins {A} cell $CC pin Q}"; } > $O/tri_driven.tcl
refused sim_tri_driven    'driven_by on a three_state cell' $SIM -cell ${MZ_LIB}__$TC -desc $O/tri_driven.tcl
refused inuse_mode        '-mode simulate: want sim or check' tclsh indep/inuse.tcl -mode simulate
refused inuse_required    '-meas is required with -mode check' tclsh indep/inuse.tcl -mode check -lib $V
refused sim_points        '-points all: only the combinational and three-state benches' $SIM -points all
refused sim_points_bad    '-points some: want sampled or all' $SIM -cell ${MZ_LIB}__$KC -desc cells/$KC/cell.tcl -points some
refused runcases_unknown  'unknown option -case'         tclsh indep/runcases.tcl -case tests/cases/lib/points.cases -base $V -dir $O -check true
refused peer_unknown      'unknown option -cel'          tclsh indep/peer.tcl -lib $V -cel x -desc x -hd x -hs x -peers x -out $O/peer.md
refused libcheck_args     'want COMMITTED.lib'           tclsh indep/libcheck.tcl $V
# the same commands without the fault are accepted (the clean case of each case file runs compare.tcl)
out=$(tclsh indep/compare.tcl -lib $V -meas $M -only arc 2>&1) || { rc=1; why="compare -only arc refused a good command line"; }
echo "accepted: compare.tcl -only arc: $(echo "$out" | tail -n 1)"

for K in damage limits points constraint drive comb_damage comb_limits tristate_damage tristate_limits; do
  case $K in comb_*) KK=$KC ;; tristate_*) KK=$TC ;; *) KK=$CC ;; esac
  for C in $CORNERS; do
    W=build/indep/cases/${K}_$C; rm -rf "$W"
    V=$W/base/sky130_mz_ef__$C.lib; case_lib $VD/sky130_mz_ef__$C.lib ${MZ_LIB}__$KK $V
    M=build/indep/$KK/$C/meas.txt
    out=$(tclsh indep/runcases.tcl -cases tests/cases/lib/$K.cases -base "$V" -dir "$W" -meas "$M" \
          -check "tclsh indep/compare.tcl -lib %LIB% -meas $M" 2>&1) || { rc=1; why="$K $C: $(echo "$out" | grep -m1 -E 'WRONG|ERROR|error')"; }
    echo "== $K $C"; echo "$out"
  done
done
if [ $rc -eq 0 ]; then echo "PASS $name: damage, limit, sampled-point, function and drive cases ($CC) and combinational damage and limit cases ($KC) at $(echo $CORNERS | wc -w) Liberty corners; bad options refused"; else echo "FAIL $name: $why"; fi
exit $rc

#!/usr/bin/env bash
# Gate under test: `make indep` (indep/compare.tcl), the tolerance of each kind of entry
# (indep/tolerances.tcl: delay, transition, constraint, capacitance, output and input power,
# leakage of a state and of the cell, each on the branch that governs it, relative or floor; and
# both edges of the min-pulse-width band). tests/cases/lib/limits.cases puts the Liberty value at
# the simulated figure +-1.1 x the tolerance (must FAIL on that entry) and +-0.9 x (must PASS).
# Run at both corners (tt_025C_1v80, ss_100C_1v60): each corner's committed Liberty against that
# corner's simulation (build/indep/<corner>/meas.txt, `make indep-sim`).
set -u
cd "$(dirname "$0")/.."
name=test_lib_indep_limits
CORNERS="tt_025C_1v80 ss_100C_1v60"
for C in $CORNERS; do [ -f views/sky130_mz_ef__$C.lib ] || { echo "FAIL $name: views/sky130_mz_ef__$C.lib missing"; exit 1; }; done
mkdir -p build/indep
make --no-print-directory indep-sim > build/indep/make-sim.log 2>&1 || { tail -n 5 build/indep/make-sim.log; echo "FAIL $name: make indep-sim failed"; exit 1; }
rc=0; why=""
for C in $CORNERS; do
  V=views/sky130_mz_ef__$C.lib
  M=build/indep/$C/meas.txt
  W=build/indep/cases/limits_$C; rm -rf "$W"
  out=$(tclsh indep/runcases.tcl -cases tests/cases/lib/limits.cases -base "$V" -dir "$W" -meas "$M" \
        -check "tclsh indep/compare.tcl -lib %LIB% -meas $M" 2>&1) || { rc=1; why="$C: $(echo "$out" | grep -m1 -E 'WRONG|ERROR|error')"; }
  echo "== $C"; echo "$out"
done
if [ $rc -eq 0 ]; then echo "PASS $name: both corners"; else echo "FAIL $name: $why"; fi
exit $rc

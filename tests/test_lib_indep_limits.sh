#!/usr/bin/env bash
# Gate under test: `make indep` (indep/compare.tcl), the tolerance of each kind of entry
# (indep/tolerances.tcl: delay, transition, constraint, capacitance, output and input power,
# leakage of a state and of the cell, each on the branch that governs it, relative or floor; and
# both edges of the min-pulse-width band). tests/cases/lib/limits.cases puts the Liberty value at
# the simulated figure +-1.1 x the tolerance (must FAIL on that entry) and +-0.9 x (must PASS).
set -u
cd "$(dirname "$0")/.."
name=test_lib_indep_limits
V=views/sky130_mz_ef__tt_025C_1v80.lib
M=build/indep/tt_025C_1v80/meas.txt
[ -f "$V" ] || { echo "FAIL $name: $V missing"; exit 1; }
mkdir -p build/indep
make --no-print-directory indep-sim > build/indep/make-sim.log 2>&1 || { tail -n 5 build/indep/make-sim.log; echo "FAIL $name: make indep-sim failed"; exit 1; }
W=build/indep/cases/limits; rm -rf "$W"
out=$(tclsh indep/runcases.tcl -cases tests/cases/lib/limits.cases -base "$V" -dir "$W" -meas "$M" \
      -check "tclsh indep/compare.tcl -lib %LIB% -meas $M" 2>&1); rc=$?
echo "$out"
if [ $rc -eq 0 ]; then echo "PASS $name"; else echo "FAIL $name: $(echo "$out" | grep -m1 -E 'WRONG|ERROR|error')"; fi
exit $rc

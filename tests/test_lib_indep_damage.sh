#!/usr/bin/env bash
# Gate under test: `make indep` (indep/compare.tcl): every Liberty entry type (delays, transitions,
# timing senses, setup/hold, min pulse width, pin capacitances, internal power of outputs and
# inputs, leakage per state and of the cell) against the independent simulation (indep/sim.tcl).
# The clean committed tt Liberty must PASS; copies with the four damage kinds of
# tests/cases/lib/damage.cases (factor of 2, rise/fall swapped, unateness swapped, min for max)
# must each FAIL on the damaged entry.
set -u
cd "$(dirname "$0")/.."
name=test_lib_indep_damage
V=views/sky130_mz_ef__tt_025C_1v80.lib
M=build/indep/tt_025C_1v80/meas.txt
[ -f "$V" ] || { echo "FAIL $name: $V missing"; exit 1; }
mkdir -p build/indep
make --no-print-directory indep-sim > build/indep/make-sim.log 2>&1 || { tail -n 5 build/indep/make-sim.log; echo "FAIL $name: make indep-sim failed"; exit 1; }
W=build/indep/cases/damage; rm -rf "$W"
out=$(tclsh indep/runcases.tcl -cases tests/cases/lib/damage.cases -base "$V" -dir "$W" -meas "$M" \
      -check "tclsh indep/compare.tcl -lib %LIB% -meas $M" 2>&1); rc=$?
echo "$out"
if [ $rc -eq 0 ]; then echo "PASS $name"; else echo "FAIL $name: $(echo "$out" | grep -m1 -E 'WRONG|ERROR|error')"; fi
exit $rc

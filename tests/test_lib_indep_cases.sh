#!/usr/bin/env bash
# Gate under test: `make indep` (indep/compare.tcl): every Liberty entry type (delays, transitions,
# timing senses, setup/hold, min pulse width, pin capacitances, internal power of outputs and
# inputs, leakage per state and of the cell) against the independent simulation (indep/sim.tcl),
# at both corners (tt_025C_1v80, ss_100C_1v60), each corner's committed Liberty against that
# corner's simulation (build/indep/<corner>/meas.txt, `make indep-sim`). Two case files:
#  - tests/cases/lib/damage.cases: the four damage kinds (factor of 2, rise/fall swapped, unateness
#    swapped, min for max); each damaged copy must FAIL on the damaged entry, the clean one PASS.
#  - tests/cases/lib/limits.cases: the tolerance of each kind of entry (indep/tolerances.tcl), each on
#    the branch that governs it, and both edges of the min-pulse-width band: the Liberty value at the
#    simulated figure +-1.1 x the tolerance must FAIL on that entry, +-0.9 x must PASS.
set -u
cd "$(dirname "$0")/.."
name=test_lib_indep_cases
CORNERS="tt_025C_1v80 ss_100C_1v60"
for C in $CORNERS; do [ -f views/sky130_mz_ef__$C.lib ] || { echo "FAIL $name: views/sky130_mz_ef__$C.lib missing"; exit 1; }; done
mkdir -p build/indep
make --no-print-directory indep-sim > build/indep/make-sim.log 2>&1 || { tail -n 5 build/indep/make-sim.log; echo "FAIL $name: make indep-sim failed"; exit 1; }
rc=0; why=""
for K in damage limits; do
  for C in $CORNERS; do
    V=views/sky130_mz_ef__$C.lib
    M=build/indep/$C/meas.txt
    W=build/indep/cases/${K}_$C; rm -rf "$W"
    out=$(tclsh indep/runcases.tcl -cases tests/cases/lib/$K.cases -base "$V" -dir "$W" -meas "$M" \
          -check "tclsh indep/compare.tcl -lib %LIB% -meas $M" 2>&1) || { rc=1; why="$K $C: $(echo "$out" | grep -m1 -E 'WRONG|ERROR|error')"; }
    echo "== $K $C"; echo "$out"
  done
done
if [ $rc -eq 0 ]; then echo "PASS $name: damage and limit cases at both corners"; else echo "FAIL $name: $why"; fi
exit $rc

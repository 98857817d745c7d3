#!/usr/bin/env bash
# Gate under test: `make indep` (indep/compare.tcl): every Liberty entry type (delays, transitions,
# timing senses, setup/hold, min pulse width, pin capacitances, internal power of outputs and
# inputs, leakage per state and of the cell) against the independent simulation (indep/sim.tcl).
# At both corners (tt_025C_1v80, ss_100C_1v60), the clean committed Liberty of the corner must PASS
# against that corner's simulation; copies with the four damage kinds of
# tests/cases/lib/damage.cases (factor of 2, rise/fall swapped, unateness swapped, min for max)
# must each FAIL on the damaged entry.
set -u
cd "$(dirname "$0")/.."
name=test_lib_indep_damage
CORNERS="tt_025C_1v80 ss_100C_1v60"
for C in $CORNERS; do [ -f views/sky130_mz_ef__$C.lib ] || { echo "FAIL $name: views/sky130_mz_ef__$C.lib missing"; exit 1; }; done
mkdir -p build/indep
make --no-print-directory indep-sim > build/indep/make-sim.log 2>&1 || { tail -n 5 build/indep/make-sim.log; echo "FAIL $name: make indep-sim failed"; exit 1; }
rc=0; why=""
for C in $CORNERS; do
  V=views/sky130_mz_ef__$C.lib
  M=build/indep/$C/meas.txt
  W=build/indep/cases/damage_$C; rm -rf "$W"
  out=$(tclsh indep/runcases.tcl -cases tests/cases/lib/damage.cases -base "$V" -dir "$W" -meas "$M" \
        -check "tclsh indep/compare.tcl -lib %LIB% -meas $M" 2>&1) || { rc=1; why="$C: $(echo "$out" | grep -m1 -E 'WRONG|ERROR|error')"; }
  echo "== $C"; echo "$out"
done
if [ $rc -eq 0 ]; then echo "PASS $name: both corners"; else echo "FAIL $name: $why"; fi
exit $rc

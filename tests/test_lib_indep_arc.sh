#!/usr/bin/env bash
# Gate under test: the one-arc independent check (indep/compare.tcl -only arc): BL -> Q at 0.1 ns
# input slew and 5 fF, rise and fall, re-simulated by indep/sim.tcl on the extracted netlist (tt),
# within max(5 %, 2 ps) of the committed Liberty's bilinear value. Limits on perturbed copies
# (tests/cases/lib/arc.cases): Liberty at 1.055 / 0.945 x the simulation FAIL, 1.045 / 0.955 PASS,
# a halved delay FAIL, the clean Liberty PASS.
set -u
cd "$(dirname "$0")/.."
name=test_lib_indep_arc
V=views/sky130_mz_ef__tt_025C_1v80.lib
M=build/indep/tt_025C_1v80/meas.txt
[ -f "$V" ] || { echo "FAIL $name: $V missing"; exit 1; }
mkdir -p build/indep
make --no-print-directory -j2 indep-sim > build/indep/make-sim.log 2>&1 || { tail -n 5 build/indep/make-sim.log; echo "FAIL $name: make indep-sim failed"; exit 1; }
W=build/indep/cases/arc; rm -rf "$W"
out=$(tclsh indep/runcases.tcl -cases tests/cases/lib/arc.cases -base "$V" -dir "$W" -meas "$M" \
      -check "tclsh indep/compare.tcl -lib %LIB% -meas $M -only arc" 2>&1); rc=$?
echo "$out"
if [ $rc -eq 0 ]; then echo "PASS $name"; else echo "FAIL $name: $(echo "$out" | grep -m1 -E 'WRONG|ERROR|error')"; fi
exit $rc

#!/usr/bin/env bash
# Gate under test: the one-arc independent check (indep/compare.tcl -only arc): a latch's BL -> Q, a combinational
# or three_state cell's every timing group (per when; sbbuf_2's enable and disable groups too), at 0.1 ns input slew
# and 5 fF, rise and fall, re-simulated by indep/sim.tcl
# on the extracted netlist (every Liberty and covered corner simulated, tt compared), within max(5 %, 2 ps) of the
# committed Liberty's bilinear value, for every cell it applies to (every class but physical; handled: latch,
# combinational, three_state; per cell its simulation time, the sum over its parts). Limits on perturbed copies of MZ_CASE_CELL's cell
# (tests/cases/lib/arc.cases): Liberty at 1.055 / 0.945 x the simulation FAIL, 1.045 / 0.955 PASS,
# a halved delay FAIL, the clean Liberty PASS.
set -u
cd "$(dirname "$0")/.."
name=test_lib_indep_arc
. tests/cells.sh
VV=$INDEP_VIEWS/sky130_mz_ef__tt_025C_1v80.lib
[ -f "$VV" ] || { echo "FAIL $name: $VV missing"; exit 1; }
mkdir -p build/indep
gate_cells $name "combinational latch three_state" "latch combinational three_state"
for c in $GATE_CELLS; do has_lib_cell $VV $c || exit 1; done
# every cell's simulations (each Liberty corner and covered corner) in one pool of make jobs, the longest first
# (mk/indep.mk indep-sim-all), so that the cores stay busy to the end; the later indep gates find them made
t0=$(date +%s)
make --no-print-directory -j$MZ_JOBS indep-sim-all > build/indep/make-sim-all.log 2>&1 \
  || { tail -n 5 build/indep/make-sim-all.log; echo "FAIL $name: make indep-sim-all failed"; exit 1; }
echo "indep-sim-all: $(( $(date +%s) - t0 )) s wall, $MZ_JOBS jobs"
for c in $GATE_CELLS; do
  # the cell's simulation time: the sum over its parts (each part's log ends "N figures in S s")
  echo "time $c: $(cat build/indep/$c/*/sim_*.log 2>/dev/null | sed -n 's/.* figures in \([0-9.]*\) s .*/\1/p' | awk '{ s += $1 } END { printf "%d", s }') s of simulation (its parts, one ngspice each)"
  M=build/indep/$c/tt_025C_1v80/meas.txt
  out=$(tclsh indep/compare.tcl -lib $VV -cell ${MZ_LIB}__$c -meas $M -only arc 2>&1) || { echo "$out"; echo "FAIL $name: $c: $(echo "$out" | tail -n 1)"; exit 1; }
  echo "ok $c: $(echo "$out" | tail -n 1)"
done
M=build/indep/$MZ_CASE_CELL/tt_025C_1v80/meas.txt
W=build/indep/cases/arc; rm -rf "$W"
V=$W/base/sky130_mz_ef__tt_025C_1v80.lib; case_lib $VV ${MZ_LIB}__$MZ_CASE_CELL $V
out=$(tclsh indep/runcases.tcl -cases tests/cases/lib/arc.cases -base "$V" -dir "$W" -meas "$M" \
      -check "tclsh indep/compare.tcl -lib %LIB% -meas $M -only arc" 2>&1); rc=$?
echo "$out"
if [ $rc -eq 0 ]; then echo "PASS $name"; else echo "FAIL $name: $(echo "$out" | grep -m1 -E 'WRONG|ERROR|error')"; fi
exit $rc

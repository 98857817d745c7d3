#!/usr/bin/env bash
# Gate under test: `make indep` at both corners (indep/compare.tcl; simulations by indep/sim.tcl,
# tt_025C_1v80 and ss_100C_1v60 in parallel): each corner's committed Liberty against that corner's
# re-simulation of the extracted cell. First `make indep` itself must PASS and write
# build/cfglat_1/indep_<corner>.rpt for both corners. Then tests/cases/lib/corner.cases at each
# corner (the other corner's Liberty as %OTHER%): the clean copy PASS; a delay or setup halved
# FAIL; BL->Q cell_rise at the simulation +-1.1 x its tolerance FAIL, +-0.9 x PASS; the other
# corner's numbers under this corner's header FAIL on the numbers, the other corner's whole file FAIL
# on the declared corner too; nom_voltage / nom_temperature off by 1.1e-6 (relative) FAIL, 0.9e-6 PASS.
set -u
cd "$(dirname "$0")/.."
name=test_lib_indep_corner
CORNERS="tt_025C_1v80 ss_100C_1v60"
for C in $CORNERS; do [ -f views/sky130_mz_ef__$C.lib ] || { echo "FAIL $name: views/sky130_mz_ef__$C.lib missing"; exit 1; }; done
mkdir -p build/indep
make --no-print-directory indep > build/indep/make-indep.log 2>&1 || { tail -n 5 build/indep/make-indep.log; echo "FAIL $name: make indep failed"; exit 1; }
for C in $CORNERS; do
  R=build/cfglat_1/indep_$C.rpt
  [ -f "$R" ] || { echo "FAIL $name: $R not written"; exit 1; }
  head -n 1 "$R" | grep -q "sky130_mz_ef__$C.lib vs .*, $C)" || { echo "FAIL $name: $R is not the $C comparison"; exit 1; }
  tail -n 1 "$R" | grep -q '^PASS' || { echo "FAIL $name: $R: $(tail -n 1 "$R")"; exit 1; }
done
rc=0; why=""
for C in $CORNERS; do
  O=$(for x in $CORNERS; do [ $x = $C ] || echo $x; done)
  V=views/sky130_mz_ef__$C.lib
  M=build/indep/$C/meas.txt
  W=build/indep/cases/corner_$C; rm -rf "$W"
  out=$(tclsh indep/runcases.tcl -cases tests/cases/lib/corner.cases -base "$V" -other views/sky130_mz_ef__$O.lib \
        -dir "$W" -meas "$M" -check "tclsh indep/compare.tcl -lib %LIB% -meas $M" 2>&1) \
    || { rc=1; why="$C: $(echo "$out" | grep -m1 -E 'WRONG|ERROR|error')"; }
  echo "== $C (other: $O)"; echo "$out"
done
if [ $rc -eq 0 ]; then echo "PASS $name: make indep passes at both corners; halved delays, corner swaps and limits as expected"; else echo "FAIL $name: $why"; fi
exit $rc

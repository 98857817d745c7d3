#!/usr/bin/env bash
# Gate under test: `make libcheck` (indep/libcheck.tcl), committed views/*.lib vs regenerated
# build/lib/*.lib: same structure, every figure within 1 % or its floor (time 0.5 ps, cap 0.01 fF,
# energy 0.01 fJ, leakage 0.05 pW). Its limits are run on perturbed copies of the committed tt
# Liberty (tests/cases/lib/libcheck.cases): +-1.1 % FAIL, +-0.9 % PASS, 0.6 ps on a small delay
# FAIL, 0.4 ps PASS, the same at the other floors, a missing arc, table or state FAIL.
set -u
cd "$(dirname "$0")/.."
name=test_lib_libcheck
VV=views/sky130_mz_ef__tt_025C_1v80.lib
[ -f "$VV" ] || { echo "FAIL $name: $VV missing"; exit 1; }
W=build/indep/cases/libcheck; rm -rf "$W"
# the cases were drawn on MZ_CASE_CELL: its cell alone from the committed Liberty
. tests/cells.sh
V=$W/base/sky130_mz_ef__tt_025C_1v80.lib; case_lib $VV ${MZ_LIB}__$MZ_CASE_CELL $V
out=$(tclsh indep/runcases.tcl -cases tests/cases/lib/libcheck.cases -base "$V" -dir "$W" \
      -check "tclsh indep/libcheck.tcl $V %LIB%" 2>&1); rc=$?
echo "$out"
if [ $rc -eq 0 ]; then echo "PASS $name"; else echo "FAIL $name: $(echo "$out" | grep -m1 -E 'WRONG|ERROR|error')"; fi
exit $rc

#!/usr/bin/env bash
# Committed Liberty (views/*.lib) = regenerated Liberty (build/lib/*.lib, from `make lib`) at every
# characterised corner: every figure within 1 % or its floor (indep/libcheck.tcl; the checker's own
# limits are tested in tests/test_lib_libcheck.sh). A characteriser or layout change committed
# without `make lib-commit` fails here.
set -u
cd "$(dirname "$0")/.."
name=test_lib_regen
# the gate must fail on a committed copy with one delay 2 % off (a characteriser change not committed)
t=$(mktemp -d); trap 'rm -rf $t' EXIT
cp views/*.lib $t/
f=$t/sky130_mz_ef__tt_025C_1v80.lib
awk 'BEGIN{d=0} /cell_rise/ && !d {c=1} c && /values\(/ && !d { match($0, /[0-9]+\.[0-9]+/); v=substr($0,RSTART,RLENGTH); $0=substr($0,1,RSTART-1) sprintf("%.10f", v*1.02) substr($0,RSTART+RLENGTH); d=1 } {print}' \
  views/sky130_mz_ef__tt_025C_1v80.lib > $f
if cmp -s $f views/sky130_mz_ef__tt_025C_1v80.lib; then echo "FAIL $name: the damaged copy was not written"; exit 1; fi
if make --no-print-directory libcheck LIB_VIEWS=$t > $t/out 2>&1; then
  echo "FAIL $name: a committed Liberty with one cell_rise 2 % off passed"; exit 1; fi
echo "caught cell_rise +2 %: $(grep -m1 tt_025C $t/out)"
out=$(make --no-print-directory libcheck 2>&1); rc=$?
echo "$out"
if [ $rc -eq 0 ]; then echo "PASS $name: committed Liberty = regenerated at every corner"
else echo "FAIL $name: committed Liberty differs from the regenerated one (make lib-commit after a characteriser change)"; fi
exit $rc

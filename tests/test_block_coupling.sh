#!/usr/bin/env bash
# test_block_coupling: `make block-coupling` (OpenRCX with coupling kept, flow/block/coupling.tcl) must pass on the
# routed block: no storage net (Q, Q_N of a config latch) couples to any one other net more than the BOUND of
# the cells' coupling.rpt (MZ_CASE_CELL's, cfglat_1, for the cases). Each case of tests/cases/block/coupling_*.case ("spef <corner>", "inject VICTIM
# AGGRESSOR TOTAL PARTS" lines: that pair's coupling set to TOTAL x the bound in PARTS capacitors, "expect PASS|FAIL")
# is a copy of that corner's SPEF, checked beside the other corners' SPEFs, and must get its verdict.
set -u
cd "$(dirname "$0")/.."
name=test_block_coupling
. flow/block/testlib.sh
. tests/cells.sh
# the cases were drawn on MZ_CASE_CELL's storage nodes and bound
STORAGE="${MZ_LIB}__$MZ_CASE_CELL:Q,Q_N"
BOUND_RPT=cells/$MZ_CASE_CELL/coupling.rpt
make --no-print-directory block > $BLK_T/$name.block.log 2>&1   # the gates of `block` are test_block_flow's
[ -s $BLK/orfs.ok ] || fail "no routed block (make block did not get that far; see $BLK_T/$name.block.log)"
blk_make block-coupling $BLK/coupling.rpt
real=$(grep '^PASS coupling' $BLK/coupling.rpt) || fail "block-coupling left no PASS line in $BLK/coupling.rpt"
n=0
for c in tests/cases/block/coupling_*.case; do
  k=$(basename $c .case); want=$(case_expect $c); d=$BLK_T/$k; rm -rf $d; mkdir -p $d
  [ -n "$want" ] || fail "case $k: no 'expect PASS|FAIL' line"
  corner=$(sed -n 's/^spef[[:space:]]\{1,\}\([a-z]*\).*/\1/p' $c)
  [ -s $BLK/coupling/$corner.spef ] || fail "case $k: no SPEF for corner '$corner'"
  cp $BLK/coupling/$corner.spef $d/in.spef
  ninj=0
  while read -r kw victim aggressor total parts; do
    [ "$kw" = inject ] || continue
    tclsh flow/block/coupling.tcl inject -in $d/in.spef -out $d/out.spef -storage "$STORAGE" -bound_rpt $BOUND_RPT \
      -victim "$victim" -aggressor "$aggressor" -total "$total" -parts "$parts" >> $d/inject.log 2>&1 \
      || fail "case $k: inject failed: $(tail -n 1 $d/inject.log)"
    mv $d/out.spef $d/in.spef; ninj=$((ninj + 1))
  done < $c
  [ $ninj -gt 0 ] || fail "case $k: no inject line"
  others=$(ls $BLK/coupling/*.spef | grep -v "/$corner.spef$")
  tclsh flow/block/coupling.tcl check -storage "$STORAGE" -bound_rpt $BOUND_RPT $d/in.spef $others > $d/check.rpt 2>&1
  rc=$?; last=$(tail -n 1 $d/check.rpt)
  case "$rc:$last" in 0:PASS\ coupling*) got=PASS ;; 1:FAIL\ coupling*) got=FAIL ;; *) fail "case $k: checker broke (exit $rc): $last" ;; esac
  [ "$got" = "$want" ] || fail "case $k ($(paste -sd';' $d/inject.log)): $last, want $want"
  if [ $got = FAIL ]; then echo "caught $k: ${last#FAIL coupling: }"; else echo "passed $k: $(grep -o 'worst [^,]*' <<< "$last")"; fi
  n=$((n + 1))
done
echo "PASS $name: ${real#PASS coupling: }; $n injected SPEF cases as expected"

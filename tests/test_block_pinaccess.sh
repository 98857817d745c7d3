#!/usr/bin/env bash
# test_block_pinaccess: `make pinaccess` (pin_access on the placed block, every signal pin of each of our cells in
# the block >= 2 access points in every unique instance; one run per cell) must pass, and each damaged LEF copy made from
# tests/cases/pinaccess/*.case (flow/block/damage_lef.tcl) must end with its expected access-point
# count and verdict: exactly 1 fails, exactly 2 passes.
set -u
cd "$(dirname "$0")/.."
name=test_block_pinaccess
. flow/block/testlib.sh
. tests/cells.sh
blk_make pinaccess $BLK/pinaccess.rpt
# the damaged LEF cases were drawn on MZ_CASE_CELL
lef=build/$MZ_CASE_CELL/${MZ_LIB}__$MZ_CASE_CELL.lef
n=0
for c in tests/cases/pinaccess/*.case; do
  k=$(basename $c .case); want=$(case_expect $c); d=$BLK_T/pa_$k; mkdir -p $d
  pin=$(sed -n 's/^pin[[:space:]]\{1,\}\([^[:space:]]*\).*/\1/p' $c)
  aps=$(sed -n 's/^expect_aps[[:space:]]\{1,\}\([0-9]*\).*/\1/p' $c)
  tclsh flow/block/damage_lef.tcl $c $lef $d/damaged.lef > $d/damage.log 2>&1 || fail "case $k: $(tail -n 1 $d/damage.log)"
  flow/block/pinaccess.sh $BLK_RES $d/damaged.lef ${MZ_LIB}__$MZ_CASE_CELL 16 2 $d/work $d/pinaccess.rpt > /dev/null 2>&1
  got=$(tail -n 1 $d/pinaccess.rpt | cut -d' ' -f1)
  have=$(sed -n "s/^pin $pin aps \([0-9]*\).*/\1/p" $d/pinaccess.rpt)
  [ "$have" = "$aps" ] || fail "case $k: $pin has ${have:-no} access points, the case is built for $aps (retune its geometry)"
  [ "$got" = "$want" ] || fail "case $k: $(tail -n 1 $d/pinaccess.rpt), want $want"
  n=$((n + 1))
done
grep '^time\|^runtime' $BLK/pinaccess.rpt
echo "PASS $name: $(grep '^PASS pinaccess' $BLK/pinaccess.rpt | tail -n 1 | cut -c17-); $n damaged LEF cases as expected"

#!/usr/bin/env bash
# test_block_drc: `make block-drc` (merged 6_final.gds: routing on the kit layers, pins x/16 -> x/20,
# kit KLayout deck with feol beol offgrid floating_met, Magic in the kit's drc(full) style, read back from Magic and
# required by phys/drc.tcl) must pass with 0 errors, and each damaged copy of the GDS (tests/cases/block/drc_*.case,
# flow/block/gds_damage.py) must get its verdict and hold its expect_text lines in its report. One case only Magic's
# drc(full) finds (drc_tap_no_diff: the hs tap cells without their tap diffusion: nwell.4, LU.2, LU.3) runs again
# with Magic forced to drc(fast) (PHYS_MAGIC_STYLE, test-only): the gate must fail on the style, read back as
# drc(fast), Magic's fast run having found 0 errors and KLayout none. Each damaged run ~10 s (the block is 48 um
# square: Magic ~3 s, KLayout ~6 s); the full-only case and its fast run add ~22 s.
set -u
cd "$(dirname "$0")/.."
name=test_block_drc
. flow/block/testlib.sh
blk_make block-drc $BLK/drc.rpt
grep -q '^  magic style drc(full) (read back from Magic' $BLK/drc.rpt || fail "the block's report does not give Magic's style read back as drc(full)"
n=0
for c in tests/cases/block/drc_*.case; do
  k=$(basename $c .case); want=$(case_expect $c); d=$BLK_T/$k; mkdir -p $d
  $PY flow/block/gds_damage.py $c $BLK_RES/6_final.gds $BLK_DESIGN $d/damaged.gds > $d/damage.log 2>&1 || fail "case $k: damage failed: $(tail -n 1 $d/damage.log)"
  flow/block/drc.sh $d/damaged.gds $BLK_DESIGN $d/drc $d/drc.rpt > /dev/null 2>&1
  got=$(tail -n 1 $d/drc.rpt | cut -d' ' -f1)
  [ "$got" = "$want" ] || fail "case $k: $(tail -n 1 $d/drc.rpt), want $want"
  while IFS= read -r t; do
    grep -qF -- "$t" $d/drc.rpt || fail "case $k: the report ($d/drc.rpt) lacks '$t'"
  done < <(sed -n 's/^expect_text \(.*[^[:space:]]\)[[:space:]]*$/\1/p' $c)
  n=$((n + 1))
done
# the full-only case with Magic in drc(fast): refused on the style, which only drc(full) would have caught
k=drc_tap_no_diff; d=$BLK_T/$k
PHYS_MAGIC_STYLE='drc(fast)' flow/block/drc.sh $d/damaged.gds $BLK_DESIGN $d/drc_fast $d/drc_fast.rpt > /dev/null 2>&1 \
  && fail "case $k with Magic in drc(fast): the gate passed"
grep -q '^FAIL magic run: drc magic: RUN FAILED: Magic ran DRC style drc(fast)' $d/drc_fast.rpt \
  || fail "case $k with Magic in drc(fast): the gate did not fail on the style ($(tail -n 1 $d/drc_fast.rpt))"
grep -q '^  magic style drc(fast) (read back from Magic' $d/drc_fast.rpt \
  || fail "case $k with Magic in drc(fast): the report does not name the style read back, drc(fast)"
grep -qx 'errors 0' $d/drc_fast/magic.rpt \
  || fail "case $k: Magic's drc(fast) run found errors ($(grep '^errors' $d/drc_fast/magic.rpt)): not a case only drc(full) finds"
grep -qx 'klayout errors 0' $d/drc_fast.rpt \
  || fail "case $k: KLayout found errors ($(grep '^klayout errors' $d/drc_fast.rpt)): not a case only Magic's drc(full) finds"
echo "PASS $name: $(grep '^PASS drc' $BLK/drc.rpt | cut -c11-), Magic style drc(full) read back; $n damaged GDS cases as expected; $k with Magic in drc(fast) refused (0 errors in that style)"

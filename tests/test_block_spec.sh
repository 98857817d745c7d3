#!/usr/bin/env bash
# test_block_spec: the values the flow and STA used (6_final.sdc, build/block/sta.rpt, the per-corner RC
# in the floorplan log) equal spec/block.spec (flow/block/spec_check.tcl); each damaged spec copy of
# tests/cases/block/spec_damage.txt (one value changed) must get its verdict.
set -u
cd "$(dirname "$0")/.."
name=test_block_spec
. flow/block/testlib.sh
make --no-print-directory block > $BLK_T/$name.make.log 2>&1   # the gates of `block` are test_block_flow's
for f in $BLK_RES/6_final.v $BLK_RES/6_final.sdc $BLK/sta.rpt $BLK_LOGS/2_1_floorplan.log; do
  [ -s $f ] || fail "no $f (make block did not get that far; see $BLK_T/$name.make.log)"
done
chk() { tclsh flow/block/spec_check.tcl "$1" $BLK_RES/6_final.v $BLK_RES/6_final.sdc $BLK/sta.rpt $BLK_LOGS/2_1_floorplan.log; }
out=$(chk spec/block.spec) || fail "$out"
n=0
d=$BLK_T/spec; mkdir -p $d
while read -r k want path value; do
  case "$k" in ''|\#*) continue ;; esac
  tclsh flow/block/spec_edit.tcl spec/block.spec $d/$k.spec "$path" "$value" || fail "case $k: spec_edit failed"
  o=$(chk $d/$k.spec 2>&1); rc=$?
  case "$rc:$o" in 0:PASS\ spec*) got=PASS ;; 1:FAIL\ spec*) got=FAIL ;; *) fail "case $k: spec_check broke: $(echo "$o" | head -n 1)" ;; esac
  [ "$got" = "$want" ] || fail "case $k ($path = $value): $o, want $want"
  n=$((n + 1))
done < tests/cases/block/spec_damage.txt
echo "PASS $name: ${out#PASS spec: }; $n damaged spec copies as expected"

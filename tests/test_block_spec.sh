#!/usr/bin/env bash
# test_block_spec: the values the flow and STA used (6_final.sdc, build/block/sta.rpt, the per-corner RC
# in the floorplan log) equal spec/block.spec (flow/block/spec_check.tcl); each damaged spec copy of
# tests/cases/block/spec_damage.txt (one value changed) and each damaged copy of 6_final.sdc or sta.rpt
# of tests/cases/block/sdc_damage.txt (clock period, both waveform edges) must get its verdict.
set -u
cd "$(dirname "$0")/.."
name=test_block_spec
. flow/block/testlib.sh
make --no-print-directory block > $BLK_T/$name.make.log 2>&1   # the gates of `block` are test_block_flow's
for f in $BLK_RES/6_final.v $BLK_RES/6_final.sdc $BLK/sta.rpt $BLK_LOGS/2_1_floorplan.log; do
  [ -s $f ] || fail "no $f (make block did not get that far; see $BLK_T/$name.make.log)"
done
# chk SPEC [SDC [STA_RPT]]
chk() { tclsh flow/block/spec_check.tcl "$1" $BLK_RES/6_final.v "${2:-$BLK_RES/6_final.sdc}" "${3:-$BLK/sta.rpt}" $BLK_LOGS/2_1_floorplan.log; }
# verdict CASE WANT OUTPUT RC: the case's verdict must be WANT; prints "caught CASE" for an expected FAIL
verdict() {
  local got
  case "$4:$3" in 0:PASS\ spec*) got=PASS ;; 1:FAIL\ spec*) got=FAIL ;; *) fail "case $1: spec_check broke: $(echo "$3" | head -n 1)" ;; esac
  [ "$got" = "$2" ] || fail "case $1: ${3#* spec: }, want $2"
  if [ $got = FAIL ]; then echo "caught $1: ${3#FAIL spec: }"; else echo "passed $1 (as expected)"; fi
}
out=$(chk spec/block.spec) || fail "$out"
n=0
d=$BLK_T/spec; rm -rf $d; mkdir -p $d
while read -r k want path value; do
  case "$k" in ''|\#*) continue ;; esac
  tclsh flow/block/spec_edit.tcl spec/block.spec $d/$k.spec "$path" "$value" || fail "case $k: spec_edit failed"
  o=$(chk $d/$k.spec 2>&1); rc=$?
  verdict "$k ($path = $value)" $want "$o" $rc
  n=$((n + 1))
done < tests/cases/block/spec_damage.txt
m=0
while IFS='|' read -r head old new; do
  read -r k want target <<< "$head"
  case "$k" in ''|\#*) continue ;; esac
  old=${old# }; old=${old% }; new=${new# }; new=${new% }
  case "$target" in
    sdc) src=$BLK_RES/6_final.sdc; dst=$d/$k.sdc; sdc=$dst; sta=$BLK/sta.rpt ;;
    sta) src=$BLK/sta.rpt; dst=$d/$k.rpt; sdc=$BLK_RES/6_final.sdc; sta=$dst ;;
    *) fail "case $k: unknown target '$target'" ;;
  esac
  tclsh flow/block/file_edit.tcl $src $dst "$old" "$new" 2> $d/$k.err || fail "case $k: $(head -n 1 $d/$k.err)"
  o=$(chk spec/block.spec $sdc $sta 2>&1); rc=$?
  verdict $k $want "$o" $rc
  m=$((m + 1))
done < tests/cases/block/sdc_damage.txt
echo "PASS $name: ${out#PASS spec: }; $n damaged spec copies and $m damaged SDC/STA copies as expected"

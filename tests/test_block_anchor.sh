#!/usr/bin/env bash
# test_block_anchor: the corner RC of spec/block.spec are the platform's and the PDK's own, not just what the
# flow used (flow/block/rc_anchor.tcl via `make block-anchor`: nom = setRC.tcl, max/min = the PDK derivation
# computed anew, pairing with the Liberty corners by speed, extraction rules per corner); each damaged spec
# copy of tests/cases/block/rc_anchor_damage.txt gets its verdict. No ORFS run (about 5 s).
set -u
cd "$(dirname "$0")/.."
name=test_block_anchor
. flow/block/testlib.sh
make --no-print-directory block-anchor > $BLK_T/$name.make.log 2>&1 || fail "make block-anchor: $(grep -h '^FAIL' $BLK/rc_anchor.rpt 2>/dev/null | tail -n 1)"
out=$(grep '^PASS' $BLK/rc_anchor.rpt) || fail "no PASS in $BLK/rc_anchor.rpt"
d=$BLK_T/anchor; rm -rf $d; mkdir -p $d/lib
cp views/sky130_mz_ef__tt_025C_1v80.lib views/sky130_mz_ef__ss_100C_1v60.lib $d/lib/ || fail "no committed Liberty views"
# stand-in for the ff Liberty of the next issue (tt delays x 0.8), only for the ff pairing cases
tclsh flow/block/lib_scale.tcl views/sky130_mz_ef__tt_025C_1v80.lib $d/lib/stand_in__ff_n40C_1v95.lib 0.8 || fail "lib_scale failed"
n=0
while read -r k want pairs; do
  case "$k" in ''|\#*) continue ;; esac
  tclsh flow/block/spec_edit.tcl spec/block.spec $d/$k.spec "$pairs" 2> $d/$k.err || fail "case $k: spec_edit: $(head -n 1 $d/$k.err)"
  o=$(tclsh flow/block/rc_anchor.tcl $d/$k.spec $d/lib 2>&1); rc=$?
  v=$(echo "$o" | grep -E '^(PASS|FAIL) rc_anchor' | tail -n 1)
  case "$rc:$v" in 0:PASS\ rc_anchor*) got=PASS ;; 1:FAIL\ rc_anchor*) got=FAIL ;; *) fail "case $k: rc_anchor broke (exit $rc): $(echo "$o" | tail -n 1)" ;; esac
  [ "$got" = "$want" ] || fail "case $k: ${v}, want $want"
  if [ $got = FAIL ]; then echo "caught $k: ${v#FAIL rc_anchor: }"; else echo "passed $k (as expected)"; fi
  n=$((n + 1))
done < tests/cases/block/rc_anchor_damage.txt
echo "PASS $name: ${out#PASS rc_anchor: }; $n damaged/limit spec copies as expected"

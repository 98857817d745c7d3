#!/usr/bin/env bash
# test_block_anchor: the corner RC of spec/block.spec are the platform's and the PDK's own, not just what the
# flow used (flow/block/rc_anchor.tcl via `make block-anchor`: nom = setRC.tcl, max/min = the PDK derivation
# computed anew, pairing with the Liberty corners by speed, extraction rules per corner, the spec's corners =
# the Liberty corners of spec/corners.tcl); each damaged spec copy of tests/cases/block/rc_anchor_damage.txt
# (optionally with a damaged corner table) gets its verdict. No ORFS run (about 5 s).
# The ff Liberty: the committed view, or BLK_LIB_ff=PATH from the environment (a trial stand-in).
set -u
cd "$(dirname "$0")/.."
name=test_block_anchor
. flow/block/testlib.sh
make --no-print-directory block-anchor > $BLK_T/$name.make.log 2>&1 || fail "make block-anchor: $(grep -h '^FAIL' $BLK/rc_anchor.rpt $BLK_T/$name.make.log 2>/dev/null | tail -n 1)"
out=$(grep '^PASS' $BLK/rc_anchor.rpt) || fail "no PASS in $BLK/rc_anchor.rpt"
d=$BLK_T/anchor; rm -rf $d; mkdir -p $d/lib
# the Libertys the make target used (rc_anchor.rpt names them)
libs=$(sed -n 's/^# libs //p' $BLK/rc_anchor.rpt)
[ -n "$libs" ] || fail "no '# libs' line in $BLK/rc_anchor.rpt"
cp $libs $d/lib/ || fail "cannot copy $libs"
n=0
while read -r k want tab pairs; do
  case "$k" in ''|\#*) continue ;; esac
  # tab: the corner table, "-" for spec/corners.tcl or a damaged copy in tests/cases/block/
  table=spec/corners.tcl; [ "$tab" = - ] || table=tests/cases/block/$tab
  if [ "$pairs" = "{}" ]; then cp spec/block.spec $d/$k.spec
  else tclsh flow/block/spec_edit.tcl spec/block.spec $d/$k.spec "$pairs" 2> $d/$k.err || fail "case $k: spec_edit: $(head -n 1 $d/$k.err)"; fi
  o=$(tclsh flow/block/rc_anchor.tcl -table $table $d/$k.spec $d/lib/*.lib 2>&1); rc=$?
  v=$(echo "$o" | grep -E '^(PASS|FAIL) rc_anchor' | tail -n 1)
  case "$rc:$v" in 0:PASS\ rc_anchor*) got=PASS ;; 1:FAIL\ rc_anchor*) got=FAIL ;; *) fail "case $k: rc_anchor broke (exit $rc): $(echo "$o" | tail -n 1)" ;; esac
  [ "$got" = "$want" ] || fail "case $k: ${v}, want $want"
  if [ $got = FAIL ]; then echo "caught $k: ${v#FAIL rc_anchor: }"; else echo "passed $k (as expected)"; fi
  n=$((n + 1))
done < tests/cases/block/rc_anchor_damage.txt
echo "PASS $name: ${out#PASS rc_anchor: }; $n damaged/limit spec copies as expected"

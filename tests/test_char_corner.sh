#!/usr/bin/env bash
# Gate: char/char.tcl refuses a corner it does not know, with a clear error, before simulating.
# Cases: the two signed-off corners must be accepted (-check); near misses (tt_025C_1v8,
# TT_025C_1V80, ss_100C_1v6), another kit corner (ff_n40C_1v95) and none at all must be refused.
set -u
cd "$(dirname "$0")/.."
name=test_char_corner
fail() { echo "FAIL $name: $1"; exit 1; }
for c in tt_025C_1v80 ss_100C_1v60; do
  out=$(tclsh char/char.tcl -corner $c -check 2>&1) || fail "known corner $c refused: $out"
done
for c in tt_025C_1v8 TT_025C_1V80 ss_100C_1v6 ff_n40C_1v95; do
  out=$(tclsh char/char.tcl -corner $c -check 2>&1); rc=$?
  [ $rc -eq 2 ] || fail "corner $c: exit $rc, want 2"
  echo "$out" | grep -q "unknown corner '$c'; known corners: tt_025C_1v80, ss_100C_1v60" || fail "corner $c: unclear error: $out"
done
out=$(tclsh char/char.tcl 2>&1); rc=$?
[ $rc -eq 2 ] && echo "$out" | grep -q 'corner is required' || fail "no corner: exit $rc: $out"
echo "PASS $name"

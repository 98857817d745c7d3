#!/usr/bin/env bash
# Gate: char/char.tcl takes its corners from the project's corner table (spec/corners.tcl) and the cell
# from -cell, and refuses bad input with a clear error (exit 2) before simulating.
# Cases that must be accepted (-check): the three Liberty corners of the table.
# Cases that must be refused: near misses (tt_025C_1v8, TT_025C_1V80, ss_100C_1v6, ff_n40C_1v9), a
# simulation-only corner (sf_025C_1v80: its constraints are in the tt Liberty), no corner, no cell, a cell name without
# a drive, an unknown option, and a corner table whose row is covered by a corner that has no Liberty
# (tests/cases/char/corners_bad.tcl), a description of a class that has no Liberty (physical:
# tests/cases/char/tgmux2_1/cell.tcl; every other class has its char/<class>.tcl since three_state landed) and a
# description of another cell than -cell.
set -u
cd "$(dirname "$0")/.."
name=test_char_corner
fail() { echo "FAIL $name: $1"; exit 1; }
known="tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95"
ch() { tclsh char/char.tcl "$@" -check 2>&1; }
for c in tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95; do
  out=$(ch -corner $c -cell cfglat_1) || fail "known corner $c refused: $out"
done
out=$(ch -corner tt_025C_1v80 -cell cfglat_1)
echo "$out" | grep -q "constraints over tt_025C_1v80, sf_025C_1v80, fs_025C_1v80;" || fail "the tt Liberty's constraints are not taken over sf and fs: $out"
out=$(ch -corner ss_100C_1v60 -cell cfglat_1)
echo "$out" | grep -q "constraints over ss_100C_1v60, ss_n40C_1v60;" || fail "the ss 100 C Liberty's constraints are not taken over ss -40 C: $out"
# refuse <grep pattern> <args...>
refuse() {
  local want=$1; shift
  out=$(ch "$@"); rc=$?
  [ $rc -eq 2 ] || fail "'$*': exit $rc, want 2 ($out)"
  echo "$out" | grep -qF -- "$want" || fail "'$*': unclear error: $out"
  echo "caught '$*': $(echo "$out" | head -1)"
}
for c in tt_025C_1v8 TT_025C_1V80 ss_100C_1v6 ff_n40C_1v9; do
  refuse "unknown corner '$c'; known corners: $known" -corner $c -cell cfglat_1
done
refuse "corner 'sf_025C_1v80' is simulation-only (its constraints are in the tt_025C_1v80 Liberty" -corner sf_025C_1v80 -cell cfglat_1
refuse "corner is required; known corners: $known" -cell cfglat_1
refuse "-cell is required" -corner tt_025C_1v80
refuse "cell name 'cfglat' is not <base>_<drive>" -corner tt_025C_1v80 -cell cfglat
refuse "unknown argument '-temp'" -corner tt_025C_1v80 -cell cfglat_1 -temp 25
# the class comes from the description: one without a Liberty is refused before anything runs
refuse "sky130_mz_ef__tgmux2_1 is class physical: it has no Liberty" \
  -corner tt_025C_1v80 -cell tgmux2_1 -desc tests/cases/char/tgmux2_1/cell.tcl
refuse "describes sky130_mz_ef__cfglat_1, not sky130_mz_ef__tgmux2_1" -corner tt_025C_1v80 -cell tgmux2_1 -desc cells/cfglat_1/cell.tcl
refuse "row ss_n40C_1v60 is covered by 'ss_n40C_1v60x', which is not a Liberty corner" \
  -corner tt_025C_1v80 -cell cfglat_1 -corners tests/cases/char/corners_bad.tcl
echo "PASS $name"

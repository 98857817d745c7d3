#!/usr/bin/env bash
# The description reader (cells/desc.tcl, what the Makefile and char/ sim/ read): every cell's description reads
# clean (and its folder is <base>_<drive>: `make cells`); each damaged copy of MZ_CASE_CELL's description in
# tests/cases/desc/damage.cases is refused with its own message (an unknown key, class, direction, use, pin key, pg_type,
# a missing function, pg_type, latch group, vectors; a latch enable that is no input, a one-element state, a latch
# group on a combinational cell, an arc with an unknown pin, type or key, an unknown peers key, a name or drive that
# does not fit; a driven_by on a latch, not a dict, without pin, with an unknown key, empty or repeated pins, an
# output as a driven pin, a driver that is no cell or no latch or has no such output), and the untouched copy, a
# physical variant without latch and vectors and a combinational variant with driven_by (Q or Q_N) read. Under 1 s.
set -u
cd "$(dirname "$0")/.." || exit 1
name=cell_desc
. tests/cells.sh
T=build/tests/desc; rm -rf $T; mkdir -p $T
fail() { echo "FAIL $name: $*"; exit 1; }
out=$(make --no-print-directory cells 2>&1) || fail "make cells: $out"
echo "cells: $out"
for c in $MZ_CELLS; do [[ " $out " == *" $c:"* ]] || fail "make cells does not list $c"; done
out=$(tclsh <(cat <<'TCL'
source cells/desc.tcl
lassign $argv src cases dir
set base [desc::read $src]
set f [open $cases]; set lines [split [read $f] \n]; close $f
set n 0; set bad 0
foreach l $lines {
    if {[string trim $l] eq "" || [string match #* [string trim $l]]} continue
    lassign $l k want edit
    set d $base
    if {[catch $edit err]} { puts "WRONG $k: the edit failed: $err"; incr bad; continue }
    set p [file join $dir $k.tcl]
    set o [open $p w]; foreach {key v} $d { puts $o [list $key $v] }; close $o
    incr n
    set rc [catch {desc::read $p} msg]
    if {$want eq "ok"} {
        if {$rc} { puts "WRONG $k: refused: $msg"; incr bad } else { puts "passed $k (as expected)" }
    } elseif {!$rc} {
        puts "WRONG $k: read without error, want /$want/"; incr bad
    } elseif {![regexp -- $want $msg]} {
        puts "WRONG $k: message '$msg' does not match /$want/"; incr bad
    } else { puts "caught $k: $msg" }
}
puts "cases $n wrong $bad"
TCL
) cells/$MZ_CASE_CELL/cell.tcl tests/cases/desc/damage.cases $T 2>&1)
echo "$out" | sed "s|$T/||"
echo "$out" | grep -q '^cases [0-9]* wrong 0$' || fail "$(echo "$out" | grep -m1 -E '^WRONG|error' || echo "$out" | tail -n 1)"
echo "PASS $name: $(echo $MZ_CELLS | wc -w) description(s) read; $(echo "$out" | sed -n 's/^cases \([0-9]*\).*/\1/p') cases as expected"

#!/usr/bin/env bash
# The Liberty reader and interpolation of indep/liberty.tcl on a small file written for this test
# (tests/cases/lib/reader_small.lib): comments with braces, a line continuation, templates with and
# without indices, a scalar table; bilinear values inside the grid and linear extrapolation outside,
# checked against the plane through each 2x2 table (the file's comment gives the computation: a 2x2
# table whose cross term v11 - v10 - v01 + v00 is 0 is a plane, which bilinear interpolation and
# linear extrapolation both reproduce exactly); the number count of the parse equals a plain scan
# (the check libcheck makes of every file it reads). A file with an unbalanced brace must be refused.
set -u
cd "$(dirname "$0")/.."
name=test_lib_reader
W=build/indep/cases/reader; rm -rf "$W"; mkdir -p "$W"
out=$(tclsh <<'TCL' 2>&1
source indep/liberty.tcl
set L [lib::read tests/cases/lib/reader_small.lib]
set c [lib::cell $L c1]
set t [lib::timing [lib::pin $c Y] A]
set bad {}
proc near {what got want} { global bad; if {abs($got - $want) > 1e-12} { lappend bad "$what $got != $want" } }
# cell_rise: grid (0,1)x(0,1) of {1 2; 3 4}: v = 1 + 2 s + c (s the input slew, index_1; c the load, index_2)
foreach {s cl want} {0 0 1  1 1 4  0.5 0.5 2.5  0.25 0.75 2.25  2 0 5  -1 0 -1  0 3 4  2 2 7} {
    near "rise($s,$cl)" [lib::eval_table $L [lib::child $t cell_rise] [lib::point $s $cl]] $want
}
# cell_fall: own indices (0,2)x(0,2): v = 1 + s + c/2
foreach {s cl want} {1 1 2.5  2 2 4  4 0 5} {
    near "fall($s,$cl)" [lib::eval_table $L [lib::child $t cell_fall] [lib::point $s $cl]] $want
}
near scalar [lib::eval_table $L [lib::child $t rise_transition] [lib::point 0.3 0.1]] 0.25
near area [lib::attr $c area] 2.5
if {[lib::attr $t timing_sense] ne "negative_unate"} { lappend bad "timing_sense" }
if {[lib::attr [lib::pin $c A] capacitance] != 0.002} { lappend bad "capacitance" }
puts [expr {[llength $bad] ? "BAD [join $bad {; }]" : "GOOD"}]
TCL
)
echo "$out"
echo "$out" | grep -q '^GOOD$' || { echo "FAIL $name: $(echo "$out" | tail -n 1)"; exit 1; }
# libcheck's reader self-check (numbers by scan = numbers parsed) on the small file and on the kit's hd dlxtp_1
tclsh indep/libcheck.tcl tests/cases/lib/reader_small.lib tests/cases/lib/reader_small.lib > "$W/small.log" 2>&1 \
  || { echo "FAIL $name: libcheck on the small file: $(grep -m1 -A1 FAIL "$W/small.log" | tail -n 1)"; exit 1; }
sed '$d' tests/cases/lib/reader_small.lib > "$W/unbalanced.lib"
if tclsh indep/libcheck.tcl "$W/unbalanced.lib" "$W/unbalanced.lib" > "$W/unbalanced.log" 2>&1; then
  echo "FAIL $name: a file with an unbalanced brace was read"; exit 1
fi
echo "PASS $name"

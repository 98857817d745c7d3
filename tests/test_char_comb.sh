#!/usr/bin/env bash
# Gate: the combinational characteriser (char/combinational.tcl) reads the description, and the Liberty of every
# combinational cell holds what the method promises.
# Descriptions (tests/cases/char/comb/, tgmux2_1's with one change; char.tcl -check, nothing simulated):
#   arc_ok     its arcs written out as the function gives them            -> accepted
#   driven_ok  A0, A1 driven by cfglat_1's Q (driven_by)                  -> accepted
#   arc_sense  S->X declared positive_unate (the function makes it non_unate) -> refused (exit 2), names the arcs
#   fn_syntax  function "S ? A1 : A0" (no Liberty operator)               -> refused, names the '?'
#   fn_pin     function naming a pin the cell does not have (B)           -> refused, names B
# Liberty (views/*.lib and build/lib/*.lib when built), every combinational cell, each corner: one leakage_power per
# input state, each state once (2^inputs); the cell's footprint <lib>__<base>; dont_use exactly when the
# description gives a reason; area = the committed LEF's SIZE; one timing group per (input the function depends on,
# output). Damaged copies of the tt Liberty (the case cell: the first combinational cell) must FAIL: a leakage state
# dropped, a leakage state doubled, the footprint of another cell, dont_use flipped, a timing group dropped.
# Runtime: under 1 s.
set -u
cd "$(dirname "$0")/.."
name=test_char_comb
. tests/cells.sh
W=build/char/tests/comb; rm -rf "$W"; mkdir -p "$W"
fail() { echo "FAIL $name: $1"; exit 1; }
D=tests/cases/char/comb
ch() { tclsh char/char.tcl -corner tt_025C_1v80 -cell tgmux2_1 -desc $D/$1.tcl -check 2>&1; }
out=$(ch arc_ok) || fail "arc_ok refused: $out"
echo "ok arc_ok: accepted"
out=$(ch driven_ok) || fail "driven_ok refused: $out"
echo "ok driven_ok: accepted"
for k in "arc_sense:are not those of the functions" "fn_syntax:'?' is not understood" "fn_pin:'B' is not an input pin"; do
  c=${k%%:*}; want=${k#*:}
  out=$(ch $c); rc=$?
  [ $rc -eq 2 ] || fail "$c: exit $rc, want 2 ($out)"
  echo "$out" | grep -qF -- "$want" || fail "$c: unclear error: $out"
  echo "caught $c: $(echo "$out" | head -1 | cut -c1-160)"
done

gate_cells $name combinational combinational
[ -n "$GATE_CELLS" ] || fail "no combinational cell"
# check LIB CELL: 0 when the cell's group holds what the method promises; the reason on stdout otherwise
check() {
  tclsh <(cat <<'TCL'
source indep/liberty.tcl
source cells/desc.tcl
lassign $argv libf cell
set d [desc::read cells/$cell/cell.tcl]
set top [dict get $d name]
set L [lib::read $libf [list $top]]
if {[catch {lib::cell $L $top} c]} { puts "no cell $top"; exit 1 }
set ins [desc::signals $d input]
set n [llength $ins]
# leakage: one per input state, each once
set seen {}
foreach g [lib::children $c leakage_power] {
    set w [lib::attr $g when]
    set st {}
    foreach term [split [string map {" " ""} $w] &] {
        set neg [string match !* $term]; set p [string trimleft $term !]
        if {$p ni $ins} { puts "leakage when '$w': $p is not an input"; exit 1 }
        dict set st $p [expr {!$neg}]
    }
    if {[dict size $st] != $n} { puts "leakage when '$w' does not name every input"; exit 1 }
    set key [join [lmap p $ins {dict get $st $p}] ""]
    if {$key in $seen} { puts "leakage state $w twice"; exit 1 }
    lappend seen $key
}
if {[llength $seen] != (1 << $n)} { puts "[llength $seen] leakage states, want [expr {1 << $n}]"; exit 1 }
set fp [lib::attr $c cell_footprint]
regsub {__.*$} $top "" libname
if {$fp ne "${libname}__[dict get $d base]"} { puts "footprint '$fp', want ${libname}__[dict get $d base]"; exit 1 }
set du [expr {[lib::attr $c dont_use] eq "true"}]
if {$du != [dict exists $d dont_use]} { puts "dont_use [expr {$du ? {set} : {missing}}], the description [expr {[dict exists $d dont_use] ? {gives a reason} : {gives none}}]"; exit 1 }
set f [open views/$top.lef]; set t [read $f]; close $f
regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $t -> w h
if {abs([lib::attr $c area] - $w * $h) > 1e-4} { puts "area [lib::attr $c area], LEF $w x $h"; exit 1 }
foreach o [desc::signals $d output] {
    set pin [lib::pin $c $o]
    foreach p $ins {
        set k [llength [lib::timings $pin $p combinational]]
        if {$k != 1} { puts "$p -> $o: $k timing groups, want 1"; exit 1 }
    }
}
puts "ok"
TCL
) "$1" "$2"
}
libs=$(ls views/${MZ_LIB}__*.lib build/lib/${MZ_LIB}__*.lib 2>/dev/null)
[ -n "$libs" ] || fail "no Liberty"
for c in $GATE_CELLS; do
  for f in $libs; do r=$(check "$f" $c); [ "$r" = ok ] || fail "$f, $c: $r"; done
  echo "ok $c: leakage per input state, footprint, dont_use, area, timing groups in $(echo $libs | wc -w) Liberty files"
done
# damaged copies, on the first combinational cell, from the committed tt Liberty
CC=$(echo $GATE_CELLS | cut -d' ' -f1); T=${MZ_LIB}__$CC
case_lib views/${MZ_LIB}__tt_025C_1v80.lib $T $W/base.lib
[ "$(check $W/base.lib $CC)" = ok ] || fail "the clean slice of $CC fails: $(check $W/base.lib $CC)"
dmg() { # name, then a program (awk) that writes the damaged copy
  local k=$1; shift
  awk "$@" $W/base.lib > $W/$k.lib
  cmp -s $W/base.lib $W/$k.lib && fail "$k: the copy was not damaged"
  r=$(check $W/$k.lib $CC)
  [ "$r" != ok ] || fail "$k: a damaged Liberty passed"
  echo "caught $k: $r"
}
dmg leak_dropped '/leakage_power \(\) \{/ && !done { skip = 4; done = 1 } skip > 0 { skip--; next } { print }'
dmg leak_doubled '/leakage_power \(\) \{/ && !done { buf = $0; n = 1; grab = 1; done = 1; print; next } grab { buf = buf "\n" $0; n++; print; if (n == 4) { print buf; grab = 0 }; next } { print }'
dmg footprint '{ sub(/cell_footprint : "[^"]*"/, "cell_footprint : \"sky130_mz_ef__mux2\"") } { print }'
if grep -q 'dont_use : true' $W/base.lib; then
  dmg dont_use '!/dont_use : true;/'
else
  dmg dont_use '{ print } /cell_leakage_power/ { print "        dont_use : true;" }'
fi
dmg timing_dropped '/^            timing \(\) \{/ && !done { skip = 1; done = 1 } skip { if ($0 ~ /^            \}/) skip = 0; next } { print }'
echo "PASS $name: description checks as expected; $GATE_CELLS hold what the method promises; 5 damaged copies caught"

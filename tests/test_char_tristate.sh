#!/usr/bin/env bash
# Gate: the three-state characteriser (char/three_state.tcl) reads the description, and the Liberty of every three_state
# cell holds what the method promises.
# Descriptions (tests/cases/char/tristate/, sbbuf_2's with one change; char.tcl -check, nothing simulated):
#   arc_ok          its arcs written out (A->Z combinational, enable/disable from TE and TE_B)   -> accepted
#   arc_sense       TE_B's three_state_enable declared positive_unate                              -> refused (exit 2)
#   arc_missing     the arcs from TE_B left out                                                    -> refused
#   ts_nonpin       three_state "!TE | EN" (no pin EN)                                             -> refused, names EN
#   ts_output       three_state "!Z" (an output, not an input)                                     -> refused, names Z
#   ts_nofunction   three_state on an output without function                                      -> refused
#   ts_missing      class three_state without any three_state condition                            -> refused
#   ts_syntax       three_state "TE ? 0 : 1"                                                       -> refused, names '?'
#   ts_on_comb      a three_state condition on a combinational cell                                -> refused
#   comp_notenable  TE_B complement A (A is no enable pin)                                         -> refused
#   comp_named      the condition on the complement TE_B (its pin TE then named by none)           -> refused
#   fn_enable       function "A&TE" (the function names an enable pin)                             -> refused
#   driven          driven_by {pins {A} cell cfglat_1 pin Q} (the enable decks do not wire drivers)   -> refused
# Liberty (views/*.lib and build/lib/*.lib when built), every three_state cell, each corner: each output's three_state
# = the description's; one combinational group per data input; one three_state_enable and one three_state_disable group
# from each enable pin and each complement, the disable's cell_rise/cell_fall flat in load (one value per slew) and
# its transitions 0; the output's off-state capacitance (capacitance, rise_/fall_capacitance) > 0; one leakage_power
# per legal input state (complements opposite their pins), each naming every input, each once; the footprint;
# dont_use as the description says; area = the committed LEF's SIZE. Damaged copies of the tt Liberty (on
# MZ_TS_CASE_CELL) must FAIL: three_state dropped, negated, a disable group dropped, the output capacitance dropped, a
# disable table not flat in load, a leakage state dropped.
# Runtime: about 1 s.
set -u
cd "$(dirname "$0")/.."
name=test_char_tristate
. tests/cells.sh
W=build/char/tests/tristate; rm -rf "$W"; mkdir -p "$W"
fail() { echo "FAIL $name: $1"; exit 1; }
D=tests/cases/char/tristate
ch() { tclsh char/char.tcl -corner tt_025C_1v80 -cell $MZ_TS_CASE_CELL -desc $D/$1.tcl -check 2>&1; }
out=$(ch arc_ok) || fail "arc_ok refused: $out"
echo "ok arc_ok: accepted"
for k in "arc_sense:are not those of the functions and three_state conditions" \
         "arc_missing:are not those of the functions and three_state conditions" \
         "ts_nonpin:three_state names 'EN', not an input pin" "ts_output:three_state names 'Z', not an input pin" \
         "ts_nofunction:three_state needs an output with a function" "ts_missing:class three_state needs an output with" \
         "ts_syntax:'?' is not understood" "ts_on_comb:three_state belongs to class three_state, not combinational" \
         "comp_notenable:complement 'A' is named by no three_state condition" \
         "comp_named:complement 'TE' is named by no three_state condition" \
         "fn_enable:must name data inputs only" \
         "driven:driven_by on a three_state cell: the enable and disable decks of char/three_state.tcl do not wire drivers yet"; do
  c=${k%%:*}; want=${k#*:}
  out=$(ch $c); rc=$?
  [ $rc -eq 2 ] || fail "$c: exit $rc, want 2 ($out)"
  echo "$out" | grep -qF -- "$want" || fail "$c: unclear error: $out"
  echo "caught $c: $(echo "$out" | head -1 | sed 's|^.*/tristate/||' | cut -c1-150)"
done

gate_cells $name three_state three_state
[ -n "$GATE_CELLS" ] || fail "no three_state cell"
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
set pins [dict get $d pins]
set ins [desc::signals $d input]
set comp {}; set en {}
dict for {p a} $pins {
    if {[dict exists $a complement]} { dict set comp $p [dict get $a complement] }
    if {[dict exists $a three_state]} { foreach v [regexp -all -inline {[A-Za-z_]\w*} [dict get $a three_state]] { if {$v ni $en} { lappend en $v } } }
}
set data [lmap p $ins { if {$p in $en || [dict exists $comp $p]} continue; set p }]
# leakage: one per legal input state, each naming every input, each once
set seen {}
foreach g [lib::children $c leakage_power] {
    set w [lib::attr $g when]
    set st {}
    foreach term [split [string map {" " ""} $w] &] {
        set neg [string match !* $term]; set p [string trimleft $term !]
        if {$p ni $ins} { puts "leakage when '$w': $p is not an input"; exit 1 }
        dict set st $p [expr {!$neg}]
    }
    if {[dict size $st] != [llength $ins]} { puts "leakage when '$w' does not name every input"; exit 1 }
    dict for {cp q} $comp { if {[dict get $st $cp] == [dict get $st $q]} { puts "leakage when '$w': $cp is not !$q"; exit 1 } }
    set key [join [lmap p $ins {dict get $st $p}] ""]
    if {$key in $seen} { puts "leakage state $w twice"; exit 1 }
    lappend seen $key
}
set want [expr {1 << ([llength $ins] - [dict size $comp])}]
if {[llength $seen] != $want} { puts "[llength $seen] leakage states, want $want (the legal states)"; exit 1 }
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
    set ts [lib::attr $pin three_state]
    if {$ts ne [dict get $pins $o three_state]} { puts "$o three_state '$ts', the description '[dict get $pins $o three_state]'"; exit 1 }
    foreach k {capacitance rise_capacitance fall_capacitance} {
        set v [lib::attr $pin $k]
        if {![string is double -strict $v] || $v <= 0} { puts "$o: $k '$v' (the off-state capacitance)"; exit 1 }
    }
    foreach p $data {
        set k [llength [lib::timings $pin $p combinational]]
        if {$k != 1} { puts "$p -> $o: $k combinational groups, want 1"; exit 1 }
    }
    foreach p [concat $en [dict keys $comp]] {
        foreach tt {three_state_enable three_state_disable} {
            set g [lib::timings $pin $p $tt]
            if {[llength $g] != 1} { puts "$p -> $o: [llength $g] $tt groups, want 1"; exit 1 }
        }
        set g [lindex [lib::timings $pin $p three_state_disable] 0]
        foreach q {cell_rise cell_fall} {
            set tb [lindex [lib::children $g $q] 0]
            if {$tb eq ""} { puts "$p -> $o three_state_disable: no $q"; exit 1 }
            foreach row [lmap r [lib::attr $tb values] {lib::nums $r}] {
                if {[llength [lsort -unique -real $row]] != 1} { puts "$p -> $o three_state_disable $q not flat in load: $row"; exit 1 }
            }
        }
        foreach q {rise_transition fall_transition} {
            set tb [lindex [lib::children $g $q] 0]
            if {$tb ne ""} { foreach row [lmap r [lib::attr $tb values] {lib::nums $r}] { foreach v $row { if {$v != 0} { puts "$p -> $o three_state_disable $q not 0"; exit 1 } } } }
        }
    }
}
puts "ok"
TCL
) "$1" "$2"
}
libs=$(ls views/${MZ_LIB}__*.lib build/lib/${MZ_LIB}__*.lib 2>/dev/null)
[ -n "$libs" ] || fail "no Liberty"
for c in $GATE_CELLS; do
  for f in $libs; do has_lib_cell "$f" $c || exit 1; r=$(check "$f" $c); [ "$r" = ok ] || fail "$f, $c: $r"; done
  echo "ok $c: three_state, enable/disable groups (disable flat in load), off-state capacitance, leakage per legal state, footprint, dont_use, area in $(echo $libs | wc -w) Liberty files"
done
# damaged copies, on MZ_TS_CASE_CELL, from the committed tt Liberty
CC=$MZ_TS_CASE_CELL; T=${MZ_LIB}__$CC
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
dmg three_state_dropped '!/three_state : /'
dmg three_state_negated '{ sub(/three_state : "!TE"/, "three_state : \"TE\"") } { print }'
dmg disable_dropped '/^            timing \(\) \{/ { buf = $0; keep = 1; grab = 1; next } grab { buf = buf "\n" $0; if ($0 ~ /three_state_disable/) keep = 0; if ($0 ~ /^            \}/) { grab = 0; if (keep || done) print buf; else done = 1 }; next } { print }'
dmg capacitance_dropped '!/^            capacitance : /'
# a perturbation of indep/perturb.tcl (op and arguments)
pert() {
  local k=$1; shift
  tclsh indep/perturb.tcl $W/base.lib $W/$k.lib "$@" > $W/$k.log 2>&1 || fail "$k: perturb: $(tail -n 1 $W/$k.log)"
  r=$(check $W/$k.lib $CC)
  [ "$r" != ok ] || fail "$k: a damaged Liberty passed"
  echo "caught $k: $r"
}
pert disable_not_flat setfirst "pin:Z timing@related_pin=TE@timing_type=three_state_disable cell_rise" 0.5
pert disable_transition setfirst "pin:Z timing@related_pin=TE_B@timing_type=three_state_disable fall_transition" 0.1
dmg leak_dropped '/leakage_power \(\) \{/ && !done { skip = 4; done = 1 } skip > 0 { skip--; next } { print }'
echo "PASS $name: 12 descriptions as expected; $GATE_CELLS hold what the method promises; 8 damaged copies caught"

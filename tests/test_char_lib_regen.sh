#!/usr/bin/env bash
# Gate: the Liberty regenerated from source (`make lib`, both corners) equals the committed views/
# within 1 % or 0.5 ps per number (char/libcmp.tcl). The comparer's limits are tested on copies of
# the committed tt Liberty: a large delay moved by 1.2 % and a small constraint moved by 0.6 ps must
# FAIL; the same moved by 0.8 % and 0.4 ps must PASS.
set -u
cd "$(dirname "$0")/.."
name=test_char_lib_regen
W=build/char/tests/regen; rm -rf "$W"; mkdir -p "$W"
fail() { echo "FAIL $name: $1"; exit 1; }
LIB=sky130_mz_ef
for c in tt_025C_1v80 ss_100C_1v60; do
  [ -f views/${LIB}__$c.lib ] || fail "views/${LIB}__$c.lib missing (make lib-commit)"
done

# comparer limit cases. perturb IN OUT WHICH HOW: WHICH = bigdelay (largest value of the first
# cell_rise table) or smallcon (first value of the first hold_falling table); HOW = *FACTOR or +DELTA_NS
perturb() {
  cat > "$W/perturb.tcl" <<'TCL'
lassign $argv in out which how
set f [open $in]; set t [read $f]; close $f
if {$which eq "bigdelay"} {
    set i [string first "cell_rise (" $t]
} else {
    set i [string first "timing_type : \"hold_falling\"" $t]
    set i [string last "timing () \{" $t $i]
}
set v [string first "values(" $t $i]
set e [string first ")" $t $v]
set body [string range $t $v $e]
set nums [regexp -all -inline {\-?[0-9]+\.[0-9]+} $body]
if {$which eq "bigdelay"} {
    set x [lindex [lsort -real $nums] end]
} else {
    set x [lindex $nums 0]
}
set y [expr {[string index $how 0] eq "*" ? $x * [string range $how 1 end] : $x + [string range $how 1 end]}]
set k [string first $x $t $v]
set t [string replace $t $k [expr {$k + [string length $x] - 1}] [format %.10f $y]]
set f [open $out w]; puts -nonewline $f $t; close $f
puts "$x -> [format %.10f $y]"
TCL
  tclsh "$W/perturb.tcl" "$@"
}
ref=views/${LIB}__tt_025C_1v80.lib
for cs in "bigdelay *1.012 1" "bigdelay *1.008 0" "smallcon +0.0006 1" "smallcon +0.0004 0" "smallcon +-0.0006 1"; do
  set -- $cs
  perturb "$ref" "$W/case.lib" $1 $2 > "$W/case.txt" || fail "perturb $1 $2 failed"
  tclsh char/libcmp.tcl "$ref" "$W/case.lib" > "$W/cmp.txt" 2>&1; rc=$?
  if [ "$3" = 1 ] && [ $rc -ne 1 ]; then fail "comparer gave $rc (want 1: fail) on $1 moved $2 ($(cat $W/case.txt))"; fi
  if [ "$3" = 0 ] && [ $rc -ne 0 ]; then fail "comparer failed $1 moved $2 ($(cat $W/case.txt)): $(head -2 $W/cmp.txt)"; fi
done

# regenerate and compare
make --no-print-directory lib > "$W/make.log" 2>&1 || fail "make lib failed: $(tail -3 $W/make.log)"
for c in tt_025C_1v80 ss_100C_1v60; do
  tclsh char/libcmp.tcl views/${LIB}__$c.lib build/lib/${LIB}__$c.lib > "$W/cmp_$c.txt" 2>&1 || \
    fail "$c: regenerated differs from views: $(sed -n 2,3p $W/cmp_$c.txt | tr '\n' ' ')"
done
echo "PASS $name (tt, ss regenerated = views; comparer limit cases 5/5)"

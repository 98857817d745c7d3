#!/bin/bash
# tests/test_sim_writefight.sh: the write-fight gate (sim/writefight.tcl) on damaged and limit copies of the
# extracted netlist, of the cell's description (cells/cfglat_1/cell.tcl) and of the committed Liberty. Every case is
# judged at the WL pulse the description promises; all run at ss (the holder-margin corner). Run from the repo root.
#   real     the extracted netlist (full gate)                                    -> PASS; its LIMIT and PULSE lines
#   h060     both pull-ups 0.6 um (the issue's damaged copy)                       -> gate FAIL, holder margin FAIL
#   inside   both pull-ups at the last width that writes at the promised pulse     -> drawn write PASS
#   past     both pull-ups at the first width that fails at the promised pulse     -> drawn write FAIL, gate FAIL
#   m19      the holder of the smallest margin pre-grown so that 19 % remain        -> margin FAIL, gate FAIL
#   m21      the same, 21 % remain (full gate)                                      -> gate PASS
#   lib_at   Liberty min_pulse_width = the promise at every slew                    -> Liberty check PASS
#   lib_<s>  the same, 1 ps over the promise at WL slew s (each slew)                -> Liberty check FAIL, gate FAIL
#   pm_<k>_in / pm_<k>_past   the description's promise at the tightest slew of each kind (k = fight: the shortest
#            writing pulse is above the WL ramp; k = floor: the ramp itself writes) set to 1.2 x the shortest writing
#            pulse (in) and to 1.2 x the longest failing pulse, or 1 ps under 1.2 x the ramp (past)
#                                                                                   -> pulse margin PASS / FAIL
# Runs two gates at a time (one ngspice each; about 110 s here). -holders 0 / -pwscan 0 skip what a case does not
# look at.
name=sim_writefight
BUILD=${BUILD:-build}
NET=$BUILD/cfglat_1/sky130_mz_ef__cfglat_1.pex.spice
DESC=cells/cfglat_1/cell.tcl
LIB=sky130_mz_ef
T=$BUILD/wf/test
LOG=$T/test.log
SS=ss_100C_1v60
. sim/testlib.sh
rm -rf $T/run_* $T/*.rpt $T/*.rc

# gate <case> <netlist> [options]: runs the gate at ss, leaves $T/<case>.rpt and $T/<case>.rc (its exit code)
gate() {
    local c=$1 n=$2; shift 2
    tclsh sim/writefight.tcl -netlist "$n" -out $T/$c.rpt -run $T/run_$c -corners $SS -desc $DESC "$@" > $T/$c.log 2>&1
    echo $? > $T/$c.rc
}
rc() { cat $T/$1.rc 2>/dev/null || echo none; }
check() { grep -E "^CHECK $1 " $T/$2.rpt | awk '{print $3}'; }
failing() { grep -E '^CHECK .* FAIL ' $T/$1.rpt | awk '{print $2}' | paste -sd ' ' -; }
caught() { echo "caught $1: gate exit $(rc $1); failing checks: $(failing $1)"; }
num() { awk "BEGIN{printf \"%.4f\", $1}"; }

# ---- real (and the 0.6 um damaged copy beside it)
tclsh sim/damage.tcl -in "$NET" -out $T/h060.spice -width P1=0.6,P2=0.6 >> $LOG || fail "damage.tcl"
gate real "$NET" & gate h060 $T/h060.spice & wait
[ "$(rc real)" = 0 ] || fail "real: gate exit $(rc real), want 0 (see $T/real.rpt, $T/real.log)"
grep -q "^LIMIT $SS " $T/real.rpt || fail "real: no LIMIT lines at $SS"
grep -q "^PULSE $SS " $T/real.rpt || fail "real: no PULSE lines at $SS"
[ "$(rc h060)" = 1 ] && [ "$(check margin_$SS h060)" = FAIL ] \
    || fail "h060 (pull-ups 0.6 um): gate exit $(rc h060), margin $(check margin_$SS h060); want exit 1, margin FAIL"
caught h060; grep -E "^CHECK margin_$SS " $T/h060.rpt

# ---- drawn write at the promised pulse: the 'both' limit with the smaller failing width
read dir lo hi < <(awk -v c=$SS '$1=="LIMIT" && $2==c && $4=="both" && $6!="none" {print $3, $6, $8}' $T/real.rpt | sort -k3 -g | head -1)
[ -n "$hi" ] || fail "real: no failing holder width at $SS"
tclsh sim/damage.tcl -in "$NET" -out $T/inside.spice -width P1=$lo,P2=$lo >> $LOG || fail "damage.tcl"
tclsh sim/damage.tcl -in "$NET" -out $T/past.spice -width P1=$hi,P2=$hi >> $LOG || fail "damage.tcl"
gate inside $T/inside.spice -holders 0 -pwscan 0 & gate past $T/past.spice -holders 0 -pwscan 0 & wait
[ "$(check write_drawn_${SS}_$dir inside)" = PASS ] || fail "inside (pull-ups $lo um): drawn write $dir did not pass"
[ "$(check write_drawn_${SS}_$dir past)" = FAIL ] && [ "$(rc past)" = 1 ] \
    || fail "past (pull-ups $hi um): drawn write $dir $(check write_drawn_${SS}_$dir past), exit $(rc past); want FAIL, 1"
caught past; echo "inside: pull-ups $lo um write ($dir) at the promised pulse, $hi um do not"

# ---- 20 % holder margin: the entry with the smallest margin, its holder pre-grown
read mdir mmode mhi < <(awk -v c=$SS '$1=="LIMIT" && $2==c && $6!="none" {print $3, $4, $8, $8/$10}' $T/real.rpt | sort -k4 -g | head -1 | cut -d' ' -f1-3)
[ -n "$mhi" ] || fail "real: no margin entry"
if [ "$mmode" = both ]; then roles="P1 P2"; elif [ "$mdir" = w0 ]; then roles=P1; else roles=P2; fi
for pct in 19 21; do
    w=$(num "$mhi/(1+$pct/100)")
    spec=$(for r in $roles; do printf "%s=%s," $r $w; done)
    tclsh sim/damage.tcl -in "$NET" -out $T/m$pct.spice -width ${spec%,} >> $LOG || fail "damage.tcl"
done
gate m19 $T/m19.spice -pwscan 0 & gate m21 $T/m21.spice & wait
[ "$(check margin_$SS m19)" = FAIL ] && [ "$(rc m19)" = 1 ] || fail "m19: margin $(check margin_$SS m19), exit $(rc m19); want FAIL, 1"
caught m19
[ "$(rc m21)" = 0 ] || fail "m21: gate exit $(rc m21), want 0 (failing: $(failing m21))"
echo "inside: m21 ($roles at $(num "$mhi/1.21") um, $mdir/$mmode first fails at $mhi um) passes the whole gate; m19 ($roles at $(num "$mhi/1.19") um) fails"

# ---- Liberty min_pulse_width against the promise: a copy of the committed Liberty with its WL min_pulse_width
# table set to the promise (at its own slews), one slew raised by 1 ps
mklib() {  # mklib <case> <slew to raise or -> ; writes $T/lib_<case>/<lib>__<ss>.lib
    mkdir -p $T/lib_$1
    cat > $T/mklib.tcl <<'TCL'
source sim/simlib.tcl
lassign $argv in out desc corner raise
lassign [simlib::promised_pulse [simlib::cell_desc $desc] $corner $desc] pxs pvs
lassign [simlib::liberty_mpw_table $in] lxs
set vals {}
foreach x $lxs {
    set v [simlib::interp $pxs $pvs $x]
    if {$raise ne "-" && abs($x - $raise) < 1e-9} { set v [expr {$v + 0.001}] }
    lappend vals [format %.10f $v]
}
set f [open $in]; set t [read $f]; close $f
set re {(rise_constraint\s*\([^)]*\)\s*\{\s*index_1\([^)]*\);\s*values\(")[^"]*("\);\s*\}\s*timing_type\s*:\s*"min_pulse_width")}
if {[regsub $re $t "\\1[join $vals {, }]\\2" t2] != 1} { puts stderr "no min_pulse_width table in $in"; exit 1 }
set f [open $out w]; puts -nonewline $f $t2; close $f
TCL
    tclsh $T/mklib.tcl views/${LIB}__$SS.lib $T/lib_$1/${LIB}__$SS.lib $DESC $SS $2 >> $LOG 2>&1
}
echo 'source sim/simlib.tcl; puts [lindex [simlib::promised_pulse [simlib::cell_desc [lindex $argv 0]] [lindex $argv 1] x] 0]' > $T/slews.tcl
slews=$(tclsh $T/slews.tcl $DESC $SS)
[ -n "$slews" ] || fail "no promised slews in $DESC"
mklib at - || fail "mklib at"
for s in $slews; do mklib $s $s || fail "mklib $s"; done
set -- at $slews
while [ $# -gt 0 ]; do
    gate lib_$1 "$NET" -holders 0 -pwscan 0 -views $T/lib_$1 &
    [ $# -gt 1 ] && gate lib_$2 "$NET" -holders 0 -pwscan 0 -views $T/lib_$2 &
    wait; shift; [ $# -gt 0 ] && shift
done
[ "$(check liberty_mpw_$SS lib_at)" = PASS ] || fail "lib_at (Liberty = promise): Liberty check $(check liberty_mpw_$SS lib_at), want PASS"
echo "inside: lib_at ($(grep -E 'Liberty min_pulse_width vs promise' $T/lib_at.rpt | sed 's/^ *//')) passes"
for s in $slews; do
    [ "$(check liberty_mpw_$SS lib_$s)" = FAIL ] && [ "$(rc lib_$s)" = 1 ] \
        || fail "lib_$s (Liberty 1 ps over the promise at slew $s): $(check liberty_mpw_$SS lib_$s), exit $(rc lib_$s); want FAIL, 1"
    caught lib_$s
done

# ---- the description's promise against 1.2 x the shortest writing pulse, at the tightest slew of each kind
mkdesc() {  # mkdesc <case> <slew> <pulse>: the description with the promise at <slew> at <ss> set to <pulse>
    cat > $T/mkdesc.tcl <<'TCL'
source sim/simlib.tcl
lassign $argv in out corner slew p
set d [simlib::cell_desc $in]
lassign [simlib::promised_pulse $d $corner $in] xs vs
set i [lsearch -real $xs $slew]
if {$i < 0} { puts stderr "slew $slew not in $in"; exit 1 }
dict set d write_pulse $corner [lreplace $vs $i $i $p]
set f [open $out w]; puts $f "# $in with the promise at $corner, slew $slew set to $p (tests/test_sim_writefight.sh)"
foreach {k v} $d { puts $f [list $k $v] }; close $f
TCL
    tclsh $T/mkdesc.tcl $DESC $T/$1.cell.tcl $SS $2 $3 >> $LOG 2>&1
}
pmcases=()
for kind in fight floor; do
    read s p ramp plo phi < <(awk -v c=$SS -v k=$kind '$1=="PULSE" && $2==c && $13!="none" && (($11=="floor") == (k=="floor")) {print $3, $5, $7, $11, $13, $5/$13}' $T/real.rpt | sort -k6 -g | head -1 | cut -d' ' -f1-5)
    [ -n "$s" ] || { echo "note: no $kind slew at $SS"; continue; }
    [ -n "$phi" ] && [ -n "$ramp" ] || fail "real: PULSE line at slew $s incomplete"
    # floor: the shortest writing pulse is the WL ramp s/0.6 itself (the report prints it rounded)
    if [ $kind = floor ]; then pin=$(num "1.2*$s/0.6"); ppast=$(num "1.2*$s/0.6-0.001")
    else pin=$(num "1.2*$phi"); ppast=$(num "1.2*$plo"); fi
    mkdesc pm_${kind}_in $s $pin || fail "mkdesc"
    mkdesc pm_${kind}_past $s $ppast || fail "mkdesc"
    echo "pulse margin $kind at slew $s: promise $p, shortest writes $phi (fails $plo, ramp $ramp): in $pin, past $ppast"
    pmcases+=("$kind:$s")
done
[ ${#pmcases[@]} -gt 0 ] || fail "real: no PULSE line to build the description cases from"
for kc in "${pmcases[@]}"; do
    kind=${kc%%:*}
    gate pm_${kind}_in "$NET" -holders 0 -desc $T/pm_${kind}_in.cell.tcl &
    gate pm_${kind}_past "$NET" -holders 0 -desc $T/pm_${kind}_past.cell.tcl &
    wait
done
for kc in "${pmcases[@]}"; do
    kind=${kc%%:*}; s=${kc#*:}
    [ "$(check pulse_margin_${SS}_$s pm_${kind}_in)" = PASS ] \
        || fail "pm_${kind}_in: pulse margin at slew $s $(check pulse_margin_${SS}_$s pm_${kind}_in), want PASS"
    [ "$(check pulse_margin_${SS}_$s pm_${kind}_past)" = FAIL ] && [ "$(rc pm_${kind}_past)" = 1 ] \
        || fail "pm_${kind}_past: pulse margin at slew $s $(check pulse_margin_${SS}_$s pm_${kind}_past), exit $(rc pm_${kind}_past); want FAIL, 1"
    caught pm_${kind}_past; grep -E "^CHECK pulse_margin_${SS}_$s " $T/pm_${kind}_past.rpt
    echo "inside: pm_${kind}_in: $(grep -E "^CHECK pulse_margin_${SS}_$s " $T/pm_${kind}_in.rpt | sed 's/  */ /g')"
done
echo "PASS $name"

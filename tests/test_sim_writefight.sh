#!/bin/bash
# tests/test_sim_writefight.sh: the write-fight gate (sim/writefight.tcl) on damaged and limit copies of the
# extracted netlist, of the cell's description and of the committed Liberty, on MZ_CASE_CELL (tests/cells.sh: cfglat_1,
# the cell the cases were drawn on; the gate on every latch is tests/test_sim_writefight_cell.sh). Every case is
# judged at the WL pulse and loads the description promises, at ss_100C_1v60 and fs_025C_1v80 (the holder-margin
# corners; fs decides the tt Liberty's min_pulse_width). Run from the repo root. Per corner C (ss, fs):
#   real       the extracted netlist, both corners in one run (full gate)                   -> PASS; LIMIT and PULSE lines
#   h060_C     both pull-ups 0.6 um (the issue's damaged copy)                               -> gate FAIL, holder margin FAIL
#   inside_C   both pull-ups at the last width that writes at the promised pulse, at the load
#              whose 'both' limit is the smallest                                           -> drawn write PASS
#   past_C     both pull-ups at the first width that fails there                             -> drawn write FAIL, gate FAIL
#   m19_C      the holder of the smallest margin (any load) pre-grown so that 19 % remain     -> margin FAIL, gate FAIL
#   m21_C      the same, 21 % remain                                                         -> margin PASS (the gate
#              passes at ss; at fs the pre-grown holder also needs a pulse longer than promise / 1.2, which the pulse
#              margin check reports: fs has 1.25 x at max_capacitance, and a 13 % stronger holder costs more than 4 %)
#   pm_in_C / pm_past_C  the description's promise at the (load, slew) of the smallest promise / shortest ratio set
#              to 1.2 x the shortest writing pulse (in) and 1.2 x the longest failing pulse (past) -> pulse margin PASS / FAIL
# At ss only (the covering Liberty's checks; a copy of views/ with one figure changed):
#   lib_at     Liberty min_pulse_width = the promise at every slew                           -> Liberty check PASS
#   lib_<s>    the same, 1 ps over the promise at WL slew s (each slew)                       -> Liberty check FAIL, gate FAIL
#   cap_at     Liberty max_capacitance = the promise's largest load (Q and Q_N)              -> load check PASS
#   cap_Q / cap_Q_N  0.1 fF over it on that output                                           -> load check FAIL, gate FAIL
# Two gates at a time, one corner process each (2-3 min here). -holders 0 / -pwscan 0 / -loads skip what a case
# does not look at.
name=sim_writefight
BUILD=${BUILD:-build}
. tests/cells.sh
CC=$MZ_CASE_CELL
LIB=$MZ_LIB
TOP=${LIB}__$CC
NET=$BUILD/$CC/$TOP.pex.spice
DESC=cells/$CC/cell.tcl
T=$BUILD/$CC/wf/test
LOG=$T/test.log
SS=ss_100C_1v60
FS=fs_025C_1v80
. sim/testlib.sh
rm -rf $T/run_* $T/*.rpt $T/*.rc $T/lib_* $T/cap_*
t_start=$(date +%s)

# gate <case> <corner(s)> <netlist> [options]: runs the gate, leaves $T/<case>.rpt and $T/<case>.rc (its exit code)
gate() {
    local c=$1 cn=$2 n=$3; shift 3
    tclsh sim/writefight.tcl -cell $CC -netlist "$n" -out $T/$c.rpt -run $T/run_$c -corners "$cn" -desc $DESC -jobs 1 "$@" > $T/$c.log 2>&1
    echo $? > $T/$c.rc
}
rc() { cat $T/$1.rc 2>/dev/null || echo none; }
check() { grep -E "^CHECK $1 " $T/$2.rpt | awk '{print $3}'; }
failing() { grep -E '^CHECK .* FAIL ' $T/$1.rpt | awk '{print $2}' | paste -sd ' ' -; }
caught() { echo "caught $1: gate exit $(rc $1); failing checks: $(failing $1)"; }
num() { awk "BEGIN{printf \"%.4f\", $1}"; }

# ---- real (both corners, one process each) and the 0.6 um damaged copy
tclsh sim/damage.tcl -in "$NET" -out $T/h060.spice -width P1=0.6,P2=0.6 >> $LOG || fail "damage.tcl"
tclsh sim/writefight.tcl -cell $CC -netlist "$NET" -out $T/real.rpt -run $T/run_real -corners "$SS $FS" -desc $DESC -jobs 2 > $T/real.log 2>&1
echo $? > $T/real.rc
[ "$(rc real)" = 0 ] || fail "real: gate exit $(rc real), want 0 (see $T/real.rpt, $T/real.log)"
for C in $SS $FS; do
    grep -q "^LIMIT $C " $T/real.rpt || fail "real: no LIMIT lines at $C"
    grep -q "^PULSE $C " $T/real.rpt || fail "real: no PULSE lines at $C"
done
gate h060_$SS $SS $T/h060.spice -pwscan 0 & gate h060_$FS $FS $T/h060.spice -pwscan 0 & wait
for C in $SS $FS; do
    [ "$(rc h060_$C)" = 1 ] && [ "$(check margin_$C h060_$C)" = FAIL ] \
        || fail "h060_$C (pull-ups 0.6 um): gate exit $(rc h060_$C), margin $(check margin_$C h060_$C); want exit 1, margin FAIL"
    caught h060_$C; grep -E "^CHECK margin_$C " $T/h060_$C.rpt
done

# ---- drawn write at the promised pulse: the 'both' limit with the smallest failing width (over both loads)
for C in $SS $FS; do
    read ld dir lo hi < <(awk -v c=$C '$1=="LIMIT" && $2==c && $5=="both" && $7!="none" {print $3, $4, $7, $9}' $T/real.rpt | sort -k4 -g | head -1)
    [ -n "$hi" ] || fail "real: no failing holder width at $C"
    tclsh sim/damage.tcl -in "$NET" -out $T/inside_$C.spice -width P1=$lo,P2=$lo >> $LOG || fail "damage.tcl"
    tclsh sim/damage.tcl -in "$NET" -out $T/past_$C.spice -width P1=$hi,P2=$hi >> $LOG || fail "damage.tcl"
    gate inside_$C $C $T/inside_$C.spice -loads $ld -holders 0 -pwscan 0 & gate past_$C $C $T/past_$C.spice -loads $ld -holders 0 -pwscan 0 & wait
    [ "$(check write_drawn_${C}_${ld}_$dir inside_$C)" = PASS ] || fail "inside_$C (pull-ups $lo um, load $ld): drawn write $dir did not pass"
    [ "$(check write_drawn_${C}_${ld}_$dir past_$C)" = FAIL ] && [ "$(rc past_$C)" = 1 ] \
        || fail "past_$C (pull-ups $hi um, load $ld): drawn write $dir $(check write_drawn_${C}_${ld}_$dir past_$C), exit $(rc past_$C); want FAIL, 1"
    caught past_$C; echo "inside_$C: pull-ups $lo um write ($dir, load $ld) at the promised pulse, $hi um do not"
done

# ---- 20 % holder margin: the entry with the smallest margin (any load), its holder pre-grown
for C in $SS $FS; do
    read mld mdir mmode mhi < <(awk -v c=$C '$1=="LIMIT" && $2==c && $7!="none" {print $3, $4, $5, $9, $9/$11}' $T/real.rpt | sort -k5 -g | head -1 | cut -d' ' -f1-4)
    [ -n "$mhi" ] || fail "real: no margin entry at $C"
    if [ "$mmode" = both ]; then roles="P1 P2"; elif [ "$mdir" = w0 ]; then roles=P1; else roles=P2; fi
    for pct in 19 21; do
        w=$(num "$mhi/(1+$pct/100)")
        spec=$(for r in $roles; do printf "%s=%s," $r $w; done)
        tclsh sim/damage.tcl -in "$NET" -out $T/m${pct}_$C.spice -width ${spec%,} >> $LOG || fail "damage.tcl"
    done
    gate m19_$C $C $T/m19_$C.spice -pwscan 0 & gate m21_$C $C $T/m21_$C.spice -pwscan 0 & wait
    [ "$(check margin_$C m19_$C)" = FAIL ] && [ "$(rc m19_$C)" = 1 ] || fail "m19_$C: margin $(check margin_$C m19_$C), exit $(rc m19_$C); want FAIL, 1"
    caught m19_$C; grep -E "^CHECK margin_$C " $T/m19_$C.rpt
    [ "$(check margin_$C m21_$C)" = PASS ] || fail "m21_$C: margin $(check margin_$C m21_$C), want PASS (gate exit $(rc m21_$C), failing: $(failing m21_$C))"
    echo "inside: m21_$C ($roles at $(num "$mhi/1.21") um; load $mld $mdir/$mmode first fails at $mhi um): $(grep -E "^CHECK margin_$C " $T/m21_$C.rpt | sed 's/  */ /g'); gate exit $(rc m21_$C) $(failing m21_$C)"
done

# ---- the covering Liberty against the promise: copies of views/ with one figure of the ss Liberty changed
mkdir -p $T
cat > $T/mklib.tcl <<'TCL'
# mklib.tcl IN OUT DESC CORNER WHAT ARG TOP: WHAT = mpw (WL min_pulse_width table of cell TOP = the promise; ARG:
# slew raised 1 ps or -) or cap (max_capacitance of Q and Q_N = the promise's largest load; ARG: pin raised 0.1 fF or -)
source sim/simlib.tcl
lassign $argv in out desc corner what arg top
set d [simlib::cell_desc $desc]
set f [open $in]; set t [read $f]; close $f
if {$what eq "mpw"} {
    lassign [simlib::promised_pulse $d $corner $desc] pxs pvs
    lassign [simlib::liberty_mpw_table $in $top WL] lxs
    set vals {}
    foreach x $lxs {
        set v [simlib::interp $pxs $pvs $x]
        if {$arg ne "-" && abs($x - $arg) < 1e-9} { set v [expr {$v + 0.001}] }
        lappend vals [format %.10f $v]
    }
    set re {(rise_constraint\s*\([^)]*\)\s*\{\s*index_1\([^)]*\);\s*values\(")[^"]*("\);\s*\}\s*timing_type\s*:\s*"min_pulse_width")}
    set c0 [string first "cell (\"$top\")" $t]
    set ct [string range $t $c0 end]
    if {$c0 < 0 || [regsub $re $ct "\\1[join $vals {, }]\\2" ct] != 1} { puts stderr "no min_pulse_width table of $top in $in"; exit 1 }
    set t [string range $t 0 [expr {$c0 - 1}]]$ct
} else {
    set cmax [lindex [simlib::promised_load $d $corner $desc] 1]
    foreach pin {Q Q_N} {
        set v [expr {$pin eq $arg ? $cmax + 0.0001 : $cmax}]
        # the first max_capacitance after the pin's head, before the next pin
        set i [string first "pin (\"$pin\")" $t [string first "cell (\"$top\")" $t]]
        set e [string first "pin (" $t [expr {$i + 1}]]
        if {$e < 0} { set e [string length $t] }
        if {$i < 0 || ![regexp -indices -start $i {max_capacitance : ([0-9.]+)} $t - m] || [lindex $m 0] > $e} {
            puts stderr "no max_capacitance in pin $pin of $in"; exit 1
        }
        set t [string replace $t [lindex $m 0] [lindex $m 1] [format %.10f $v]]
    }
}
set f [open $out w]; puts -nonewline $f $t; close $f
TCL
mklib() {  # mklib <case> <mpw|cap> <arg>: writes $T/<case>/<lib>__<ss>.lib
    mkdir -p $T/$1
    tclsh $T/mklib.tcl views/${LIB}__$SS.lib $T/$1/${LIB}__$SS.lib $DESC $SS $2 $3 $TOP >> $LOG 2>&1
}
echo 'source sim/simlib.tcl; puts [lindex [simlib::promised_pulse [simlib::cell_desc [lindex $argv 0]] [lindex $argv 1] x] 0]' > $T/slews.tcl
slews=$(tclsh $T/slews.tcl $DESC $SS)
[ -n "$slews" ] || fail "no promised slews in $DESC"
mklib lib_at mpw - || fail "mklib lib_at"
for s in $slews; do mklib lib_$s mpw $s || fail "mklib lib_$s"; done
for p in at Q Q_N; do mklib cap_$p cap $([ $p = at ] && echo - || echo $p) || fail "mklib cap_$p"; done
set -- lib_at $(for s in $slews; do echo lib_$s; done) cap_at cap_Q cap_Q_N
while [ $# -gt 0 ]; do
    gate $1 $SS "$NET" -loads min -holders 0 -pwscan 0 -views $T/$1 &
    [ $# -gt 1 ] && gate $2 $SS "$NET" -loads min -holders 0 -pwscan 0 -views $T/$2 &
    wait; shift; [ $# -gt 0 ] && shift
done
[ "$(check liberty_mpw_$SS lib_at)" = PASS ] || fail "lib_at (Liberty = promise): Liberty check $(check liberty_mpw_$SS lib_at), want PASS"
echo "inside: lib_at ($(grep -E 'min_pulse_width vs promise' $T/lib_at.rpt | sed 's/^ *//')) passes"
for s in $slews; do
    [ "$(check liberty_mpw_$SS lib_$s)" = FAIL ] && [ "$(rc lib_$s)" = 1 ] \
        || fail "lib_$s (Liberty 1 ps over the promise at slew $s): $(check liberty_mpw_$SS lib_$s), exit $(rc lib_$s); want FAIL, 1"
    caught lib_$s
done
[ "$(check liberty_load_$SS cap_at)" = PASS ] && [ "$(rc cap_at)" = 0 ] \
    || fail "cap_at (max_capacitance = the promise's load): load check $(check liberty_load_$SS cap_at), exit $(rc cap_at); want PASS, 0"
echo "inside: cap_at ($(grep -E 'max_capacitance:' $T/cap_at.rpt | sed 's/^ *//')) passes"
for p in Q Q_N; do
    [ "$(check liberty_load_$SS cap_$p)" = FAIL ] && [ "$(rc cap_$p)" = 1 ] \
        || fail "cap_$p (max_capacitance of $p 0.1 fF over the promise): $(check liberty_load_$SS cap_$p), exit $(rc cap_$p); want FAIL, 1"
    caught cap_$p; grep -E "^CHECK liberty_load_$SS " $T/cap_$p.rpt
done

# ---- the description's promise against 1.2 x the shortest writing pulse, at the tightest (load, slew) per corner
cat > $T/mkdesc.tcl <<'TCL'
# mkdesc.tcl IN OUT CORNER SLEW PULSE: the description with the promise at CORNER, SLEW set to PULSE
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
for C in $SS $FS; do
    read ld s p plo phi < <(awk -v c=$C '$1=="PULSE" && $2==c && $14!="none" {print $3, $4, $6, $12, $14, $6/$14}' $T/real.rpt | sort -k6 -g | head -1 | cut -d' ' -f1-5)
    [ -n "$phi" ] && [ -n "$plo" ] || fail "real: no PULSE line at $C to build the description cases from"
    pin=$(num "1.2*$phi"); ppast=$(num "1.2*$plo")
    tclsh $T/mkdesc.tcl $DESC $T/pm_in_$C.cell.tcl $C $s $pin >> $LOG 2>&1 || fail "mkdesc"
    tclsh $T/mkdesc.tcl $DESC $T/pm_past_$C.cell.tcl $C $s $ppast >> $LOG 2>&1 || fail "mkdesc"
    echo "pulse margin at $C, load $ld, slew $s: promise $p, shortest writes $phi (fails $plo): in $pin, past $ppast"
    gate pm_in_$C $C "$NET" -loads $ld -holders 0 -desc $T/pm_in_$C.cell.tcl & gate pm_past_$C $C "$NET" -loads $ld -holders 0 -desc $T/pm_past_$C.cell.tcl & wait
    sn=pulse_margin_${C}_${ld}_$s
    [ "$(check $sn pm_in_$C)" = PASS ] || fail "pm_in_$C: $sn $(check $sn pm_in_$C), want PASS"
    [ "$(check $sn pm_past_$C)" = FAIL ] && [ "$(rc pm_past_$C)" = 1 ] \
        || fail "pm_past_$C: $sn $(check $sn pm_past_$C), exit $(rc pm_past_$C); want FAIL, 1"
    caught pm_past_$C; grep -E "^CHECK $sn " $T/pm_past_$C.rpt
    echo "inside: pm_in_$C: $(grep -E "^CHECK $sn " $T/pm_in_$C.rpt | sed 's/  */ /g')"
done
echo "runtime $(( $(date +%s) - t_start )) s"
echo "PASS $name"

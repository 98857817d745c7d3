#!/bin/bash
# tests/test_sim_writefight.sh: the write-fight gate (sim/writefight.tcl) on damaged and limit copies of the
# extracted netlist. Run from the repo root. Cases:
#   real     the extracted netlist: its LIMIT lines (holder widths where the write still passes / first fails at ss)
#   damaged  both pull-ups at 1.2 x the first failing width (both grown)       -> gate FAIL, drawn write FAIL at ss
#   inside   both pull-ups at the last writing width                           -> drawn write at ss PASS
#   past     both pull-ups at the first failing width                          -> drawn write at ss FAIL (gate FAIL)
#   m19      the holder of the smallest ss margin pre-grown so that 19 % remain -> margin check FAIL (gate FAIL)
#   m21      the same, 21 % remain                                             -> margin check PASS
# The limit and margin copies run at ss only (their checks are at ss); -pwscan 0 skips the WL pulse scans, which
# only inform the report.
name=sim_writefight
BUILD=${BUILD:-build}
NET=$BUILD/cfglat_1/sky130_mz_ef__cfglat_1.pex.spice
T=$BUILD/wf/test
LOG=$T/test.log
SS=ss_100C_1v60
. sim/testlib.sh

# gate <case> <netlist> [corners]: runs the gate, leaves $T/<case>.rpt, returns its exit code
gate() {
    tclsh sim/writefight.tcl -netlist "$2" -out $T/$1.rpt -run $T/run_$1 -pwscan 0 -corners "${3:-tt_025C_1v80 $SS}" >> $LOG 2>&1
}
check() { grep -E "^CHECK $1 " $T/$2.rpt | awk '{print $3}'; }

gate real "$NET"; rc=$?
[ $rc -le 1 ] || fail "real: gate error (see $LOG)"
grep -q "^LIMIT $SS " $T/real.rpt || fail "real: no LIMIT lines at $SS (a drawn-size write fails?)"

# the 'both' limit with the smaller failing width at ss
read dir lo hi < <(awk -v c=$SS '$1=="LIMIT" && $2==c && $4=="both" && $6!="none" {print $3, $6, $8}' $T/real.rpt | sort -k3 -g | head -1)
[ -n "$hi" ] || fail "real: no failing holder width at $SS"

# damaged: 1.2 x the failing width, both pull-ups
w=$(awk -v h=$hi 'BEGIN{printf "%.4f", 1.2*h}')
tclsh sim/damage.tcl -in "$NET" -out $T/damaged.spice -width P1=$w,P2=$w >> $LOG || fail "damage.tcl"
gate damaged $T/damaged.spice; rc=$?
[ $rc -eq 1 ] || fail "damaged (pull-ups $w um): gate exit $rc, want 1"
[ "$(check write_drawn_${SS}_$dir damaged)" = FAIL ] || fail "damaged: drawn write at $SS $dir did not fail"

# limits of the drawn-size write
tclsh sim/damage.tcl -in "$NET" -out $T/inside.spice -width P1=$lo,P2=$lo >> $LOG || fail "damage.tcl"
gate inside $T/inside.spice $SS
[ "$(check write_drawn_${SS}_$dir inside)" = PASS ] || fail "inside (pull-ups $lo um): drawn write at $SS $dir did not pass"
tclsh sim/damage.tcl -in "$NET" -out $T/past.spice -width P1=$hi,P2=$hi >> $LOG || fail "damage.tcl"
gate past $T/past.spice $SS; rc=$?
[ "$(check write_drawn_${SS}_$dir past)" = FAIL ] || fail "past (pull-ups $hi um): drawn write at $SS $dir did not fail"
[ $rc -eq 1 ] || fail "past: gate exit $rc, want 1"

# limits of the 20 % margin: the entry with the smallest margin at ss, its holder pre-grown
read mdir mmode mhi < <(awk -v c=$SS '$1=="LIMIT" && $2==c && $6!="none" {print $3, $4, $8, $8/$10}' $T/real.rpt | sort -k4 -g | head -1 | cut -d' ' -f1-3)
[ -n "$mhi" ] || fail "real: no margin entry"
if [ "$mmode" = both ]; then roles="P1 P2"; elif [ "$mdir" = w0 ]; then roles=P1; else roles=P2; fi
for pct in 19 21; do
    w=$(awk -v h=$mhi -v p=$pct 'BEGIN{printf "%.4f", h/(1+p/100)}')
    spec=$(for r in $roles; do printf "%s=%s," $r $w; done)
    tclsh sim/damage.tcl -in "$NET" -out $T/m$pct.spice -width ${spec%,} >> $LOG || fail "damage.tcl"
    gate m$pct $T/m$pct.spice $SS; rc=$?
    got=$(check margin_$SS m$pct)
    if [ $pct = 19 ]; then
        [ "$got" = FAIL ] && [ $rc -eq 1 ] || fail "m19 (${spec%,}): margin check $got, exit $rc; want FAIL"
    else
        [ "$got" = PASS ] || fail "m21 (${spec%,}): margin check $got; want PASS"
    fi
done
echo "PASS $name"

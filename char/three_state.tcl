# char/three_state.tcl: the three_state class of char/char.tcl (sourced by it, after the common part). Sets NOTES,
# CELLGROUP, SUMMARY.
#
# A three-state cell: every signal output O has a function F (over the data inputs) and a three_state condition X (the
# Liberty attribute: O is high impedance while X holds) over the enable inputs; an input may be another's complement
# by contract (pin key `complement P`: TE_B of TE). Roles from the description:
#   enable inputs : the pins the three_state conditions name;
#   complements   : the pins with `complement P` (P an enable input; never named by a condition);
#   data inputs   : the others; every function names data inputs only.
# An input state is *legal* when every complement is the opposite of its pin, *enabled* when every condition is false.
#
# The method reuses char/combinational.tcl (sourced as a library, COMB_AS_LIBRARY, with the hooks below) for what a
# three-state cell shares with a combinational one, and adds the enable arcs and the off-state output:
#   data arcs     : combinational.tcl's probe, screen and tables, the sensitising states restricted to legal enabled
#                   ones (the arcs of F, e.g. A->Z positive_unate with TE = 1, TE_B = 0).
#   enable        : three_state_enable from each enable input P and from each complement of P: P and its complements
#                   switch together (one ramp each, the same 50 % point: the contract); O from high impedance to the
#                   level F gives, at the 7x7 slews x loads of the tables (loads on O, no pull), O starting at the
#                   opposite rail (.ic, the cell disabled: the track left at the other level, the full swing). cell_rise
#                   / rise_transition with F = 1 (data A = 1), cell_fall / fall_transition with F = 0. Worst over
#                   the sensitising states of the condition and the data states.
#   disable       : three_state_disable from the same pins: O driven at its rail, pulled to the opposite rail through
#                   R_PULL (100 kohm) with the fixed load CMIN (0.5 fF) on O; the delay is the time from the enable
#                   edge's 50 % point until O has moved 10 % of VDD from its level before the edge (the pulled
#                   level, required within 15 % of VDD of the rail) (cell_rise: 0->Z, cell_fall: 1->Z,
#                   Liberty's convention). Load-independent (the same value in every index_2 column) and with zero
#                   rise/fall_transition, as the kit's ebufn_2 (hs: 13x18 tables flat in load, transitions 0; hd:
#                   7x7 flat in load, scalar 0 transitions).
#   internal power: enable and disable energies per data state (when), split equally between the pins that switch
#                   together (TE and TE_B carry half each); enable into 1: E(VPWR) - C V^2/2, into 0: E(VPWR);
#                   disable: E(VPWR) over the edge's window (the load keeps its charge).
#   off state     : O's capacitance with the cell disabled (each disabled legal state, each data state): O driven by a
#                   PWL source at the seven slews, charge in 20-80 % of the ramp / (0.6 VDD), worst (capacitance =
#                   mean of the rise and fall worst, as the inputs').
#   inputs        : combinational.tcl's (every state of the other inputs, legal or not: the cell never fights itself;
#                   only legal states' output levels are checked, internal power only from legal quiet edges).
#   leakage       : combinational.tcl's over the legal states (disabled ones included).
#   drive         : max_capacitance from the data and the enable transition tables.

# ---------------------------------------------------------------- roles from the description
set INS [desc::signals $DESC input]
set OUTS [desc::signals $DESC output]
if {![llength $INS] || ![llength $OUTS]} { die "$DESCFILE: a three_state cell needs inputs and outputs" 2 }
# driven_by: combinational.tcl's phases (the data arcs) would wire the drivers, but the enable, disable and off-state
# decks below hold every input with an ideal source: refused until they wire them too
if {[dict exists $DESC driven_by]} {
    die "$DESCFILE: driven_by on a three_state cell: the enable and disable decks of char/three_state.tcl do not wire drivers yet" 2
}
set TSX {}
foreach o $OUTS {
    if {![dict exists $PINS $o three_state]} {
        die "$DESCFILE: output $o has no three_state condition (char/three_state.tcl: every output of a three_state cell is three-state)" 2
    }
    if {[catch {fn_expr [dict get $PINS $o three_state] $INS} ex]} { die "$DESCFILE: output $o three_state: $ex" 2 }
    dict set TSX $o $ex
}
set ENPINS {}
foreach o $OUTS {
    foreach p $INS {
        if {$p ni $ENPINS && [regexp "\\\$V\\($p\\)" [dict get $TSX $o]]} { lappend ENPINS $p }
    }
}
set COMP {}
foreach p $INS {
    if {![dict exists $PINS $p complement]} continue
    set q [dict get $PINS $p complement]
    if {$q ni $ENPINS} { die "$DESCFILE: pin $p: complement '$q' is not an enable input (named by a three_state condition)" 2 }
    if {$p in $ENPINS} { die "$DESCFILE: pin $p: a complement is not named by a three_state condition" 2 }
    dict set COMP $p $q
}
set DATA [lmap p $INS { if {$p in $ENPINS || [dict exists $COMP $p]} continue; set p }]
if {![llength $DATA]} { die "$DESCFILE: no data input (every input is an enable pin or a complement)" 2 }
foreach o $OUTS {
    if {[catch {fn_expr [dict get $PINS $o function] $DATA} err]} {
        die "$DESCFILE: output $o: function '[dict get $PINS $o function]' must name data inputs only ($DATA): $err" 2
    }
}
# the pins that switch with enable pin P: P and its complements
proc ts_group {p} {
    global COMP
    set g [list $p]
    dict for {c q} $COMP { if {$q eq $p} { lappend g $c } }
    return $g
}
proc ts_legal {st} {
    global COMP
    dict for {c q} $COMP {
        if {[dict exists $st $c] && [dict exists $st $q] && [dict get $st $c] == [dict get $st $q]} { return 0 }
    }
    return 1
}
proc ts_off {o st} { global TSX; return [fn_value [dict get $TSX $o] $st] }
proc ts_enabled {st} {
    global OUTS
    foreach o $OUTS { if {[ts_off $o $st]} { return 0 } }
    return 1
}
# complete a state of the enable pins (and data) with the complements
proc ts_with_comp {st} {
    global COMP
    dict for {c q} $COMP { dict set st $c [expr {1 - [dict get $st $q]}] }
    return $st
}

# ---------------------------------------------------------------- hooks of char/combinational.tcl
proc comb_arc_state_ok {pin st} {
    global DATA
    return [expr {$pin in $DATA && [ts_legal $st] && [ts_enabled $st]}]
}
proc comb_leak_states {} {
    global INS
    return [lmap st [all_states $INS] { if {![ts_legal $st]} continue; set st }]
}
proc out_level {o st} {
    global FN
    if {![ts_legal $st]} { return x }
    if {[ts_off $o $st]} { return z }
    return [fn_value [dict get $FN $o] $st]
}
proc out_pin_extra {o where} { return [ts_pin_extra $o $where] }

set COMB_AS_LIBRARY 1
source [file join $ROOT char combinational.tcl]

# ---------------------------------------------------------------- enable arcs
# ENARCS: list of {o p sense_enable states}, states = list of {state-of-the-other-enable-pins level-of-p-that-enables}
set ENARCS {}
foreach o $OUTS {
    set ex [dict get $TSX $o]
    foreach p $ENPINS {
        set others [lsearch -all -inline -exact -not $ENPINS $p]
        set sts {}
        foreach st [all_states $others] {
            set x0 [fn_value $ex [dict merge $st [list $p 0]]]
            set x1 [fn_value $ex [dict merge $st [list $p 1]]]
            if {$x0 != $x1} { lappend sts [list $st [expr {$x1 ? 0 : 1}]] }
        }
        if {![llength $sts]} continue
        set lvs [lsort -unique [lmap s $sts { lindex $s 1 }]]
        set sense [expr {$lvs eq "1" ? "positive_unate" : ($lvs eq "0" ? "negative_unate" : "non_unate")}]
        lappend ENARCS [list $o $p $sense $sts]
    }
}
if {![llength $ENARCS]} { die "$DESCFILE: no three_state condition depends on an input" 2 }
proc flip_sense {s} { return [dict get {positive_unate negative_unate negative_unate positive_unate non_unate non_unate} $s] }
# every arc of the cell: {from to type sense}
set ALLARCS [lmap a $ARCS { lassign $a o p s; list $p $o combinational $s }]
foreach a $ENARCS {
    lassign $a o p sense
    foreach g [ts_group $p] {
        set s [expr {$g eq $p ? $sense : [flip_sense $sense]}]
        lappend ALLARCS [list $g $o three_state_enable $s] [list $g $o three_state_disable [flip_sense $s]]
    }
}
if {[dict exists $DESC arcs]} {
    set got {}
    foreach a [dict get $DESC arcs] {
        if {[dict exists $a when]} { die "$DESCFILE: arc $a: when-conditions are derived from the functions here (char/three_state.tcl)" 2 }
        lappend got [list [dict get $a from] [dict get $a to] [dict get $a type] [expr {[dict exists $a sense] ? [dict get $a sense] : ""}]]
    }
    if {[lsort $got] ne [lsort $ALLARCS]} {
        die "$DESCFILE: arcs {[join [lsort $got] {; }]} are not those of the functions and three_state conditions {[join [lsort $ALLARCS] {; }]}" 2
    }
}
log "three_state: enable pins $ENPINS, complements [join [lmap {c q} $COMP {string cat $c=!$q}] {, }], data $DATA; arcs: [join [lmap a $ALLARCS {join $a /}] {, }]"

if {[info exists CHECK_ONLY]} return

set R_PULL 100e3     ;# ohm: the disable measurement's pull to the opposite rail
set DIS_FRAC 0.10    ;# the disable delay ends when the output has moved this fraction of VDD from its level before the edge
set PULL_TOL 0.15    ;# the driven output, pulled, must stay within this fraction of VDD of its rail (a driven level)

# ---- the data arcs: combinational.tcl's probe, screen and tables (legal enabled states only, comb_arc_state_ok)
comb_probe
comb_screen
comb_tables
set DATA_STATES [all_states $DATA]

# Deck header of the three-state trials: combinational.tcl's, plus (TS_PULL) a pull resistor and its PWL source on every
# output, (TS_IC) the outputs' initial levels, (TS_ZSRC) a PWL source on every output instead of its load
set TS_PULL 0; set TS_IC {}; set TS_ZSRC 0
proc ts_header {title} {
    global MODELS NETLIST TEMP VDD INST_NODES CELL INS OUTS TS_PULL TS_IC TS_ZSRC R_PULL STEP_OPTIONS
    set l [list "* $title (written by char/char.tcl, char/three_state.tcl)" ".include \"$MODELS\"" ".include \"$NETLIST\"" \
        ".temp $TEMP" ".option gmin=1e-15 method=gear $STEP_OPTIONS" "VPWR vpwr 0 $VDD" "VPB vpb 0 $VDD" "VGND vgnd 0 0" "VNB vnb 0 0"]
    foreach p $INS { lappend l "VI_$p i_$p 0 pwl(0 0 1 0)" }
    lappend l "X1 $INST_NODES $CELL"
    foreach o $OUTS {
        if {$TS_ZSRC} { lappend l "VZ_$o o_$o 0 pwl(0 0 1 0)"; continue }
        lappend l "CO_$o o_$o 0 1f"
        if {$TS_PULL} { lappend l "RPULL_$o o_$o pl_$o $R_PULL" "VPL_$o pl_$o 0 pwl(0 0 1 0)" }
    }
    dict for {o v} $TS_IC { lappend l ".ic v(o_$o)=$v" }
    lappend l ".control" "set noaskquit"
    return [join $l \n]
}
# one trial: PWLs of the inputs (dict pin -> pwl), more alter lines, load C on the outputs ("" with TS_ZSRC), step cap
proc ts_trial {id pwls extra C tend meas {tcap 0.005}} {
    global OUTS
    set s ""
    dict for {p w} $pwls { append s "alter @vi_$p\[pwl\] = $w\n" }
    append s $extra
    if {$C ne ""} { foreach o $OUTS { append s "alter co_$o = [format %.6e [expr {$C * 1e-12}]]\n" } }
    global STEP_TMAX
    set step [expr {min($tend / 1000.0, max(0.005, $tcap))}]
    return [trial_text $id $s $step $tend $meas [expr {max($step, $STEP_TMAX)}]]
}
# PWLs: every input held at its level in state st, except the enable pin p's group, which switches at the given events
# (p to the enabling level lv at t1, back at t2 when t2 > 0; its complements the opposite)
proc ts_pwls {st p lv t1 t2 r} {
    global VDD INS
    set w {}
    foreach q $INS {
        if {$q in [ts_group $p]} {
            set a [expr {$q eq $p ? $lv : 1 - $lv}]
            set ev [list [list $t1 $r [expr {$a * $VDD}]]]
            if {$t2 > 0} { lappend ev [list $t2 $r [expr {(1 - $a) * $VDD}]] }
            dict set w $q [pwl [expr {(1 - $a) * $VDD}] $ev]
        } else {
            dict set w $q [pwl [expr {[dict get $st $q] * $VDD}] {}]
        }
    }
    return $w
}
# the full input state of an enable arc's sensitising state est (other enable pins), p at lv, data state d
proc ts_state {est p lv d} { return [ts_with_comp [dict merge $est [list $p $lv] $d]] }

# ---- enable probe and tables: one deck per initial output level (.ic); each trial enables at t1 (the output from the
# opposite rail to F) and disables at t2 (the output floats at F: the disable's internal energy)
# window after an enable edge: ramp + 1.5 D(C) + 0.2 ns + 4 T(C) from this probe (as combinational.tcl's)
proc en_trial {id o p est lv d C s W} {
    global VDD FN
    set r [ramp $s]
    set f [fn_value [dict get $FN $o] [ts_state $est $p $lv $d]]
    set t1 0.05
    set t2 [expr {$t1 + $r + $W}]
    set tend [expr {$t2 + $r + $W}]
    set dir [expr {$f ? "rise" : "fall"}]
    set m {}
    foreach k {20 50 80} { lappend m [m_cross eo$k o_$o [expr {$k / 100.0}] $dir $t1] }
    lappend m [m_at ee o_$o [expr {$t2 - 0.001}]] [m_integ ep vpwr $t1 $t2] [m_at de o_$o [expr {$tend - 0.001}]] [m_integ dp vpwr $t2 $tend]
    global TPROBE_EN
    set tcap [expr {[info exists TPROBE_EN] ? [tslow_en $C] / 100.0 : 0.005}]
    return [list [ts_trial $id [ts_pwls [ts_state $est $p $lv $d] $p $lv $t1 $t2 $r] "" $C $tend $m $tcap] $r $f]
}
# {delay transition enable-energy disable-energy end-level}
proc en_eval {what d r f C} {
    global VDD SETTLE_TOL
    foreach k {20 50 80} {
        set t($k) [rv $d eo$k]
        if {$t($k) eq ""} { die "$what: the output never crossed $k %" }
    }
    set vend [expr {$f * $VDD}]
    if {abs([av $d ee] - $vend) > $SETTLE_TOL * $VDD} { die "$what: output not settled at the window's end ([av $d ee] V, want $vend V)" }
    set e [expr {-$VDD * [av $d ep] * 1e12 - ($f ? 0.5 * $C * $VDD * $VDD : 0.0)}]
    set ed [expr {-$VDD * [av $d dp] * 1e12}]
    return [list [expr {$t(50) - $r / 2.0}] [expr {abs($t(80) - $t(20))}] $e $ed [av $d de]]
}
proc tslow_en {C} {
    global TPROBE_EN CMIN CMAX
    lassign $TPROBE_EN a b
    return [expr {$a + ($b - $a) * ($C - $CMIN) / ($CMAX - $CMIN)}]
}
proc dslow_en {C} {
    global DPROBE_EN CMIN CMAX
    lassign $DPROBE_EN a b
    return [expr {$a + ($b - $a) * ($C - $CMIN) / ($CMAX - $CMIN)}]
}
proc window_en {C s} { return [expr {0.2 + [ramp $s] + 1.5 * [dslow_en $C] + 4.0 * [tslow_en $C]}] }
# run trials grouped by the initial output level (the .ic of the deck): trials = list of {id text f}
proc en_run {name trials} {
    global TS_IC OUTS VDD
    set res {}
    foreach f {0 1} {
        set ts [lmap t $trials { if {[lindex $t 2] != $f} continue; lindex $t 1 }]
        if {![llength $ts]} continue
        set TS_IC {}
        foreach o $OUTS { dict set TS_IC $o [expr {(1 - $f) * $VDD}] }
        set res [dict merge $res [run_deck ${name}_to$f $ts ts_header]]
    }
    set TS_IC {}
    return $res
}

set t0 [clock milliseconds]
# probe: the first sensitising state of each enable arc, each data state, fastest slew, smallest and largest load
set trials {}; set pinfo {}
set ei 0
foreach a $ENARCS {
    lassign $a o p sense sts
    lassign [lindex $sts 0] est lv
    set di 0
    foreach d $DATA_STATES {
        foreach C [list $CMIN $CMAX] {
            set id "ep$ei.$di.$C"
            lassign [en_trial $id $o $p $est $lv $d $C $FAST [expr {$C == $CMIN ? 5.0 : 40.0}]] txt r f
            lappend trials [list $id $txt $f]
            dict set pinfo $id [list $r $f $C]
        }
        incr di
    }
    incr ei
}
set res [en_run en_probe $trials]
set tmin 0.0; set tmax 0.0; set dmin 0.0; set dmax 0.0
dict for {id d} $res {
    lassign [dict get $pinfo $id] r f C
    lassign [en_eval "enable probe $id" $d $r $f $C] D T
    if {$C == $CMIN} { set tmin [expr {max($tmin, $T)}]; set dmin [expr {max($dmin, $D)}] } else { set tmax [expr {max($tmax, $T)}]; set dmax [expr {max($dmax, $D)}] }
}
set TPROBE_EN [list $tmin $tmax]
set DPROBE_EN [list $dmin $dmax]
say "  enable probe: T20-80 max [format %.3f $tmin] ns @ $CMIN pF, [format %.3f $tmax] ns @ $CMAX pF; delay max [format %.3f $dmin] / [format %.3f $dmax] ns"

# tables: every sensitising state and data state at 7x7; ENT(ei,q) rows, worst over the states; EPW(ei,di,q) the
# energies of data state di (worst over the sensitising states)
set trials {}; set tinfo {}
set ei 0
foreach a $ENARCS {
    lassign $a o p sense sts
    foreach sd $sts {
        lassign $sd est lv
        set di 0
        foreach d $DATA_STATES {
            set i 0
            foreach s $SLEWS {
                set j 0
                foreach C $LOADS {
                    set id "et$ei.[lsearch -exact $sts $sd].$di.$i.$j"
                    lassign [en_trial $id $o $p $est $lv $d $C $s [window_en $C $s]] txt r f
                    lappend trials [list $id $txt $f]
                    dict set tinfo $id [list $ei $di $r $f $C $i $j]
                    incr j
                }
                incr i
            }
            incr di
        }
    }
    incr ei
}
set res [en_run en_tables $trials]
set FLOATDEV 0.0
dict for {id d} $res {
    lassign [dict get $tinfo $id] ei di r f C i j
    lassign [en_eval "enable table $id" $d $r $f $C] D T E ED VD
    set FLOATDEV [expr {max($FLOATDEV, abs($VD - $f * $VDD))}]
    set dq [expr {$f ? "rise" : "fall"}]
    # the disable from level f: 1->Z is cell_fall's event (fall_power), 0->Z cell_rise's (rise_power)
    set ddq [expr {$f ? "fall" : "rise"}]
    foreach {q v} [list cell_$dq $D ${dq}_transition $T] {
        if {![info exists EW($ei,$q,$i,$j)] || $v > $EW($ei,$q,$i,$j)} { set EW($ei,$q,$i,$j) $v }
    }
    foreach {q v} [list en_${dq}_power $E dis_${ddq}_power $ED] {
        if {![info exists EP($ei,$di,$q,$i,$j)] || $v > $EP($ei,$di,$q,$i,$j)} { set EP($ei,$di,$q,$i,$j) $v }
    }
}
proc rows_of {arr key} {
    upvar #0 $arr A
    global SLEWS LOADS
    set rows {}
    for {set i 0} {$i < [llength $SLEWS]} {incr i} {
        set row {}
        for {set j 0} {$j < [llength $LOADS]} {incr j} {
            if {![info exists A($key,$i,$j)]} { return "" }
            lappend row $A($key,$i,$j)
        }
        lappend rows $row
    }
    return $rows
}
for {set ei 0} {$ei < [llength $ENARCS]} {incr ei} {
    foreach q {cell_rise cell_fall rise_transition fall_transition} {
        set ENT($ei,$q) [rows_of EW $ei,$q]
        if {$ENT($ei,$q) eq ""} { die "enable arc [lrange [lindex $ENARCS $ei] 0 1]: no data state gives a $q (a function constant over the data?)" }
    }
    set o [lindex $ENARCS $ei 0]
    lappend XTRANS($o) $ENT($ei,rise_transition) $ENT($ei,fall_transition)
}
set NEN [llength $trials]
say "  enable tables: $NEN trials, [expr {([clock milliseconds] - $t0) / 1000.0}] s; a disabled output drifted at most [format %.3f $FLOATDEV] V while floating"

# ---- disable: the output driven at F and pulled to the other rail through R_PULL, load CMIN; the enable pin's group
# switches to the disabling level at t1; the delay ends when the output has moved DIS_FRAC x VDD from its level before
# the edge. Two passes: the first finds that level (PRE), the second measures.
set t0 [clock milliseconds]
set TS_PULL 1
foreach pass {pre delay} {
set trials {}; set dinfo {}
set ei 0
foreach a $ENARCS {
    lassign $a o p sense sts
    set si 0
    foreach sd $sts {
        lassign $sd est lv
        set di 0
        foreach d $DATA_STATES {
            set f [fn_value [dict get $FN $o] [ts_state $est $p $lv $d]]
            set i 0
            foreach s $SLEWS {
                set r [ramp $s]
                set t1 0.2
                set tend [expr {$t1 + $r + 3.0}]
                set w [ts_pwls [ts_state $est $p $lv $d] $p [expr {1 - $lv}] $t1 0 $r]
                set vp [expr {(1 - $f) * $VDD}]
                set extra ""
                foreach oo $OUTS { append extra "alter @vpl_$oo\[pwl\] = [pwl $vp {}]\n" }
                set dir [expr {$f ? "fall" : "rise"}]
                # the threshold: DIS_FRAC x VDD past the output's level before the edge (found by a first run of the
                # same deck: PRE(ei,di) from the pulled operating point, the same in every trial of the arc and data state)
                set m [list [m_at pre o_$o [expr {$t1 - 0.001}]]]
                if {[info exists PRE($ei,$si,$di)]} {
                    set lvl [expr {$PRE($ei,$si,$di) / $VDD + ($f ? -$DIS_FRAC : $DIS_FRAC)}]
                    lappend m [m_cross dx o_$o $lvl $dir $t1]
                }
                set id "dt$ei.$si.$di.$i"
                lappend trials [ts_trial $id $w $extra $CMIN $tend $m]
                dict set dinfo $id [list $ei $si $di $f $r $i]
                incr i
            }
            incr di
        }
        incr si
    }
    incr ei
}
set res [run_deck disable_$pass $trials ts_header]
set PULLOFF 0.0
dict for {id d} $res {
    lassign [dict get $dinfo $id] ei si di f r i
    set off [expr {abs([av $d pre] - $f * $VDD)}]
    set PULLOFF [expr {max($PULLOFF, $off)}]
    if {$off > $PULL_TOL * $VDD} { die "disable $id: the driven output, pulled through $R_PULL ohm, is [format %.3f $off] V from its rail (> $PULL_TOL VDD)" }
    if {$pass eq "pre"} {
        if {[info exists PRE($ei,$si,$di)] && abs($PRE($ei,$si,$di) - [av $d pre]) > 1e-3} { die "disable $id: the pulled level differs between slews" }
        set PRE($ei,$si,$di) [av $d pre]
        continue
    }
    set x [rv $d dx]
    if {$x eq ""} { die "disable $id: the output never moved [expr {$DIS_FRAC * 100}] % of VDD from its level before the edge" }
    set q [expr {$f ? "cell_fall" : "cell_rise"}]
    set v [expr {$x - $r / 2.0}]
    if {![info exists DW($ei,$q,$i)] || $v > $DW($ei,$q,$i)} { set DW($ei,$q,$i) $v }
}
if {$pass eq "pre"} continue
for {set ei 0} {$ei < [llength $ENARCS]} {incr ei} {
    foreach q {cell_rise cell_fall} {
        set rows {}
        for {set i 0} {$i < [llength $SLEWS]} {incr i} {
            if {![info exists DW($ei,$q,$i)]} { die "disable arc [lrange [lindex $ENARCS $ei] 0 1]: no $q" }
            lappend rows [lrepeat [llength $LOADS] $DW($ei,$q,$i)]
        }
        set DIS($ei,$q) $rows
    }
}
}
set TS_PULL 0
set NDIS [llength $trials]
say "  disable: $NDIS trials, pulled output within [format %.4f $PULLOFF] V of its rail, [expr {([clock milliseconds] - $t0) / 1000.0}] s"

# ---- off-state output capacitance: the cell disabled (every legal disabled state of the enable pins), every data
# state; the output driven by a PWL source rising and falling at each table slew; charge in 20-80 % of the ramp
set t0 [clock milliseconds]
set TS_ZSRC 1
set trials {}; set zinfo {}
foreach o $OUTS {
    set k 0
    foreach est [all_states $ENPINS] {
        set est [ts_with_comp $est]
        if {![ts_off $o $est]} continue
        foreach d $DATA_STATES {
            set st [dict merge $est $d]
            set w {}
            foreach q $INS { dict set w $q [pwl [expr {[dict get $st $q] * $VDD}] {}] }
            set t 0.05; set ev {}; set m {}
            foreach s $SLEWS {
                set r [ramp $s]
                foreach v [list $VDD 0] e {rise fall} {
                    lappend ev [list $t $r $v]
                    lappend m [m_integ z${e}_$s vz_$o [expr {$t + 0.2 * $r}] [expr {$t + 0.8 * $r}]]
                    set t [expr {$t + $r + 0.3}]
                }
            }
            set extra "alter @vz_$o\[pwl\] = [pwl 0 $ev]\n"
            set id "zc.$o.$k"
            lappend trials [ts_trial $id $w $extra "" $t $m]
            dict set zinfo $id [list $o $st]
            incr k
        }
    }
}
set res [run_deck offcap $trials ts_header]
set TS_ZSRC 0
foreach o $OUTS { set ZCAP($o,rise) 0.0; set ZCAP($o,fall) 0.0 }
dict for {id d} $res {
    lassign [dict get $zinfo $id] o st
    foreach e {rise fall} {
        foreach s $SLEWS {
            set c [expr {abs([av $d z${e}_$s]) / (0.6 * $VDD) * 1e12}]
            set ZCAP($o,$e) [expr {max($ZCAP($o,$e), $c)}]
        }
    }
}
say "  off-state capacitance: [join [lmap o $OUTS { format {%s r/f %.5f/%.5f} $o $ZCAP($o,rise) $ZCAP($o,fall) }] {, }] pF; [expr {([clock milliseconds] - $t0) / 1000.0}] s"

# ---------------------------------------------------------------- the shared phases
comb_drive
comb_inputs
comb_leakage

# Liberty text of the three-state parts of output o's pin group (called by combinational.tcl's output_pin)
proc ts_pin_extra {o where} {
    global ENARCS ENT DIS EP PINS ZCAP SLEWS LOADS I3 I4 DATA DATA_STATES
    set s ""
    switch -- $where {
        head {
            append s "${I3}capacitance : [f10 [expr {0.5 * ($ZCAP($o,rise) + $ZCAP($o,fall))}]];\n"
        }
        attrs {
            append s "${I3}fall_capacitance : [f10 $ZCAP($o,fall)];\n"
            append s "${I3}rise_capacitance : [f10 $ZCAP($o,rise)];\n"
            append s "${I3}three_state : \"[dict get $PINS $o three_state]\";\n"
        }
        power - timing {
            set groups {}
            set ei 0
            foreach a $ENARCS {
                lassign $a ao p sense
                if {$ao eq $o} {
                    set g [ts_group $p]
                    foreach q $g { lappend groups [list $q $ei [expr {$q eq $p ? $sense : [flip_sense $sense]}] [llength $g]] }
                }
                incr ei
            }
            foreach gr [lsort -index 0 $groups] {
                lassign $gr rel ei sense n
                if {$where eq "power"} {
                    # per data state: the enable into F and the disable from F, 1/n of each event's energy
                    set di 0
                    foreach d $DATA_STATES {
                        set t {}
                        foreach pq {rise fall} {
                            set rows {}
                            for {set i 0} {$i < [llength $SLEWS]} {incr i} {
                                set row {}
                                for {set j 0} {$j < [llength $LOADS]} {incr j} {
                                    set v ""
                                    foreach k [list en_${pq}_power dis_${pq}_power] {
                                        if {[info exists EP($ei,$di,$k,$i,$j)]} { set v $EP($ei,$di,$k,$i,$j) }
                                    }
                                    lappend row [expr {$v / double($n)}]
                                }
                                lappend rows $row
                            }
                            dict set t $pq $rows
                        }
                        append s "${I3}internal_power () \{\n"
                        append s [table $I4 fall_power power_outputs_1 $SLEWS $LOADS [dict get $t fall]]
                        append s "${I4}related_pin : \"$rel\";\n"
                        append s [table $I4 rise_power power_outputs_1 $SLEWS $LOADS [dict get $t rise]]
                        append s "${I4}when : \"[state_text $DATA $d]\";\n"
                        append s "${I3}\}\n"
                        incr di
                    }
                } else {
                    set zero [lrepeat [llength $SLEWS] [lrepeat [llength $LOADS] 0.0]]
                    append s "${I3}timing () \{\n"
                    append s [table $I4 cell_fall del_1_7_7 $SLEWS $LOADS $ENT($ei,cell_fall)]
                    append s [table $I4 cell_rise del_1_7_7 $SLEWS $LOADS $ENT($ei,cell_rise)]
                    append s [table $I4 fall_transition del_1_7_7 $SLEWS $LOADS $ENT($ei,fall_transition)]
                    append s "${I4}related_pin : \"$rel\";\n"
                    append s [table $I4 rise_transition del_1_7_7 $SLEWS $LOADS $ENT($ei,rise_transition)]
                    append s "${I4}timing_sense : \"$sense\";\n"
                    append s "${I4}timing_type : \"three_state_enable\";\n"
                    append s "${I3}\}\n"
                    append s "${I3}timing () \{\n"
                    append s [table $I4 cell_fall del_1_7_7 $SLEWS $LOADS $DIS($ei,cell_fall)]
                    append s [table $I4 cell_rise del_1_7_7 $SLEWS $LOADS $DIS($ei,cell_rise)]
                    append s [table $I4 fall_transition del_1_7_7 $SLEWS $LOADS $zero]
                    append s "${I4}related_pin : \"$rel\";\n"
                    append s [table $I4 rise_transition del_1_7_7 $SLEWS $LOADS $zero]
                    append s "${I4}timing_sense : \"[flip_sense $sense]\";\n"
                    append s "${I4}timing_type : \"three_state_disable\";\n"
                    append s "${I3}\}\n"
                }
            }
        }
    }
    return $s
}

comb_liberty
comb_summary

# ---------------------------------------------------------------- notes and summary of the three-state parts
set n ""
append n "Three-state (char/three_state.tcl; the above is char/combinational.tcl's method for the data arcs, inputs and\n"
append n "leakage). Roles from the description: enable pins [join $ENPINS {, }] (named by the three_state conditions),\n"
append n "complements by contract [join [lmap {c q} $COMP {string cat $c " = !" $q}] {, }] (pin key complement), data [join $DATA {, }].\n"
append n "Only legal states (every complement the opposite of its pin) are tabled: data arcs with the cell enabled\n"
append n "([join [lmap o $OUTS {string cat $o ": " [dict get $PINS $o three_state] " false"}] {; }]); leakage per legal state, disabled ones included.\n"
append n "Enable pins and their complements switch together (one ramp each, the same 50 % point): the enable and\n"
append n "disable tables are the same for a pin and its complement (opposite timing_sense).\n"
append n "three_state_enable: the output from high impedance, starting at the opposite rail (the cell disabled, the\n"
append n "track left at the other level), to the level of its function, the table load on it, no pull: cell_rise and\n"
append n "rise_transition with the function 1 ([join [lmap d $DATA_STATES { if {![fn_value [dict get $FN [lindex $OUTS 0]] $d]} continue; state_text $DATA $d }] {, }]), cell_fall and fall_transition with it 0.\n"
append n "three_state_disable: the output driven at its rail and pulled to the opposite rail through [format %.0f [expr {$R_PULL / 1e3}]] kohm, a fixed\n"
append n "load of $CMIN pF; the delay is from the enable edge's 50 % point until the output has moved [expr {round($DIS_FRAC * 100)}] % of VDD\n"
append n "from its level before the edge (cell_rise: 0 -> Z, cell_fall: 1 -> Z). It does not depend on the load: every index_2 column holds\n"
append n "the same value, and rise/fall_transition are 0, as the kit's ebufn_2 (hs: flat in load, transitions 0; hd: flat\n"
append n "in load, scalar 0 transitions). The pull leaves the driven output near its rail ([format %.1f [expr {$PULLOFF * 1000}]] mV from it at most;\n"
append n "required within [expr {round($PULL_TOL * 100)}] % of VDD), so the 10 % move is the output stage letting go; the pull's R C (about\n"
append n "[format %.0f [expr {$R_PULL * ($CMIN + 0.5 * ($ZCAP([lindex $OUTS 0],rise) + $ZCAP([lindex $OUTS 0],fall))) * 1e-12 * 0.105 * 1e12}]] ps to 10 % with the output's own capacitance) is part of the figure.\n"
append n "internal_power of an enable pin: one group per data state (when), rise_power / fall_power of the output's\n"
append n "event: enabling into 1 E(VPWR) - C V^2/2, into 0 E(VPWR); disabling from 0 (rise_power) / from 1\n"
append n "(fall_power) E(VPWR) over the edge's window (the load floats at its level); each event's energy split equally\n"
append n "between the pins that switch together. Enable and complement pins have no quiet legal edge: their input\n"
append n "internal_power is 0.\n"
append n "Output capacitance (capacitance, rise_/fall_capacitance of the three-state output): the output's own, with the\n"
append n "cell disabled, driven by a source at the seven slews: charge in 20-80 % of the ramp / (0.6 VDD), worst over\n"
append n "the disabled legal states and data states; capacitance = mean of the rise and fall values.\n"
set NOTES "$NOTES$n"

proc at {rows s C} { global SLEWS LOADS; return [interp $SLEWS $LOADS $rows $s $C] }
set ei 0
foreach a $ENARCS {
    lassign $a o p sense sts
    set g [ts_group $p]
    lappend SUMMARY [format "%s->%s three_state_enable %s (also from %s): at 0.1 ns / 5 fF cell_rise %.4f cell_fall %.4f rise_transition %.4f fall_transition %.4f; at 9.52 fF cell_rise %.4f cell_fall %.4f" \
        $p $o $sense [join [lrange $g 1 end] ,] [at $ENT($ei,cell_rise) 0.1 0.005] [at $ENT($ei,cell_fall) 0.1 0.005] \
        [at $ENT($ei,rise_transition) 0.1 0.005] [at $ENT($ei,fall_transition) 0.1 0.005] \
        [at $ENT($ei,cell_rise) 0.1 0.00952] [at $ENT($ei,cell_fall) 0.1 0.00952]]
    lappend SUMMARY [format "%s->%s three_state_disable %s: at 0.1 ns cell_rise (0->Z) %.4f cell_fall (1->Z) %.4f (pull %.0f kohm, %s pF, %d %% move)" \
        $p $o [flip_sense $sense] [at $DIS($ei,cell_rise) 0.1 0.005] [at $DIS($ei,cell_fall) 0.1 0.005] [expr {$R_PULL / 1e3}] $CMIN [expr {round($DIS_FRAC * 100)}]]
    incr ei
}
set ai 0
foreach a $ARCS {
    lassign $a o p
    lappend SUMMARY [format "%s->%s at 0.1 ns / 9.52 fF (hs ebufn_2 load): cell_rise %.4f cell_fall %.4f" $p $o \
        [at $TAB($ai,cell_rise) 0.1 0.00952] [at $TAB($ai,cell_fall) 0.1 0.00952]]
    incr ai
}
foreach o $OUTS {
    lappend SUMMARY [format "off-state capacitance %s pF (rise/fall): %.5f/%.5f; disabled output drift while floating %.3f V" $o $ZCAP($o,rise) $ZCAP($o,fall) $FLOATDEV]
}
lappend SUMMARY "class three_state: $NEN enable trials, $NDIS disable trials"

#!/usr/bin/env tclsh
# char.tcl: Liberty characterisation of sky130_mz_ef__cfglat_1 with ngspice (batch).
#
# usage (from the repo root, or anywhere: paths are resolved from this file):
#   tclsh char/char.tcl -corner tt_025C_1v80|ss_100C_1v60 [-netlist FILE] [-lef FILE]
#                       [-out FILE] [-work DIR] [-check]
#   -netlist  default build/cfglat_1/sky130_mz_ef__cfglat_1.pex.spice when present,
#             else the hand schematic cells/cfglat_1/sky130_mz_ef__cfglat_1.spice
#   -lef      area from its SIZE (default build/cfglat_1/sky130_mz_ef__cfglat_1.lef when present)
#   -out      default build/lib/sky130_mz_ef__<corner>.lib
#   -work     scratch folder for decks and logs (default build/char/<corner>)
#   -check    validate the arguments and exit (no simulation)
#
# Method (all ngspice runs single-threaded, gear integration, gmin 1e-15, time step
# min(tend/1000, 5 ps)); every deck is one ngspice process whose .control block alters
# the sources/loads, runs tran, measures and echoes "RES <id> name value ..." lines.
#   probe    : the write arcs at the smallest and largest load with a long window; the
#              slowest 20-80% output transition T(C) sets every later window
#              (input ramp + 0.2 ns + 7 T(C)); every window is checked to end settled.
#   comb     : WL=1, BL rises then falls          -> BL->Q, BL->Q_N (7x7 tables)
#   write    : WL=0, BL set, WL rises (writes)    -> WL->Q, WL->Q_N (rising_edge)
#   inputs   : edges of BL and WL that do not switch the outputs -> input
#              capacitance (charge 20-80% / 0.6 VDD) and input internal energy
#   leakage  : DC operating points of the six steady states (.nodeset for the stored bit)
#   search   : bisection (one ngspice process per bisection step, all searches in it)
#              for setup_falling, hold_falling and the WL high min pulse width
# Unmeasured output of an arc carries the smallest table load.

set t_start [clock milliseconds]
set ROOT [file dirname [file dirname [file normalize [info script]]]]

proc die {msg {code 1}} { puts stderr "char.tcl: error: $msg"; exit $code }
proc say {msg} { puts $msg; flush stdout }

# ---------------------------------------------------------------- corners
# name -> model section, temperature (C), supply (V)
set CORNERS {
    tt_025C_1v80 {section tt temp 25  vdd 1.80}
    ss_100C_1v60 {section ss temp 100 vdd 1.60}
}
set LIBNAME sky130_mz_ef
set CELL    sky130_mz_ef__cfglat_1

# ---------------------------------------------------------------- arguments
set opt(corner) ""
set opt(netlist) ""
set opt(lef) ""
set opt(out) ""
set opt(work) ""
set opt(check) 0
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        -corner - -netlist - -lef - -out - -work {
            incr i
            if {$i >= [llength $argv]} { die "$a needs a value" 2 }
            set opt([string range $a 1 end]) [lindex $argv $i]
        }
        -check { set opt(check) 1 }
        default { die "unknown argument '$a' (usage: char.tcl -corner NAME \[-netlist F\] \[-lef F\] \[-out F\] \[-work D\] \[-check\])" 2 }
    }
}
if {$opt(corner) eq ""} { die "-corner is required; known corners: [dict keys $CORNERS]" 2 }
if {![dict exists $CORNERS $opt(corner)]} {
    die "unknown corner '$opt(corner)'; known corners: [join [dict keys $CORNERS] {, }]" 2
}
set corner $opt(corner)
set SECTION [dict get $CORNERS $corner section]
set TEMP    [dict get $CORNERS $corner temp]
set VDD     [dict get $CORNERS $corner vdd]

proc rel {p} {
    global ROOT
    if {$p eq ""} { return "" }
    return [file normalize [expr {[file pathtype $p] eq "relative" ? [file join [pwd] $p] : $p}]]
}
set pex  [file join $ROOT build cfglat_1 $CELL.pex.spice]
set hand [file join $ROOT cells cfglat_1 $CELL.spice]
if {$opt(netlist) ne ""} {
    set NETLIST [rel $opt(netlist)]
} elseif {[file exists $pex]} {
    set NETLIST $pex
} else {
    set NETLIST $hand
}
if {![file readable $NETLIST]} { die "netlist $NETLIST not readable" }
set deflef [file join $ROOT build cfglat_1 $CELL.lef]
set LEF [expr {$opt(lef) ne "" ? [rel $opt(lef)] : ([file exists $deflef] ? $deflef : "")}]
if {$opt(lef) ne "" && ![file readable $LEF]} { die "LEF $LEF not readable" }
set OUT  [expr {$opt(out) ne "" ? [rel $opt(out)] : [file join $ROOT build lib ${LIBNAME}__$corner.lib]}]
set WORK [expr {$opt(work) ne "" ? [rel $opt(work)] : [file join $ROOT build char $corner]}]
set MODELS [file join $ROOT build models $SECTION.spice]

# ---------------------------------------------------------------- netlist ports
proc subckt_ports {file cell} {
    set f [open $file r]; set text [read $f]; close $f
    # join continuation lines
    regsub -all {\n\+} $text " " text
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name rest] && [string equal -nocase $name $cell]} {
            set ports {}
            foreach w $rest {
                if {[string first "=" $w] >= 0} break
                lappend ports $w
            }
            return $ports
        }
    }
    return ""
}
set PORTS [subckt_ports $NETLIST $CELL]
if {$PORTS eq ""} { die "no .subckt $CELL in $NETLIST" }
# pin -> deck node
set NODEMAP {BL bl WL wl VGND vgnd VNB vnb VPB vpb VPWR vpwr Q q Q_N qn}
set INST_NODES {}
foreach p $PORTS {
    set k [string toupper $p]
    if {[dict exists $NODEMAP $k]} {
        lappend INST_NODES [dict get $NODEMAP $k]
    } elseif {[regexp -nocase {^(vsubs|sub|gnd|0)$} $p]} {
        lappend INST_NODES 0
    } else {
        die "port '$p' of $CELL in $NETLIST is not a known pin"
    }
}
foreach k {BL WL VGND VNB VPB VPWR Q Q_N} {
    if {[lsearch -exact [string toupper $PORTS] $k] < 0} { die "pin $k missing from $CELL in $NETLIST" }
}

# ---------------------------------------------------------------- area
set AREA 9.5904
set AREA_SRC "default 2.88 x 3.33"
if {$LEF ne ""} {
    set f [open $LEF r]; set t [read $f]; close $f
    if {[regexp -nocase "MACRO\\s+$CELL\\M.*?SIZE\\s+(\[0-9.\]+)\\s+BY\\s+(\[0-9.\]+)" $t -> w h]} {
        set AREA [format %.4f [expr {$w * $h}]]
        set AREA_SRC "LEF [file tail $LEF] SIZE $w BY $h"
    } else {
        die "no SIZE for MACRO $CELL in $LEF"
    }
}

if {$opt(check)} {
    say "char.tcl: corner $corner (section $SECTION, $TEMP C, $VDD V); netlist $NETLIST; area $AREA ($AREA_SRC); out $OUT"
    exit 0
}

# ---------------------------------------------------------------- setup
file mkdir $WORK [file dirname $OUT]
if {![file exists $MODELS]} {
    exec tclsh [file join $ROOT char flatten_models.tcl] [file dirname $MODELS] $SECTION >@ stdout 2>@ stderr
}
set f [open [file join $WORK .spiceinit] w]
puts $f "* written by char.tcl: no ngbehavior=hsa (it breaks special_pfet_01v8_hvt in ngspice 45)"
puts $f "set ng_nomodcheck"
puts $f "set num_threads=1"
close $f
set env(OMP_NUM_THREADS) 1
set LOG [open [file join $WORK char.log] w]
proc log {msg} { global LOG; puts $LOG $msg; flush $LOG }

# ---------------------------------------------------------------- indices (ns, pF)
set SLEWS {0.01 0.0230506 0.0531329 0.122474 0.282311 0.650743 1.5}
set LOADS {}
for {set k 0} {$k < 7} {incr k} { lappend LOADS [format %.5g [expr {0.0005 * pow(200.0, $k / 6.0)}]] }
set CSLEWS {0.01 0.5 1.5}
set CMIN [lindex $LOADS 0]
set CMAX [lindex $LOADS end]
set CCON 0.005      ;# load on Q and Q_N for constraints and min pulse width (pF)
set FAST 0.01       ;# table slew of edges that are not measured (ns)
set MPW_MARGIN 1.25 ;# min pulse width reported = 1.25 x the shortest pulse that writes: the write-fight
                    ;# study (sim/) then keeps >= 20 % holder growth at ss within the promised pulse
set PUSHOUT 0.10    ;# setup criterion: BL->Q delay may grow by at most 10 %
set GLITCH 0.10     ;# hold criterion: outputs move by less than 10 % of VDD
set NBISECT 15      ;# bisection steps

proc ramp {s} { return [expr {$s / 0.6}] }
proc sec {t} { return [format %.9e [expr {$t * 1e-9}]] }

# PWL in seconds from an initial value and events {start duration value} (ns)
proc pwl {v0 events} {
    set pts [list 0 $v0]
    set tlast 0.0
    set vlast $v0
    foreach e $events {
        lassign $e t d v
        if {$t <= $tlast} { error "pwl events not increasing ($t <= $tlast)" }
        lappend pts [sec $t] $vlast [sec [expr {$t + $d}]] $v
        set tlast [expr {$t + $d}]
        set vlast $v
    }
    return "\[ [join $pts { }] \]"
}

proc deck_header {title} {
    global MODELS NETLIST TEMP VDD INST_NODES CELL
    return [join [list \
        "* $title (written by char/char.tcl)" \
        ".include \"$MODELS\"" \
        ".include \"$NETLIST\"" \
        ".temp $TEMP" \
        ".option gmin=1e-15 method=gear" \
        "VPWR vpwr 0 $VDD" \
        "VPB vpb 0 $VDD" \
        "VGND vgnd 0 0" \
        "VNB vnb 0 0" \
        "VBL bl 0 pwl(0 0 1 0)" \
        "VWL wl 0 pwl(0 0 1 0)" \
        "X1 $INST_NODES $CELL" \
        "CQ q 0 1f" \
        "CQN qn 0 1f" \
        ".control" \
        "set noaskquit"] "\n"]
}

# One trial: sources, loads, tran, measurements (list of {name spec}), echo.
# Every measurement named in rel is echoed minus that reference time (ns-exact).
proc trial {id blp wlp cq cqn tend meas} {
    set step [expr {min($tend / 1000.0, 0.005)}]
    set s "alter @vbl\[pwl\] = $blp\nalter @vwl\[pwl\] = $wlp\n"
    append s "alter cq = [format %.6e [expr {$cq * 1e-12}]]\nalter cqn = [format %.6e [expr {$cqn * 1e-12}]]\n"
    append s "tran [sec $step] [sec $tend] 0 [sec $step]\n"
    set echo "echo RES $id"
    foreach m $meas {
        lassign $m name spec ref scale
        append s "let $name = -999\nmeas tran $name $spec\n"
        if {$ref ne ""} {
            # relative time in ps keeps 6 significant digits where they matter
            append s "let ${name}_r = ($name - [sec $ref]) * 1e12\n"
            append echo " $name \$&${name}_r"
        } else {
            append echo " $name \$&$name"
        }
    }
    append s "$echo\ndestroy all\n"
    return $s
}

set NDECK 0
# Run a deck of trials; returns dict id -> dict name -> value (ns for relative times).
proc run_deck {name trials} {
    global WORK NDECK
    incr NDECK
    set deck [file join $WORK $name.sp]
    set f [open $deck w]
    puts $f [deck_header $name]
    foreach t $trials { puts -nonewline $f $t }
    puts $f "quit\n.endc\n.end"
    close $f
    set t0 [clock milliseconds]
    set cwd [pwd]
    cd $WORK
    set rc [catch {exec ngspice -b $name.sp 2>@1} out]
    cd $cwd
    set f [open [file join $WORK $name.out] w]; puts $f $out; close $f
    log "deck $name: [llength $trials] trials, [expr {([clock milliseconds] - $t0) / 1000.0}] s"
    set res {}
    foreach line [split $out "\n"] {
        if {[regexp {^RES (\S+) (.*)$} $line -> id rest]} {
            set d {}
            foreach {k v} $rest {
                if {![string is double -strict $v]} { die "deck $name: bad value '$v' for $k in trial $id" }
                if {[string match *_r $k]} { set k [string range $k 0 end-2] }
                dict set d $k $v
            }
            dict set res $id $d
        }
    }
    if {[dict size $res] != [llength $trials]} {
        set errs [lsearch -all -inline -regexp [split $out "\n"] {(?i)error|could not|abort}]
        die "deck $name: [dict size $res] results for [llength $trials] trials (rc $rc); see [file join $WORK $name.out]: [lrange $errs 0 5]"
    }
    return $res
}
# Relative measurement values come in ps; return ns, or "" when the measurement failed.
proc rv {d k} {
    set v [dict get $d $k]
    if {$v < -900e3 || $v == -999} { return "" }
    return [expr {$v / 1000.0}]
}
proc av {d k} {
    set v [dict get $d $k]
    if {$v == -999} { return "" }
    return $v
}

# measurement helpers (times in ns) --------------------------------------
proc m_cross {name node frac dir td} {
    global VDD
    set val [format %.6g [expr {$frac * $VDD}]]
    return [list $name "when v($node)=$val $dir=1 td=[sec $td]" $td]
}
proc m_at {name node t} { return [list $name "find v($node) at=[sec $t]" ""] }
proc m_integ {name src from to} { return [list $name "integ i($src) from=[sec $from] to=[sec $to]" ""] }
proc m_max {name node from to} { return [list $name "max v($node) from=[sec $from] to=[sec $to]" ""] }
proc m_min {name node from to} { return [list $name "min v($node) from=[sec $from] to=[sec $to]" ""] }

# An output event: crossings at 20/50/80 % of the pin that moves, settle values at the end.
proc m_event {tag node dir tev tend} {
    return [list \
        [m_cross ${tag}20 $node 0.2 $dir $tev] \
        [m_cross ${tag}50 $node 0.5 $dir $tev] \
        [m_cross ${tag}80 $node 0.8 $dir $tev] \
        [m_at ${tag}q q [expr {$tend - 0.001}]] \
        [m_at ${tag}n qn [expr {$tend - 0.001}]] \
        [m_integ ${tag}e vpwr $tev $tend]]
}
# Evaluate an event: returns {delay transition energy_pJ}; checks the settle values.
proc ev_event {what d tag tev rampin dir qend qnend} {
    global VDD
    foreach k {20 50 80} {
        set t($k) [rv $d $tag$k]
        if {$t($k) eq ""} { die "$what: output never crossed [expr {$k}]%" }
    }
    set dq [expr {abs([av $d ${tag}q] - $qend)}]
    set dn [expr {abs([av $d ${tag}n] - $qnend)}]
    if {$dq > 0.02 * $VDD || $dn > 0.02 * $VDD} {
        die "$what: outputs not settled at window end (Q off by $dq V, Q_N off by $dn V)"
    }
    set delay [expr {$t(50) - $rampin / 2.0}]
    set tran [expr {abs($t(80) - $t(20))}]
    set e [expr {-$VDD * [av $d ${tag}e] * 1e12}]
    return [list $delay $tran $e]
}

# ---------------------------------------------------------------- families
# comb: WL=1; BL rises at t1 (ramp r), falls at t2; loads: pin P gets C, the other CMIN
proc comb_trial {id pin C s W} {
    global VDD CMIN
    set r [ramp $s]
    set t1 0.05
    set t2 [expr {$t1 + $r + $W}]
    set tend [expr {$t2 + $r + $W}]
    set blp [pwl 0 [list [list $t1 $r $VDD] [list $t2 $r 0]]]
    set wlp [pwl $VDD {}]
    if {$pin eq "Q"} {
        set node q; set dr rise; set df fall; set cq $C; set cqn $CMIN
    } else {
        set node qn; set dr fall; set df rise; set cq $CMIN; set cqn $C
    }
    set m [concat [m_event a $node $dr $t1 $t2] [m_event b $node $df $t2 $tend]]
    return [list [trial $id $blp $wlp $cq $cqn $tend $m] $t1 $t2 $tend $r]
}
# write: WL=1,BL=0 at 0 (Q=0); WL falls; BL rises; WL rises at t3 (writes 1); WL falls;
# BL falls; WL rises at t6 (writes 0).
proc write_trial {id pin C s W} {
    global VDD CMIN FAST
    set r [ramp $s]
    set rf [ramp $FAST]
    set ta 0.05
    set tb [expr {$ta + $rf + 0.1}]
    set t3 [expr {$tb + $rf + 0.1}]
    set t4 [expr {$t3 + $r + $W}]
    set t5 [expr {$t4 + $rf + 0.1}]
    set t6 [expr {$t5 + $rf + 0.1}]
    set tend [expr {$t6 + $r + $W}]
    set wlp [pwl $VDD [list [list $ta $rf 0] [list $t3 $r $VDD] [list $t4 $rf 0] [list $t6 $r $VDD]]]
    set blp [pwl 0 [list [list $tb $rf $VDD] [list $t5 $rf 0]]]
    if {$pin eq "Q"} {
        set node q; set dr rise; set df fall; set cq $C; set cqn $CMIN
    } else {
        set node qn; set dr fall; set df rise; set cq $CMIN; set cqn $C
    }
    set m [concat [m_event a $node $dr $t3 $t4] [m_event b $node $df $t6 $tend]]
    return [list [trial $id $blp $wlp $cq $cqn $tend $m] $t3 $t6 $tend $r]
}

# window (ns) after an input ramp of slew s for load C
proc window {C s} {
    global TMIN TMAX CMIN CMAX
    set T [expr {$TMIN + ($TMAX - $TMIN) * ($C - $CMIN) / ($CMAX - $CMIN)}]
    return [expr {0.2 + [ramp $s] + 7.0 * $T}]
}

say "char.tcl: $corner ($SECTION, $TEMP C, $VDD V) netlist [file tail $NETLIST], area $AREA"
log "netlist $NETLIST\nmodels $MODELS\nports $PORTS -> $INST_NODES"

# ---- probe: slowest output transitions at CMIN and CMAX
set trials {}
set pinfo {}
foreach fam {comb write} {
    foreach pin {Q Q_N} {
        foreach C [list $CMIN $CMAX] {
            set id "$fam.$pin.$C"
            lassign [${fam}_trial $id $pin $C $FAST 60.0] txt t1 t2 tend r
            lappend trials $txt
            dict set pinfo $id [list $t1 $t2 $tend $r $pin $C]
        }
    }
}
set res [run_deck probe $trials]
set TMIN 0.0; set TMAX 0.0
dict for {id d} $res {
    lassign [dict get $pinfo $id] t1 t2 tend r pin C
    lassign [ev_event "probe $id a" $d a $t1 $r x $VDD 0] - ta -
    lassign [ev_event "probe $id b" $d b $t2 $r x 0 $VDD] - tb -
    set T [expr {max($ta, $tb)}]
    if {$C == $CMIN} { set TMIN [expr {max($TMIN, $T)}] } else { set TMAX [expr {max($TMAX, $T)}] }
}
log "probe: slowest 20-80 transition [format %.4f $TMIN] ns at $CMIN pF, [format %.4f $TMAX] ns at $CMAX pF"
say "  probe: T20-80 max [format %.3f $TMIN] ns @ $CMIN pF, [format %.3f $TMAX] ns @ $CMAX pF"

# ---- arc tables
# TAB(fam,pin,quantity) = list of rows (one per slew) of values per load
# quantities: rise/fall delay, rise/fall transition, E (event energy, kit convention F)
proc arc_family {fam} {
    global SLEWS LOADS TAB VDD CMIN
    foreach pin {Q Q_N} {
        set trials {}
        set info {}
        set i 0
        foreach s $SLEWS {
            set j 0
            foreach C $LOADS {
                set id "$pin.$i.$j"
                lassign [${fam}_trial $id $pin $C $s [window $C $s]] txt t1 t2 tend r
                lappend trials $txt
                dict set info $id [list $t1 $t2 $tend $r $C]
                incr j
            }
            incr i
        }
        set res [run_deck ${fam}_[string map {_ {}} $pin] $trials]
        for {set i 0} {$i < [llength $SLEWS]} {incr i} {
            foreach q {cell_rise cell_fall rise_transition fall_transition E_rise E_fall} { set row($q) {} }
            for {set j 0} {$j < [llength $LOADS]} {incr j} {
                set id "$pin.$i.$j"
                lassign [dict get $info $id] t1 t2 tend r C
                set d [dict get $res $id]
                # event a: BL or WL rises, Q rises / Q_N falls; event b: the opposite
                lassign [ev_event "$fam $id a" $d a $t1 $r x $VDD 0] da ta ea
                lassign [ev_event "$fam $id b" $d b $t2 $r x 0 $VDD] db tb eb
                # kit convention: internal energy = E(VPWR) - sum C V^2/2 over the switching outputs
                set fa [expr {$ea - 0.5 * $VDD * $VDD * ($C + $CMIN)}]
                set fb [expr {$eb - 0.5 * $VDD * $VDD * ($C + $CMIN)}]
                if {$pin eq "Q"} {
                    lappend row(cell_rise) $da; lappend row(rise_transition) $ta; lappend row(E_rise) $fa
                    lappend row(cell_fall) $db; lappend row(fall_transition) $tb; lappend row(E_fall) $fb
                } else {
                    lappend row(cell_fall) $da; lappend row(fall_transition) $ta; lappend row(E_fall) $fa
                    lappend row(cell_rise) $db; lappend row(rise_transition) $tb; lappend row(E_rise) $fb
                }
            }
            foreach q [array names row] { lappend TAB($fam,$pin,$q) $row($q) }
        }
    }
    # Split the event energy between the two outputs (superposition): each pin's table
    # = F(its load, other at CMIN) - F(both at CMIN)/2, so that for any pair of loads the
    # two arcs of one event add up to the event's internal energy.
    foreach pin {Q Q_N} {
        foreach e {rise fall} {
            set o [expr {$pin eq "Q" ? "Q_N" : "Q"}]
            set oe [expr {$e eq "rise" ? "fall" : "rise"}]
            set rows {}
            for {set i 0} {$i < [llength $SLEWS]} {incr i} {
                set r {}
                set half [expr {0.5 * [lindex $TAB($fam,$o,E_$oe) $i 0]}]
                foreach v [lindex $TAB($fam,$pin,E_$e) $i] { lappend r [expr {$v - $half}] }
                lappend rows $r
            }
            set P($pin,$e) $rows
        }
    }
    foreach pin {Q Q_N} { foreach e {rise fall} { set TAB($fam,$pin,${e}_power) $P($pin,$e) } }
}
foreach fam {comb write} {
    set t0 [clock milliseconds]
    arc_family $fam
    say "  $fam arcs: [expr {([clock milliseconds] - $t0) / 1000.0}] s"
}

# ---- inputs: capacitance and input internal energy (edges that switch no output)
set trials {}
set iinfo {}
set i 0
foreach s $SLEWS {
    set r [ramp $s]
    set rf [ramp $FAST]
    set Wq [expr {$r + 0.3 + 2.0 * $TMIN}]
    set t 0.05
    # {label source from to} events
    set ev {}
    set wl {}; set bl {}
    foreach {lab src to ramp} [list WLf_a vwl 0 $r  BLr_0 vbl $VDD $r  BLf_0 vbl 0 $r  WLr_a vwl $VDD $r \
                                   write vbl $VDD $rf  WLf_b vwl 0 $r  BLf_1 vbl 0 $r  BLr_1 vbl $VDD $r  WLr_b vwl $VDD $r] {
        if {$src eq "vwl"} { lappend wl [list $t $ramp $to] } else { lappend bl [list $t $ramp $to] }
        set w [expr {$lab eq "write" ? [window $CMIN $FAST] : $Wq}]
        lappend ev [list $lab $src $t $ramp [expr {$t + $ramp + $w}]]
        set t [expr {$t + $ramp + $w}]
    }
    set tend $t
    set m {}
    foreach e $ev {
        lassign $e lab src t0 rr t1
        if {$lab eq "write"} continue
        lappend m [m_integ ${lab}_c $src [expr {$t0 + 0.2 * $rr}] [expr {$t0 + 0.8 * $rr}]]
        lappend m [m_integ ${lab}_e vpwr $t0 $t1]
        lappend m [m_at ${lab}_q q [expr {$t1 - 0.001}]]
    }
    lappend trials [trial in.$i [pwl 0 $bl] [pwl $VDD $wl] $CMIN $CMIN $tend $m]
    dict set iinfo in.$i $ev
    incr i
}
set res [run_deck inputs $trials]
foreach k {BL_rise BL_fall WL_rise WL_fall} { set CAP($k) 0.0; set IPWR($k) {} }
for {set i 0} {$i < [llength $SLEWS]} {incr i} {
    set d [dict get $res in.$i]
    foreach {pin e labs} {BL rise {BLr_0 BLr_1} BL fall {BLf_0 BLf_1} WL rise {WLr_a WLr_b} WL fall {WLf_a WLf_b}} {
        set es 0.0
        foreach lab $labs {
            # the stored bit must not move on these edges
            set q [av $d ${lab}_q]
            set want [expr {[string match *_0 $lab] || $lab eq "WLf_a" || $lab eq "WLr_a" ? 0 : $VDD}]
            if {abs($q - $want) > 0.05 * $VDD} { die "inputs: edge $lab (slew [lindex $SLEWS $i]) disturbed Q ($q V)" }
            set c [expr {abs([av $d ${lab}_c]) / (0.6 * $VDD) * 1e12}]
            set CAP(${pin}_$e) [expr {max($CAP(${pin}_$e), $c)}]
            set es [expr {$es - $VDD * [av $d ${lab}_e] * 1e12}]
        }
        lappend IPWR(${pin}_$e) [expr {$es / [llength $labs]}]
    }
}
say "  inputs: C(BL) r/f [format %.5f $CAP(BL_rise)]/[format %.5f $CAP(BL_fall)] pF, C(WL) r/f [format %.5f $CAP(WL_rise)]/[format %.5f $CAP(WL_fall)] pF"

# ---- leakage: six steady states, one instance each, one operating point
set states {
    {BL 0 WL 0 Q 0}
    {BL 0 WL 0 Q 1}
    {BL 1 WL 0 Q 0}
    {BL 1 WL 0 Q 1}
    {BL 0 WL 1 Q 0}
    {BL 1 WL 1 Q 1}
}
set f [open [file join $WORK leakage.sp] w]
puts $f "* leakage (written by char/char.tcl)\n.include \"$MODELS\"\n.include \"$NETLIST\"\n.temp $TEMP\n.option gmin=1e-15 method=gear"
set k 0
set ns {}
foreach st $states {
    set vbl [expr {[dict get $st BL] ? $VDD : 0}]
    set vwl [expr {[dict get $st WL] ? $VDD : 0}]
    set q [dict get $st Q]
    set map [list bl bl$k wl wl$k vgnd 0 vnb 0 vpb vpb$k vpwr vpwr$k q q$k qn qn$k 0 0]
    set nodes {}
    foreach n $INST_NODES { lappend nodes [dict get $map $n] }
    puts $f "VPWR$k vpwr$k 0 $VDD\nVPB$k vpb$k 0 $VDD\nVBL$k bl$k 0 $vbl\nVWL$k wl$k 0 $vwl"
    puts $f "X$k $nodes $CELL"
    lappend ns "v(q$k)=[expr {$q ? $VDD : 0}] v(qn$k)=[expr {$q ? 0 : $VDD}]"
    incr k
}
puts $f ".nodeset [join $ns { }]\n.control\nset noaskquit\nop"
set echo "echo RES leak"
for {set k 0} {$k < [llength $states]} {incr k} {
    puts $f "let p$k = -(v(vpwr$k)*i(VPWR$k) + v(vpb$k)*i(VPB$k) + v(bl$k)*i(VBL$k) + v(wl$k)*i(VWL$k))"
    puts $f "let q$k = v(q$k)"
    append echo " p$k \$&p$k q$k \$&q$k"
}
puts $f "$echo\nquit\n.endc\n.end"
close $f
set cwd [pwd]; cd $WORK
catch {exec ngspice -b leakage.sp 2>@1} out
cd $cwd
set f [open [file join $WORK leakage.out] w]; puts $f $out; close $f
if {![regexp -line {^RES leak (.*)$} $out -> rest]} { die "leakage: no result; see [file join $WORK leakage.out]" }
set LEAK {}
set k 0
foreach st $states {
    set p [dict get $rest p$k]
    set q [dict get $rest q$k]
    set want [expr {[dict get $st Q] ? $VDD : 0}]
    if {abs($q - $want) > 0.05 * $VDD} { die "leakage: state $st settled with Q = $q V" }
    lappend LEAK [list $st [expr {$p * 1e9}]]
    incr k
}
set s 0.0
foreach l $LEAK { set s [expr {$s + [lindex $l 1]}] }
set LEAKMEAN [expr {$s / [llength $LEAK]}]
say "  leakage: mean [format %.5f $LEAKMEAN] nW"

# ---------------------------------------------------------------- searches
# All times ns. Each search: kind, dir, related slew sw (WL), constrained slew sb (BL),
# a bracket lo (fails) .. hi (passes). The result is the final hi (smallest passing value).
set TC [expr {$TMIN + ($TMAX - $TMIN) * ($CCON - $CMIN) / ($CMAX - $CMIN)}]
set WS [expr {0.3 + 8.0 * $TC}]
log "search: load $CCON pF, T20-80 estimate $TC ns, settle window $WS ns"

# setup_falling: WL=1 with BL=old (Q=old); BL changes to new with its 50% point x before
# WL's falling 50% point. Pass: Q crosses 50% toward the new value no later than
# d0 + 10%|d0| after BL's 50% point (d0: same BL edge with WL held high) and both outputs
# end within 10% of VDD of the new state.
proc setup_trial {id dir sw sb x tw50} {
    global VDD CCON WS
    set rw [ramp $sw]; set rb [ramp $sb]
    set new [expr {$dir eq "rise" ? $VDD : 0}]; set old [expr {$VDD - $new}]
    if {$x eq "inf"} {
        set tb0 0.05
        set wlp [pwl $VDD {}]
    } else {
        set tb0 [expr {$tw50 - $x - $rb / 2.0}]
        set wlp [pwl $VDD [list [list [expr {$tw50 - $rw / 2.0}] $rw 0]]]
    }
    set blp [pwl $old [list [list $tb0 $rb $new]]]
    set tend [expr {max($tw50 + $rw / 2.0, $tb0 + $rb) + $WS}]
    set m [list [m_cross q50 q 0.5 $dir $tb0] [m_at qe q [expr {$tend - 0.001}]] [m_at ne qn [expr {$tend - 0.001}]]]
    # q50 is echoed relative to tb0; add back to get it relative to BL's 50 % point later
    return [list [trial $id $blp $wlp $CCON $CCON $tend $m] $tb0 $rb]
}
# hold_falling: WL=1 with BL=cap (Q=cap, cap = 0 for rise_constraint); BL changes away
# with its 50% point x after WL's falling 50% point. Pass: Q and Q_N never move by 10% of
# VDD or more from the captured state, and end in it.
proc hold_trial {id dir sw sb x tw50} {
    global VDD CCON WS
    set rw [ramp $sw]; set rb [ramp $sb]
    set cap [expr {$dir eq "rise" ? 0 : $VDD}]; set oth [expr {$VDD - $cap}]
    set tb0 [expr {$tw50 + $x - $rb / 2.0}]
    set wlp [pwl $VDD [list [list [expr {$tw50 - $rw / 2.0}] $rw 0]]]
    set blp [pwl $cap [list [list $tb0 $rb $oth]]]
    set tend [expr {max($tw50 + $rw / 2.0, $tb0 + $rb) + $WS}]
    set m [list [m_max qmax q 0 $tend] [m_min qmin q 0 $tend] [m_max nmax qn 0 $tend] [m_min nmin qn 0 $tend] \
               [m_at qe q [expr {$tend - 0.001}]] [m_at ne qn [expr {$tend - 0.001}]]]
    return [list [trial $id $blp $wlp $CCON $CCON $tend $m] $tb0 $rb]
}
# min pulse width (WL high): WL=1, BL=old (Q=old); WL falls; BL goes to new; a WL pulse
# of width x (50%-50%, ramps of slew sw). Pass: both outputs end within 10% of VDD of
# the new state, a settle window after the pulse.
proc mpw_trial {id dir sw sb x tw50} {
    global VDD CCON WS FAST
    set rw [ramp $sw]; set rf [ramp $FAST]
    set new [expr {$dir eq "rise" ? $VDD : 0}]; set old [expr {$VDD - $new}]
    set ta 0.05
    set tb [expr {$ta + $rf + 0.05}]
    set tp [expr {$tb + $rf + 0.15}]
    set wlp [pwl $VDD [list [list $ta $rf 0] [list $tp $rw $VDD] [list [expr {$tp + $x}] $rw 0]]]
    set blp [pwl $old [list [list $tb $rf $new]]]
    set tend [expr {$tp + $x + $rw + $WS}]
    set m [list [m_at qe q [expr {$tend - 0.001}]] [m_at ne qn [expr {$tend - 0.001}]]]
    return [list [trial $id $blp $wlp $CCON $CCON $tend $m] 0 0]
}
proc ends_ok {d dir} {
    global VDD
    set qn [expr {$dir eq "rise" ? $VDD : 0}]
    return [expr {abs([av $d qe] - $qn) < 0.1 * $VDD && abs([av $d ne] - ($VDD - $qn)) < 0.1 * $VDD}]
}
proc judge {kind d dir extra} {
    global VDD PUSHOUT GLITCH
    switch $kind {
        setup {
            lassign $extra rb d0
            set t [rv $d q50]
            if {$t eq ""} { return 0 }
            set dq [expr {$t - $rb / 2.0}]
            return [expr {[ends_ok $d $dir] && $dq <= $d0 + $PUSHOUT * abs($d0)}]
        }
        hold {
            set cap [expr {$dir eq "rise" ? 0 : $VDD}]
            set dev [expr {max(abs([av $d qmax] - $cap), abs([av $d qmin] - $cap), \
                               abs([av $d nmax] - ($VDD - $cap)), abs([av $d nmin] - ($VDD - $cap)))}]
            return [expr {$dev < $GLITCH * $VDD}]
        }
        mpw {
            return [ends_ok $d [expr {$dir eq "rise" ? "rise" : "fall"}]]
        }
    }
}

set t0 [clock milliseconds]
# references d0 for setup (BL edge with WL held high)
set trials {}
foreach dir {rise fall} {
    foreach sb $CSLEWS {
        lassign [setup_trial ref.$dir.$sb $dir 0.01 $sb inf 0] txt tb0 rb
        lappend trials $txt
    }
}
set res [run_deck search_ref $trials]
foreach dir {rise fall} {
    foreach sb $CSLEWS {
        set d [dict get $res ref.$dir.$sb]
        set t [rv $d q50]
        if {$t eq "" || ![ends_ok $d $dir]} { die "setup reference $dir slew $sb: BL edge with WL high did not write" }
        set D0($dir,$sb) [expr {$t - [ramp $sb] / 2.0}]
    }
}
# the searches
set SEARCH {}
foreach dir {rise fall} {
    foreach sw $CSLEWS {
        foreach sb $CSLEWS {
            set rw [ramp $sw]; set rb [ramp $sb]
            set d0 $D0($dir,$sb)
            set lo [expr {-($rw + $rb) / 2.0 - 0.05}]
            set hi [expr {max($d0, 0) + ($rw + $rb) / 2.0 + 4.0 * $TC + 0.1}]
            set tw50 [expr {max($hi + $rb / 2.0, $rw / 2.0) + 0.05}]
            dict set SEARCH setup.$dir.$sw.$sb [dict create kind setup dir $dir sw $sw sb $sb lo $lo hi $hi tw50 $tw50 extra [list $rb $d0]]
            set lo [expr {-(($rw + $rb) / 2.0 + 6.0 * $TC + 0.3)}]
            set hi [expr {($rw + $rb) / 2.0 + 0.05}]
            set tw50 [expr {max($rw / 2.0, $rb / 2.0 - $lo) + 0.05}]
            dict set SEARCH hold.$dir.$sw.$sb [dict create kind hold dir $dir sw $sw sb $sb lo $lo hi $hi tw50 $tw50 extra {}]
        }
    }
    foreach sw $CSLEWS {
        set rw [ramp $sw]
        dict set SEARCH mpw.$dir.$sw [dict create kind mpw dir $dir sw $sw sb $FAST lo [expr {$rw + 0.0001}] hi [expr {$rw + 1.0 + 10.0 * $TC}] tw50 0 extra {}]
    }
}
# step 0: check the brackets (lo must fail, hi must pass; a min pulse that passes at the
# ramp floor is the floor itself)
set trials {}
dict for {id s} $SEARCH {
    foreach end {lo hi} {
        lassign [[dict get $s kind]_trial $id.$end [dict get $s dir] [dict get $s sw] [dict get $s sb] [dict get $s $end] [dict get $s tw50]] txt
        lappend trials $txt
    }
}
set res [run_deck search_0 $trials]
set OPEN {}
dict for {id s} $SEARCH {
    set plo [judge [dict get $s kind] [dict get $res $id.lo] [dict get $s dir] [dict get $s extra]]
    set phi [judge [dict get $s kind] [dict get $res $id.hi] [dict get $s dir] [dict get $s extra]]
    if {!$phi} { die "search $id: upper end [dict get $s hi] ns does not pass" }
    if {$plo} {
        if {[dict get $s kind] eq "mpw"} {
            # a pulse that only just reaches VDD writes: the ramp floor is the answer
            dict set SEARCH $id hi [dict get $s lo]
            dict set SEARCH $id floor 1
            continue
        }
        die "search $id: lower end [dict get $s lo] ns passes"
    }
    lappend OPEN $id
}
for {set n 1} {$n <= $NBISECT} {incr n} {
    set trials {}
    foreach id $OPEN {
        set s [dict get $SEARCH $id]
        set mid [expr {0.5 * ([dict get $s lo] + [dict get $s hi])}]
        dict set SEARCH $id mid $mid
        lassign [[dict get $s kind]_trial $id [dict get $s dir] [dict get $s sw] [dict get $s sb] $mid [dict get $s tw50]] txt
        lappend trials $txt
    }
    set res [run_deck search_$n $trials]
    foreach id $OPEN {
        set s [dict get $SEARCH $id]
        if {[judge [dict get $s kind] [dict get $res $id] [dict get $s dir] [dict get $s extra]]} {
            dict set SEARCH $id hi [dict get $s mid]
        } else {
            dict set SEARCH $id lo [dict get $s mid]
        }
    }
}
set worst 0
dict for {id s} $SEARCH { set worst [expr {max($worst, [dict get $s hi] - [dict get $s lo])}] }
log "search: widest final bracket [format %.3g [expr {$worst * 1000}]] ps"
say "  searches: [expr {([clock milliseconds] - $t0) / 1000.0}] s (final bracket <= [format %.2g [expr {$worst * 1000}]] ps)"

proc sres {kind dir sw sb} {
    global SEARCH
    if {$kind eq "mpw"} { return [dict get $SEARCH mpw.$dir.$sw hi] }
    return [dict get $SEARCH $kind.$dir.$sw.$sb hi]
}
foreach sw $CSLEWS {
    set w [expr {max([sres mpw rise $sw x], [sres mpw fall $sw x])}]
    if {[dict exists $SEARCH mpw.rise.$sw floor] && [dict exists $SEARCH mpw.fall.$sw floor]} {
        set MPW($sw) [ramp $sw]
    } else {
        set MPW($sw) [expr {max([ramp $sw], $MPW_MARGIN * $w)}]
    }
    set MPWRAW($sw) $w
}

# ---------------------------------------------------------------- Liberty
proc f10 {v} { return [format %.10f $v] }
proc qlist {l} { set o {}; foreach v $l { lappend o [f10 $v] }; return "\"[join $o {, }]\"" }
proc table {ind name tmpl idx1 idx2 rows} {
    set s "$ind$name (\"$tmpl\") \{\n"
    append s "$ind    index_1([qlist $idx1]);\n"
    if {$idx2 ne ""} { append s "$ind    index_2([qlist $idx2]);\n" }
    set vals {}
    foreach r $rows { lappend vals [qlist $r] }
    append s "$ind    values([join $vals ", \\\n$ind           "]);\n"
    append s "$ind\}\n"
    return $s
}
proc transpose {m} {
    set o {}
    for {set j 0} {$j < [llength [lindex $m 0]]} {incr j} {
        set r {}
        foreach row $m { lappend r [lindex $row $j] }
        lappend o $r
    }
    return $o
}
proc lmax {m} { set x -1e30; foreach r $m { foreach v $r { set x [expr {max($x, $v)}] } }; return $x }

set I "        "
set lib ""
append lib "/* $LIBNAME Liberty, corner $corner (models section $SECTION, $TEMP C, $VDD V).\n"
append lib "   Generated by char/char.tcl with ngspice from [file tail $NETLIST]; do not edit.\n"
append lib "   Conventions of sky130_fd_sc_hd: delay 50 %, slew 20-80 % (derate 1.0: a table slew s is a\n"
append lib "   ramp of full swing s/0.6); arcs with the other output loaded by $CMIN pF.\n"
append lib "   internal_power: E(VPWR) - sum C V^2/2 over the switching outputs per event, split between\n"
append lib "   Q and Q_N by superposition (each pin: F(its load) - F(both at $CMIN pF)/2).\n"
append lib "   Input capacitance: charge between 20 % and 80 % of an input ramp / (0.6 VDD), edges that\n"
append lib "   switch no output, worst of the stored states and slews; input internal_power: E(VPWR) on those edges,\n"
append lib "   the mean over the two stored states (a BL rise costs more with Q = 0 than with Q = 1).\n"
append lib "   Constraints and min pulse width with $CCON pF on Q and Q_N, found by bisection ($NBISECT steps):\n"
append lib "   setup_falling passes when Q reaches 50 % of the new value within d0 + [expr {int($PUSHOUT*100)}] % |d0| of BL's 50 % point\n"
append lib "   (d0: same BL edge with WL held high) and the new state holds; hold_falling passes when\n"
append lib "   Q and Q_N stay within [expr {int($GLITCH*100)}] % of VDD of the captured state; min_pulse_width = s/0.6 (WL ramp time) when a\n"
append lib "   pulse that just reaches VDD writes both values, else max(s/0.6, [format %.2f $MPW_MARGIN] x the shortest that does).\n"
append lib "   Leakage: DC with gmin 1e-15, power from VPWR, VPB, BL and WL. */\n"
append lib "library (\"${LIBNAME}__$corner\") \{\n"
foreach l [list \
    {technology ("cmos");} \
    {delay_model : "table_lookup";} \
    {bus_naming_style : "%s[%d]";} \
    {time_unit : "1ns";} \
    {voltage_unit : "1V";} \
    {leakage_power_unit : "1nW";} \
    {current_unit : "1mA";} \
    {pulling_resistance_unit : "1kohm";} \
    {capacitive_load_unit(1.0000000000, "pf");} \
    {revision : 1.0000000000;} \
    {default_cell_leakage_power : 0.0000000000;} \
    {default_fanout_load : 1.0000000000;} \
    {default_inout_pin_cap : 0.0000000000;} \
    {default_input_pin_cap : 0.0000000000;} \
    {default_max_transition : 1.5000000000;} \
    {default_output_pin_cap : 0.0000000000;} \
    {default_leakage_power_density : 0.0000000000;} \
    "default_operating_conditions : \"$corner\";" \
    "operating_conditions (\"$corner\") \{" \
    "    voltage : [f10 $VDD];" \
    "    process : 1.0000000000;" \
    "    temperature : [f10 $TEMP];" \
    "    tree_type : \"balanced_tree\";" \
    "\}" \
    "power_lut_template (\"power_inputs_1\") \{" \
    "    variable_1 : \"input_transition_time\";" \
    "    index_1(\"1, 2, 3, 4, 5, 6, 7\");" \
    "\}" \
    "power_lut_template (\"power_outputs_1\") \{" \
    "    variable_1 : \"input_transition_time\";" \
    "    variable_2 : \"total_output_net_capacitance\";" \
    "    index_1(\"1, 2, 3, 4, 5, 6, 7\");" \
    "    index_2(\"1, 2, 3, 4, 5, 6, 7\");" \
    "\}" \
    "lu_table_template (\"constraint_3_0_1\") \{" \
    "    variable_1 : \"related_pin_transition\";" \
    "    index_1(\"1, 2, 3\");" \
    "\}" \
    "lu_table_template (\"del_1_7_7\") \{" \
    "    variable_1 : \"input_net_transition\";" \
    "    variable_2 : \"total_output_net_capacitance\";" \
    "    index_1(\"1, 2, 3, 4, 5, 6, 7\");" \
    "    index_2(\"1, 2, 3, 4, 5, 6, 7\");" \
    "\}" \
    "lu_table_template (\"vio_3_3_1\") \{" \
    "    variable_1 : \"related_pin_transition\";" \
    "    variable_2 : \"constrained_pin_transition\";" \
    "    index_1(\"1, 2, 3\");" \
    "    index_2(\"1, 2, 3\");" \
    "\}" \
    "voltage_map (\"VGND\", 0.0000000000);" \
    "voltage_map (\"VNB\", 0.0000000000);" \
    "voltage_map (\"VPB\", [f10 $VDD]);" \
    "voltage_map (\"VPWR\", [f10 $VDD]);" \
    {input_threshold_pct_fall : 50.000000000;} \
    {input_threshold_pct_rise : 50.000000000;} \
    {output_threshold_pct_fall : 50.000000000;} \
    {output_threshold_pct_rise : 50.000000000;} \
    {slew_derate_from_library : 1.0000000000;} \
    {slew_lower_threshold_pct_fall : 20.000000000;} \
    {slew_lower_threshold_pct_rise : 20.000000000;} \
    {slew_upper_threshold_pct_fall : 80.000000000;} \
    {slew_upper_threshold_pct_rise : 80.000000000;} \
    {nom_process : 1.0000000000;} \
    "nom_temperature : [f10 $TEMP];" \
    "nom_voltage : [f10 $VDD];" ] {
    append lib "    $l\n"
}
append lib "\n    cell (\"$CELL\") \{\n"
set I2 "        "
foreach l $LEAK {
    lassign $l st p
    set w {}
    foreach pin {BL WL Q} { lappend w [expr {[dict get $st $pin] ? $pin : "!$pin"}] }
    lappend w [expr {[dict get $st Q] ? "!Q_N" : "Q_N"}]
    append lib "${I2}leakage_power () \{\n${I2}    value : [f10 $p];\n${I2}    when : \"[join $w &]\";\n${I2}\}\n"
}
append lib "${I2}area : [f10 $AREA];\n"
append lib "${I2}cell_footprint : \"${LIBNAME}__cfglat\";\n"
append lib "${I2}cell_leakage_power : [f10 $LEAKMEAN];\n"
append lib "${I2}latch (\"IQ\",\"IQN\") \{\n${I2}    data_in : \"BL\";\n${I2}    enable : \"WL\";\n${I2}\}\n"
foreach {pg type extra} {VGND primary_ground {related_bias_pin : "VNB";} VNB pwell {physical_connection : "device_layer";} \
                         VPB nwell {physical_connection : "device_layer";} VPWR primary_power {related_bias_pin : "VPB";}} {
    append lib "${I2}pg_pin (\"$pg\") \{\n${I2}    pg_type : \"$type\";\n${I2}    $extra\n${I2}    voltage_name : \"$pg\";\n${I2}\}\n"
}
set I3 "            "
set I4 "                "
proc input_pin {pin} {
    global CAP IPWR SLEWS I2 I3 I4 CSLEWS SEARCH MPW
    set cr $CAP(${pin}_rise); set cf $CAP(${pin}_fall)
    set s "${I2}pin (\"$pin\") \{\n"
    append s "${I3}capacitance : [f10 [expr {0.5 * ($cr + $cf)}]];\n"
    append s "${I3}clock : \"[expr {$pin eq {WL} ? {true} : {false}}]\";\n"
    append s "${I3}direction : \"input\";\n"
    append s "${I3}fall_capacitance : [f10 $cf];\n"
    append s "${I3}internal_power () \{\n"
    append s [table $I4 fall_power power_inputs_1 $SLEWS "" [list $IPWR(${pin}_fall)]]
    append s [table $I4 rise_power power_inputs_1 $SLEWS "" [list $IPWR(${pin}_rise)]]
    append s "${I3}\}\n"
    append s "${I3}max_transition : 1.5000000000;\n"
    append s "${I3}related_ground_pin : \"VGND\";\n"
    append s "${I3}related_power_pin : \"VPWR\";\n"
    append s "${I3}rise_capacitance : [f10 $cr];\n"
    if {$pin eq "BL"} {
        foreach kind {setup hold} {
            append s "${I3}timing () \{\n"
            foreach dir {fall rise} {
                set rows {}
                foreach sw $CSLEWS {
                    set r {}
                    foreach sb $CSLEWS { lappend r [sres $kind $dir $sw $sb] }
                    lappend rows $r
                }
                append s [table $I4 ${dir}_constraint vio_3_3_1 $CSLEWS $CSLEWS $rows]
                if {$dir eq "fall"} { append s "${I4}related_pin : \"WL\";\n" }
            }
            append s "${I4}timing_type : \"${kind}_falling\";\n"
            append s "${I3}\}\n"
        }
    } else {
        set r {}
        foreach sw $CSLEWS { lappend r $MPW($sw) }
        append s "${I3}timing () \{\n${I4}related_output_pin : \"Q\";\n${I4}related_pin : \"WL\";\n"
        append s [table $I4 rise_constraint constraint_3_0_1 $CSLEWS "" [list $r]]
        append s "${I4}timing_type : \"min_pulse_width\";\n${I3}\}\n"
    }
    append s "${I2}\}\n"
    return $s
}
proc output_pin {pin} {
    global TAB SLEWS LOADS CMAX I2 I3 I4
    set s "${I2}pin (\"$pin\") \{\n"
    append s "${I3}direction : \"output\";\n"
    append s "${I3}function : \"[expr {$pin eq {Q} ? {IQ} : {IQN}}]\";\n"
    foreach fam {comb write} rp {BL WL} {
        append s "${I3}internal_power () \{\n"
        append s [table $I4 fall_power power_outputs_1 $SLEWS $LOADS $TAB($fam,$pin,fall_power)]
        append s "${I4}related_pin : \"$rp\";\n"
        append s [table $I4 rise_power power_outputs_1 $SLEWS $LOADS $TAB($fam,$pin,rise_power)]
        append s "${I3}\}\n"
    }
    set mt 0
    foreach fam {comb write} { foreach q {rise_transition fall_transition} { set mt [expr {max($mt, [lmax $TAB($fam,$pin,$q)])}] } }
    append s "${I3}max_capacitance : [f10 $CMAX];\n"
    append s "${I3}max_transition : [f10 $mt];\n"
    append s "${I3}power_down_function : \"(!VPWR + VGND)\";\n"
    append s "${I3}related_ground_pin : \"VGND\";\n"
    append s "${I3}related_power_pin : \"VPWR\";\n"
    foreach fam {comb write} rp {BL WL} {
        append s "${I3}timing () \{\n"
        append s [table $I4 cell_fall del_1_7_7 $SLEWS $LOADS $TAB($fam,$pin,cell_fall)]
        append s [table $I4 cell_rise del_1_7_7 $SLEWS $LOADS $TAB($fam,$pin,cell_rise)]
        append s [table $I4 fall_transition del_1_7_7 $SLEWS $LOADS $TAB($fam,$pin,fall_transition)]
        append s "${I4}related_pin : \"$rp\";\n"
        append s [table $I4 rise_transition del_1_7_7 $SLEWS $LOADS $TAB($fam,$pin,rise_transition)]
        if {$fam eq "comb"} {
            append s "${I4}timing_sense : \"[expr {$pin eq {Q} ? {positive_unate} : {negative_unate}}]\";\n"
            append s "${I4}timing_type : \"combinational\";\n"
        } else {
            append s "${I4}timing_sense : \"non_unate\";\n${I4}timing_type : \"rising_edge\";\n"
        }
        append s "${I3}\}\n"
    }
    append s "${I2}\}\n"
    return $s
}
append lib [input_pin BL]
append lib [output_pin Q]
append lib [output_pin Q_N]
append lib [input_pin WL]
append lib "    \}\n\}\n"
set tmp $OUT.tmp
set f [open $tmp w]; puts -nonewline $f $lib; close $f
file rename -force $tmp $OUT

# ---------------------------------------------------------------- summary
# bilinear interpolation in a table
proc seg {idx v} {
    set n [llength $idx]
    for {set i 0} {$i < $n - 2} {incr i} { if {$v <= [lindex $idx [expr {$i + 1}]]} break }
    set a [lindex $idx $i]; set b [lindex $idx [expr {$i + 1}]]
    return [list $i [expr {($v - $a) / double($b - $a)}]]
}
proc interp {idx1 idx2 rows x y} {
    lassign [seg $idx1 $x] i u
    if {$idx2 eq ""} {
        return [expr {(1 - $u) * [lindex $rows 0 $i] + $u * [lindex $rows 0 [expr {$i + 1}]]}]
    }
    lassign [seg $idx2 $y] j v
    set i1 [expr {$i + 1}]; set j1 [expr {$j + 1}]
    return [expr {(1-$u)*(1-$v)*[lindex $rows $i $j] + (1-$u)*$v*[lindex $rows $i $j1] + \
                  $u*(1-$v)*[lindex $rows $i1 $j] + $u*$v*[lindex $rows $i1 $j1]}]
}
set sum {}
lappend sum "corner $corner ($SECTION, $TEMP C, $VDD V) netlist [file tail $NETLIST] area $AREA ($AREA_SRC)"
lappend sum "figures at input slew 0.1 ns, load 0.005 pF (bilinear in the tables), ns / pF / pJ / nW"
foreach fam {comb write} rp {BL WL} {
    foreach pin {Q Q_N} {
        set v {}
        foreach q {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
            lappend v "$q [format %.4f [interp $SLEWS $LOADS $TAB($fam,$pin,$q) 0.1 0.005]]"
        }
        lappend sum "$rp->$pin: [join $v {, }]"
    }
}
foreach kind {setup hold} {
    foreach dir {rise fall} {
        set rows {}
        foreach sw $CSLEWS { set r {}; foreach sb $CSLEWS { lappend r [sres $kind $dir $sw $sb] }; lappend rows $r }
        lappend sum "${kind}_falling ${dir}_constraint at 0.1/0.1: [format %.4f [interp $CSLEWS $CSLEWS $rows 0.1 0.1]] (at 0.01/0.01: [format %.4f [lindex $rows 0 0]])"
    }
}
set r {}; foreach sw $CSLEWS { lappend r $MPW($sw) }
set rr {}; foreach sw $CSLEWS { lappend rr [format %.4f $MPWRAW($sw)] }
lappend sum "min_pulse_width WL high at 0.1: [format %.4f [interp $CSLEWS {} [list $r] 0.1 {}]] (table [join [lmap x $r {format %.4f $x}] {, }]; shortest writing pulse [join $rr {, }])"
lappend sum "capacitance BL [format %.5f [expr {0.5*($CAP(BL_rise)+$CAP(BL_fall))}]] WL [format %.5f [expr {0.5*($CAP(WL_rise)+$CAP(WL_fall))}]] pF"
set lv {}
foreach l $LEAK { lassign $l st p; lappend lv "[join [dict values $st] {}]:[format %.5f $p]" }
lappend sum "leakage nW (BL WL Q): [join $lv { }]; mean [format %.5f $LEAKMEAN]"
set secs [expr {([clock milliseconds] - $t_start) / 1000.0}]
lappend sum "runtime $secs s, $NDECK ngspice decks"
set f [open [file join [file dirname $WORK] $corner.report] w]; puts $f [join $sum "\n"]; close $f
log [join $sum "\n"]
say [join $sum "\n"]
say "char.tcl: wrote $OUT"

# char/combinational.tcl: the combinational class of char/char.tcl (sourced by it, after the common part: arguments, corner
# table, description DESC, netlist NETLIST with PORTS, area, deck runner, Liberty helpers). Sets NOTES, CELLGROUP,
# SUMMARY.
#
# Everything comes from the description: the inputs, the outputs and their Liberty functions. For each output and
# each input its function depends on, the sensitising states are the assignments of the other inputs under which the
# output follows the input (positive) or opposes it (negative); the arc's timing_sense is positive_unate or
# negative_unate when every sensitising state agrees, else non_unate. The description's arcs, when given, must be
# these. Deck nodes: input pin P is node i_P (source VI_P), output O is node o_O (load CO_O).
# Method, at the Liberty corner (a combinational cell has no constraints: nothing is simulated at the
# simulation-only corners of its row, whose delays no Liberty bounds: indep/bound.tcl); every deck is one ngspice
# process whose .control block alters the sources and loads, runs tran,
# measures and echoes "RES <id> name value ...":
#   probe    : for each arc and sense, its first sensitising state, at the smallest and largest load with a long
#              window: the slowest 20-80 % output transition T(C) and 50 % delay D(C) set every later window (input
#              ramp + 1.5 D(C) + 0.2 ns + 4 T(C)); every event window must end with the output within 2 % of its rail.
#   screen   : every sensitising state of every arc at five table points (slews 0.01 and 1.5 ns x loads
#              CMIN and 65 fF, and the middle point): the candidate states of an arc are the fewest whose cell_rise,
#              cell_fall, rise_transition, fall_transition, rise_power and fall_power reach within 0.5 % (energies:
#              or 0.03 fJ) of the worst state's at every point.
#   tables   : 7x7 for each candidate state (the input rises then falls); an arc's table is the worst (largest)
#              entry over its candidate states, internal power too.
#   drive    : max_capacitance = the largest load at which the slowest transition of the tables stays <= 1.5 ns.
#   inputs   : each input rises and falls at each table slew under every state of the other inputs (CMIN on the
#              outputs): capacitance = charge in 20-80 % of the ramp / (0.6 VDD), worst over states and slews;
#              input internal power = E(VPWR) on the edges that switch no output, mean over those states; time
#              first step the input ramp / 20 (1 to 5 ps), then the truncation error's (char/char.tcl: STEP_OPTIONS).
#   leakage  : one DC operating point, one instance per input state: power from the supplies and the inputs.
# Driven pins (the description's driven_by {pins {P ...} cell DRIVER pin OUT}: P is driven by DRIVER's OUT, the weakest
# driver it may have):
#   in every timing deck (probe, screen, tables) each driven pin that is static during the event is an instance of
#   DRIVER (its extracted netlist, -drivernet) whose OUT holds the state's bit, instead of an ideal source; a driven pin
#   that is the switching input keeps the ideal ramp (the Liberty's input slew is at the pin). The bit is written
#   through DRIVER's latch group: enable high and data_in at the bit (OUT's function the stored bit) or its complement
#   (OUT the complement) from the DC operating point, the enable falling at DRV_WL (FAST ramp); the events start at
#   DRV_T1, and every driven pin must be within DRV_TOL of VDD of its bit's rail at the start of each input ramp (else
#   the run stops). The drivers have their own supplies (vdpwr, vdpb): internal power is E(VPWR) of the cell alone, as
#   an ideal source's charge was not counted either. One deck per switching input (the drivers differ). Input
#   capacitance and leakage keep ideal sources on every pin.

# ---------------------------------------------------------------- pins and functions from the description
set INS [desc::signals $DESC input]
set OUTS [desc::signals $DESC output]
if {![llength $INS] || ![llength $OUTS]} { die "$DESCFILE: a $CLASS cell needs inputs and outputs" 2 }

# Hooks a class file that reuses this method (char/three_state.tcl) defines before sourcing this file; the defaults are
# the combinational cell's:
#   comb_arc_state_ok PIN ST  : whether ST (a state of the other inputs) may sensitise an arc from PIN (default: all)
#   comb_input_states PIN OTH : the states of the other inputs OTH under which PIN's capacitance is measured (all)
#   comb_leak_states          : the input states of the leakage (every assignment of the inputs)
#   out_level O ST            : output O's level in the input state ST: 0, 1, z (not driven) or x (not defined): only 0 and 1 are
#                               checked (default: its function)
#   out_pin_extra O WHERE     : text added to output O's pin group at WHERE (head, power, attrs, timing) ("")
#   XTRANS(O)                 : more transition tables of O for max_capacitance (none)
if {![llength [info commands comb_arc_state_ok]]} { proc comb_arc_state_ok {pin st} { return 1 } }
if {![llength [info commands comb_input_states]]} { proc comb_input_states {pin others} { return [all_states $others] } }
if {![llength [info commands comb_leak_states]]} { proc comb_leak_states {} { global INS; return [all_states $INS] } }
if {![llength [info commands out_level]]} { proc out_level {o st} { global FN; return [fn_value [dict get $FN $o] $st] } }
if {![llength [info commands out_pin_extra]]} { proc out_pin_extra {o where} { return "" } }

set FN {}
foreach o $OUTS {
    if {[catch {fn_expr [dict get $PINS $o function] $INS} ex]} { die "$DESCFILE: output $o: $ex" 2 }
    dict set FN $o $ex
}
# ARCS: list of {out pin sense states}, states = list of {state-of-the-other-inputs dir} (dir pos|neg)
set ARCS {}
foreach o $OUTS {
    set ex [dict get $FN $o]
    foreach p $INS {
        set others [lsearch -all -inline -exact -not $INS $p]
        set sts {}
        foreach st [all_states $others] {
            if {![comb_arc_state_ok $p $st]} continue
            set v0 [fn_value $ex [dict merge $st [list $p 0]]]
            set v1 [fn_value $ex [dict merge $st [list $p 1]]]
            if {$v0 != $v1} { lappend sts [list $st [expr {$v1 ? "pos" : "neg"}]] }
        }
        if {![llength $sts]} continue
        set dirs [lsort -unique [lmap s $sts { lindex $s 1 }]]
        set sense [expr {$dirs eq "pos" ? "positive_unate" : ($dirs eq "neg" ? "negative_unate" : "non_unate")}]
        lappend ARCS [list $o $p $sense $sts]
    }
}
if {![llength $ARCS]} { die "$DESCFILE: no output depends on an input" 2 }
# the description's arcs, when given, must be these
if {$CLASS eq "combinational" && [dict exists $DESC arcs]} {
    set want [lsort [lmap a $ARCS { lassign $a o p s; list $p $o combinational $s }]]
    set got {}
    foreach a [dict get $DESC arcs] {
        if {[dict exists $a when]} { die "$DESCFILE: arc $a: when-conditions are derived from the function here (char/combinational.tcl)" 2 }
        lappend got [list [dict get $a from] [dict get $a to] [dict get $a type] [expr {[dict exists $a sense] ? [dict get $a sense] : ""}]]
    }
    if {[lsort $got] ne $want} { die "$DESCFILE: arcs {[join [lsort $got] {; }]} are not those of the functions {[join $want {; }]}" 2 }
}

set INST_NODES {}
foreach p $PORTS {
    set n [supply_node $p]
    if {$n eq ""} { set n [expr {[dict get $PINS $p direction] eq "input" ? "i_$p" : "o_$p"}] }
    lappend INST_NODES $n
}
log "ports $PORTS -> $INST_NODES; arcs: [join [lmap a $ARCS { lassign $a o p s sts; format {%s->%s %s (%d states)} $p $o $s [llength $sts] }] {, }]"

# ---------------------------------------------------------------- driven pins (the description's driven_by)
# DRIVEN: the input pins a driver holds in the timing decks; DRV: the driver {cell subckt netlist ports node}, node
# mapping each driver port to its deck node (%P: the driven pin's name), and its bit -> data_in level (inv)
set DRIVEN {}
set DRV_WL 0.05     ;# ns: the drivers' enable starts falling (FAST ramp), the bits written from the DC operating point
set DRV_T1 0.3      ;# ns: the first input event starts (at ss the driver's stored 1 is back within 0.3 % of VDD by 0.2 ns)
set DRV_TOL 0.02    ;# a driven pin within 2 % of VDD of its bit's rail at the start of each input ramp
if {[dict exists $DESC driven_by]} {
    set db [dict get $DESC driven_by]
    set DRIVEN [dict get $db pins]
    set dcell [dict get $db cell]
    set ddesc [desc::read [file join $ROOT cells $dcell cell.tcl]]
    set dsub ${LIBNAME}__$dcell
    set dnet [expr {$opt(drivernet) ne "" ? [rel $opt(drivernet)] : [file join $ROOT build $dcell $dsub.pex.spice]}]
    set lg [dict get $ddesc latch]
    set dout [dict get $db pin]
    set inv [expr {[dict get $ddesc pins $dout function] eq [lindex [dict get $lg state] 1]}]
    set DRV [dict create cell $dcell subckt $dsub netlist $dnet inv $inv]
    log "driven pins [join $DRIVEN {, }]: $dcell's $dout (netlist $dnet), written through [dict get $lg enable] / [dict get $lg data_in]"
    if {![info exists CHECK_ONLY]} {
        if {![file readable $dnet]} { die "driver netlist $dnet not readable (make layout CELL=$dcell; or -drivernet)" }
        set dports [subckt_ports $dnet $dsub]
        if {$dports eq ""} { die "no .subckt $dsub in $dnet" }
        set nodes {}
        foreach p $dports {
            if {![dict exists $ddesc pins $p]} { die "port '$p' of $dsub in $dnet is not a pin of cells/$dcell/cell.tcl" }
            set a [dict get $ddesc pins $p]
            if {[dict exists $a pg_type]} {
                set n [dict get {primary_power vdpwr nwell vdpb primary_ground vgnd pwell vnb} [dict get $a pg_type]]
            } elseif {$p eq [dict get $lg enable]} {
                set n dw
            } elseif {$p eq [dict get $lg data_in]} {
                set n d_%P
            } elseif {$p eq $dout} {
                set n i_%P
            } else {
                set n dx_%P_$p
            }
            lappend nodes $n
        }
        dict set DRV nodes $nodes
    }
}
# the driven pins a driver holds while input sw switches (every driven pin but sw)
proc drv_live {sw} { global DRIVEN; return [lsearch -all -inline -exact -not $DRIVEN $sw] }

# char.tcl -check: the description is checked, nothing is simulated
if {[info exists CHECK_ONLY]} return

# ---------------------------------------------------------------- indices and method constants
# loads: the kit's 7-point index of a drive-1 mux, sky130_fd_sc_hd__mux2_1's index_2 (0.5 fF .. 0.173 pF, geometric;
# the hs mux2_1's 19 points span 0 .. 0.208 pF)
set LOADS {0.0005 0.001324854 0.003510476 0.009301737 0.02464689 0.06530705 0.1730446}
set CMIN [lindex $LOADS 0]
set CMAX [lindex $LOADS end]
# the screen: (slew index, load index) pairs: the table's corners with the second-largest load (65 fF: the largest, 173 fF,
# is past every max_capacitance and costs 2.5x the time) and the middle point
set SCREEN {{0 0} {0 5} {6 0} {6 5} {3 3}}
set SETTLE_TOL 0.02 ;# an event window ends with the output within 2 % of VDD of its rail
set SCREEN_TOL 0.005 ;# a candidate state is within 0.5 % of the worst state's value at a screen point,
set SCREEN_ABS {cell_rise 0 cell_fall 0 rise_transition 0 fall_transition 0 rise_power 3e-5 fall_power 3e-5}
                     ;# or within this many ns / pJ of it (0.03 fJ: internal energies cross zero, where 0.5 % is nothing)

# The deck's netlist: ideal sources VI_P on every input but those of live, the driven pins held by drivers (each an
# instance XD_P of the driver, its data_in from source VI_P_d, the enable dw shared, its own supplies vdpwr vdpb)
proc comb_header {title live} {
    global MODELS NETLIST TEMP VDD INST_NODES CELL INS OUTS DRV DRV_WL FAST STEP_OPTIONS
    set l [list "* $title (written by char/char.tcl, char/combinational.tcl)" ".include \"$MODELS\"" ".include \"$NETLIST\""]
    if {[llength $live]} { lappend l ".include \"[dict get $DRV netlist]\"" }
    lappend l ".temp $TEMP" ".option gmin=1e-15 method=gear $STEP_OPTIONS" "VPWR vpwr 0 $VDD" "VPB vpb 0 $VDD" "VGND vgnd 0 0" "VNB vnb 0 0"
    foreach p $INS { if {$p ni $live} { lappend l "VI_$p i_$p 0 pwl(0 0 1 0)" } }
    if {[llength $live]} {
        lappend l "VDPWR vdpwr 0 $VDD" "VDPB vdpb 0 $VDD" \
            "VDW dw 0 pwl(0 $VDD [sec $DRV_WL] $VDD [sec [expr {$DRV_WL + [ramp $FAST]}]] 0)"
        foreach p $live {
            lappend l "VI_${p}_d d_$p 0 pwl(0 0 1 0)"
            lappend l "XD_$p [string map [list %P $p] [dict get $DRV nodes]] [dict get $DRV subckt]"
        }
    }
    lappend l "X1 $INST_NODES $CELL"
    foreach o $OUTS { lappend l "CO_$o o_$o 0 1f" }
    lappend l ".control" "set noaskquit"
    return [join $l \n]
}
# every input an ideal source (input capacitance, the class file's own decks)
proc deck_header {title} { return [comb_header $title {}] }
# the deck of the arcs from input sw: the drivers hold the driven pins but sw
proc arc_header {sw title} { return [comb_header $title [drv_live $sw]] }
# Run the arc trials of a phase, bypin: dict switching input -> trials. One deck when no pin is driven; else one deck
# per switching input (arc_header: its drivers).
proc run_arc_decks {name bypin} {
    global DRIVEN
    if {![llength $DRIVEN]} { return [run_deck $name [concat {*}[dict values $bypin]]] }
    set res {}
    dict for {p ts} $bypin { set res [dict merge $res [run_deck ${name}_$p $ts [list arc_header $p]]] }
    return $res
}

# One trial: a PWL per input (dict pin -> pwl text), the load C on every output, tran, measurements (list of
# {name spec ref}), echo. A measurement with a reference time ref (ns) is echoed as (value - ref) in ps.
# Time step: the truncation error sets it (char/char.tcl: STEP_OPTIONS in the header), at most STEP_TMAX; the first
# step is tend/1000, at most 5 ps or 1 % of the slowest output transition at that load (once the probe has measured
# it), whichever is longer. A trial may give its own first step (maxstep, ns) instead.
proc trial {id pwls C tend meas {maxstep ""}} {
    global OUTS TPROBE STEP_TMAX
    set cap [expr {[info exists TPROBE] ? max(0.005, [tslow $C] / 100.0) : 0.005}]
    if {$maxstep ne ""} { set cap $maxstep }
    set c [format %.6e [expr {$C * 1e-12}]]
    set s ""
    dict for {p w} $pwls { append s "alter @vi_$p\[pwl\] = $w\n" }
    foreach o $OUTS { append s "alter co_$o = $c\n" }
    set step [expr {min($tend / 1000.0, $cap)}]
    return [trial_text $id $s $step $tend $meas [expr {max($step, $STEP_TMAX)}]]
}

# An output event on node o_O starting at tev in direction dir: crossings at 20/50/80 %, the value just before tend,
# the VPWR charge over the event, the input's charge over 20-80 % of its ramp (pin P, ramp r)
proc m_event {tag out dir tev tend pin r} {
    set m {}
    foreach k {20 50 80} { lappend m [m_cross ${tag}o$k o_$out [expr {$k / 100.0}] $dir $tev] }
    lappend m [m_at ${tag}e o_$out [expr {$tend - 0.001}]] [m_integ ${tag}p vpwr $tev $tend] \
        [m_integ ${tag}c vi_$pin [expr {$tev + 0.2 * $r}] [expr {$tev + 0.8 * $r}]]
    return $m
}
# Evaluate an event: {delay, transition, internal energy pJ}; the output must end within SETTLE_TOL of vend.
# Internal energy (kit convention): E(VPWR) - C V^2/2.
proc ev_event {what d tag rampin vend C} {
    global VDD SETTLE_TOL
    foreach k {20 50 80} {
        set t($k) [rv $d $tag$k]
        if {$t($k) eq ""} { die "$what: the output never crossed $k %" }
    }
    set e [av $d [string range $tag 0 end-1]e]
    if {abs($e - $vend) > $SETTLE_TOL * $VDD} { die "$what: output not settled at the window's end ($e V, want $vend V)" }
    set en [expr {-$VDD * [av $d [string range $tag 0 end-1]p] * 1e12 - 0.5 * $C * $VDD * $VDD}]
    return [list [expr {$t(50) - $rampin / 2.0}] [expr {abs($t(80) - $t(20))}] $en]
}

# a state of the other inputs plus the arc's pin at level v: PWLs holding every other input, the pin rising at t1
# and falling at t2 (ramp r); with drivers (an arc deck, arc_header), a driven pin but the arc's is held by its driver,
# whose data_in source (key P_d) is at the level that writes the state's bit
proc arc_pwls {pin st t1 t2 r {drivers 0}} {
    global VDD INS DRV
    set live [expr {$drivers ? [drv_live $pin] : {}}]
    set w {}
    foreach p $INS {
        if {$p eq $pin} {
            dict set w $p [pwl 0 [list [list $t1 $r $VDD] [list $t2 $r 0]]]
        } elseif {$p in $live} {
            dict set w ${p}_d [pwl [expr {([dict get $st $p] ^ [dict get $DRV inv]) ? $VDD : 0}] {}]
        } else {
            dict set w $p [pwl [expr {[dict get $st $p] ? $VDD : 0}] {}]
        }
    }
    return $w
}
# one arc trial: the pin rises at t1 (the output moves in its sense) and falls at t2; window W after each ramp. Each
# driven pin a driver holds is read at the start of both ramps (k<a|b><bit>_<pin>, checked by arc_eval).
proc arc_trial {id out pin st dir C s W} {
    global VDD DRIVEN DRV_T1
    set r [ramp $s]
    set t1 [expr {[llength $DRIVEN] ? $DRV_T1 : 0.05}]
    set t2 [expr {$t1 + $r + $W}]
    set tend [expr {$t2 + $r + $W}]
    set d1 [expr {$dir eq "pos" ? "rise" : "fall"}]
    set d2 [expr {$dir eq "pos" ? "fall" : "rise"}]
    set m [concat [m_event a $out $d1 $t1 $t2 $pin $r] [m_event b $out $d2 $t2 $tend $pin $r]]
    foreach p [drv_live $pin] {
        set b [dict get $st $p]
        lappend m [m_at ka${b}_$p i_$p $t1] [m_at kb${b}_$p i_$p $t2]
    }
    return [list [trial $id [arc_pwls $pin $st $t1 $t2 $r 1] $C $tend $m] $r]
}
# evaluate an arc trial: dict cell_rise cell_fall rise_transition fall_transition rise_power fall_power; every driven
# pin held by a driver must be at its bit's rail (within DRV_TOL) at the start of each input ramp
proc arc_eval {what d dir r C} {
    global VDD DRV_TOL
    dict for {k v} $d {
        if {![regexp {^k([ab])([01])_(.+)$} $k -> e b p]} continue
        if {abs($v - $b * $VDD) > $DRV_TOL * $VDD} {
            die "$what: driven pin $p does not hold its bit $b at the start of the input [expr {$e eq "a" ? "rise" : "fall"}] ($v V; the driver's bit lost or not written)"
        }
    }
    set va [expr {$dir eq "pos" ? $VDD : 0}]
    lassign [ev_event "$what (input rise)" $d ao $r $va $C] da ta ea
    lassign [ev_event "$what (input fall)" $d bo $r [expr {$VDD - $va}] $C] db tb eb
    if {$dir eq "pos"} {
        return [dict create cell_rise $da rise_transition $ta rise_power $ea cell_fall $db fall_transition $tb fall_power $eb]
    }
    return [dict create cell_fall $da fall_transition $ta fall_power $ea cell_rise $db rise_transition $tb rise_power $eb]
}
set QTY {cell_rise cell_fall rise_transition fall_transition rise_power fall_power}

# slowest 20-80 % output transition at load C (ns), linear between the probes
proc tslow {C} {
    global TPROBE CMIN CMAX
    lassign $TPROBE tmin tmax
    return [expr {$tmin + ($tmax - $tmin) * ($C - $CMIN) / ($CMAX - $CMIN)}]
}
# slowest 50 % delay at load C (ns), linear between the probes
proc dslow {C} {
    global DPROBE CMIN CMAX
    lassign $DPROBE dmin dmax
    return [expr {$dmin + ($dmax - $dmin) * ($C - $CMIN) / ($CMAX - $CMIN)}]
}
# window after an input edge: its ramp + 1.5 D(C) + 0.2 ns + 4 T(C), D the slowest probed delay (other states may be
# slower) and T the slowest transition (an RC output settles to 2 % 2.3 T after its 50 % point); every window is
# checked to end settled
proc window {C s} { return [expr {0.2 + [ramp $s] + 1.5 * [dslow $C] + 4.0 * [tslow $C]}] }

# ---------------------------------------------------------------- the method, phase by phase
# Each phase is a proc whose body runs at global level (uplevel #0: the phases share the globals above and their
# results: TPROBE/DPROBE, CAND, TAB, CDRIVE/TDRIVE, CAP/IPWR, LEAK, NOTES/CELLGROUP, SUMMARY). A combinational cell
# runs them all (comb_main, at the end); char/three_state.tcl sources this file with COMB_AS_LIBRARY set and calls
# them in its own order, with its hooks (comb_arc_state_ok, comb_input_states, out_level, comb_leak_states,
# out_pin_extra, XTRANS) in place.

# probe
proc comb_probe {} { uplevel #0 {
# ---- probe: the first sensitising state of each arc and sense, fastest slew, smallest and largest load
set trials {}; set bypin {}; set pinfo {}
set ai 0
foreach a $ARCS {
    lassign $a o p sense sts
    foreach dir {pos neg} {
        set k [lsearch -index 1 $sts $dir]
        if {$k < 0} continue
        set st [lindex $sts $k 0]
        foreach C [list $CMIN $CMAX] {
            set id "p$ai.$dir.$C"
            # long windows (the transitions are not known yet): 5 ns at the smallest load, 40 ns at the largest
            lassign [arc_trial $id $o $p $st $dir $C $FAST [expr {$C == $CMIN ? 5.0 : 40.0}]] txt r
            lappend trials $txt; dict lappend bypin $p $txt
            dict set pinfo $id [list $o $p $dir $r $C]
        }
    }
    incr ai
}
set res [run_arc_decks probe $bypin]
set tmin 0.0; set tmax 0.0; set dmin 0.0; set dmax 0.0
dict for {id d} $res {
    lassign [dict get $pinfo $id] o p dir r C
    set e [arc_eval "probe $p->$o $dir at $C pF" $d $dir $r $C]
    set T [expr {max([dict get $e rise_transition], [dict get $e fall_transition])}]
    set D [expr {max([dict get $e cell_rise], [dict get $e cell_fall])}]
    if {$C == $CMIN} { set tmin [expr {max($tmin, $T)}]; set dmin [expr {max($dmin, $D)}] } else { set tmax [expr {max($tmax, $T)}]; set dmax [expr {max($dmax, $D)}] }
}
set TPROBE [list $tmin $tmax]
set DPROBE [list $dmin $dmax]
log "probe: slowest 20-80 transition [format %.4f $tmin] ns at $CMIN pF, [format %.4f $tmax] ns at $CMAX pF; slowest delay [format %.4f $dmin] / [format %.4f $dmax] ns"
say "  probe: T20-80 max [format %.3f $tmin] ns @ $CMIN pF, [format %.3f $tmax] ns @ $CMAX pF; delay max [format %.3f $dmin] / [format %.3f $dmax] ns"

}}

# screen
proc comb_screen {} { uplevel #0 {
# ---- screen: every sensitising state of every arc at the SCREEN points
set t0 [clock milliseconds]
set trials {}; set bypin {}; set sinfo {}
set ai 0
foreach a $ARCS {
    lassign $a o p sense sts
    set si 0
    foreach sd $sts {
        lassign $sd st dir
        foreach pt $SCREEN {
            lassign $pt i j
            set s [lindex $SLEWS $i]; set C [lindex $LOADS $j]
            set id "s$ai.$si.$i.$j"
            lassign [arc_trial $id $o $p $st $dir $C $s [window $C $s]] txt r
            lappend trials $txt; dict lappend bypin $p $txt
            dict set sinfo $id [list $ai $si $dir $r $C $pt]
        }
        incr si
    }
    incr ai
}
set res [run_arc_decks screen $bypin]
# SCR(ai,si,pt) = evaluation dict
dict for {id d} $res {
    lassign [dict get $sinfo $id] ai si dir r C pt
    set SCR($ai,$si,$pt) [arc_eval "screen $id" $d $dir $r $C]
}
# candidates per arc: the fewest states (greedy: the one within tolerance of the maximum on most (point, quantity)
# pairs first) such that at every screen point each quantity (timing and internal energy) of some candidate is within
# SCREEN_TOL (energies: or SCREEN_ABS) of the largest over all sensitising states
set CAND {}
set ai 0
foreach a $ARCS {
    lassign $a o p sense sts
    set need {}
    foreach pt $SCREEN {
        foreach q $QTY {
            set bv -1e9
            for {set si 0} {$si < [llength $sts]} {incr si} { set bv [expr {max($bv, [dict get $SCR($ai,$si,$pt) $q])}] }
            set tol [expr {max($SCREEN_TOL * abs($bv), [dict get $SCREEN_ABS $q])}]
            set ok {}
            for {set si 0} {$si < [llength $sts]} {incr si} {
                if {[dict get $SCR($ai,$si,$pt) $q] >= $bv - $tol} { lappend ok $si }
            }
            lappend need $ok
        }
    }
    set c {}
    while {[llength $need]} {
        set best -1; set bn 0
        for {set si 0} {$si < [llength $sts]} {incr si} {
            set n 0
            foreach ok $need { if {$si in $ok} { incr n } }
            if {$n > $bn} { set bn $n; set best $si }
        }
        lappend c $best
        set need [lmap ok $need { if {$best in $ok} continue; set ok }]
    }
    dict set CAND $ai [lsort -integer $c]
    incr ai
}
set NSCREEN [llength $trials]
say "  screen: $NSCREEN trials ([llength $ARCS] arcs, [expr {$NSCREEN / [llength $SCREEN]}] sensitising states), [expr {([clock milliseconds] - $t0) / 1000.0}] s"

}}

# tables
proc comb_tables {} { uplevel #0 {
# ---- tables: 7x7 per candidate state; TAB(ai,q) = rows (per slew) of values (per load), worst over candidates
set t0 [clock milliseconds]
set trials {}; set bypin {}; set tinfo {}
set ai 0
foreach a $ARCS {
    lassign $a o p sense sts
    foreach si [dict get $CAND $ai] {
        lassign [lindex $sts $si] st dir
        set i 0
        foreach s $SLEWS {
            set j 0
            foreach C $LOADS {
                set id "t$ai.$si.$i.$j"
                lassign [arc_trial $id $o $p $st $dir $C $s [window $C $s]] txt r
                lappend trials $txt; dict lappend bypin $p $txt
                dict set tinfo $id [list $ai $si $dir $r $C $i $j]
                incr j
            }
            incr i
        }
    }
    incr ai
}
set res [run_arc_decks tables $bypin]
dict for {id d} $res {
    lassign [dict get $tinfo $id] ai si dir r C i j
    set e [arc_eval "table $id" $d $dir $r $C]
    foreach q $QTY {
        set v [dict get $e $q]
        if {![info exists W($ai,$q,$i,$j)] || $v > $W($ai,$q,$i,$j)} { set W($ai,$q,$i,$j) $v; set WS($ai,$q,$i,$j) $si }
    }
}
for {set ai 0} {$ai < [llength $ARCS]} {incr ai} {
    foreach q $QTY {
        set rows {}
        for {set i 0} {$i < [llength $SLEWS]} {incr i} {
            set row {}
            for {set j 0} {$j < [llength $LOADS]} {incr j} { lappend row $W($ai,$q,$i,$j) }
            lappend rows $row
        }
        set TAB($ai,$q) $rows
    }
}
set NTAB [llength $trials]
say "  tables: $NTAB trials ([join [lmap a $ARCS {lindex $a 1}] {, }]: [join [dict values [dict map {k v} $CAND {llength $v}]] {, }] candidate states), [expr {([clock milliseconds] - $t0) / 1000.0}] s"

}}

# drive
proc comb_drive {} { uplevel #0 {
# ---- output drive: the load at which the slowest transition of the tables (any arc, either edge, any input slew,
# linear in load as STA interpolates) reaches MAXTRAN; the table's largest load when it never does
proc worst_transition {out C} {
    global TAB LOADS ARCS
    set w 0.0
    set ai 0
    foreach a $ARCS {
        if {[lindex $a 0] eq $out} {
            foreach q {rise_transition fall_transition} {
                foreach row $TAB($ai,$q) { set w [expr {max($w, [row_interp $LOADS $row $C])}] }
            }
        }
        incr ai
    }
    global XTRANS
    if {[info exists XTRANS($out)]} {
        foreach rows $XTRANS($out) { foreach row $rows { set w [expr {max($w, [row_interp $LOADS $row $C])}] } }
    }
    return $w
}
foreach o $OUTS {
    if {[worst_transition $o $CMIN] > $MAXTRAN} { die "drive: $o's slowest transition at $CMIN pF already exceeds $MAXTRAN ns" }
    if {[worst_transition $o $CMAX] <= $MAXTRAN} {
        set CDRIVE($o) $CMAX
    } else {
        set lo $CMIN; set hi $CMAX
        for {set k 0} {$k < 40} {incr k} {
            set mid [expr {0.5 * ($lo + $hi)}]
            if {[worst_transition $o $mid] <= $MAXTRAN} { set lo $mid } else { set hi $mid }
        }
        # rounded down to 0.1 fF, so the Liberty's own tables stay within MAXTRAN at max_capacitance
        set CDRIVE($o) [expr {floor($lo * 1e4) / 1e4}]
    }
    set TDRIVE($o) [worst_transition $o $CDRIVE($o)]
    say "  drive $o: max_capacitance [format %.4f $CDRIVE($o)] pF (slowest transition there [format %.4f $TDRIVE($o)] ns, limit $MAXTRAN ns)"
}

}}

# inputs
proc comb_inputs {} { uplevel #0 {
# ---- inputs: each pin rises and falls at every table slew, under every state of the other inputs, CMIN on the
# outputs; charge in 20-80 % of each ramp, E(VPWR) over each edge's window, the outputs at the window's end
set t0 [clock milliseconds]
set TMIN [tslow $CMIN]
# the slowest delay of the tables at CMIN and a slew: the window after each input ramp is that + 0.2 ns + 7 T(CMIN)
proc dmax {i} {
    global TAB ARCS
    set w 0.0
    for {set ai 0} {$ai < [llength $ARCS]} {incr ai} {
        foreach q {cell_rise cell_fall} { set w [expr {max($w, [lindex $TAB($ai,$q) $i 0])}] }
    }
    return $w
}
# The first time step of an input edge of slew s: its ramp / INSTEP_PER_RAMP, within INSTEP_MIN..INSTEP_MAX ns (with
# a fixed step, 5 ps across a 17 ps ramp (slew 0.01 ns) put the input energy of a quiet edge 15 % (0.11 fJ) low at ff;
# the truncation error control now sets the later steps); the slews of one first step run in one trial (4 trials per
# input state, the fast ones short).
set INSTEP_PER_RAMP 20.0
set INSTEP_MIN 0.001
set INSTEP_MAX 0.005
proc in_step {s} { global INSTEP_PER_RAMP INSTEP_MIN INSTEP_MAX; expr {min($INSTEP_MAX, max($INSTEP_MIN, [ramp $s] / $INSTEP_PER_RAMP))} }
set trials {}; set iinfo {}
foreach p $INS {
    set others [lsearch -all -inline -exact -not $INS $p]
    set si 0
    foreach st [comb_input_states $p $others] {
        set groups {}
        set i 0
        foreach s $SLEWS { dict lappend groups [in_step $s] [list $i $s]; incr i }
        set g 0
        dict for {step sl} $groups {
            set t 0.05
            set ev {}; set m {}
            foreach is $sl {
                lassign $is i s
                set r [ramp $s]
                set w [expr {[dmax $i] + 0.2 + 7.0 * $TMIN}]
                foreach v [list $VDD 0] e {rise fall} {
                    lappend ev [list $t $r $v]
                    lappend m [m_integ in${e}_${s}_c vi_$p [expr {$t + 0.2 * $r}] [expr {$t + 0.8 * $r}]] \
                              [m_integ in${e}_${s}_p vpwr $t [expr {$t + $r + $w}]]
                    foreach o $OUTS { lappend m [m_at in${e}_${s}_o$o o_$o [expr {$t + $r + $w - 0.001}]] }
                    set t [expr {$t + $r + $w}]
                }
            }
            set w [arc_pwls $p $st 0 0 0]
            dict set w $p [pwl 0 $ev]
            set id "in.$p.$si.$g"
            lappend trials [trial $id $w $CMIN $t $m $step]
            dict set iinfo $id [list $p $st $si]
            incr g
        }
        incr si
    }
}
set res [run_deck inputs $trials]
# one result per (input, state): its step groups' measurements together
set INRES {}
dict for {id d} $res {
    lassign [dict get $iinfo $id] p st si
    set prev [expr {[dict exists $INRES $p.$si] ? [dict get $INRES $p.$si d] : {}}]
    dict set INRES $p.$si [list p $p st $st d [dict merge $prev $d]]
}
foreach p $INS { foreach e {rise fall} { set CAP($p,$e) 0.0; foreach s $SLEWS { set IE($p,$e,$s) {} } } }
dict for {key r} $INRES {
    set p [dict get $r p]; set st [dict get $r st]; set d [dict get $r d]
    foreach e {rise fall} lv {1 0} {
        set full [dict merge $st [list $p $lv]]
        set prev [dict merge $st [list $p [expr {1 - $lv}]]]
        set switches 0
        foreach o $OUTS {
            # a level not defined (x: an illegal state of a three-state cell) counts as switching
            set l1 [out_level $o $full]; set l0 [out_level $o $prev]
            if {$l1 ne $l0 || "x" in [list $l0 $l1]} { set switches 1 }
        }
        foreach s $SLEWS {
            foreach o $OUTS {
                set v [av $d in${e}_${s}_o$o]
                set lvl [out_level $o $full]
                if {$lvl ni {0 1}} continue
                set want [expr {$lvl ? $VDD : 0}]
                if {abs($v - $want) > 0.05 * $VDD} { die "inputs: $p $e (slew $s, [state_text [dict keys $st] $st]): $o at $v V, want $want V" }
            }
            set c [expr {abs([av $d in${e}_${s}_c]) / (0.6 * $VDD) * 1e12}]
            set CAP($p,$e) [expr {max($CAP($p,$e), $c)}]
            if {!$switches} { lappend IE($p,$e,$s) [expr {-$VDD * [av $d in${e}_${s}_p] * 1e12}] }
        }
    }
}
foreach p $INS {
    foreach e {rise fall} {
        set IPWR($p,$e) {}
        foreach s $SLEWS {
            set l $IE($p,$e,$s)
            lappend IPWR($p,$e) [expr {[llength $l] ? [tcl::mathop::+ {*}$l] / [llength $l] : 0.0}]
        }
        set NQUIET($p) [llength $IE($p,$e,[lindex $SLEWS 0])]
    }
}
say "  inputs: [join [lmap p $INS { format {C(%s) r/f %.5f/%.5f} $p $CAP($p,rise) $CAP($p,fall) }] {, }] pF; [expr {([clock milliseconds] - $t0) / 1000.0}] s"

}}

# leakage
proc comb_leakage {} { uplevel #0 {
# ---- leakage: one operating point, one instance per input state
set STATES [comb_leak_states]
set f [open [file join $WORK leakage.sp] w]
puts $f "* leakage (written by char/char.tcl, char/combinational.tcl)\n.include \"$MODELS\"\n.include \"$NETLIST\"\n.temp $TEMP\n.option gmin=1e-15 method=gear"
set k 0
foreach st $STATES {
    set map [list vgnd 0 vnb 0 vpb vpb$k vpwr vpwr$k]
    foreach p $INS { lappend map i_$p i${k}_$p }
    foreach o $OUTS { lappend map o_$o o${k}_$o }
    puts $f "VPWR$k vpwr$k 0 $VDD\nVPB$k vpb$k 0 $VDD"
    foreach p $INS { puts $f "VI${k}_$p i${k}_$p 0 [expr {[dict get $st $p] ? $VDD : 0}]" }
    puts $f "X$k [lmap n $INST_NODES { dict get $map $n }] $CELL"
    incr k
}
puts $f ".control\nset noaskquit\nop"
set echo "echo RES leak"
for {set k 0} {$k < [llength $STATES]} {incr k} {
    set terms [list "v(vpwr$k)*i(VPWR$k)" "v(vpb$k)*i(VPB$k)"]
    foreach p $INS { lappend terms "v(i${k}_$p)*i(VI${k}_$p)" }
    puts $f "let p$k = -([join $terms { + }])"
    append echo " p$k \$&p$k"
    foreach o $OUTS { puts $f "let o${k}_$o = v(o${k}_$o)"; append echo " o${k}_$o \$&o${k}_$o" }
}
puts $f "$echo\nquit\n.endc\n.end"
close $f
set rest [run_leakage_deck]
set LEAK {}
set k 0
foreach st $STATES {
    foreach o $OUTS {
        set v [dict get $rest o${k}_$o]
        set lvl [out_level $o $st]
        if {$lvl ni {0 1}} continue
        set want [expr {$lvl ? $VDD : 0}]
        if {abs($v - $want) > 0.05 * $VDD} { die "leakage: state [state_text $INS $st]: $o = $v V, want $want V" }
    }
    lappend LEAK [list $st [expr {[dict get $rest p$k] * 1e9}]]
    incr k
}
set LEAKMEAN [expr {[tcl::mathop::+ {*}[lmap l $LEAK {lindex $l 1}]] / [llength $LEAK]}]
say "  leakage: [llength $LEAK] states, mean [format %.5f $LEAKMEAN] nW"

}}

# Liberty text
proc comb_liberty {} { uplevel #0 {
# ---------------------------------------------------------------- Liberty
set DONT_USE [dict exists $DESC dont_use]
set NOTES ""
append NOTES "Arcs from the output functions: for each input the function depends on, the sensitising states are\n"
append NOTES "the assignments of the other inputs under which the output follows (positive) or opposes (negative) it;\n"
append NOTES "timing_sense positive_unate / negative_unate when all agree, else non_unate. One timing group per\n"
append NOTES "(input, output), no when: its tables are the WORST (largest entry) over the sensitising states, both\n"
append NOTES "senses for a non_unate arc (a select input of a mux: cell_rise is the slower of the input rising and\n"
append NOTES "falling into a rising output). States: every sensitising state simulated at [llength $SCREEN] table points (slew ns / load pF:\n"
append NOTES "[join [lmap pt $SCREEN { lassign $pt i j; string cat [lindex $SLEWS $i] / [lindex $LOADS $j] }] {, }]); 7x7 tables of the fewest\n"
append NOTES "states whose delays, transitions and internal energies come within [expr {$SCREEN_TOL * 100}] % (energies: or 0.03 fJ) of the\n"
append NOTES "worst state's at every one of those points\n"
append NOTES "(the candidates); each entry the worst over the candidates.\n"
if {[llength $DRIVEN]} {
    set dd [dict get $DESC driven_by]
    append NOTES "Drivers (the description's driven_by: [join $DRIVEN {, }] are driven by [dict get $dd cell]'s [dict get $dd pin], the\n"
    append NOTES "weakest driver they may have): in every arc simulation each of those pins that is static is the output of an instance\n"
    append NOTES "of [dict get $DRV subckt] ([file tail [dict get $DRV netlist]]) holding the state's bit, written through its\n"
    append NOTES "enable and data_in before the event and checked to be within [expr {round($DRV_TOL * 100)}] % of VDD of its rail at\n"
    append NOTES "the start of each input ramp; the drivers have their own supplies (internal power is the cell's VPWR alone).\n"
    append NOTES "The switching input is an ideal (PWL) ramp, the other inputs ideal sources at their levels. Input\n"
    append NOTES "capacitance and leakage: ideal sources on every input.\n"
} else {
    append NOTES "Ideal (PWL) sources drive every input, the other inputs held at their levels.\n"
}
append NOTES "internal_power of an arc: E(VPWR) - C V^2/2 of its output edge (the kit's convention), worst over the\n"
append NOTES "same states. Input capacitance: charge between 20 % and 80 % of an input ramp / (0.6 VDD), worst over\n"
append NOTES "every state of the other inputs and the seven slews (switching or not; $CMIN pF on the outputs); input\n"
append NOTES "internal_power: E(VPWR) on the edges that switch no output, mean over those states (0 where none).\n"
append NOTES "max_capacitance: the load at which the slowest output transition of these tables reaches $MAXTRAN ns\n"
append NOTES "(max_transition of the inputs), rounded down to 0.1 fF; the output's max_transition is the slowest there.\n"
append NOTES "Leakage: DC with gmin 1e-15, one value per input state, power from the supplies and the inputs;\n"
append NOTES "cell_leakage_power = their mean. Characterised at this corner only (no constraints); the vector\n"
append NOTES "simulation checks the function at every corner; no Liberty bounds the simulation-only corners' delays.\n"
if {$DONT_USE} {
    append NOTES "dont_use: [string trim [dict get $DESC dont_use]]\n"
} else {
    append NOTES "Not dont_use: its inputs are transistor gates and its outputs restored, so the tables hold for any\n"
    append NOTES "driver and synthesis may map onto it.\n"
}
set I2 "        "
set I3 "            "
set I4 "                "
set lib "    cell (\"$CELL\") \{\n"
foreach l $LEAK {
    lassign $l st p
    append lib "${I2}leakage_power () \{\n${I2}    value : [f10 $p];\n${I2}    when : \"[state_text $INS $st]\";\n${I2}\}\n"
}
append lib "${I2}area : [f10 $AREA];\n"
append lib "${I2}cell_footprint : \"${LIBNAME}__$CELLBASE\";\n"
append lib "${I2}cell_leakage_power : [f10 $LEAKMEAN];\n"
if {$DONT_USE} { append lib "${I2}dont_use : true;\n" }
foreach pg [lsort [dict keys $PINS]] {
    if {![dict exists $PINS $pg pg_type]} continue
    set type [dict get $PINS $pg pg_type]
    switch -- $type {
        primary_ground { set extra "related_bias_pin : \"[pg_pin pwell]\";" }
        primary_power  { set extra "related_bias_pin : \"[pg_pin nwell]\";" }
        default        { set extra {physical_connection : "device_layer";} }
    }
    append lib "${I2}pg_pin (\"$pg\") \{\n${I2}    pg_type : \"$type\";\n${I2}    $extra\n${I2}    voltage_name : \"$pg\";\n${I2}\}\n"
}
proc input_pin {p} {
    global CAP IPWR SLEWS I2 I3 I4 MAXTRAN PG
    set s "${I2}pin (\"$p\") \{\n"
    append s "${I3}capacitance : [f10 [expr {0.5 * ($CAP($p,rise) + $CAP($p,fall))}]];\n"
    append s "${I3}direction : \"input\";\n"
    append s "${I3}fall_capacitance : [f10 $CAP($p,fall)];\n"
    append s "${I3}internal_power () \{\n"
    append s [table $I4 fall_power power_inputs_1 $SLEWS "" [list $IPWR($p,fall)]]
    append s [table $I4 rise_power power_inputs_1 $SLEWS "" [list $IPWR($p,rise)]]
    append s "${I3}\}\n"
    append s "${I3}max_transition : [f10 $MAXTRAN];\n"
    append s "${I3}related_ground_pin : \"$PG(primary_ground)\";\n"
    append s "${I3}related_power_pin : \"$PG(primary_power)\";\n"
    append s "${I3}rise_capacitance : [f10 $CAP($p,rise)];\n"
    append s "${I2}\}\n"
    return $s
}
proc output_pin {o} {
    global ARCS TAB SLEWS LOADS CDRIVE TDRIVE I2 I3 I4 PINS PG
    set mine {}
    set ai 0
    foreach a $ARCS { if {[lindex $a 0] eq $o} { lappend mine $ai }; incr ai }
    # timing groups in related-pin order, as the kit writes them
    set mine [lsort -command {apply {{x y} { string compare [lindex $::ARCS $x 1] [lindex $::ARCS $y 1] }}} $mine]
    set s "${I2}pin (\"$o\") \{\n"
    append s [out_pin_extra $o head]
    append s "${I3}direction : \"output\";\n"
    append s "${I3}function : \"[dict get $PINS $o function]\";\n"
    foreach ai $mine {
        append s "${I3}internal_power () \{\n"
        append s [table $I4 fall_power power_outputs_1 $SLEWS $LOADS $TAB($ai,fall_power)]
        append s "${I4}related_pin : \"[lindex $ARCS $ai 1]\";\n"
        append s [table $I4 rise_power power_outputs_1 $SLEWS $LOADS $TAB($ai,rise_power)]
        append s "${I3}\}\n"
    }
    append s [out_pin_extra $o power]
    append s "${I3}max_capacitance : [f10 $CDRIVE($o)];\n"
    append s "${I3}max_transition : [f10 $TDRIVE($o)];\n"
    append s "${I3}power_down_function : \"(!$PG(primary_power) + $PG(primary_ground))\";\n"
    append s "${I3}related_ground_pin : \"$PG(primary_ground)\";\n"
    append s "${I3}related_power_pin : \"$PG(primary_power)\";\n"
    append s [out_pin_extra $o attrs]
    foreach ai $mine {
        append s "${I3}timing () \{\n"
        append s [table $I4 cell_fall del_1_7_7 $SLEWS $LOADS $TAB($ai,cell_fall)]
        append s [table $I4 cell_rise del_1_7_7 $SLEWS $LOADS $TAB($ai,cell_rise)]
        append s [table $I4 fall_transition del_1_7_7 $SLEWS $LOADS $TAB($ai,fall_transition)]
        append s "${I4}related_pin : \"[lindex $ARCS $ai 1]\";\n"
        append s [table $I4 rise_transition del_1_7_7 $SLEWS $LOADS $TAB($ai,rise_transition)]
        append s "${I4}timing_sense : \"[lindex $ARCS $ai 2]\";\n"
        append s "${I4}timing_type : \"combinational\";\n"
        append s "${I3}\}\n"
    }
    append s [out_pin_extra $o timing]
    append s "${I2}\}\n"
    return $s
}
foreach p [lsort [desc::signals $DESC]] { append lib [expr {$p in $INS ? [input_pin $p] : [output_pin $p]}] }
append lib "    \}\n"
set CELLGROUP $lib

}}

# summary
proc comb_summary {} { uplevel #0 {
# ---------------------------------------------------------------- summary
set SUMMARY {}
lappend SUMMARY "corner $corner ($SECTION, $TEMP C, $VDD V) cell $CELL netlist [file tail $NETLIST] area $AREA ($AREA_SRC)"
lappend SUMMARY "class $CLASS (data arcs by char/combinational.tcl): [llength $ARCS] arcs, [llength $INS] inputs, [llength $STATES] input states; screen $NSCREEN trials, tables $NTAB trials"
lappend SUMMARY "figures at input slew 0.1 ns, load 0.005 pF (bilinear in the tables), ns / pJ"
set ai 0
foreach a $ARCS {
    lassign $a o p sense sts
    set v {}
    foreach q $QTY { lappend v "$q [format %.4f [interp $SLEWS $LOADS $TAB($ai,$q) 0.1 0.005]]" }
    set cs [lmap si [dict get $CAND $ai] { lassign [lindex $sts $si] st dir; string cat [state_text [dict keys $st] $st] ":" $dir }]
    lappend SUMMARY "$p->$o $sense ([llength $sts] sensitising states; tables from [join $cs {, }]): [join $v {, }]"
    incr ai
}
foreach o $OUTS {
    lappend SUMMARY "drive: $o max_capacitance [format %.4f $CDRIVE($o)] pF, max_transition [format %.4f $TDRIVE($o)] ns (slowest table transition <= $MAXTRAN ns)"
}
lappend SUMMARY "capacitance pF (rise/fall): [join [lmap p $INS { format {%s %.5f/%.5f} $p $CAP($p,rise) $CAP($p,fall) }] {, }]"
lappend SUMMARY "input internal energy pJ at 0.1 ns (rise/fall, states that switch no output): [join [lmap p $INS { format {%s %.5f/%.5f (%d)} $p [interp $SLEWS {0 1} [lmap x $IPWR($p,rise) {list $x $x}] 0.1 0.5] [interp $SLEWS {0 1} [lmap x $IPWR($p,fall) {list $x $x}] 0.1 0.5] $NQUIET($p) }] {, }]"
lappend SUMMARY "leakage nW: [join [lmap l $LEAK { lassign $l st p; format %s:%.5f [join [dict values $st] {}] $p }] { }] ([join $INS {}]); mean [format %.5f $LEAKMEAN]"

}}

if {![info exists COMB_AS_LIBRARY]} {
    comb_probe; comb_screen; comb_tables; comb_drive; comb_inputs; comb_leakage; comb_liberty; comb_summary
}

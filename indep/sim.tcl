# indep/sim.tcl: independent re-simulation of the cell (own benches: plain SPICE decks with .meas,
# run by ngspice in batch). Shares no code with char/.
#   tclsh indep/sim.tcl -corner C -cell NAME -netlist FILE -models FILE -lib LIBERTY -dir RUNDIR [-out MEAS]
#                       [-desc cells/<cell>/cell.tcl] [-corners TABLE] [-guard COMBINED_LIB]
#                       [-only "arcs enable constraints drive inputs leak"] ...
# NAME is the Liberty cell (<lib>__<cell>); its description (default cells/<cell>/cell.tcl, read by indep/desc.tcl)
# gives the class: the benches here are a latch's (data_in BL, enable WL, outputs Q and Q_N); a combinational
# cell's are in indep/comb.tcl (-only "arcs inputs leak", -points sampled|all, -combsettle, -loadstep, -leakreltol, -leakabstol,
# -drvnetlist, -drvwl, -drvtol, -drvsettle for the drivers of a description's driven_by; its covered corners run no
# bench), a three_state cell's in indep/tristate.tcl (its data arcs on comb.tcl's benches); any other class is refused.
# Unknown options are refused (exit 2). MEAS gets one "key value" line per figure, SI units (s, F, J, W).
#
# Corners: every corner, its model section, temperature and supply come from the project's corner
# table (-corners, spec/corners.tcl); none is named here. A corner is either a Liberty corner (its
# liberty column is its own name) or a simulation-only corner whose row names the Liberty corner whose
# constraint figures (setup, hold, min_pulse_width) include it ("covered": those figures only). -lib is
# that Liberty (for a Liberty corner, its own): its indices, max_capacitance, setup, hold and
# min_pulse_width are where the benches sample. At a Liberty corner every bench runs (-only auto);
# at a simulation-only corner (-only auto) only the benches its Liberty's constraint and pulse-width figures
# need (constraints, drive), its keys carrying the corner's name, so that `make` can merge the parts of
# one Liberty corner into one meas.txt (indep/compare.tcl checks that every covered corner is there).
# -only bound at a simulation-only corner: the class's delay benches (latch: arcs enable; combinational and
# three_state: arcs) at the points of the corner-bound check only (pts::bound_points: the reference point and the
# corners of the slew and load region every Liberty corner allows; -boundlibs names every Liberty corner's file),
# no drive points; indep/bound.tcl compares them with every Liberty corner's tables.
#
# Where: every table of the Liberty is sampled at its four corners and its middle, at the Liberty's
# own index values (indep/points.tcl says which tables and how the keys read); the reference point
# is input slew SLEW (0.1 ns) and load LOAD (5 fF).
# One ngspice process per bench: its .control block loops over the points (`alter` of the loads
# and of the PWL sources, then tran, meas and echo), so a point costs a tran, not a process.
#
# Measurement conditions: the conventions the Liberty header declares, implemented here anew:
#   delays 50 %-50 %, transitions 20-80 %, a table slew s driven as a linear full-swing ramp of s/0.6;
#   BOTH OUTPUTS LOADED: every arc point puts its load on Q and on Q_N (the Liberty's index_2 is the
#     load on each output); one event gives both outputs' arcs. BL arcs with WL held high (BL rises,
#     then falls), WL arcs from a rising WL writing the opposite value (the edges that only set the
#     state up are fast, FAST = 0.01 ns, and outside the event windows);
#   extra both-loaded arc points: SLEW with BOTH (20 fF) and with the Liberty's max_capacitance (the
#     loads at which the issue found one-side-loaded tables 1.5-2x optimistic), and every table slew
#     at the two load indices around max_capacitance (the drive check of compare.tcl);
#   event windows: from 0.3 ns before the input ramp to SETTLE = s0 + k x load after it (1 ns +
#     150 ns/pF), and every window must end (and start) with both outputs within SETTLETOL (0.5 %)
#     of VDD of a rail, else the run stops;
#   energy F = E(VPWR) - sum over switching outputs of C V^2/2; each switching output's internal
#     power is F/2 (the Liberty's split: half of the event's energy on each output's arc);
#   input capacitance: charge between 20 % and 80 % of an input ramp / (0.6 VDD), on edges that switch
#     no output, at each slew of CAPSLEWS (compare.tcl takes the worst of slews and stored values);
#     input internal power: E(VPWR) on those edges at each sampled slew (compare.tcl takes the mean of
#     the two stored values);
#   the flattened model file is checked against the kit's combined .lib (-guard FILE);
#   constraints and pulse widths BY FUNCTION (this bench's own criterion): a trial passes when the
#     intended value is stored: Q and Q_N both within 10 % of VDD of their rails over the whole judge
#     window [te + J, te + J + JW], te the end of the last input ramp, J = j0 + jk x load (3 ns +
#     80 ns/pF: 6.6 ns at 45 fF), JW = 1 ns (still stored: WL closed, the nodes settled and quiet);
#     at the smallest load C0 (0.5 fF) and at the Liberty's max_capacitance, on both outputs; every
#     trial starts from a DC state (WL high with BL at the old value holds the old value);
#     setup_falling (x = BL's 50 % point before WL's falling 50 % point, BL going old -> new): the new
#       value stored; hold_falling (x = BL's 50 % point after WL's fall, BL leaving the captured
#       value): the captured value still stored; at each sampled (WL slew, BL slew) of the tables;
#     min_pulse_width at each sampled WL slew: the shortest WL high pulse (50 % to 50 %; shorter than
#       its ramp time s/0.6 it is a triangle peaking below VDD) after which the new value is stored,
#       each value written (0 when a triangle just reaching 50 % writes: slow ramps at a strong
#       corner);
#     found by rounds of trials, all jobs of a round in one deck (round 0: SEARCHN offsets over a range
#       that scales with the ramps and the load; then bisection to max(SEARCHRES, SEARCHREL x value):
#       1 ps or 0.3 %); the reported figure is the smallest offset seen to pass (an upper bound of
#       the true boundary by at most the bracket);
#   the old 50 %-crossing proxy (Liberty corner, 0.01 ns slews, LOAD and max_capacitance): the
#     smallest setup for which Q crosses 50 % toward the new value within 1.1 d0 of BL's 50 % point,
#     d0 the BL -> Q delay with WL held high (same load); kept only so that a case can show that it
#     is on the failing side of the functional criterion (tests/cases/lib/constraint.cases);
#   drive (every corner): at max_capacitance on both outputs, one trial each of the write with a WL
#     pulse of the Liberty's min_pulse_width (each table slew, both values) and of the setup and hold
#     at the Liberty's values (each sampled point, both edges): all must store;
#   leakage: DC operating point (gmin 1e-15), power delivered by VPWR, VPB, BL and WL.
# Time step: the largest step of an arc run is its fastest ramp time / 20 within [TSTEP, TSTEPMAX]
#   (1 ps, 5 ps); function trials use TSTEPMAX (5 ps; ngspice takes small steps at every PWL corner):
#   against 1 ps everywhere (fs, all 52 searches, 3x the runtime) the figures moved by at most 3.3 ps
#   or 2 %: 1.6-2.2 ps (1.6-1.9 %) smaller at 0.01 ns slews and 0.5 fF, at most 0.3 % at
#   max_capacitance, where the worst figures (those compared) come from. A tran that stops early
#   (ngspice "timestep too small") is repeated at half the step; its partial figures are never used.
# Runtime (one ngspice thread, this machine): a Liberty corner 78-86 s (function searches 57 s), a
#   covered corner 52-59 s; mk/indep.mk.
# Keys (reference point): arc/<in>/<out>/<table>, sense/BL/<out>, pow/<in>/<out>/<rise_power|fall_power>,
#   inpow/<pin>/<edge>/<stored>, cap/<pin>/<edge>/<stored>[/<slew>];
#   (sampled points) the same with @<slew>@<load> or @<slew> (indep/points.tcl);
#   function figures, corner S, load C (SI, %.6g): setup/<edge>/S/C@<WL slew>@<BL slew>,
#   hold/<edge>/S/C@..@.., pulse/<value>/S/C@<WL slew>; proxy/setup/<edge>/C@<slew>@<slew>,
#   d0/<edge>/C@<slew>; drive/<write|setup|hold>/<value|edge>/S@<point> (1 stored, 0 not) and
#   drive/.../S/at@<point> (the value tried); part/S (the corner's part is complete),
#   info/part/S/<section|temp|vdd|maxcap|c0>; leak/<BL><WL><Q>/<source>.

set here [file dirname [file normalize [info script]]]
source [file join $here liberty.tcl]
source [file join $here points.tcl]
source [file join $here opts.tcl]
source [file join $here cornertab.tcl]
source [file join $here desc.tcl]
source [file join $here libexpr.tcl]
source [file join $here comb.tcl]
source [file join $here tristate.tcl]

namespace eval sim {
    variable opt
    variable defaults [list corner tt_025C_1v80 corners [file join [file dirname $::here] spec corners.tcl] \
        netlist "" models "" lib "" dir build/indep out "" guard "" \
        slew 0.1e-9 load 5e-15 both 20e-15 c0 0.5e-15 cslew 0.01e-9 fast 0.01e-9 capslews {0.01e-9 0.1e-9 1.5e-9} \
        cell "" desc "" tstep 1e-12 tstepmax 5e-12 settle {1e-9 1.5e5} settletol 0.005 \
        judge {3e-9 8e4 1e-9} reach 6e4 searchn 5 searchres 1e-12 searchrel 0.003 searchrounds 20 \
        only auto points sampled combsettle {1e-9 6e4} loadstep 50 leakreltol 1e-5 leakabstol 1e-15 \
        boundlibs "" drvnetlist "" drvwl 0.05e-9 drvtol 0.03 drvsettle 1e-9 ltereltol 1e-3 ltechgtol 1e-17 ltetrtol 1 ltetmax 50e-12]
    variable benches {arcs enable constraints drive inputs leak}
    # the benches of a combinational cell (indep/comb.tcl); a covered corner needs none (its
    # Liberty has no function figures): its part only records that it was reached
    variable comb_benches {arcs inputs leak}
    variable class latch
    variable need {BL WL Q Q_N}
    variable table {}
    variable pins {}
    variable results {}
    variable L {}
}

# {section temp vdd} of the corner simulated
proc sim::cfg {} {
    variable opt
    variable table
    set r [dict get $table $opt(corner)]
    return [list [dict get $r section] [dict get $r temp] [dict get $r vdd]]
}

# the Liberty corner that covers the corner simulated, and whether it is that corner itself
proc sim::libcorner {} {
    variable opt
    variable table
    return [ct::liberty $table $opt(corner)]
}
proc sim::own {} { expr {[sim::libcorner] eq $sim::opt(corner)} }

proc sim::vdd {} { lindex [sim::cfg] 2 }

proc sim::progress {msg} { puts "sim: $msg"; flush stdout }

proc sim::read_pins {} {
    variable opt
    variable pins
    set f [open $opt(netlist) r]
    set t [read $f]
    close $f
    regsub -all {\n\+} $t " " t
    if {![regexp -nocase -line "^\\.subckt\\s+$opt(cell)\\s+(.*)$" $t -> p]} {
        error "sim: no .subckt $opt(cell) in $opt(netlist)"
    }
    set pins {}
    foreach x $p { if {![string match *=* $x]} { lappend pins [string toupper $x] } }
    variable need
    foreach n [concat $need VPWR VGND VPB VNB] {
        if {$n ni $pins} { error "sim: pin $n missing from $opt(cell)" }
    }
}

# one cell copy with suffix s: nodes bl$s wl$s q$s qn$s, own VPWR source vsup$s, loads CQ$s CQN$s;
# VPB, VGND, VNB shared
proc sim::copy {s cq cqn} {
    variable pins
    variable opt
    set map [dict create BL bl$s WL wl$s Q q$s Q_N qn$s VPWR vpwr$s VGND vgnd VPB vpb VNB vnb]
    set l "X$s"
    foreach p $pins { append l " [dict get $map $p]" }
    append l " $opt(cell)\n"
    append l "VSUP$s vpwr$s 0 [sim::vdd]\nCQ$s q$s 0 $cq\nCQN$s qn$s 0 $cqn\n"
    return $l
}

proc sim::models_line {} {
    variable opt
    lassign [sim::cfg] sec
    if {[string match *.lib.spice $opt(models)]} { return ".lib $opt(models) $sec\n" }
    return ".include $opt(models)\n"
}

proc sim::header {title} {
    variable opt
    lassign [sim::cfg] sec temp vdd
    set h "* $title ($opt(corner))\n"
    append h [sim::models_line]
    append h ".include $opt(netlist)\n.temp $temp\n"
    append h ".option gmin=1e-15 method=gear reltol=1e-4 abstol=1e-15 vntol=1e-7\n"
    append h "VPB vpb 0 $vdd\nVGND vgnd 0 0\nVNB vnb 0 0\n"
    return $h
}

# PWL corner list of a signal: initial level (0/1) and its edges, each {t50 slew} (the 50 % crossing
# time and the table slew; a linear ramp of full swing slew/0.6); each edge toggles the level
proc sim::pwl_pts {init edges} {
    set vdd [sim::vdd]
    set v [expr {$init ? $vdd : 0.0}]
    set pts [list 0 $v]
    foreach e $edges {
        lassign $e t s
        set full [expr {$s / 0.6}]
        lappend pts [format %.7e [expr {$t - $full / 2}]] $v
        set v [expr {$v > 0 ? 0.0 : $vdd}]
        lappend pts [format %.7e [expr {$t + $full / 2}]] $v
    }
    return $pts
}

proc sim::pwl {pts} { return "pwl([join $pts " "])" }
proc sim::alter_pwl {src pts} { return "alter @$src\[pwl\] = \[ [join $pts " "] \]\n" }

# largest time step of a run whose fastest ramp has table slew s
proc sim::tstep {s} {
    variable opt
    return [expr {min($opt(tstepmax), max($opt(tstep), $s / 0.6 / 20))}]
}

# window after an input ramp for outputs loaded by C to settle
proc sim::settle {C} {
    variable opt
    lassign $opt(settle) s0 k
    return [expr {$s0 + $k * $C}]
}

# run a deck; return dict of "RES key value" lines
proc sim::run {name deck} {
    variable opt
    file mkdir $opt(dir)
    set sp [file join $opt(dir) $name.sp]
    set f [open $sp w]
    puts $f $deck
    close $f
    # single-threaded: ngspice sets its own OpenMP thread count; the limit caps it
    set ::env(OMP_NUM_THREADS) 1
    set ::env(OMP_THREAD_LIMIT) 1
    # stderr to a file of its own: written unbuffered into the captured stdout it can cut a RES line
    # (seen: "RES p0/a/r_19/X 6.39862E-" with the exponent on a later line); the log holds both
    set ef [file join $opt(dir) $name.stderr]
    catch {exec ngspice -b $sp 2> $ef} out
    set f [open $ef]; set err [read $f]; close $f
    file delete $ef
    set f [open [file join $opt(dir) $name.log] w]
    puts $f $out
    puts $f $err
    close $f
    set res {}
    foreach line [split $out \n] {
        if {[regexp {^RES\s+(\S+)\s+(\S+)} $line -> k v]} {
            if {![string is double -strict $v]} { error "sim: $name: $k = $v (see $opt(dir)/$name.log)" }
            dict set res $k $v
        }
    }
    return $res
}

# one process for many points: the netlist, then per run {tag alters tstep tend meas ?lte?}: the alter
# lines, a tran, the meas/echo lines (their keys start with tag/), how far the tran fell short of
# tend, and the plot dropped. A tran that stopped before tend (ngspice: "timestep too small") leaves partial
# figures: its keys are dropped and the run is repeated once, in a second deck, at half the step.
# A run with lte 1 (the combinational and three-state benches) has tstep as its first step only: ngspice's truncation
# error control sets the step, up to LTETMAX, with the charge tolerance LTECHGTOL (ngspice's default chgtol, 1e-14 C,
# is more than a 5 fF load's whole swing, so the control never acted and tstep set every step), trtol LTETRTOL and
# reltol LTERELTOL (instead of the header's 1e-4); the deck then carries them (a deck's runs are all lte or all not).
# Measured at tt on the cell with driven_by (its drivers beside each copy) against a quarter of the old step with chgtol 1e-19, trtol 0.25: A0->X (8 state
# copies with their drivers, 6 points) delays within 0.27 % (old step 0.05 %), transitions 2.3 % (0.6 ps; old 0.6 %),
# energies 0.9 % (old 0.04 %) in 0.16x the Newton iterations; S0->X (16 copies, 2 points) delays 0.05 %, transitions
# 1.2 %, energies 0.3 %; input A0 (32 copies, 4 slews) capacitance within 0.2 % and energy 0.9 % of the old step's in
# 0.28x. The tolerances (indep/tolerances.tcl) are 5 % or 2 ps, 10 % for input energy.
proc sim::sweep {name title net runs {retry 1}} {
    variable opt
    set d [sim::header $title]
    if {[lindex $runs 0 5] eq "1"} { append d ".option reltol=$opt(ltereltol) chgtol=$opt(ltechgtol) trtol=$opt(ltetrtol)\n" }
    append d $net ".control\n"
    foreach r $runs {
        lassign $r tag alters tstep tend meas lte
        append d $alters "tran $tstep $tend[expr {$lte eq "1" ? " 0 [expr {max($tstep, $opt(ltetmax))}]" : ""}]\n" $meas
        append d "let tgap = $tend - time\[length(time)-1\]\necho RES $tag/tgap \$&tgap\ndestroy all\n"
    }
    append d "quit\n.endc\n.end\n"
    set t0 [clock milliseconds]
    set res [sim::run $name $d]
    sim::progress [format "%-24s %3d runs %6.1f s" $name [llength $runs] [expr {([clock milliseconds] - $t0) / 1000.0}]]
    set again {}
    foreach r $runs {
        lassign $r tag alters tstep tend meas
        if {[dict exists $res $tag/tgap] && [dict get $res $tag/tgap] <= 1e-15} continue
        set res [dict filter $res script {k v} { expr {![string match $tag/* $k]} }]
        lset r 2 [expr {$tstep / 2}]
        lappend again $r
    }
    if {[llength $again]} {
        if {!$retry} { error "sim: $name: [llength $again] run(s) stopped before their end (see [file join [set sim::opt(dir)] $name.log])" }
        sim::progress "$name: [llength $again] run(s) stopped early, repeated at half the step"
        set res [dict merge $res [sim::sweep ${name}_retry $title $net $again 0]]
    }
    return $res
}

proc sim::put {k v} {
    variable results
    dict set results $k $v
}

proc sim::get {k} {
    variable results
    dict get $results $k
}

# measure lines for one input event on copy s, prefix p: output levels at tb and ta (the window),
# delays, transitions, and E(VPWR) over [tb, ta]; meas names are local to the run's plot
proc sim::event_meas {p tag in s tb ta} {
    set vdd [sim::vdd]
    set lo [expr {0.2 * $vdd}]; set mid [expr {0.5 * $vdd}]; set hi [expr {0.8 * $vdd}]
    set inode [expr {$in eq "BL" ? "bl$s" : "wl$s"}]
    set d ""
    append d "meas tran e_$tag integ i(vsup$s) from=$tb to=$ta\necho RES $p/e/$tag \$&e_$tag\n"
    foreach out [list q$s qn$s] O {Q Q_N} {
        append d "meas tran b_${tag}_$O find v($out) at=$tb\nmeas tran a_${tag}_$O find v($out) at=$ta\n"
        append d "echo RES $p/b/$tag/$O \$&b_${tag}_$O\necho RES $p/a/$tag/$O \$&a_${tag}_$O\n"
        foreach oe {rise fall} {
            set n "${tag}_${O}_$oe"
            set x1 [expr {$oe eq "rise" ? $lo : $hi}]
            set x2 [expr {$oe eq "rise" ? $hi : $lo}]
            append d "meas tran d_$n trig v($inode) val=$mid cross=1 td=$tb targ v($out) val=$mid $oe=1 td=$tb\n"
            append d "meas tran s_$n trig v($out) val=$x1 $oe=1 td=$tb targ v($out) val=$x2 $oe=1 td=$tb\n"
            append d "echo RES $p/d/$n \$&d_$n\necho RES $p/s/$n \$&s_$n\n"
        }
    }
    return $d
}

# +1 / -1 / 0: how output O moved in event tag; the window must start and end settled
proc sim::swing {r p tag O} {
    variable opt
    set vdd [sim::vdd]
    set b [dict get $r $p/b/$tag/$O]
    set a [dict get $r $p/a/$tag/$O]
    foreach v [list $b $a] w {start end} {
        if {min(abs($v), abs($vdd - $v)) > $opt(settletol) * $vdd} {
            error "sim: $p event $tag: $O at $v V at the window $w, not within [expr {100 * $opt(settletol)}] % of a rail (window too short: -settle)"
        }
    }
    if {$b < 0.5 * $vdd && $a > 0.5 * $vdd} { return 1 }
    if {$b > 0.5 * $vdd && $a < 0.5 * $vdd} { return -1 }
    return 0
}

# F = E(VPWR) - sum over switching outputs of C V^2 / 2
proc sim::energy {r p tag cq cqn} {
    set vdd [sim::vdd]
    set e [expr {-$vdd * [dict get $r $p/e/$tag]}]
    if {[sim::swing $r $p $tag Q] != 0} { set e [expr {$e - $cq * $vdd * $vdd / 2}] }
    if {[sim::swing $r $p $tag Q_N] != 0} { set e [expr {$e - $cqn * $vdd * $vdd / 2}] }
    return $e
}

# the Liberty's max_capacitance (SI): the larger of the output pins' (Q, Q_N) values
proc sim::maxcap {} {
    variable L
    set cell [lindex [lib::children $L cell] 0]
    set u [lib::units $L]
    set m {}
    foreach O {Q Q_N} {
        set v [lib::attr [lib::pin $cell $O] max_capacitance]
        if {![string is double -strict $v]} { error "sim: the Liberty gives $O no max_capacitance" }
        lappend m [expr {$v * [dict get $u cap]}]
    }
    return [pts::fmt [tcl::mathfunc::max {*}$m]]
}

# the drive points of input in's arcs: every index_1 slew of its transition tables at the two load
# indices around max_capacitance (compare.tcl finds the load at which one of the bench's transitions,
# linear in load between those indices as STA interpolates, reaches the largest table slew), and the
# both-loaded points SLEW x {BOTH, max_capacitance}
proc sim::drive_points {in} {
    variable opt
    variable L
    set u [lib::units $L]
    set mc [sim::maxcap]
    set out [list [dict create slew [pts::fmt $opt(slew)] load [pts::fmt $opt(both)]] \
                 [dict create slew [pts::fmt $opt(slew)] load $mc]]
    foreach rec [pts::tables $L] {
        if {[dict get $rec kind] ne "transition" || ![string match arc/$in/* [dict get $rec base]]} continue
        set t [lib::table $L [dict get $rec group]]
        set j [lindex [lib::seg [dict get $t idx2] [expr {$mc / [dict get $u cap]}]] 0]
        foreach s [dict get $t idx1] {
            foreach c [lrange [dict get $t idx2] $j [expr {$j + 1}]] {
                lappend out [dict create slew [pts::fmt [expr {$s * [dict get $u time]}]] load [pts::fmt [expr {$c * [dict get $u cap]}]]]
            }
        }
    }
    return $out
}

# the reference point of the arcs, the Liberty's sampled points of input in's arcs and power, and
# the drive points; each point once
proc sim::arc_points {in} {
    variable opt
    variable L
    set ref [dict create slew [pts::fmt $opt(slew)] load [pts::fmt $opt(load)]]
    # a simulation-only corner's arcs serve the corner-bound check (indep/bound.tcl): its region's points only
    if {![sim::own]} { return [sim::bound_points] }
    set out [list $ref]
    set seen [list [pts::key delay "" $ref]]
    foreach c [concat [pts::union $L {delay transition power} [list arc/$in/* pow/$in/*]] [sim::drive_points $in]] {
        set k [pts::key delay "" $c]
        if {$k in $seen} continue
        lappend seen $k
        lappend out $c
    }
    return $out
}

# the points of the corner-bound check at a simulation-only corner (pts::bound_points): the reference point and the
# corners of the region of slews and loads that every Liberty corner allows (-boundlibs: every Liberty corner's file)
proc sim::bound_points {} {
    variable opt
    variable L
    variable boundpts
    if {[info exists boundpts]} { return $boundpts }
    set libs {}
    foreach f $opt(boundlibs) { lappend libs [lib::read $f [list $opt(cell)]] }
    set ref [dict create slew [pts::fmt $opt(slew)] load [pts::fmt $opt(load)]]
    set boundpts [pts::bound_points $L [pts::bound_cap $libs] $ref]
    return $boundpts
}

# One cell copy with the point's load on Q and on Q_N, one run per point.
# wave: proc giving {WL-pwl BL-pwl events tend} for a point (events: list of {tag input tin tb ta}).
proc sim::one_copy {name title wave points} {
    variable opt
    lassign [{*}$wave [lindex $points 0]] wl bl
    set net "VWLa wla 0 [sim::pwl $wl]\nVBLa bla 0 [sim::pwl $bl]\n[sim::copy a $opt(c0) $opt(c0)]"
    set runs {}
    set k 0
    foreach pt $points {
        lassign [{*}$wave $pt] wl bl events tend
        set C [dict get $pt load]
        set alters "alter CQa = $C\nalter CQNa = $C\n[sim::alter_pwl VWLa $wl][sim::alter_pwl VBLa $bl]"
        set meas ""
        foreach ev $events {
            lassign $ev tag in tin tb ta
            append meas [sim::event_meas p$k $tag $in a $tb $ta]
        }
        lappend runs [list p$k $alters [sim::tstep [dict get $pt slew]] $tend $meas]
        incr k
    }
    return [sim::sweep $name $title $net $runs]
}

# arc entries and internal power of both outputs from event tag of point k (input in): each output
# must switch; each carries half of the event's energy F
proc sim::collect {r k pt tag in ref} {
    set p p$k
    set C [dict get $pt load]
    set f [sim::energy $r $p $tag $C $C]
    foreach O {Q Q_N} {
        set sw [sim::swing $r $p $tag $O]
        if {$sw == 0} { error "sim: point $pt event $tag ($in) did not switch $O" }
        set oe [expr {$sw > 0 ? "rise" : "fall"}]
        set n "${tag}_${O}_$oe"
        set fig [dict create cell_$oe [dict get $r $p/d/$n] ${oe}_transition [dict get $r $p/s/$n]]
        dict for {t v} $fig {
            sim::put [pts::key delay arc/$in/$O/$t $pt] $v
            if {$ref} { sim::put arc/$in/$O/$t $v }
        }
        sim::put [pts::key power pow/$in/$O/${oe}_power $pt] [expr {$f / 2}]
        if {$ref} { sim::put pow/$in/$O/${oe}_power [expr {$f / 2}] }
    }
}

# ---- bench 1: BL arcs while transparent (WL = 1): BL rises, then falls -------------------
proc sim::wave_bl {pt} {
    set f [expr {[dict get $pt slew] / 0.6}]
    set S [sim::settle [dict get $pt load]]
    set t1 [expr {0.5e-9 + $f / 2}]
    set a1 [expr {$t1 + $f / 2 + $S}]
    set t2 [expr {$a1 + 0.3e-9 + $f / 2}]
    set a2 [expr {$t2 + $f / 2 + $S}]
    set s [dict get $pt slew]
    set bl [sim::pwl_pts 0 [list [list $t1 $s] [list $t2 $s]]]
    set wl [list 0 [sim::vdd] 1 [sim::vdd]]
    set ev [list [list blr BL $t1 [expr {$t1 - $f / 2 - 0.3e-9}] $a1] [list blf BL $t2 [expr {$t2 - $f / 2 - 0.3e-9}] $a2]]
    return [list $wl $bl $ev [expr {$a2 + 0.05e-9}]]
}

proc sim::bench_arcs {{refonly 0}} {
    set points [sim::arc_points BL]
    if {$refonly} { set points [lrange $points 0 0] }
    set r [sim::one_copy arcs "BL arcs, WL=1, both outputs loaded" sim::wave_bl $points]
    set k 0
    foreach pt $points {
        foreach tag {blr blf} e {rise fall} {
            sim::collect $r $k $pt $tag BL [expr {$k == 0}]
            if {$k == 0} {
                foreach O {Q Q_N} {
                    set sw [sim::swing $r p0 $tag $O]
                    set same [expr {($e eq "rise") == ($sw > 0)}]
                    sim::put sense/BL/$O [expr {$same ? "positive_unate" : "negative_unate"}]
                }
            }
        }
        incr k
    }
}

# ---- bench 2: WL arcs (WL rises onto a new BL value) -------------------------------------
# a fast WL pulse (0.2 ns to 1 ns + SETTLE) writes 0; BL -> 1; WL rises (event wl1: Q rises);
# WL falls, BL -> 0 (fast);
# WL rises (event wl0: Q falls). Only the event edges have the point's slew; no other edge falls
# inside an event's window.
proc sim::wave_wl {pt} {
    variable opt
    set s [dict get $pt slew]
    set ff $opt(fast)
    set f [expr {$s / 0.6}]
    set S [sim::settle [dict get $pt load]]
    set w0 [expr {1.0e-9 + $S}]
    set b1 [expr {$w0 + 0.5e-9}]
    set e1 [expr {$b1 + 0.8e-9 + $f / 2}]
    set a1 [expr {$e1 + $f / 2 + $S}]
    set wf [expr {$a1 + 0.2e-9}]
    set b2 [expr {$wf + 0.5e-9}]
    set e2 [expr {$b2 + 0.8e-9 + $f / 2}]
    set a2 [expr {$e2 + $f / 2 + $S}]
    set wl [sim::pwl_pts 0 [list [list 0.2e-9 $ff] [list $w0 $ff] [list $e1 $s] [list $wf $ff] [list $e2 $s]]]
    set bl [sim::pwl_pts 0 [list [list $b1 $ff] [list $b2 $ff]]]
    set ev [list [list wl1 WL $e1 [expr {$e1 - $f / 2 - 0.3e-9}] $a1] [list wl0 WL $e2 [expr {$e2 - $f / 2 - 0.3e-9}] $a2]]
    return [list $wl $bl $ev [expr {$a2 + 0.05e-9}]]
}

proc sim::bench_enable {} {
    set points [sim::arc_points WL]
    set r [sim::one_copy enable "WL arcs, both outputs loaded" sim::wave_wl $points]
    set k 0
    foreach pt $points {
        sim::collect $r $k $pt wl1 WL [expr {$k == 0}]
        sim::collect $r $k $pt wl0 WL [expr {$k == 0}]
        incr k
    }
}

# ---- bench 3: setup, hold and pulse width by function ------------------------------------

# the loads of the function figures: C0 and the Liberty's max_capacitance, on both outputs
proc sim::fn_loads {} {
    variable opt
    return [lsort -unique -real [list [pts::fmt $opt(c0)] [sim::maxcap]]]
}

# start of the judge window after the last input ramp ends, at load C
proc sim::judge {C} {
    variable opt
    lassign $opt(judge) j0 jk
    return [expr {$j0 + $jk * $C}]
}

# key of a function figure: kind (setup hold pulse), what (edge or value), load C, point pt
proc sim::fkey {kind what C pt} {
    variable opt
    set k [expr {$kind eq "pulse" ? "mpw" : "constraint"}]
    return [pts::key $k $kind/$what/$opt(corner)/[pts::fmt $C] $pt]
}

# the waves of one trial: kind (setup_E hold_E pulse_V proxy_E), point pt, offset off; returns
# {WL-pwl BL-pwl tend tj tb}: the judge window starts at tj; tb is BL's 50 % time (setup, hold)
#   setup_E / hold_E / proxy_E, pt {related WL-slew constrained BL-slew}: WL high from t = 0 with BL
#     at the old value (the DC state holds it), WL falls at tw (50 %) with the WL slew; BL moves to
#     the new value with the BL slew at tw - off (setup, proxy) or tw + off (hold); both ramps start
#     at T0 = 0.3 ns or later;
#   pulse_V, pt {related WL-slew}: WL high from t = 0 with BL = 1-V, WL falls (fast) at 0.2 ns, BL -> V
#     (fast) at 0.4 ns, a WL pulse of width off (50 % to 50 %) whose rising ramp starts at 0.6 ns;
#     narrower than its ramp time s/0.6 the pulse is a triangle peaking below VDD
proc sim::trial_geometry {kind pt C off} {
    variable opt
    set vdd [sim::vdd]
    set ff $opt(fast)
    set sw [dict get $pt related]
    set fw [expr {$sw / 0.6}]
    if {[string match pulse_* $kind]} {
        set v [string index $kind end]
        set t0 0.6e-9
        set wl [sim::pwl_pts 1 [list [list 0.2e-9 $ff]]]
        if {$off >= $fw} {
            lappend wl [format %.7e $t0] 0 [format %.7e [expr {$t0 + $fw}]] $vdd \
                [format %.7e [expr {$t0 + $off}]] $vdd [format %.7e [expr {$t0 + $off + $fw}]] 0
        } else {
            # rising at VDD/fw from t0, falling at the same rate: 50 % points off apart
            set tp [expr {$t0 + $fw / 2 + $off / 2}]
            lappend wl [format %.7e $t0] 0 [format %.7e $tp] [format %.6g [expr {$vdd * ($tp - $t0) / $fw}]] \
                [format %.7e [expr {2 * $tp - $t0}]] 0
        }
        set bl [sim::pwl_pts [expr {1 - $v}] [list [list 0.4e-9 $ff]]]
        set te [expr {$t0 + $off + $fw}]
        set tj [expr {$te + [sim::judge $C]}]
        return [list $wl $bl [expr {$tj + [lindex $opt(judge) 2] + 1e-12}] $tj ""]
    }
    set sb [dict get $pt constrained]
    set fb [expr {$sb / 0.6}]
    set old [expr {[string match *_rise $kind] ? 0 : 1}]
    set d [expr {[string match hold_* $kind] ? $off : -$off}]
    set T0 0.3e-9
    set tw [expr {max($T0 + $fw / 2, $T0 + $fb / 2 - $d)}]
    set tb [expr {$tw + $d}]
    set te [expr {max($tw + $fw / 2, $tb + $fb / 2)}]
    set tj [expr {$te + [sim::judge $C]}]
    set wl [sim::pwl_pts 1 [list [list $tw $sw]]]
    set bl [sim::pwl_pts $old [list [list $tb $sb]]]
    return [list $wl $bl [expr {$tj + [lindex $opt(judge) 2] + 1e-12}] $tj $tb]
}

# one deck for the trials of a round (one cell copy, the job's load on both outputs, one run per
# trial): jobs is a list of dicts {kind pt C offs [d0]}; returns per job, per offset, {pass other}:
# pass the kind's criterion, other whether the other value is stored (setup: the old one, so that the
# same trial judges the hold; pulse: the old one; proxy: 0)
proc sim::trials {name jobs} {
    variable opt
    set vdd [sim::vdd]
    set j0 [lindex $jobs 0]
    lassign [sim::trial_geometry [dict get $j0 kind] [dict get $j0 pt] [dict get $j0 C] [lindex [dict get $j0 offs] 0]] wl bl
    set net "VWL0 wl0 0 [sim::pwl $wl]\nVBL0 bl0 0 [sim::pwl $bl]\n[sim::copy 0 $opt(c0) $opt(c0)]"
    set runs {}
    set jw [lindex $opt(judge) 2]
    set k 0
    foreach job $jobs {
        set kind [dict get $job kind]
        set C [dict get $job C]
        set i 0
        foreach off [dict get $job offs] {
            lassign [sim::trial_geometry $kind [dict get $job pt] $C $off] wl bl tend tj tb
            set p p$k/$i
            set alters "alter CQ0 = $C\nalter CQN0 = $C\n[sim::alter_pwl VWL0 $wl][sim::alter_pwl VBL0 $bl]"
            set mt ""
            if {[string match proxy_* $kind]} {
                # the old proxy: Q's extreme toward the new value within 1.1 d0 of BL's 50 % point
                set m [expr {[string match *_rise $kind] ? "max" : "min"}]
                append mt "meas tran x $m v(q0) from=[format %.7e $tb] to=[format %.7e [expr {$tb + 1.1 * [dict get $job d0]}]]\necho RES $p/x \$&x\n"
            } else {
                foreach nd {q0 qn0} { foreach m {max min} {
                    append mt "meas tran ${m}_$nd $m v($nd) from=[format %.7e $tj] to=[format %.7e [expr {$tj + $jw}]]\necho RES $p/${m}_$nd \$&${m}_$nd\n"
                } }
            }
            lappend runs [list $p $alters $opt(tstepmax) $tend $mt]
            incr i
        }
        incr k
    }
    set r [sim::sweep $name "function trials (setup, hold, pulse width)" $net $runs]
    set out {}
    set k 0
    foreach job $jobs {
        set kind [dict get $job kind]
        set res {}
        for {set i 0} {$i < [llength [dict get $job offs]]} {incr i} {
            set p p$k/$i
            if {[string match proxy_* $kind]} {
                set x [dict get $r $p/x]
                lappend res [list [expr {[string match *_rise $kind] ? $x >= 0.5 * $vdd : $x <= 0.5 * $vdd}] 0]
                continue
            }
            # the value the kind wants stored (setup: the new one; hold: the old one; pulse_V: V)
            switch -glob $kind {
                setup_rise - hold_fall - pulse_1 { set v 1 }
                default { set v 0 }
            }
            set s1 [expr {[dict get $r $p/min_q0] >= 0.9 * $vdd && [dict get $r $p/max_qn0] <= 0.1 * $vdd}]
            set s0 [expr {[dict get $r $p/max_q0] <= 0.1 * $vdd && [dict get $r $p/min_qn0] >= 0.9 * $vdd}]
            lappend res [expr {$v ? [list $s1 $s0] : [list $s0 $s1]}]
        }
        lappend out $res
        incr k
    }
    return $out
}

# smallest passing offset of each job {kind pt C lo hi lowok [d0]}, by rounds of trials, all jobs of
# a round in one deck: round 0 tries SEARCHN (5) offsets from lo to hi (lo must fail unless lowok,
# then lo is the figure; hi must pass; the pass set contiguous); each later round bisects the bracket [last fail, first pass] until it is at
# most max(SEARCHRES, SEARCHREL x |first pass|) wide; SEARCHROUNDS (20) is a count limit, the run
# stops if it is reached. Returns per job {first-pass last-fail other}: other tells whether the
# last failing trial stored the other value (sim::trials).
proc sim::search {name jobs} {
    variable opt
    set nj [llength $jobs]
    set done [lrepeat $nj ""]
    set br [lmap j $jobs { list [dict get $j lo] [dict get $j hi] 0 }]
    for {set r 0} {$r < $opt(searchrounds)} {incr r} {
        set act {}
        set tj {}
        for {set i 0} {$i < $nj} {incr i} {
            if {[lindex $done $i] ne ""} continue
            lassign [lindex $br $i] lo hi
            if {$r == 0} {
                set n $opt(searchn)
                set offs {}
                for {set k 0} {$k < $n} {incr k} { lappend offs [expr {$lo + ($hi - $lo) * $k / ($n - 1.0)}] }
            } else {
                set offs [list [expr {($lo + $hi) / 2}]]
            }
            lappend act $i
            lappend tj [dict replace [lindex $jobs $i] offs $offs]
        }
        if {![llength $act]} break
        set res [sim::trials ${name}_$r $tj]
        foreach i $act rs $res t $tj {
            set job [lindex $jobs $i]
            set offs [dict get $t offs]
            set pass [lmap x $rs { lindex $x 0 }]
            set other [lmap x $rs { lindex $x 1 }]
            set what "[dict get $job kind] at [dict get $job pt], [dict get $job C] F ($opt(corner))"
            lassign [lindex $br $i] lo hi lother
            if {$r > 0} {
                set offs [concat $lo $offs $hi]
                set pass [concat 0 $pass 1]
                set other [concat $lother $other 0]
            }
            set first [lsearch $pass 1]
            if {$first < 0} { error "sim: $what: no pass in \[$lo, $hi\]: $pass" }
            if {$first == 0} {
                # a pulse: a width of 0 (a triangle just reaching 50 %) writes; the figure is 0
                if {[dict exists $job lowok] && [dict get $job lowok]} { lset done $i [list $lo $lo 0]; continue }
                error "sim: $what: passes at the low end $lo"
            }
            if {[lsearch [lrange $pass $first end] 0] >= 0} { error "sim: $what: pass/fail not monotonic: $pass at $offs" }
            set lo [lindex $offs [expr {$first - 1}]]
            set hi [lindex $offs $first]
            lset br $i [list $lo $hi [lindex $other [expr {$first - 1}]]]
            if {$hi - $lo <= max($opt(searchres), $opt(searchrel) * abs($hi))} { lset done $i [lindex $br $i] }
        }
    }
    for {set i 0} {$i < $nj} {incr i} {
        if {[lindex $done $i] eq ""} {
            error "sim: [dict get [lindex $jobs $i] kind] at [dict get [lindex $jobs $i] pt]: bracket [lindex $br $i] after $opt(searchrounds) rounds"
        }
    }
    return [lmap d $done { lassign $d lo hi o; list $hi $lo $o }]
}

# search range of a job: lo fails, hi passes; widened with the ramps and with the load (REACH,
# 60 ns/pF: the time a write may take at that load)
proc sim::range {kind pt C} {
    variable opt
    set fw [expr {[dict get $pt related] / 0.6}]
    set reach [expr {$opt(reach) * $C}]
    if {[string match pulse_* $kind]} { return [list 0.0 [expr {$fw + 0.5e-9 + 1.5 * $reach}]] }
    set f [expr {($fw + [dict get $pt constrained] / 0.6) / 2}]
    if {[string match hold_* $kind]} { return [list [expr {-($f + 0.5e-9 + $reach)}] [expr {$f + 0.1e-9}]] }
    return [list [expr {-($f + 0.1e-9)}] [expr {$f + 0.5e-9 + $reach}]]
}

proc sim::job {kind pt C args} {
    lassign [sim::range $kind $pt $C] lo hi
    return [dict merge [dict create kind $kind pt $pt C $C lo $lo hi $hi lowok [string match pulse_* $kind]] [dict create {*}$args]]
}

# d0: BL -> Q delay with WL held high, load C on both outputs, at BL slew sb: {rise fall}
proc sim::bench_d0 {loads sb} {
    variable opt
    set vdd [sim::vdd]
    set net "VWLa wla 0 $vdd\nVBLa bla 0 [sim::pwl {0 0 1 0}]\n[sim::copy a $opt(c0) $opt(c0)]"
    set runs {}
    set k 0
    set f [expr {$sb / 0.6}]
    foreach C $loads {
        set S [sim::settle $C]
        set t1 [expr {0.5e-9 + $f / 2}]
        set t2 [expr {$t1 + $f + $S + 0.3e-9}]
        set tend [expr {$t2 + $f / 2 + $S}]
        set meas [sim::event_meas p$k r BL a [expr {$t1 - $f / 2 - 0.3e-9}] [expr {$t1 + $f / 2 + $S}]]
        append meas [sim::event_meas p$k f BL a [expr {$t2 - $f / 2 - 0.3e-9}] $tend]
        set alters "alter CQa = $C\nalter CQNa = $C\n[sim::alter_pwl VBLa [sim::pwl_pts 0 [list [list $t1 $sb] [list $t2 $sb]]]]"
        lappend runs [list p$k $alters [sim::tstep $sb] $tend $meas]
        incr k
    }
    set r [sim::sweep d0 "d0: BL -> Q, WL high" $net $runs]
    set k 0
    foreach C $loads {
        sim::put d0/rise/[pts::fmt $C]@[pts::fmt $sb] [dict get $r p$k/d/r_Q_rise]
        sim::put d0/fall/[pts::fmt $C]@[pts::fmt $sb] [dict get $r p$k/d/f_Q_fall]
        incr k
    }
}

proc sim::bench_constraints {} {
    variable opt
    variable L
    set pts [pts::union $L constraint]
    set mp [pts::union $L mpw]
    if {![llength $pts]} { error "sim: the Liberty has no setup_falling / hold_falling tables" }
    if {![llength $mp]} { error "sim: the Liberty has no min_pulse_width table" }
    set jobs {}
    foreach C [sim::fn_loads] {
        foreach e {rise fall} {
            foreach p $pts {
                lappend jobs [sim::job setup_$e $p $C]
            }
        }
        foreach v {1 0} {
            foreach p $mp { lappend jobs [sim::job pulse_$v $p $C] }
        }
    }
    # the old 50 %-crossing proxy at the Liberty corner, smallest slews, LOAD and max_capacitance
    if {[sim::own]} {
        set cs [pts::fmt $opt(cslew)]
        set pc [dict create related $cs constrained $cs]
        set pl [lsort -unique -real [list [pts::fmt $opt(load)] [sim::maxcap]]]
        sim::bench_d0 $pl $cs
        foreach C $pl {
            foreach e {rise fall} {
                lappend jobs [sim::job proxy_$e $pc $C d0 [sim::get d0/$e/[pts::fmt $C]@$cs]]
            }
        }
    }
    set val [sim::search function $jobs]
    # setup and hold of one edge at one point are one experiment (BL moving old -> new at an offset
    # from WL's fall) judged by which value is stored: the setup is the boundary's passing end, the
    # hold minus its failing end when that trial kept the old value; when it stored neither within
    # the judge window (the pair was still deciding near the boundary), the hold is searched itself
    set again {}
    foreach j $jobs v $val {
        lassign $v x lo other
        lassign [split [dict get $j kind] _] kind e
        set C [dict get $j C]
        set p [dict get $j pt]
        switch $kind {
            proxy { sim::put [pts::key constraint proxy/setup/$e/[pts::fmt $C] $p] $x }
            pulse { sim::put [sim::fkey pulse $e $C $p] $x }
            setup {
                sim::put [sim::fkey setup $e $C $p] $x
                if {$other} { sim::put [sim::fkey hold $e $C $p] [expr {-$lo}] } else { lappend again [sim::job hold_$e $p $C] }
            }
        }
    }
    if {[llength $again]} {
        sim::progress "[llength $again] hold(s) searched on their own (the setup's failing end stored neither value)"
        foreach j $again v [sim::search hold $again] {
            lassign [split [dict get $j kind] _] kind e
            sim::put [sim::fkey hold $e [dict get $j C] [dict get $j pt]] [lindex $v 0]
        }
    }
    sim::put info/part/$opt(corner)/c0 [pts::fmt $opt(c0)]
}

# ---- bench 6: drive: the Liberty's own values at max_capacitance, one trial each ----------
proc sim::bench_drive {} {
    variable opt
    variable L
    set C [sim::maxcap]
    set u [lib::units $L]
    set jobs {}
    set keys {}
    foreach rec [pts::tables $L] {
        set kind [dict get $rec kind]
        if {$kind ni {constraint mpw}} continue
        set t [lib::table $L [dict get $rec group]]
        foreach p [pts::points $L $rec] {
            lassign $p i j c
            set x [expr {[pts::value $t $i $j] * [dict get $u time]}]
            if {$kind eq "mpw"} {
                foreach v {1 0} {
                    lappend jobs [dict create kind pulse_$v pt $c C $C offs [list $x]]
                    lappend keys [pts::key mpw drive/write/$v/$opt(corner) $c] $x
                }
            } else {
                lassign [split [dict get $rec base] /] k e
                lappend jobs [dict create kind ${k}_$e pt $c C $C offs [list $x]]
                lappend keys [pts::key constraint drive/$k/$e/$opt(corner) $c] $x
            }
        }
    }
    set res [sim::trials drive $jobs]
    foreach {k x} $keys rs $res {
        sim::put $k [lindex $rs 0 0]
        regexp {^([^@]*)(@.*)$} $k -> b at
        sim::put $b/at$at [format %.10g $x]
    }
    sim::put info/part/$opt(corner)/drive_load $C
}

# ---- bench 4: input capacitance and input internal power ----------------------------------
# BL toggling with WL = 0 (each stored value); WL toggling with BL equal to the stored value.
# Capacitance at each slew of CAPSLEWS (the Liberty takes the worst), energy at SLEW and at each
# sampled slew of the input power tables; one run per slew.
proc sim::bench_inputs {} {
    variable opt
    variable L
    set ps [lmap p [pts::union $L inpower] { dict get $p slew }]
    set slews [lsort -unique -real [concat [lmap s $opt(capslews) { pts::fmt $s }] [pts::fmt $opt(slew)] $ps]]
    set vdd [sim::vdd]
    set net ""
    set runs {}
    set cases {}
    set k 0
    foreach s $slews {
        lassign [sim::inputs_run $s p$k] alters tend tstep mt c
        if {$k == 0} {
            # the netlist: the first run's waves
            foreach {i pin v} {0 BL 0 1 BL 1 2 WL 0 3 WL 1} {
                set lv [expr {$v ? $vdd : 0}]
                append net "VWL$i wl$i 0 [sim::pwl {0 0 1 0}]\n"
                append net "VBL$i bl$i 0 [expr {$pin eq "BL" ? [sim::pwl [list 0 $lv 1 $lv]] : $lv}]\n"
                append net [sim::copy $i $opt(load) $opt(load)]
            }
        }
        lappend runs [list p$k $alters $tstep $tend $mt]
        lappend cases $s p$k $c
        incr k
    }
    set r [sim::sweep inputs "input capacitance and energy" $net $runs]
    foreach {s p c} $cases {
        foreach {m pin e v} $c {
            set q [dict get $r $p/q$m]
            if {($v && $q < 0.9 * $vdd) || (!$v && $q > 0.1 * $vdd)} { error "sim: input bench $m (slew $s) switched Q" }
            sim::put cap/$pin/$e/$v/$s [expr {abs([dict get $r $p/$m]) / (0.6 * $vdd)}]
            set en [expr {-$vdd * [dict get $r $p/e$m]}]
            sim::put [pts::key inpower inpow/$pin/$e/$v [dict create slew $s]] $en
            if {$s == [pts::fmt $opt(slew)]} { sim::put inpow/$pin/$e/$v $en }
        }
    }
    foreach pin {BL WL} {
        foreach e {rise fall} {
            foreach v {0 1} {
                set m 0.0
                foreach s $opt(capslews) { set m [expr {max($m, [sim::get cap/$pin/$e/$v/[pts::fmt $s]])}] }
                sim::put cap/$pin/$e/$v $m
            }
        }
    }
}

# one run of the input bench at slew s: a first WL pulse stores the value, then two edges of the
# pin under test, gap apart; returns {alters tend tstep meas cases}
proc sim::inputs_run {s p} {
    set vdd [sim::vdd]
    set full [expr {$s / 0.6}]
    set gap [expr {max(2.0e-9, 2.0 * $full)}]
    set tw1 [expr {0.2e-9 + $full}]
    set tw2 [expr {$tw1 + $gap}]
    set t1 [expr {$tw2 + $gap}]
    set t2 [expr {$t1 + $gap}]
    set tend [expr {$t2 + $gap}]
    set alters ""
    set mt ""
    set cases {}
    foreach {i pin v} {0 BL 0 1 BL 1 2 WL 0 3 WL 1} {
        if {$pin eq "BL"} {
            append alters [sim::alter_pwl VWL$i [sim::pwl_pts 0 [list [list $tw1 $s] [list $tw2 $s]]]]
            append alters [sim::alter_pwl VBL$i [sim::pwl_pts $v [list [list $t1 $s] [list $t2 $s]]]]
            set src VBL$i
            set first [expr {$v ? "fall" : "rise"}]
        } else {
            append alters [sim::alter_pwl VWL$i [sim::pwl_pts 0 [list [list $tw1 $s] [list $tw2 $s] [list $t1 $s] [list $t2 $s]]]]
            set src VWL$i
            set first rise
        }
        set second [expr {$first eq "rise" ? "fall" : "rise"}]
        foreach {t e} [list $t1 $first $t2 $second] {
            # 20 % .. 80 % of the ramp (an ideal source: the crossing times are exact)
            set a [expr {$t - $full / 2 + 0.2 * $full}]
            set b [expr {$t - $full / 2 + 0.8 * $full}]
            set m "c${i}$e"
            append mt "meas tran $m integ i($src) from=$a to=$b\necho RES $p/$m \$&$m\n"
            append mt "meas tran e$m integ i(vsup$i) from=[expr {$t - $full / 2 - 0.3e-9}] to=[expr {$t + $gap / 2 + $full / 2}]\necho RES $p/e$m \$&e$m\n"
            append mt "meas tran q$m find v(q$i) at=[expr {$t + $gap / 2 + $full / 2}]\necho RES $p/q$m \$&q$m\n"
            lappend cases $m $pin $e $v
        }
    }
    variable opt
    return [list $alters $tend [expr {max($opt(tstep), $full / 200)}] $mt $cases]
}

# ---- bench 5: leakage by DC operating point, one copy per state ---------------------------
proc sim::bench_leak {} {
    variable opt
    set vdd [sim::vdd]
    lassign [sim::cfg] sec temp
    set d "* leakage states ($opt(corner))\n"
    append d [sim::models_line]
    append d ".include $opt(netlist)\n.temp $temp\n.option gmin=1e-15 reltol=1e-6 abstol=1e-18\n"
    append d "VGND vgnd 0 0\nVNB vnb 0 0\n"
    set states {}
    foreach bl {0 1} { foreach wl {0 1} { foreach q {0 1} {
        if {$wl && $q != $bl} continue
        lappend states "$bl$wl$q"
    } } }
    set ns {}
    variable pins
    foreach s $states {
        lassign [split $s ""] bl wl q
        append d "VPWR$s vpwr$s 0 $vdd\nVPB$s vpb$s 0 $vdd\n"
        append d "VBL$s bl$s 0 [expr {$bl ? $vdd : 0}]\nVWL$s wl$s 0 [expr {$wl ? $vdd : 0}]\n"
        set map [dict create BL bl$s WL wl$s Q q$s Q_N qn$s VPWR vpwr$s VGND vgnd VPB vpb$s VNB vnb]
        set l "X$s"
        foreach p $pins { append l " [dict get $map $p]" }
        append d "$l $opt(cell)\n"
        lappend ns "v(q$s)=[expr {$q ? $vdd : 0}]" "v(qn$s)=[expr {$q ? 0 : $vdd}]"
    }
    append d ".nodeset [join $ns " "]\n.control\nop\n"
    foreach s $states {
        foreach src {VPWR VPB VBL VWL} { append d "echo RES i/$s/$src \$&i(${src}$s)\n" }
        append d "echo RES v/$s \$&v(q$s)\n"
    }
    append d "quit\n.endc\n.end\n"
    set r [sim::run leak $d]
    foreach s $states {
        lassign [split $s ""] bl wl q
        set vq [dict get $r v/$s]
        if {($q && $vq < 0.9 * $vdd) || (!$q && $vq > 0.1 * $vdd)} { error "sim: leakage state $s not held (Q=$vq)" }
        set tot 0.0
        foreach src {VPWR VPB VBL VWL} {
            set v [expr {$src eq "VBL" ? $bl * $vdd : ($src eq "VWL" ? $wl * $vdd : $vdd)}]
            set p [expr {-$v * [dict get $r i/$s/$src]}]
            sim::put leak/$s/$src $p
            set tot [expr {$tot + $p}]
        }
        sim::put leak/$s/total $tot
    }
}

# The flattened model file is data made by another tool: rerun the BL arcs at the reference point
# with the kit's combined .lib (section of the corner) and record the relative difference of the
# BL -> Q delays.
proc sim::guard {} {
    variable opt
    variable results
    set keep $results
    set models $opt(models)
    set dir $opt(dir)
    set opt(models) $opt(guard)
    set opt(dir) [file join $dir guard]
    sim::bench_arcs 1
    set g $results
    set results $keep
    set opt(models) $models
    set opt(dir) $dir
    foreach t {cell_rise cell_fall} {
        set a [dict get $keep arc/BL/Q/$t]
        set b [dict get $g arc/BL/Q/$t]
        sim::put guard/BL/Q/$t [expr {($a - $b) / $b}]
    }
    sim::put info/guard $opt(guard)
}

# The benches of this file are those of a latch whose outputs are its storage nodes, with data_in BL, enable WL and
# outputs Q (the stored bit) and Q_N; a description of another class, or a latch with other pins, is refused here
# (the combinational benches are still to come: issue 7 item 3).
proc sim::benches_for {d usage} {
    variable class
    variable need
    set class [dict get $d class]
    if {$class eq "combinational"} {
        if {[catch {comb::init $d} msg]} { opts::refuse $msg $usage }
        if {[catch {desc::driver $d $sim::opt(desc)} comb::drv]} { opts::refuse $comb::drv $usage }
        set need [concat $comb::ins $comb::outs]
        return
    }
    if {$class eq "three_state"} {
        if {[dict exists $d driven_by]} {
            opts::refuse "[dict get $d name]: driven_by on a three_state cell: the enable and disable benches (indep/tristate.tcl) do not wire drivers yet" $usage
        }
        if {[catch {tri::init $d} msg]} { opts::refuse $msg $usage }
        set need [concat $comb::ins $comb::outs]
        return
    }
    if {$class ne "latch"} {
        opts::refuse "[dict get $d name] is class $class: indep/sim.tcl has benches for classes latch, combinational and three_state only so far" $usage
    }
    set want {BL WL Q Q_N}
    set have [concat [desc::pins $d input] [desc::pins $d output]]
    if {[lsort $have] ne [lsort $want] || [dict get $d latch enable] ne "WL" || [dict get $d latch data_in] ne "BL"} {
        opts::refuse "[dict get $d name]: the latch benches drive data_in BL, enable WL and read Q, Q_N; its pins are $have" $usage
    }
}

proc sim::main {argv} {
    variable opt
    variable defaults
    variable benches
    variable table
    variable results
    variable L
    set usage [opts::usage sim.tcl $defaults]
    array set opt [opts::parse $argv $defaults $usage {netlist models lib cell}]
    if {[catch {ct::read $opt(corners)} table]} { opts::refuse "-corners: $table" $usage }
    if {![dict exists $table $opt(corner)]} {
        opts::refuse "unknown corner $opt(corner) (corners of $opt(corners): [dict keys $table])" $usage
    }
    # the class of the cell (its description): a latch's benches here, a combinational cell's in
    # indep/comb.tcl; other classes are refused
    if {$opt(desc) eq ""} { set opt(desc) [file join [file dirname $::here] cells [regsub {^.*?__} $opt(cell) {}] cell.tcl] }
    if {[catch {desc::read $opt(desc)} D]} { opts::refuse "-desc: $D" $usage }
    if {[dict get $D name] ne $opt(cell)} { opts::refuse "-desc $opt(desc) describes [dict get $D name], not $opt(cell)" $usage }
    sim::benches_for $D $usage
    variable class
    variable comb_benches
    # -only bound: the delay benches of the class (the corner-bound check at a simulation-only corner, indep/bound.tcl)
    if {$opt(only) eq "bound"} {
        if {[sim::own]} { opts::refuse "-only bound at $opt(corner): a Liberty corner's delays are compared with its own Liberty (-only auto)" $usage }
        set opt(only) [expr {$class eq "latch" ? {arcs enable} : {arcs}}]
    }
    if {$class in {combinational three_state}} {
        if {$opt(only) eq "auto"} { set opt(only) [expr {[sim::own] ? $comb_benches : {}}] }
        foreach b $opt(only) {
            if {$b ni $comb_benches} { opts::refuse "unknown bench '$b' in -only for class $class (known: auto $comb_benches)" $usage }
            if {![sim::own] && $b ne "arcs"} { opts::refuse "bench '$b' at $opt(corner): a simulation-only corner (Liberty [sim::libcorner]) of a $class cell runs only the delay bench arcs (the corner-bound check)" $usage }
        }
    } else {
        if {$opt(only) eq "auto"} {
            set opt(only) [expr {[sim::own] ? $benches : {constraints drive}}]
        }
        foreach b $opt(only) {
            if {$b ni $benches} { opts::refuse "unknown bench '$b' in -only (known: auto $benches)" $usage }
            if {![sim::own] && $b ni {constraints drive arcs enable}} {
                opts::refuse "bench '$b' at $opt(corner): a simulation-only corner (Liberty [sim::libcorner]) runs only constraints and drive, and the delay benches arcs and enable (the corner-bound check)" $usage
            }
        }
    }
    if {![sim::own] && ([lsearch -exact $opt(only) arcs] >= 0 || [lsearch -exact $opt(only) enable] >= 0)} {
        if {![llength $opt(boundlibs)]} { opts::refuse "bench arcs at the simulation-only corner $opt(corner): -boundlibs (every Liberty corner's file) is required: the points are the region they all allow" $usage }
        foreach f $opt(boundlibs) { if {![file exists $f]} { puts stderr "sim: -boundlibs $f: no such file"; exit 2 } }
    }
    if {$opt(points) ni {sampled all}} { opts::refuse "-points $opt(points): want sampled or all" $usage }
    if {$opt(points) eq "all" && $class ni {combinational three_state}} { opts::refuse "-points all: only the combinational and three-state benches sample every entry" $usage }
    foreach k {netlist models lib} {
        if {![file exists $opt($k)]} { puts stderr "sim: -$k $opt($k): no such file"; exit 2 }
    }
    # the driver of the driven pins: its extracted netlist (default beside the cell's: build/<driver>/)
    if {$class eq "combinational" && $comb::drv ne ""} {
        if {$opt(drvnetlist) eq ""} {
            set dc [dict get $comb::drv cell]
            set opt(drvnetlist) [file join [file dirname [file dirname $opt(netlist)]] $dc [regsub {__.*$} $opt(cell) ""]__$dc.pex.spice]
        }
        if {![file exists $opt(drvnetlist)]} { puts stderr "sim: -drvnetlist $opt(drvnetlist): no such file"; exit 2 }
        comb::init_driver
    }
    if {$opt(out) eq ""} { set opt(out) [file join $opt(dir) meas.txt] }
    # only this cell of the Liberty (a library of many cells)
    set L [lib::read $opt(lib) [list $opt(cell)]]
    # the Liberty must be the one that covers this corner: its figures are sampled at its indices
    set dc [lib::attr $L default_operating_conditions]
    if {$dc ne [sim::libcorner]} {
        puts stderr "sim: -lib $opt(lib) declares corner '$dc'; $opt(corner) is covered by the Liberty of [sim::libcorner]"
        exit 2
    }
    sim::read_pins
    set t0 [clock milliseconds]
    lassign [sim::cfg] sec temp vdd
    if {[sim::own]} {
        foreach k {corner cell netlist models lib slew load both c0 cslew} { sim::put info/$k $opt($k) }
        sim::put info/vdd $vdd
        sim::put info/section $sec
        sim::put info/temp $temp
    }
    set ns [dict get {combinational comb three_state tri latch sim} $class]
    if {[sim::own]} { sim::put info/class $class }
    set mc [expr {$class eq "latch" ? [sim::maxcap] : [comb::maxcap]}]
    foreach {k v} [list section $sec temp $temp vdd $vdd maxcap $mc liberty [sim::libcorner]] {
        if {$v ne ""} { sim::put info/part/$opt(corner)/$k $v }
    }
    foreach b $opt(only) {
        set tb [clock milliseconds]
        ${ns}::bench_$b
        sim::progress [format "bench %-12s %6.1f s" $b [expr {([clock milliseconds] - $tb) / 1000.0}]]
    }
    if {$opt(guard) ne "" && [sim::own]} { ${ns}::guard }
    sim::put part/$opt(corner) 1
    # all or nothing: the figures go to a temporary file renamed into place
    file mkdir [file dirname $opt(out)]
    set f [open $opt(out).tmp w]
    dict for {k v} $results { puts $f "$k $v" }
    close $f
    file rename -force $opt(out).tmp $opt(out)
    puts "sim: $opt(corner): [dict size $results] figures in [expr {([clock milliseconds] - $t0) / 1000.0}] s -> $opt(out)"
}

if {[info script] eq $::argv0} { sim::main $argv }

# indep/sim.tcl: independent re-simulation of the cell (own benches: plain SPICE decks with .meas,
# run by ngspice in batch). Shares no code with char/.
#   tclsh indep/sim.tcl -corner C -netlist FILE -models FILE -lib LIBERTY -dir RUNDIR [-out MEAS]
#                       [-guard COMBINED_LIB] [-only "arcs enable constraints inputs leak"] ...
# Unknown options are refused (exit 2). MEAS gets one "key value" line per figure, SI units (s, F, J, W).
#
# Where: every table of the Liberty LIBERTY (that corner's) is sampled at its four corners and its
# middle, at the Liberty's own index values (indep/points.tcl says which tables and how the keys
# read); and at the reference point: input slew SLEW (0.1 ns) and load LOAD (5 fF) for arcs and
# power, CSLEW (0.01 ns) on both pins for setup/hold, which keep the keys without a point.
# One ngspice process per bench: its .control block loops over the points (`alter` of the loads
# and of the PWL sources, then tran, meas and echo), so a point costs a tran, not a process.
#
# Measurement conditions: the conventions the Liberty header declares, implemented here anew:
#   delays 50 %-50 %, transitions 20-80 %, a table slew s driven as a linear full-swing ramp of s/0.6;
#   arcs: measured output loaded by the point's load, the other output by C0 (0.5 fF); BL arcs with
#     WL held high (BL rises, then falls), WL arcs from a rising WL writing the opposite value (the
#     edges that only set the state up are fast, FAST = 0.01 ns, and outside the event windows);
#   event windows: from 0.3 ns before the input ramp to SETTLE = s0 + k x load after it (1 ns +
#     150 ns/pF), and every window must end (and start) with both outputs within SETTLETOL (0.5 %)
#     of VDD of a rail, else the run stops;
#   energy F = E(VPWR) - sum over switching outputs of C V^2/2; a pin's internal power at load C is
#     F(C on the pin, C0 on the other) - F(C0, C0)/2;
#   input capacitance: charge between 20 % and 80 % of an input ramp / (0.6 VDD), on edges that switch
#     no output, at each slew of CAPSLEWS (compare.tcl takes the worst of slews and stored values);
#     input internal power: E(VPWR) on those edges at each sampled slew (compare.tcl takes the mean of
#     the two stored values);
#   the flattened model file is checked against the kit's combined .lib (-guard FILE);
#   constraints and pulse widths with LOAD on Q and Q_N; setup/hold at each sampled (WL slew, BL slew):
#     setup_falling: smallest BL-to-WL-fall time for which Q crosses 50 % of the new value within
#       1.1 d0 of BL's 50 % point (d0: the same BL edge, same slew, with WL held high) and the new
#       value stays;
#     hold_falling: smallest WL-fall-to-BL time for which Q and Q_N stay within 10 % of VDD of the
#       captured value;
#     found by rounds of parallel trials (12 copies a round, 4 rounds, the range scaled with the
#       slews), all points of a kind in one deck a round;
#     min_pulse_width at each sampled WL slew: the shortest WL high pulse (50 % to 50 %, not below the
#       ramp time s/0.6) that writes both values; compare.tcl wants the Liberty between it and 1.5 x it;
#   leakage: DC operating point (gmin 1e-15), power delivered by VPWR, VPB, BL and WL.
# Time step: the largest step of a run is its fastest ramp time / 20 within [TSTEP, TSTEPMAX]
#   (1 ps, 5 ps): against 1 ps everywhere the arcs moved by at most 0.4 % (0.3 ps), the constraints
#   by at most 0.6 ps (the search bracket); 5 ps everywhere moved constraints by up to 1.4 ps. A tran
#   that stops early (ngspice "timestep too small", seen once at a PWL corner) is repeated at half
#   the step; its partial figures are never used.
# Runtime (one ngspice thread, this machine): about 84 s per corner (arcs 6 s, WL arcs 10 s,
#   setup/hold/pulse searches 57 s, inputs 6 s, guard 5 s), both corners in parallel in `make
#   indep-sim`; the one-point benches it replaced took 87-89 s.
# Corners (-corner): tt_025C_1v80 (models section tt, 25 C, 1.8 V), ss_100C_1v60 (ss, 100 C, 1.6 V);
#   the corner, section, temperature and supply are written as info/* keys for compare.tcl.
# Keys (reference point): arc/<in>/<out>/<table>, sense/BL/<out>, pow/<in>/<out>/<rise_power|fall_power>,
#   inpow/<pin>/<edge>/<stored>, cap/<pin>/<edge>/<stored>[/<slew>], setup/<edge>, hold/<edge>, d0/<edge>;
#   (sampled points) the same with @<slew>@<load>, @<WL slew>@<BL slew> or @<slew> (indep/points.tcl),
#   wmin/WL@<slew>, pulse/<value>@<slew>; leak/<BL><WL><Q>/<source>.

set here [file dirname [file normalize [info script]]]
source [file join $here liberty.tcl]
source [file join $here points.tcl]
source [file join $here opts.tcl]

namespace eval sim {
    variable opt
    variable defaults {corner tt_025C_1v80 netlist "" models "" lib "" dir build/indep out "" guard ""
        slew 0.1e-9 load 5e-15 c0 0.5e-15 cslew 0.01e-9 fast 0.01e-9 capslews {0.01e-9 0.1e-9 1.5e-9}
        cell "" tstep 1e-12 tstepmax 5e-12 settle {1e-9 1.5e5} settletol 0.005
        searchn 5 searchk 1 searchres 0.5e-12 searchrel 0.002 searchrounds 20
        only "arcs enable constraints inputs leak"}
    variable corners {tt_025C_1v80 {tt 25 1.8} ss_100C_1v60 {ss 100 1.6}}
    variable pins {}
    variable results {}
    variable L {}
}

proc sim::cfg {} {
    variable opt
    variable corners
    return [dict get $corners $opt(corner)]
}

proc sim::vdd {} { lindex [sim::cfg] 2 }

proc sim::progress {msg} { puts "sim: $msg"; flush stdout }

# pin order of the subcircuit in the netlist file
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
    foreach need {BL WL Q Q_N VPWR VGND VPB VNB} {
        if {$need ni $pins} { error "sim: pin $need missing from $opt(cell)" }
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
    catch {exec ngspice -b $sp 2>@1} out
    set f [open [file join $opt(dir) $name.log] w]
    puts $f $out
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

# one process for many points: the netlist, then per run {tag alters tstep tend meas}: the alter
# lines, a tran, the meas/echo lines (their keys start with tag/), how far the tran fell short of
# tend, and the plot dropped. A tran that stopped before tend (ngspice: "timestep too small") leaves partial
# figures: its keys are dropped and the run is repeated once, in a second deck, at half the step.
proc sim::sweep {name title net runs {retry 1}} {
    set d [sim::header $title]
    append d $net ".control\n"
    foreach r $runs {
        lassign $r tag alters tstep tend meas
        append d $alters "tran $tstep $tend\n" $meas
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

# the reference point of the arcs, then the Liberty's sampled points of input in's arcs and power
proc sim::arc_points {in} {
    variable opt
    variable L
    set ref [dict create slew [pts::fmt $opt(slew)] load [pts::fmt $opt(load)]]
    set out [list $ref]
    foreach c [pts::union $L {delay transition power} [list arc/$in/* pow/$in/*]] {
        if {[pts::key delay "" $c] ne [pts::key delay "" $ref]} { lappend out $c }
    }
    return $out
}

# Three copies: a (C on Q, C0 on Q_N), b (C0 on Q, C on Q_N), c (C0, C0), one run per point.
# wave: proc giving {WL-pwl BL-pwl events tend} for a point (events: list of {tag input tin tb ta}).
proc sim::three_copies {name title wave points} {
    variable opt
    set net ""
    lassign [{*}$wave [lindex $points 0]] wl bl
    foreach s {a b c} {
        append net "VWL$s wl$s 0 [sim::pwl $wl]\nVBL$s bl$s 0 [sim::pwl $bl]\n" [sim::copy $s $opt(c0) $opt(c0)]
    }
    set runs {}
    set k 0
    foreach pt $points {
        lassign [{*}$wave $pt] wl bl events tend
        set C [dict get $pt load]
        set alters "alter CQa = $C\nalter CQNb = $C\n"
        foreach s {a b c} { append alters [sim::alter_pwl VWL$s $wl] [sim::alter_pwl VBL$s $bl] }
        set meas ""
        foreach ev $events {
            lassign $ev tag in tin tb ta
            foreach s {a b c} { append meas [sim::event_meas p$k $tag$s $in $s $tb $ta] }
        }
        lappend runs [list p$k $alters [sim::tstep [dict get $pt slew]] $tend $meas]
        incr k
    }
    return [sim::sweep $name $title $net $runs]
}

# arc entries and internal power of output pins from event tag of point k (input in)
proc sim::collect {r k pt tag in ref} {
    variable opt
    set p p$k
    set C [dict get $pt load]
    foreach O {Q Q_N} s {a b} {
        set sw [sim::swing $r $p $tag$s $O]
        if {$sw == 0} { error "sim: point $pt event $tag ($in) did not switch $O" }
        set oe [expr {$sw > 0 ? "rise" : "fall"}]
        set n "$tag${s}_${O}_$oe"
        set cq [expr {$s eq "a" ? $C : $opt(c0)}]
        set cqn [expr {$s eq "a" ? $opt(c0) : $C}]
        set f [sim::energy $r $p $tag$s $cq $cqn]
        set f0 [sim::energy $r $p ${tag}c $opt(c0) $opt(c0)]
        set fig [dict create cell_$oe [dict get $r $p/d/$n] ${oe}_transition [dict get $r $p/s/$n]]
        dict for {t v} $fig {
            sim::put [pts::key delay arc/$in/$O/$t $pt] $v
            if {$ref} { sim::put arc/$in/$O/$t $v }
        }
        sim::put [pts::key power pow/$in/$O/${oe}_power $pt] [expr {$f - $f0 / 2}]
        if {$ref} { sim::put pow/$in/$O/${oe}_power [expr {$f - $f0 / 2}] }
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
    set r [sim::three_copies arcs "BL arcs, WL=1" sim::wave_bl $points]
    set k 0
    foreach pt $points {
        foreach tag {blr blf} e {rise fall} {
            sim::collect $r $k $pt $tag BL [expr {$k == 0}]
            if {$k == 0} {
                foreach O {Q Q_N} {
                    set sw [sim::swing $r p0 ${tag}a $O]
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
    set r [sim::three_copies enable "WL arcs" sim::wave_wl $points]
    set k 0
    foreach pt $points {
        sim::collect $r $k $pt wl1 WL [expr {$k == 0}]
        sim::collect $r $k $pt wl0 WL [expr {$k == 0}]
        incr k
    }
}

# ---- bench 3: constraints by parallel copies (one copy per trial offset) ----------------
# points: the reference (CSLEW on both pins), then the Liberty's setup/hold points
proc sim::constraint_points {} {
    variable opt
    variable L
    set ref [dict create related [pts::fmt $opt(cslew)] constrained [pts::fmt $opt(cslew)]]
    set out [list $ref]
    foreach c [pts::union $L constraint] {
        if {[pts::key constraint "" $c] ne [pts::key constraint "" $ref]} { lappend out $c }
    }
    return $out
}

# d0: BL -> Q delay with WL held high, LOAD on both outputs, at each BL slew
proc sim::bench_d0 {slews} {
    variable opt
    set vdd [sim::vdd]
    set net "VWLa wla 0 $vdd\nVBLa bla 0 [sim::pwl {0 0 1 0}]\n[sim::copy a $opt(load) $opt(load)]"
    set runs {}
    set k 0
    set S [sim::settle $opt(load)]
    foreach sb $slews {
        set f [expr {$sb / 0.6}]
        set t1 [expr {0.5e-9 + $f / 2}]
        set t2 [expr {$t1 + $f + $S + 0.3e-9}]
        set tend [expr {$t2 + $f / 2 + $S}]
        set meas [sim::event_meas p$k r BL a [expr {$t1 - $f / 2 - 0.3e-9}] [expr {$t1 + $f / 2 + $S}]]
        append meas [sim::event_meas p$k f BL a [expr {$t2 - $f / 2 - 0.3e-9}] $tend]
        lappend runs [list p$k [sim::alter_pwl VBLa [sim::pwl_pts 0 [list [list $t1 $sb] [list $t2 $sb]]]] [sim::tstep $sb] $tend $meas]
        incr k
    }
    set r [sim::sweep d0 "d0" $net $runs]
    set k 0
    foreach sb $slews {
        sim::put d0/rise@[pts::fmt $sb] [dict get $r p$k/d/r_Q_rise]
        sim::put d0/fall@[pts::fmt $sb] [dict get $r p$k/d/f_Q_fall]
        incr k
    }
}

# the waves of one trial and the end of its run, for kind at point pt and offset off
#   setup_*/hold_*: pt {related WL-slew constrained BL-slew}: WL rises fast at 0.2 ns (the old value
#     is written) and falls at tw with the WL slew; BL toggles at tw - off (setup) or tw + off (hold)
#     with the BL slew; BL's ramp starts at 1.0 ns or later; the run ends 1.5 ns after the last ramp;
#   pulse_V: pt {related WL-slew}: a fast WL pulse 0.2-1.0 ns writes the opposite value, BL -> V at
#     1.2 ns, then a WL pulse of width off (50 % to 50 %) whose ramp starts at 1.5 ns
# returns {WL-pwl BL-pwl tend tb}: tb is BL's 50 % time (setup/hold)
proc sim::trial_geometry {kind pt off} {
    variable opt
    set ff $opt(fast)
    set sw [dict get $pt related]
    set fw [expr {$sw / 0.6}]
    if {[string match pulse_* $kind]} {
        set val [string index $kind end]
        set t0 1.5e-9
        set tend [expr {max(4.0e-9, $t0 + $off + $fw + 1.5e-9)}]
        set bl [sim::pwl_pts [expr {1 - $val}] [list [list 1.2e-9 $ff]]]
        return [list [sim::pwl_pulse $off $sw $t0] $bl $tend ""]
    }
    set sb [dict get $pt constrained]
    set fb [expr {$sb / 0.6}]
    set old [expr {[string match *_rise $kind] ? 0 : 1}]
    # BL's 50 % time relative to tw
    set x [expr {[string match setup_* $kind] ? -$off : $off}]
    set tw [expr {max(1.0e-9 - $x + $fb / 2, 1.0e-9 + $fw / 2)}]
    set tend [expr {max($tw + $x + $fb / 2, $tw + $fw / 2) + 1.5e-9}]
    set wl [sim::pwl_pts 0 [list [list 0.2e-9 $ff] [list $tw $sw]]]
    set bl [sim::pwl_pts $old [list [list [expr {$tw + $x}] $sb]]]
    return [list $wl $bl $tend [expr {$tw + $x}]]
}

# one deck for the trials of a round (one cell copy, LOAD on both outputs, one run per trial):
# jobs is a list of {kind pt offsets}, kind one of setup_rise setup_fall hold_rise hold_fall
# pulse_1 pulse_0; returns per job the pass (1/0) of each offset
proc sim::trials {name jobs} {
    variable opt
    set vdd [sim::vdd]
    lassign [lindex $jobs 0] kind pt offsets
    lassign [sim::trial_geometry $kind $pt [lindex $offsets 0]] wl bl
    set net "VWL0 wl0 0 [sim::pwl $wl]\nVBL0 bl0 0 [sim::pwl $bl]\n[sim::copy 0 $opt(load) $opt(load)]"
    set runs {}
    set k 0
    set mid [expr {0.5 * $vdd}]
    foreach job $jobs {
        lassign $job kind pt offsets
        set fast [expr {min([dict get $pt related], [dict exists $pt constrained] ? [dict get $pt constrained] : 1)}]
        set i 0
        foreach off $offsets {
            lassign [sim::trial_geometry $kind $pt $off] wl bl tend tb
            set p p$k/$i
            set alters [sim::alter_pwl VWL0 $wl][sim::alter_pwl VBL0 $bl]
            set mt "meas tran f find v(q0) at=[expr {$tend - 1e-12}]\necho RES $p/q \$&f\n"
            if {![string match pulse_* $kind]} {
                # from the start of BL's ramp
                set t0 [expr {$tb - [dict get $pt constrained] / 0.6 / 2 - 1e-12}]
                if {[string match setup_* $kind]} {
                    set dir [expr {[string match *_rise $kind] ? "rise" : "fall"}]
                    append mt "meas tran d trig v(bl0) val=$mid cross=1 td=$t0 targ v(q0) val=$mid $dir=1 td=$t0\n"
                    append mt "echo RES $p/d \$&d\n"
                } else {
                    foreach nd {q0 qn0} { foreach m {max min} {
                        append mt "meas tran ${m}_$nd $m v($nd) from=$t0 to=$tend\necho RES $p/${m}_$nd \$&${m}_$nd\n"
                    } }
                }
            }
            lappend runs [list $p $alters [sim::tstep $fast] $tend $mt]
            incr i
        }
        incr k
    }
    set r [sim::sweep $name "setup, hold and pulse trials" $net $runs]
    set out {}
    set k 0
    foreach job $jobs {
        lassign $job kind pt offsets
        set old [expr {[string match *_rise $kind] ? 0 : 1}]
        set pass {}
        for {set i 0} {$i < [llength $offsets]} {incr i} {
            set p p$k/$i
            set q [dict get $r $p/q]
            set got [expr {$q > 0.8 * $vdd ? 1 : ($q < 0.2 * $vdd ? 0 : "x")}]
            switch -glob $kind {
                setup_* {
                    set ok [expr {$got eq (1 - $old)}]
                    if {$ok} {
                        if {![dict exists $r $p/d]} { set ok 0 } else {
                            set e [expr {[string match *_rise $kind] ? "rise" : "fall"}]
                            set ok [expr {[dict get $r $p/d] <= 1.1 * [sim::get d0/$e@[pts::fmt [dict get $pt constrained]]]}]
                        }
                    }
                }
                hold_* {
                    # captured value old: Q within 10 % of its rail, Q_N within 10 % of the other
                    if {$old} {
                        set ok [expr {[dict get $r $p/min_q0] >= 0.9 * $vdd && [dict get $r $p/max_qn0] <= 0.1 * $vdd}]
                    } else {
                        set ok [expr {[dict get $r $p/max_q0] <= 0.1 * $vdd && [dict get $r $p/min_qn0] >= 0.9 * $vdd}]
                    }
                }
                pulse_* { set ok [expr {$got eq [string index $kind end]}] }
            }
            lappend pass $ok
        }
        lappend out $pass
        incr k
    }
    return $out
}

# WL: a fast pulse 0.2-1.0 ns, then a pulse of width w (50 % to 50 %) whose ramp starts at t0; a
# width of slew/0.6 or less is a triangle that just reaches VDD
proc sim::pwl_pulse {w slew t0} {
    variable opt
    set vdd [sim::vdd]
    set full [expr {$slew / 0.6}]
    set pts [sim::pwl_pts 0 [list [list 0.2e-9 $opt(fast)] [list 1.0e-9 $opt(fast)]]]
    if {$w <= $full * (1 + 1e-9)} {
        lappend pts [format %.7e $t0] 0 [format %.7e [expr {$t0 + $full}]] $vdd [format %.7e [expr {$t0 + 2 * $full}]] 0
    } else {
        lappend pts [format %.7e $t0] 0 [format %.7e [expr {$t0 + $full}]] $vdd \
            [format %.7e [expr {$t0 + $w}]] $vdd [format %.7e [expr {$t0 + $w + $full}]] 0
    }
    return $pts
}

# smallest passing offset of each job {kind pt lo hi lowok}, by rounds of trials, all jobs of a
# round in one deck: round 0 tries SEARCHN (5) offsets from lo to hi (the pass set must be
# contiguous and reach hi; lo must fail unless lowok, then lo is the answer); each later round tries
# SEARCHK (1: bisection) offsets inside the bracket [last fail, first pass], until the bracket is at
# most max(SEARCHRES, SEARCHREL x |first pass|) wide (0.5 ps or 0.2 %: a sixth and a tenth of the
# constraint tolerance); SEARCHROUNDS (20) is a count limit, the run stops if it is reached.
# Returns the first pass.
proc sim::search {name jobs} {
    variable opt
    set nj [llength $jobs]
    set done [lrepeat $nj ""]
    set br [lmap j $jobs { list [dict get $j lo] [dict get $j hi] }]
    for {set r 0} {$r < $opt(searchrounds)} {incr r} {
        set act {}
        set tj {}
        for {set i 0} {$i < $nj} {incr i} {
            if {[lindex $done $i] ne ""} continue
            lassign [lindex $br $i] lo hi
            if {$r == 0} {
                set n $opt(searchn)
                set offs [lmap k [lsearch -all [lrepeat $n x] x] { expr {$lo + ($hi - $lo) * $k / ($n - 1.0)} }]
            } else {
                set n $opt(searchk)
                set offs [lmap k [lsearch -all [lrepeat $n x] x] { expr {$lo + ($hi - $lo) * ($k + 1) / ($n + 1.0)} }]
            }
            lappend act $i
            lappend tj [list [dict get [lindex $jobs $i] kind] [dict get [lindex $jobs $i] pt] $offs]
        }
        if {![llength $act]} break
        set res [sim::trials ${name}_$r $tj]
        foreach i $act pass $res t $tj {
            set job [lindex $jobs $i]
            set offs [lindex $t 2]
            set what "[dict get $job kind] at [dict get $job pt]"
            lassign [lindex $br $i] lo hi
            if {$r > 0} {
                # the bracket's ends are known: lo fails, hi passes
                set offs [concat $lo $offs $hi]
                set pass [concat 0 $pass 1]
            }
            set first [lsearch $pass 1]
            if {$first < 0} { error "sim: $what: no pass in \[$lo, $hi\]: $pass" }
            if {$first == 0} {
                if {[dict get $job lowok]} { lset done $i $lo; continue }
                error "sim: $what: passes at the low end $lo"
            }
            if {[lsearch [lrange $pass $first end] 0] >= 0} { error "sim: $what: pass/fail not monotonic: $pass at $offs" }
            set lo [lindex $offs [expr {$first - 1}]]
            set hi [lindex $offs $first]
            lset br $i [list $lo $hi]
            if {$hi - $lo <= max($opt(searchres), $opt(searchrel) * abs($hi))} { lset done $i $hi }
        }
    }
    for {set i 0} {$i < $nj} {incr i} {
        if {[lindex $done $i] eq ""} {
            error "sim: [dict get [lindex $jobs $i] kind] at [dict get [lindex $jobs $i] pt]: bracket [lindex $br $i] after $opt(searchrounds) rounds"
        }
    }
    return $done
}

proc sim::bench_constraints {} {
    variable opt
    variable L
    set pts [sim::constraint_points]
    sim::bench_d0 [lsort -unique -real [lmap p $pts { dict get $p constrained }]]
    set k d0/rise@[pts::fmt $opt(cslew)]; sim::put d0/rise [sim::get $k]
    set k d0/fall@[pts::fmt $opt(cslew)]; sim::put d0/fall [sim::get $k]
    # search ranges widen with the ramps: setup fails when BL moves after WL has closed, passes when
    # it settled well before WL starts to fall; hold the other way round
    set jobs {}
    foreach e {rise fall} {
        foreach p $pts {
            set f [expr {([dict get $p related] + [dict get $p constrained]) / 0.6}]
            lappend jobs [dict create kind setup_$e pt $p lo [expr {-0.5e-9 - $f / 2}] hi [expr {0.7e-9 + $f}] lowok 0]
            lappend jobs [dict create kind hold_$e pt $p lo [expr {-0.6e-9 - $f}] hi [expr {0.6e-9 + $f}] lowok 0]
        }
    }
    # min pulse width at each sampled WL slew: the shortest WL high pulse (50 % to 50 %) that writes
    # both values; a pulse of the ramp time s/0.6 is a triangle that just reaches VDD, the shortest tried
    set mp [pts::union $L mpw]
    if {![llength $mp]} { set mp [list [dict create related [pts::fmt $opt(cslew)]]] }
    foreach v {1 0} {
        foreach p $mp {
            set f [expr {[dict get $p related] / 0.6}]
            lappend jobs [dict create kind pulse_$v pt $p lo $f hi [expr {max(0.8e-9, 3 * $f)}] lowok 1]
        }
    }
    set val [sim::search constraints $jobs]
    foreach j $jobs x $val {
        lassign [split [dict get $j kind] _] kind e
        set p [dict get $j pt]
        if {$kind eq "pulse"} {
            sim::put [pts::key mpw pulse/$e $p] $x
        } else {
            sim::put [pts::key constraint $kind/$e $p] $x
            if {$p eq [lindex $pts 0]} { sim::put $kind/$e $x }
        }
    }
    foreach p $mp {
        sim::put [pts::key mpw wmin/WL $p] [expr {max([sim::get [pts::key mpw pulse/1 $p]], [sim::get [pts::key mpw pulse/0 $p]])}]
    }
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

proc sim::main {argv} {
    variable opt
    variable defaults
    variable corners
    variable results
    variable L
    array set opt [opts::parse $argv $defaults [opts::usage sim.tcl $defaults] {netlist models lib}]
    if {![dict exists $corners $opt(corner)]} {
        opts::refuse "unknown corner $opt(corner) (known: [dict keys $corners])" [opts::usage sim.tcl $defaults]
    }
    foreach b $opt(only) {
        if {$b ni {arcs enable constraints inputs leak}} { opts::refuse "unknown bench '$b' in -only" [opts::usage sim.tcl $defaults] }
    }
    foreach k {netlist models lib} {
        if {![file exists $opt($k)]} { puts stderr "sim: -$k $opt($k): no such file"; exit 2 }
    }
    if {$opt(out) eq ""} { set opt(out) [file join $opt(dir) meas.txt] }
    set L [lib::read $opt(lib)]
    if {$opt(cell) eq ""} { set opt(cell) [lib::name [lindex [lib::children $L cell] 0]] }
    sim::read_pins
    set t0 [clock milliseconds]
    foreach k {corner netlist models lib slew load c0 cslew} { sim::put info/$k $opt($k) }
    sim::put info/vdd [sim::vdd]
    lassign [sim::cfg] sec temp
    sim::put info/section $sec
    sim::put info/temp $temp
    foreach b $opt(only) { sim::bench_$b }
    if {$opt(guard) ne ""} { sim::guard }
    # all or nothing: the figures go to a temporary file renamed into place
    file mkdir [file dirname $opt(out)]
    set f [open $opt(out).tmp w]
    dict for {k v} $results { puts $f "$k $v" }
    close $f
    file rename -force $opt(out).tmp $opt(out)
    puts "sim: [dict size $results] figures in [expr {([clock milliseconds] - $t0) / 1000.0}] s -> $opt(out)"
}

if {[info script] eq $::argv0} { sim::main $argv }

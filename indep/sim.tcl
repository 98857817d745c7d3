# indep/sim.tcl: independent re-simulation of sky130_mz_ef__cfglat_1 (own benches: plain SPICE
# decks with .meas, run by ngspice in batch). Shares no code with char/.
#   tclsh indep/sim.tcl -corner tt_025C_1v80 -netlist FILE -models FILE -dir RUNDIR [-out MEAS]
# MEAS gets one "key value" line per figure, SI units (s, F, J, W).
#
# Measurement conditions: the conventions the Liberty header declares, implemented here anew:
#   delays 50 %-50 %, transitions 20-80 %, a table slew s driven as a linear full-swing ramp of s/0.6;
#   arcs: measured output loaded by LOAD (5 fF), the other output by C0 (0.5 fF);
#   energy F = E(VPWR) - sum over switching outputs of C V^2/2; a pin's internal power at load C is
#     F(C on the pin, C0 on the other) - F(C0, C0)/2;
#   input capacitance: charge between 20 % and 80 % of an input ramp / (0.6 VDD), on edges that switch
#     no output, at each slew of CAPSLEWS (compare.tcl takes the worst of slews and stored values);
#     input internal power: E(VPWR) on those edges at SLEW (compare.tcl takes the mean of the two
#     stored values);
#   the flattened model file is checked against the kit's combined .lib (-guard FILE);
#   constraints and pulse widths with LOAD on Q and Q_N, at slew CSLEW on BL and WL (pulse widths
#   also at the other slews of MPWSLEWS):
#     setup_falling: smallest BL-to-WL-fall time for which Q crosses 50 % of the new value within
#       1.1 d0 of BL's 50 % point (d0: the same BL edge with WL held high) and the new value stays;
#     hold_falling: smallest WL-fall-to-BL time for which Q and Q_N stay within 10 % of VDD of the
#       captured value;
#     min_pulse_width: the shortest WL high pulse (50 % to 50 %, not below the ramp time s/0.6)
#       that writes both values; compare.tcl wants the Liberty between it and 1.5 x it;
#   leakage: DC operating point (gmin 1e-15), power delivered by VPWR, VPB, BL and WL.
# Corners (-corner): tt_025C_1v80 (models section tt, 25 C, 1.8 V), ss_100C_1v60 (ss, 100 C, 1.6 V);
#   the corner, section, temperature and supply are written as info/* keys for compare.tcl.
# Keys: arc/<in>/<out>/<table>, sense/BL/<out>, pow/<in>/<out>/<rise_power|fall_power>,
#   inpow/<pin>/<edge>/<stored>, cap/<pin>/<edge>/<stored>, setup/<edge>, hold/<edge>,
#   pulse/<value>/<slew ns>, wmin/WL/<slew s>, d0/<edge>, leak/<BL><WL><Q>/<source>.

namespace eval sim {
    variable opt
    array set opt {corner tt_025C_1v80 netlist "" models "" dir build/indep out "" slew 0.1e-9 load 5e-15
                   c0 0.5e-15 cslew 0.01e-9 mpwslews {0.01e-9 0.5e-9} capslews {0.01e-9 0.1e-9 1.5e-9} cell sky130_mz_ef__cfglat_1 tstep 1e-12
                   only "arcs enable constraints inputs leak"}
    variable corners {tt_025C_1v80 {tt 25 1.8} ss_100C_1v60 {ss 100 1.6}}
    variable pins {}
    variable results {}
}

proc sim::cfg {} {
    variable opt
    variable corners
    return [dict get $corners $opt(corner)]
}

proc sim::vdd {} { lindex [sim::cfg] 2 }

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

# one cell copy with suffix s: nodes bl$s wl$s q$s qn$s, own VPWR source vp$s; VPB, VGND, VNB shared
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

proc sim::header {title} {
    variable opt
    lassign [sim::cfg] sec temp vdd
    set h "* $title ($opt(corner))\n"
    if {[string match *.lib.spice $opt(models)]} {
        append h ".lib $opt(models) $sec\n"
    } else {
        append h ".include $opt(models)\n"
    }
    append h ".include $opt(netlist)\n.temp $temp\n"
    append h ".option gmin=1e-15 method=gear reltol=1e-4 abstol=1e-15 vntol=1e-7\n"
    append h "VPB vpb 0 $vdd\nVGND vgnd 0 0\nVNB vnb 0 0\n"
    return $h
}

# PWL of a signal: initial level (0/1) and the 50 % crossing times of its edges (each toggles it);
# linear ramps of full swing slew/0.6
proc sim::pwl {init times slew} {
    set vdd [sim::vdd]
    set full [expr {$slew / 0.6}]
    set v [expr {$init ? $vdd : 0.0}]
    set pts [list 0 $v]
    foreach t $times {
        lappend pts [format %.7e [expr {$t - $full / 2}]] $v
        set v [expr {$v > 0 ? 0.0 : $vdd}]
        lappend pts [format %.7e [expr {$t + $full / 2}]] $v
    }
    return "pwl([join $pts " "])"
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

proc sim::put {k v} {
    variable results
    dict set results $k $v
}

proc sim::get {k} {
    variable results
    dict get $results $k
}

# measure lines for one input event at tin on copy s: output levels before/after, delays,
# transitions, and E(VPWR) over [tin - 0.4 ns, tin + win]
proc sim::event_meas {tag in s tin win} {
    set vdd [sim::vdd]
    set lo [expr {0.2 * $vdd}]; set mid [expr {0.5 * $vdd}]; set hi [expr {0.8 * $vdd}]
    set tb [expr {$tin - 0.4e-9}]
    set ta [expr {$tin + $win}]
    set inode [expr {$in eq "BL" ? "bl$s" : "wl$s"}]
    set d ""
    append d "meas tran e_$tag integ i(vsup$s) from=$tb to=$ta\necho RES e/$tag \$&e_$tag\n"
    foreach out [list q$s qn$s] O {Q Q_N} {
        append d "meas tran b_${tag}_$O find v($out) at=$tb\nmeas tran a_${tag}_$O find v($out) at=$ta\n"
        append d "echo RES b/$tag/$O \$&b_${tag}_$O\necho RES a/$tag/$O \$&a_${tag}_$O\n"
        foreach oe {rise fall} {
            set n "${tag}_${O}_$oe"
            set x1 [expr {$oe eq "rise" ? $lo : $hi}]
            set x2 [expr {$oe eq "rise" ? $hi : $lo}]
            append d "meas tran d_$n trig v($inode) val=$mid cross=1 td=$tb targ v($out) val=$mid $oe=1 td=$tb\n"
            append d "meas tran s_$n trig v($out) val=$x1 $oe=1 td=$tb targ v($out) val=$x2 $oe=1 td=$tb\n"
            append d "echo RES d/$n \$&d_$n\necho RES s/$n \$&s_$n\n"
        }
    }
    return $d
}

# +1 / -1 / 0: how output O moved in event tag
proc sim::swing {r tag O} {
    set vdd [sim::vdd]
    set b [dict get $r b/$tag/$O]
    set a [dict get $r a/$tag/$O]
    if {$b < 0.2 * $vdd && $a > 0.8 * $vdd} { return 1 }
    if {$b > 0.8 * $vdd && $a < 0.2 * $vdd} { return -1 }
    return 0
}

# F = E(VPWR) - sum over switching outputs of C V^2 / 2
proc sim::energy {r tag cq cqn} {
    set vdd [sim::vdd]
    set e [expr {-$vdd * [dict get $r e/$tag]}]
    if {[sim::swing $r $tag Q] != 0} { set e [expr {$e - $cq * $vdd * $vdd / 2}] }
    if {[sim::swing $r $tag Q_N] != 0} { set e [expr {$e - $cqn * $vdd * $vdd / 2}] }
    return $e
}

# Three copies: a (LOAD on Q, C0 on Q_N), b (C0 on Q, LOAD on Q_N), c (C0, C0).
# events: list of {tag input tin}; returns the result dict
proc sim::three_copies {name title wlwave blwave events tend} {
    variable opt
    set d [sim::header $title]
    foreach s {a b c} cq [list $opt(load) $opt(c0) $opt(c0)] cqn [list $opt(c0) $opt(load) $opt(c0)] {
        append d "VWL$s wl$s 0 $wlwave\nVBL$s bl$s 0 $blwave\n" [sim::copy $s $cq $cqn]
    }
    append d ".control\ntran $opt(tstep) $tend 0 $opt(tstep)\n"
    foreach ev $events {
        lassign $ev tag in tin
        foreach s {a b c} { append d [sim::event_meas $tag$s $in $s $tin 1.5e-9] }
    }
    append d "quit\n.endc\n.end\n"
    return [sim::run $name $d]
}

# arc entries and internal power of output pins from one event tag (input in)
proc sim::collect {r tag in} {
    variable opt
    foreach O {Q Q_N} s {a b} {
        set sw [sim::swing $r $tag$s $O]
        if {$sw == 0} { error "sim: event $tag ($in) did not switch $O" }
        set oe [expr {$sw > 0 ? "rise" : "fall"}]
        set n "$tag${s}_${O}_$oe"
        sim::put arc/$in/$O/cell_$oe [dict get $r d/$n]
        sim::put arc/$in/$O/${oe}_transition [dict get $r s/$n]
        set cq [expr {$s eq "a" ? $opt(load) : $opt(c0)}]
        set cqn [expr {$s eq "a" ? $opt(c0) : $opt(load)}]
        set f [sim::energy $r $tag$s $cq $cqn]
        set f0 [sim::energy $r ${tag}c $opt(c0) $opt(c0)]
        sim::put pow/$in/$O/${oe}_power [expr {$f - $f0 / 2}]
    }
}

# ---- bench 1: BL arcs while transparent (WL = 1) -----------------------------------------
proc sim::bench_arcs {} {
    variable opt
    set vdd [sim::vdd]
    set r [sim::three_copies arcs "BL arcs, WL=1" $vdd [sim::pwl 0 {1.0e-9 3.0e-9} $opt(slew)] \
               {{blr BL 1.0e-9} {blf BL 3.0e-9}} 5.0e-9]
    foreach tag {blr blf} e {rise fall} {
        sim::collect $r $tag BL
        foreach O {Q Q_N} {
            set sw [sim::swing $r ${tag}a $O]
            set same [expr {($e eq "rise") == ($sw > 0)}]
            sim::put sense/BL/$O [expr {$same ? "positive_unate" : "negative_unate"}]
        }
    }
}

# ---- bench 2: WL arcs (WL rises onto a new BL value) -------------------------------------
proc sim::bench_enable {} {
    variable opt
    # write 0; close; BL -> 1; open (Q rises); close; BL -> 0; open (Q falls). No other edge
    # falls inside an event's energy window [t - 0.4 ns, t + 1.5 ns].
    set wl [sim::pwl 0 {0.2e-9 1.0e-9 2.5e-9 4.5e-9 6.0e-9} $opt(slew)]
    set bl [sim::pwl 0 {1.5e-9 5.0e-9} $opt(slew)]
    set r [sim::three_copies enable "WL arcs" $wl $bl {{wl1 WL 2.5e-9} {wl0 WL 6.0e-9}} 7.6e-9]
    sim::collect $r wl1 WL
    sim::collect $r wl0 WL
}

# ---- bench 3: constraints by parallel copies (one copy per trial offset) ----------------
# d0: BL -> Q delay with WL held high, LOAD on both outputs, slew CSLEW
proc sim::bench_d0 {} {
    variable opt
    set vdd [sim::vdd]
    set d [sim::header "d0"]
    append d "VWLa wla 0 $vdd\nVBLa bla 0 [sim::pwl 0 {1.0e-9 3.0e-9} $opt(cslew)]\n"
    append d [sim::copy a $opt(load) $opt(load)]
    append d ".control\ntran $opt(tstep) 5e-9 0 $opt(tstep)\n"
    append d [sim::event_meas r BL a 1.0e-9 1.5e-9] [sim::event_meas f BL a 3.0e-9 1.5e-9]
    append d "quit\n.endc\n.end\n"
    set r [sim::run d0 $d]
    sim::put d0/rise [dict get $r d/r_Q_rise]
    sim::put d0/fall [dict get $r d/f_Q_fall]
}

# kind: setup_rise setup_fall hold_rise hold_fall pulse_1 pulse_0; returns pass (1/0) per offset
proc sim::trials {kind offsets round} {
    variable opt
    set vdd [sim::vdd]
    set cs $opt(cslew)
    set full [expr {$cs / 0.6}]
    set tw 1.2e-9
    set tend [expr {[string match pulse_* $kind] ? max(4.0e-9, 3.0e-9 + [tcl::mathfunc::max {*}$offsets] + $full) : 2.9e-9}]
    set d [sim::header "$kind trials"]
    set i 0
    set mt ""
    set chk {}
    foreach off $offsets {
        switch -glob $kind {
            setup_* - hold_* {
                set rise [string match *_rise $kind]
                set old [expr {$rise ? 0 : 1}]
                # WL high 0.2 ns .. tw writes the old value; BL toggles at tw - setup or tw + hold
                set tb [expr {[string match setup_* $kind] ? $tw - $off : $tw + $off}]
                append d "VWL$i wl$i 0 [sim::pwl 0 [list 0.2e-9 $tw] $cs]\n"
                append d "VBL$i bl$i 0 [sim::pwl $old [list $tb] $cs]\n"
            }
            pulse_* {
                set val [string index $kind end]
                # write the opposite value (long pulse), BL to val, then a WL pulse of width off
                append d "VBL$i bl$i 0 [sim::pwl [expr {1 - $val}] {1.2e-9} 0.01e-9]\n"
                append d "VWL$i wl$i 0 [sim::pwl_pulse $off $cs]\n"
            }
        }
        append d [sim::copy $i $opt(load) $opt(load)]
        append mt "meas tran f$i find v(q$i) at=[expr {$tend - 1e-12}]\necho RES q$i \$&f$i\n"
        switch -glob $kind {
            setup_* {
                set dir [expr {$rise ? "rise" : "fall"}]
                set mid [expr {0.5 * $vdd}]
                set t0 [expr {$tb - $full}]
                append mt "meas tran d$i trig v(bl$i) val=$mid cross=1 td=$t0 targ v(q$i) val=$mid $dir=1 td=$t0\n"
                append mt "echo RES d$i \$&d$i\n"
            }
            hold_* {
                set t0 [expr {$tb - $full}]
                foreach n [list q$i qn$i] { foreach m {max min} {
                    append mt "meas tran ${m}_$n $m v($n) from=$t0 to=$tend\necho RES ${m}_$n \$&${m}_$n\n"
                } }
            }
        }
        lappend chk $i
        incr i
    }
    append d ".control\ntran $opt(tstep) $tend 0 $opt(tstep)\n$mt"
    append d "quit\n.endc\n.end\n"
    set r [sim::run ${kind}_[format %g [expr {$cs * 1e9}]]_$round $d]
    set out {}
    foreach i $chk {
        set q [dict get $r q$i]
        set got [expr {$q > 0.8 * $vdd ? 1 : ($q < 0.2 * $vdd ? 0 : "x")}]
        switch -glob $kind {
            setup_* {
                set ok [expr {$got eq (1 - $old)}]
                if {$ok} {
                    if {![dict exists $r d$i]} { set ok 0 } else {
                        set ok [expr {[dict get $r d$i] <= 1.1 * [sim::get d0/[expr {$rise ? "rise" : "fall"}]]}]
                    }
                }
            }
            hold_* {
                # captured value old: Q within 10 % of its rail, Q_N within 10 % of the other
                if {$old} {
                    set ok [expr {[dict get $r min_q$i] >= 0.9 * $vdd && [dict get $r max_qn$i] <= 0.1 * $vdd}]
                } else {
                    set ok [expr {[dict get $r max_q$i] <= 0.1 * $vdd && [dict get $r min_qn$i] >= 0.9 * $vdd}]
                }
            }
            pulse_* { set ok [expr {$got eq $val}] }
        }
        lappend out $ok
    }
    return $out
}

# WL: a long pulse 0.2-1.0 ns, then a pulse of width w (50 % to 50 %) from 1.5 ns; a width of
# slew/0.6 or less is a triangle that just reaches VDD
proc sim::pwl_pulse {w slew} {
    set vdd [sim::vdd]
    set full [expr {$slew / 0.6}]
    # the first (state-setting) pulse has fast edges whatever the slew under test
    set head [sim::pwl 0 {0.2e-9 1.0e-9} 0.01e-9]
    set pts [string range $head 4 end-1]
    set t0 [expr {1.5e-9 - $full / 2}]
    if {$w <= $full * (1 + 1e-9)} {
        lappend pts [format %.7e $t0] 0 [format %.7e [expr {$t0 + $full}]] $vdd [format %.7e [expr {$t0 + 2 * $full}]] 0
    } else {
        lappend pts [format %.7e $t0] 0 [format %.7e [expr {$t0 + $full}]] $vdd \
            [format %.7e [expr {$t0 + $w}]] $vdd [format %.7e [expr {$t0 + $w + $full}]] 0
    }
    return "pwl([join $pts " "])"
}

# smallest offset that passes, by rounds of parallel trials (the pass set must be contiguous
# and reach the high end)
proc sim::search {kind lo hi {n 12} {rounds 4} {lowok 0}} {
    for {set r 0} {$r < $rounds} {incr r} {
        set offs {}
        for {set k 0} {$k < $n} {incr k} { lappend offs [expr {$lo + ($hi - $lo) * $k / ($n - 1.0)}] }
        set pass [sim::trials $kind $offs $r]
        set first [lsearch $pass 1]
        if {$first < 0} { error "sim: $kind: no pass in \[$lo, $hi\]: $pass" }
        if {$first == 0 && $r == 0} {
            if {$lowok} { return $lo }
            error "sim: $kind: passes at the low end $lo"
        }
        if {[lsearch [lrange $pass $first end] 0] >= 0} { error "sim: $kind: pass/fail not monotonic: $pass" }
        set hi [lindex $offs $first]
        if {$first > 0} { set lo [lindex $offs [expr {$first - 1}]] }
    }
    return $hi
}

proc sim::bench_constraints {} {
    variable opt
    sim::bench_d0
    foreach e {rise fall} {
        sim::put setup/$e [sim::search setup_$e -0.5e-9 0.7e-9]
        sim::put hold/$e [sim::search hold_$e -0.6e-9 0.6e-9]
    }
    # min pulse width at each slew of MPWSLEWS (the first is CSLEW)
    set keep $opt(cslew)
    foreach ms $opt(mpwslews) {
        set opt(cslew) $ms
        set full [expr {$ms / 0.6}]
        set tag [format %g [expr {$ms * 1e9}]]
        foreach v {1 0} {
            sim::put pulse/$v/$tag [sim::search pulse_$v $full [expr {max(0.8e-9, 3 * $full)}] 12 4 1]
        }
        # the shortest WL high pulse (50 % to 50 %) that writes both values; a pulse of the ramp
        # time s/0.6 is a triangle that just reaches VDD, the shortest tried
        sim::put wmin/WL/$ms [expr {max([sim::get pulse/1/$tag], [sim::get pulse/0/$tag])}]
    }
    set opt(cslew) $keep
}

# ---- bench 4: input capacitance and input internal power ----------------------------------
# BL toggling with WL = 0 (each stored value); WL toggling with BL equal to the stored value.
# Capacitance at each slew of CAPSLEWS (the Liberty takes the worst), energy at SLEW.
proc sim::bench_inputs {} {
    variable opt
    foreach s [lsort -unique -real [concat $opt(capslews) $opt(slew)]] {
        sim::inputs_at $s [expr {$s == $opt(slew)}]
    }
    foreach pin {BL WL} {
        foreach e {rise fall} {
            foreach v {0 1} {
                set m 0.0
                foreach s $opt(capslews) { set m [expr {max($m, [sim::get cap/$pin/$e/$v/$s])}] }
                sim::put cap/$pin/$e/$v $m
            }
        }
    }
}

proc sim::inputs_at {s withpow} {
    variable opt
    set vdd [sim::vdd]
    set full [expr {$s / 0.6}]
    set gap [expr {max(2.0e-9, 2.0 * $full)}]
    set d [sim::header "input capacitance and energy, slew $s"]
    # store with a first WL pulse, then two edges of the pin under test, gap apart
    set tw1 [expr {0.2e-9 + $full}]
    set tw2 [expr {$tw1 + $gap}]
    set t1 [expr {$tw2 + $gap}]
    set t2 [expr {$t1 + $gap}]
    set tend [expr {$t2 + $gap}]
    set mt ""
    set cases {}
    foreach {i pin v} {0 BL 0 1 BL 1 2 WL 0 3 WL 1} {
        if {$pin eq "BL"} {
            append d "VWL$i wl$i 0 [sim::pwl 0 [list $tw1 $tw2] $s]\n"
            append d "VBL$i bl$i 0 [sim::pwl $v [list $t1 $t2] $s]\n"
            set src VBL$i
            set first [expr {$v ? "fall" : "rise"}]
        } else {
            append d "VWL$i wl$i 0 [sim::pwl 0 [list $tw1 $tw2 $t1 $t2] $s]\n"
            append d "VBL$i bl$i 0 [expr {$v ? $vdd : 0}]\n"
            set src VWL$i
            set first rise
        }
        append d [sim::copy $i $opt(load) $opt(load)]
        set second [expr {$first eq "rise" ? "fall" : "rise"}]
        foreach {t e} [list $t1 $first $t2 $second] {
            # 20 % .. 80 % of the ramp (an ideal source: the crossing times are exact)
            set a [expr {$t - $full / 2 + 0.2 * $full}]
            set b [expr {$t - $full / 2 + 0.8 * $full}]
            set m "c${i}$e"
            append mt "meas tran $m integ i($src) from=$a to=$b\necho RES $m \$&$m\n"
            append mt "meas tran e$m integ i(vsup$i) from=[expr {$t - $full / 2 - 0.3e-9}] to=[expr {$t + $gap / 2 + $full / 2}]\necho RES e$m \$&e$m\n"
            append mt "meas tran q$m find v(q$i) at=[expr {$t + $gap / 2 + $full / 2}]\necho RES q$m \$&q$m\n"
            lappend cases $m $pin $e $v
        }
    }
    append d ".control\ntran $opt(tstep) $tend 0 [expr {max($opt(tstep), $full / 200)}]\n$mt"
    append d "quit\n.endc\n.end\n"
    set r [sim::run inputs_[format %g [expr {$s * 1e9}]] $d]
    foreach {m pin e v} $cases {
        set q [dict get $r q$m]
        if {($v && $q < 0.9 * $vdd) || (!$v && $q > 0.1 * $vdd)} { error "sim: input bench $m switched Q" }
        sim::put cap/$pin/$e/$v/$s [expr {abs([dict get $r $m]) / (0.6 * $vdd)}]
        if {$withpow} { sim::put inpow/$pin/$e/$v [expr {-$vdd * [dict get $r e$m]}] }
    }
}

# ---- bench 5: leakage by DC operating point, one copy per state ---------------------------
proc sim::bench_leak {} {
    variable opt
    set vdd [sim::vdd]
    lassign [sim::cfg] sec temp
    set d "* leakage states ($opt(corner))\n"
    if {[string match *.lib.spice $opt(models)]} { append d ".lib $opt(models) $sec\n" } else { append d ".include $opt(models)\n" }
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

# The flattened model file is data made by another tool: rerun the BL arcs with the kit's combined
# .lib (section of the corner) and record the relative difference of the BL -> Q delays.
proc sim::guard {} {
    variable opt
    variable results
    set keep $results
    set models $opt(models)
    set dir $opt(dir)
    set opt(models) $opt(guard)
    set opt(dir) [file join $dir guard]
    sim::bench_arcs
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
    variable results
    foreach {k v} $argv { set opt([string trimleft $k -]) $v }
    if {$opt(out) eq ""} { set opt(out) [file join $opt(dir) meas.txt] }
    sim::read_pins
    set t0 [clock milliseconds]
    foreach k {corner netlist models slew load c0 cslew} { sim::put info/$k $opt($k) }
    sim::put info/vdd [sim::vdd]
    lassign [sim::cfg] sec temp
    sim::put info/section $sec
    sim::put info/temp $temp
    foreach b $opt(only) { sim::bench_$b }
    if {[info exists opt(guard)] && $opt(guard) ne ""} { sim::guard }
    set f [open $opt(out) w]
    dict for {k v} $results { puts $f "$k $v" }
    close $f
    puts "sim: [dict size $results] figures in [expr {([clock milliseconds] - $t0) / 1000.0}] s -> $opt(out)"
}

if {[info script] eq $::argv0} { sim::main $argv }

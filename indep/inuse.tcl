# indep/inuse.tcl: the in-use check of a cell whose description has driven_by (cells/README.md): its arcs from the
# inputs no driver holds, timed with every driven pin driven by its driver cell, against the Liberty. No code of char/.
#   tclsh indep/inuse.tcl -mode sim -corner C -cell NAME -netlist F -drvnetlist F -models F -dir D -out MEAS
#                         [-desc F] [-corners TABLE] [-drvcell CELL]
#   tclsh indep/inuse.tcl -mode check -lib LIB -meas MEAS [-cell NAME] [-case FILE]
# sim: at the Liberty corner C (spec/corners.tcl), for every output O and every input R that no driver holds and O
#   depends on: every sensitising state of the other inputs (every assignment under which O follows or opposes R;
#   a 4:1 mux's first select: the other select and the four data bits, 16), one cell copy per state, each driven pin the output of its own
#   instance of the driver (its extracted netlist, parasitic C) holding the state's bit, set as the tile holds it:
#   enable and data_in at 0, the driver's storage nodes (its outputs whose function is the latch state or its
#   complement) at the bit by an initial condition (.ic), released by the operating point; the other inputs ideal
#   sources at their levels; R one linear ramp of table slew SLEW (0.1 ns 20-80 %, full swing over SLEW/0.6), one
#   transient per direction of R (R rising, R falling, each from the operating point); LOAD (5 fF) on every output.
#   Delay: R's 50 % point to O's LAST 50 % crossing (a glitch does not end the edge early); every copy's output must
#   start and end (within 2 % of VDD) at its function's levels, and every driven pin must end within 3 % of VDD of its
#   bit (a driver that lost its bit is a functional failure, reported as such). Keys (SI): inuse/R/O/cell_rise and
#   cell_fall (the worst over the states and both directions of R), inuse/R/O/<cell_rise|cell_fall>/<bits> per state
#   (bits: the other inputs in the description's order, = name the order in info/order/R), inuse/R/O/dip/<pin> (the
#   farthest a driven pin moved from its bit's rail, V), info/slew, info/load, info/corner, info/cell.
# -drvcell CELL (sim; default the driven_by cell): the same bench with another driver on the driven pins, a
#   combinational cell of cells/ with one output (-drvnetlist its extracted netlist): each driven pin is that output of
#   its own instance, whose inputs are ideal levels, the first assignment (its inputs in its description's order, the
#   first the most significant bit, counting from all 0) under which the output's function is the pin's bit; no .ic.
#   A study of the drivers the cell meets elsewhere, not the check (the Liberty is specified for driven_by's);
#   info/driver names it. A cell's README that quotes such a figure gives its command line.
# check: each inuse/R/O/<table> against the Liberty's bilinear value of group R -> O, table cell_rise / cell_fall, at
#   (SLEW, LOAD): the Liberty must be at least LOW x the bench (indep/tolerances.tcl, bounds inuse: 0.95: not more than
#   5 % optimistic for the driver the cell is specified for). The Liberty must declare the bench's corner. -case FILE:
#   another bench's figures under its own conditions (tests/cases/lib/inuse_clut.cases, from
#   shared/cases/c-lut-driver): lines `CORNER R O TABLE FIXED PINS PATTERNS FIGURE_NS` (FIXED: pin value pairs held,
#   PINS the pins of each pattern's bits, PATTERNS the data patterns, the figure the larger over them): printed beside
#   this bench's figure over the same states and the Liberty's, and the Liberty checked against it with the same bound.
# Exit 0 and a last line "PASS ..." when every entry is within the bound, 1 and "FAIL ..." otherwise; 2 for a bad
# command line (indep/opts.tcl).
# Runtime (one ngspice thread): the cell with driven_by 17 s at tt (two arcs, 16 copies each, two transients; 82 s with the old
# fixed 2 ps step, every figure within 0.14 % of the new one), 2026-12-17, machine shared.

set here [file dirname [file normalize [info script]]]
source [file join $here liberty.tcl]
source [file join $here opts.tcl]
source [file join $here cornertab.tcl]
source [file join $here desc.tcl]
source [file join $here libexpr.tcl]
source [file join $here tolerances.tcl]

namespace eval use {
    variable defaults [list mode "" corner "" cell "" desc "" corners [file join [file dirname $here] spec corners.tcl] \
        netlist "" drvnetlist "" models "" dir "" out "" lib "" meas "" case "" drvcell "" \
        slew 0.1e-9 load 5e-15 window 6e-9 tstep 2e-12 tmax 50e-12 settletol 0.02 holdtol 0.03]
    variable opt
    variable R {}
}

proc use::vectors {ps} {
    set out [list {}]
    foreach p $ps {
        set next {}
        foreach e $out { foreach v {0 1} { lappend next [dict merge $e [dict create $p $v]] } }
        set out $next
    }
    return $out
}

# the subckt ports of cell sub in netlist file f
proc use::ports {f sub} {
    set h [open $f]; set t [read $h]; close $h
    regsub -all {\n\+} $t " " t
    if {![regexp -nocase -line "^\\.subckt\\s+$sub\\s+(.*)$" $t -> p]} { error "inuse: no .subckt $sub in $f" }
    return [lmap x $p { if {[string match *=* $x]} break; set x }]
}

# one deck: every state of arc R -> O a copy, R rising (run r) then falling (run f); returns dict key -> value
proc use::run_arc {D drv R O states others} {
    variable opt
    set vdd [dict get $opt(row) vdd]
    set sub [dict get $D name]
    set dsub [regsub {__.*$} $sub ""]__[dict get $drv cell]
    set cports [use::ports $opt(netlist) $sub]
    set dports [use::ports $opt(drvnetlist) $dsub]
    set dd [dict get $drv desc]
    set st [expr {[dict exists $dd latch] ? [dict get $dd latch state] : {}}]
    set held [dict get $drv pins]
    set full [expr {$opt(slew) / 0.6}]
    set t1 0.3e-9
    set tend [expr {$t1 + $full + $opt(window)}]
    set n "* in-use bench $R -> $O ($opt(corner)), written by indep/inuse.tcl\n"
    append n ".include $opt(models)\n.include $opt(netlist)\n.include $opt(drvnetlist)\n.temp [dict get $opt(row) temp]\n"
    # the step: ngspice's truncation error control (charges counted from 1e-17 C: its default chgtol, 1e-14 C, is more
    # than a 5 fF load's swing, and the control never acted), first TSTEP, at most TMAX
    append n ".option gmin=1e-15 method=gear reltol=1e-3 chgtol=1e-17 trtol=1\n"
    append n "VPWR vpwr 0 $vdd\nVPB vpb 0 $vdd\nVGND vgnd 0 0\nVNB vnb 0 0\nVHI vhi 0 $vdd\nVDRV vdrv 0 $vdd\n"
    append n "VR r 0 pwl(0 0 [format %.6e $t1] 0 [format %.6e [expr {$t1 + $full}]] $vdd)\n"
    set ic {}
    set k 0
    foreach env $states {
        set l "X$k"
        foreach p $cports {
            set a [dict get $D pins $p]
            if {[dict exists $a pg_type]} {
                append l " [dict get {primary_power vpwr nwell vpb primary_ground vgnd pwell vnb} [dict get $a pg_type]]"
            } elseif {$p eq $R} {
                append l " r"
            } elseif {[dict get $a direction] eq "output"} {
                append l " o${k}_[string tolower $p]"
            } elseif {$p in $held} {
                append l " h${k}_[string tolower $p]"
            } else {
                append l [expr {[dict get $env $p] ? " vhi" : " vgnd"}]
            }
        }
        append n "$l $sub\n"
        foreach O2 [desc::pins $D output] { append n "CL${k}_$O2 o${k}_[string tolower $O2] 0 $opt(load)\n" }
        # the drivers: enable and data_in at 0, storage set by .ic
        foreach p $held {
            set b [dict get $env $p]
            set m "${k}_[string tolower $p]"
            set l "XD$m"
            foreach q $dports {
                set a [dict get $dd pins $q]
                if {[dict exists $a pg_type]} {
                    append l " [dict get {primary_power vdrv nwell vdrv primary_ground vgnd pwell vnb} [dict get $a pg_type]]"
                } elseif {[dict get $a direction] eq "input"} {
                    # a latch: enable and data_in at 0; a combinational driver: the inputs giving the bit
                    append l [expr {[dict exists $drv vec$b] && [dict get $drv vec$b $q] ? " vhi" : " vgnd"}]
                } elseif {$q eq [dict get $drv out]} {
                    append l " h$m"
                } else {
                    append l " d${m}_[string tolower $q]"
                }
            }
            append n "$l $dsub\n"
            # the bit b at the driven output: the stored state is b, or !b when that output is the complement
            if {[dict exists $drv vec$b]} continue
            set s [expr {$b ^ [dict get $drv inv]}]
            foreach q [desc::pins $dd output] {
                set f [dict get $dd pins $q function]
                if {$f ni $st} continue
                set v [expr {($f eq [lindex $st 0] ? $s : !$s) * $vdd}]
                lappend ic "v([expr {$q eq [dict get $drv out] ? "h$m" : "d${m}_[string tolower $q]"}])=$v"
            }
        }
        incr k
    }
    if {[llength $ic]} { append n ".ic [join $ic { }]\n" }
    append n ".control\nset noaskquit\n"
    set mid [expr {0.5 * $vdd}]
    foreach run {r f} {
        if {$run eq "f"} {
            append n "alter @VR\[pwl\] = \[ 0 $vdd [format %.6e $t1] $vdd [format %.6e [expr {$t1 + $full}]] 0 \]\n"
        }
        append n "tran $opt(tstep) [format %.6e $tend] 0 $opt(tmax)\n"
        set e [expr {$run eq "r" ? "rise" : "fall"}]
        for {set k 0} {$k < [llength $states]} {incr k} {
            set o o${k}_[string tolower $O]
            append n "meas tran d_$k trig v(r) val=$mid $e=1 targ v($o) val=$mid cross=LAST\necho RES $run/d/$k \$&d_$k\n"
            append n "meas tran b_$k find v($o) at=[format %.6e $t1]\necho RES $run/b/$k \$&b_$k\n"
            append n "meas tran a_$k find v($o) at=[format %.6e [expr {$tend - 1e-12}]]\necho RES $run/a/$k \$&a_$k\n"
            foreach p $held {
                set h h${k}_[string tolower $p]
                foreach m {min max} {
                    append n "meas tran ${m}_$h $m v($h) from=0 to=[format %.6e $tend]\necho RES $run/$m/$k/$p \$&${m}_$h\n"
                }
                append n "meas tran e_$h find v($h) at=[format %.6e [expr {$tend - 1e-12}]]\necho RES $run/e/$k/$p \$&e_$h\n"
            }
        }
        append n "destroy all\n"
    }
    append n "quit\n.endc\n.end\n"
    file mkdir $opt(dir)
    set name [file join $opt(dir) inuse_${R}_$O]
    set f [open $name.sp w]; puts $f $n; close $f
    set ::env(OMP_NUM_THREADS) 1
    set ::env(OMP_THREAD_LIMIT) 1
    catch {exec ngspice -b $name.sp 2> $name.stderr} out
    set f [open $name.log w]; puts $f $out; close $f
    set res {}
    foreach line [split $out \n] {
        if {[regexp {^RES\s+(\S+)\s+(\S+)} $line -> k v]} {
            if {![string is double -strict $v]} { error "inuse: $R->$O: $k = $v (see $name.log)" }
            dict set res $k $v
        }
    }
    return $res
}

# -drvcell: the driver dict of desc::driver with the combinational cell c instead (its only output; inputs vec0, vec1:
# the first assignment giving 0, 1 at it); refused (exit 2) for another class or more than one output
proc use::comb_driver {drv c} {
    variable opt
    set usage [opts::usage inuse.tcl $use::defaults]
    set dp [file join [file dirname [file dirname $opt(desc)]] $c cell.tcl]
    if {[catch {desc::read $dp} dd]} { opts::refuse "-drvcell $c: $dd" $usage }
    if {[dict get $dd class] ne "combinational"} { opts::refuse "-drvcell $c: class [dict get $dd class], not combinational" $usage }
    set outs [desc::pins $dd output]
    if {[llength $outs] != 1} { opts::refuse "-drvcell $c: outputs {$outs}, not one" $usage }
    set O [lindex $outs 0]
    set fn [lexpr::parse [dict get $dd pins $O function]]
    dict set drv cell $c
    dict set drv out $O
    dict set drv desc $dd
    foreach env [use::vectors [desc::pins $dd input]] {
        set v [lexpr::eval $fn $env]
        if {![dict exists $drv vec$v]} { dict set drv vec$v $env }
    }
    foreach b {0 1} { if {![dict exists $drv vec$b]} { opts::refuse "-drvcell $c: $O is never $b" $usage } }
    return $drv
}

proc use::sim {} {
    variable opt
    variable R
    set tab [ct::read $opt(corners)]
    if {![dict exists $tab $opt(corner)] || [ct::liberty $tab $opt(corner)] ne $opt(corner)} {
        opts::refuse "-corner $opt(corner) is not a Liberty corner of $opt(corners)" [opts::usage inuse.tcl $use::defaults]
    }
    set opt(row) [dict get $tab $opt(corner)]
    set vdd [dict get $opt(row) vdd]
    set D [desc::read $opt(desc)]
    if {[dict get $D name] ne $opt(cell)} { error "inuse: $opt(desc) describes [dict get $D name], not $opt(cell)" }
    set drv [desc::driver $D $opt(desc)]
    if {$drv eq ""} { error "inuse: $opt(cell) has no driven_by: nothing to check in use" }
    if {$opt(drvcell) ne "" && $opt(drvcell) ne [dict get $drv cell]} { set drv [use::comb_driver $drv $opt(drvcell)] }
    set ins [desc::pins $D input]
    set held [dict get $drv pins]
    set t0 [clock milliseconds]
    foreach O [desc::pins $D output] {
        set fn [lexpr::parse [dict get $D pins $O function]]
        foreach Rp $ins {
            if {$Rp in $held} continue
            set others [lsearch -all -inline -not -exact $ins $Rp]
            set states {}
            foreach env [use::vectors $others] {
                set v0 [lexpr::eval $fn [dict merge $env [dict create $Rp 0]]]
                set v1 [lexpr::eval $fn [dict merge $env [dict create $Rp 1]]]
                if {$v0 ne $v1} { lappend states $env }
            }
            if {![llength $states]} continue
            set r [use::run_arc $D $drv $Rp $O $states $others]
            set worst {cell_rise 0 cell_fall 0}
            set dip {}
            set k 0
            foreach env $states {
                set bits [join [dict values $env] ""]
                foreach run {r f} {
                    set lv0 [lexpr::eval $fn [dict merge $env [dict create $Rp [expr {$run eq "f"}]]]]
                    set lv1 [expr {!$lv0}]
                    foreach w {b a} want [list $lv0 $lv1] {
                        set v [dict get $r $run/$w/$k]
                        if {abs($v - $want * $vdd) > $opt(settletol) * $vdd} {
                            error "inuse: $Rp->$O state $bits ($Rp [expr {$run eq "r" ? "rising" : "falling"}]): $O at $v V at the [expr {$w eq "b" ? "start" : "end"}], want [expr {$want * $vdd}] V"
                        }
                    }
                    set t [expr {$lv1 ? "cell_rise" : "cell_fall"}]
                    set d [dict get $r $run/d/$k]
                    dict set R inuse/$Rp/$O/$t/$bits$run $d
                    if {$d > [dict get $worst $t]} { dict set worst $t $d; dict set worst ${t}_at $bits$run }
                    foreach p $held {
                        set b [dict get $env $p]
                        set e [dict get $r $run/e/$k/$p]
                        if {abs($e - $b * $vdd) > $opt(holdtol) * $vdd} {
                            error "inuse: $Rp->$O state $bits: driven pin $p ends at $e V, its driver's bit is $b: the driver lost its bit"
                        }
                        set m [expr {$b ? $vdd - [dict get $r $run/min/$k/$p] : [dict get $r $run/max/$k/$p]}]
                        if {![dict exists $dip $p] || $m > [dict get $dip $p]} { dict set dip $p $m }
                    }
                }
                incr k
            }
            foreach t {cell_rise cell_fall} {
                dict set R inuse/$Rp/$O/$t [dict get $worst $t]
                dict set R inuse/$Rp/$O/$t/at [dict get $worst ${t}_at]
            }
            dict for {p m} $dip { dict set R inuse/$Rp/$O/dip/$p $m }
            dict set R info/order/$Rp [join $others ,]
            puts [format "inuse: %s->%s %d states: worst cell_rise %.4f ns (%s), cell_fall %.4f ns (%s)" $Rp $O [llength $states] \
                [expr {[dict get $worst cell_rise] * 1e9}] [dict get $worst cell_rise_at] [expr {[dict get $worst cell_fall] * 1e9}] [dict get $worst cell_fall_at]]
        }
    }
    foreach {k v} [list info/slew $opt(slew) info/load $opt(load) info/corner $opt(corner) info/cell $opt(cell)] { dict set R $k $v }
    if {[dict exists $drv vec0]} { dict set R info/driver [dict get $drv cell]/[dict get $drv out] }
    file mkdir [file dirname $opt(out)]
    set f [open $opt(out).tmp w]
    dict for {k v} $R { puts $f "$k $v" }
    close $f
    file rename -force $opt(out).tmp $opt(out)
    puts "inuse: $opt(corner): [dict size $R] figures in [expr {([clock milliseconds] - $t0) / 1000.0}] s -> $opt(out)"
}

proc use::check {} {
    variable opt
    set M {}
    set f [open $opt(meas)]
    foreach line [split [read $f] \n] { if {[llength $line] >= 2} { dict set M [lindex $line 0] [lindex $line 1] } }
    close $f
    set corner [dict get $M info/corner]
    set cell [expr {$opt(cell) ne "" ? $opt(cell) : [dict get $M info/cell]}]
    set L [lib::read $opt(lib) [list $cell]]
    set u [lib::units $L]
    set low [dict get $tol::bounds inuse low]
    set ok 1
    set n 0
    set dc [lib::attr $L default_operating_conditions]
    if {$dc ne $corner} { puts "FAIL corner: the Liberty declares '$dc', the bench ran $corner"; set ok 0 }
    set c [lib::cell $L $cell]
    set P [lib::point [expr {[dict get $M info/slew] / [dict get $u time]}] [expr {[dict get $M info/load] / [dict get $u cap]}]]
    puts "in-use check of $cell at $corner: Liberty [file tail $opt(lib)] at [expr {[dict get $M info/slew] * 1e9}] ns / [expr {[dict get $M info/load] * 1e15}] fF >= $low x the bench"
    # the Liberty's value of R -> O table t at the point, "" when it has none
    set lv [list apply {{L c u P R O t} {
        if {[catch {lib::timing [lib::pin $c $O] $R combinational} g]} { return "" }
        set tb [lib::children $g $t]
        if {![llength $tb]} { return "" }
        return [expr {[lib::eval_table $L [lindex $tb 0] $P] * [dict get $u time]}]
    }} $L $c $u $P]
    dict for {k v} $M {
        if {![regexp {^inuse/([^/]+)/([^/]+)/(cell_rise|cell_fall)$} $k -> R O t]} continue
        incr n
        set l [{*}$lv $R $O $t]
        if {$l eq ""} { puts "FAIL $R->$O $t: no such table in the Liberty"; set ok 0; continue }
        set r [expr {$l / $v}]
        set pass [expr {$l >= $low * $v}]
        if {!$pass} { set ok 0 }
        set dips [join [lmap {dk dv} $M { if {![regexp "^inuse/$R/$O/dip/(.+)$" $dk -> p]} continue; format %s:%.2fV $p $dv }] " "]
        set at [dict get $M $k/at]
        puts [format "%s %s->%s %s: Liberty %.4f ns, in-use bench %.4f ns (%s = %s, %s %s), Liberty/bench %.3f; driven pins' farthest move from their rails %s" \
            [expr {$pass ? "ok  " : "FAIL"}] $R $O $t [expr {$l * 1e9}] [expr {$v * 1e9}] [join [split [dict get $M info/order/$R] ,] ""] \
            [string range $at 0 end-1] $R [expr {[string index $at end] eq "r" ? "rising" : "falling"}] $r $dips]
    }
    if {!$n} { puts "FAIL: no in-use figure in $opt(meas)"; set ok 0 }
    if {$opt(case) ne ""} {
        set f [open $opt(case)]; set lines [split [read $f] \n]; close $f
        set nc 0
        foreach line $lines {
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "#"} continue
            lassign $line cc R O t fixed pins pats fig
            if {$cc ne $corner} continue
            incr nc
            set order [split [dict get $M info/order/$R] ,]
            # this bench's figure over the case's states: the fixed pins held, each pattern on pins
            set mine {}
            foreach pat $pats {
                set env $fixed
                foreach p $pins x [split $pat ""] { dict set env $p $x }
                set bits [join [lmap p $order { dict get $env $p }] ""]
                foreach run {r f} { if {[dict exists $M inuse/$R/$O/$t/$bits$run]} { lappend mine [dict get $M inuse/$R/$O/$t/$bits$run] } }
            }
            set fs [expr {$fig * 1e-9}]
            set l [{*}$lv $R $O $t]
            set pass [expr {$l ne "" && $l >= $low * $fs}]
            if {!$pass} { set ok 0 }
            puts [format "%s case %s %s->%s %s (%s, %s = %s): case figure %.3f ns, this bench on those states %s, worst over every state %.4f ns, Liberty %s" \
                [expr {$pass ? "ok  " : "FAIL"}] $cc $R $O $t $fixed [join $pins ""] [join $pats ,] $fig \
                [expr {[llength $mine] ? [format "%.4f ns" [expr {[tcl::mathfunc::max {*}$mine] * 1e9}]] : "(none)"}] \
                [expr {[dict get $M inuse/$R/$O/$t] * 1e9}] [expr {$l eq "" ? "none" : [format "%.4f ns" [expr {$l * 1e9}]]}]]
        }
        puts "case $opt(case): $nc figure(s) at $corner"
    }
    if {$ok} { puts "PASS inuse $cell $corner: every arc within [expr {round((1 - $low) * 100)}] % of the in-use bench (or slower)" } else { puts "FAIL inuse $cell $corner" }
    return $ok
}

proc use::main {argv} {
    variable opt
    variable defaults
    set usage [opts::usage inuse.tcl $defaults]
    array set opt [opts::parse $argv $defaults $usage {mode}]
    switch $opt(mode) {
        sim {
            foreach k {corner cell netlist drvnetlist models dir out} { if {$opt($k) eq ""} { opts::refuse "-$k is required with -mode sim" $usage } }
            if {$opt(desc) eq ""} { set opt(desc) [file join [file dirname $::here] cells [regsub {^.*?__} $opt(cell) {}] cell.tcl] }
            foreach k {netlist drvnetlist models desc} { if {![file exists $opt($k)]} { puts stderr "inuse: -$k $opt($k): no such file"; exit 2 } }
            use::sim
        }
        check {
            foreach k {lib meas} { if {$opt($k) eq ""} { opts::refuse "-$k is required with -mode check" $usage } }
            foreach k {lib meas case} { if {$opt($k) ne "" && ![file exists $opt($k)]} { puts stderr "inuse: -$k $opt($k): no such file"; exit 2 } }
            exit [expr {[use::check] ? 0 : 1}]
        }
        default { opts::refuse "-mode $opt(mode): want sim or check" $usage }
    }
}

if {[info script] eq $::argv0} { use::main $argv }

# indep/sim.tcl: independent re-simulation of sky130_mz_ef__cfglat_1 (own benches, plain SPICE
# decks with .meas, run by ngspice in batch). Shares no code with char/.
#   tclsh indep/sim.tcl -corner tt_025C_1v80 -netlist FILE -models FILE -dir RUNDIR -out MEAS
# MEAS gets one "key value" line per figure (SI units: s, F, J, W). Keys:
#   arc/<in>/<out>/<table>          delay or 20-80 % transition at slew S, load C on both outputs
#   sense/<in>/<out>                positive_unate | negative_unate (transparent latch, <in> = BL)
#   energy/<in>/<edge>/<WL>         E(VPWR) over an input edge, both outputs loaded with C
#   swing/<in>/<edge>/<out>         +1 rise, -1 fall, 0 no change of <out> on that event
#   setup|hold/<BL edge>            constraint of BL against WL falling (50 % to 50 %)
#   mpw/WL/<written value>          minimum WL high pulse (50 % to 50 %) that writes
#   cap/<pin>/<edge>                input charge 20-80 % / (0.6 VDD), other pins quiet
#   leak/<BL><WL><Q>/<source>       DC power of each source in a state (VPWR VPB BL WL)
# Conventions (stated, not read from the Liberty under test): delays 50 %-50 %, slews 20-80 %,
# derate 1.0, so a table slew s is driven as a full-swing linear ramp of s/0.6.

set here [file dirname [file normalize [info script]]]

namespace eval sim {
    variable opt
    array set opt {corner tt_025C_1v80 netlist "" models "" dir build/indep out "" slew 0.1e-9 load 5e-15
                   cell sky130_mz_ef__cfglat_1 tstep 1e-12}
    variable corners {tt_025C_1v80 {tt 25 1.8} ss_100C_1v60 {ss 100 1.6}}
    variable pins {}
    variable results {}
}

proc sim::cfg {} {
    variable opt
    variable corners
    lassign [dict get $corners $opt(corner)] sec temp vdd
    return [list $sec $temp $vdd]
}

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

# instance line: nodes is a dict pin -> node
proc sim::inst {name nodes} {
    variable pins
    variable opt
    set l "X$name"
    foreach p $pins { append l " [dict get $nodes $p]" }
    return "$l $opt(cell)"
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
    return $h
}

# PWL text of a signal: initial level (0/1) and a list of 50 % crossing times (each toggles it),
# full-swing ramps of slew/0.6
proc sim::pwl {init times {slew ""}} {
    variable opt
    lassign [sim::cfg] sec temp vdd
    if {$slew eq ""} { set slew $opt(slew) }
    set full [expr {$slew / 0.6}]
    set v [expr {$init ? $vdd : 0.0}]
    set pts [list 0 $v]
    foreach t $times {
        set t0 [expr {$t - $full / 2}]
        set t1 [expr {$t + $full / 2}]
        lappend pts [format %.6e $t0] $v
        set v [expr {$v > 0 ? 0.0 : $vdd}]
        lappend pts [format %.6e $t1] $v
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
    set ::env(OMP_NUM_THREADS) 1
    if {[catch {exec ngspice -b $sp 2>@1} out]} {
        # ngspice returns non-zero on some warnings; the RES lines decide
    }
    set f [open [file join $opt(dir) $name.log] w]
    puts $f $out
    close $f
    set res {}
    foreach line [split $out \n] {
        if {[regexp {^RES\s+(\S+)\s+(\S+)} $line -> k v]} {
            if {![string is double -strict $v]} { error "sim: $name: $k = $v (see $name.log)" }
            dict set res $k $v
        }
    }
    return $res
}

proc sim::put {k v} {
    variable results
    dict set results $k $v
}

# ---- bench 1: BL arcs while transparent (WL = 1) -----------------------------------------
proc sim::bench_transparent {} {
    variable opt
    lassign [sim::cfg] sec temp vdd
    set C $opt(load)
    set t1 1.0e-9; set t2 3.0e-9; set tend 5.0e-9
    set d [sim::header "BL arcs, WL=1"]
    append d "VPWR vpwr 0 $vdd\nVPB vpb 0 $vdd\nVGND vgnd 0 0\nVNB vnb 0 0\n"
    append d "VWL wl 0 $vdd\nVBL bl 0 [sim::pwl 0 [list $t1 $t2]]\n"
    append d [sim::inst 1 {BL bl WL wl Q q Q_N qn VPWR vpwr VGND vgnd VPB vpb VNB vnb}] "\n"
    append d "CQ q 0 $C\nCQN qn 0 $C\n"
    set lo [expr {0.2 * $vdd}]; set mid [expr {0.5 * $vdd}]; set hi [expr {0.8 * $vdd}]
    append d ".control\ntran $opt(tstep) $tend 0 $opt(tstep)\n"
    set k 0
    foreach {tin edge} [list $t1 rise $t2 fall] {
        set tb [expr {$tin - 0.4e-9}]
        set ta [expr {$tin + 1.5e-9}]
        append d "meas tran e$k integ i(vpwr) from=$tb to=$ta\necho RES energy/BL/$edge/1 \$&e$k\n"
        foreach out {q qn} {
            set O [expr {$out eq "q" ? "Q" : "Q_N"}]
            append d "meas tran b${out}$k find v($out) at=$tb\nmeas tran a${out}$k find v($out) at=$ta\n"
            append d "echo RES before/BL/$edge/$O \$&b${out}$k\necho RES after/BL/$edge/$O \$&a${out}$k\n"
            foreach oe {rise fall} {
                set n "${out}${oe}$k"
                append d "meas tran d$n trig v(bl) val=$mid $edge=1 td=$tb targ v($out) val=$mid $oe=1 td=$tb\n"
                append d "meas tran s$n trig v($out) val=[expr {$oe eq "rise" ? $lo : $hi}] $oe=1 td=$tb targ v($out) val=[expr {$oe eq "rise" ? $hi : $lo}] $oe=1 td=$tb\n"
                append d "echo RES d/BL/$edge/$O/$oe \$&d$n\necho RES s/BL/$edge/$O/$oe \$&s$n\n"
            }
        }
        incr k
    }
    append d "quit\n.endc\n.end\n"
    set r [sim::run transparent $d]
    sim::collect_edges BL $r 1
}

# turn measured edge data into arc entries: the output that moved and how
proc sim::collect_edges {in r wl} {
    variable opt
    lassign [sim::cfg] sec temp vdd
    foreach edge {rise fall} {
        if {[dict exists $r energy/$in/$edge/$wl]} {
            sim::put energy/$in/$edge/$wl [expr {-$vdd * [dict get $r energy/$in/$edge/$wl]}]
        }
        foreach O {Q Q_N} {
            set b [dict get $r before/$in/$edge/$O]
            set a [dict get $r after/$in/$edge/$O]
            set sw 0
            if {$b < 0.2 * $vdd && $a > 0.8 * $vdd} { set sw 1 }
            if {$b > 0.8 * $vdd && $a < 0.2 * $vdd} { set sw -1 }
            sim::put swing/$in/$edge/$O $sw
            if {$sw == 0} continue
            set oe [expr {$sw > 0 ? "rise" : "fall"}]
            sim::put arc/$in/$O/cell_$oe [dict get $r d/$in/$edge/$O/$oe]
            sim::put arc/$in/$O/${oe}_transition [dict get $r s/$in/$edge/$O/$oe]
            if {$in eq "BL"} {
                set same [expr {($edge eq "rise") == ($sw > 0)}]
                sim::put sense/$in/$O [expr {$same ? "positive_unate" : "negative_unate"}]
            }
        }
    }
}

# ---- bench 2: WL arcs (WL rises onto a new BL value) -------------------------------------
proc sim::bench_enable {} {
    variable opt
    lassign [sim::cfg] sec temp vdd
    set C $opt(load)
    # write 0; close; BL -> 1; open (Q rises); close; BL -> 0; open (Q falls)
    set wl [list 0.2e-9 1.0e-9 2.5e-9 3.5e-9 5.0e-9]
    set bl [list 1.5e-9 4.0e-9]
    set tend 6.5e-9
    set d [sim::header "WL arcs"]
    append d "VPWR vpwr 0 $vdd\nVPB vpb 0 $vdd\nVGND vgnd 0 0\nVNB vnb 0 0\n"
    append d "VWL wl 0 [sim::pwl 0 $wl]\nVBL bl 0 [sim::pwl 0 $bl]\n"
    append d [sim::inst 1 {BL bl WL wl Q q Q_N qn VPWR vpwr VGND vgnd VPB vpb VNB vnb}] "\n"
    append d "CQ q 0 $C\nCQN qn 0 $C\n"
    set lo [expr {0.2 * $vdd}]; set mid [expr {0.5 * $vdd}]; set hi [expr {0.8 * $vdd}]
    append d ".control\ntran $opt(tstep) $tend 0 $opt(tstep)\n"
    set k 0
    foreach {tin tag} [list 2.5e-9 rise 5.0e-9 fall] {
        # the WL edge is rising both times; tag names the written data edge
        set tb [expr {$tin - 0.4e-9}]
        set ta [expr {$tin + 0.95e-9}]
        append d "meas tran e$k integ i(vpwr) from=$tb to=$ta\necho RES energy/WL/rise/$tag \$&e$k\n"
        foreach out {q qn} {
            set O [expr {$out eq "q" ? "Q" : "Q_N"}]
            append d "meas tran b${out}$k find v($out) at=$tb\nmeas tran a${out}$k find v($out) at=$ta\n"
            append d "echo RES before/WL/$tag/$O \$&b${out}$k\necho RES after/WL/$tag/$O \$&a${out}$k\n"
            foreach oe {rise fall} {
                set n "${out}${oe}$k"
                append d "meas tran d$n trig v(wl) val=$mid rise=1 td=$tb targ v($out) val=$mid $oe=1 td=$tb\n"
                append d "meas tran s$n trig v($out) val=[expr {$oe eq "rise" ? $lo : $hi}] $oe=1 td=$tb targ v($out) val=[expr {$oe eq "rise" ? $hi : $lo}] $oe=1 td=$tb\n"
                append d "echo RES d/WL/$tag/$O/$oe \$&d$n\necho RES s/WL/$tag/$O/$oe \$&s$n\n"
            }
        }
        incr k
    }
    append d "quit\n.endc\n.end\n"
    set r [sim::run enable $d]
    foreach tag {rise fall} {
        foreach O {Q Q_N} {
            set b [dict get $r before/WL/$tag/$O]
            set a [dict get $r after/WL/$tag/$O]
            set sw 0
            if {$b < 0.2 * $vdd && $a > 0.8 * $vdd} { set sw 1 }
            if {$b > 0.8 * $vdd && $a < 0.2 * $vdd} { set sw -1 }
            sim::put swing/WL/$tag/$O $sw
            if {$sw == 0} { error "sim: WL rising (data $tag) did not switch $O" }
            set oe [expr {$sw > 0 ? "rise" : "fall"}]
            sim::put arc/WL/$O/cell_$oe [dict get $r d/WL/$tag/$O/$oe]
            sim::put arc/WL/$O/${oe}_transition [dict get $r s/WL/$tag/$O/$oe]
        }
        sim::put energy/WL/rise/$tag [expr {-$vdd * [dict get $r energy/WL/rise/$tag]}]
    }
}

# ---- bench 3: constraints by parallel copies (one cell per trial offset) ----------------
# kind: setup_rise setup_fall hold_rise hold_fall mpw_1 mpw_0; returns pass (1/0) per offset
proc sim::trials {kind offsets round} {
    variable opt
    lassign [sim::cfg] sec temp vdd
    set C $opt(load)
    set tw 2.0e-9
    set tend 5.0e-9
    set d [sim::header "$kind trials"]
    append d "VPWR vpwr 0 $vdd\nVPB vpb 0 $vdd\nVGND vgnd 0 0\nVNB vnb 0 0\n"
    set i 0
    set chk {}
    foreach off $offsets {
        switch -glob $kind {
            setup_* - hold_* {
                set rise [string match *_rise $kind]
                set old [expr {$rise ? 0 : 1}]
                # WL high 0.2 ns .. tw: writes the old value; BL toggles at tw - setup or tw + hold
                set tb [expr {[string match setup_* $kind] ? $tw - $off : $tw + $off}]
                set wlw [sim::pwl 0 [list 0.2e-9 $tw]]
                set blw [sim::pwl $old [list $tb]]
                # setup passes when the new value is kept; hold passes when the old value is kept
                set want [expr {[string match setup_* $kind] ? 1 - $old : $old}]
            }
            mpw_* {
                set val [string index $kind end]
                # write the opposite value first (long pulse), then a pulse of width off
                set blw [sim::pwl [expr {1 - $val}] [list 1.2e-9]]
                set wlw [sim::pwl 0 [list 0.2e-9 1.0e-9 $tw [expr {$tw + $off}]]]
                set want $val
            }
        }
        append d "VWL$i wl$i 0 $wlw\nVBL$i bl$i 0 $blw\n"
        append d [sim::inst $i [list BL bl$i WL wl$i Q q$i Q_N qn$i VPWR vpwr VGND vgnd VPB vpb VNB vnb]] "\n"
        append d "CQ$i q$i 0 $C\nCQN$i qn$i 0 $C\n"
        lappend chk $i $want
        incr i
    }
    append d ".control\ntran [expr {2 * $opt(tstep)}] $tend 0 [expr {2 * $opt(tstep)}]\n"
    foreach {i want} $chk {
        append d "meas tran f$i find v(q$i) at=[expr {$tend - 1e-12}]\necho RES q$i \$&f$i\n"
    }
    append d "quit\n.endc\n.end\n"
    set r [sim::run ${kind}_$round $d]
    set out {}
    foreach {i want} $chk {
        set q [dict get $r q$i]
        if {$q > 0.8 * $vdd} { set got 1 } elseif {$q < 0.2 * $vdd} { set got 0 } else { set got x }
        lappend out [expr {$got eq $want}]
    }
    return $out
}

# smallest offset that passes, by rounds of parallel trials (pass assumed for large offsets;
# the pass set must be contiguous)
proc sim::search {kind lo hi {n 16} {rounds 3}} {
    for {set r 0} {$r < $rounds} {incr r} {
        set offs {}
        for {set k 0} {$k < $n} {incr k} { lappend offs [expr {$lo + ($hi - $lo) * $k / ($n - 1.0)}] }
        set pass [sim::trials $kind $offs $r]
        set first [lsearch $pass 1]
        if {$first < 0} { error "sim: $kind: no pass in \[$lo, $hi\]" }
        if {$first == 0} {
            if {$r == 0} { error "sim: $kind: passes at the low end $lo" }
        }
        if {[lsearch [lrange $pass $first end] 0] >= 0} { error "sim: $kind: pass/fail not monotonic: $pass" }
        set hi [lindex $offs $first]
        if {$first > 0} { set lo [lindex $offs [expr {$first - 1}]] }
    }
    return $hi
}

proc sim::bench_constraints {} {
    foreach e {rise fall} {
        sim::put setup/$e [sim::search setup_$e -0.6e-9 0.6e-9]
        sim::put hold/$e [sim::search hold_$e -0.6e-9 0.6e-9]
    }
    foreach v {1 0} {
        sim::put mpw/WL/$v [sim::search mpw_$v 0.0 1.2e-9]
    }
}

# ---- bench 4: input capacitance ---------------------------------------------------------
# BL with WL = 0 (both stored values); WL with BL equal to the stored value (no output change)
proc sim::bench_caps {} {
    variable opt
    lassign [sim::cfg] sec temp vdd
    set C $opt(load)
    set s $opt(slew)
    set full [expr {$s / 0.6}]
    set d [sim::header "input capacitance"]
    append d "VPWR vpwr 0 $vdd\nVPB vpb 0 $vdd\nVGND vgnd 0 0\nVNB vnb 0 0\n"
    set t1 2.0e-9; set t2 4.0e-9; set tend 5.0e-9
    set meas {}
    set mtext ""
    foreach {i pin v} {0 BL 0 1 BL 1 2 WL 0 3 WL 1} {
        if {$pin eq "BL"} {
            # store v with a first WL pulse, then toggle BL twice with WL = 0
            append d "VWL$i wl$i 0 [sim::pwl 0 {0.2e-9 1.0e-9}]\n"
            append d "VBL$i bl$i 0 [sim::pwl $v [list $t1 $t2]]\n"
            set src VBL$i
            set first [expr {$v ? "fall" : "rise"}]
        } else {
            # BL = v throughout; WL pulses once to store v, then toggles with BL = Q
            append d "VWL$i wl$i 0 [sim::pwl 0 [list 0.2e-9 1.0e-9 $t1 $t2]]\n"
            append d "VBL$i bl$i 0 [expr {$v ? $vdd : 0}]\n"
            set src VWL$i
            set first rise
        }
        append d [sim::inst $i [list BL bl$i WL wl$i Q q$i Q_N qn$i VPWR vpwr VGND vgnd VPB vpb VNB vnb]] "\n"
        append d "CQ$i q$i 0 $C\nCQN$i qn$i 0 $C\n"
        set second [expr {$first eq "rise" ? "fall" : "rise"}]
        foreach {t e} [list $t1 $first $t2 $second] {
            # 20 % .. 80 % of the ramp (a source without resistance: the times are exact)
            set a [expr {$t - $full / 2 + 0.2 * $full}]
            set b [expr {$t - $full / 2 + 0.8 * $full}]
            set m "c${i}$e"
            append mtext "meas tran $m integ i($src) from=$a to=$b\n"
            lappend meas $m $pin $e $v
        }
    }
    append d ".control\ntran $opt(tstep) $tend 0 $opt(tstep)\n$mtext"
    foreach {m pin e v} $meas { append d "echo RES $m \$&$m\n" }
    append d "quit\n.endc\n.end\n"
    set r [sim::run caps $d]
    foreach {m pin e v} $meas {
        # i(V) is the current into the source's + node from the circuit side: charge drawn = -integral
        set q [expr {abs([dict get $r $m])}]
        sim::put cap/$pin/$e/$v [expr {$q / (0.6 * $vdd)}]
    }
    foreach pin {BL WL} {
        foreach e {rise fall} {
            sim::put cap/$pin/$e [expr {([dict get $sim::results cap/$pin/$e/0] + [dict get $sim::results cap/$pin/$e/1]) / 2.0}]
        }
    }
}

# ---- bench 5: leakage by DC operating point, one copy per state ---------------------------
proc sim::bench_leak {} {
    variable opt
    lassign [sim::cfg] sec temp vdd
    set d [sim::header "leakage states"]
    append d "VGND vgnd 0 0\nVNB vnb 0 0\n"
    set states {}
    foreach bl {0 1} {
        foreach wl {0 1} {
            foreach q {0 1} {
                if {$wl && $q != $bl} continue
                lappend states "$bl$wl$q"
            }
        }
    }
    set ns {}
    foreach s $states {
        lassign [split $s ""] bl wl q
        append d "VPWR$s vpwr$s 0 $vdd\nVPB$s vpb$s 0 $vdd\n"
        append d "VBL$s bl$s 0 [expr {$bl ? $vdd : 0}]\nVWL$s wl$s 0 [expr {$wl ? $vdd : 0}]\n"
        append d [sim::inst $s [list BL bl$s WL wl$s Q q$s Q_N qn$s VPWR vpwr$s VGND vgnd VPB vpb$s VNB vnb]] "\n"
        lappend ns "v(q$s)=[expr {$q ? $vdd : 0}]" "v(qn$s)=[expr {$q ? 0 : $vdd}]"
    }
    append d ".nodeset [join $ns " "]\n"
    append d ".control\nop\n"
    foreach s $states {
        foreach src {VPWR VPB VBL VWL} {
            append d "echo RES i/$s/$src \$&i(${src}$s)\n"
        }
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

proc sim::main {argv} {
    variable opt
    variable results
    foreach {k v} $argv { set opt([string trimleft $k -]) $v }
    if {$opt(out) eq ""} { set opt(out) [file join $opt(dir) meas.txt] }
    sim::read_pins
    set t0 [clock milliseconds]
    lassign [sim::cfg] sec temp vdd
    sim::put info/corner $opt(corner)
    sim::put info/netlist $opt(netlist)
    sim::put info/models $opt(models)
    sim::put info/slew $opt(slew)
    sim::put info/load $opt(load)
    sim::put info/vdd $vdd
    set only [expr {[info exists opt(only)] ? $opt(only) : "transparent enable constraints caps leak"}]
    foreach b $only { sim::bench_$b }
    set f [open $opt(out) w]
    dict for {k v} $results { puts $f "$k $v" }
    close $f
    puts "sim: [dict size $results] figures in [expr {([clock milliseconds] - $t0) / 1000.0}] s -> $opt(out)"
}

sim::main $argv

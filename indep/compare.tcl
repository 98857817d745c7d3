# indep/compare.tcl: compare a Liberty with the independent simulation (indep/sim.tcl output).
#   tclsh indep/compare.tcl -lib LIB -meas MEAS [-cell NAME] [-report FILE] [-only all|arc] [-corners TABLE]
#   (NAME: the Liberty cell simulated, of a library of many cells; default the meas file's info/cell, else the first)
# -only arc: just the BL->Q cell_rise / cell_fall entries at the reference point (the one-arc check; a combinational or
# three_state cell: every timing group's, indep/compare_comb.tcl).
# Unknown options, a missing -lib/-meas or a file that does not exist are refused (exit 2).
# MEAS holds the parts of one Liberty corner (make merges them): that corner's full simulation and
# the function figures of every corner the corner table (-corners, spec/corners.tcl) says it covers;
# a covered corner whose part is missing fails. The corner is the simulation's (MEAS info/corner):
# the full check first wants the Liberty to declare it (default_operating_conditions, nom_voltage,
# nom_temperature, its operating_conditions group, voltage_map VPWR), then compares every number.
# Exit 0 when every entry is within its tolerance or bound, 1 otherwise.
#
# Points (every arc point carries its load on Q AND on Q_N, the condition the Liberty states):
#  - reference point: tables of delay, transition and internal power at input slew SLEW and load
#    LOAD (the simulation's, 0.1 ns and 5 fF), bilinear interpolation; input power at SLEW;
#  - sampled points: every delay, transition, output and input power table at its four corners and
#    its middle (indep/points.tcl), the Liberty's entry at its own indices against the figure
#    simulated at those indices; a point the simulation did not sample (a table re-indexed) fails as
#    "not simulated". Within 5 % both ways: the Liberty is never more than 5 % faster than the bench
#    with both outputs loaded, which is the main comparison itself (no separate check is needed);
#  - both-loaded points of the issue: every delay and transition table at SLEW with BOTH (20 fF) and
#    with max_capacitance on both outputs (bilinear in the Liberty), same tolerance;
#  - function figures (setup_falling, hold_falling, min_pulse_width) at every sampled point of their
#    tables, against the bench's own functional criterion: the worst over the covered corners and
#    both loads (0.5 fF and max_capacitance), one-sided with a pessimism bound (indep/tolerances.tcl
#    bounds, indep/figures.tcl): setup/hold never on the failing side, at most 1.5 x + 50 ps;
#    min_pulse_width in [1.2 W, 1.5 W];
#  - drive: max_capacitance of each output against the load at which the bench's slowest transition
#    reaches the largest table slew; max_transition against the Liberty's own transition tables at
#    max_capacitance; and, at every covered corner with max_capacitance on both outputs, the write
#    with a WL pulse of the Liberty's min_pulse_width and the setup and hold at the Liberty's values
#    (one trial each) must store the intended value.
# Tolerance of each two-sided entry: |liberty - sim| <= max(rel * |sim|, abs), from indep/tolerances.tcl.

set here [file dirname [file normalize [info script]]]
source [file join $here liberty.tcl]
source [file join $here tolerances.tcl]
source [file join $here points.tcl]
source [file join $here opts.tcl]
source [file join $here cornertab.tcl]
source [file join $here figures.tcl]
source [file join $here libexpr.tcl]
source [file join $here compare_comb.tcl]

namespace eval cmp {
    variable rows {}
    variable nfail 0
    variable tols $::tol::table
}

proc cmp::tol {kind sim} { tol::of $kind $sim }

# one entry: lib and sim in SI; alts: list of {damage-name value} for the detection columns
proc cmp::entry {name kind lib sim {alts {}}} {
    variable rows
    variable nfail
    variable tols
    set t [cmp::tol $kind $sim]
    set ok [expr {abs($lib - $sim) <= $t}]
    if {!$ok} { incr nfail }
    set det {}
    foreach a $alts {
        lassign $a dn v
        if {$v eq ""} { lappend det "$dn -"; continue }
        lappend det "$dn [expr {abs($v - $sim) > $t ? "caught" : "NOT"}]"
    }
    lappend rows [list $name $kind $lib $sim $t $ok $det]
}

# a function figure that must lie in [lo, hi] exactly (no tolerance: the bounds are the tolerance);
# where: the corner and load of the bench's worst figure
proc cmp::fn_entry {name kind lib lo hi where {alts {}}} {
    variable rows
    variable nfail
    set ok [expr {$lib >= $lo && $lib <= $hi}]
    if {!$ok} { incr nfail }
    set det {}
    foreach a $alts {
        lassign $a dn v
        if {$v eq ""} { lappend det "$dn -"; continue }
        lappend det "$dn [expr {$v >= $lo && $v <= $hi ? "NOT" : "caught"}]"
    }
    lappend rows [list $name fn $lib [list $lo $hi] 0 $ok $det $kind $where]
}

proc cmp::text_entry {name want got} {
    variable rows
    variable nfail
    set ok [expr {$want eq $got}]
    if {!$ok} { incr nfail }
    lappend rows [list $name text $got $want 0 $ok {}]
}

# a number of the Liberty (in units of scale, SI) that must equal the simulation's setting: within
# 1e-6 of it, relative (the Liberty prints 10 digits; 1.6 V and 1.8 V, 100 C and 25 C are far apart)
proc cmp::num_entry {name want got scale} {
    variable rows
    variable nfail
    if {[string is double -strict $got]} {
        set g [expr {$got * $scale}]
        set ok [expr {abs($g - $want) <= 1e-6 * abs($want)}]
        set g [format %.10g $g]
    } else {
        set ok 0
        set g absent
    }
    if {!$ok} { incr nfail }
    lappend rows [list $name text $g [format %.10g $want] 0 $ok {}]
}

proc cmp::read_meas {file} {
    set m {}
    set f [open $file r]
    foreach line [split [read $f] \n] {
        if {[llength $line] >= 2} { dict set m [lindex $line 0] [lrange $line 1 end] }
    }
    close $f
    return $m
}

# value of a table at a point, and the table's smallest value
proc cmp::tab {L g type point} {
    set c [lib::children $g $type]
    if {[llength $c] == 0} { return {} }
    set t [lib::table $L [lindex $c 0]]
    set all {}
    foreach r [dict get $t rows] { lappend all {*}$r }
    return [list [lib::eval_tdict $t $point] [tcl::mathfunc::min {*}$all]]
}

proc cmp::swapname {t} {
    return [string map {rise fall fall rise} $t]
}

# "i1/i2" of entry i j of table dict t, in the Liberty's units
proc cmp::at {t i j} {
    set x [format %g [lindex [dict get $t idx1] $i]]
    if {$j ne ""} { append x /[format %g [lindex [dict get $t idx2] $j]] }
    return $x
}

# the sampled points of every table but the pulse width, each against the simulation; damage
# columns: the entry x2, /2, the rise/fall partner table's entry (swap), and the table's smallest
# value (min; for a setup entry the hold entry at the same point)
proc cmp::sampled {L M u} {
    set recs [pts::tables $L]
    set bysel {}
    foreach rec $recs { dict set bysel [dict get $rec sel] $rec }
    foreach rec $recs {
        set kind [dict get $rec kind]
        if {$kind in {mpw constraint}} continue
        set sc [dict get $u [expr {$kind in {power inpower} ? "energy" : "time"}]]
        set t [lib::table $L [dict get $rec group]]
        set all [concat {*}[dict get $t rows]]
        set sel [dict get $rec sel]
        set partner [lreplace $sel end end [cmp::swapname [lindex $sel end]]]
        set pt [expr {[dict exists $bysel $partner] ? [lib::table $L [dict get $bysel $partner group]] : ""}]
        set other ""
        if {$kind eq "constraint" && [string match *setup_falling* $sel]} {
            set osel [string map {setup_falling hold_falling} $sel]
            if {[dict exists $bysel $osel]} { set other [lib::table $L [dict get $bysel $osel group]] }
        }
        foreach p [pts::points $L $rec] {
            lassign $p i j c
            set name "[dict get $rec name] @[cmp::at $t $i $j]"
            set sv [pts::simval $M $kind [dict get $rec base] $c]
            if {$sv eq ""} { cmp::text_entry $name simulated "not simulated"; continue }
            set lv [expr {[pts::value $t $i $j] * $sc}]
            set sw [expr {$pt eq "" ? "" : [pts::value $pt $i $j] * $sc}]
            if {$kind eq "constraint"} {
                set mn [expr {$other eq "" ? "" : [pts::value $other $i $j] * $sc}]
            } else {
                set mn [expr {[tcl::mathfunc::min {*}$all] * $sc}]
            }
            cmp::entry $name $kind $lv $sv [list [list x2 [expr {2 * $lv}]] [list /2 [expr {$lv / 2}]] [list swap $sw] [list min $mn]]
        }
    }
}

# "slew/load" of a point in the Liberty's units
proc cmp::pt_name {c u} {
    set x [format %g [expr {[dict get $c slew] / [dict get $u time]}]]
    return $x/[format %g [expr {[dict get $c load] / [dict get $u cap]}]]
}

# the both-loaded points: SLEW with BOTH and with the simulated max_capacitance, every delay and
# transition table, the Liberty bilinear at the point
proc cmp::both_loaded {L M u} {
    set c0 [lindex [dict get $M info/corner] 0]
    set pts [list [dict create slew [pts::fmt [dict get $M info/slew]] load [pts::fmt [dict get $M info/both]]] \
                 [dict create slew [pts::fmt [dict get $M info/slew]] load [pts::fmt [dict get $M info/part/$c0/maxcap]]]]
    set recs [pts::tables $L]
    set bysel {}
    foreach rec $recs { dict set bysel [dict get $rec sel] $rec }
    set ut [dict get $u time]
    foreach rec $recs {
        set kind [dict get $rec kind]
        if {$kind ni {delay transition}} continue
        set t [lib::table $L [dict get $rec group]]
        set sel [dict get $rec sel]
        set partner [lreplace $sel end end [cmp::swapname [lindex $sel end]]]
        set pt [expr {[dict exists $bysel $partner] ? [lib::table $L [dict get $bysel $partner group]] : ""}]
        set mn [expr {[tcl::mathfunc::min {*}[concat {*}[dict get $t rows]]] * $ut}]
        foreach c $pts {
            set name "[dict get $rec name] (both loaded) @[cmp::pt_name $c $u]"
            set sv [pts::simval $M $kind [dict get $rec base] $c]
            if {$sv eq ""} { cmp::text_entry $name simulated "not simulated"; continue }
            set P [lib::point [expr {[dict get $c slew] / $ut}] [expr {[dict get $c load] / [dict get $u cap]}]]
            set lv [expr {[lib::eval_tdict $t $P] * $ut}]
            set sw [expr {$pt eq "" ? "" : [lib::eval_tdict $pt $P] * $ut}]
            cmp::entry $name $kind $lv $sv [list [list x2 [expr {2 * $lv}]] [list /2 [expr {$lv / 2}]] [list swap $sw] [list min $mn]]
        }
    }
}

# setup_falling, hold_falling and min_pulse_width at every sampled point of their tables against
# the bench's worst functional figure over the covered corners and both loads (indep/figures.tcl);
# damage columns: x2, /2, the rise/fall partner's entry (swap), and for a setup entry the hold entry
# at the same point, for the pulse width the table's smallest value (min)
proc cmp::function {L M u T} {
    set ut [dict get $u time]
    set uc [dict get $u cap]
    set recs [pts::tables $L]
    set bysel {}
    foreach rec $recs { dict set bysel [dict get $rec sel] $rec }
    foreach rec $recs {
        set kind [dict get $rec kind]
        if {$kind ni {constraint mpw}} continue
        set t [lib::table $L [dict get $rec group]]
        set sel [dict get $rec sel]
        set base [dict get $rec base]
        set partner [lreplace $sel end end [cmp::swapname [lindex $sel end]]]
        set pt [expr {$kind ne "mpw" && [dict exists $bysel $partner] ? [lib::table $L [dict get $bysel $partner group]] : ""}]
        set other ""
        if {[string match *setup_falling* $sel]} {
            set osel [string map {setup_falling hold_falling} $sel]
            if {[dict exists $bysel $osel]} { set other [lib::table $L [dict get $bysel $osel group]] }
        }
        set all [concat {*}[dict get $t rows]]
        foreach p [pts::points $L $rec] {
            lassign $p i j c
            set name "[dict get $rec name] @[cmp::at $t $i $j]"
            set w [fig::worst $M $T $kind $base $c]
            if {$w eq ""} { cmp::text_entry $name simulated "not simulated"; continue }
            lassign $w b S C
            lassign [fig::band $kind $base $c $b] lo hi
            set lv [expr {[pts::value $t $i $j] * $ut}]
            set sw [expr {$pt eq "" ? "" : [pts::value $pt $i $j] * $ut}]
            if {$kind eq "mpw"} {
                set mn [expr {[tcl::mathfunc::min {*}$all] * $ut}]
            } else {
                set mn [expr {$other eq "" ? "" : [pts::value $other $i $j] * $ut}]
            }
            cmp::fn_entry $name $kind $lv $lo $hi [format "%s %s, %g fF" [expr {$kind eq "mpw" ? "W" : "b"}] $S [expr {$C / 1e-15}]] \
                [list [list x2 [expr {2 * $lv}]] [list /2 [expr {$lv / 2}]] [list swap $sw] [list min $mn]]
        }
    }
}

# drive: max_capacitance and max_transition of each output; the Liberty's own values tried at
# max_capacitance at every covered corner (indep/sim.tcl bench_drive)
proc cmp::drive {L M u T cell} {
    set ut [dict get $u time]
    set uc [dict get $u cap]
    set bm [fig::bench_maxcap $M $L]
    foreach O {Q Q_N} {
        set pin [lib::pin $cell $O]
        set mc [lib::attr $pin max_capacitance]
        if {$mc eq ""} { cmp::text_entry "$O max_capacitance" present absent } elseif {$bm eq ""} {
            cmp::text_entry "$O max_capacitance" simulated "not simulated"
        } else {
            set lv [expr {$mc * $uc}]
            cmp::entry "$O max_capacitance (bench: [lindex $bm 2])" maxcap $lv [lindex $bm 0] [list [list x2 [expr {2 * $lv}]] [list /2 [expr {$lv / 2}]] [list swap ""] [list min ""]]
        }
        set mt [lib::attr $pin max_transition]
        if {$mt eq ""} { cmp::text_entry "$O max_transition" present absent; continue }
        if {$mc eq ""} continue
        set lv [expr {$mt * $ut}]
        cmp::entry "$O max_transition (tables at max_capacitance)" maxtran $lv [fig::lib_tmax $L [expr {$mc * $uc}]] \
            [list [list x2 [expr {2 * $lv}]] [list /2 [expr {$lv / 2}]] [list swap ""] [list min ""]]
    }
    # one trial each at every covered corner: the write with a WL pulse of min_pulse_width, setup
    # and hold at the Liberty's values, max_capacitance on both outputs
    foreach S [fig::covered $M $T] {
        set C [fig::m $M info/part/$S/drive_load]
        foreach rec [pts::tables $L] {
            set kind [dict get $rec kind]
            if {$kind ni {constraint mpw}} continue
            set t [lib::table $L [dict get $rec group]]
            foreach p [pts::points $L $rec] {
                lassign $p i j c
                if {$kind eq "mpw"} {
                    set ks [lmap v {1 0} { list "write $v at min_pulse_width" drive/write/$v/$S }]
                } else {
                    lassign [split [dict get $rec base] /] k e
                    set ks [list [list "$k $e at the Liberty's value" drive/$k/$e/$S]]
                }
                foreach kk $ks {
                    lassign $kk what b
                    set key [pts::key $kind $b $c]
                    set name "drive $S: $what @[cmp::at $t $i $j]"
                    set r [fig::m $M $key]
                    if {$r eq "" || $C eq ""} { cmp::text_entry $name stored "not simulated"; continue }
                    regexp {^([^@]*)(@.*)$} $key -> kb at
                    set x [fig::m $M $kb/at$at]
                    cmp::text_entry [format "%s (%.4g ns, %g fF)" $name [expr {$x / 1e-9}] [expr {$C / 1e-15}]] stored [expr {$r ? "stored" : "not stored"}]
                }
            }
        }
    }
}

proc cmp::main {argv} {
    variable rows
    variable nfail
    variable tols
    set cdef [list lib "" cell "" meas "" report "" only all corners [file join [file dirname $::here] spec corners.tcl]]
    set od [opts::parse $argv $cdef [opts::usage compare.tcl $cdef] {lib meas}]
    dict for {k v} $od { set o(-$k) $v }
    if {$o(-only) ni {all arc}} { opts::refuse "-only $o(-only): want all or arc" [opts::usage compare.tcl $cdef] }
    foreach k {lib meas} { if {![file exists $o(-$k)]} { puts stderr "compare: -$k $o(-$k): no such file"; exit 2 } }
    set M [cmp::read_meas $o(-meas)]
    # one cell of the Liberty: -cell, else the one the simulation names (info/cell), else the first
    if {$o(-cell) eq "" && [dict exists $M info/cell]} { set o(-cell) [dict get $M info/cell] }
    set L [expr {$o(-cell) eq "" ? [lib::read $o(-lib)] : [lib::read $o(-lib) [list $o(-cell)]]}]
    set u [lib::units $L]
    set ut [dict get $u time]; set uc [dict get $u cap]; set ue [dict get $u energy]; set ul [dict get $u leak]
    set slew [dict get $M info/slew]; set load [dict get $M info/load]; set cslew [dict get $M info/cslew]
    set P [lib::point [expr {$slew / $ut}] [expr {$load / $uc}]]
    set cell [lindex [lib::children $L cell] 0]
    set missing {}
    # --- conventions the benches assume
    if {$o(-only) eq "all"} {
        foreach {a v} {slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 20
                       slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 80
                       input_threshold_pct_rise 50 input_threshold_pct_fall 50
                       output_threshold_pct_rise 50 output_threshold_pct_fall 50 slew_derate_from_library 1} {
            set x [lib::attr $L $a]
            cmp::text_entry "library $a" $v [expr {$x eq "" ? "absent" : [format %g $x]}]
        }
    }
    # --- the corner: the Liberty must declare the one simulated (name, supply, temperature), so
    # that a Liberty of the other corner, or a simulation of the other corner, fails by name too
    if {$o(-only) eq "all"} {
        set corner [dict get $M info/corner]
        set uv [dict get $u volt]
        set vdd [dict get $M info/vdd]
        set temp [dict get $M info/temp]
        cmp::text_entry "library default_operating_conditions" $corner [lib::attr $L default_operating_conditions absent]
        cmp::num_entry "library nom_voltage" $vdd [lib::attr $L nom_voltage] $uv
        cmp::num_entry "library nom_temperature" $temp [lib::attr $L nom_temperature] 1
        set oc [lib::children $L operating_conditions $corner]
        if {[llength $oc] == 0} { cmp::text_entry "operating_conditions $corner" present absent } else {
            cmp::num_entry "operating_conditions voltage" $vdd [lib::attr [lindex $oc 0] voltage] $uv
            cmp::num_entry "operating_conditions temperature" $temp [lib::attr [lindex $oc 0] temperature] 1
        }
        set vm ""
        foreach a [lib::attrs $L] { if {[lindex $a 0] eq "voltage_map" && [lindex $a 2 0] eq "VPWR"} { set vm [lindex $a 2 1] } }
        cmp::num_entry "library voltage_map VPWR" $vdd $vm $uv
    }
    # --- the flattened model file against the kit's combined .lib (BL -> Q delays, 0.1 %)
    dict for {k v} $M {
        if {[regexp {^guard/(.*)$} $k -> what]} {
            cmp::text_entry "models: flat vs combined .lib $what" "<0.1%" [expr {abs($v) < 0.001 ? "<0.1%" : [format %.3f%% [expr {100 * $v}]]}]
        }
    }
    # --- a combinational cell (the simulation's info/class): indep/compare_comb.tcl, the sampled
    # points and the covered corners; the rest of this file is a latch's
    set comb [expr {[dict exists $M info/class] && [lindex [dict get $M info/class] 0] in {combinational three_state}}]
    if {$comb} {
        cmp::comb $L $M $u $cell $o(-only)
        if {$o(-only) eq "all"} {
            cmp::sampled $L $M $u
            set cov [fig::covered $M [ct::read $o(-corners)]]
            foreach S $cov {
                cmp::text_entry "corner $S simulated (covered by [lindex $cov 0])" present [expr {[dict exists $M part/$S] ? "present" : "absent"}]
            }
        }
    }
    # --- arcs: delay, transition, sense, internal power
    foreach O [expr {$comb ? {} : {Q Q_N}}] {
        set pin [lib::pin $cell $O]
        foreach in {BL WL} {
            if {$o(-only) eq "arc" && ($O ne "Q" || $in ne "BL")} continue
            set tg [lib::timings $pin $in]
            if {[llength $tg] == 0} { cmp::text_entry "$in->$O timing group" present absent; continue }
            set tg [lindex $tg 0]
            set tables [expr {$o(-only) eq "arc" ? {cell_rise cell_fall} : {cell_rise cell_fall rise_transition fall_transition}}]
            foreach t $tables {
                set v [cmp::tab $L $tg $t $P]
                if {$v eq ""} { cmp::text_entry "$in->$O $t" present absent; continue }
                set kind [expr {[string match cell_* $t] ? "delay" : "transition"}]
                set sw [cmp::tab $L $tg [cmp::swapname $t] $P]
                set lv [expr {[lindex $v 0] * $ut}]
                cmp::entry "$in->$O $t" $kind $lv [dict get $M arc/$in/$O/$t] \
                    [list [list x2 [expr {2 * $lv}]] [list /2 [expr {$lv / 2}]] \
                         [list swap [expr {$sw eq "" ? "" : [lindex $sw 0] * $ut}]] [list min [expr {[lindex $v 1] * $ut}]]]
            }
            if {$o(-only) eq "arc"} continue
            set tt [lib::attr $tg timing_type combinational]
            set ts [lib::attr $tg timing_sense]
            if {$in eq "BL"} {
                cmp::text_entry "$in->$O timing_type" combinational $tt
                cmp::text_entry "$in->$O timing_sense" [dict get $M sense/BL/$O] $ts
            } else {
                cmp::text_entry "$in->$O timing_type" rising_edge $tt
                cmp::text_entry "$in->$O timing_sense" non_unate [expr {$ts eq "" ? "non_unate" : $ts}]
            }
            set ip {}
            foreach g [lib::children $pin internal_power] {
                if {[lib::attr $g related_pin] eq $in} { set ip $g }
            }
            if {$ip eq ""} { cmp::text_entry "$in->$O internal_power" present absent; continue }
            foreach t {rise_power fall_power} {
                set v [cmp::tab $L $ip $t $P]
                set sw [cmp::tab $L $ip [cmp::swapname $t] $P]
                set lv [expr {[lindex $v 0] * $ue}]
                cmp::entry "$in->$O $t" power $lv [dict get $M pow/$in/$O/$t] \
                    [list [list x2 [expr {2 * $lv}]] [list /2 [expr {$lv / 2}]] \
                         [list swap [expr {[lindex $sw 0] * $ue}]] [list min [expr {[lindex $v 1] * $ue}]]]
            }
        }
    }
    if {!$comb && $o(-only) eq "all"} {
        # --- every sampled point (four corners and middle) of every delay, transition and power
        # table, at the Liberty's own indices (indep/points.tcl); a point the simulation did not
        # sample (a table re-indexed) fails as "not simulated"
        cmp::sampled $L $M $u
        # --- the both-loaded points of the issue (SLEW with BOTH and with max_capacitance on Q and
        # Q_N): every delay and transition table, bilinear in the Liberty
        cmp::both_loaded $L $M $u
        # --- the corners this Liberty covers: each one's part of the simulation must be there
        set T [ct::read $o(-corners)]
        set cov [fig::covered $M $T]
        foreach S $cov {
            cmp::text_entry "corner $S simulated (covered by [lindex $cov 0])" present [expr {[dict exists $M part/$S] ? "present" : "absent"}]
        }
        # --- setup, hold and min pulse width by function, at every sampled point of their tables
        cmp::function $L $M $u $T
        # --- drive: max_capacitance, max_transition, and the Liberty's own values at max_capacitance
        cmp::drive $L $M $u $T $cell
        # --- input pins: capacitance (worst of the stored values) and internal power (mean)
        foreach pn {BL WL} {
            set pin [lib::pin $cell $pn]
            set cr [expr {max([dict get $M cap/$pn/rise/0], [dict get $M cap/$pn/rise/1])}]
            set cf [expr {max([dict get $M cap/$pn/fall/0], [dict get $M cap/$pn/fall/1])}]
            set lr [expr {[lib::attr $pin rise_capacitance 0] * $uc}]
            set lf [expr {[lib::attr $pin fall_capacitance 0] * $uc}]
            set lc [expr {[lib::attr $pin capacitance 0] * $uc}]
            cmp::entry "$pn rise_capacitance" cap $lr $cr [list [list x2 [expr {2 * $lr}]] [list /2 [expr {$lr / 2}]] [list swap $lf] [list min ""]]
            cmp::entry "$pn fall_capacitance" cap $lf $cf [list [list x2 [expr {2 * $lf}]] [list /2 [expr {$lf / 2}]] [list swap $lr] [list min ""]]
            cmp::entry "$pn capacitance" cap $lc [expr {($cr + $cf) / 2}] [list [list x2 [expr {2 * $lc}]] [list /2 [expr {$lc / 2}]] [list swap ""] [list min ""]]
            set ip [lindex [lib::children $pin internal_power] 0]
            if {$ip eq ""} { cmp::text_entry "$pn internal_power" present absent; continue }
            foreach t {rise_power fall_power} e {rise fall} {
                set v [cmp::tab $L $ip $t $P]
                set sw [cmp::tab $L $ip [cmp::swapname $t] $P]
                set lv [expr {[lindex $v 0] * $ue}]
                set sv [expr {([dict get $M inpow/$pn/$e/0] + [dict get $M inpow/$pn/$e/1]) / 2}]
                cmp::entry "$pn $t (input)" inpower $lv $sv \
                    [list [list x2 [expr {2 * $lv}]] [list /2 [expr {$lv / 2}]] [list swap [expr {[lindex $sw 0] * $ue}]] [list min [expr {[lindex $v 1] * $ue}]]]
            }
        }
        # --- leakage per when-state and the cell value (mean of the states)
        set states {}
        dict for {k v} $M { if {[regexp {^leak/([01]{3})/total$} $k -> s]} { lappend states $s } }
        set sum 0.0
        set seen {}
        foreach g [lib::children $cell leakage_power] {
            set w [lib::attr $g when]
            set hit {}
            foreach s $states {
                lassign [split $s ""] b e q
                set x [string map {& && | || + || * &&} $w]
                set x [regsub -all {\mQ_N\M} $x [expr {!$q}]]
                set x [regsub -all {\mQ\M} $x $q]
                set x [regsub -all {\mBL\M} $x $b]
                set x [regsub -all {\mWL\M} $x $e]
                if {[expr $x]} { lappend hit $s }
            }
            if {[llength $hit] != 1} { cmp::text_entry "leakage when $w" "one state" "[llength $hit] states"; continue }
            lappend seen $hit
            set lv [expr {[lib::attr $g value] * $ul}]
            set sv [dict get $M leak/$hit/total]
            cmp::entry "leakage $w" leak $lv $sv [list [list x2 [expr {2 * $lv}]] [list /2 [expr {$lv / 2}]] [list swap ""] [list min ""]]
        }
        foreach s $states {
            if {$s ni $seen} { cmp::text_entry "leakage state BL,WL,Q=$s" present absent }
            set sum [expr {$sum + [dict get $M leak/$s/total]}]
        }
        set lv [expr {[lib::attr $cell cell_leakage_power 0] * $ul}]
        cmp::entry "cell_leakage_power (mean)" leak $lv [expr {$sum / [llength $states]}] \
            [list [list x2 [expr {2 * $lv}]] [list /2 [expr {$lv / 2}]] [list swap ""] [list min ""]]
    }
    # --- report
    set out {}
    set c0 [lindex [dict get $M info/corner] 0]
    lappend out "indep: $o(-lib) vs independent simulation ([dict get $M info/netlist], [dict get $M info/corner])"
    if {$comb} {
        lappend out [format "  reference point: slew %g ns, load %g fF; each arc against the worst of its when's sensitising states (every sensitising state without a when)" \
                         [expr {$slew * 1e9}] [expr {$load * 1e15}]]
    } else {
    lappend out [format "  reference point: slew %g ns, load %g fF on Q and on Q_N (every arc point loads both outputs alike)" \
                     [expr {$slew * 1e9}] [expr {$load * 1e15}]]
    }
    lappend out "  sampled points (@index_1/index_2 in the Liberty's units): four corners and middle of every table;"
    if {!$comb} {
    lappend out "  both-loaded points at [format %g [expr {$slew * 1e9}]] ns with [format %g [expr {[dict get $M info/both] * 1e15}]] fF and max_capacitance: the -5 % side of the delay"
    lappend out "  tolerance is the check that the Liberty is never more than 5 % optimistic with both outputs loaded"
    }
    lappend out "  tolerance: |liberty - sim| <= max(rel x |sim|, abs); damage columns: would a Liberty value"
    lappend out "  doubled (x2), halved (/2), swapped with its rise/fall partner (swap), or the table minimum /"
    lappend out "  the hold value in a setup entry (min) be caught?"
    if {!$comb && $o(-only) eq "all"} {
        set B $::tol::bounds
        lappend out "  function figures (bench's own criterion: the value stored after WL closed and the nodes settled), b ="
        lappend out "  worst over corners [join [fig::covered $M [ct::read $o(-corners)]] {, }] at 0.5 fF and max_capacitance:"
        lappend out [format "  setup/hold in \[b, b + %g |b| + %g ps\] (hold: or ramps/2 + %g ps); min_pulse_width in \[%g W, %g W\]" \
                         [dict get $B constraint rel] [expr {[dict get $B constraint abs] / 1e-12}] [expr {[dict get $B constraint abs] / 1e-12}] \
                         [dict get $B mpw low] [dict get $B mpw high]]
        set pk {}
        dict for {k v} $M { if {[regexp {^proxy/setup/(rise|fall)/([^@]+)@} $k -> e C]} { lappend pk "$e at [format %g [expr {$C / 1e-15}]] fF [format %.4f [expr {$v / 1e-9}]]" } }
        if {[llength $pk]} {
            lappend out "  old 50 %-crossing setup (proxy, $c0, [format %g [expr {$cslew * 1e9}]] ns slews; on the failing side of the functional criterion): [join $pk {, }] ns"
        }
    }
    lappend out [format "  %-46s %10s %10s %8s %7s  %-4s %s" entry liberty sim diff tol result damages]
    foreach r $rows {
        lassign $r name kind lib sim t ok det
        if {$kind eq "text"} {
            lappend out [format "  %-46s %10s %10s %8s %7s  %-4s" $name $lib $sim "" "" [expr {$ok ? "ok" : "FAIL"}]]
            continue
        }
        if {$kind eq "fn"} {
            lassign $sim lo hi
            lappend out [format "  %-46s %8.4fns in \[%.4f, %.4f\]ns (%s)  %-4s %s" $name [expr {$lib / 1e-9}] \
                             [expr {$lo / 1e-9}] [expr {$hi / 1e-9}] [lindex $r 8] [expr {$ok ? "ok" : "FAIL"}] [join $det ", "]]
            continue
        }
        lassign [dict get $tols $kind] rel abs un us
        set d [expr {$sim != 0 ? 100.0 * ($lib - $sim) / abs($sim) : 0}]
        lappend out [format "  %-46s %8.4f%-2s %8.4f%-2s %7.2f%% %7.3f  %-4s %s" $name [expr {$lib / $us}] $un \
                         [expr {$sim / $us}] $un $d [expr {$t / $us}] [expr {$ok ? "ok" : "FAIL"}] [join $det ", "]]
    }
    lappend out "  tolerances: [join [lmap {k v} $tols {format "%s %g%%/%g%s" $k [expr {100 * [lindex $v 0]}] [expr {[lindex $v 1] / [lindex $v 3]}] [lindex $v 2]}] {; }]"
    lappend out [expr {$nfail ? "FAIL: $nfail entries outside tolerance" : "PASS: [llength $rows] entries within tolerance"}]
    set text [join $out \n]
    if {$o(-report) ne ""} {
        file mkdir [file dirname $o(-report)]
        set f [open $o(-report) w]; puts $f $text; close $f
    }
    puts $text
    exit [expr {$nfail ? 1 : 0}]
}

cmp::main $argv

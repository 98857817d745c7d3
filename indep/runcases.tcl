# indep/runcases.tcl: run the limit/damage cases of a check on perturbed Liberty copies.
#   tclsh indep/runcases.tcl -cases FILE -base LIB -dir OUTDIR -check "COMMAND ... %LIB% ..." [-meas MEAS]
#                            [-other LIB2]
# -other: the Liberty of the other corner; %OTHER% in a case's arguments is replaced by it.
# Each case line:  NAME EXPECT OP ARGS...      (Tcl list; # starts a comment line)
#   EXPECT: pass | fail | fail:REGEX (the check must fail and its output match REGEX)
#   OP ARGS: an indep/perturb.tcl operation, or
#            target SEL KEY FACTOR: scale table SEL so that its value at the simulation's point
#            (MEAS info/slew, info/load) equals FACTOR x the simulated figure KEY of MEAS;
#            near SEL SIM KIND MULT [constraint]: scale table SEL so that its value at the point
#            (constraint: MEAS info/cslew on both pins) is sim + MULT x the tolerance of KIND
#            (indep/tolerances.tcl) at sim; SIM is a MEAS key, max:K1,K2 or mean:K1,K2;
#            nearattr SEL ATTR SIM KIND MULT: the same for a simple attribute (capacitance, leakage);
#            mpwedge lo|hi MULT SLEW: the WL min_pulse_width entry at SLEW (the table's first index)
#            set to the band edge (lo = W, hi = max(SLEW/0.6, 1.5 W)) + MULT x the mpw tolerance.
# Prints one line per case; exit 0 when every case behaved as expected.

set here [file dirname [file normalize [info script]]]
source [file join $here liberty.tcl]
source [file join $here tolerances.tcl]
namespace eval rc {}

# a group from the first cell down a selector (as perturb.tcl reads it)
proc rc::find {L sel} {
    set g [lindex [lib::children $L cell] 0]
    foreach step $sel {
        set parts [split $step @]
        lassign [split [lindex $parts 0] :] type nm
        set hit {}
        foreach c [lib::groups $g] {
            if {[lib::type $c] ne $type || ($nm ne "" && [lib::name $c] ne $nm)} continue
            set ok 1
            foreach cond [lrange $parts 1 end] { lassign [split $cond =] a v; if {[lib::attr $c $a] ne $v} { set ok 0 } }
            if {$ok} { set hit $c; break }
        }
        if {$hit eq ""} { error "runcases: no $step" }
        set g $hit
    }
    return $g
}

proc rc::meas {file} {
    set M {}
    set mf [open $file r]
    foreach l [split [read $mf] \n] { if {[llength $l] >= 2} { dict set M [lindex $l 0] [lindex $l 1] } }
    close $mf
    return $M
}

# simulated figure: a key, max:K1,K2 or mean:K1,K2
proc rc::simval {M spec} {
    if {[regexp {^(max|mean):(.*)$} $spec -> f keys]} {
        set v {}
        foreach k [split $keys ,] { lappend v [dict get $M $k] }
        if {$f eq "max"} { return [tcl::mathfunc::max {*}$v] }
        return [expr {[tcl::mathop::+ {*}$v] / double([llength $v])}]
    }
    return [dict get $M $spec]
}

# SI value of one library unit of the numbers of a kind
proc rc::scale {u kind} {
    switch $kind {
        cap { dict get $u cap }
        power - inpower { dict get $u energy }
        leak { dict get $u leak }
        default { dict get $u time }
    }
}

array set o {-meas "" -other ""}
array set o $argv
file mkdir $o(-dir)
set f [open $o(-cases) r]; set lines [split [read $f] \n]; close $f
set bad 0
set n 0
foreach line $lines {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    set args [lassign $line name expect op]
    if {[string match *%OTHER%* $args]} {
        if {$o(-other) eq ""} { puts "ERROR case $name: %OTHER% without -other"; incr bad; continue }
        set args [string map [list %OTHER% $o(-other)] $args]
    }
    set out [file join $o(-dir) $name.lib]
    if {$op in {target near nearattr mpwedge}} {
        set M [rc::meas $o(-meas)]
        set L [lib::read $o(-base)]
        set u [lib::units $L]
        set slew [expr {[dict get $M info/slew] / [dict get $u time]}]
        set load [expr {[dict get $M info/load] / [dict get $u cap]}]
        set cs [expr {[dict get $M info/cslew] / [dict get $u time]}]
        set pert [list tclsh [file join $here perturb.tcl] $o(-base) $out]
        switch $op {
            target {
                lassign $args sel key factor
                set lv [expr {[lib::eval_table $L [rc::find $L $sel] [lib::point $slew $load]] * [dict get $u time]}]
                set cmd [concat $pert [list scale $sel [expr {$factor * [dict get $M $key] / $lv}]]]
            }
            near {
                lassign $args sel spec kind mult pt
                set sv [rc::simval $M $spec]
                set target [expr {$sv + $mult * [tol::of $kind $sv]}]
                set P [expr {$pt eq "constraint" ? [lib::point $cs 0] : [lib::point $slew $load]}]
                set lv [expr {[lib::eval_table $L [rc::find $L $sel] $P] * [rc::scale $u $kind]}]
                set cmd [concat $pert [list scale $sel [expr {$target / $lv}]]]
            }
            nearattr {
                lassign $args sel attr spec kind mult
                set sv [rc::simval $M $spec]
                set target [expr {($sv + $mult * [tol::of $kind $sv]) / [rc::scale $u $kind]}]
                set cmd [concat $pert [list setattr $sel $attr [format %.10g $target]]]
            }
            mpwedge {
                lassign $args edge mult ms
                set w [dict get $M wmin/WL/$ms]
                set e [expr {$edge eq "lo" ? $w : max($ms / 0.6, 1.5 * $w)}]
                set target [expr {$e + $mult * [tol::of mpw $e]}]
                # the table's first entry, which must be the one at SLEW
                set sel {pin:WL timing@timing_type=min_pulse_width rise_constraint}
                set t [lib::table $L [rc::find $L $sel]]
                if {abs([lindex [dict get $t idx1] 0] * [dict get $u time] - $ms) > 1e-15} { error "runcases: $name: first index is not $ms" }
                set cmd [concat $pert [list setfirst $sel [expr {$target / [dict get $u time]}]]]
            }
        }
    } else {
        set cmd [list tclsh [file join $here perturb.tcl] $o(-base) $out $op {*}$args]
    }
    if {[catch {exec {*}$cmd 2>@1} msg]} { puts "ERROR case $name: perturb: $msg"; incr bad; continue }
    set check [string map [list %LIB% $out] $o(-check)]
    set rc [catch {exec {*}$check 2>@1} res]
    set got [expr {$rc ? "fail" : "pass"}]
    lassign [split $expect :] want re
    set ok [expr {$got eq $want}]
    # the reason must be in a failing line: lines that say FAIL, and all lines after a leading FAIL
    set lines [split $res \n]
    set k [lsearch -regexp $lines {^FAIL}]
    set why [concat [lsearch -all -inline $lines *FAIL*] [expr {$k >= 0 ? [lrange $lines $k end] : {}}]]
    if {$ok && $re ne "" && ![regexp -- $re [join $why \n]]} { set ok 0; set got "fail (no failing line matches '$re')" }
    incr n
    if {!$ok} {
        incr bad
        set first [lindex [lsearch -all -inline -regexp [split $res \n] {FAIL|ERROR|error}] 0]
        puts "WRONG case $name: expected $expect, got $got  $first"
    } else {
        puts "ok    case $name: $got as expected"
    }
}
puts "runcases: $n cases, $bad wrong"
exit [expr {$bad ? 1 : 0}]

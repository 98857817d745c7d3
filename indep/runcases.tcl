# indep/runcases.tcl: run the limit/damage cases of a check on perturbed Liberty copies.
#   tclsh indep/runcases.tcl -cases FILE -base LIB -dir OUTDIR -check "COMMAND ... %LIB% ..." [-meas MEAS]
#                            [-other LIB2]
# -other: the Liberty of the other corner; %OTHER% in a case's arguments is replaced by it.
# Each case line:  NAME EXPECT OP ARGS...      (Tcl list; # starts a comment line)
#   EXPECT: pass | fail | fail:REGEX (the check must fail and its output match REGEX)
#   OP ARGS: an indep/perturb.tcl operation, or
#            target SEL KEY FACTOR: scale table SEL so that its value at the simulation's point
#            (MEAS info/slew, info/load) equals FACTOR x the simulated figure KEY of MEAS;
#            near SEL SIM KIND MULT [constraint]: move table SEL so that its value at the reference
#            point (constraint: MEAS info/cslew on both pins) is sim + MULT x the tolerance of KIND
#            (indep/tolerances.tcl) at sim; SIM is a MEAS key, max:K1,K2 or mean:K1,K2. Only the
#            entries the point interpolates move (by one factor), and of those not the sampled
#            points (indep/points.tcl), which are compared on their own, unless the reference point
#            is a sampled point itself;
#            nearattr SEL ATTR SIM KIND MULT: the same for a simple attribute (capacitance, leakage);
#            mpwedge lo|hi MULT SLEW: the WL min_pulse_width entry at SLEW (the table's first index)
#            set to the band edge (lo = W, hi = max(SLEW/0.6, 1.5 W)) + MULT x the mpw tolerance;
#            nearpts PATTERN MULT PART: every sampled point (indep/points.tcl) inside PART (all,
#            cols:K, rows:K, at:I,J as indep/perturb.tcl scalepart) of every table whose report
#            name (compare.tcl, e.g. "BL->Q cell_rise") matches the glob PATTERN set to the simulated
#            figure at that point + MULT x its tolerance.
# Unknown options are refused (exit 2).
# Prints one line per case; exit 0 when every case behaved as expected.

set here [file dirname [file normalize [info script]]]
source [file join $here liberty.tcl]
source [file join $here tolerances.tcl]
source [file join $here points.tcl]
source [file join $here opts.tcl]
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

# new values {row pos value ...} of the entries of table dict t that put its value at point P at
# target (library units): the entries with a weight at P, less the sampled ones (unless no other is
# left), scaled by one factor (the value is linear in that factor)
proc rc::near_entries {t P target} {
    set rows [dict get $t rows]
    set zero [lmap r $rows { lmap x $r { expr {0.0} } }]
    set sampled [lmap e [pts::entries $t] { pts::rowpos $t {*}$e }]
    set w {}
    for {set i 0} {$i < [llength $rows]} {incr i} {
        for {set j 0} {$j < [llength [lindex $rows $i]]} {incr j} {
            set one $zero
            lset one $i $j 1.0
            set x [lib::eval_tdict [dict replace $t rows $one] $P]
            if {abs($x) > 1e-12} { lappend w [list $i $j] }
        }
    }
    set move [lmap e $w { if {$e in $sampled} continue; set e }]
    if {![llength $move]} { set move $w }
    set kept $rows
    foreach e $move { lset kept {*}$e 0.0 }
    set a [lib::eval_tdict [dict replace $t rows $kept] $P]
    set b [expr {[lib::eval_tdict $t $P] - $a}]
    if {$b == 0} { error "runcases: the entries around the point are zero" }
    set f [expr {($target - $a) / $b}]
    set out {}
    foreach e $move { lappend out {*}$e [format %.10g [expr {[lindex $rows {*}$e] * $f}]] }
    return $out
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

foreach {k v} [opts::parse $argv [set rdef {cases "" base "" dir "" check "" meas "" other ""}] [opts::usage runcases.tcl $rdef] {cases base dir check}] { set o(-$k) $v }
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
    if {$op in {target near nearattr mpwedge nearpts}} {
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
                set t [lib::table $L [rc::find $L $sel]]
                set ents [rc::near_entries $t $P [expr {$target / [rc::scale $u $kind]}]]
                set cmd [concat $pert [list setentries $sel $ents]]
            }
            nearattr {
                lassign $args sel attr spec kind mult
                set sv [rc::simval $M $spec]
                set target [expr {($sv + $mult * [tol::of $kind $sv]) / [rc::scale $u $kind]}]
                set cmd [concat $pert [list setattr $sel $attr [format %.10g $target]]]
            }
            nearpts {
                lassign $args pattern mult part
                # one perturb call per table, each on the previous one's output
                set cmd {}
                set src $o(-base)
                foreach rec [pts::tables $L] {
                    set kind [dict get $rec kind]
                    if {$kind eq "mpw" || ![string match $pattern [dict get $rec name]]} continue
                    set t [lib::table $L [dict get $rec group]]
                    set sc [rc::scale $u $kind]
                    set ents {}
                    foreach e [pts::sampled_in $t $part] {
                        lassign $e i j
                        set c [pts::coords $t $i $j $u]
                        set sv [pts::simval $M $kind [dict get $rec base] $c]
                        if {$sv eq ""} { error "runcases: $name: [dict get $rec name] not simulated at $c" }
                        lappend ents $i $j [format %.10g [expr {($sv + $mult * [tol::of $kind $sv]) / $sc}]]
                    }
                    if {![llength $ents]} continue
                    lappend cmd [list tclsh [file join $here perturb.tcl] $src $out setentries [dict get $rec sel] $ents]
                    set src $out
                }
                if {![llength $cmd]} { puts "ERROR case $name: nearpts: no table matches $pattern"; incr bad; continue }
            }
            mpwedge {
                lassign $args edge mult ms
                set w [dict get $M [pts::key mpw wmin/WL [dict create related $ms]]]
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
    if {$op ne "nearpts"} { set cmd [list $cmd] }
    set perr ""
    foreach c $cmd { if {[catch {exec {*}$c 2>@1} msg]} { set perr $msg; break } }
    if {$perr ne ""} { puts "ERROR case $name: perturb: $perr"; incr bad; continue }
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

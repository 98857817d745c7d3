# indep/runcases.tcl: run the limit/damage cases of a check on perturbed Liberty copies.
#   tclsh indep/runcases.tcl -cases FILE -base LIB -dir OUTDIR -check "COMMAND ... %LIB% ..." [-meas MEAS]
# Each case line:  NAME EXPECT OP ARGS...      (Tcl list; # starts a comment line)
#   EXPECT: pass | fail | fail:REGEX (the check must fail and its output match REGEX)
#   OP ARGS: an indep/perturb.tcl operation, or
#            target SEL KEY FACTOR: scale table SEL so that its value at the simulation's point
#            (MEAS info/slew, info/load) equals FACTOR x the simulated figure KEY of MEAS.
# Prints one line per case; exit 0 when every case behaved as expected.

set here [file dirname [file normalize [info script]]]
source [file join $here liberty.tcl]

array set o {-meas ""}
array set o $argv
file mkdir $o(-dir)
set f [open $o(-cases) r]; set lines [split [read $f] \n]; close $f
set bad 0
set n 0
foreach line $lines {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    set args [lassign $line name expect op]
    set out [file join $o(-dir) $name.lib]
    if {$op eq "target"} {
        lassign $args sel key factor
        set M {}
        set mf [open $o(-meas) r]
        foreach l [split [read $mf] \n] { if {[llength $l] >= 2} { dict set M [lindex $l 0] [lindex $l 1] } }
        close $mf
        set L [lib::read $o(-base)]
        set u [lib::units $L]
        set P [lib::point [expr {[dict get $M info/slew] / [dict get $u time]}] [expr {[dict get $M info/load] / [dict get $u cap]}]]
        # selector from the cell down, as perturb.tcl reads it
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
            if {$hit eq ""} { error "runcases: $name: no $step" }
            set g $hit
        }
        set lv [expr {[lib::eval_table $L $g $P] * [dict get $u time]}]
        set sv [dict get $M $key]
        set k [expr {$factor * $sv / $lv}]
        set cmd [list tclsh [file join $here perturb.tcl] $o(-base) $out scale $sel $k]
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

# tests/bound_case.tcl: a made-up simulation for the limit cases of the corner-bound check (indep/bound.tcl,
# tests/test_lib_indep_bound.sh). Every figure the check reads of CELL at corner S is written at the middle of the
# Liberty corners' values there (so every point is bounded), then each -set changes one figure:
#   slow*F   F x the slowest Liberty corner's value     fast*F   F x the fastest's
#   slow+P   the slowest's + P ps                        fast-P   the fastest's - P ps
#   tclsh tests/bound_case.tcl -cell CELL -corner S -out FILE [-views DIR] [-lib NAME] [-corners TABLE] [-set KEY SPEC]...
set here [file dirname [file normalize [info script]]]
source [file join $here .. indep bound.tcl]

array set opt {-views views -lib sky130_mz_ef -corners spec/corners.tcl -cell "" -corner "" -out ""}
set sets {}
while {[llength $argv]} {
    set argv [lassign $argv a v]
    if {$a eq "-set"} { set argv [lassign $argv spec]; dict set sets $v $spec; continue }
    if {![info exists opt($a)]} { puts stderr "bound_case.tcl: unknown option $a"; exit 2 }
    set opt($a) $v
}
foreach k {-cell -corner -out} { if {$opt($k) eq ""} { puts stderr "bound_case.tcl: $k is required"; exit 2 } }
if {[catch {ct::read $opt(-corners)} T]} { puts stderr $T; exit 2 }
set out {}
foreach e [bnd::expected $opt(-views) $opt(-lib) $T $opt(-cell) $opt(-corner)] {
    lassign $e key kind what vals
    set v [lsort -real [dict values $vals]]
    set hi [lindex $v end]; set lo [lindex $v 0]
    set x [expr {($hi + $lo) / 2.0}]
    if {[dict exists $sets $key]} {
        set spec [dict get $sets $key]
        if {![regexp {^(slow|fast)([*+-])([0-9.]+)$} $spec -> side op n]} { puts stderr "bound_case.tcl: bad -set $spec"; exit 2 }
        set b [expr {$side eq "slow" ? $hi : $lo}]
        set x [switch -- $op { * { expr {$n * $b} } + { expr {$b + $n * 1e-12} } - { expr {$b - $n * 1e-12} } }]
        dict unset sets $key
        # the changed figure's distance beyond the Liberty value of its side (ps; what the check calls worst)
        puts [format "distance %.3f" [expr {($side eq "slow" ? $x - $hi : $lo - $x) * 1e12}]]
    }
    lappend out "$key [format %.6e $x]"
}
if {[dict size $sets]} { puts stderr "bound_case.tcl: no such figure: [dict keys $sets]"; exit 2 }
file mkdir [file dirname $opt(-out)]
set f [open $opt(-out) w]
puts $f [join $out \n]
close $f

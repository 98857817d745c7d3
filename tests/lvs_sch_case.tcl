# lvs_sch_case.tcl SETUP COMMITTED CASE: what a damaged-schematic case (tests/cases/lvs_sch/<cell>/*.spice) changes,
# and whether its expectation follows from the kit's netgen setup (tests/test_cell_lvs.sh runs it on every case).
#   SETUP      the kit's netgen setup ($PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl), evaluated here with
#              stand-ins for netgen's commands, so the tolerance is the one netgen applies to the device's model
#   COMMITTED  the cell's committed schematic; CASE must be it with ONE line changed (comment lines '*' aside)
#   CASE       its line "* expect PASS", "* expect FAIL device property" or "* expect FAIL port order"
# A property case changes one w= or l= value; netgen's delta is |a - b| / ((a + b) / 2) against the setup's tolerance:
# "expect FAIL" must have delta > tolerance, "expect PASS" delta <= tolerance, and each within 10 % of the tolerance
# (just past it, or just inside: the limit is the setup's, not a tighter one). A port case changes the .subckt line
# only (the same ports, another order) and expects FAIL port order.
# Prints one line ("property MODEL NAME P a -> b: delta D % (tolerance T %), expect ..." or "ports <..> -> <..>,
# expect ...") and exits 0; else prints "error: ..." and exits 1.
proc bad {msg} { puts "error: $msg"; exit 1 }
lassign $argv setup committed case

# the tolerances the setup gives each device model: netgen's commands as stand-ins, `cells list` naming every model
proc tolerances {setup models} {
    set i [interp create]
    # every other netgen command (permute, equate, ignore, model, ...) does nothing here
    $i eval {proc unknown args {}}
    $i eval {proc puts args {}}
    $i eval {proc model args { return 0 }}
    $i eval [list proc cells args [list return $models]]
    $i eval {proc property {dev args} {
        if {[lindex $args 0] eq "tolerance"} {
            foreach pv [lrange $args 1 end] { dict set ::tol [lindex $dev 1] [lindex $pv 0] [lindex $pv 1] }
        }
    }}
    $i eval {set ::tol {}}
    $i eval [list source $setup]
    set t [$i eval {set ::tol}]
    interp delete $i
    return $t
}
proc lines {path} {
    set f [open $path]; set t [read $f]; close $f
    regsub -all {\n\s*\+} $t " " t
    return [lsearch -all -inline -not -regexp [split $t \n] {^\s*(\*|$)}]
}
set a [lines $committed]; set b [lines $case]
if {[llength $a] != [llength $b]} { bad "$case: [llength $b] lines, the committed schematic [llength $a] (one line must change)" }
set diff {}
foreach x $a y $b { if {$x ne $y} { lappend diff [list $x $y] } }
if {[llength $diff] != 1} { bad "$case: [llength $diff] lines differ from $committed (one must)" }
lassign [lindex $diff 0] x y
set f [open $case]; set ct [read $f]; close $f
if {![regexp -line {^\*\s*expect\s+(PASS|FAIL device property|FAIL port order)\s*$} $ct -> expect]} {
    bad "$case: no line '* expect PASS|FAIL device property|FAIL port order'"
}
set tx [regexp -all -inline {\S+} $x]; set ty [regexp -all -inline {\S+} $y]
if {[string equal -nocase [lindex $tx 0] .subckt]} {
    if {[lrange $tx 0 1] ne [lrange $ty 0 1] || [lsort [lrange $tx 2 end]] ne [lsort [lrange $ty 2 end]]} {
        bad "$case: the .subckt line must keep its name and ports (another order only)"
    }
    if {$expect ne "FAIL port order"} { bad "$case: a port order change must expect FAIL port order, not $expect" }
    puts "ports <[lrange $tx 2 end]> -> <[lrange $ty 2 end]>, expect $expect"
    exit 0
}
# a device line: the same tokens but one w= or l= value
if {[llength $tx] != [llength $ty]} { bad "$case: the changed line has another number of fields" }
set changed {}
foreach p $tx q $ty { if {$p ne $q} { lappend changed [list $p $q] } }
if {[llength $changed] != 1 || ![regexp {^([wl])=(\S+)$} [lindex $changed 0 0] -> prop va]
    || ![regexp "^${prop}=(\\S+)\$" [lindex $changed 0 1] -> vb]} {
    bad "$case: the changed line must differ in one w= or l= value only"
}
set model [lsearch -inline -glob $tx sky130_*]
set tol [tolerances $setup [list $model]]
if {![dict exists $tol $model $prop]} { bad "$setup gives no $prop tolerance for $model" }
set t [dict get $tol $model $prop]
set delta [expr {abs($va - $vb) / (($va + $vb) / 2.0)}]
set want [expr {$delta > $t ? "FAIL device property" : "PASS"}]
if {$want ne $expect} { bad "$case: delta [format %.3f [expr {100 * $delta}]] % against the setup's $prop tolerance [expr {100 * $t}] % means $want, the case expects $expect" }
if {abs($delta - $t) > 0.1 * $t} { bad "$case: delta [format %.3f [expr {100 * $delta}]] % is not within 10 % of the tolerance [expr {100 * $t}] %" }
puts "property $model [lindex $tx 0] $prop $va -> $vb: delta [format %.3f [expr {100 * $delta}]] % (setup tolerance [expr {100 * $t}] %), expect $expect"

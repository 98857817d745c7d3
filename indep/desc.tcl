# indep/desc.tcl: indep's own reader of a cell description (cells/<cell>/cell.tcl; the format: cells/README.md). The
# independent benches share no code with char/, so they do not use cells/desc.tcl: this reads what indep needs (the
# class, to dispatch, and the pins) and refuses a file that is not a dict with them.
#   desc::read PATH   -> the dict (lines whose first non-blank character is # dropped, the rest one Tcl dict)
#   desc::pins D DIR  -> the signal pins of direction DIR (input | output), in the description's order
#   desc::driver D PATH -> the driver of the driven pins (driven_by), "" when none
namespace eval desc {}

proc desc::read {path} {
    if {![file readable $path]} { error "cell description $path not found" }
    set f [open $path]; set lines [split [::read $f] \n]; close $f
    set d [join [lsearch -all -inline -not -regexp $lines {^\s*#}] \n]
    if {[catch {dict size $d}]} { error "$path: not a Tcl dict" }
    foreach k {name class pins} { if {![dict exists $d $k]} { error "$path: no $k" } }
    return $d
}

proc desc::pins {d dir} {
    set out {}
    dict for {p a} [dict get $d pins] {
        if {[dict exists $a pg_type]} continue
        if {[dict get $a direction] eq $dir} { lappend out $p }
    }
    return $out
}

# The drivers of a description (its driven_by {pins {P ...} cell DRIVER pin OUT}; cells/README.md): "" when it has
# none, else a dict: pins (the driven input pins), cell (the driver's folder), out (its output on the pins), enable,
# data (its latch group's enable and data_in: the bit is written through them), inv (1 when OUT is the complement of
# the stored bit, so data_in takes the opposite level), inputs (the driver's signal inputs). The driver's own
# description is read from cells/DRIVER/cell.tcl beside the cell's; refused unless it is a latch whose only inputs
# are enable and data_in and OUT is its stored bit or the complement.
proc desc::driver {d path} {
    if {![dict exists $d driven_by]} { return "" }
    set db [dict get $d driven_by]
    foreach k {pins cell pin} { if {![dict exists $db $k]} { error "$path: driven_by has no $k" } }
    set c [dict get $db cell]
    set dp [file join [file dirname [file dirname $path]] $c cell.tcl]
    set dd [desc::read $dp]
    if {[dict get $dd class] ne "latch" || ![dict exists $dd latch]} { error "$path: driven_by: $c is not a latch ($dp)" }
    set lg [dict get $dd latch]
    set out [dict get $db pin]
    if {$out ni [desc::pins $dd output]} { error "$path: driven_by: $out is not an output of $c" }
    set f [dict get $dd pins $out function]
    set st [dict get $lg state]
    if {$f ni $st} { error "$path: driven_by: $c's $out has function '$f', not the stored bit or its complement ($st)" }
    set ins [desc::pins $dd input]
    if {[lsort $ins] ne [lsort [list [dict get $lg enable] [dict get $lg data_in]]]} {
        error "$path: driven_by: $c's inputs {$ins} are not only its enable and data_in"
    }
    foreach p [dict get $db pins] {
        if {$p ni [desc::pins $d input]} { error "$path: driven_by: $p is not an input pin" }
    }
    return [dict create pins [dict get $db pins] cell $c out $out enable [dict get $lg enable] data [dict get $lg data_in] \
        inv [expr {$f eq [lindex $st 1]}] inputs $ins desc $dd]
}

# indep/desc.tcl: indep's own reader of a cell description (cells/<cell>/cell.tcl; the format: cells/README.md). The
# independent benches share no code with char/, so they do not use cells/desc.tcl: this reads what indep needs (the
# class, to dispatch, and the pins) and refuses a file that is not a dict with them.
#   desc::read PATH   -> the dict (lines whose first non-blank character is # dropped, the rest one Tcl dict)
#   desc::pins D DIR  -> the signal pins of direction DIR (input | output), in the description's order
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

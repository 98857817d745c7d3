# indep/opts.tcl: command-line options of the indep/ scripts: "-name value" pairs against a dict
# of known names and defaults. An unknown name, a word not starting with -, a name without a value
# or a required option left empty is refused with a message naming the known options and exit 2
# (nothing is written).

namespace eval iopt {}

proc iopt::refuse {prog msg known} {
    puts stderr "$prog: $msg (options: [join [lmap k $known { string cat - $k }] " "])"
    exit 2
}

# argv: the script's arguments; defaults: dict name -> default; required: names that must be set
proc iopt::parse {prog argv defaults {required {}}} {
    set known [dict keys $defaults]
    if {[llength $argv] % 2} { iopt::refuse $prog "option [lindex $argv end] has no value" $known }
    set o $defaults
    foreach {k v} $argv {
        if {![string match -* $k]} { iopt::refuse $prog "'$k' is not an option" $known }
        set n [string range $k 1 end]
        if {![dict exists $defaults $n]} { iopt::refuse $prog "unknown option $k" $known }
        dict set o $n $v
    }
    foreach n $required {
        if {[dict get $o $n] eq ""} { iopt::refuse $prog "-$n is required" $known }
    }
    return $o
}

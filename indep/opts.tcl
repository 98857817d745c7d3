# indep/opts.tcl: command-line options of the indep/ scripts: "-name value" pairs against a dict of
# the known names and their defaults. An unknown name, a word that is not an option, an option
# without a value or a required option left empty is refused (message "ERROR: ..." and a usage line
# on stderr, exit 2) before anything is read or written.

namespace eval opts {}

# argv: the script's arguments; defaults: dict name -> default (names without the dash);
# usage: one line naming the script and its options, printed with the refusal;
# required: names that must be given a non-empty value
proc opts::parse {argv defaults usage {required {}}} {
    set o $defaults
    set n [llength $argv]
    for {set i 0} {$i < $n} {incr i} {
        set a [lindex $argv $i]
        if {![string match -?* $a]} { opts::refuse "'$a' is not an option" $usage }
        set k [string range $a 1 end]
        if {![dict exists $defaults $k]} {
            opts::refuse "unknown option $a (known: -[join [dict keys $defaults] { -}])" $usage
        }
        if {$i + 1 >= $n} { opts::refuse "option $a needs a value" $usage }
        dict set o $k [lindex $argv [incr i]]
    }
    foreach k $required {
        if {[dict get $o $k] eq ""} { opts::refuse "-$k is required" $usage }
    }
    return $o
}

# usage line of a script from its name and defaults
proc opts::usage {prog defaults} {
    return "$prog [join [lmap k [dict keys $defaults] { string cat -$k " " [string toupper $k] }] { }]"
}

proc opts::refuse {msg usage} {
    puts stderr "ERROR: $msg"
    puts stderr "usage: $usage"
    exit 2
}

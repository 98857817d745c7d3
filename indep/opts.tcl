# indep/opts.tcl: command-line options of the indep/ scripts: "-name value" pairs against a dict of
# the known names and their defaults. An unknown name, a word that is not an option or an option
# without a value is refused (message on stderr, exit 2) before anything is read or written.

namespace eval opts {}

# argv: the script's arguments; defaults: dict name -> default (names without the dash);
# usage: one line naming the script and its options, printed with the refusal
proc opts::parse {argv defaults usage} {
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
    return $o
}

proc opts::refuse {msg usage} {
    puts stderr "ERROR: $msg"
    puts stderr "usage: $usage"
    exit 2
}

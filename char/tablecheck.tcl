#!/usr/bin/env tclsh
# tablecheck.tcl: every values() table of a Liberty file has the shape of its indices
# (len(index_1) rows of len(index_2) finite numbers). OpenSTA reads a short row without a word.
#
# usage: tclsh char/tablecheck.tcl FILE.lib   -> exit 0 and "tablecheck: PASS ..." or 1 and the faults
# (The committed-against-regenerated comparison is indep/libcheck.tcl.)

# Parse a Liberty file into a dict key -> value; key = "group path | attribute".
# A group is {name args attrs children}; its id in the path is name(args) plus, when
# present among its own attributes, related_pin / timing_type / when.
proc parse {file} {
    if {[catch {open $file r} f]} { puts stderr "tablecheck: cannot read $file"; exit 2 }
    set text [read $f]
    close $f
    regsub -all {/\*.*?\*/} $text "" text
    regsub -all {\\\n} $text " " text
    set stack [list [list top {} {} {}]]
    set pos 0
    while {[regexp -start $pos -indices {\S} $text m]} {
        set pos [lindex $m 0]
        set c [string index $text $pos]
        if {$c eq "\}"} {
            if {[llength $stack] < 2} { puts stderr "tablecheck: unbalanced '\}' in $file"; exit 2 }
            set g [lindex $stack end]
            set stack [lrange $stack 0 end-1]
            set p [lindex $stack end]
            lset p 3 [concat [lindex $p 3] [list $g]]
            lset stack end $p
            incr pos
            continue
        }
        if {![regexp {\A([A-Za-z_][A-Za-z0-9_]*)\s*} [string range $text $pos [expr {$pos + 200}]] all name]} {
            puts stderr "tablecheck: parse error in $file near: [string range $text $pos [expr {$pos + 40}]]"
            exit 2
        }
        set p2 [expr {$pos + [string length $all]}]
        set c [string index $text $p2]
        if {$c eq ":"} {
            set e [string first ";" $text $p2]
            if {$e < 0} { puts stderr "tablecheck: missing ';' in $file"; exit 2 }
            set val [string trim [string trim [string range $text [expr {$p2 + 1}] [expr {$e - 1}]]] "\""]
            set pos [expr {$e + 1}]
            set g [lindex $stack end]
            lset g 2 [addattr [lindex $g 2] $name $val]
            lset stack end $g
            continue
        }
        if {$c eq "("} {
            set e [string first ")" $text $p2]
            if {$e < 0} { puts stderr "tablecheck: missing ')' in $file"; exit 2 }
            regsub -all {\s+} [string trim [string range $text [expr {$p2 + 1}] [expr {$e - 1}]]] " " args
            if {![regexp -start [expr {$e + 1}] -indices {\S} $text m]} { puts stderr "tablecheck: truncated $file"; exit 2 }
            set p3 [lindex $m 0]
            set c3 [string index $text $p3]
            if {$c3 eq "\{"} {
                lappend stack [list $name $args {} {}]
                set pos [expr {$p3 + 1}]
                continue
            }
            if {$c3 ne ";"} { puts stderr "tablecheck: missing ';' after $name(...) in $file"; exit 2 }
            set pos [expr {$p3 + 1}]
            set g [lindex $stack end]
            lset g 2 [addattr [lindex $g 2] $name $args]
            lset stack end $g
            continue
        }
        puts stderr "tablecheck: parse error in $file near: [string range $text $pos [expr {$pos + 40}]]"
        exit 2
    }
    if {[llength $stack] != 1} { puts stderr "tablecheck: unclosed group in $file"; exit 2 }
    set out {}
    foreach g [lindex $stack 0 3] { flatten $g "" out }
    return $out
}
proc addattr {attrs name val} {
    set k $name
    set i 1
    while {[dict exists $attrs $k]} { incr i; set k "$name#$i" }
    return [dict replace $attrs $k $val]
}
proc flatten {g prefix outvar} {
    upvar $outvar out
    lassign $g name args attrs children
    set id "$name\($args\)"
    foreach k {related_pin timing_type when} {
        if {[dict exists $attrs $k]} { append id "\[$k=[dict get $attrs $k]\]" }
    }
    set path [expr {$prefix eq "" ? $id : "$prefix/$id"}]
    set base $path
    set i 1
    while {[dict exists $out "$path | "]} { incr i; set path "$base#$i" }
    dict set out "$path | " ""
    dict for {k v} $attrs { dict set out "$path | $k" $v }
    foreach c $children { flatten $c $path out }
}

proc numbers {v} {
    set l {}
    foreach w [split [string map {"\"" " " "," " "} $v] " "] {
        if {$w ne ""} { lappend l $w }
    }
    return $l
}
# Shape check: every values() table has len(index_1) rows of len(index_2) finite numbers.
proc shape_errors {lib} {
    set errs {}
    dict for {k v} $lib {
        if {![regexp {^(.*) \| values$} $k -> g]} continue
        set rows {}
        foreach r [regexp -all -inline {"[^"]*"} $v] { lappend rows [numbers $r] }
        if {![dict exists $lib "$g | index_1"]} { lappend errs "$g: no index_1"; continue }
        set n1 [llength [numbers [dict get $lib "$g | index_1"]]]
        if {[dict exists $lib "$g | index_2"]} {
            set want [list $n1 [llength [numbers [dict get $lib "$g | index_2"]]]]
        } else {
            set want [list 1 $n1]
        }
        if {[llength $rows] != [lindex $want 0]} { lappend errs "$g: [llength $rows] rows, want [lindex $want 0]"; continue }
        foreach r $rows {
            if {[llength $r] != [lindex $want 1]} { lappend errs "$g: a row of [llength $r] values, want [lindex $want 1]"; break }
            foreach x $r {
                if {![string is double -strict $x] || [string match -nocase *n* $x]} { lappend errs "$g: bad number '$x'"; break }
            }
        }
    }
    return $errs
}

if {[llength $argv] != 1} { puts stderr "usage: tablecheck.tcl FILE.lib"; exit 2 }
set errs [shape_errors [parse [lindex $argv 0]]]
if {[llength $errs]} {
    puts "tablecheck: FAIL [file tail [lindex $argv 0]]: [llength $errs] malformed tables"
    foreach e [lrange $errs 0 9] { puts "  $e" }
    exit 1
}
puts "tablecheck: PASS [file tail [lindex $argv 0]]: tables well formed"
exit 0

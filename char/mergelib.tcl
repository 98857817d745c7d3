#!/usr/bin/env tclsh
# char/mergelib.tcl: one Liberty of a corner from the cells' fragments of that corner (char/char.tcl -out).
#   tclsh char/mergelib.tcl -lib NAME -out FILE FRAGMENT...
# A fragment is what char.tcl writes: a top comment, `library ("NAME") {`, the library's statements, the cell's
# comment and its one `cell (...) { }` group, `}`. The merged file: the first fragment's top comment, the library
# line, every library statement once (in order of first appearance: a statement of the same key, e.g. time_unit,
# voltage_map ("VPWR", ...), lu_table_template ("del_1_7_7"), must be the same text in every fragment, else the merge
# is refused), then each fragment's cell comment and cell group in the order given. Every fragment must name the
# library NAME and hold one cell, each cell once. Nothing is written on an error (exit 2).

proc die {msg} { puts stderr "mergelib: $msg"; exit 2 }

set opt(lib) ""; set opt(out) ""; set frags {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        -lib - -out {
            if {[incr i] >= [llength $argv]} { die "$a needs a value" }
            set opt([string range $a 1 end]) [lindex $argv $i]
        }
        default {
            if {[string match -* $a]} { die "unknown option '$a' (usage: mergelib.tcl -lib NAME -out FILE FRAGMENT...)" }
            lappend frags $a
        }
    }
}
if {$opt(lib) eq "" || $opt(out) eq "" || ![llength $frags]} { die "usage: mergelib.tcl -lib NAME -out FILE FRAGMENT..." }

# the key of a library statement: an attribute's name, or a group's / complex attribute's name and first argument
proc stmt_key {first} {
    if {[regexp {^(\w+)\s*:} $first -> n]} { return $n }
    if {[regexp {^(\w+)\s*\(\s*([^,)]*)} $first -> n a]} { return "$n ($a)" }
    return $first
}

# Returns {top libname stmts cellcomment cellgroup}; stmts: list of {key text}.
proc read_fragment {path} {
    if {![file readable $path]} { die "$path: not readable" }
    set f [open $path]; set lines [split [string trimright [read $f] \n] \n]; close $f
    set top {}
    set i 0
    set n [llength $lines]
    if {![string match /\** [lindex $lines 0]]} { die "$path: does not start with a comment" }
    while {$i < $n} {
        set l [lindex $lines $i]; lappend top $l; incr i
        if {[string first */ $l] >= 0} break
    }
    if {![regexp {^library \("([^"]+)"\) \{$} [lindex $lines $i] -> lib]} { die "$path: no 'library (\"NAME\") \{' after the comment" }
    incr i
    if {[lindex $lines end] ne "\}"} { die "$path: does not end with the library's closing brace" }
    set stmts {}; set cells {}; set comment {}; set cur {}; set depth 0; set incomment 0
    foreach l [lrange $lines $i end-1] {
        set t [string trim $l]
        if {$depth == 0 && !$incomment && $t eq ""} continue
        if {$depth == 0 && ($incomment || [string match /\** $t])} {
            lappend comment $l
            set incomment [expr {[string first */ $t] < 0}]
            continue
        }
        lappend cur $l
        # our fragments hold no brace in a string or comment inside the library
        incr depth [expr {[llength [split $l \{]] - [llength [split $l \}]]}]
        if {$depth < 0} { die "$path: unbalanced braces" }
        if {$depth == 0} {
            set first [string trim [lindex $cur 0]]
            if {[regexp {^cell\s*\(} $first]} {
                lappend cells [list [join $comment \n] [join $cur \n]]
            } else {
                if {[llength $comment]} { die "$path: a comment before the library statement '$first'" }
                lappend stmts [list [stmt_key $first] [join $cur \n]]
            }
            set cur {}; set comment {}
        }
    }
    if {$depth != 0 || [llength $cur]} { die "$path: unbalanced braces" }
    if {[llength $cells] != 1} { die "$path: [llength $cells] cells (a fragment holds one)" }
    return [list [join $top \n] $lib $stmts {*}[lindex $cells 0]]
}

set top ""; set order {}; set text [dict create]; set from [dict create]; set cellout {}; set names {}
foreach p $frags {
    lassign [read_fragment $p] t lib stmts comment group
    if {$lib ne $opt(lib)} { die "$p: library '$lib', not '$opt(lib)'" }
    if {$top eq ""} { set top $t }
    foreach s $stmts {
        lassign $s k v
        if {[dict exists $text $k]} {
            if {[dict get $text $k] ne $v} { die "$p: library statement '$k' differs from [dict get $from $k]'s" }
            continue
        }
        lappend order $k; dict set text $k $v; dict set from $k $p
    }
    regexp {cell\s*\(\s*"?([^")]+)"?\s*\)} $group -> cname
    if {$cname in $names} { die "$p: cell $cname is already in another fragment" }
    lappend names $cname
    lappend cellout [expr {$comment eq "" ? $group : "$comment\n$group"}]
}
set out "$top\nlibrary (\"$opt(lib)\") \{\n"
foreach k $order { append out [dict get $text $k] \n }
foreach c $cellout { append out \n $c \n }
append out "\}\n"
file mkdir [file dirname $opt(out)]
set f [open $opt(out).tmp w]; puts -nonewline $f $out; close $f
file rename -force $opt(out).tmp $opt(out)
puts "mergelib: $opt(out): [llength $names] cell(s) ([join $names {, }]), [llength $order] library statements"

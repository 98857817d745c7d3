#!/usr/bin/env tclsh
# libcmp.tcl: compare two Liberty files written by char.tcl, number by number.
#
# usage: tclsh char/libcmp.tcl REFERENCE.lib NEW.lib [-rel 0.01] [-abs_ns 0.0005]
#        tclsh char/libcmp.tcl -dump FILE.lib      (print the key -> numbers map)
#        tclsh char/libcmp.tcl -check FILE.lib     (every table has the shape of its indices)
#
# Both files are read into a map  group path -> attribute -> list of numbers, where the
# group path names each group with its argument and, for timing/internal_power groups,
# its related_pin and timing_type (so the order of groups does not matter).
# Pass: the same keys, the same count of numbers, the same strings, and every number within
#   max(rel x |reference|, abs) where abs = abs_ns (0.5 ps) for time values (delays,
#   transitions, constraints, min pulse widths), 1e-5 pJ for internal power, 1e-6 pF for
#   capacitance, 1e-5 nW for leakage and 1e-9 for the rest (indices, voltages, area).
# Exit 0 and "libcmp: PASS ..." when equal within tolerance, 1 and a list of the worst
# differences otherwise, 2 on a usage or read error.

proc usage {} { puts stderr "usage: libcmp.tcl REF.lib NEW.lib \[-rel R\] \[-abs_ns A\] | -dump FILE.lib | -check FILE.lib"; exit 2 }

# Parse a Liberty file into a dict key -> value; key = "group path | attribute".
# A group is {name args attrs children}; its id in the path is name(args) plus, when
# present among its own attributes, related_pin / timing_type / when.
proc parse {file} {
    if {[catch {open $file r} f]} { puts stderr "libcmp: cannot read $file"; exit 2 }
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
            if {[llength $stack] < 2} { puts stderr "libcmp: unbalanced '\}' in $file"; exit 2 }
            set g [lindex $stack end]
            set stack [lrange $stack 0 end-1]
            set p [lindex $stack end]
            lset p 3 [concat [lindex $p 3] [list $g]]
            lset stack end $p
            incr pos
            continue
        }
        if {![regexp {\A([A-Za-z_][A-Za-z0-9_]*)\s*} [string range $text $pos [expr {$pos + 200}]] all name]} {
            puts stderr "libcmp: parse error in $file near: [string range $text $pos [expr {$pos + 40}]]"
            exit 2
        }
        set p2 [expr {$pos + [string length $all]}]
        set c [string index $text $p2]
        if {$c eq ":"} {
            set e [string first ";" $text $p2]
            if {$e < 0} { puts stderr "libcmp: missing ';' in $file"; exit 2 }
            set val [string trim [string trim [string range $text [expr {$p2 + 1}] [expr {$e - 1}]]] "\""]
            set pos [expr {$e + 1}]
            set g [lindex $stack end]
            lset g 2 [addattr [lindex $g 2] $name $val]
            lset stack end $g
            continue
        }
        if {$c eq "("} {
            set e [string first ")" $text $p2]
            if {$e < 0} { puts stderr "libcmp: missing ')' in $file"; exit 2 }
            regsub -all {\s+} [string trim [string range $text [expr {$p2 + 1}] [expr {$e - 1}]]] " " args
            if {![regexp -start [expr {$e + 1}] -indices {\S} $text m]} { puts stderr "libcmp: truncated $file"; exit 2 }
            set p3 [lindex $m 0]
            set c3 [string index $text $p3]
            if {$c3 eq "\{"} {
                lappend stack [list $name $args {} {}]
                set pos [expr {$p3 + 1}]
                continue
            }
            if {$c3 ne ";"} { puts stderr "libcmp: missing ';' after $name(...) in $file"; exit 2 }
            set pos [expr {$p3 + 1}]
            set g [lindex $stack end]
            lset g 2 [addattr [lindex $g 2] $name $args]
            lset stack end $g
            continue
        }
        puts stderr "libcmp: parse error in $file near: [string range $text $pos [expr {$pos + 40}]]"
        exit 2
    }
    if {[llength $stack] != 1} { puts stderr "libcmp: unclosed group in $file"; exit 2 }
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
# absolute tolerance floor by kind of value (file units: ns, pF, pJ, nW)
proc abs_floor {key absns} {
    if {[regexp {(cell_rise|cell_fall|rise_transition|fall_transition|rise_constraint|fall_constraint)\([^)]*\) \| values$|\| max_transition$} $key]} {
        return $absns
    }
    if {[regexp {(rise_power|fall_power)\([^)]*\) \| values$} $key]} { return 1e-5 }
    if {[regexp {capacitance$} $key]} { return 1e-6 }
    if {[regexp {leakage_power\(\)[^|]* \| value$|cell_leakage_power$} $key]} { return 1e-5 }
    return 1e-9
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

if {[lindex $argv 0] eq "-check"} {
    if {[llength $argv] != 2} usage
    set errs [shape_errors [parse [lindex $argv 1]]]
    if {[llength $errs]} {
        puts "libcmp: FAIL [file tail [lindex $argv 1]]: [llength $errs] malformed tables"
        foreach e [lrange $errs 0 9] { puts "  $e" }
        exit 1
    }
    puts "libcmp: PASS [file tail [lindex $argv 1]]: tables well formed"
    exit 0
}
if {[lindex $argv 0] eq "-dump"} {
    if {[llength $argv] != 2} usage
    dict for {k v} [parse [lindex $argv 1]] { puts "$k = $v" }
    exit 0
}
if {[llength $argv] < 2} usage
lassign $argv ref new
set rel 0.01
set absns 0.0005
foreach {o v} [lrange $argv 2 end] {
    switch -- $o {
        -rel { set rel $v }
        -abs_ns { set absns $v }
        default usage
    }
}
set A [parse $ref]
set B [parse $new]
set bad {}
set nnum 0
dict for {k va} $A {
    if {![dict exists $B $k]} { lappend bad [list 1e9 "missing in new: $k"]; continue }
    set vb [dict get $B $k]
    set la [numbers $va]; set lb [numbers $vb]
    if {[llength $la] != [llength $lb]} { lappend bad [list 1e9 "count differs: $k"]; continue }
    set tol_abs [abs_floor $k $absns]
    foreach a $la b $lb {
        if {[string is double -strict $a] && [string is double -strict $b]} {
            incr nnum
            set d [expr {abs($b - $a)}]
            set lim [expr {max($rel * abs($a), $tol_abs)}]
            if {$d > $lim} { lappend bad [list [expr {$d / $lim}] "$k: $a -> $b (limit $lim)"] }
        } elseif {$a ne $b} {
            lappend bad [list 1e9 "$k: '$a' -> '$b'"]
        }
    }
}
dict for {k vb} $B {
    if {![dict exists $A $k]} { lappend bad [list 1e9 "extra in new: $k"] }
}
if {[llength $bad]} {
    puts "libcmp: FAIL [llength $bad] differences ([file tail $ref] vs [file tail $new]), worst first:"
    foreach b [lrange [lsort -real -decreasing -index 0 $bad] 0 9] { puts "  [lindex $b 1]" }
    exit 1
}
puts "libcmp: PASS [file tail $new] matches [file tail $ref] ($nnum numbers within [expr {$rel*100}] % or [expr {$absns*1000}] ps)"
exit 0

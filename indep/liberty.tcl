# indep/liberty.tcl: a small Liberty reader (groups, attributes, value tables) and table lookup.
# Written for the independent checks; shares no code with char/.
#
# A parsed group is a list {type args attrs groups}:
#   type   group keyword (library, cell, pin, timing, cell_rise, ...)
#   args   list of the group's arguments (quotes removed)
#   attrs  list of {name kind value}: kind "s" simple (name : value;) with value a string,
#          kind "c" complex (name (a, b, ...);) with value a list of strings (quotes removed)
#   groups list of child groups
# Comments are dropped. Line continuations (backslash newline) are dropped.

namespace eval lib {}

# --- tokeniser and parser -------------------------------------------------------------------

proc lib::tokens {text} {
    # strip comments first (they may contain quotes or braces)
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {//[^\n]*} $text " " text
    regsub -all {\\\n} $text " " text
    set re {"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+}
    return [regexp -all -inline $re $text]
}

proc lib::unq {tok} {
    if {[string index $tok 0] eq "\""} { return [string range $tok 1 end-1] }
    return $tok
}

# parse a token list into a list of top-level groups (normally one: library)
proc lib::parse_text {text} {
    set toks [lib::tokens $text]
    set pos 0
    set n [llength $toks]
    set top {}
    while {$pos < $n} {
        set r [lib::parse_stmt $toks $pos]
        set pos [lindex $r 0]
        lassign [lindex $r 1] kind item
        if {$kind eq "g"} { lappend top $item }
    }
    return $top
}

# one statement at pos; returns {newpos {kind item}} where kind is g (group), a (attribute) or e (end brace)
proc lib::parse_stmt {toks pos} {
    set name [lindex $toks $pos]
    if {$name eq "\}"} { return [list [expr {$pos + 1}] {e {}}] }
    if {$name eq ";"} { return [list [expr {$pos + 1}] {n {}}] }
    set next [lindex $toks [expr {$pos + 1}]]
    if {$next eq ":"} {
        set pos [expr {$pos + 2}]
        set vals {}
        while {$pos < [llength $toks]} {
            set t [lindex $toks $pos]
            if {$t eq ";"} { incr pos; break }
            if {$t eq "\}"} { break }
            lappend vals [lib::unq $t]
            incr pos
        }
        return [list $pos [list a [list $name s [join $vals " "]]]]
    }
    if {$next eq "("} {
        set pos [expr {$pos + 2}]
        set args {}
        while {1} {
            set t [lindex $toks $pos]
            if {$t eq ""} { error "liberty: unterminated ( after $name" }
            incr pos
            if {$t eq ")"} break
            if {$t eq ","} continue
            lappend args [lib::unq $t]
        }
        if {[lindex $toks $pos] eq "\{"} {
            incr pos
            set attrs {}
            set groups {}
            while {1} {
                if {$pos >= [llength $toks]} { error "liberty: unterminated group $name ($args)" }
                set r [lib::parse_stmt $toks $pos]
                set pos [lindex $r 0]
                lassign [lindex $r 1] kind item
                if {$kind eq "e"} break
                if {$kind eq "g"} { lappend groups $item }
                if {$kind eq "a"} { lappend attrs $item }
            }
            return [list $pos [list g [list $name $args $attrs $groups]]]
        }
        if {[lindex $toks $pos] eq ";"} { incr pos }
        return [list $pos [list a [list $name c $args]]]
    }
    error "liberty: cannot parse near '$name $next' (token $pos)"
}

# Read a Liberty file. With a list of cell names, only the library header (text before the
# first cell) and those cells are parsed: the kit libraries are tens of MB.
proc lib::read {file {cells {}}} {
    set f [open $file r]
    set text [::read $f]
    close $f
    if {[llength $cells] == 0} {
        return [lindex [lib::parse_text $text] 0]
    }
    if {![regexp -indices {\n\s*cell\s*\(} $text m]} { error "liberty: no cell in $file" }
    set head [string range $text 0 [lindex $m 0]]
    set body ""
    foreach c $cells {
        set re "\\n\\s*cell\\s*\\(\\s*\"?[string map {. \\.} $c]\"?\\s*\\)"
        if {![regexp -indices $re $text m]} { error "liberty: cell $c not in $file" }
        set start [lindex $m 0]
        set end [lib::brace_end $text [string first "\{" $text [lindex $m 1]]]
        append body [string range $text $start $end] "\n"
    }
    return [lindex [lib::parse_text "$head$body\}\n"] 0]
}

# index of the brace closing the one at index open (comments and strings in kit cells hold no braces
# in practice; strings are skipped anyway)
proc lib::brace_end {text open} {
    set depth 0
    set i $open
    set n [string length $text]
    while {$i < $n} {
        if {![regexp -indices -start $i {[{}"]} $text m]} { break }
        set i [lindex $m 0]
        set c [string index $text $i]
        if {$c eq "\""} {
            set j [string first "\"" $text [expr {$i + 1}]]
            set i [expr {$j + 1}]
            continue
        }
        if {$c eq "\{"} { incr depth } else { incr depth -1 }
        if {$depth == 0} { return $i }
        incr i
    }
    error "liberty: unbalanced braces"
}

# --- accessors ------------------------------------------------------------------------------

proc lib::type {g} { lindex $g 0 }
proc lib::args {g} { lindex $g 1 }
proc lib::name {g} { lindex $g 1 0 }
proc lib::attrs {g} { lindex $g 2 }
proc lib::groups {g} { lindex $g 3 }

# value of a simple attribute (or complex: its list), default if absent
proc lib::attr {g name {default ""}} {
    foreach a [lib::attrs $g] {
        if {[lindex $a 0] eq $name} { return [lindex $a 2] }
    }
    return $default
}

# child groups of a type (and optionally a first argument)
proc lib::children {g type {name *}} {
    set out {}
    foreach c [lib::groups $g] {
        if {[lib::type $c] eq $type && ($name eq "*" || [lib::name $c] eq $name)} { lappend out $c }
    }
    return $out
}

proc lib::child {g type {name *}} {
    set c [lib::children $g $type $name]
    if {[llength $c] == 0} { error "liberty: no $type $name in [lib::type $g] [lib::name $g]" }
    return [lindex $c 0]
}

proc lib::cell {lib name} { lib::child $lib cell $name }
proc lib::pin {cell name} { lib::child $cell pin $name }

# timing groups of an output (or constrained) pin against a related pin, optionally of a timing_type
proc lib::timings {pin related {ttype *}} {
    set out {}
    foreach t [lib::children $pin timing] {
        if {[lib::attr $t related_pin] ne $related} continue
        set tt [lib::attr $t timing_type combinational]
        if {$ttype ne "*" && $tt ne $ttype} continue
        lappend out $t
    }
    return $out
}

proc lib::timing {pin related {ttype *}} {
    set t [lib::timings $pin $related $ttype]
    if {[llength $t] == 0} { error "liberty: no timing $related -> [lib::name $pin] ($ttype)" }
    return [lindex $t 0]
}

# split a quoted numeric list "0.1, 0.2" into numbers
proc lib::nums {s} {
    set out {}
    foreach x [split [string map {"," " "} $s] " \t\n"] {
        if {$x ne ""} { lappend out $x }
    }
    return $out
}

# --- tables ---------------------------------------------------------------------------------

# template of a table: lu_table_template / power_lut_template group of that name in the library
proc lib::template {lib tname} {
    foreach type {lu_table_template power_lut_template} {
        set c [lib::children $lib $type $tname]
        if {[llength $c]} { return [lindex $c 0] }
    }
    return {}
}

# table as a dict: vars {v1 v2}, idx1, idx2, rows (list of rows: list of lists)
proc lib::table {lib tab} {
    set tname [lib::name $tab]
    set tpl [lib::template $lib $tname]
    set vars {}
    foreach k {variable_1 variable_2 variable_3} {
        set v [lib::attr $tpl $k]
        if {$v ne ""} { lappend vars $v }
    }
    set idx {}
    foreach k {index_1 index_2} {
        set v [lib::attr $tab $k]
        if {$v eq ""} { set v [lib::attr $tpl $k] }
        lappend idx [lib::nums [join $v " "]]
    }
    set rows {}
    foreach r [lib::attr $tab values] { lappend rows [lib::nums $r] }
    if {$tname eq "scalar"} { set vars {} }
    return [dict create vars $vars idx1 [lindex $idx 0] idx2 [lindex $idx 1] rows $rows]
}

# linear interpolation/extrapolation position of x in the index list: {i frac}
proc lib::seg {idx x} {
    set n [llength $idx]
    if {$n < 2} { return {0 0.0} }
    set i 0
    while {$i < $n - 2 && $x > [lindex $idx [expr {$i + 1}]]} { incr i }
    set a [lindex $idx $i]
    set b [lindex $idx [expr {$i + 1}]]
    return [list $i [expr {($x - $a) / double($b - $a)}]]
}

# evaluate a table at a point given as a dict variable-name -> value (bilinear, extrapolating
# linearly outside the index range like OpenSTA)
proc lib::eval_table {lib tab point} {
    set t [lib::table $lib $tab]
    return [lib::eval_tdict $t $point]
}

proc lib::eval_tdict {t point} {
    set vars [dict get $t vars]
    set rows [dict get $t rows]
    if {[llength $vars] == 0} { return [lindex $rows 0 0] }
    set x1 [dict get $point [lindex $vars 0]]
    lassign [lib::seg [dict get $t idx1] $x1] i fi
    if {[llength $vars] == 1} {
        set r [lindex $rows 0]
        if {[llength $rows] > 1} {
            # one value per row (a column)
            set r {}
            foreach row $rows { lappend r [lindex $row 0] }
        }
        if {[llength $r] == 1} { return [lindex $r 0] }
        set a [lindex $r $i]; set b [lindex $r [expr {$i + 1}]]
        return [expr {$a + $fi * ($b - $a)}]
    }
    set x2 [dict get $point [lindex $vars 1]]
    lassign [lib::seg [dict get $t idx2] $x2] j fj
    set r0 [lindex $rows $i]
    set r1 [lindex $rows [expr {$i + 1}]]
    if {[llength $rows] == 1} { set r1 $r0; set fi 0.0 }
    if {[llength $r0] == 1} {
        set v00 [lindex $r0 0]; set v01 $v00; set v10 [lindex $r1 0]; set v11 $v10; set fj 0.0
    } else {
        set v00 [lindex $r0 $j]; set v01 [lindex $r0 [expr {$j + 1}]]
        set v10 [lindex $r1 $j]; set v11 [lindex $r1 [expr {$j + 1}]]
    }
    set a [expr {$v00 + $fj * ($v01 - $v00)}]
    set b [expr {$v10 + $fj * ($v11 - $v10)}]
    return [expr {$a + $fi * ($b - $a)}]
}

# the standard evaluation point: input slew s (ns) and load c (library capacitance unit)
proc lib::point {s c} {
    return [dict create input_net_transition $s total_output_net_capacitance $c \
                input_transition_time $s related_pin_transition $s constrained_pin_transition $s]
}

# --- writer (used by the tests to make perturbed copies) -------------------------------------

proc lib::quote {s} {
    if {[regexp {^[-+0-9.eE]+$} $s] || [regexp {^[A-Za-z_][A-Za-z0-9_]*$} $s]} { return $s }
    return "\"$s\""
}

proc lib::write_group {g {ind ""}} {
    set out "$ind[lib::type $g] ("
    set qa {}
    foreach a [lib::args $g] { lappend qa "\"$a\"" }
    append out [join $qa ", "] ") \{\n"
    foreach a [lib::attrs $g] {
        lassign $a name kind val
        if {$kind eq "s"} {
            append out "$ind  $name : [lib::quote $val];\n"
        } else {
            set qv {}
            foreach v $val { lappend qv [lib::quote $v] }
            append out "$ind  $name ([join $qv ", "]);\n"
        }
    }
    foreach c [lib::groups $g] { append out [lib::write_group $c "$ind  "] }
    append out "$ind\}\n"
    return $out
}

proc lib::write {g file} {
    set f [open $file w]
    puts -nonewline $f [lib::write_group $g]
    close $f
}

# --- units ----------------------------------------------------------------------------------

# SI value of one library unit of each kind: dict time cap energy leak volt
proc lib::units {lib} {
    set mul {"" 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set out {}
    foreach {k attr def sym} {time time_unit 1ns s volt voltage_unit 1V V leak leakage_power_unit 1nW W} {
        set v [lib::attr $lib $attr $def]
        if {![regexp "^(\[0-9.\]+)\\s*(\[munpf\]?)$sym\$" $v -> a p]} { error "liberty: unit $attr '$v'" }
        dict set out $k [expr {$a * [dict get $mul $p]}]
    }
    set cu [lib::attr $lib capacitive_load_unit {1 pf}]
    set p [string tolower [string index [lindex $cu 1] 0]]
    dict set out cap [expr {[lindex $cu 0] * [dict get $mul $p]}]
    dict set out energy [expr {[dict get $out cap] * [dict get $out volt] ** 2}]
    return $out
}

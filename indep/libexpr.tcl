# indep/libexpr.tcl: Liberty boolean expressions (function, three_state, enable, data_in, clear,
# preset, next_state, clocked_on, when): parser and three-valued evaluator.
# Syntax (Liberty reference): operands are pin or state names ([A-Za-z_][A-Za-z0-9_]*, an optional
# [n] bus index) and the constants 0 and 1; operators, tightest first:
#   !A  A'         not (prefix and postfix)
#   A ^ B          xor
#   A & B  A * B  A B   and (a space or plain juxtaposition between operands is an and)
#   A | B  A + B   or
# and parentheses. Operators of one level group left to right.
# A parse is a tree of lists: {c 0|1} {v NAME} {not T} {and T T} {or T T} {xor T T}.
# Values are 0, 1 and x (unknown): not x = x, 0 & x = 0, 1 | x = 1, anything ^ x = x.

namespace eval lexpr {}

proc lexpr::tokens {s} {
    set out {}
    set i 0
    set n [string length $s]
    while {$i < $n} {
        set c [string index $s $i]
        if {[string is space $c]} { incr i; continue }
        if {[string first $c "!'^&*|+()"] >= 0} { lappend out [list op $c]; incr i; continue }
        if {[regexp -start $i {\A[A-Za-z_][A-Za-z0-9_]*(\[[0-9]+\])?} $s m]} {
            lappend out [list v $m]; incr i [string length $m]; continue
        }
        if {[regexp -start $i {\A[0-9]+} $s m]} {
            if {$m ni {0 1}} { error "liberty expression '$s': constant '$m' is not 0 or 1" }
            lappend out [list c $m]; incr i [string length $m]; continue
        }
        error "liberty expression '$s': unexpected '$c' at [expr {$i + 1}]"
    }
    return $out
}

proc lexpr::parse {s} {
    set toks [lexpr::tokens $s]
    if {[llength $toks] == 0} { error "liberty expression '$s': empty" }
    set pos 0
    set t [lexpr::p_or $toks pos $s]
    if {$pos < [llength $toks]} {
        error "liberty expression '$s': unexpected '[lindex $toks $pos 1]' after a complete expression"
    }
    return $t
}

proc lexpr::peek {toks pos} { lindex $toks $pos }
proc lexpr::is_op {tok chars} { expr {[lindex $tok 0] eq "op" && [lindex $tok 1] in $chars} }
# a token that can begin an operand (so that after an operand it means an implicit and)
proc lexpr::starts_operand {tok} {
    expr {[lindex $tok 0] in {v c} || [lexpr::is_op $tok {! (}]}
}

proc lexpr::p_or {toks posv s} {
    upvar $posv pos
    set t [lexpr::p_and $toks pos $s]
    while {[lexpr::is_op [lexpr::peek $toks $pos] {| +}]} {
        incr pos
        set t [list or $t [lexpr::p_and $toks pos $s]]
    }
    return $t
}

proc lexpr::p_and {toks posv s} {
    upvar $posv pos
    set t [lexpr::p_xor $toks pos $s]
    while 1 {
        set tok [lexpr::peek $toks $pos]
        if {[lexpr::is_op $tok {& *}]} {
            incr pos
        } elseif {$tok eq "" || ![lexpr::starts_operand $tok]} {
            break
        }
        set t [list and $t [lexpr::p_xor $toks pos $s]]
    }
    return $t
}

proc lexpr::p_xor {toks posv s} {
    upvar $posv pos
    set t [lexpr::p_unary $toks pos $s]
    while {[lexpr::is_op [lexpr::peek $toks $pos] ^]} {
        incr pos
        set t [list xor $t [lexpr::p_unary $toks pos $s]]
    }
    return $t
}

proc lexpr::p_unary {toks posv s} {
    upvar $posv pos
    set tok [lexpr::peek $toks $pos]
    if {[lexpr::is_op $tok !]} {
        incr pos
        return [list not [lexpr::p_unary $toks pos $s]]
    }
    set t [lexpr::p_primary $toks pos $s]
    while {[lexpr::is_op [lexpr::peek $toks $pos] ']} {
        incr pos
        set t [list not $t]
    }
    return $t
}

proc lexpr::p_primary {toks posv s} {
    upvar $posv pos
    set tok [lexpr::peek $toks $pos]
    if {$tok eq ""} { error "liberty expression '$s': ends where an operand is expected" }
    lassign $tok kind val
    if {$kind in {v c}} { incr pos; return [list $kind $val] }
    if {$val eq "("} {
        incr pos
        set t [lexpr::p_or $toks pos $s]
        if {![lexpr::is_op [lexpr::peek $toks $pos] )]} { error "liberty expression '$s': '(' not closed" }
        incr pos
        return $t
    }
    error "liberty expression '$s': '$val' where an operand is expected"
}

# names an expression reads
proc lexpr::vars {t} {
    switch [lindex $t 0] {
        c { return {} }
        v { return [list [lindex $t 1]] }
        not { return [lexpr::vars [lindex $t 1]] }
        default { return [lsort -unique [concat [lexpr::vars [lindex $t 1]] [lexpr::vars [lindex $t 2]]]] }
    }
}

# value (0, 1, x) of a parsed expression; env: dict name -> 0, 1 or x
proc lexpr::eval {t env} {
    switch [lindex $t 0] {
        c { return [lindex $t 1] }
        v {
            set n [lindex $t 1]
            if {![dict exists $env $n]} { error "liberty expression: '$n' is not a pin or state of the cell" }
            return [dict get $env $n]
        }
        not {
            set a [lexpr::eval [lindex $t 1] $env]
            return [dict get {0 1 1 0 x x} $a]
        }
        and {
            set a [lexpr::eval [lindex $t 1] $env]; set b [lexpr::eval [lindex $t 2] $env]
            if {$a eq "0" || $b eq "0"} { return 0 }
            if {$a eq "1" && $b eq "1"} { return 1 }
            return x
        }
        or {
            set a [lexpr::eval [lindex $t 1] $env]; set b [lexpr::eval [lindex $t 2] $env]
            if {$a eq "1" || $b eq "1"} { return 1 }
            if {$a eq "0" && $b eq "0"} { return 0 }
            return x
        }
        xor {
            set a [lexpr::eval [lindex $t 1] $env]; set b [lexpr::eval [lindex $t 2] $env]
            if {$a eq "x" || $b eq "x"} { return x }
            return [expr {$a ^ $b}]
        }
    }
    error "liberty expression: bad tree $t"
}

# parse and evaluate in one call
proc lexpr::value {s env} { lexpr::eval [lexpr::parse $s] $env }

# cells/desc.tcl: reader of the cell descriptions cells/<cell>/cell.tcl (the format: cells/README.md).
#   source cells/desc.tcl; set d [desc::read cells/<cell>/cell.tcl]     checked; errors name the file and the key
#   tclsh cells/desc.tcl -classes CELL...     prints "CELL:CLASS" per cell (the Makefile reads it once)
#   tclsh cells/desc.tcl -by-states CELL...   prints the cells, the most input states (2^inputs) first, ties by name:
#                                             the order in which make starts their simulations (the longest first,
#                                             so that the last job to end is a short one)
#   tclsh cells/desc.tcl CELL KEY [KEY...]    prints that value of cells/CELL/cell.tcl (dict get), for make and tests
#   tclsh cells/desc.tcl CELL -pins DIR       prints the signal pins of direction DIR (input|output), in order
#   tclsh cells/desc.tcl -drivers CELL...     prints "CELL:DRIVER" per cell whose description has driven_by
# Sourced by char/, sim/ and mk/ (through the command line). indep/ keeps its own reader (indep/desc.tcl): the
# independent benches share no code with the characteriser.

namespace eval desc {
    # the repo root (the parent of this file's folder): vector paths are relative to it
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable classes {combinational latch three_state physical}
    variable keys {name base drive class pins latch arcs peers vectors write_pulse write_load dont_use driven_by}
    variable directions {input output inout}
    variable uses {signal clock power ground}
    variable pg_types {primary_power primary_ground nwell pwell}
    variable arc_types {combinational rising_edge falling_edge setup_rising setup_falling hold_rising hold_falling
        min_pulse_width three_state_enable three_state_disable}
}

# The description as a dict: lines whose first non-blank character is # are dropped, the rest is one Tcl dict.
proc desc::read {path} {
    if {![file readable $path]} { error "cell description $path not found" }
    set f [open $path]; set lines [split [::read $f] \n]; close $f
    set d [join [lsearch -all -inline -not -regexp $lines {^\s*#}] \n]
    if {[catch {dict size $d}]} { error "$path: not a Tcl dict (key value pairs)" }
    check $d $path
    return $d
}

proc desc::fail {path msg} { error "$path: $msg" }

proc desc::check {d path} {
    variable classes; variable keys; variable directions; variable uses; variable pg_types; variable arc_types
    foreach k [dict keys $d] { if {$k ni $keys} { fail $path "unknown key '$k' (known: $keys)" } }
    foreach k {name base drive class pins} { if {![dict exists $d $k]} { fail $path "no $k" } }
    set base [dict get $d base]; set drive [dict get $d drive]
    if {![string is integer -strict $drive] || $drive < 1} { fail $path "drive '$drive' is not a count >= 1" }
    if {![string match *__${base}_$drive [dict get $d name]]} { fail $path "name '[dict get $d name]' is not <lib>__${base}_$drive" }
    set class [dict get $d class]
    if {$class ni $classes} { fail $path "class '$class' is not one of: $classes" }
    set pins [dict get $d pins]
    if {[catch {dict size $pins}] || [dict size $pins] == 0} { fail $path "pins is not a dict of pins" }
    dict for {p a} $pins {
        if {[catch {dict size $a}]} { fail $path "pin $p: not a dict" }
        foreach k {direction use} { if {![dict exists $a $k]} { fail $path "pin $p has no $k" } }
        if {[dict get $a direction] ni $directions} { fail $path "pin $p: direction '[dict get $a direction]' (known: $directions)" }
        if {[dict get $a use] ni $uses} { fail $path "pin $p: use '[dict get $a use]' (known: $uses)" }
        foreach k [dict keys $a] {
            if {$k ni {direction use function pg_type three_state complement}} { fail $path "pin $p: unknown key '$k' (known: direction use function pg_type three_state complement)" }
        }
        # three_state: the Liberty three_state attribute of an output (the condition under which it is high
        # impedance), on class three_state only; such a cell has at least one
        if {[dict exists $a three_state]} {
            if {$class ne "three_state"} { fail $path "pin $p: three_state belongs to class three_state, not $class" }
            if {[dict get $a direction] ne "output" || ![dict exists $a function]} { fail $path "pin $p: three_state needs an output with a function" }
            if {[string trim [dict get $a three_state]] eq ""} { fail $path "pin $p: three_state is empty (the high-impedance condition, e.g. \"!TE\")" }
            foreach v [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} [dict get $a three_state]] {
                if {![dict exists $pins $v] || [dict get $pins $v direction] ne "input"} { fail $path "pin $p: three_state names '$v', not an input pin" }
            }
        }
        if {[dict get $a use] in {power ground}} {
            if {![dict exists $a pg_type] || [dict get $a pg_type] ni $pg_types} {
                fail $path "supply pin $p needs pg_type (one of: $pg_types)"
            }
        } elseif {[dict get $a direction] eq "output" && $class ne "physical" && ![dict exists $a function]} {
            fail $path "output $p has no function"
        }
    }
    if {$class eq "three_state"} {
        set n 0
        dict for {p a} $pins { if {[dict exists $a three_state]} { incr n } }
        if {$n == 0} { fail $path "class three_state needs an output with 'three_state EXPR' (its high-impedance condition)" }
    }
    # complement: an input that is another input's complement by contract (class three_state: the complement of a pin
    # its three_state conditions name, e.g. TE_B of TE); the Liberty's conditions name the true pin, the enable arcs
    # are from both
    set tsnames {}
    dict for {p a} $pins {
        if {[dict exists $a three_state]} { lappend tsnames {*}[regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} [dict get $a three_state]] }
    }
    dict for {p a} $pins {
        if {![dict exists $a complement]} continue
        set q [dict get $a complement]
        if {$class ne "three_state"} { fail $path "pin $p: complement belongs to class three_state, not $class" }
        if {[dict get $a direction] ne "input" || [dict get $a use] ne "signal"} { fail $path "pin $p: complement is for a signal input" }
        if {$q eq $p || ![dict exists $pins $q] || [dict get $pins $q direction] ne "input"} { fail $path "pin $p: complement '$q' is not another input pin" }
        if {[dict exists $pins $q complement]} { fail $path "pin $p: complement '$q' is itself a complement" }
        if {$q ni $tsnames} { fail $path "pin $p: complement '$q' is named by no three_state condition (the complement of an enable pin)" }
        if {$p in $tsnames} { fail $path "pin $p: a complement is not named by a three_state condition (name the true pin, '$q')" }
    }
    if {$class eq "latch"} {
        if {![dict exists $d latch]} { fail $path "a latch needs 'latch {enable PIN data_in PIN state {IQ IQN}}'" }
        foreach k {enable data_in state} {
            if {![dict exists $d latch $k]} { fail $path "latch has no $k" }
        }
        foreach k {enable data_in} {
            set p [dict get $d latch $k]
            if {![dict exists $pins $p] || [dict get $pins $p direction] ne "input"} { fail $path "latch $k '$p' is not an input pin" }
        }
        if {[llength [dict get $d latch state]] != 2} { fail $path "latch state must name the stored bit and its complement" }
    } elseif {[dict exists $d latch]} {
        fail $path "'latch' belongs to class latch, not $class"
    }
    if {[dict exists $d arcs]} {
        foreach a [dict get $d arcs] {
            if {[catch {dict size $a}]} { fail $path "arc '$a' is not a dict" }
            foreach k {from to type} { if {![dict exists $a $k]} { fail $path "arc '$a' has no $k" } }
            foreach k {from to} { if {![dict exists $pins [dict get $a $k]]} { fail $path "arc '$a': $k is not a pin" } }
            if {[dict get $a type] ni $arc_types} { fail $path "arc '$a': type '[dict get $a type]' (known: [join $arc_types])" }
            foreach k [dict keys $a] {
                if {$k ni {from to type sense when}} { fail $path "arc '$a': unknown key '$k' (known: from to type sense when)" }
            }
        }
    }
    if {$class ne "physical"} {
        if {![dict exists $d vectors]} { fail $path "no vectors (the vector file of the simulation check)" }
        variable root
        if {![file readable [file join $root [dict get $d vectors]]]} { fail $path "vectors [dict get $d vectors] not found" }
    }
    if {[dict exists $d dont_use] && [string trim [dict get $d dont_use]] eq ""} {
        fail $path "dont_use needs the reason (a text): its presence marks the cell dont_use in the Liberty"
    }
    if {[dict exists $d driven_by]} { check_driven_by $d $path }
    if {[dict exists $d peers]} {
        foreach k [dict keys [dict get $d peers]] {
            if {$k ni {hd hs arcs setup sites sites_stretch leakage note}} {
                fail $path "peers: unknown key '$k' (known: hd hs arcs setup sites sites_stretch leakage note)"
            }
        }
    }
}

# driven_by {pins {P ...} cell DRIVER pin OUT}: the contract that input pins P ... are only ever driven by output OUT
# of cell DRIVER of cells/ (class combinational or three_state). The driver must be a latch (char/ and indep/ write a
# bit into it through its latch group's enable and data_in, its only inputs) and OUT an output whose function is the
# latch's stored bit or its complement.
proc desc::check_driven_by {d path} {
    variable root
    set class [dict get $d class]
    set pins [dict get $d pins]
    set db [dict get $d driven_by]
    if {$class ni {combinational three_state}} { fail $path "driven_by belongs to class combinational or three_state, not $class" }
    if {[catch {dict size $db}]} { fail $path "driven_by is not a dict {pins {P ...} cell CELL pin OUT}" }
    foreach k {pins cell pin} { if {![dict exists $db $k]} { fail $path "driven_by has no $k ({pins {P ...} cell CELL pin OUT})" } }
    foreach k [dict keys $db] { if {$k ni {pins cell pin}} { fail $path "driven_by: unknown key '$k' (known: pins cell pin)" } }
    set dp [dict get $db pins]
    if {![llength $dp]} { fail $path "driven_by: pins is empty" }
    if {[llength [lsort -unique $dp]] != [llength $dp]} { fail $path "driven_by: pins {$dp} names a pin twice" }
    foreach p $dp {
        if {![dict exists $pins $p] || [dict get $pins $p direction] ne "input" || [dict get $pins $p use] ne "signal"} {
            fail $path "driven_by: '$p' is not a signal input pin"
        }
        if {[dict exists $pins $p complement]} { fail $path "driven_by: '$p' is a complement by contract (its partner's driver drives it)" }
    }
    set c [dict get $db cell]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*_[0-9]+$} $c] || ![file readable [file join $root cells $c cell.tcl]]} {
        fail $path "driven_by: cell '$c' is not a cell of cells/ (no cells/$c/cell.tcl)"
    }
    if {[catch {desc::read [file join $root cells $c cell.tcl]} dd]} { fail $path "driven_by: cell $c: $dd" }
    if {[dict get $dd class] ne "latch"} {
        fail $path "driven_by: cell $c is class [dict get $dd class]: a bit is written into a latch only (its latch group's enable and data_in)"
    }
    set lg [dict get $dd latch]
    set dins [signals $dd input]
    if {[lsort $dins] ne [lsort [list [dict get $lg enable] [dict get $lg data_in]]]} {
        fail $path "driven_by: cell $c has inputs {$dins}: a driver's only inputs are its latch enable and data_in"
    }
    set o [dict get $db pin]
    if {$o ni [signals $dd output]} { fail $path "driven_by: '$o' is not an output of cell $c" }
    if {[dict get $dd pins $o function] ni [dict get $lg state]} {
        fail $path "driven_by: output $o of $c has function '[dict get $dd pins $o function]', not the stored bit or its complement ([join [dict get $lg state] { or }])"
    }
}

# signal pins of a direction (input | output | *), in the description's order
proc desc::signals {d {dir *}} {
    set out {}
    dict for {p a} [dict get $d pins] {
        if {[dict get $a use] in {power ground}} continue
        if {[string match $dir [dict get $a direction]]} { lappend out $p }
    }
    return $out
}

# command line
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[llength $argv] == 0} { puts stderr "usage: tclsh cells/desc.tcl -classes CELL... | -by-states CELL... | CELL KEY... | CELL -pins DIR"; exit 2 }
    if {[catch {
        if {[lindex $argv 0] eq "-classes"} {
            set out {}
            foreach c [lrange $argv 1 end] {
                set d [desc::read [file join $root cells $c cell.tcl]]
                # a cell's folder is named <base>_<drive>
                if {"[dict get $d base]_[dict get $d drive]" ne $c} {
                    error "cells/$c/cell.tcl: base '[dict get $d base]' and drive '[dict get $d drive]' do not make the folder's name '$c'"
                }
                lappend out $c:[dict get $d class]
            }
            puts [join $out " "]
        } elseif {[lindex $argv 0] eq "-by-states"} {
            set keyed {}
            foreach c [lrange $argv 1 end] {
                lappend keyed [list $c [llength [desc::signals [desc::read [file join $root cells $c cell.tcl]] input]]]
            }
            puts [join [lmap k [lsort -integer -decreasing -index 1 [lsort -index 0 $keyed]] { lindex $k 0 }] " "]
        } elseif {[lindex $argv 0] eq "-drivers"} {
            # CELL:DRIVER for every cell whose description has driven_by (the Makefile's dependencies)
            set out {}
            foreach c [lrange $argv 1 end] {
                set d [desc::read [file join $root cells $c cell.tcl]]
                if {[dict exists $d driven_by]} { lappend out $c:[dict get $d driven_by cell] }
            }
            puts [join $out " "]
        } elseif {[lindex $argv 1] eq "-pins"} {
            puts [desc::signals [desc::read [file join $root cells [lindex $argv 0] cell.tcl]] [lindex $argv 2]]
        } else {
            set d [desc::read [file join $root cells [lindex $argv 0] cell.tcl]]
            set keys [lrange $argv 1 end]
            if {![dict exists $d {*}$keys]} { error "cells/[lindex $argv 0]/cell.tcl: no '$keys'" }
            puts [dict get $d {*}$keys]
        }
    } msg]} { puts stderr "desc: $msg"; exit 2 }
}

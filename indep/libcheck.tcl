# indep/libcheck.tcl: compare a committed Liberty with a regenerated one.
#   tclsh indep/libcheck.tcl COMMITTED.lib REGENERATED.lib [REPORT]
# Exit 0 when both have the same structure (groups, attributes, table shapes, indices, strings)
# and every measured figure agrees within its tolerance (see tol below); 1 otherwise.
#
# Tolerances (|regenerated - committed| <= max(rel * |committed|, floor)):
#   time (delays, slews, constraints, pulse widths)   1 %  or 0.5 ps
#   capacitance (pin caps)                            1 %  or 0.01 fF  (a 0.1 um wire; 0.6 % of the
#                                                                       smallest pin cap, 1.55 fF)
#   energy (internal_power tables)                    1 %  or 0.01 fJ  (about 1 % of the input-pin
#                                                                       energies, 0.1-0.9 fJ; values near
#                                                                       zero make 1 % meaningless)
#   leakage (leakage_power, cell_leakage_power)       1 %  or 0.05 pW  (1.2 % of this cell's 4.2 pW)
#   indices                                           1e-6 relative  (chosen, not measured)
#   any other number                                  1e-6 relative  (not measured: area, voltage, ...)
# Regeneration is deterministic (same tools, same inputs): the floors are far above numerical noise
# and only matter for figures close to zero.
# Floors are given in SI and converted with the library's own units.

set here [file dirname [file normalize [info script]]]
source [file join $here liberty.tcl]

namespace eval chk {
    variable fails {}
    variable stats
    array set stats {}
    variable scale
    array set scale {time 1e-9 cap 1e-12 energy 1e-12 leak 1e-9}
}

proc chk::units {lib} {
    variable scale
    array set scale [lib::units $lib]
}

# {rel floor-in-library-units} of a class
proc chk::tol {cls} {
    variable scale
    switch $cls {
        time   { return [list 0.01 [expr {0.5e-12 / $scale(time)}]] }
        cap    { return [list 0.01 [expr {0.01e-15 / $scale(cap)}]] }
        energy { return [list 0.01 [expr {0.01e-15 / $scale(energy)}]] }
        leak   { return [list 0.01 [expr {0.05e-12 / $scale(leak)}]] }
        default { return {1e-6 1e-15} }
    }
}

# class of the numbers of attribute aname inside a group of type gtype
proc chk::class {gtype aname} {
    if {[regexp {^index_[0-9]$} $aname]} { return index }
    if {$aname eq "values"} {
        if {$gtype in {cell_rise cell_fall rise_transition fall_transition rise_constraint fall_constraint
                       retaining_rise retaining_fall}} { return time }
        if {$gtype in {rise_power fall_power power}} { return energy }
        return other
    }
    if {$aname in {capacitance rise_capacitance fall_capacitance max_capacitance min_capacitance}} { return cap }
    if {$aname eq "cell_leakage_power" || ($gtype eq "leakage_power" && $aname eq "value")} { return leak }
    if {$aname in {min_pulse_width_high min_pulse_width_low max_transition min_period}} { return time }
    return other
}

proc chk::isnum {x} { string is double -strict $x }

proc chk::fail {msg} {
    variable fails
    lappend fails $msg
}

# key of a child group, so that groups are matched by meaning, not by order
proc chk::key {g} {
    set k "[lib::type $g]([join [lib::args $g] ,])"
    foreach a {related_pin timing_type when related_pg_pin} {
        set v [lib::attr $g $a]
        if {$v ne ""} { append k "\[$a=$v\]" }
    }
    return $k
}

proc chk::keyed {groups} {
    set out {}
    foreach g $groups {
        set k [chk::key $g]
        set n 1
        set kk $k
        while {[dict exists $out $kk]} { incr n; set kk "$k#$n" }
        dict set out $kk $g
    }
    return $out
}

# compare one value (string) of an attribute: numbers inside are compared with the class tolerance
proc chk::cmp_value {path cls a b} {
    variable stats
    set na [lib::nums $a]
    set nb [lib::nums $b]
    set numeric [expr {[llength $na] > 0}]
    foreach x $na { if {![chk::isnum $x]} { set numeric 0 } }
    foreach x $nb { if {![chk::isnum $x]} { set numeric 0 } }
    if {!$numeric} {
        if {$a ne $b} { chk::fail "$path: string '$b' != committed '$a'" }
        return
    }
    if {[llength $na] != [llength $nb]} {
        chk::fail "$path: [llength $nb] numbers != committed [llength $na]"
        return
    }
    lassign [chk::tol $cls] rel floor
    set k -1
    foreach x $na y $nb {
        incr k
        if {[llength $na] > 1} { set where "$path\[$k\]" } else { set where $path }
        set lim [expr {max($rel * abs($x), $floor)}]
        set d [expr {abs($y - $x)}]
        incr stats(n,$cls)
        set r [expr {$lim > 0 ? $d / $lim : ($d > 0 ? 1e9 : 0)}]
        if {![info exists stats(w,$cls)] || $r > $stats(w,$cls)} {
            set stats(w,$cls) $r
            set stats(wp,$cls) "$where: $x -> $y"
        }
        if {$d > $lim} {
            chk::fail [format "%s: %s %s vs committed %s (diff %.4g > limit %.4g)" $where $cls $y $x $d $lim]
        }
    }
}

proc chk::cmp_group {path ga gb} {
    set gtype [lib::type $ga]
    # attributes: by name (repeated names compared in order)
    set aa {}; set ab {}
    foreach a [lib::attrs $ga] { dict lappend aa [lindex $a 0] $a }
    foreach a [lib::attrs $gb] { dict lappend ab [lindex $a 0] $a }
    foreach name [lsort -unique [concat [dict keys $aa] [dict keys $ab]]] {
        if {![dict exists $ab $name]} { chk::fail "$path: attribute $name missing in regenerated"; continue }
        if {![dict exists $aa $name]} { chk::fail "$path: attribute $name not in committed"; continue }
        set la [dict get $aa $name]; set lb [dict get $ab $name]
        if {[llength $la] != [llength $lb]} { chk::fail "$path: attribute $name count differs"; continue }
        set cls [chk::class $gtype $name]
        foreach a $la b $lb {
            set va [lindex $a 2]; set vb [lindex $b 2]
            if {[lindex $a 1] ne [lindex $b 1]} { chk::fail "$path: $name simple/complex differs"; continue }
            if {[lindex $a 1] eq "s"} {
                chk::cmp_value "$path.$name" $cls $va $vb
            } else {
                if {[llength $va] != [llength $vb]} {
                    chk::fail "$path: $name has [llength $vb] parts, committed [llength $va]"
                    continue
                }
                set i 0
                foreach x $va y $vb { chk::cmp_value "$path.$name\[$i\]" $cls $x $y; incr i }
            }
        }
    }
    set ka [chk::keyed [lib::groups $ga]]
    set kb [chk::keyed [lib::groups $gb]]
    foreach k [dict keys $ka] {
        if {![dict exists $kb $k]} { chk::fail "$path: group $k missing in regenerated" }
    }
    foreach k [dict keys $kb] {
        if {![dict exists $ka $k]} { chk::fail "$path: group $k not in committed"; continue }
        chk::cmp_group "$path/$k" [dict get $ka $k] [dict get $kb $k]
    }
}

# numbers in a Liberty file found by a plain scan (no parser): the reader must account for all
proc chk::raw_count {file} {
    set f [open $file r]; set t [read $f]; close $f
    regsub -all {/\*.*?\*/} $t " " t
    regsub -all {//[^\n]*} $t " " t
    return [llength [regexp -all -inline {(?:^|[\s,"(:])[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?(?=[\s,");])} $t]]
}

proc chk::count_group {g} {
    set n 0
    foreach a [lib::attrs $g] {
        set vals [lindex $a 2]
        if {[lindex $a 1] eq "s"} { set vals [list $vals] }
        foreach v $vals { foreach x [lib::nums $v] { if {[chk::isnum $x]} { incr n } } }
    }
    foreach a [lib::args $g] { foreach x [lib::nums $a] { if {[chk::isnum $x]} { incr n } } }
    foreach c [lib::groups $g] { incr n [chk::count_group $c] }
    return $n
}

proc chk::main {argv} {
    variable fails
    variable stats
    if {[llength $argv] ni {2 3}} { puts stderr "libcheck: want COMMITTED.lib REGENERATED.lib \[REPORT\], got: $argv"; exit 2 }
    lassign $argv fa fb rpt
    set out {}
    foreach f [list $fa $fb] {
        if {![file exists $f]} { puts "FAIL libcheck: $f missing"; exit 1 }
    }
    set la [lib::read $fa]
    set lb [lib::read $fb]
    chk::units $la
    foreach {f l} [list $fa $la $fb $lb] {
        set nr [chk::raw_count $f]
        set np [chk::count_group $l]
        if {$nr != $np} { chk::fail "reader: $f has $nr numbers by scan, $np parsed" }
    }
    chk::cmp_group "[lib::type $la]([lib::name $la])" $la $lb
    lappend out "libcheck: committed $fa" "          regenerated $fb"
    foreach cls {time cap energy leak index other} {
        if {![info exists stats(n,$cls)]} continue
        lassign [chk::tol $cls] rel floor
        lappend out [format "  %-6s %6d numbers, tol %g rel or %.4g abs; worst at %.2f of limit (%s)" \
                         $cls $stats(n,$cls) $rel $floor $stats(w,$cls) $stats(wp,$cls)]
    }
    if {[llength $fails]} {
        lappend out "FAIL: [llength $fails] difference(s)"
        foreach m [lrange $fails 0 29] { lappend out "  $m" }
    } else {
        lappend out "PASS: same structure, all figures within tolerance"
    }
    set text [join $out "\n"]
    puts $text
    if {$rpt ne ""} {
        file mkdir [file dirname $rpt]
        set f [open $rpt w]; puts $f $text; close $f
    }
    exit [expr {[llength $fails] ? 1 : 0}]
}

chk::main $argv

# indep/points.tcl: where the independent benches sample the Liberty's tables, and the keys of the
# sampled figures in meas.txt. Shared by indep/sim.tcl (what to simulate), indep/compare.tcl (what to
# compare) and indep/runcases.tcl (limit cases); no code of char/.
#
# Sampled points of a table: its four corners (first and last index of each axis) and its middle
# (index floor((n-1)/2) of each axis); a one-axis table: first, middle, last. The indices are the
# Liberty's own, read from the file: a table re-indexed, or whose values moved against its indices,
# has points that were not simulated (compare.tcl fails them as "not simulated").
#
# The benches know a point by its physical axes, whatever the template's order of variables:
#   slew        input_net_transition, input_transition_time (the input pin's ramp)
#   load        total_output_net_capacitance (on Q and on Q_N alike, as the Liberty states)
#   related     related_pin_transition (WL: the falling edge of setup/hold, the pulse of min_pulse_width)
#   constrained constrained_pin_transition (BL)
# Key of a sampled figure: BASE@v1[@v2], values in SI (%.6g) in the kind's axis order (`order`),
#   e.g. arc/BL/Q/cell_rise@1e-11@5e-16 (the load on Q and on Q_N); the function figures carry the
#   corner and the load in their base: setup/rise/fs_025C_1v80/4.54e-14@1.5e-09@1e-11 (WL slew,
#   then BL slew), pulse/1/fs_025C_1v80/4.54e-14@1e-11 (indep/sim.tcl, indep/figures.tcl).
# A base "mean:K1,K2" is the mean of the two keys at the point (input power over the stored states).
#
# Tables sampled (pts::tables): every timing table of an output pin (cell_rise, cell_fall,
# rise_transition, fall_transition), every internal_power table of an output pin (rise_power,
# fall_power, per related pin) and of an input pin, the setup_falling / hold_falling constraint
# tables of an input pin, and the min_pulse_width table of a pin (kind mpw: a band, compare.tcl).

namespace eval pts {
    variable axis {input_net_transition slew input_transition_time slew total_output_net_capacitance load
                   related_pin_transition related constrained_pin_transition constrained}
    # library unit of each axis (a key of lib::units)
    variable unit {slew time load cap related time constrained time}
    # axis order of each kind's keys
    variable order {delay {slew load} transition {slew load} power {slew load} inpower {slew}
                    constraint {related constrained} mpw {related}}
}

# indices sampled on an axis of n values: first, middle, last
proc pts::picks {n} {
    if {$n <= 0} { return {} }
    return [lsort -integer -unique [list 0 [expr {($n - 1) / 2}] [expr {$n - 1}]]]
}

# sampled entries of a table dict (lib::table): list of {i j}; j is "" for a one-axis table
proc pts::entries {t} {
    set n1 [llength [dict get $t idx1]]
    set n2 [llength [dict get $t idx2]]
    if {$n2 == 0} { return [lmap i [pts::picks $n1] { list $i "" }] }
    set f1 0; set l1 [expr {$n1 - 1}]; set m1 [expr {($n1 - 1) / 2}]
    set f2 0; set l2 [expr {$n2 - 1}]; set m2 [expr {($n2 - 1) / 2}]
    set out {}
    foreach p [list [list $f1 $f2] [list $f1 $l2] [list $l1 $f2] [list $l1 $l2] [list $m1 $m2]] {
        if {$p ni $out} { lappend out $p }
    }
    return $out
}

# value of a table dict at entry i j
proc pts::value {t i j} {
    set rows [dict get $t rows]
    if {$j ne ""} { return [lindex $rows $i $j] }
    if {[llength $rows] == 1} { return [lindex $rows 0 $i] }
    return [lindex $rows $i 0]
}

# axis -> SI value of entry i j of table dict t (u: lib::units)
proc pts::coords {t i j u} {
    variable axis
    variable unit
    set c {}
    foreach v [dict get $t vars] idx [list [dict get $t idx1] [dict get $t idx2]] k [list $i $j] {
        if {$v eq ""} continue
        if {![dict exists $axis $v]} { error "points: table variable $v has no bench axis" }
        set a [dict get $axis $v]
        dict set c $a [pts::fmt [expr {[lindex $idx $k] * [dict get $u [dict get $unit $a]]}]]
    }
    return $c
}

proc pts::fmt {x} { format %.6g $x }

# key of a figure: base and the point's coordinates (a dict axis -> SI) in the kind's order
proc pts::key {kind base coords} {
    variable order
    set k $base
    foreach a [dict get $order $kind] {
        if {![dict exists $coords $a]} { error "points: $kind point lacks axis $a" }
        append k @[pts::fmt [dict get $coords $a]]
    }
    return $k
}

# simulated figure of a record's base at a point, "" when not simulated
proc pts::simval {M kind base coords} {
    if {[regexp {^mean:(.*)$} $base -> keys]} {
        set v {}
        foreach k [split $keys ,] {
            set key [pts::key $kind $k $coords]
            if {![dict exists $M $key]} { return "" }
            lappend v [lindex [dict get $M $key] 0]
        }
        return [expr {[tcl::mathop::+ {*}$v] / double([llength $v])}]
    }
    set key [pts::key $kind $base $coords]
    if {![dict exists $M $key]} { return "" }
    return [lindex [dict get $M $key] 0]
}

# every sampled table of the (first) cell: list of dicts
#   name (for reports), kind (tolerance kind), base (meas key base), sel (indep/perturb.tcl selector),
#   group (the table group)
proc pts::tables {L} {
    set cell [lindex [lib::children $L cell] 0]
    set out {}
    foreach pin [lib::children $cell pin] {
        set pn [lib::name $pin]
        set dir [lib::attr $pin direction]
        foreach tg [lib::children $pin timing] {
            set rel [lib::attr $tg related_pin]
            set tt [lib::attr $tg timing_type combinational]
            lassign [pts::when $tg] wk wn ws when
            lassign [pts::ttype $tg] tk tn ts
            foreach tab [lib::groups $tg] {
                set t [lib::type $tab]
                if {$dir eq "output" && $t in {cell_rise cell_fall rise_transition fall_transition}} {
                    set kind [expr {[string match cell_* $t] ? "delay" : "transition"}]
                    lappend out [dict create name "$rel->$pn $t$tn$wn" kind $kind base arc/$rel/$pn/$t$tk$wk \
                                     sel [list pin:$pn timing@related_pin=$rel$ts$ws $t] group $tab \
                                     rel $rel out $pn when $when ttype $tt]
                } elseif {$dir eq "input" && $tt in {setup_falling hold_falling} && $t in {rise_constraint fall_constraint}} {
                    set e [lindex [split $t _] 0]
                    lappend out [dict create name "$pn $tt $t" kind constraint base [lindex [split $tt _] 0]/$e \
                                     sel [list pin:$pn timing@timing_type=$tt $t] group $tab]
                } elseif {$tt eq "min_pulse_width" && $t eq "rise_constraint"} {
                    lappend out [dict create name "$pn min_pulse_width $t" kind mpw base wmin/$pn \
                                     sel [list pin:$pn timing@timing_type=min_pulse_width $t] group $tab]
                }
            }
        }
        foreach ip [lib::children $pin internal_power] {
            set rel [lib::attr $ip related_pin]
            lassign [pts::when $ip] wk wn ws when
            foreach tab [lib::groups $ip] {
                set t [lib::type $tab]
                if {$t ni {rise_power fall_power}} continue
                set e [lindex [split $t _] 0]
                if {$dir eq "output"} {
                    lappend out [dict create name "$rel->$pn $t$wn" kind power base pow/$rel/$pn/$t$wk \
                                     sel [list pin:$pn internal_power@related_pin=$rel$ws $t] group $tab \
                                     rel $rel out $pn when $when]
                } else {
                    lappend out [dict create name "$pn $t (input)" kind inpower base mean:inpow/$pn/$e/0,inpow/$pn/$e/1 \
                                     sel [list pin:$pn internal_power $t] group $tab]
                }
            }
        }
    }
    return $out
}

# the when-condition of a timing or internal_power group, for its records: {key-suffix name-suffix
# selector-suffix when}; all empty without a when (a latch's arcs: keys unchanged). A group per
# when-state of one arc (a combinational cell's S->X when A0&!A1, when !A0&A1) has its own keys
# (arc/S/X/cell_rise/<when without blanks>), report names ("S->X cell_rise when A0&!A1") and
# selectors (timing@related_pin=S@when=<when without blanks>; indep/perturb.tcl compares the
# condition without blanks)
proc pts::when {g} {
    set w [lib::attr $g when]
    if {$w eq ""} { return {"" "" "" ""} }
    set k [string map {" " "" "\t" ""} $w]
    return [list /$k " when $k" @when=$k $w]
}

# the timing type of a three-state enable or disable group, for its records: {key-suffix name-suffix
# selector-suffix}, e.g. {/three_state_enable " (three_state_enable)" @timing_type=three_state_enable};
# all empty for any other type (keys unchanged). Two groups of one related pin (TE -> Z enable and
# disable) then have their own keys (arc/TE/Z/cell_rise/three_state_enable), report names and selectors.
proc pts::ttype {g} {
    set t [lib::attr $g timing_type]
    if {$t ni {three_state_enable three_state_disable}} { return {"" "" ""} }
    return [list /$t " ($t)" @timing_type=$t]
}

# sampled points of a record: list of {i j coords}
proc pts::points {L rec} {
    set t [lib::table $L [dict get $rec group]]
    set u [lib::units $L]
    return [lmap e [pts::entries $t] { lassign $e i j; list $i $j [pts::coords $t $i $j $u] }]
}

# the distinct points (coordinate dicts) of the records whose kind is in kinds and whose base
# matches one of the glob patterns
proc pts::union {L kinds {patterns *}} {
    set seen {}
    set out {}
    foreach rec [pts::tables $L] {
        if {[dict get $rec kind] ni $kinds} continue
        set hit 0
        foreach pat $patterns { if {[string match $pat [dict get $rec base]]} { set hit 1 } }
        if {!$hit} continue
        foreach p [pts::points $L $rec] {
            set c [lindex $p 2]
            set k [pts::key [dict get $rec kind] "" $c]
            if {$k in $seen} continue
            lappend seen $k
            lappend out $c
        }
    }
    return $out
}

# the {i j} entries of a table dict that PART names: all | cols:K (the K columns of the largest
# index_2 values: the largest loads) | rows:K (the K rows of the largest index_1 values: the largest
# slews) | at:I,J (one entry; I, J an index or end); i is the row (index_1), j the position in it
# (a one-axis table: the row 0, j its index_1 position)
proc pts::part {t part} {
    set rows [dict get $t rows]
    set two [expr {[llength [dict get $t idx2]] > 0}]
    set all {}
    for {set i 0} {$i < [llength $rows]} {incr i} {
        for {set j 0} {$j < [llength [lindex $rows $i]]} {incr j} { lappend all [list $i $j] }
    }
    switch -regexp -matchvar m -- $part {
        {^all$} { return $all }
        {^(cols|rows):([0-9]+)$} {
            lassign $m - what k
            if {$what eq "cols" && !$two} { error "points: $part on a table without index_2" }
            set idx [dict get $t [expr {$what eq "cols" ? "idx2" : "idx1"}]]
            set pick [lrange [lsort -real -decreasing -indices $idx] 0 [expr {$k - 1}]]
            # a one-axis table: its index_1 runs along the row
            set pos [expr {$what eq "cols" || !$two ? 1 : 0}]
            return [lmap e $all { if {[lindex $e $pos] in $pick} { set e } else continue }]
        }
        {^at:([0-9]+|end),([0-9]+|end)$} {
            lassign $m - a b
            if {$a eq "end"} { set a [expr {[llength $rows] - 1}] }
            if {$b eq "end"} { set b [expr {[llength [lindex $rows 0]] - 1}] }
            return [list [list $a $b]]
        }
        default { error "points: unknown part $part (all, cols:K, rows:K, at:I,J)" }
    }
}

# where entry i j (pts::entries) sits in the values' rows: {row position}
proc pts::rowpos {t i j} {
    if {$j ne ""} { return [list $i $j] }
    if {[llength [dict get $t rows]] == 1} { return [list 0 $i] }
    return [list $i 0]
}

# the sampled entries of a table dict (pts::entries) inside PART
proc pts::sampled_in {t part} {
    set in [pts::part $t $part]
    set out {}
    foreach e [pts::entries $t] {
        if {[pts::rowpos $t {*}$e] in $in} { lappend out $e }
    }
    return $out
}

# The corner-bound check (indep/bound.tcl) at a simulation-only corner samples the region every Liberty corner allows:
# input slews from the first to the last index_1 of the cell's timing tables, loads from the first index_2 to CB, the
# smallest max_capacitance of any output in any Liberty corner's file (a larger load is a max_capacitance violation
# at that corner). pts::bound_cap: CB (SI) of the Liberty dicts in libs (each read for the one cell);
# pts::bound_points: the reference point ref, then the region's four corners (coordinate dicts, SI, as pts::key reads).
proc pts::bound_cap {libs} {
    set m {}
    foreach L $libs {
        set u [lib::units $L]
        foreach pin [lib::children [lindex [lib::children $L cell] 0] pin] {
            if {[lib::attr $pin direction] ne "output"} continue
            set v [lib::attr $pin max_capacitance]
            if {![string is double -strict $v]} { error "points: [lib::name $pin] has no max_capacitance: the bound region has no largest load" }
            lappend m [expr {$v * [dict get $u cap]}]
        }
    }
    if {![llength $m]} { error "points: no output pin in the Liberty files" }
    return [pts::fmt [tcl::mathfunc::min {*}$m]]
}
proc pts::bound_points {L cb ref} {
    set u [lib::units $L]
    set t ""
    foreach rec [pts::tables $L] {
        if {[dict get $rec kind] eq "delay"} { set t [lib::table $L [dict get $rec group]]; break }
    }
    if {$t eq ""} { error "points: the Liberty has no delay table" }
    set out [list $ref]
    foreach s [list [lindex [dict get $t idx1] 0] [lindex [dict get $t idx1] end]] {
        foreach c [list [pts::fmt [expr {[lindex [dict get $t idx2] 0] * [dict get $u cap]}]] $cb] {
            set p [dict create slew [pts::fmt [expr {$s * [dict get $u time]}]] load $c]
            if {$p ni $out} { lappend out $p }
        }
    }
    return $out
}

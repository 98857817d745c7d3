# indep/figures.tcl: figures that indep/compare.tcl derives from the independent simulation (meas.txt
# of indep/sim.tcl, all parts of one Liberty corner merged) and from the Liberty, shared with the
# case runner (indep/runcases.tcl) so that its limit cases sit exactly on compare's edges.
# No code of char/. Needs liberty.tcl, points.tcl, tolerances.tcl and cornertab.tcl sourced.
#
#   fig::covered M T        the corners the simulation's Liberty corner (info/corner) covers, from
#                           the corner table T: that corner first
#   fig::worst M T kind base coords
#                           the worst (largest) function figure of a setup / hold / pulse-width point
#                           over every covered corner, both loads (C0 and that corner's simulated
#                           max_capacitance) and, for the pulse width, both values written:
#                           {value corner load} or "" when one of them was not simulated
#   fig::band kind base coords b
#                           the band the Liberty's entry must lie in (indep/tolerances.tcl bounds):
#                           setup [b, b + rel|b| + abs]; hold [b, max(b + rel|b|, (fw + fb)/2) + abs]
#                           (a hold past "BL starts moving when WL's ramp has ended" is never
#                           needed); min_pulse_width [low x b, high x b]
#   fig::bench_maxcap M L   the smallest load at which one of the bench's output transitions (every
#                           arc of both outputs, both edges, every table slew), linear in load
#                           between the two load indices around the simulated max_capacitance as STA
#                           interpolates, reaches the largest table slew (the drive limit the
#                           Liberty states: its largest table slew and its inputs' max_transition):
#                           {load limit which-arc}, or "" when those points were not simulated
#   fig::lib_tmax L C       the slowest output transition of the Liberty's own tables at load C (every
#                           transition table of every output pin, every index_1 row, linear in load)

namespace eval fig {}

proc fig::covered {M T} {
    set c [lindex [dict get $M info/corner] 0]
    if {![dict exists $T $c]} { error "figures: corner $c of the simulation is not in the corner table" }
    return [ct::covered $T $c]
}

proc fig::m {M k} { expr {[dict exists $M $k] ? [lindex [dict get $M $k] 0] : ""} }

proc fig::worst {M T kind base coords} {
    set best ""
    foreach S [fig::covered $M $T] {
        if {![dict exists $M part/$S]} { return "" }
        set loads [lsort -unique -real [list [fig::m $M info/part/$S/c0] [fig::m $M info/part/$S/maxcap]]]
        foreach C $loads {
            if {$kind eq "mpw"} {
                set bases [list pulse/1/$S/$C pulse/0/$S/$C]
            } else {
                set bases [list $base/$S/$C]
            }
            foreach b $bases {
                set v [fig::m $M [pts::key $kind $b $coords]]
                if {$v eq ""} { return "" }
                if {$best eq "" || $v > [lindex $best 0]} { set best [list $v $S $C] }
            }
        }
    }
    return $best
}

proc fig::band {kind base coords b} {
    set B [dict get $::tol::bounds $kind]
    if {$kind eq "mpw"} { return [list [expr {[dict get $B low] * $b}] [expr {[dict get $B high] * $b}]] }
    set hi [expr {$b + [dict get $B rel] * abs($b)}]
    if {[string match hold/* $base]} {
        set hi [expr {max($hi, ([dict get $coords related] + [dict get $coords constrained]) / 0.6 / 2)}]
    }
    return [list $b [expr {$hi + [dict get $B abs]}]]
}

# transition tables of the output pins: list of table dicts (lib::table)
proc fig::tran_tables {L} {
    set out {}
    foreach rec [pts::tables $L] {
        if {[dict get $rec kind] eq "transition"} { lappend out [list [dict get $rec base] [lib::table $L [dict get $rec group]]] }
    }
    return $out
}

proc fig::bench_maxcap {M L} {
    set u [lib::units $L]
    set ut [dict get $u time]
    set uc [dict get $u cap]
    set recs [fig::tran_tables $L]
    if {![llength $recs]} { error "figures: the Liberty has no output transition tables" }
    set cell [lindex [lib::children $L cell] 0]
    set mc [fig::m $M info/part/[lindex [dict get $M info/corner] 0]/maxcap]
    if {$mc eq ""} { return "" }
    set best ""
    foreach r $recs {
        lassign $r base t
        set limit [expr {[tcl::mathfunc::max {*}[dict get $t idx1]] * $ut}]
        set j [lindex [lib::seg [dict get $t idx2] [expr {$mc / $uc}]] 0]
        lassign [lmap c [lrange [dict get $t idx2] $j [expr {$j + 1}]] { expr {$c * $uc} }] c0 c1
        foreach s [dict get $t idx1] {
            set sl [pts::fmt [expr {$s * $ut}]]
            set v0 [fig::m $M [pts::key transition $base [dict create slew $sl load [pts::fmt $c0]]]]
            set v1 [fig::m $M [pts::key transition $base [dict create slew $sl load [pts::fmt $c1]]]]
            if {$v0 eq "" || $v1 eq ""} { return "" }
            if {$v0 > $limit} {
                # this arc reaches the limit below the simulated segment
                set c $c0
            } elseif {$v1 <= $limit} {
                continue
            } else {
                set c [expr {$c0 + ($limit - $v0) * ($c1 - $c0) / ($v1 - $v0)}]
            }
            if {$best eq "" || $c < [lindex $best 0]} { set best [list $c $limit "$base @[format %g $s]"] }
        }
    }
    if {$best eq ""} { return [list $c1 $limit "no arc reaches the limit below [format %g [expr {$c1 / $uc}]]"] }
    return $best
}

proc fig::lib_tmax {L C} {
    set u [lib::units $L]
    set x [expr {$C / [dict get $u cap]}]
    set worst ""
    foreach r [fig::tran_tables $L] {
        set t [lindex $r 1]
        lassign [lib::seg [dict get $t idx2] $x] j f
        foreach row [dict get $t rows] {
            set a [lindex $row $j]
            set b [lindex $row [expr {$j + 1}]]
            set v [expr {($a + $f * ($b - $a)) * [dict get $u time]}]
            if {$worst eq "" || $v > $worst} { set worst $v }
        }
    }
    return $worst
}

# indep/compare_comb.tcl: the comparison of a combinational cell's Liberty with its independent
# simulation (indep/comb.tcl), sourced by indep/compare.tcl, which calls it when the simulation says
# info/class combinational or three_state (indep/tristate.tcl). Every entry type a combinational cell's Liberty holds:
#   - every timing group (related pin R, output O, when W if any): cell_rise, cell_fall,
#     rise_transition, fall_transition at the reference point (bilinear) and at the sampled points
#     (compare.tcl's cmp::sampled), against the worst over the group's states (W's sensitising states;
#     every sensitising state without W); timing_type combinational; timing_sense equal to the
#     function's unateness in R, or to the one over W's states (sense/R/O, sense/R/O/W);
#   - the when-conditions: the timing groups of R -> O together, and the internal_power groups of
#     R -> O together, must cover every sensitising state of R (a when-state dropped fails);
#   - every internal_power group of an output: rise_power, fall_power as above;
#   - every input pin: capacitance (the mean of the worst rise and fall), rise_capacitance,
#     fall_capacitance (when given), its internal power (reference point and sampled points);
#   - leakage_power per when (the mean of the input vectors it selects; a when selecting none
#     fails), every input vector covered by some when, cell_leakage_power (the mean of every
#     vector's leakage);
#   - the function string of an output: its truth table over every input vector against the
#     description's (truth/O of the simulation);
#   - max_capacitance of an output against the bench's drive limit and max_transition against the
#     Liberty's own transition tables there (indep/figures.tcl), when the Liberty gives them.
# -only arc: the reference-point cell_rise / cell_fall of every timing group only.

namespace eval cmp {}
proc cmp::cols {lv sw mn} {
    list [list x2 [expr {2 * $lv}]] [list /2 [expr {$lv / 2}]] [list swap $sw] [list min $mn]
}

# the states (bits) listed under key k of the simulation, {} when absent
proc cmp::states_of {M k} {
    if {![dict exists $M $k]} { return {} }
    return [split [lindex [dict get $M $k] 0] ,]
}

# every assignment of the pins in list ps (the first pin the most significant), as indep/comb.tcl orders them
proc cmp::vectors {ps} {
    set out [list {}]
    foreach p $ps {
        set next {}
        foreach e $out { foreach v {0 1} { lappend next [dict merge $e [dict create $p $v]] } }
        set out $next
    }
    return $out
}

# the data pins of a three-state cell (the order of enstates' bits): the inputs no enable key names and
# that are no complement, as indep/tristate.tcl lists them (info/datapins)
proc cmp::datapins {M} { split [lindex [dict get $M info/datapins] 0] , }

# the input vectors the simulation ran (info/vectors: a three-state cell's legal ones), else every one
proc cmp::simvectors {M ins} {
    if {![dict exists $M info/vectors]} { return [cmp::vectors $ins] }
    set out {}
    foreach b [split [lindex [dict get $M info/vectors] 0] ,] {
        set env {}
        foreach p $ins x [split $b ""] { dict set env $p $x }
        lappend out $env
    }
    return $out
}
proc cmp::vecnames {M ins} {
    if {[dict exists $M info/vectors]} { return [join [split [lindex [dict get $M info/vectors] 0] ,] " "] }
    return "0..[expr {[llength $ins] ? (1 << [llength $ins]) - 1 : 0}]"
}

proc cmp::comb {L M u cell only} {
    set ut [dict get $u time]; set uc [dict get $u cap]; set ue [dict get $u energy]; set ul [dict get $u leak]
    set P [lib::point [expr {[dict get $M info/slew] / $ut}] [expr {[dict get $M info/load] / $uc}]]
    foreach pin [lib::children $cell pin] {
        set O [lib::name $pin]
        if {[lib::attr $pin direction] ne "output"} continue
        # --- timing groups and internal power groups: the reference point, type and sense, cover
        set cover {}
        set seen3 {}
        foreach kind {timing internal_power} {
            foreach g [lib::children $pin $kind] {
                set R [lib::attr $g related_pin]
                lassign [pts::when $g] wk wn
                # a three-state enable or disable group: its own keys (indep/points.tcl pts::ttype)
                lassign [expr {$kind eq "timing" ? [pts::ttype $g] : {"" "" ""}}] tk tn
                set wk $tk$wk; set wn $tn$wn
                if {$kind eq "internal_power" && $only eq "arc"} continue
                set tabs [expr {$kind eq "timing" ? ($only eq "arc" ? {cell_rise cell_fall} : {cell_rise cell_fall rise_transition fall_transition}) : {rise_power fall_power}}]
                foreach t $tabs {
                    set name "$R->$O $t$wn"
                    set v [cmp::tab $L $g $t $P]
                    if {$v eq ""} { cmp::text_entry $name present absent; continue }
                    set pre [expr {$kind eq "timing" ? "arc" : "pow"}]
                    set k [expr {[string match cell_* $t] ? "delay" : ([string match *_power $t] ? "power" : "transition")}]
                    set sc [expr {$k eq "power" ? $ue : $ut}]
                    if {![dict exists $M $pre/$R/$O/$t$wk]} { cmp::text_entry $name simulated "not simulated"; continue }
                    set sw [cmp::tab $L $g [cmp::swapname $t] $P]
                    set lv [expr {[lindex $v 0] * $sc}]
                    # min for max: the best state's figure of the group (one state: the table's minimum)
                    set st {}
                    dict for {sk sv} $M { if {[string match state/$R/$O/$t$wk/* $sk] && [regexp {^[01]+$} [lindex [split $sk /] end]]} { lappend st [lindex $sv 0] } }
                    set mn [expr {[llength $st] > 1 ? [tcl::mathfunc::min {*}$st] : [lindex $v 1] * $sc}]
                    cmp::entry $name $k $lv [lindex [dict get $M $pre/$R/$O/$t$wk] 0] \
                        [cmp::cols $lv [expr {$sw eq "" ? "" : [lindex $sw 0] * $sc}] $mn]
                }
                if {$only eq "arc"} continue
                dict lappend cover "$kind $R" {*}[cmp::states_of $M arcstates/$R/$O$wk]
                if {$kind ne "timing"} continue
                set tt [lib::attr $g timing_type combinational]
                if {[dict exists $M info/enable/$R]} {
                    # an enable input or its complement: its groups are three_state_enable and _disable
                    cmp::text_entry "$R->$O timing_type$wn" "three_state_enable or three_state_disable" \
                        [expr {$tt in {three_state_enable three_state_disable} ? "three_state_enable or three_state_disable" : $tt}]
                    lappend seen3 "$R $tt"
                } else {
                    cmp::text_entry "$R->$O timing_type$wn" combinational $tt
                }
                set ts [lib::attr $g timing_sense]
                set ok {}
                foreach k [list sense/$R/$O sense/$R/$O$wk] { if {[dict exists $M $k]} { lappend ok [lindex [dict get $M $k] 0] } }
                set ok [lsort -unique $ok]
                if {![llength $ok]} { cmp::text_entry "$R->$O timing_sense$wn" "an input of the function" "$O does not depend on $R"; continue }
                cmp::text_entry "$R->$O timing_sense$wn" [expr {$ts in $ok ? $ts : [join $ok " or "]}] [expr {$ts eq "" ? "absent" : $ts}]
            }
        }
        if {$only eq "arc"} continue
        # every enable input and complement has both a three_state_enable and a three_state_disable group
        dict for {k v} $M {
            if {![regexp {^info/enable/(.+)$} $k -> R]} continue
            foreach tt {three_state_enable three_state_disable} {
                if {![dict exists $M sense/$R/$O/$tt]} continue
                cmp::text_entry "$R->$O $tt group" present [expr {"$R $tt" in $seen3 ? "present" : "absent"}]
            }
            # its internal_power groups' when-states cover every data state of the enable bench (a when dropped)
            if {![dict exists $M enstates/$R/$O]} continue
            set want [lsort -unique [lmap x [split [lindex [dict get $M enstates/$R/$O] 0] ,] { lindex [split $x :] 1 }]]
            set dpins [cmp::datapins $M]
            set have {}
            set n 0
            foreach g [lib::children $pin internal_power] {
                if {[lib::attr $g related_pin] ne $R} continue
                incr n
                set w [lib::attr $g when]
                foreach b $want {
                    set env {}
                    foreach p $dpins x [split $b ""] { dict set env $p $x }
                    if {$w eq "" || ![catch {lexpr::value $w $env} y] && $y eq "1"} { lappend have $b }
                }
            }
            if {!$n} { cmp::text_entry "$R->$O internal_power" present absent; continue }
            set miss [lmap b $want { if {$b in $have} continue; set b }]
            cmp::text_entry "$R->$O internal_power when-states cover the data states ([join $dpins ,] = [join $want { }])" covered \
                [expr {[llength $miss] ? "[join $miss { }] not covered" : "covered"}]
        }
        # every input the function depends on has its arc, and the groups' when-states cover every
        # sensitising state (a when-state dropped leaves one uncovered)
        dict for {k v} $M {
            if {![regexp "^sense/(\[^/\]+)/$O\$" $k -> R]} continue
            set all [cmp::states_of $M sensestates/$R/$O]
            foreach kind {timing internal_power} {
                set have [expr {[dict exists $cover "$kind $R"] ? [lsort -unique [dict get $cover "$kind $R"]] : {}}]
                if {![llength $have]} { cmp::text_entry "$R->$O $kind" present absent; continue }
                set miss [lmap s $all { if {$s in $have} continue; set s }]
                cmp::text_entry "$R->$O $kind when-states cover the sensitising states ([join [lsearch -all -inline -not -exact [split [dict get $M info/inputs] ,] $R] ,] = [join $all { }])" \
                    covered [expr {[llength $miss] ? "[join $miss { }] not covered" : "covered"}]
            }
        }
        # --- the function: the Liberty's truth table against the description's (every input vector)
        if {[dict exists $M truth/$O]} {
            set fn [lib::attr $pin function]
            set ins [split [dict get $M info/inputs] ,]
            set vecs [cmp::simvectors $M $ins]
            if {$fn eq ""} { set got absent } elseif {[catch {
                join [lmap env $vecs { lexpr::value $fn $env }] ""
            } got]} { set got "unreadable: $got" }
            set want [lindex [dict get $M truth/$O] 0]
            cmp::text_entry "$O function \"$fn\" over [join $ins ,] = [cmp::vecnames $M $ins]" $want $got
        } else {
            cmp::text_entry "$O function" simulated "not simulated"
        }
        # --- a three-state output: the Liberty's three_state condition against where the bench saw the
        # output float (every legal input vector), and its off-state capacitance
        if {[dict exists $M floats/$O]} {
            set ins [split [dict get $M info/inputs] ,]
            set x [lib::attr $pin three_state]
            if {$x eq ""} { set got absent } elseif {[catch {
                join [lmap env [cmp::simvectors $M $ins] { lexpr::value $x $env }] ""
            } got]} { set got "unreadable: $got" }
            cmp::text_entry "$O three_state \"$x\" (1 = floats) over [join $ins ,] = [cmp::vecnames $M $ins]" [lindex [dict get $M floats/$O] 0] $got
            set lc [lib::attr $pin capacitance]
            set cr [lindex [dict get $M cap/$O/rise] 0]; set cf [lindex [dict get $M cap/$O/fall] 0]
            if {$lc eq ""} { cmp::text_entry "$O capacitance (off state)" present absent } else {
                set lc [expr {$lc * $uc}]
                cmp::entry "$O capacitance (off state)" cap $lc [expr {($cr + $cf) / 2}] [cmp::cols $lc "" ""]
            }
            foreach a {rise_capacitance fall_capacitance} x [list $cr $cf] {
                set v [lib::attr $pin $a]
                if {$v ne ""} { set v [expr {$v * $uc}]; cmp::entry "$O $a (off state)" cap $v $x [cmp::cols $v "" ""] }
            }
        } elseif {[lib::attr $pin three_state] ne ""} {
            cmp::text_entry "$O three_state" "absent (the description's $O does not float)" "[lib::attr $pin three_state]"
        }
        # --- drive
        set mc [lib::attr $pin max_capacitance]
        if {$mc ne ""} {
            set bm [fig::bench_maxcap $M $L]
            set lv [expr {$mc * $uc}]
            if {$bm eq ""} { cmp::text_entry "$O max_capacitance" simulated "not simulated" } else {
                cmp::entry "$O max_capacitance (bench: [lindex $bm 2])" maxcap $lv [lindex $bm 0] [cmp::cols $lv "" ""]
            }
            set mt [lib::attr $pin max_transition]
            if {$mt ne ""} {
                set lt [expr {$mt * $ut}]
                cmp::entry "$O max_transition (tables at max_capacitance)" maxtran $lt [fig::lib_tmax $L $lv] [cmp::cols $lt "" ""]
            }
        }
    }
    if {$only eq "arc"} return
    # --- input pins: capacitance, internal power at the reference point
    foreach pin [lib::children $cell pin] {
        set pn [lib::name $pin]
        if {[lib::attr $pin direction] ne "input"} continue
        if {![dict exists $M cap/$pn/rise]} { cmp::text_entry "$pn capacitance" simulated "not simulated"; continue }
        set cr [lindex [dict get $M cap/$pn/rise] 0]
        set cf [lindex [dict get $M cap/$pn/fall] 0]
        set lr [lib::attr $pin rise_capacitance]
        set lf [lib::attr $pin fall_capacitance]
        set lc [lib::attr $pin capacitance]
        if {$lc eq ""} { cmp::text_entry "$pn capacitance" present absent } else {
            set lc [expr {$lc * $uc}]
            cmp::entry "$pn capacitance" cap $lc [expr {($cr + $cf) / 2}] [cmp::cols $lc "" ""]
        }
        if {$lr ne ""} { set lr [expr {$lr * $uc}]; cmp::entry "$pn rise_capacitance" cap $lr $cr [cmp::cols $lr [expr {$lf eq "" ? "" : $lf * $uc}] ""] }
        if {$lf ne ""} { set lf [expr {$lf * $uc}]; cmp::entry "$pn fall_capacitance" cap $lf $cf [cmp::cols $lf [expr {$lr eq "" ? "" : $lr}] ""] }
        foreach ip [lib::children $pin internal_power] {
            foreach t {rise_power fall_power} e {rise fall} {
                set v [cmp::tab $L $ip $t $P]
                if {$v eq ""} continue
                set sw [cmp::tab $L $ip [cmp::swapname $t] $P]
                set lv [expr {[lindex $v 0] * $ue}]
                set sv [expr {([lindex [dict get $M inpow/$pn/$e/0] 0] + [lindex [dict get $M inpow/$pn/$e/1] 0]) / 2}]
                cmp::entry "$pn $t (input)" inpower $lv $sv [cmp::cols $lv [expr {$sw eq "" ? "" : [lindex $sw 0] * $ue}] [expr {[lindex $v 1] * $ue}]]
            }
        }
    }
    # --- leakage per when and of the cell
    set ins [split [dict get $M info/inputs] ,]
    set vecs {}
    dict for {k v} $M { if {[regexp {^leak/([01]+)/total$} $k -> b]} { lappend vecs $b } }
    set seen {}
    set sum 0.0
    foreach g [lib::children $cell leakage_power] {
        set w [lib::attr $g when]
        set hit {}
        foreach b $vecs {
            set env {}
            foreach p $ins x [split $b ""] { dict set env $p $x }
            if {$w eq "" || [lexpr::value $w $env] eq "1"} { lappend hit $b }
        }
        if {![llength $hit]} { cmp::text_entry "leakage when $w" "an input vector" "none selected"; continue }
        lappend seen {*}$hit
        set sv [expr {[tcl::mathop::+ {*}[lmap b $hit { lindex [dict get $M leak/$b/total] 0 }]] / double([llength $hit])}]
        set lv [expr {[lib::attr $g value] * $ul}]
        cmp::entry "leakage when $w" leak $lv $sv [cmp::cols $lv "" ""]
    }
    foreach b $vecs {
        if {$b ni $seen} { cmp::text_entry "leakage state [join $ins ,]=$b" present absent }
        set sum [expr {$sum + [lindex [dict get $M leak/$b/total] 0]}]
    }
    set lc [lib::attr $cell cell_leakage_power]
    if {$lc eq ""} { cmp::text_entry cell_leakage_power present absent } elseif {[llength $vecs]} {
        set lv [expr {$lc * $ul}]
        cmp::entry "cell_leakage_power (mean of the input vectors)" leak $lv [expr {$sum / [llength $vecs]}] [cmp::cols $lv "" ""]
    }
}

# indep/bound.tcl: the corner-bound check. The block's timing is signed off at the Liberty corners of the corner
# table only (spec/corners.tcl: a row whose liberty is its own name); the other rows are simulation-only corners.
# This check says, for every simulation-only corner, whether the committed Liberty files bound its delays and output
# transitions: at every point p of every timing table (indep/sim.tcl at that corner, -only bound, the worst
# over the sensitising states, as the Liberty takes it; the points: the reference point 0.1 ns / 5 fF and the four
# corners of the region every Liberty corner allows, the first and last table slew x the first table load and the
# smallest max_capacitance of any Liberty corner, indep/points.tcl pts::bound_points), the slow side holds when
# sim(p) <= H + max(rel |H|, abs), H the largest Liberty value at p over every Liberty corner (bilinear in the
# Liberty's own tables, as STA reads them), the fast side when sim(p) >= F - max(rel |F|, abs), F the smallest;
# rel, abs: tolerances.tcl bound `corner` (5 %, 2 ps). A side's worst figure is the largest time by which a point
# lies beyond H (or short of F), with (sim - H) / |H| beside it (delays near or below 0 make the ratio large).
# Shares no code with char/.
#
#   tclsh indep/bound.tcl -views DIR -lib NAME -corners TABLE -out REPORT [-unmet unmet.tsv] PART...
#     PART      CELL:CORNER:FILE  the simulation of cell CELL (without the library prefix) at simulation-only corner
#               CORNER (indep/sim.tcl's figures, SI)
#     -views    the folder of the Liberty files <NAME>__<corner>.lib of every Liberty corner
#     -unmet    the one list of figures not yet met: each side of a corner that is not bounded must be a row there
#               whose figure reads "delays at <corner> (<slow|fast> side) ..." and whose measured column says
#               "worst <+x.x> ps" within UNMET_TOL (5 % or 2 ps) of this run's worst (the largest time by which a
#               simulated figure lies beyond the slowest, or short of the fastest, Liberty value at its point); a
#               row of that form for a side that is bounded is stale. Without -unmet the check only reports.
# Exit 0 when every side is bounded or listed as above (the report ends PASS), 1 otherwise (FAIL lines), 2 on bad
# input (a point not simulated, a corner that is not simulation-only, a missing Liberty).
# Limit cases: tests/cases/lib/bound.cases (tests/test_lib_indep_bound.sh).

set here [file dirname [file normalize [info script]]]
source [file join $here liberty.tcl]
source [file join $here points.tcl]
source [file join $here cornertab.tcl]
source [file join $here tolerances.tcl]

namespace eval bnd {
    # the reference point of the arc benches (indep/sim.tcl's SLEW and LOAD)
    variable REF {slew 1e-10 load 5e-15}
    # an unmet row's worst figure (ps) against this run's: within max(5 %, 2 ps)
    variable UNMET_TOL {0.05 2.0}
    variable LIBS
}

proc bnd::die {msg {code 2}} { puts stderr "bound.tcl: $msg"; exit $code }

proc bnd::read_meas {file} {
    if {![file readable $file]} { bnd::die "no simulation $file" }
    set M {}
    set f [open $file]
    foreach line [split [read $f] \n] {
        if {[llength $line] >= 2} { dict set M [lindex $line 0] [lrange $line 1 end] }
    }
    close $f
    return $M
}

# a Liberty table at a point given in SI axes (pts: slew, load)
proc bnd::at {L group coords} {
    set t [lib::table $L $group]
    set u [lib::units $L]
    set p {}
    foreach v [dict get $t vars] {
        set a [dict get $pts::axis $v]
        dict set p $v [expr {[dict get $coords $a] / [dict get $u [dict get $pts::unit $a]]}]
    }
    return [expr {[lib::eval_tdict $t $p] * [dict get $u time]}]
}

# the Liberty of cell (without the library prefix) at every Liberty corner: dict corner -> Liberty dict (cached)
proc bnd::libs {views lib T cell} {
    variable LIBS
    if {[info exists LIBS($cell)]} { return $LIBS($cell) }
    set out {}
    foreach c [ct::lib_corners $T] {
        set lf [file join $views ${lib}__$c.lib]
        if {![file readable $lf]} { bnd::die "no Liberty $lf" }
        set lb [lib::read $lf [list ${lib}__$cell]]
        if {![llength [lib::children $lb cell]]} { bnd::die "$lf has no cell ${lib}__$cell" }
        dict set out $c $lb
    }
    set LIBS($cell) $out
    return $out
}

# what the check reads of cell at simulation-only corner S: a list of {key kind what vals}, one per (delay or
# transition table, point): key the simulation's figure, vals dict Liberty corner -> the table's value there (s)
proc bnd::expected {views lib T cell S} {
    variable REF
    if {![dict exists $T $S]} { bnd::die "no corner $S in the corner table" }
    if {$S in [ct::lib_corners $T]} { bnd::die "$S is a Liberty corner (its own Liberty is compared by indep/compare.tcl)" }
    set Lc [bnd::libs $views $lib $T $cell]
    set cb [pts::bound_cap [dict values $Lc]]
    # the tables of every Liberty corner by key base; the points from the Liberty the simulation sampled
    set recs {}
    dict for {c Lb} $Lc {
        foreach r [pts::tables $Lb] {
            if {[dict get $r kind] in {delay transition}} { dict set recs [dict get $r base] $c [dict get $r group] }
        }
    }
    set Ls [dict get $Lc [ct::liberty $T $S]]
    set out {}
    foreach r [pts::tables $Ls] {
        if {[dict get $r kind] ni {delay transition}} continue
        set base [dict get $r base]
        set seen {}
        foreach co [pts::bound_points $Ls $cb $REF] {
            set key [pts::key [dict get $r kind] $base $co]
            if {$key in $seen} continue
            lappend seen $key
            set vals {}
            dict for {c Lb} $Lc {
                if {![dict exists $recs $base $c]} { bnd::die "$cell: the $c Liberty has no table $base" }
                dict set vals $c [bnd::at $Lb [dict get $recs $base $c] $co]
            }
            set what "$cell [dict get $r name] at [format %g [expr {[dict get $co slew] * 1e9}]] ns, [format %g [expr {[dict get $co load] * 1e15}]] fF"
            lappend out [list $key [dict get $r kind] $what $vals [expr {$co eq $REF}]]
        }
    }
    if {![llength $out]} { bnd::die "$cell: no delay or transition table" }
    return $out
}

proc bnd::main {argv} {
    variable UNMET_TOL
    array set opt {-views views -lib sky130_mz_ef -corners spec/corners.tcl -out "" -unmet ""}
    set parts {}
    while {[llength $argv]} {
        set argv [lassign $argv a]
        if {[string match -* $a]} {
            if {![info exists opt($a)] || ![llength $argv]} { bnd::die "unknown option or no value: $a (options: [array names opt])" }
            set argv [lassign $argv opt($a)]
        } else {
            if {![regexp {^([^:]+):([^:]+):(.+)$} $a -> c s f]} { bnd::die "part '$a': want CELL:CORNER:FILE" }
            lappend parts [list $c $s $f]
        }
    }
    if {$opt(-out) eq "" || ![llength $parts]} { bnd::die "usage: tclsh indep/bound.tcl -views DIR -lib NAME -corners TABLE -out REPORT \[-unmet FILE\] CELL:CORNER:FILE..." }
    if {[catch {ct::read $opt(-corners)} T]} { bnd::die $T }
    set libc [ct::lib_corners $T]
    set rel [dict get $tol::bounds corner rel]
    set abs [dict get $tol::bounds corner abs]

    # per corner and side: points seen, points past, the worst {figure what}
    set stat {}
    set lines {}
    set refl {}
    foreach p $parts {
        lassign $p cell S file
        set M [bnd::read_meas $file]
        foreach e [bnd::expected $opt(-views) $opt(-lib) $T $cell $S] {
            lassign $e key kind what vals isref
            if {![dict exists $M $key]} { bnd::die "$cell at $S: $key not simulated ($file)" }
            set sim [lindex [dict get $M $key] 0]
            lassign [lsort -real -stride 2 -index 1 -decreasing $vals] hic hi
            lassign [lsort -real -stride 2 -index 1 -increasing $vals] loc lo
            foreach side {slow fast} lim [list [expr {$hi + max($rel * abs($hi), $abs)}] [expr {$lo - max($rel * abs($lo), $abs)}]] \
                    ref [list $hi $lo] rc [list $hic $loc] {
                set miss [expr {$side eq "slow" ? $sim > $lim : $sim < $lim}]
                set ratio [expr {$ref != 0 ? 100.0 * ($sim - $ref) / abs($ref) : 0.0}]
                set k [list $S $side]
                if {![dict exists $stat $k]} { dict set stat $k [dict create n 0 past 0 worst {}] }
                dict set stat $k n [expr {[dict get $stat $k n] + 1}]
                if {$miss} { dict set stat $k past [expr {[dict get $stat $k past] + 1}] }
                # how far the simulation lies beyond the Liberty value on this side (ps; > 0: outside it)
                set d [expr {($side eq "slow" ? $sim - $ref : $ref - $sim) * 1e12}]
                set w [dict get $stat $k worst]
                if {$w eq "" || $d > [lindex $w 0]} {
                    dict set stat $k worst [list $d $ratio "$what (sim [format %.4f [expr {$sim * 1e9}]] ns, $rc [format %.4f [expr {$ref * 1e9}]] ns)"]
                }
                if {$miss} { lappend lines [format "past %-4s %s %s: sim %.4f ns, %s Liberty %.4f ns (%+.1f ps, %+.1f %%)" $side $S $what [expr {$sim * 1e9}] $rc [expr {$ref * 1e9}] $d $ratio] }
            }
            if {$isref} {
                set v [lmap c $libc { format "%s %.4f" $c [expr {[dict get $vals $c] * 1e9}] }]
                lappend refl [format "ref %s %s: sim %.4f ns | %s" $S $what [expr {$sim * 1e9}] [join $v " | "]]
            }
        }
    }

    # the unmet rows of this check
    set rows {}
    if {$opt(-unmet) ne ""} {
        if {![file readable $opt(-unmet)]} { bnd::die "no unmet list $opt(-unmet)" }
        set f [open $opt(-unmet)]
        foreach line [lrange [split [read $f] \n] 1 end] {
            set col [split $line \t]
            if {[regexp {^delays at (\S+) \((slow|fast) side\)} [lindex $col 0] -> c side]} {
                if {![regexp {worst ([+-]?[0-9.]+) ps} [lindex $col 2] -> w]} { set w "" }
                dict set rows [list $c $side] $w
            }
        }
        close $f
    }
    set out {}
    lappend out "# corner bound (indep/bound.tcl): delays and transitions at the simulation-only corners against every Liberty corner ([join $libc {, }])"
    lappend out "# a side holds when sim <= max(1+$rel x, +[expr {$abs * 1e12}] ps) the slowest Liberty (slow) and sim >= min(1-$rel x, -[expr {$abs * 1e12}] ps) the fastest (fast), at every simulated point"
    lappend out {*}$refl
    lappend out {*}$lines
    set bad 0
    lassign $UNMET_TOL urel uabs
    dict for {k s} $stat {
        lassign $k S side
        lassign [dict get $s worst] d ratio where
        set w [format %+.1f $d]
        set head "corner $S $side side:"
        set lib [expr {$side eq "slow" ? "slowest" : "fastest"}]
        if {[dict get $s past] == 0} {
            lappend out "$head bounded at [dict get $s n] points (closest: $w ps, [format %+.1f $ratio] % against the $lib Liberty: $where)"
            if {[dict exists $rows $k]} { lappend out "FAIL $head bounded, but unmet.tsv lists it (a stale row)"; set bad 1 }
        } else {
            lappend out "$head NOT BOUNDED: [dict get $s past] of [dict get $s n] points past; worst $w ps ([format %+.1f $ratio] %) beyond the $lib Liberty: $where"
            if {$opt(-unmet) eq ""} continue
            if {![dict exists $rows $k]} {
                lappend out "FAIL $head not bounded and not in unmet.tsv (want a row \"delays at $S ($side side) ...\" saying \"worst $w ps\")"; set bad 1
            } elseif {[dict get $rows $k] eq "" || abs([dict get $rows $k] - $d) > max($urel * abs($d), $uabs)} {
                lappend out "FAIL $head unmet.tsv says worst [expr {[dict get $rows $k] eq "" ? "nothing (no 'worst N ps')" : "[dict get $rows $k] ps"}], measured $w ps (apart by more than [expr {$urel * 100}] % or $uabs ps)"; set bad 1
            } else {
                lappend out "listed $head unmet.tsv says worst [dict get $rows $k] ps (measured $w ps)"
            }
        }
    }
    dict for {k w} $rows {
        if {![dict exists $stat $k]} { lappend out "FAIL unmet.tsv lists delays at [lindex $k 0] ([lindex $k 1] side), a corner this run did not check"; set bad 1 }
    }
    lappend out [expr {$bad ? "FAIL corner bound" : "PASS corner bound: every side bounded or listed in the unmet list"}]
    file mkdir [file dirname $opt(-out)]
    set f [open $opt(-out).tmp w]
    puts $f [join $out \n]
    close $f
    file rename -force $opt(-out).tmp $opt(-out)
    foreach l $out { if {[regexp {^(corner|FAIL|PASS|listed)} $l]} { puts $l } }
    exit $bad
}

if {[info script] eq $::argv0} { bnd::main $argv }

# indep/peer.tcl: the cell beside its hd and hs peers (the peers of its description), tt corner.
#   tclsh indep/peer.tcl -lib OURS.lib -cell NAME -desc cells/<cell>/cell.tcl -lef OURS.lef -hd HD.lib -hs HS.lib
#                        -peers peer_table.md -out peer.md [-report FILE] [-libs "LIB ..."]   (unknown options: exit 2)
# The description's peers: the hd and hs cells, the arcs set side by side, optionally a setup pair, the targets
# (sites, stretch sites, leakage as a fraction of the hs peer's) and a note (cells/README.md). Per arc: delays and the
# output's internal energy per transition; per input pin of the arcs and setup pair: the input capacitance.
# An arc's delays are the max over its timing groups of one kind, never mixed: a data arc's over the groups that are
# not three-state (combinational and the other timing_types); an arc from an enable pin (one with three_state_enable or
# _disable groups, on each side alike) gives two rows, enable over its three_state_enable groups and disable over its
# three_state_disable groups (cell_rise 0->Z, cell_fall 1->Z); a pin with both data and three-state groups, or with
# three-state groups of one kind only, is refused (FAIL).
# Figures at input slew 0.1 ns and load 0.005 pF (bilinear, as the other views), and at the hs peer's load point in
# the shared peer table (its "load used pF" column, unrounded from arcs.csv beside the table; ebufn_2 9.52 fF) where
# that is not 0.005 pF; setup at 0.1 ns on both pins. Kit figures are read from the kit Liberty files with the same
# reader and interpolation and cross-checked against the shared peer table, each kit cell at its own load point there
# (delays and setup within 0.5 ps, internal energy of the table's arc 0.05 fJ, area one unit of the table's last digit,
# leakage 0.00005 nW, pin counts equal: the table prints 3, 4, 2 and 4 decimals); a listed arc's kind must be the
# timing_type arcs.csv gives for its row. Exit 1 when a cross-check fails. Targets are reported met/unmet (an unmet
# target does not fail the run): sites, stretch sites, leakage, and for a cell of class three_state each data arc's
# rise and fall at the hs peer's load point against the hs peer's there.
# -libs: the cell's Liberty of every corner (the views, one file per corner, in the table's column order): a second
# table, the cell alone at each corner, its corner read from each file's library name (<lib>__<corner>): per output
# and related pin the delays of each kind (as above) at 0.1 ns / 5 fF; each constraint group's rise / fall at its
# table's smallest slews (setup, hold) or at every slew of its one-dimensional table (min_pulse_width); each output's
# max_capacitance; each input's capacitance (rise / fall) and an output's own (a three-state output's off-state
# load); cell_leakage_power (the mean) and the smallest and largest state. The cell's README quotes none of these
# figures: it points here, and this file is regenerated and compared (tests/test_lib_peer.sh). A file without the
# cell, two files of one corner or a file whose library name names no corner is refused (FAIL).

set here [file dirname [file normalize [info script]]]
source [file join $here liberty.tcl]
source [file join $here opts.tcl]
source [file join $here desc.tcl]

# unknown options and missing required ones are refused (exit 2)
foreach {k v} [opts::parse $argv [set pdef {lib "" cell "" desc "" lef "" hd "" hs "" peers "" out "" report "" libs ""}] [opts::usage peer.tcl $pdef] {lib cell desc hd hs peers out}] { set o(-$k) $v }
set slew 0.1
# the reference load of the views (pF)
set load 0.005
set site_w 0.48
set site_h 3.33
# the peer table's printed precision: delays (ns), energy (pJ) and loads (pF) to 3, 4 and 4 decimals, half a unit
set tol_delay 0.0005
set tol_energy 0.00005
set tol_load 0.00005

proc refuse {msg} { puts "FAIL peer: $msg"; exit 1 }

# the peers of the description (cells/<cell>/cell.tcl, read by indep/desc.tcl): the hd and hs cells, the arcs to set
# side by side {ours-from ours-to peer-from peer-to}, optionally the setup pair {data enable peer-data peer-enable},
# the targets (sites, sites_stretch, leakage as a fraction of the hs peer's) and a note
if {[catch {desc::read $o(-desc)} D]} { opts::refuse "-desc: $D" [opts::usage peer.tcl $pdef] }
if {[dict get $D name] ne $o(-cell)} { opts::refuse "-desc $o(-desc) describes [dict get $D name], not $o(-cell)" [opts::usage peer.tcl $pdef] }
if {![dict exists $D peers]} { refuse "$o(-desc) names no peers" }
set CLASS [dict get $D class]
set PEERS [dict get $D peers]
foreach k {hd hs arcs} { if {![dict exists $PEERS $k]} { refuse "$o(-desc): peers has no $k" } }
set ARCS [dict get $PEERS arcs]
set SETUP [expr {[dict exists $PEERS setup] ? [dict get $PEERS setup] : ""}]

# an arc {ours-from ours-to peer-from peer-to [unlisted]}: "unlisted" when the shared peer table has no row for it (the
# kit figure is then read from the kit Liberty alone, not cross-checked); any other fifth word is refused
foreach a $ARCS {
    if {[llength $a] ni {4 5} || ([llength $a] == 5 && [lindex $a 4] ne "unlisted")} {
        refuse "$o(-desc): peers arc '$a' is not {from to peer-from peer-to \[unlisted\]}"
    }
}
# the input pins set side by side (input capacitance): each arc's from pin and the setup pair, ours -> the peer's
set CAPPINS {}
foreach a $ARCS { if {![dict exists $CAPPINS [lindex $a 0]]} { dict set CAPPINS [lindex $a 0] [lindex $a 2] } }
if {$SETUP ne ""} {
    foreach {x y} [list [lindex $SETUP 0] [lindex $SETUP 2] [lindex $SETUP 1] [lindex $SETUP 3]] {
        if {![dict exists $CAPPINS $x]} { dict set CAPPINS $x $y }
    }
}
set HD [dict get $PEERS hd]; set HS [dict get $PEERS hs]
# the peer's short name, as the peer table writes it (dlxtp_1)
regsub {^.*__} $HD {} HDS; regsub {^.*__} $HS {} HSS

# --- the shared peer table, read first: it gives each kit cell's load point
set fails {}
set checks {}
set pt $o(-peers)
if {![file exists $pt]} { refuse "no peer table $pt" }
set f [open $pt r]; set md [read $f]; close $f
# the rows of one kit cell, each a list of its columns
proc table_rows {lib short} {
    global md
    set out {}
    foreach line [split $md \n] {
        set cols [lmap x [split [string trim $line |] |] {string trim $x}]
        if {[lindex $cols 0] eq $lib && [lindex $cols 1] eq $short} { lappend out $cols }
    }
    return $out
}
# an arc row's label "<from>-><to>", perhaps followed by a remark ("S->X (max of 2 arcs)"): the listed arc's index or -1
proc arc_of_label {c2} {
    global ARCS
    set k 0
    foreach a $ARCS {
        set label "[lindex $a 2]->[lindex $a 3]"
        if {[lindex $a 4] ne "unlisted" && ($c2 eq $label || [string match "$label *" $c2])} { return $k }
        incr k
    }
    return -1
}
# arcs.csv beside the table: per (lib, kit cell, arc) of its cell_rise rows the timing_type and the unrounded load
set CSV {}
set csvf [file join [file dirname $pt] arcs.csv]
if {[file exists $csvf]} {
    set f [open $csvf r]; set rows [lrange [split [read $f] \n] 1 end]; close $f
    foreach line $rows {
        lassign [split $line ,] lib cell arc tt - - tab ld
        if {$tab eq "cell_rise"} { dict set CSV $lib,$cell,$arc [list $tt $ld] }
    }
}
# the load point of a kit cell: the "load used pF" of its listed arc rows (one for the cell), from arcs.csv when it
# has them (within the table's printed digits); the reference load when the table has no such row (that is a
# failure of the cross-check below)
proc table_load {lib short full} {
    global CSV load fails tol_load
    set loads {}
    foreach cols [table_rows $lib $short] {
        if {[arc_of_label [lindex $cols 2]] < 0 || ![regexp {^[0-9.]+$} [lindex $cols 5]]} continue
        set ld [lindex $cols 5]
        regsub { .*} [lindex $cols 2] {} arc
        if {[dict exists $CSV $lib,$full,$arc]} {
            set x [lindex [dict get $CSV $lib,$full,$arc] 1]
            if {abs($x - $ld) > $tol_load + 1e-12} { lappend fails "$lib $short $arc: arcs.csv load $x pF vs peer table $ld" } else { set ld $x }
        }
        lappend loads $ld
    }
    if {![llength $loads]} { return $load }
    if {[llength [lsort -unique -real $loads]] > 1} { lappend fails "$lib $short: its arc rows are at different loads ($loads)" }
    return [lindex $loads 0]
}
# the evaluation points (load, pF): the reference, the hs peer's (each side, the report), the hd peer's (the hd cross-check)
set LOADS [dict create ref $load hs [table_load hs $HSS $HS] hd [table_load hd $HDS $HD]]

# an arc's timing groups by kind: {data GROUPS} or {enable GROUPS disable GROUPS} (see the header)
proc arc_kinds {c cellname from to} {
    set data {}; set en {}; set dis {}
    foreach g [lib::timings [lib::pin $c $to] $from] {
        switch -- [lib::attr $g timing_type combinational] {
            three_state_enable  { lappend en $g }
            three_state_disable { lappend dis $g }
            default             { lappend data $g }
        }
    }
    set what "$cellname $from -> $to"
    if {![llength $en] && ![llength $dis]} {
        if {![llength $data]} { refuse "$what: no timing group" }
        return [list data $data]
    }
    if {[llength $data]} { refuse "$what: both data and three-state timing groups (not handled)" }
    if {![llength $en]} { refuse "$what: three_state_disable groups but no three_state_enable group" }
    if {![llength $dis]} { refuse "$what: three_state_enable groups but no three_state_disable group" }
    return [list enable $en disable $dis]
}

# figures of one cell: each arc {from to} (delays per kind of its groups, the max over them; internal energy of the
# output's rise and fall: the max over the output's internal_power groups of that related pin), at every point of
# LOADS; the setup of data against the enable falling (when a pair is given), input capacitances (rise, fall), area,
# leakage, pin counts. side: 0 ours, 2 the peer's (index into the arc lists)
proc figures {L cellname side} {
    global slew load LOADS ARCS SETUP CAPPINS
    set c [lib::cell $L $cellname]
    set f [dict create area [lib::attr $c area] leak [lib::attr $c cell_leakage_power]]
    set k 0
    foreach a $ARCS {
        lassign [lrange $a $side [expr {$side + 1}]] from to
        set kinds [arc_kinds $c $cellname $from $to]
        dict set f arc$k/kinds [dict keys $kinds]
        dict for {pn ld} $LOADS {
            set P [lib::point $slew $ld]
            dict for {kind groups} $kinds {
                foreach t {cell_rise cell_fall} {
                    set m ""
                    foreach g $groups {
                        if {[llength [lib::children $g $t]]} {
                            set v [lib::eval_table $L [lib::child $g $t] $P]
                            set m [expr {$m eq "" ? $v : max($m, $v)}]
                        }
                    }
                    if {$m eq ""} { refuse "$cellname $from -> $to: no $t in its $kind groups" }
                    dict set f arc$k/$kind/$pn/$t $m
                }
            }
            foreach t {rise_power fall_power} {
                set m ""
                foreach g [lib::children [lib::pin $c $to] internal_power] {
                    if {[lib::attr $g related_pin] ne $from || ![llength [lib::children $g $t]]} continue
                    set v [lib::eval_table $L [lib::child $g $t] $P]
                    set m [expr {$m eq "" ? $v : max($m, $v)}]
                }
                dict set f arc$k/$pn/$t $m
            }
        }
        incr k
    }
    dict for {ours peer} $CAPPINS {
        set pn [expr {$side == 0 ? $ours : $peer}]
        set pin [lib::pin $c $pn]
        foreach t {capacitance rise_capacitance fall_capacitance} { dict set f cap/$ours/$t [lib::attr $pin $t] }
    }
    if {$SETUP ne ""} {
        lassign [lrange $SETUP $side [expr {$side + 1}]] data en
        set P [lib::point $slew $load]
        foreach t {rise_constraint fall_constraint} {
            set m -1e9
            foreach g [lib::timings [lib::pin $c $data] $en setup_falling] { set m [expr {max($m, [lib::eval_table $L [lib::child $g $t] $P])}] }
            dict set f setup/$t $m
        }
    }
    dict set f sig [llength [lib::children $c pin]]
    dict set f tot [expr {[llength [lib::children $c pin]] + [llength [lib::children $c pg_pin]]}]
    return $f
}

set ours [figures [lib::read $o(-lib) [list $o(-cell)]] $o(-cell) 0]
set hd [figures [lib::read $o(-hd) $HD] $HD 2]
set hs [figures [lib::read $o(-hs) $HS] $HS 2]
# an arc is of one kind on every side: a data arc beside a data arc, an enable pin's beside an enable pin's
set k 0
foreach a $ARCS {
    foreach {side fig} [list hd $hd hs $hs] {
        if {[dict get $fig arc$k/kinds] ne [dict get $ours arc$k/kinds]} {
            refuse "arc [lindex $a 0] -> [lindex $a 1]: ours of kind [dict get $ours arc$k/kinds], the $side peer's [lindex $a 2] -> [lindex $a 3] of kind [dict get $fig arc$k/kinds]"
        }
    }
    incr k
}

# LEF size of our cell
set lefw ""; set lefh ""
if {$o(-lef) ne "" && [file exists $o(-lef)]} {
    set f [open $o(-lef) r]; set t [read $f]; close $f
    regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $t -> lefw lefh
}

# --- cross-check of the kit figures against the shared peer table, each kit cell at its own load point there
proc xcheck {what mine table tol} {
    global fails checks
    set ok [expr {abs($mine - $table) <= $tol + 1e-9}]
    lappend checks [format "  %-34s ours %10.5f  table %10.5f  %s" $what $mine $table [expr {$ok ? "ok" : "FAIL"}]]
    if {!$ok} { lappend fails "$what: $mine vs peer table $table" }
}
foreach {lib fig short full} [list hd $hd $HDS $HD hs $hs $HSS $HS] {
    set found 0
    foreach cols [table_rows $lib $short] {
        set c2 [lindex $cols 2]
        if {[regexp {^([0-9.]+)=?$} $c2 -> area]} {
            # the table prints areas to 4 significant digits, most rounded but some cut (hd mux4_1 26.2752 as 26.27):
            # within one unit of its last printed digit
            set ulp [expr {[string first . $area] < 0 ? 1.0 : pow(10, -([string length $area] - [string first . $area] - 1))}]
            xcheck "$lib area" [dict get $fig area] $area $ulp
            lassign [split [lindex $cols 4] /] s t
            if {$s != [dict get $fig sig] || $t != [dict get $fig tot]} { lappend fails "$lib pins $s/$t vs [dict get $fig sig]/[dict get $fig tot]" }
            lappend checks "  $lib pins signal/total ours [dict get $fig sig]/[dict get $fig tot] table $s/$t"
            incr found
        } elseif {[regexp {^([0-9.]+) / } $c2 -> lk]} {
            xcheck "$lib leakage (cell)" [dict get $fig leak] $lk 0.00005
            # the internal energy of the table's arc, when it is one of ours
            set k [arc_of_label [lindex $cols 3]]
            if {$k >= 0} {
                lassign [split [lindex $cols 4] /] r fl
                xcheck "$lib [lindex $cols 3] energy rise" [dict get $fig arc$k/$lib/rise_power] [string trim $r] $tol_energy
                xcheck "$lib [lindex $cols 3] energy fall" [dict get $fig arc$k/$lib/fall_power] [string trim $fl] $tol_energy
            }
            incr found
        } elseif {[set k [arc_of_label $c2]] >= 0} {
            # an arc row: a data arc's figure, or an enable pin's enable row
            regsub { .*} $c2 {} label
            set kind [lindex [dict get $fig arc$k/kinds] 0]
            if {[dict exists $CSV $lib,$full,$label]} {
                set tt [lindex [dict get $CSV $lib,$full,$label] 0]
                set want [expr {$tt eq "three_state_enable" ? "enable" : ($tt eq "three_state_disable" ? "disable" : "data")}]
                if {$want ne $kind} { lappend fails "$lib $label: the table's row is $tt, the figure read is the $kind kind" }
            }
            lassign [split [lindex $cols 3] /] r fl
            set at [format "%g fF" [expr {[dict get $LOADS $lib] * 1000}]]
            xcheck "$lib $label rise ($kind, $at)" [dict get $fig arc$k/$kind/$lib/cell_rise] [string trim $r] $tol_delay
            xcheck "$lib $label fall ($kind, $at)" [dict get $fig arc$k/$kind/$lib/cell_fall] [string trim $fl] $tol_delay
            incr found
        }
    }
    set want 2
    foreach a $ARCS { if {[lindex $a 4] ne "unlisted"} { incr want } }
    if {$found < $want} { lappend fails "$lib $short: only $found of $want rows found in $pt" }
    # setup: constraints.csv beside the table (bilinear column)
    set csv [file join [file dirname $pt] constraints.csv]
    if {[file exists $csv]} {
        set f [open $csv r]; set rows [split [read $f] \n]; close $f
        foreach line $rows {
            set c [split $line ,]
            if {$SETUP eq "" || [lindex $c 0] ne $lib || [lindex $c 1] ne $full || [lindex $c 3] ne "setup_falling"} continue
            xcheck "$lib setup [lindex $c 4]" [dict get $fig setup/[lindex $c 4]] [lindex $c 7] $tol_delay
        }
    }
}

# --- targets
proc ps {x} { format %.1f [expr {$x * 1000}] }
proc ff {x} { format %g [expr {$x * 1000}] }
set site_area [expr {$site_w * $site_h}]
set area [dict get $ours area]
set sites [expr {$lefw ne "" ? round($lefw / $site_w) : round($area / $site_area)}]
set hs_leak [dict get $hs leak]
set targets {}
if {[dict exists $PEERS sites]} {
    set n [dict get $PEERS sites]
    lappend targets [list [format "area <= %.2f um^2 (%d sites)" [expr {$n * $site_area}] $n] [format "%.4f um^2, %d sites" $area $sites] [expr {$sites <= $n}]]
}
if {[dict exists $PEERS sites_stretch]} {
    set n [dict get $PEERS sites_stretch]
    lappend targets [list [format "area stretch <= %.2f um^2 (%d sites)" [expr {$n * $site_area}] $n] [format "%.4f um^2, %d sites" $area $sites] [expr {$sites <= $n}]]
}
if {[dict exists $PEERS leakage]} {
    set x [dict get $PEERS leakage]
    set leak_target [expr {$x * $hs_leak}]
    lappend targets [list [format "leakage <= %s x hs %s (%.4f nW)" $x $HSS $leak_target] [format "%.4f nW" [dict get $ours leak]] [expr {[dict get $ours leak] <= $leak_target}]]
}
# a three-state cell: each data arc no slower than the hs peer's at the hs peer's load point
if {$CLASS eq "three_state"} {
    set k 0
    foreach a $ARCS {
        lassign $a f t pf pt
        if {[dict get $ours arc$k/kinds] eq "data"} {
            set r [dict get $ours arc$k/data/hs/cell_rise]; set fl [dict get $ours arc$k/data/hs/cell_fall]
            set hr [dict get $hs arc$k/data/hs/cell_rise]; set hf [dict get $hs arc$k/data/hs/cell_fall]
            lappend targets [list [format "%s -> %s rise / fall <= hs %s %s -> %s at %s ns / %s fF (%s / %s ps)" $f $t $HSS $pf $pt $slew \
                [ff [dict get $LOADS hs]] [ps $hr] [ps $hf]] [format "%s / %s ps" [ps $r] [ps $fl]] [expr {$r <= $hr && $fl <= $hf}]]
        }
        incr k
    }
}

# --- markdown
set L {}
regsub {^.*__} $o(-cell) {} OURS
# the points the report shows: the reference load, and the hs peer's load point where it is another
set SHOW [list ref]
if {abs([dict get $LOADS hs] - $load) > 1e-12} { lappend SHOW hs }
set at_hs [format "the hs %s's load point in the shared peer table (%s fF)" $HSS [ff [dict get $LOADS hs]]]
lappend L "# $o(-cell) beside the kit's $HDS (hd) and $HSS (hs) (tt_025C_1v80)"
lappend L ""
lappend L "Generated by \`make peer\` (indep/peer.tcl) from the Liberty files and the peers of the cell's description; do not edit."
# the method, one paragraph wrapped at the width of the other reports
set para "Delays and internal energy at input slew $slew ns and load [ff $load] fF[expr {"hs" in $SHOW ? ", and at $at_hs" : ""}],\
    bilinear interpolation in each Liberty's tables. Per arc the max over its timing groups of one kind: a data arc's over\
    the groups that are not three-state; an enable pin's enable row over its three_state_enable groups, its disable row\
    (cell_rise 0->Z / cell_fall 1->Z) over its three_state_disable groups[expr {$SETUP ne "" ? ". Setup at $slew ns on both pins" : ""}].\
    Kit figures cross-checked against shared/peers/peer_table.md[expr {$SETUP ne "" ? " and constraints.csv" : ""}], each at\
    its own load point there (hd [ff [dict get $LOADS hd]] fF, hs [ff [dict get $LOADS hs]] fF):\
    [expr {[llength $fails] ? "MISMATCH" : "agree"}]."
# a paragraph wrapped at the width of the other reports (118)
proc wrap {para} {
    set out {}
    set line ""
    foreach w [regexp -all -inline {\S+} $para] {
        if {$line ne "" && [string length "$line $w"] > 118} { lappend out $line; set line $w } else { set line [string trim "$line $w"] }
    }
    lappend out $line
    return $out
}
lappend L {*}[wrap $para]
lappend L ""
lappend L "| figure | $OURS | hd $HDS | hs $HSS |"
lappend L "|---|---|---|---|"
lappend L [format "| area um^2 (sites of 0.48 x 3.33) | %.4f (%d) | %.4f | %.4f |" $area $sites [dict get $hd area] [dict get $hs area]]
proc arclabel {a} {
    lassign $a f t pf pt
    set lab [expr {$f eq $pf ? "$f" : "$f/$pf"}]
    append lab " -> [expr {$t eq $pt ? $t : "$t/$pt"}]"
}
set kindlab {data "rise / fall" enable "enable rise / fall" disable "disable 0->Z / 1->Z"}
foreach pn $SHOW {
    set where [expr {$pn eq "ref" ? "" : " at [ff [dict get $LOADS $pn]] fF"}]
    set k 0
    foreach a $ARCS {
        set lab [arclabel $a]
        if {[lindex $a 4] eq "unlisted"} { append lab " (kit: not in the peer table)" }
        foreach kind [dict get $ours arc$k/kinds] {
            set cells {}
            foreach fig [list $ours $hd $hs] {
                lappend cells [format "%s / %s" [ps [dict get $fig arc$k/$kind/$pn/cell_rise]] [ps [dict get $fig arc$k/$kind/$pn/cell_fall]]]
            }
            lappend L [format "| %s %s ps%s | %s | %s | %s |" $lab [dict get $kindlab $kind] $where {*}$cells]
        }
        incr k
    }
}
foreach pn $SHOW {
    set where [expr {$pn eq "ref" ? "" : " at [ff [dict get $LOADS $pn]] fF"}]
    set k 0
    foreach a $ARCS {
        set cells {}
        foreach fig [list $ours $hd $hs] {
            set r [dict get $fig arc$k/$pn/rise_power]; set fl [dict get $fig arc$k/$pn/fall_power]
            lappend cells [expr {$r eq "" ? "-" : [format "%s / %s" [ps $r] [ps $fl]]}]
        }
        lappend L [format "| %s internal energy, output rise / fall fJ%s | %s | %s | %s |" [arclabel $a] $where {*}$cells]
        incr k
    }
}
dict for {x y} $CAPPINS {
    set lab [expr {$x eq $y ? $x : "$x/$y"}]
    set cells {}
    foreach fig [list $ours $hd $hs] {
        set c [dict get $fig cap/$x/capacitance]; set r [dict get $fig cap/$x/rise_capacitance]; set fl [dict get $fig cap/$x/fall_capacitance]
        lappend cells [expr {$r eq "" ? [format %s [ps $c]] : [format "%s (r %s / f %s)" [ps $c] [ps $r] [ps $fl]]}]
    }
    lappend L [format "| %s input capacitance fF | %s | %s | %s |" $lab {*}$cells]
}
if {$SETUP ne ""} {
    lappend L [format "| setup (data vs enable falling) rise / fall ps | %s / %s | %s / %s | %s / %s |" \
        [ps [dict get $ours setup/rise_constraint]] [ps [dict get $ours setup/fall_constraint]] \
        [ps [dict get $hd setup/rise_constraint]] [ps [dict get $hd setup/fall_constraint]] \
        [ps [dict get $hs setup/rise_constraint]] [ps [dict get $hs setup/fall_constraint]]]
}
lappend L [format "| pins signal / total | %d / %d | %d / %d | %d / %d |" [dict get $ours sig] [dict get $ours tot] \
    [dict get $hd sig] [dict get $hd tot] [dict get $hs sig] [dict get $hs tot]]
lappend L [format "| leakage nW (cell_leakage_power) | %.4f | %.4f | %.4f |" [dict get $ours leak] [dict get $hd leak] [dict get $hs leak]]
lappend L ""
lappend L "| target | measured | status |"
lappend L "|---|---|---|"
foreach t $targets {
    lassign $t what got ok
    lappend L "| $what | $got | [expr {$ok ? "met" : "UNMET"}] |"
}
if {[dict exists $PEERS note]} {
    lappend L ""
    foreach l [split [dict get $PEERS note] \n] { lappend L [string trim $l] }
}

# --- the cell alone at every Liberty corner (-libs)
proc fF2 {x} { format %.2f [expr {$x * 1000}] }
# rows of one corner's Liberty: an ordered dict label -> text
proc corner_rows {L c cellname} {
    global slew load
    set P [lib::point $slew $load]
    set R [dict create]
    set kindlab {data "rise / fall" enable "enable rise / fall" disable "disable 0->Z / 1->Z"}
    # delays: per output and related pin, the max over the groups of each kind
    foreach p [lib::children $c pin] {
        if {[lib::attr $p direction] ne "output"} continue
        set O [lib::name $p]
        set rel {}
        foreach g [lib::children $p timing] { if {[lib::attr $g related_pin] ni $rel} { lappend rel [lib::attr $g related_pin] } }
        foreach r $rel {
            dict for {kind groups} [arc_kinds $c $cellname $r $O] {
                set v {}
                foreach t {cell_rise cell_fall} {
                    set m ""
                    foreach g $groups {
                        if {![llength [lib::children $g $t]]} continue
                        set x [lib::eval_table $L [lib::child $g $t] $P]
                        set m [expr {$m eq "" ? $x : max($m, $x)}]
                    }
                    lappend v [expr {$m eq "" ? "-" : [ps $m]}]
                }
                dict set R "$r -> $O [dict get $kindlab $kind] ps" [join $v " / "]
            }
        }
    }
    # constraints on the input pins: per (pin, related pin, timing_type) the max over its groups
    foreach p [lib::children $c pin] {
        if {[lib::attr $p direction] ne "input"} continue
        set N [lib::name $p]
        set keys {}
        foreach g [lib::children $p timing] {
            set k [list [lib::attr $g related_pin] [lib::attr $g timing_type combinational]]
            if {$k ni $keys} { lappend keys $k }
        }
        foreach k $keys {
            lassign $k r tt
            set groups [lib::timings $p $r $tt]
            # per table the max over the groups, entry by entry: {table {idx1 idx2 values}}
            set tabs [dict create]
            foreach t {rise_constraint fall_constraint} {
                foreach g $groups {
                    if {![llength [lib::children $g $t]]} continue
                    set T [lib::table $L [lib::child $g $t]]
                    set one [expr {[llength [dict get $T vars]] == 1}]
                    # one dimension (min_pulse_width): every slew; two: the smallest slews
                    set vals [expr {$one ? [lindex [dict get $T rows] 0] : [list [lindex [dict get $T rows] 0 0]]}]
                    if {[dict exists $tabs $t]} { set vals [lmap a [lindex [dict get $tabs $t] 2] b $vals {expr {max($a, $b)}}] }
                    dict set tabs $t [list [dict get $T idx1] [expr {$one ? "" : [dict get $T idx2]}] $vals]
                }
            }
            if {![dict size $tabs]} continue
            lassign [lindex [dict values $tabs] 0] i1 i2
            if {$i2 ne ""} {
                # setup, hold: rise / fall at (related slew, constrained slew) = the first index values
                set v [lmap t {rise_constraint fall_constraint} {expr {[dict exists $tabs $t] ? [ps [lindex [dict get $tabs $t] 2 0]] : "-"}}]
                dict set R "$N $tt vs $r rise / fall ps at the smallest slews ($r [format %g [lindex $i1 0]], $N [format %g [lindex $i2 0]] ns)" [join $v " / "]
            } else {
                dict for {t x} $tabs {
                    dict set R "$N $tt vs $r ($t) ps at $r slews [join [lmap y [lindex $x 0] {format %g $y}] { / }] ns" [join [lmap y [lindex $x 2] {ps $y}] " / "]
                }
            }
        }
    }
    foreach p [lib::children $c pin] {
        set N [lib::name $p]
        if {[lib::attr $p direction] eq "output" && [lib::attr $p max_capacitance] ne ""} {
            dict set R "$N max_capacitance fF" [format %.1f [expr {[lib::attr $p max_capacitance] * 1000}]]
        }
    }
    foreach p [lib::children $c pin] {
        set N [lib::name $p]
        if {[lib::attr $p capacitance] eq ""} continue
        set lab [expr {[lib::attr $p direction] eq "input" ? "$N input capacitance fF" : ([lib::attr $p three_state] ne "" ? "$N off-state capacitance fF" : "$N capacitance fF")}]
        set r [lib::attr $p rise_capacitance]; set f [lib::attr $p fall_capacitance]
        dict set R $lab [expr {$r eq "" ? [fF2 [lib::attr $p capacitance]] : "[fF2 [lib::attr $p capacitance]] (r [fF2 $r] / f [fF2 $f])"}]
    }
    set st [lsort -real [lmap g [lib::children $c leakage_power] {lib::attr $g value}]]
    dict set R "leakage nW: cell_leakage_power (the mean); smallest - largest state" \
        [format "%.4f; %s" [lib::attr $c cell_leakage_power] [expr {[llength $st] ? [format "%.4f - %.4f (%d states)" [lindex $st 0] [lindex $st end] [llength $st]] : "-"}]]
    return $R
}
if {$o(-libs) ne ""} {
    set CORNERS {}
    set CR [dict create]
    foreach f $o(-libs) {
        if {![file exists $f]} { refuse "-libs: no file $f" }
        # the corner from the library's name, read before the cell
        set h [open $f r]; set head [read $h 100000]; close $h
        regexp {library\s*\(\s*"?([^")\s]+)} $head -> lname
        if {![info exists lname] || ![regexp {__([a-z]+_[n0-9]+C_[0-9]v[0-9]+)$} $lname -> corner]} {
            refuse "-libs: $f: its library's name names no corner (<lib>__<corner>)"
        }
        unset lname
        if {$corner in $CORNERS} { refuse "-libs: two files of corner $corner" }
        if {[catch {lib::read $f [list $o(-cell)]} Lc] || [catch {lib::cell $Lc $o(-cell)} cc]} { refuse "-libs: $f holds no cell $o(-cell)" }
        lappend CORNERS $corner
        dict set CR $corner [corner_rows $Lc $cc $o(-cell)]
    }
    set labels {}
    foreach k $CORNERS { foreach lab [dict keys [dict get $CR $k]] { if {$lab ni $labels} { lappend labels $lab } } }
    lappend L ""
    lappend L "## $OURS at every Liberty corner (views)"
    lappend L ""
    lappend L {*}[wrap "Each Liberty corner's file alone (no kit cell), input slew $slew ns and load [ff $load] fF, bilinear:\
        per output and related pin the delays of each kind as above (max over its groups); a constraint at its table's\
        smallest slews, min_pulse_width at every slew of its table; each output's max_capacitance; each pin's\
        capacitance (rise / fall; a three-state output's is its own load on the net while off); leakage:\
        cell_leakage_power (the mean over the states) and the smallest and largest state. The cell's README quotes\
        none of these: it points here."]
    lappend L ""
    lappend L "| figure | [join $CORNERS { | }] |"
    lappend L "|[string repeat ---| [expr {[llength $CORNERS] + 1}]]"
    foreach lab $labels {
        set cells {}
        foreach k $CORNERS { lappend cells [expr {[dict exists $CR $k $lab] ? [dict get $CR $k $lab] : "-"}] }
        lappend L "| $lab | [join $cells { | }] |"
    }
}
set text [join $L \n]
file mkdir [file dirname $o(-out)]
set f [open $o(-out) w]; puts $f $text; close $f

set rpt "peer: $o(-out)\n[join $checks \n]\n"
foreach t $targets { lassign $t what got ok; append rpt "  target $what: $got [expr {$ok ? "met" : "UNMET"}]\n" }
append rpt [expr {[llength $fails] ? "FAIL: [join $fails {; }]" : "PASS: kit figures agree with the peer table"}]
if {$o(-report) ne ""} { file mkdir [file dirname $o(-report)]; set f [open $o(-report) w]; puts $f $rpt; close $f }
puts $rpt
exit [expr {[llength $fails] ? 1 : 0}]

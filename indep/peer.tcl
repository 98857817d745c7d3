# indep/peer.tcl: the cell beside the kit's transparent latches (hd and hs dlxtp_1), tt corner.
#   tclsh indep/peer.tcl -lib OURS.lib -cell NAME -lef OURS.lef -hd HD.lib -hs HS.lib
#                        -peers peer_table.md -out peer.md [-report FILE]   (unknown options: exit 2)
# Figures at input slew 0.1 ns and load 0.005 pF (bilinear, as the other views); setup at 0.1 ns on
# both pins. Kit figures are read from the kit Liberty files with the same reader and interpolation
# and cross-checked against the shared peer table (delays and setup within 0.5 ps, area 0.005 um^2,
# leakage 0.00005 nW, pin counts equal: the table prints 3, 2 and 4 decimals). Exit 1 when a
# cross-check fails. Targets are reported met/unmet (an unmet target does not fail the run).

set here [file dirname [file normalize [info script]]]
source [file join $here liberty.tcl]
source [file join $here opts.tcl]

# unknown options and missing required ones are refused (exit 2)
foreach {k v} [opts::parse $argv [set pdef {lib "" cell "" lef "" hd "" hs "" peers "" out "" report ""}] [opts::usage peer.tcl $pdef] {lib cell hd hs peers out}] { set o(-$k) $v }
set slew 0.1
set load 0.005
set P [lib::point $slew $load]
set site_w 0.48
set site_h 3.33

# figures of one latch cell: data pin, enable pin
proc figures {L cellname data en} {
    global P
    set c [lib::cell $L $cellname]
    set q [lib::pin $c Q]
    set f [dict create area [lib::attr $c area] leak [lib::attr $c cell_leakage_power]]
    foreach {key rel tt} [list d $data combinational e $en rising_edge] {
        foreach t {cell_rise cell_fall} {
            set m -1e9
            foreach g [lib::timings $q $rel $tt] { set m [expr {max($m, [lib::eval_table $L [lib::child $g $t] $P])}] }
            dict set f $key/$t $m
        }
    }
    set dp [lib::pin $c $data]
    foreach t {rise_constraint fall_constraint} {
        set m -1e9
        foreach g [lib::timings $dp $en setup_falling] { set m [expr {max($m, [lib::eval_table $L [lib::child $g $t] $P])}] }
        dict set f setup/$t $m
    }
    dict set f sig [llength [lib::children $c pin]]
    dict set f tot [expr {[llength [lib::children $c pin]] + [llength [lib::children $c pg_pin]]}]
    return $f
}

set ours [figures [lib::read $o(-lib)] $o(-cell) BL WL]
set hd [figures [lib::read $o(-hd) sky130_fd_sc_hd__dlxtp_1] sky130_fd_sc_hd__dlxtp_1 D GATE]
set hs [figures [lib::read $o(-hs) sky130_fd_sc_hs__dlxtp_1] sky130_fd_sc_hs__dlxtp_1 D GATE]

# LEF size of our cell
set lefw ""; set lefh ""
if {$o(-lef) ne "" && [file exists $o(-lef)]} {
    set f [open $o(-lef) r]; set t [read $f]; close $f
    regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $t -> lefw lefh
}

# --- cross-check of the kit figures against the shared peer table
set fails {}
set checks {}
proc xcheck {what mine table tol} {
    global fails checks
    set ok [expr {abs($mine - $table) <= $tol + 1e-9}]
    lappend checks [format "  %-34s ours %10.5f  table %10.5f  %s" $what $mine $table [expr {$ok ? "ok" : "FAIL"}]]
    if {!$ok} { lappend fails "$what: $mine vs peer table $table" }
}
set pt $o(-peers)
if {![file exists $pt]} { puts "FAIL peer: no peer table $pt"; exit 1 }
set f [open $pt r]; set md [read $f]; close $f
foreach {lib fig} [list hd $hd hs $hs] {
    set found 0
    foreach line [split $md \n] {
        set cols [lmap x [split [string trim $line |] |] {string trim $x}]
        if {[lindex $cols 0] ne $lib || [lindex $cols 1] ne "dlxtp_1"} continue
        set c2 [lindex $cols 2]
        if {[regexp {^([0-9.]+)=?$} $c2 -> area]} {
            xcheck "$lib area" [dict get $fig area] $area 0.005
            lassign [split [lindex $cols 4] /] s t
            if {$s != [dict get $fig sig] || $t != [dict get $fig tot]} { lappend fails "$lib pins $s/$t vs [dict get $fig sig]/[dict get $fig tot]" }
            lappend checks "  $lib pins signal/total ours [dict get $fig sig]/[dict get $fig tot] table $s/$t"
            incr found
        } elseif {$c2 in {D->Q GATE->Q}} {
            set k [expr {$c2 eq "D->Q" ? "d" : "e"}]
            lassign [split [lindex $cols 3] /] r fl
            xcheck "$lib $c2 rise" [dict get $fig $k/cell_rise] [string trim $r] 0.0005
            xcheck "$lib $c2 fall" [dict get $fig $k/cell_fall] [string trim $fl] 0.0005
            incr found
        } elseif {[regexp {^([0-9.]+) / } $c2 -> lk]} {
            xcheck "$lib leakage (cell)" [dict get $fig leak] $lk 0.00005
            incr found
        }
    }
    if {$found < 4} { lappend fails "$lib dlxtp_1: only $found of 4 rows found in $pt" }
    # setup: constraints.csv beside the table (bilinear column)
    set csv [file join [file dirname $pt] constraints.csv]
    if {[file exists $csv]} {
        set f [open $csv r]; set rows [split [read $f] \n]; close $f
        foreach line $rows {
            set c [split $line ,]
            if {[lindex $c 0] ne $lib || [lindex $c 1] ne "sky130_fd_sc_${lib}__dlxtp_1" || [lindex $c 3] ne "setup_falling"} continue
            xcheck "$lib setup [lindex $c 4]" [dict get $fig setup/[lindex $c 4]] [lindex $c 7] 0.0005
        }
    }
}

# --- targets
set site_area [expr {$site_w * $site_h}]
set area [dict get $ours area]
set sites [expr {$lefw ne "" ? round($lefw / $site_w) : round($area / $site_area)}]
set hs_leak [dict get $hs leak]
set leak_target [expr {0.3 * $hs_leak}]
set targets {}
# 9.59 um^2 is 6 sites (9.5904) written with 2 decimals: compared in sites
lappend targets [list "area <= 9.59 um^2 (6 sites)" [format "%.4f um^2, %d sites" $area $sites] [expr {$sites <= 6}]]
lappend targets [list "area stretch <= 7.99 um^2 (5 sites)" [format "%.4f um^2, %d sites" $area $sites] [expr {$sites <= 5}]]
lappend targets [list [format "leakage <= 0.3 x hs dlxtp_1 (%.4f nW)" $leak_target] [format "%.4f nW" [dict get $ours leak]] [expr {[dict get $ours leak] <= $leak_target}]]

# --- markdown
proc ps {x} { format %.1f [expr {$x * 1000}] }
set L {}
lappend L "# $o(-cell) beside the kit's transparent latches (tt_025C_1v80)"
lappend L ""
lappend L "Generated by \`make peer\` (indep/peer.tcl) from the Liberty files; do not edit."
lappend L "Delays at input slew $slew ns and load [expr {$load * 1000}] fF, bilinear interpolation in each"
lappend L "Liberty's tables (max over arcs when there are several); setup at $slew ns on both pins."
lappend L "Kit figures cross-checked against shared/peers/peer_table.md and constraints.csv: [expr {[llength $fails] ? "MISMATCH" : "agree"}]."
lappend L ""
lappend L "| figure | cfglat_1 | hd dlxtp_1 | hs dlxtp_1 |"
lappend L "|---|---|---|---|"
lappend L [format "| area um^2 (sites of 0.48 x 3.33) | %.4f (%d) | %.4f | %.4f |" $area $sites [dict get $hd area] [dict get $hs area]]
lappend L [format "| BL/D -> Q rise / fall ps | %s / %s | %s / %s | %s / %s |" \
    [ps [dict get $ours d/cell_rise]] [ps [dict get $ours d/cell_fall]] [ps [dict get $hd d/cell_rise]] [ps [dict get $hd d/cell_fall]] \
    [ps [dict get $hs d/cell_rise]] [ps [dict get $hs d/cell_fall]]]
lappend L [format "| WL/GATE -> Q rise / fall ps | %s / %s | %s / %s | %s / %s |" \
    [ps [dict get $ours e/cell_rise]] [ps [dict get $ours e/cell_fall]] [ps [dict get $hd e/cell_rise]] [ps [dict get $hd e/cell_fall]] \
    [ps [dict get $hs e/cell_rise]] [ps [dict get $hs e/cell_fall]]]
lappend L [format "| setup (data vs enable falling) rise / fall ps | %s / %s | %s / %s | %s / %s |" \
    [ps [dict get $ours setup/rise_constraint]] [ps [dict get $ours setup/fall_constraint]] \
    [ps [dict get $hd setup/rise_constraint]] [ps [dict get $hd setup/fall_constraint]] \
    [ps [dict get $hs setup/rise_constraint]] [ps [dict get $hs setup/fall_constraint]]]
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
lappend L ""
lappend L "cfglat_1 has Q and Q_N (4 signal pins); dlxtp_1 has Q only. cfglat_1's BL -> Q rise is with 0.5 fF on Q_N"
lappend L "(the Liberty's convention); a loaded Q_N slows it (the Liberty cannot express that)."
set text [join $L \n]
file mkdir [file dirname $o(-out)]
set f [open $o(-out) w]; puts $f $text; close $f

set rpt "peer: $o(-out)\n[join $checks \n]\n"
foreach t $targets { lassign $t what got ok; append rpt "  target $what: $got [expr {$ok ? "met" : "UNMET"}]\n" }
append rpt [expr {[llength $fails] ? "FAIL: [join $fails {; }]" : "PASS: kit figures agree with the peer table"}]
if {$o(-report) ne ""} { file mkdir [file dirname $o(-report)]; set f [open $o(-report) w]; puts $f $rpt; close $f }
puts $rpt
exit [expr {[llength $fails] ? 1 : 0}]

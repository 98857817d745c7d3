# sim/writefight.tcl: write-fight study and gate of a latch cell (ngspice on the extracted netlist, every corner of
# the project's corner table spec/corners.tcl, both ends of the promised load range; one process per corner, -jobs
# at once). The cell's description must be class latch with the pins of the latch benches (simlib::latch_bench:
# data_in BL, enable WL, outputs Q and Q_N, the storage nodes); any other is refused.
#
#   tclsh sim/writefight.tcl -cell CELL [-netlist F] [-desc cells/CELL/cell.tcl] [-views views]
#                            [-out build/CELL/writefight.rpt] [-run build/CELL/wf] [-corners "all of the table"]
#                            [-loads "min max"] [-jobs 2] [-table spec/corners.tcl] [-steps 12] [-margin 0.20]
#                            [-pwmargin 1.20] [-gatesections "ss fs"] [-pwscan 1] [-holders 1]
#
# The WL pulse is the one the cell's description promises (write_pulse in cells/<cell>/cell.tcl, per corner at the
# WL slews of the Liberty's table) at the loads it promises (write_load: {min max} pF on Q and on Q_N): never the
# Liberty's min_pulse_width and never a figure derived from the netlist under test, so a damaged copy is judged at
# the pulse the library promises. The bench WL slew (-slew) is the description's sharpest slew unless given (then
# the promise is read linearly at it, clamped at the ends).
# For each corner, load end and direction (w0: write 0 over a stored 1, w1: write 1 over a stored 0) the latch gets
# one WL pulse. A write passes when, -settle ns + -settlepf ns per pF of load after WL falls (50 %), Q and Q_N sit at
# the new values (>0.8 VDD / <0.2 VDD). A pulse shorter than its WL ramp (slew/0.6) is a triangle of the same slopes
# peaking below VDD (its 50 %-50 % width is the pulse).
#   - drawn sizes write: the holding hvt pull-ups are grown by bisection on a 5 nm grid (at most -steps simulations)
#     up to 10x the drawn width, two ways: both together, and only the one that holds against the write;
#     margin = first failing width / drawn width - 1 (-holders 0 skips this).
#   - drawn sizes do not write: the writer (XNA for w0; XNB and XNC together for w1) is grown by bisection from its
#     drawn width (the rule minimum) to the width that writes; reported, and the gate fails.
#   - pulse margin, at each slew of the description and both loads: a pulse of promise / -pwmargin writes both
#     values at drawn sizes; with -pwscan 1 the shortest writing pulse is also found by bisection (1 ps) and the
#     promise must be >= -pwmargin x it.
#   - Liberty (the one covering the corner, spec/corners.tcl): its WL min_pulse_width (-views/<lib>__<liberty>.lib)
#     does not exceed the corner's promise at any slew of either table, and its max_capacitance on Q and on Q_N does
#     not exceed the promise's largest load; missing = FAIL.
# Widths at or below 0.42 use the special_* models, wider ones the plain models (the jump at 0.42 is stated).
# Gate: every drawn-size write passes at every corner and load, the pulse margin and the Liberty checks pass at every
# corner, and the smallest holder margin (both loads, both directions, both ways) at every corner whose model section
# is one of -gatesections is >= -margin. -pwscan 0 / -holders 0 (the tests' cheap runs) skip the scans and the
# holder study; the report then says which checks were skipped (make writefight runs them all).
# Simulations of one netlist and direction run as one ngspice deck (a .control loop: alter WL's PWL and the loads,
# tran, meas); each holder width is its own deck. Searches of a corner advance in lockstep, one deck per step.
# Exit 0 = gate PASS, 1 = gate FAIL, 2 = error. The report has one CHECK line per check, LIMIT lines (holder limits)
# and PULSE lines (promise and shortest writing pulse per corner, load and slew).

set here [file dirname [file normalize [info script]]]
set SELF [file normalize [info script]]
source [file join $here simlib.tcl]

set o [simlib::opts $argv [dict create netlist "" out "" run "" desc "" views views corners "" \
    loads "min max" jobs 2 table spec/corners.tcl steps 12 margin 0.20 pwmargin 1.20 gatesections "ss fs" \
    pwscan 1 holders 1 cell "" lib sky130_mz_ef slew "" blslew 0.1 settle 3.0 settlepf 100 grid 0.005 \
    hmaxf 10.0 wmaxw 4.0 mode main corner "" part ""]]
dict with o {}
simlib::use_table $table
if {$cell eq ""} { simlib::die "-cell is required (the Makefile's CELL)" }
if {$out eq ""} { set out [file join build $cell writefight.rpt] }
if {$run eq ""} { set run [file join build $cell wf] }
if {$desc eq ""} { set desc [file join cells $cell cell.tcl] }
simlib::latch_bench [simlib::cell_desc $desc] $desc writefight
set TOP ${lib}__$cell
if {$corners eq ""} { set corners [simlib::corners] }
foreach cn $corners { simlib::corner $cn }
foreach k {pwscan holders} {
    if {[set $k] ni {0 1}} { simlib::die "-$k must be 0 or 1" }
}
foreach k {blslew margin pwmargin settle hmaxf wmaxw grid} {
    if {![string is double -strict [set $k]] || [set $k] <= 0} { simlib::die "-$k must be a number > 0" }
}
if {![string is double -strict $settlepf] || $settlepf < 0} { simlib::die "-settlepf must be a number >= 0" }
foreach k {steps jobs} {
    if {![string is integer -strict [set $k]] || [set $k] < 1} { simlib::die "-$k must be a count >= 1" }
}
if {[llength $loads] == 0} { simlib::die "-loads: give min, max or both" }
foreach ld $loads { if {$ld ni {min max}} { simlib::die "-loads: '$ld' is not min or max" } }
if {[llength [lsort -unique $loads]] != [llength $loads]} { simlib::die "-loads: '$loads' names a load twice" }
# BL settles (its ramp from 0.4 ns) before WL starts to rise at 1.0 ns
set BL_START 0.4
set WL_START 1.0
if {$BL_START + $blslew / 0.6 >= $WL_START} { simlib::die "-blslew $blslew: BL would still move when WL rises" }
if {$slew ne "" && (![string is double -strict $slew] || $slew <= 0)} { simlib::die "-slew must be a number > 0" }
# the longest pulse a scan tries when promise / pwmargin does not write: that + PW_SPAN (ns)
set PW_SPAN 4.0

# ------------------------------------------------------------------ the bench
# Time after WL's falling 50 % point at which a write is judged, for a load of C pF on each output.
proc settle_time {C} { return [expr {$::settle + $::settlepf * $C}] }

# WL's PWL points (ns, V): low until WL_START, a linear rise of ramp r = wslew/0.6, a 50 %-50 % width pw, a linear
# fall of the same slope. A pulse shorter than r is a triangle peaking at VDD (0.5 + 0.5 pw/r). Returns
# {points f50} with f50 WL's falling 50 % point.
proc wl_points {vdd wslew pw} {
    set t1 $::WL_START
    set r [expr {$wslew / 0.6}]
    set f50 [expr {$t1 + $r / 2 + $pw}]
    if {$pw >= $r} {
        set pts [list 0 0 $t1 0 [expr {$t1 + $r}] $vdd [expr {$t1 + $pw}] $vdd [expr {$t1 + $pw + $r}] 0]
    } else {
        set tp [expr {$t1 + ($r + $pw) / 2}]
        set pts [list 0 0 $t1 0 $tp [expr {$vdd * (0.5 + 0.5 * $pw / $r)}] [expr {$t1 + $r + $pw}] 0]
    }
    return [list $pts $f50]
}

# One deck: netlist nl at corner c, direction dir, a list of trials {id pw wslew C} (pulse, WL slew, load in pF on Q
# and on Q_N), run in turn in one ngspice .control loop. Returns dict id -> {ok vq vqn}.
proc run_trials {nl c dir trials tag} {
    global run blslew BL_START
    set vdd [dict get $c vdd]
    set cell [dict get $nl name]
    set cn [file join $run $tag.cell.spice]
    simlib::write_netlist $nl $cn
    set blramp [expr {$blslew / 0.6}]
    if {$dir eq "w0"} { set bl 0; set q0 $vdd; set qn0 0; set want 0 } else { set bl $vdd; set q0 0; set qn0 $vdd; set want 1 }
    set blold [expr {$vdd - $bl}]
    set d {}
    lappend d [simlib::spice_header $c]
    lappend d ".include [file tail $cn]"
    lappend d "VPWR vpwr 0 $vdd"
    lappend d "Xdut bl wl 0 0 vpwr vpwr q qn $cell"
    # BL moves from the old to the new value before WL starts to rise
    lappend d [format "VBL bl 0 PWL(0 %s %.4fn %s %.4fn %s)" $blold $BL_START $blold [expr {$BL_START + $blramp}] $bl]
    lappend d "VWL wl 0 PWL(0 0 1n 0)"
    lappend d "CQ q 0 1f"
    lappend d "CQN qn 0 1f"
    lappend d ".ic v(q)=$q0 v(qn)=$qn0"
    lappend d ".control"
    lappend d "set num_threads=1"
    foreach t $trials {
        lassign $t id pw wslew C
        if {$pw <= 0} { simlib::die "run_trials: WL pulse $pw ns is not > 0" }
        lassign [wl_points $vdd $wslew $pw] pts f50
        set tchk [expr {$f50 + [settle_time $C]}]
        set tstop [expr {$tchk + 0.2}]
        set pv {}
        foreach {t v} $pts { lappend pv [format %.6e [expr {$t * 1e-9}]] [format %.6g $v] }
        lappend d "alter @vwl\[pwl\] = \[ [join $pv] \]"
        lappend d [format "alter cq = %.6e" [expr {$C * 1e-12}]]
        lappend d [format "alter cqn = %.6e" [expr {$C * 1e-12}]]
        lappend d [format "tran 1p %.4fn 0 5p" $tstop]
        lappend d [format "meas tran vq find v(q) at=%.4fn" $tchk]
        lappend d [format "meas tran vqn find v(qn) at=%.4fn" $tchk]
        lappend d "echo \"WFRES $id \$&vq \$&vqn\""
        lappend d "destroy all"
    }
    lappend d ".endc"
    lappend d ".end"
    set deck [file join $run $tag.sp]
    set f [open $deck w]; puts $f [join $d \n]; close $f
    set out [simlib::ngspice $deck]
    set res {}
    foreach {- id vq vqn} [regexp -all -inline -line {^WFRES\s+(\S+)\s+(\S+)\s+(\S+)} $out] {
        if {![string is double -strict $vq] || ![string is double -strict $vqn]} {
            simlib::die "ngspice gave no result for trial $id of $deck (see [file rootname $deck].out)"
        }
        set ok [expr {[simlib::level $vq $vdd] eq $want && [simlib::level $vqn $vdd] eq (1 - $want)}]
        dict set res $id [list $ok $vq $vqn]
    }
    foreach t $trials {
        if {![dict exists $res [lindex $t 0]]} { simlib::die "ngspice gave no result for trial [lindex $t 0] of $deck (see [file rootname $deck].out)" }
    }
    return $res
}

# Holders at width w: both pull-ups (mode both), or only the one that holds against this write (mode one:
# XP1 against write 0, XP2 against write 1).
proc grow_holders {nl dir mode w} {
    set ro [simlib::roles $nl]
    if {$mode eq "both"} {
        return [simlib::set_role_width [simlib::set_role_width $nl [dict get $ro P1] $w] [dict get $ro P2] $w]
    }
    return [simlib::set_role_width $nl [dict get $ro [expr {$dir eq "w0" ? "P1" : "P2"}]] $w]
}

proc snap {w} { global grid; return [expr {round($w / $grid) * $grid}] }
# ------------------------------------------------------------------ divider estimate inputs
# Measures per corner: Idsat of the drawn nfet (0.36/0.15 special) and hvt pfet (0.42/0.15 special) at |Vgs|=|Vds|=VDD,
# R = 0.75 VDD / (Idsat/W) in ohm um, and V_M of the storage inverter (hvt pfet 0.42 over nfet 0.36).
proc divider_inputs {c nmod pmod} {
    global run
    set vdd [dict get $c vdd]
    set d {}
    lappend d [simlib::spice_header $c]
    lappend d "VDD vdd 0 $vdd"
    lappend d "VDN dn 0 $vdd"
    lappend d "XN dn vdd 0 0 $nmod w=0.36 l=0.15"
    lappend d "VDP dp 0 0"
    lappend d "XP dp 0 vdd vdd $pmod w=0.42 l=0.15"
    lappend d "VIN in 0 0"
    lappend d "XPI out in vdd vdd $pmod w=0.42 l=0.15"
    lappend d "XNI out in 0 0 $nmod w=0.36 l=0.15"
    lappend d ".control"
    lappend d "set num_threads=1"
    lappend d "op"
    lappend d {let idn = -i(VDN)}
    lappend d {let idp = i(VDP)}
    lappend d {echo "DIVI $&idn $&idp"}
    lappend d "dc VIN 0 $vdd 0.001"
    lappend d {meas dc vm find v(in) when v(out)=v(in)}
    lappend d {echo "DIVVM $&vm"}
    lappend d ".endc"
    lappend d ".end"
    set deck [file join $run divider_[dict get $c name].sp]
    set f [open $deck w]; puts $f [join $d \n]; close $f
    set out [simlib::ngspice $deck]
    if {![regexp {DIVI\s+(\S+)\s+(\S+)} $out -> idn idp] || ![regexp {DIVVM\s+(\S+)} $out -> vm]} {
        simlib::die "divider-estimate deck failed: $deck"
    }
    set rn [expr {0.75 * $vdd / ($idn / 0.36)}]
    set rp [expr {0.75 * $vdd / ($idp / 0.42)}]
    return [dict create idn $idn idp $idp rn $rn rp $rp k [expr {$rp / $rn}] vm $vm]
}

# The slews of the pulse margin: the description's and the bench slew (-slew).
proc pm_slews {pxs} { return [lsort -real -unique [concat $pxs [list $::slew]]] }

# ------------------------------------------------------------------ one corner
# Result dict: corner, pw (the promise at the bench slew), divider, loads {min C max C}, and per load end ld and
# direction dir under key {ld dir}: drawn {ok vq vqn}, h0, pm {slew {pulse ok|below}}, pwmin {slew {fails writes}},
# hold_both / hold_one {lo hi trace}, writer {lo hi trace}.
proc do_corner {nl cname} {
    global desc slew pwmargin loads steps hmaxf wmaxw grid PW_SPAN
    set c [simlib::corner $cname]
    set dsc [simlib::cell_desc $desc]
    lassign [simlib::promised_pulse $dsc $cname $desc] pxs pvs
    lassign [simlib::promised_load $dsc $cname $desc] cmin cmax
    set CL [dict create min $cmin max $cmax]
    set pw [simlib::interp $pxs $pvs $slew]
    set r [dict create corner $cname pw $pw loads $CL]
    set ro [simlib::roles $nl]
    set body [dict get $nl body]
    set nmod [dict get [lindex $body [lindex [dict get $ro NA] 0]] model]
    set pmod [dict get [lindex $body [lindex [dict get $ro P1] 0]] model]
    dict set r divider [divider_inputs $c $nmod $pmod]
    dict set r divider nmod $nmod
    dict set r divider pmod $pmod
    set slews [pm_slews $pxs]
    set t0 [clock milliseconds]
    # -- drawn writes at the promise and the pulse-margin points: one deck per direction
    foreach dir {w0 w1} {
        set trials {}
        foreach ld $loads {
            set C [dict get $CL $ld]
            lappend trials [list drawn.$ld $pw $slew $C]
            foreach s $slews {
                lappend trials [list pm.$ld.$s [expr {[simlib::interp $pxs $pvs $s] / $pwmargin}] $s $C]
            }
        }
        set res [run_trials $nl $c $dir $trials ${cname}_${dir}_drawn]
        foreach ld $loads {
            dict set r $ld $dir drawn [dict get $res drawn.$ld]
            dict set r $ld $dir h0 [simlib::role_width $nl [dict get $ro [expr {$dir eq "w0" ? "P1" : "P2"}]]]
            foreach s $slews {
                set q [expr {[simlib::interp $pxs $pvs $s] / $pwmargin}]
                dict set r $ld $dir pm $s [list $q [lindex [dict get $res pm.$ld.$s] 0]]
            }
        }
    }
    # -- shortest writing pulse at drawn sizes: bisection (1 ps) between 0 (no pulse) and promise / pwmargin when
    #    that writes, else between it and it + PW_SPAN; all searches of a direction in one deck per step
    if {$::pwscan} {
        set S {}
        set ext {}
        foreach ld $loads { foreach dir {w0 w1} { foreach s $slews {
            lassign [dict get $r $ld $dir pm $s] q ok
            if {$ok} { dict set S [list $ld $dir $s] [list 0.0 $q] } else { lappend ext [list $ld $dir $s $q] }
        } } }
        foreach dir {w0 w1} {
            set trials {}
            foreach e $ext {
                lassign $e ld d s q
                if {$d eq $dir} { lappend trials [list ext.$ld.$s [expr {$q + $PW_SPAN}] $s [dict get $CL $ld]] }
            }
            if {$trials eq ""} continue
            set res [run_trials $nl $c $dir $trials ${cname}_${dir}_pwext]
            foreach e $ext {
                lassign $e ld d s q
                if {$d ne $dir} continue
                set hi [expr {$q + $PW_SPAN}]
                if {[lindex [dict get $res ext.$ld.$s] 0]} { dict set S [list $ld $dir $s] [list $q $hi] } else { dict set r $ld $dir pwmin $s [list $hi none] }
            }
        }
        for {set n 0} {$n < $steps} {incr n} {
            set any 0
            foreach dir {w0 w1} {
                set trials {}
                dict for {k v} $S {
                    lassign $k ld d s
                    lassign $v lo hi
                    if {$d ne $dir || $hi - $lo <= 0.0015} continue
                    set mid [expr {round(($lo + $hi) / 2 * 1000) / 1000.0}]
                    if {$mid <= $lo || $mid >= $hi} continue
                    lappend trials [list p.$ld.$s $mid $s [dict get $CL $ld]]
                }
                if {$trials eq ""} continue
                set any 1
                set res [run_trials $nl $c $dir $trials ${cname}_${dir}_pw$n]
                foreach t $trials {
                    lassign $t id mid s
                    lassign [split $id .] - ld
                    set k [list $ld $dir $s]
                    lassign [dict get $S $k] lo hi
                    if {[lindex [dict get $res $id] 0]} { set hi $mid } else { set lo $mid }
                    dict set S $k [list $lo $hi]
                }
            }
            if {!$any} break
        }
        dict for {k v} $S { lassign $k ld dir s; dict set r $ld $dir pwmin $s $v }
    }
    # -- holders grown at the promised pulse (bench slew), both ways; one deck per width, searches in lockstep
    if {$::holders} {
        set H {}
        foreach ld $loads { foreach dir {w0 w1} {
            if {![lindex [dict get $r $ld $dir drawn] 0]} continue
            foreach mode {both one} { dict set H [list $ld $dir $mode] [list [dict get $r $ld $dir h0] [snap [expr {[dict get $r $ld $dir h0] * $hmaxf}]] {}] }
        } }
        # the widest holder first: a write that survives it has a margin beyond the scan
        dict for {k v} $H {
            lassign $k ld dir mode
            lassign $v lo hi
            set ok [lindex [dict get [run_trials [grow_holders $nl $dir $mode $hi] $c $dir [list [list h $pw $slew [dict get $CL $ld]]] ${cname}_${ld}_${dir}_${mode}_max] h] 0]
            if {$ok} {
                dict set r $ld $dir hold_$mode [list none $hi [list [list $hi 1]]]
                dict unset H $k
            } else {
                dict set H $k [list $lo $hi [list [list $hi 0]]]
            }
        }
        for {set n 0} {$n < $steps} {incr n} {
            set any 0
            dict for {k v} $H {
                lassign $k ld dir mode
                lassign $v lo hi tr
                if {$hi - $lo <= $grid * 1.5} continue
                set mid [snap [expr {($lo + $hi) / 2}]]
                if {$mid <= $lo || $mid >= $hi} continue
                set any 1
                set ok [lindex [dict get [run_trials [grow_holders $nl $dir $mode $mid] $c $dir [list [list h $pw $slew [dict get $CL $ld]]] ${cname}_${ld}_${dir}_${mode}_$n] h] 0]
                lappend tr [list $mid $ok]
                if {$ok} { set lo $mid } else { set hi $mid }
                dict set H $k [list $lo $hi $tr]
            }
            if {!$any} break
        }
        dict for {k v} $H { lassign $k ld dir mode; dict set r $ld $dir hold_$mode $v }
    }
    # -- a drawn write that fails: the writer grown from its drawn width (the rule minimum) to -wmaxw
    foreach ld $loads { foreach dir {w0 w1} {
        if {[lindex [dict get $r $ld $dir drawn] 0]} continue
        set wr [expr {$dir eq "w0" ? [dict get $ro NA] : [concat [dict get $ro NB] [dict get $ro NC]]}]
        set C [dict get $CL $ld]
        set lo [simlib::role_width $nl [list [lindex $wr 0]]]
        set hi $wmaxw
        if {![lindex [dict get [run_trials [grow_writer $nl $wr $hi] $c $dir [list [list w $pw $slew $C]] ${cname}_${ld}_${dir}_wr_max] w] 0]} {
            dict set r $ld $dir writer [list $hi none [list [list $hi 0]]]
            continue
        }
        set tr [list [list $hi 1]]
        for {set n 0} {$n < $steps && $hi - $lo > $grid * 1.5} {incr n} {
            set mid [snap [expr {($lo + $hi) / 2}]]
            if {$mid <= $lo || $mid >= $hi} break
            set ok [lindex [dict get [run_trials [grow_writer $nl $wr $mid] $c $dir [list [list w $pw $slew $C]] ${cname}_${ld}_${dir}_wr_$n] w] 0]
            lappend tr [list $mid $ok]
            if {$ok} { set hi $mid } else { set lo $mid }
        }
        dict set r $ld $dir writer [list $lo $hi $tr]
    } }
    dict set r seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
    return $r
}

# every device of the writer at width w each
proc grow_writer {nl wr w} {
    foreach i $wr { set nl [simlib::set_role_width $nl [list $i] $w] }
    return $nl
}

# ------------------------------------------------------------------ child mode: one corner into a part file
if {$mode eq "corner"} {
    set nl [simlib::read_netlist $netlist]
    set r [do_corner $nl $corner]
    set f [open $part.tmp w]; puts $f $r; close $f
    file rename -force $part.tmp $part
    exit 0
}

# ------------------------------------------------------------------ main: corners in parallel, -jobs at once
set tstart [clock milliseconds]
lassign [simlib::open_netlist $netlist $cell $lib $run $out] netlist nlkind nl
set ro [simlib::roles $nl]
foreach role {NA NB NC N1 N2 P1 P2} {
    if {[llength [dict get $ro $role]] == 0} { simlib::die "$netlist: no device found for role $role" }
}
# the description: of this cell, with a promised pulse and loads at every corner (refused before any simulation)
set dsc [simlib::cell_desc $desc]
if {![dict exists $dsc name] || [dict get $dsc name] ne [dict get $nl name]} {
    simlib::die "$desc describes '[expr {[dict exists $dsc name] ? [dict get $dsc name] : {}}]', the netlist is [dict get $nl name]"
}
set promise {}
set pload {}
foreach cn $corners {
    dict set promise $cn [simlib::promised_pulse $dsc $cn $desc]
    dict set pload $cn [simlib::promised_load $dsc $cn $desc]
}
set slewsrc "given with -slew"
if {$slew eq ""} {
    set slew [lindex [lindex [dict get $promise [lindex $corners 0]] 0] 0]
    set slewsrc "the description's sharpest slew"
}
puts "writefight: [dict get $nl name], corners $corners ($jobs at once), loads $loads, pulse scans $pwscan, holders $holders"
set queue $corners
set running 0
set res {}
set errors {}
proc start_next {} {
    global queue running run netlist steps slew blslew settle settlepf grid hmaxf wmaxw lib desc pwscan holders \
        margin pwmargin loads table
    if {[llength $queue] == 0} return
    set cn [lindex $queue 0]
    set queue [lrange $queue 1 end]
    set part [file join $run part_$cn.tcl]
    file delete $part
    set cmd [list [info nameofexecutable] $::SELF -mode corner -corner $cn -part $part -netlist $netlist -cell $::cell \
        -run $run -steps $steps -slew $slew -blslew $blslew -settle $settle -settlepf $settlepf -grid $grid \
        -hmaxf $hmaxf -wmaxw $wmaxw -lib $lib -desc $desc -pwscan $pwscan -holders $holders -margin $margin \
        -pwmargin $pwmargin -loads $loads -table $table]
    set p [open |[concat $cmd [list 2>@1]] r]
    fconfigure $p -blocking 0
    fileevent $p readable [list child_read $cn $p [clock milliseconds]]
    incr running
    puts "  corner $cn: started"
}
proc child_read {cn p t0} {
    global running res errors run wake
    append ::childout($cn) [read $p]
    if {![eof $p]} return
    fconfigure $p -blocking 1
    if {[catch {close $p} err]} {
        lappend errors $cn
        puts stderr $::childout($cn)
        puts stderr "corner $cn failed: $err"
    } else {
        set f [open [file join $run part_$cn.tcl]]; dict set res $cn [read $f]; close $f
        puts [format "  corner %s: done in %.1f s" $cn [expr {([clock milliseconds] - $t0) / 1000.0}]]
    }
    incr running -1
    start_next
    set wake 1
}
for {set i 0} {$i < $jobs} {incr i} { start_next }
while {$running > 0} { vwait wake }
if {[llength $errors]} { simlib::die "corner(s) failed: [join $errors {, }]" }
set wall [expr {([clock milliseconds] - $tstart) / 1000.0}]

# ------------------------------------------------------------------ report and gate
set L {}
set checks {}
set skipped {}
set PULSE {}
set fail 0
proc chk {name ok text} {
    upvar #0 checks checks fail fail
    lappend checks [format "CHECK %-40s %s  %s" $name [expr {$ok ? "PASS" : "FAIL"}] $text]
    if {!$ok} { set fail 1 }
}
proc skip {name text} {
    upvar #0 checks checks skipped skipped
    lappend checks [format "CHECK %-40s SKIP  %s" $name $text]
    lappend skipped $name
}
proc pwtext {p} { if {$p eq "none"} { return "none" }; return [format %.3f $p] }
proc fF {c} { return [format "%.1f fF" [expr {$c * 1000}]] }
proc trace_text {tr} {
    set l {}
    foreach t $tr { lappend l [format "%.3f:%s" [lindex $t 0] [expr {[lindex $t 1] ? "w" : "f"}]] }
    return [join $l " "]
}
set gatecorners {}
foreach cn $corners {
    if {[dict get [simlib::corner $cn] section] in $gatesections} { lappend gatecorners $cn }
}
set ramp [expr {$slew / 0.6}]
lappend L "Write fight of [dict get $nl name] (sim/writefight.tcl)"
lappend L "netlist: $netlist ($nlkind)"
lappend L "corners: $corners (table $table); the Liberty checked at a corner is the one covering it: $views/${lib}__<liberty>.lib"
lappend L "promised WL pulse and loads: write_pulse and write_load of $desc"
lappend L [format "bench: BL and WL ideal sources, linear ramps 20-80 %% (full ramp = slew/0.6). BL (slew %s ns) moves from the" $blslew]
lappend L [format "  old to the new value at %.1f ns; one WL pulse from %.1f ns, width between its 50 %% points, WL slew %s ns" $BL_START $WL_START $slew]
lappend L [format "  (%s; full ramp %.4f ns) unless stated; a pulse shorter than its ramp is a triangle of the same slopes." $slewsrc $ramp]
lappend L "  Loads: the same capacitance on Q and on Q_N, at each end of the corner's write_load ([join $loads {, }]); start state by .ic."
lappend L [format "  A write passes when Q and Q_N sit at the new values (>0.8 VDD / <0.2 VDD) %.1f ns + %.0f ns/pF x load after WL" $settle $settlepf]
lappend L [format "  falls (50 %%): %.2f ns at 0.5 fF, %.2f ns at 45.4 fF (a loaded output rises slowly through its hvt pull-up)." \
    [settle_time 0.0005] [settle_time 0.0454]]
lappend L "  ngspice gear, gmin 1e-15, step <= 5 ps, one thread; the trials of one netlist and direction run in one deck."
lappend L "widths: 5 nm grid; <= 0.42 um special_* models, > 0.42 um plain nfet_01v8 / pfet_01v8_hvt (a model jump at 0.42);"
lappend L "  ad/as scale with W, pd/ps grow by 2 dW, extracted wiring C unchanged."
lappend L "holder growth at the promised pulse and each load, two ways: 'both' = XP1 and XP2 grown together (the damaged copy),"
lappend L "  'one' = only the pull-up that holds against this write (XP1 against write 0, XP2 against write 1). Bisection of $steps"
lappend L "  steps at most between the drawn width and [format %.0f $hmaxf]x it; margin = first failing width / drawn width - 1; the gate takes"
lappend L "  the smallest over loads, directions and ways at the corners of model section [join $gatesections {, }] ([join $gatecorners {, }]), target >= [format %.0f [expr {100 * $margin}]] %."
lappend L [format "pulse margin: at each slew and load, a pulse of promise / %.2f must write both values at the drawn sizes;" $pwmargin]
lappend L [format "  the shortest writing pulse (bisection from 0 to promise / %.2f, 1 ps) must be <= promise / %.2f." $pwmargin $pwmargin]
lappend L ""
lappend L "Divider estimate, computed here (FN19-9 divider V_X = VDD R_down/(R_down + R_up); the notes: NFET pulling down R/W, PFET pulling up 2R/W)"
lappend L "  R = 0.75 VDD / (Idsat/W) measured on a 0.36/0.15 nfet and a 0.42/0.15 hvt pfet of the netlist's models"
lappend L "  (notes/KIT-NOTES: R ~ 2.8 kOhm um at tt); k = R_pfet/R_nfet, the hvt pfet's weakness (the notes take 2);"
lappend L "  V_M of the 0.42 hvt / 0.36 inverter by DC sweep (the notes take VDD/2). Static: says nothing of the load."
set wNA [simlib::role_width $nl [dict get $ro NA]]
set wNB [simlib::role_width $nl [dict get $ro NB]]
set wNC [simlib::role_width $nl [dict get $ro NC]]
set wP  [simlib::role_width $nl [dict get $ro P1]]
set wP2 [simlib::role_width $nl [dict get $ro P2]]
lappend L [format "  Write 0: Q pulled down by XNA (R/%.2f) against XP1 (kR/%.2f). Write 1: Q_N pulled down by XNB+XNC in series" $wNA $wP]
lappend L [format "  (R/%.2f + R/%.2f) against XP2 (kR/%.2f); XNA's weak pull-up of Q is left out. V_X = V_M at W_P = k W_eff V_M/(VDD - V_M)," $wNB $wNC $wP2]
lappend L "  W_eff = 1/sum(1/W) of the writer."
foreach cn $corners {
    set r [dict get $res $cn]
    set h [dict get $r divider]
    set vdd [dict get [simlib::corner $cn] vdd]
    lappend L [format "  %s (%s, %s): R_n %.2f kOhm um, R_p %.2f kOhm um, k = %.2f, V_M = %.3f V (VDD/2 = %.2f V)" $cn \
        [dict get $h nmod] [dict get $h pmod] \
        [expr {[dict get $h rn]/1e3}] [expr {[dict get $h rp]/1e3}] [dict get $h k] [dict get $h vm] [expr {$vdd/2}]]
    foreach {dir weff wp0} [list w0 $wNA $wP w1 [expr {1.0 / (1.0/$wNB + 1.0/$wNC)}] $wP2] {
        foreach {lbl k vm} [list "notes   " 2.0 [expr {$vdd/2}] measured [dict get $h k] [dict get $h vm]] {
            set rdown [expr {1.0 / $weff}]
            set rup [expr {$k / $wp0}]
            set vx [expr {$vdd * $rdown / ($rdown + $rup)}]
            set wp [expr {$k * $weff * $vm / ($vdd - $vm)}]
            lappend L [format "    %s %s k %.2f V_M %.3f: V_X = %.3f V, %s; V_X = V_M at W_P = %.3f um (%.2fx %.2f)" \
                $dir $lbl $k $vm $vx [expr {$vx < $vm ? "below V_M (writes)" : "above V_M (fails)"}] $wp [expr {$wp / $wp0}] $wp0]
        }
    }
}
lappend L ""
lappend L ""
lappend L "Promised WL pulse (the description) against the covering Liberty and the shortest writing pulse at drawn sizes"
foreach cn $corners {
    lassign [dict get $promise $cn] pxs pvs
    lassign [dict get $pload $cn] cmin cmax
    set r [dict get $res $cn]
    set CL [dict get $r loads]
    set libf [simlib::covering_lib $views $lib $cn]
    lappend L [format "  %s: promise %s ns at WL slews %s ns, loads %s to %s on Q and Q_N; at the bench slew %s ns: %.4f ns" \
        $cn [join $pvs /] [join $pxs /] [fF $cmin] [fF $cmax] $slew [dict get $r pw]]
    # Liberty: its min_pulse_width may not exceed the promise at any slew of either table
    set lt [simlib::liberty_mpw_table $libf $TOP WL]
    if {$lt eq ""} {
        lappend L "    Liberty $libf: no WL min_pulse_width"
        chk liberty_mpw_$cn 0 "no WL min_pulse_width in $libf (the Liberty must state the pulse)"
    } else {
        set over {}
        set cmp {}
        foreach s [lsort -real -unique [concat $pxs [lindex $lt 0]]] {
            set lv [simlib::interp {*}$lt $s]
            set pv [simlib::interp $pxs $pvs $s]
            lappend cmp [format "%s: %.4f %s %.4f" $s $lv [expr {$lv > $pv + 1e-9 ? ">" : "<="}] $pv]
            if {$lv > $pv + 1e-9} { lappend over $s }
        }
        lappend L "    [file tail $libf] min_pulse_width vs promise (ns, by WL slew): [join $cmp {; }]"
        chk liberty_mpw_$cn [expr {[llength $over] == 0}] [expr {[llength $over] ? "[file tail $libf] asks for more than the promise at slew [join $over ,]" : "[file tail $libf] <= promise at every slew"}]
    }
    # Liberty: its max_capacitance may not exceed the largest load the promise holds for
    set mc {}
    set bad {}
    foreach pin {Q Q_N} {
        set v [simlib::liberty_max_cap $libf $TOP $pin]
        if {$v eq ""} { lappend bad "$pin has none"; lappend mc "$pin none"; continue }
        lappend mc "$pin [fF $v]"
        if {$v > $cmax + 1e-12} { lappend bad [format "%s %s > %s" $pin [fF $v] [fF $cmax]] }
    }
    lappend L "    [file tail $libf] max_capacitance: [join $mc {, }]; the promise holds to [fF $cmax]"
    chk liberty_load_$cn [expr {[llength $bad] == 0}] [expr {[llength $bad] ? "max_capacitance beyond the promise: [join $bad {; }]" : "max_capacitance <= [fF $cmax] on Q and Q_N"}]
    # pulse margin per load and slew
    foreach ld $loads {
        set C [dict get $CL $ld]
        foreach s [pm_slews $pxs] {
            set pv [simlib::interp $pxs $pvs $s]
            set ok 1
            set why {}
            set worst {}
            foreach dir {w0 w1} {
                lassign [dict get $r $ld $dir pm $s] q w
                if {!$w} { set ok 0 }
                lappend why [format "%s at %.4f: %s" $dir $q [expr {$w ? "writes" : "DOES NOT WRITE"}]]
                if {[dict exists $r $ld $dir pwmin $s]} {
                    lassign [dict get $r $ld $dir pwmin $s] plo phi
                    if {$phi eq "none"} { set ok 0; set worst [list $dir none $plo]; continue }
                    if {$worst eq "" || ([lindex $worst 1] ne "none" && $phi > [lindex $worst 1])} { set worst [list $dir $phi $plo] }
                }
            }
            set sn [format "pulse_margin_%s_%s_%s" $cn $ld $s]
            if {$worst ne ""} {
                lassign $worst wdir phi plo
                if {$phi eq "none"} {
                    lappend L [format "    %s %s slew %s: promise %.4f; %s does not write up to %.3f ns" $ld [fF $C] $s $pv $wdir $plo]
                } else {
                    set rt [expr {$pv / $phi}]
                    if {$rt < $pwmargin - 1e-9} { set ok 0 }
                    lappend L [format "    %s %s slew %s: promise %.4f, shortest writing pulse %.3f ns (%s, fails at %.3f), promise / shortest = %.4f" \
                        $ld [fF $C] $s $pv $phi $wdir $plo $rt]
                    lappend why [format "promise/shortest %.4f" $rt]
                }
                lappend PULSE [format "PULSE %s %s %s promise %.4f ramp %.4f dir %s shortest_fails %s shortest_writes %s load %.4f" \
                    $cn $ld $s $pv [expr {$s / 0.6}] $wdir [pwtext $plo] [pwtext $phi] $C]
            } else {
                lappend why "shortest not scanned (-pwscan 0)"
            }
            chk $sn $ok [join $why {; }]
        }
    }
}
lappend L ""
lappend L "Simulation"
set margins {}
foreach cn $corners {
    set r [dict get $res $cn]
    set CL [dict get $r loads]
    lappend L [format "  %s: WL pulse %.4f ns (the promise at WL slew %s ns); %.1f s of one core" $cn [dict get $r pw] $slew [dict get $r seconds]]
    foreach ld $loads {
        set C [dict get $CL $ld]
        lappend L "   load $ld, [fF $C] on Q and on Q_N (write judged [format %.2f [settle_time $C]] ns after WL falls)"
        foreach dir {w0 w1} {
            set dd [dict get $r $ld $dir]
            lassign [dict get $dd drawn] ok vq vqn
            set h0 [dict get $dd h0]
            lappend L [format "    %s drawn sizes: %s (Q %.3f V, Q_N %.3f V at the check)" $dir [expr {$ok ? "writes" : "DOES NOT WRITE"}] $vq $vqn]
            chk "write_drawn_${cn}_${ld}_$dir" $ok [format "%s: Q %.3f V, Q_N %.3f V" [fF $C] $vq $vqn]
            if {[dict exists $dd pwmin $slew]} {
                lassign [dict get $dd pwmin $slew] plo phi
                lappend L [format "    %s shortest writing WL pulse at these sizes: %s ns (fails at %s ns); WL pulse used / shortest = %s" \
                    $dir [pwtext $phi] [pwtext $plo] [expr {$phi eq "none" ? "-" : [format %.2f [expr {[dict get $r pw] / $phi}]]}]]
            }
            foreach mode {both one} {
                if {![dict exists $dd hold_$mode]} continue
                lassign [dict get $dd hold_$mode] lo hi tr
                set m [expr {$hi / $h0 - 1}]
                if {$lo eq "none"} {
                    lappend L [format "    %s holders %-4s: still writes at %.3f um (%.1fx drawn %.3f): margin > %.0f %%" $dir $mode $hi [expr {$hi/$h0}] $h0 [expr {100*$m}]]
                } else {
                    lappend L [format "    %s holders %-4s: writes at %.3f um, fails at %.3f um = %.3fx drawn %.3f: margin %.1f %%" \
                        $dir $mode $lo $hi [expr {$hi/$h0}] $h0 [expr {100*$m}]]
                }
                lappend L "      steps: [trace_text $tr]"
                dict lappend margins $cn [list $m $ld $dir $mode]
            }
            if {[dict exists $dd writer]} {
                lassign [dict get $dd writer] lo hi tr
                if {$hi eq "none"} {
                    lappend L [format "    %s writer: no write up to %.3f um" $dir $lo]
                } else {
                    lappend L [format "    %s writer: fails at %.3f um, writes at %.3f um (narrowest writing width)" $dir $lo $hi]
                }
                lappend L "      steps: [trace_text $tr]"
            }
        }
    }
}
# margin gate at the gate corners: the smallest over loads, directions and both ways of growing
set nmarg [expr {4 * [llength $loads]}]
foreach cn $gatecorners {
    if {[dict exists $margins $cn] && [llength [dict get $margins $cn]] == $nmarg} {
        lassign [lindex [lsort -real -index 0 [dict get $margins $cn]] 0] m mld mdir mmode
        chk "margin_$cn" [expr {$m >= $margin - 1e-9}] [format "%.1f %% (load %s, %s, holders %s; target >= %.0f %%)" [expr {100*$m}] $mld $mdir $mmode [expr {100*$margin}]]
    } elseif {!$holders} {
        skip "margin_$cn" "holder study skipped (-holders 0)"
    } else {
        chk "margin_$cn" 0 "no margin: a drawn-size write fails"
    }
}
lappend L ""
lappend L "Summary"
lappend L [format "  chosen widths: writer XNA %.2f um, XNB %.2f + XNC %.2f um in series (the drawn widths; the rule minimum is 0.36)," $wNA $wNB $wNC]
lappend L [format "  holders XP1 %.2f um, XP2 %.2f um (drawn). Margins are holder growth to the first failing width at the promised" $wP $wP2]
lappend L "  WL pulse, per corner and load (gated >= [format %.0f [expr {100 * $margin}]] % at [join $gatecorners {, }]):"
foreach cn $corners {
    if {![dict exists $margins $cn]} {
        lappend L "  $cn: [expr {$holders ? "no margin (a drawn-size write fails)" : "not studied (-holders 0)"}]"
        continue
    }
    set ms {}
    foreach e [dict get $margins $cn] {
        lassign $e m ld d md
        lappend ms [format "%s %s/%s %.1f %%" $ld $d $md [expr {100 * $m}]]
    }
    lappend L "  $cn: [join $ms {, }]"
}
if {!$pwscan} { lappend skipped "pulse scans (-pwscan 0)" }
set cpu 0.0
foreach cn $corners { set cpu [expr {$cpu + [dict get $res $cn seconds]}] }
lappend L [format "runtime: %.0f s wall, %d corner processes, %d at once; %.0f s of one core for the simulations" $wall [llength $corners] $jobs $cpu]
lappend L ""
foreach c $checks { lappend L $c }
# holder limits and pulses, machine-readable (the tests build their limit cases from them)
foreach cn $corners {
    foreach ld $loads {
        foreach dir {w0 w1} {
            foreach mode {both one} {
                if {[dict exists $res $cn $ld $dir hold_$mode]} {
                    lassign [dict get $res $cn $ld $dir hold_$mode] lo hi
                    lappend L [format "LIMIT %s %s %s %s holder_writes %s holder_fails %.3f drawn %.4f load %.4f" $cn $ld $dir $mode \
                        [if {$lo eq "none"} {string cat none} else {format %.3f $lo}] $hi [dict get $res $cn $ld $dir h0] [dict get $res $cn loads $ld]]
                }
            }
        }
    }
}
foreach p $PULSE { lappend L $p }
lappend L "GATE [expr {$fail ? "FAIL" : "PASS"}][expr {[llength $skipped] ? " (partial, skipped: [join $skipped {, }])" : ""}]"
set tmp $out.tmp
set f [open $tmp w]; puts $f [join $L \n]; close $f
file rename -force $tmp $out
puts [join $L \n]
exit $fail

# sim/writefight.tcl: write-fight study and gate of the cfglat cell (ngspice, both corners, one process per corner).
#
#   tclsh sim/writefight.tcl [-netlist F] [-cell cfglat_1] [-desc cells/<cell>/cell.tcl] [-views views]
#                            [-out build/<cell>/writefight.rpt] [-run build/wf] [-corners "tt.. ss.."] [-steps 12]
#                            [-margin 0.20] [-pwmargin 1.20] [-gatecorner ss_100C_1v60] [-pwscan 1] [-holders 1]
#
# The WL pulse is the one the cell's description promises (write_pulse in cells/<cell>/cell.tcl, per corner at the
# WL slews of the Liberty's table): never the Liberty's min_pulse_width and never a figure derived from the netlist
# under test, so a damaged copy is judged at the pulse the library promises. The bench WL slew (-slew) is the
# description's sharpest slew unless given (then the promise is read linearly at it, clamped at the ends): the
# fight decides the write there; at the slower slews a pulse that just reaches VDD writes (ss holder margin of the
# drawn cell: 22.6 % at 0.01 ns against 70.2 % at 0.5 ns, measured 2026-12-16).
# For each corner and direction (w0: write 0 over a stored 1, w1: write 1 over a stored 0) the latch gets one WL pulse.
# A write passes when, 3 ns after WL falls (50 %), Q and Q_N sit at the new values (>0.8 VDD / <0.2 VDD).
#   - drawn sizes write: the holding hvt pull-ups are grown by bisection on a 5 nm grid (at most -steps simulations)
#     up to 10x the drawn width, two ways: both together, and only the one that holds against the write;
#     margin = first failing width / drawn width - 1 (-holders 0 skips this).
#   - drawn sizes do not write: the writer (XNA for w0; XNB and XNC together for w1) is grown by bisection from its
#     drawn width (the rule minimum) to the width that writes; reported, and the gate fails.
#   - pulse margin, at each slew of the description and the bench slew: a pulse of promise / -pwmargin (at least the
#     WL ramp s/0.6) writes both values at drawn sizes; with -pwscan 1 the shortest writing pulse is also found by
#     bisection (1 ps) and the promise must be >= -pwmargin x it.
#   - Liberty: the WL min_pulse_width of -views/<lib>__<corner>.lib does not exceed the promise at any slew of either
#     table (a Liberty that asks for a longer pulse than the description promises breaks the promise); missing = FAIL.
# Widths at or below 0.42 use the special_* models, wider ones the plain models (the jump at 0.42 is stated).
# Gate: every drawn-size write passes at every corner, the pulse margin and the Liberty check pass at every corner,
# and the smallest holder margin at -gatecorner is >= -margin. -pwscan 0 / -holders 0 (the tests' cheap runs) skip
# the scans and the holder study; the report then says which checks were skipped (make writefight runs them all).
# Exit 0 = gate PASS, 1 = gate FAIL, 2 = error. The report has one CHECK line per check, LIMIT lines (holder limits)
# and PULSE lines (promise and shortest writing pulse per corner and slew).

set here [file dirname [file normalize [info script]]]
source [file join $here simlib.tcl]

set o [simlib::opts $argv [dict create netlist "" out "" run build/wf desc "" views views \
    corners "tt_025C_1v80 ss_100C_1v60" steps 12 margin 0.20 pwmargin 1.20 gatecorner ss_100C_1v60 \
    pwscan 1 holders 1 cell cfglat_1 lib sky130_mz_ef slew "" blslew 0.1 cload 5f settle 3.0 grid 0.005 \
    hmaxf 10.0 wmaxw 4.0 mode main corner "" part ""]]
dict with o {}
if {$out eq ""} { set out [file join build $cell writefight.rpt] }
if {$desc eq ""} { set desc [file join cells $cell cell.tcl] }
foreach k {pwscan holders} {
    if {[set $k] ni {0 1}} { simlib::die "-$k must be 0 or 1" }
}
foreach k {blslew margin pwmargin} {
    if {![string is double -strict [set $k]] || [set $k] <= 0} { simlib::die "-$k must be a number > 0" }
}
# BL settles (its ramp from 0.4 ns) before WL starts to rise at 1.0 ns
set BL_START 0.4
set WL_START 1.0
if {$BL_START + $blslew / 0.6 >= $WL_START} { simlib::die "-blslew $blslew: BL would still move when WL rises" }
if {$slew ne "" && (![string is double -strict $slew] || $slew <= 0)} { simlib::die "-slew must be a number > 0" }
# the longest pulse a scan tries: the WL ramp + PW_SPAN (ns)
set PW_SPAN 4.0

# ------------------------------------------------------------------ one simulation
# Returns {pass vq vqn} for one write in direction dir with netlist nl (dict) at corner c, WL pulse pw ns (50 %-50 %,
# at least the WL ramp) at WL slew wslew (default -slew). BL moves with slew -blslew.
proc write_sim {nl c dir pw tag {wslew ""}} {
    global run slew blslew cload settle BL_START WL_START
    if {$wslew eq ""} { set wslew $slew }
    set vdd [dict get $c vdd]
    set cell [dict get $nl name]
    set cn [file join $run $tag.cell.spice]
    simlib::write_netlist $nl $cn
    # Liberty convention: slew is 20-80 %, the linear ramp spans slew/0.6
    set ramp [expr {$wslew / 0.6}]
    set blramp [expr {$blslew / 0.6}]
    if {$pw < $ramp - 1e-9} { simlib::die "write_sim: WL pulse $pw ns shorter than its ramp $ramp ns" }
    set t1 $WL_START
    set r50 [expr {$t1 + $ramp / 2}]
    set f50 [expr {$r50 + $pw}]
    set t2 [expr {$f50 - $ramp / 2}]
    set tchk [expr {$f50 + $settle}]
    set tstop [expr {$tchk + 0.2}]
    if {$dir eq "w0"} { set bl 0; set q0 $vdd; set qn0 0; set want 0 } else { set bl $vdd; set q0 0; set qn0 $vdd; set want 1 }
    set d {}
    lappend d [simlib::spice_header $c]
    lappend d ".include [file tail $cn]"
    lappend d "VPWR vpwr 0 $vdd"
    lappend d "Xdut bl wl 0 0 vpwr vpwr q qn $cell"
    # BL moves from the old to the new value before WL starts to rise
    set blold [expr {$vdd - $bl}]
    lappend d [format "VBL bl 0 PWL(0 %s %.4fn %s %.4fn %s)" $blold $BL_START $blold [expr {$BL_START + $blramp}] $bl]
    lappend d [format "VWL wl 0 PWL(0 0 %.4fn 0 %.4fn %s %.4fn %s %.4fn 0)" $t1 [expr {$t1 + $ramp}] $vdd $t2 $vdd [expr {$t2 + $ramp}]]
    lappend d "CQ q 0 $cload"
    lappend d "CQN qn 0 $cload"
    lappend d ".ic v(q)=$q0 v(qn)=$qn0"
    lappend d ".control"
    lappend d "set num_threads=1"
    lappend d [format "tran 1p %.4fn 0 5p" $tstop]
    lappend d [format "meas tran vq find v(q) at=%.4fn" $tchk]
    lappend d [format "meas tran vqn find v(qn) at=%.4fn" $tchk]
    lappend d {echo "WFRES $&vq $&vqn"}
    lappend d ".endc"
    lappend d ".end"
    set deck [file join $run $tag.sp]
    set f [open $deck w]; puts $f [join $d \n]; close $f
    set out [simlib::ngspice $deck]
    if {![regexp {WFRES\s+(\S+)\s+(\S+)} $out -> vq vqn] || ![string is double $vq] || ![string is double $vqn]} {
        simlib::die "ngspice gave no result for $deck (see [file rootname $deck].out)"
    }
    set ok [expr {[simlib::level $vq $vdd] eq $want && [simlib::level $vqn $vdd] eq (1 - $want)}]
    return [list $ok $vq $vqn]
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

# ------------------------------------------------------------------ hand estimate (divider) inputs
# Measures per corner: Idsat of the drawn nfet (0.36/0.15 special) and hvt pfet (0.42/0.15 special) at |Vgs|=|Vds|=VDD,
# R = 0.75 VDD / (Idsat/W) in ohm um, and V_M of the storage inverter (hvt pfet 0.42 over nfet 0.36).
proc hand_inputs {c nmod pmod} {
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
    lappend d {echo "HANDI $&idn $&idp"}
    lappend d "dc VIN 0 $vdd 0.001"
    lappend d {meas dc vm find v(in) when v(out)=v(in)}
    lappend d {echo "HANDVM $&vm"}
    lappend d ".endc"
    lappend d ".end"
    set deck [file join $run hand_[dict get $c name].sp]
    set f [open $deck w]; puts $f [join $d \n]; close $f
    set out [simlib::ngspice $deck]
    if {![regexp {HANDI\s+(\S+)\s+(\S+)} $out -> idn idp] || ![regexp {HANDVM\s+(\S+)} $out -> vm]} {
        simlib::die "hand-estimate deck failed: $deck"
    }
    set rn [expr {0.75 * $vdd / ($idn / 0.36)}]
    set rp [expr {0.75 * $vdd / ($idp / 0.42)}]
    return [dict create idn $idn idp $idp rn $rn rp $rp k [expr {$rp / $rn}] vm $vm]
}

# Bisection on a 5 nm grid between lo and hi, whose results differ (checked at hi by the caller): at most $steps
# simulations. cmd is called with a width and returns 1 (writes) or 0. Returns {lo hi trace}.
proc bisect {lo hi okhi cmd} {
    global steps grid
    set trace {}
    for {set s 0} {$s < $steps && $hi - $lo > $grid * 1.5} {incr s} {
        set mid [snap [expr {($lo + $hi) / 2}]]
        if {$mid <= $lo || $mid >= $hi} break
        set ok [{*}$cmd $mid $s]
        lappend trace [list $mid $ok]
        if {$ok == $okhi} { set hi $mid } else { set lo $mid }
    }
    return [list $lo $hi $trace]
}

# Shortest writing WL pulse (50 %-50 %) at the netlist's sizes and WL slew wslew, by bisection between the WL ramp
# (a pulse that just reaches VDD) and the ramp + PW_SPAN (at most -steps simulations, 1 ps resolution).
# Returns {fails writes}: {ramp+span none} if the longest does not write, {floor ramp} if the ramp itself writes.
proc pw_bisect {nl c dir tag wslew} {
    global steps PW_SPAN
    set lo [expr {$wslew / 0.6}]
    set hi [expr {$lo + $PW_SPAN}]
    if {![lindex [write_sim $nl $c $dir $hi ${tag}_max $wslew] 0]} { return [list $hi none] }
    if {[lindex [write_sim $nl $c $dir $lo ${tag}_ramp $wslew] 0]} { return [list floor $lo] }
    for {set s 0} {$s < $steps && $hi - $lo > 0.0015} {incr s} {
        set mid [expr {round(($lo + $hi) / 2 * 1000) / 1000.0}]
        if {[lindex [write_sim $nl $c $dir $mid ${tag}_$s $wslew] 0]} { set hi $mid } else { set lo $mid }
    }
    return [list $lo $hi]
}

proc try_holder {nl c dir pw tag mode w s} {
    return [lindex [write_sim [grow_holders $nl $dir $mode $w] $c $dir $pw ${tag}_$s] 0]
}

proc try_writer {nl c dir pw tag wr w s} {
    foreach i $wr { set nl [simlib::set_role_width $nl [list $i] $w] }
    return [lindex [write_sim $nl $c $dir $pw ${tag}_$s] 0]
}

# The slews of the pulse margin: the description's and the bench slew (-slew).
proc pm_slews {pxs} { return [lsort -real -unique [concat $pxs [list $::slew]]] }

# ------------------------------------------------------------------ one corner
proc do_corner {nl cname} {
    global run hmaxf wmaxw desc slew pwmargin
    set c [simlib::corner $cname]
    set r [dict create corner $cname]
    lassign [simlib::promised_pulse [simlib::cell_desc $desc] $cname $desc] pxs pvs
    set pw [simlib::interp $pxs $pvs $slew]
    dict set r pw $pw
    set ro [simlib::roles $nl]
    set body [dict get $nl body]
    set nmod [dict get [lindex $body [lindex [dict get $ro NA] 0]] model]
    set pmod [dict get [lindex $body [lindex [dict get $ro P1] 0]] model]
    dict set r hand [hand_inputs $c $nmod $pmod]
    dict set r hand nmod $nmod
    dict set r hand pmod $pmod
    foreach {dir wr} [list w0 [dict get $ro NA] w1 [concat [dict get $ro NB] [dict get $ro NC]]] {
        set tag "${cname}_$dir"
        # the holder of this direction: XP1 keeps Q=1 against write 0, XP2 keeps Q_N=1 against write 1
        set h0 [simlib::role_width $nl [dict get $ro [expr {$dir eq "w0" ? "P1" : "P2"}]]]
        lassign [write_sim $nl $c $dir $pw ${tag}_drawn] ok vq vqn
        dict set r $dir drawn [list $ok $vq $vqn]
        # pulse margin at each slew of the description and the bench slew: a pulse of promise/pwmargin writes;
        # with -pwscan the shortest writing WL pulse at drawn sizes, 1 ps resolution
        set i 0
        foreach s [pm_slews $pxs] {
            set q [expr {[simlib::interp $pxs $pvs $s] / $pwmargin}]
            if {$q < $s / 0.6 - 1e-9} {
                dict set r $dir pm $s [list $q below_ramp]
            } else {
                dict set r $dir pm $s [list $q [lindex [write_sim $nl $c $dir $q ${tag}_pm$i $s] 0]]
            }
            if {$::pwscan} { dict set r $dir pwmin $s [pw_bisect $nl $c $dir ${tag}_pw$i $s] }
            incr i
        }
        dict set r $dir h0 $h0
        if {$ok && $::holders} {
            foreach mode {both one} {
                # holders grown from the drawn width h0 to hmaxf x h0
                set hi [snap [expr {$h0 * $hmaxf}]]
                set okhi [try_holder $nl $c $dir $pw ${tag}_$mode $mode $hi max]
                if {$okhi} {
                    dict set r $dir hold_$mode [list none $hi [list [list $hi 1]]]
                } else {
                    lassign [bisect $h0 $hi 0 [list try_holder $nl $c $dir $pw ${tag}_$mode $mode]] lo hi tr
                    dict set r $dir hold_$mode [list $lo $hi [linsert $tr 0 [list [snap [expr {$h0 * $hmaxf}]] 0]]]
                }
            }
        } elseif {!$ok} {
            # the drawn writer does not write: grow it from the drawn width (the rule minimum) to wmaxw
            set w0 [simlib::role_width $nl [list [lindex $wr 0]]]
            set okhi [try_writer $nl $c $dir $pw ${tag}_wr $wr $wmaxw max]
            if {!$okhi} {
                dict set r $dir writer [list $wmaxw none [list [list $wmaxw 0]]]
            } else {
                lassign [bisect $w0 $wmaxw 1 [list try_writer $nl $c $dir $pw ${tag}_wr $wr]] lo hi tr
                dict set r $dir writer [list $lo $hi [linsert $tr 0 [list $wmaxw 1]]]
            }
        }
        # the WL pulse a margin would need: shortest writing pulse with the holder(s) at (1 + margin) x drawn
        if {$::pwscan && $::holders} {
            foreach mode {both one} {
                set nlh [grow_holders $nl $dir $mode [snap [expr {$h0 * (1 + $::margin)}]]]
                dict set r $dir pwreq_$mode [pw_bisect $nlh $c $dir ${tag}_pq$mode $slew]
            }
        }
    }
    return $r
}

# ------------------------------------------------------------------ child mode: one corner into a part file
if {$mode eq "corner"} {
    set nl [simlib::read_netlist $netlist]
    set r [do_corner $nl $corner]
    set f [open $part w]; puts $f $r; close $f
    exit 0
}

# ------------------------------------------------------------------ main: corners in parallel (one process each)
lassign [simlib::open_netlist $netlist $cell $lib $run $out] netlist nlkind nl
set ro [simlib::roles $nl]
foreach role {NA NB NC N1 N2 P1 P2} {
    if {[llength [dict get $ro $role]] == 0} { simlib::die "$netlist: no device found for role $role" }
}
# the description: of this cell, with a promised pulse at every corner (refused before any simulation)
set dsc [simlib::cell_desc $desc]
if {![dict exists $dsc name] || [dict get $dsc name] ne [dict get $nl name]} {
    simlib::die "$desc describes '[expr {[dict exists $dsc name] ? [dict get $dsc name] : {}}]', the netlist is [dict get $nl name]"
}
set promise {}
foreach cn $corners { dict set promise $cn [simlib::promised_pulse $dsc $cn $desc] }
set slewsrc "given with -slew"
if {$slew eq ""} {
    set slew [lindex [lindex [dict get $promise [lindex $corners 0]] 0] 0]
    set slewsrc "the description's sharpest slew"
}
set pipes {}
puts "writefight: [dict get $nl name], corners $corners (one process each), pulse scans $pwscan, holders $holders"
foreach cn $corners {
    set part [file join $run part_$cn.tcl]
    file delete $part
    set cmd [list [info nameofexecutable] [info script] -mode corner -corner $cn -part $part -netlist $netlist \
        -run $run -steps $steps -slew $slew -blslew $blslew -cload $cload -settle $settle -grid $grid -hmaxf $hmaxf \
        -wmaxw $wmaxw -lib $lib -desc $desc -pwscan $pwscan -holders $holders -margin $margin -pwmargin $pwmargin]
    lappend pipes $cn [open |[concat $cmd [list 2>@1]] r]
}
set res {}
foreach {cn p} $pipes {
    set txt [read $p]
    if {[catch {close $p} err]} { puts stderr $txt; simlib::die "corner $cn failed: $err" }
    set f [open [file join $run part_$cn.tcl]]; dict set res $cn [read $f]; close $f
}

# ------------------------------------------------------------------ report and gate
set L {}
set checks {}
set skipped {}
set PULSE {}
set fail 0
proc chk {name ok text} {
    upvar #0 checks checks fail fail
    lappend checks [format "CHECK %-34s %s  %s" $name [expr {$ok ? "PASS" : "FAIL"}] $text]
    if {!$ok} { set fail 1 }
}
proc skip {name text} {
    upvar #0 checks checks skipped skipped
    lappend checks [format "CHECK %-34s SKIP  %s" $name $text]
    lappend skipped $name
}
proc pwtext {p} { if {$p eq "none"} { return "none" }; return [format %.3f $p] }
proc trace_text {tr} {
    set l {}
    foreach t $tr { lappend l [format "%.3f:%s" [lindex $t 0] [expr {[lindex $t 1] ? "w" : "f"}]] }
    return [join $l " "]
}
set ramp [expr {$slew / 0.6}]
lappend L "Write fight of [dict get $nl name] (sim/writefight.tcl)"
lappend L "netlist: $netlist ($nlkind)"
lappend L "promised WL pulse: write_pulse of $desc; Liberty checked: $views/${lib}__<corner>.lib"
lappend L [format "bench: BL and WL ideal sources, linear ramps 20-80 %% (full ramp = slew/0.6). BL (slew %s ns) moves from the" $blslew]
lappend L [format "  old to the new value at %.1f ns; one WL pulse from %.1f ns, width between its 50 %% points, WL slew %s ns" $BL_START $WL_START $slew]
lappend L [format "  (%s; full ramp %.4f ns) unless stated; %s on Q and on Q_N; start state by .ic." $slewsrc $ramp $cload]
lappend L "  A write passes when Q and Q_N sit at the new values (>0.8 VDD / <0.2 VDD) $settle ns after WL falls (50 %)."
lappend L "  ngspice gear, gmin 1e-15, step <= 5 ps, one thread."
lappend L "widths: 5 nm grid; <= 0.42 um special_* models, > 0.42 um plain nfet_01v8 / pfet_01v8_hvt (a model jump at 0.42);"
lappend L "  ad/as scale with W, pd/ps grow by 2 dW, extracted wiring C unchanged."
lappend L "holder growth at the promised pulse, two ways: 'both' = XP1 and XP2 grown together (the damaged copy), 'one' = only"
lappend L "  the pull-up that holds against this write (XP1 against write 0, XP2 against write 1). Bisection of $steps steps at"
lappend L "  most between the drawn width and [format %.0f $hmaxf]x it; margin = first failing width / drawn width - 1; the gate takes the smallest."
lappend L [format "pulse margin: at each slew, a pulse of promise / %.2f (at least the WL ramp) must write both values at the drawn sizes;" $pwmargin]
lappend L [format "  the shortest writing pulse (bisection between the ramp and the ramp + %.0f ns, 1 ps) must be <= promise / %.2f." $PW_SPAN $pwmargin]
lappend L ""
lappend L "Hand estimate (FN19-9 divider V_X = VDD R_down/(R_down + R_up); the notes: NFET pulling down R/W, PFET pulling up 2R/W)"
lappend L "  R = 0.75 VDD / (Idsat/W) measured on a 0.36/0.15 nfet and a 0.42/0.15 hvt pfet of the netlist's models"
lappend L "  (notes/KIT-NOTES: R ~ 2.8 kOhm um at tt); k = R_pfet/R_nfet, the hvt pfet's weakness (the notes take 2);"
lappend L "  V_M of the 0.42 hvt / 0.36 inverter by DC sweep (the notes take VDD/2)."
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
    set h [dict get $r hand]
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
lappend L "Promised WL pulse (the description) against the Liberty and the shortest writing pulse at drawn sizes"
foreach cn $corners {
    lassign [dict get $promise $cn] pxs pvs
    set r [dict get $res $cn]
    lappend L [format "  %s: promise %s ns at WL slews %s ns; at the bench slew %s ns: %.4f ns" $cn [join $pvs /] [join $pxs /] $slew [dict get $r pw]]
    # Liberty: its min_pulse_width may not exceed the promise at any slew of either table
    set libf [file join $views ${lib}__$cn.lib]
    set lt [simlib::liberty_mpw_table $libf]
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
        lappend L "    Liberty min_pulse_width vs promise (ns, by WL slew): [join $cmp {; }]"
        chk liberty_mpw_$cn [expr {[llength $over] == 0}] [expr {[llength $over] ? "Liberty asks for more than the promise at slew [join $over ,]" : "Liberty <= promise at every slew"}]
    }
    # pulse margin per slew
    foreach s [pm_slews $pxs] {
        set pv [simlib::interp $pxs $pvs $s]
        set sramp [expr {$s / 0.6}]
        set ok 1
        set why {}
        set worst {}
        foreach dir {w0 w1} {
            lassign [dict get $r $dir pm $s] q w
            if {$w eq "below_ramp"} {
                set ok 0
                lappend why [format "%s: promise/%.2f = %.4f is shorter than the WL ramp %.4f" $dir $pwmargin $q $sramp]
            } else {
                if {!$w} { set ok 0 }
                lappend why [format "%s at %.4f: %s" $dir $q [expr {$w ? "writes" : "DOES NOT WRITE"}]]
            }
            if {[dict exists $r $dir pwmin $s]} {
                lassign [dict get $r $dir pwmin $s] plo phi
                if {$phi eq "none"} { set ok 0; set worst [list $dir none $plo]; continue }
                if {$worst eq "" || ([lindex $worst 1] ne "none" && $phi > [lindex $worst 1])} { set worst [list $dir $phi $plo] }
            }
        }
        set sn [format "pulse_margin_%s_%s" $cn $s]
        if {$worst ne ""} {
            lassign $worst wdir phi plo
            if {$phi eq "none"} {
                lappend L [format "    slew %s: promise %.4f; %s does not write up to %.3f ns" $s $pv $wdir $plo]
            } else {
                set rt [expr {$pv / $phi}]
                if {$rt < $pwmargin - 1e-9} { set ok 0 }
                lappend L [format "    slew %s: promise %.4f, shortest writing pulse %.3f ns (%s%s), promise / shortest = %.4f" $s $pv $phi $wdir \
                    [expr {$plo eq "floor" ? ", the ramp itself writes" : [format ", fails at %.3f" $plo]}] $rt]
                lappend why [format "promise/shortest %.4f" $rt]
            }
            lappend PULSE [format "PULSE %s %s promise %.4f ramp %.4f dir %s shortest_fails %s shortest_writes %s" $cn $s $pv $sramp $wdir \
                $plo [pwtext $phi]]
        } else {
            lappend why "shortest not scanned (-pwscan 0)"
        }
        chk $sn $ok [join $why {; }]
    }
}
lappend L ""
lappend L "Simulation"
set margins {}
foreach cn $corners {
    set r [dict get $res $cn]
    lappend L [format "  %s: WL pulse %.4f ns (the promise at WL slew %s ns)" $cn [dict get $r pw] $slew]
    foreach dir {w0 w1} {
        set dd [dict get $r $dir]
        lassign [dict get $dd drawn] ok vq vqn
        set h0 [dict get $dd h0]
        lappend L [format "    %s drawn sizes: %s (Q %.3f V, Q_N %.3f V at the check)" $dir [expr {$ok ? "writes" : "DOES NOT WRITE"}] $vq $vqn]
        chk "write_drawn_${cn}_$dir" $ok [format "Q %.3f V, Q_N %.3f V" $vq $vqn]
        if {[dict exists $dd pwmin $slew]} {
            lassign [dict get $dd pwmin $slew] plo phi
            lappend L [format "    %s shortest writing WL pulse at these sizes: %s ns (fails at %s ns); WL pulse used / shortest = %s" \
                $dir [pwtext $phi] [pwtext $plo] [expr {$phi eq "none" ? "-" : [format %.2f [expr {[dict get $r pw] / $phi}]]}]]
        }
        foreach mode {both one} {
            if {![dict exists $dd pwreq_$mode]} continue
            lassign [dict get $dd pwreq_$mode] plo phi
            lappend L [format "    %s shortest writing WL pulse with holders %-4s at %.0f %% over drawn: %s ns (a WL pulse for a %.0f %% margin)" \
                $dir $mode [expr {100 * $margin}] [pwtext $phi] [expr {100 * $margin}]]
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
            dict lappend margins $cn [list $m $dir $mode]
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
# margin gate at the gate corner: the smallest over both directions and both ways of growing
if {[lsearch -exact $corners $gatecorner] >= 0} {
    if {[dict exists $margins $gatecorner] && [llength [dict get $margins $gatecorner]] == 4} {
        lassign [lindex [lsort -real -index 0 [dict get $margins $gatecorner]] 0] m mdir mmode
        chk "margin_$gatecorner" [expr {$m >= $margin - 1e-9}] [format "%.1f %% (%s, holders %s; target >= %.0f %%)" [expr {100*$m}] $mdir $mmode [expr {100*$margin}]]
    } elseif {!$holders} {
        skip "margin_$gatecorner" "holder study skipped (-holders 0)"
    } else {
        chk "margin_$gatecorner" 0 "no margin: a drawn-size write fails"
    }
}
lappend L ""
lappend L "Summary"
lappend L [format "  chosen widths: writer XNA %.2f um, XNB %.2f + XNC %.2f um in series (the drawn widths; the rule minimum is 0.36)," $wNA $wNB $wNC]
lappend L [format "  holders XP1 %.2f um, XP2 %.2f um (drawn). Margins are holder growth to the first failing width at the promised" $wP $wP2]
lappend L "  WL pulse, per corner:"
foreach cn $corners {
    if {![dict exists $margins $cn]} {
        lappend L "  $cn: [expr {$holders ? "no margin (a drawn-size write fails)" : "not studied (-holders 0)"}]"
        continue
    }
    set ms {}
    foreach e [dict get $margins $cn] {
        lassign $e m d md
        lappend ms [format "%s/%s %.1f %%" $d $md [expr {100 * $m}]]
    }
    lappend L "  $cn: [join $ms {, }]"
}
if {!$pwscan} { lappend skipped "pulse scans (-pwscan 0)" }
lappend L ""
foreach c $checks { lappend L $c }
# holder limits and pulses, machine-readable (the tests build their limit cases from them)
foreach cn $corners {
    foreach dir {w0 w1} {
        foreach mode {both one} {
            if {[dict exists $res $cn $dir hold_$mode]} {
                lassign [dict get $res $cn $dir hold_$mode] lo hi
                lappend L [format "LIMIT %s %s %s holder_writes %s holder_fails %.3f drawn %.4f" $cn $dir $mode [if {$lo eq "none"} {string cat none} else {format %.3f $lo}] $hi [dict get $res $cn $dir h0]]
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

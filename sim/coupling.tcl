# sim/coupling.tcl: coupling flip threshold of the storage nodes (ngspice on the extracted netlist, every corner
# of spec/corners.tcl).
#
#   tclsh sim/coupling.tcl -cell CELL [-netlist F] [-out build/CELL/coupling.rpt] [-run build/CELL/cpl] [-corners "..."]
#                          [-jobs 2] [-slews "0.01 0.05"] [-cload 5f] [-cmax 64] [-steps 10]
#   tclsh sim/coupling.tcl -check "CORNER STORED NODE EDGE SLEW OTHER" -cc FF [-netlist F] [-run DIR]
#       one simulation of one case at one Cc; prints "CHECK held|flipped dd=V" (the tests' limit cases)
#
# Bench, per corner and stored value (Q = 1 or Q = 0, set by .ic): WL low (hold), BL held at the complement of the
# stored bit (the bitline has moved on to the next row's data); VPWR = VPB = the corner's VDD, VGND = VNB = 0.
# The aggressor is an ideal full-swing ramp (0 -> VDD "rise", after being low; VDD -> 0 "fall", after being high,
# so its coupling capacitor is charged) at a 20-80 % slew of each -slews value (full ramp slew/0.6), 0.5 ns after
# the start, through a capacitor Cc to one storage node (Q or Q_N). Loads: -cload on the node under attack; the other
# output either carries -cload too ("other = load": the cell driving a mux select from both outputs) or nothing
# ("other = open": an unused output, as the Q_N of most latches in the block).
# The stored bit is held when, -settle ns after the aggressor's edge, v(Q) - v(Q_N) still has the stored sign and is
# at least -hold x VDD; anything else (flipped, or not settled) counts as a flip.
# Smallest flipping Cc: ngspice alters Cc in a .control loop: Cc = 0 must hold, Cc = -cmax fF must flip (else "no
# flip"), then -steps bisection steps (a count, no tolerance); reported: last holding and first flipping Cc.
# Bound for the routed block: half the smallest first-flipping Cc over every corner and case (line BOUND).
# One ngspice process per corner and stored value, -jobs at once, one thread each. Exit 0 done, 2 error.

set here [file dirname [file normalize [info script]]]
source [file join $here simlib.tcl]

set o [simlib::opts $argv [dict create netlist "" out "" run "" corners "" cell "" lib sky130_mz_ef \
    slews "0.01 0.05" cload 5f cmax 64 steps 10 settle 3.0 hold 0.6 jobs 2 table spec/corners.tcl \
    check "" cc "" cases ""]]
dict with o {}
if {$cell eq ""} { simlib::die "-cell is required (the Makefile's CELL)" }
# a latch's storage nodes, with the pins of the latch benches (others are refused)
simlib::latch_bench [simlib::cell_desc [file join cells $cell cell.tcl]] [file join cells $cell cell.tcl] coupling
if {$out eq ""} { set out [file join build $cell coupling.rpt] }
if {$run eq ""} { set run [file join build $cell cpl] }
if {$cases eq ""} { set cases [file rootname $out].cases }
foreach {k v} [list cmax $cmax steps $steps settle $settle hold $hold jobs $jobs] {
    if {![string is double -strict $v] || $v <= 0} { simlib::die "-$k must be a positive number, got '$v'" }
}
if {![string is integer -strict $steps] || ![string is integer -strict $jobs]} { simlib::die "-steps and -jobs are counts" }
foreach s $slews { if {![string is double -strict $s] || $s <= 0} { simlib::die "bad slew '$s'" } }
set cloadf [simlib::num $cload]
# time of the aggressor's edge (ns): after the released .ic nodes have settled
set tedge 0.5
# the storage pins of the cell and the bench node of every pin
set storage {Q Q_N}
set pinnode {BL bl WL wl VGND 0 VNB 0 VPB vpwr VPWR vpwr Q q Q_N qn}

# ------------------------------------------------------------------ corner table (read by simlib)
simlib::use_table $table
if {$corners eq ""} { set corners [simlib::corners] }
proc corner {name} { return [simlib::corner $name] }
foreach c $corners { corner $c }

# ------------------------------------------------------------------ decks
# The deck's fixed part: models, the cell, supplies, loads, the aggressor and its two coupling capacitors
# (Cc to Q and to Q_N, the one not in use at 1e-21 F), start state of stored value s.
proc deck_head {c nl netlist s} {
    global pinnode
    set vdd [dict get $c vdd]
    set conn {}
    foreach p [dict get $nl pins] {
        if {![dict exists $pinnode $p]} { simlib::die "$netlist: pin $p is not one of [dict keys $pinnode]" }
        lappend conn [dict get $pinnode $p]
    }
    foreach p [dict keys $pinnode] {
        if {$p ni [dict get $nl pins]} { simlib::die "$netlist: no pin $p" }
    }
    set d {}
    lappend d [simlib::spice_header $c]
    lappend d ".include [file normalize $netlist]"
    lappend d "VPWR vpwr 0 $vdd"
    lappend d [format "VBL bl 0 %s" [expr {$s ? 0 : $vdd}]]
    lappend d "VWL wl 0 0"
    lappend d "Xdut [join $conn] [dict get $nl name]"
    lappend d "CLQ q 0 1e-21"
    lappend d "CLQN qn 0 1e-21"
    # a PWL from the start (no DC value): the operating point takes its time-0 level, altered per case
    lappend d "VAGG agg 0 PWL(0 0 1n 0)"
    lappend d "CCQ agg q 1e-21"
    lappend d "CCQN agg qn 1e-21"
    lappend d [format ".ic v(q)=%s v(qn)=%s" [expr {$s ? $vdd : 0}] [expr {$s ? 0 : $vdd}]]
    return $d
}

# Control lines that set one case up: the aggressor's PWL, the loads, Cc off on both nodes.
proc case_setup {vdd edge slew node other} {
    global tedge cloadf
    set ramp [expr {$slew / 0.6}]
    lassign [expr {$edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] v0 v1
    set l {}
    lappend l [format "alter @vagg\[pwl\] = \[ 0 %s %.4fn %s %.4fn %s \]" $v0 $tedge $v0 [expr {$tedge + $ramp}] $v1]
    set lq [expr {$node eq "Q" || $other eq "load" ? $cloadf : 1e-21}]
    set lqn [expr {$node eq "Q_N" || $other eq "load" ? $cloadf : 1e-21}]
    lappend l "alter clq = $lq" "alter clqn = $lqn" "alter ccq = 1e-21" "alter ccqn = 1e-21"
    return $l
}

# Control lines of one simulation with Cc = $var on the node's capacitor; leaves vector `held` (1/0) and `dd`.
proc case_sim {c slew node var} {
    global tedge settle hold
    set ramp [expr {$slew / 0.6}]
    set tchk [expr {$tedge + $ramp + $settle}]
    set tstop [expr {$tchk + 0.05}]
    set tmax [expr {min(5.0, 1000.0 * $ramp / 10)}]
    set s [dict get $c stored]
    set vdd [dict get $c vdd]
    set l {}
    lappend l "alter [expr {$node eq "Q" ? "ccq" : "ccqn"}] = $var"
    lappend l [format "tran 1p %.4fn 0 %.2fp" $tstop $tmax]
    lappend l [format "meas tran vq find v(q) at=%.4fn" $tchk]
    lappend l [format "meas tran vqn find v(qn) at=%.4fn" $tchk]
    lappend l [format "let dd = %s(vq - vqn)" [expr {$s ? "" : "-"}]]
    lappend l [format "let held = dd gt %.4f" [expr {$hold * $vdd}]]
    return $l
}

# One deck per corner and stored value: the quiet check, then every case of (node, other, edge, slew):
# Cc = cmax, then bisection. Output lines: QUIET dd held; CPL node other edge slew lo hi (F; hi "none": no flip).
proc write_deck {deck c nl netlist} {
    global storage slews cmax steps
    set vdd [dict get $c vdd]
    set d [deck_head $c $nl $netlist [dict get $c stored]]
    lappend d ".control" "set num_threads=1"
    lappend d {*}[case_setup $vdd fall [lindex $slews 0] Q load]
    lappend d {*}[case_sim $c [lindex $slews 0] Q 1e-21]
    lappend d {echo "QUIET $&dd $&held"} "destroy all"
    set cm [expr {$cmax * 1e-15}]
    foreach node $storage {
        foreach other {load open} {
            foreach edge {fall rise} {
                foreach slew $slews {
                    set tag "$node $other $edge $slew"
                    lappend d "* ---- case $tag" {*}[case_setup $vdd $edge $slew $node $other]
                    lappend d "set lo = 0" "set hi = $cm"
                    lappend d {*}[case_sim $c $slew $node {$hi}]
                    lappend d "if held" "  echo \"CPL $tag \$hi none\"" "else"
                    lappend d "  destroy all" "  repeat $steps" "    let mid = (\$lo + \$hi) / 2" "    set mid = \"\$&mid\""
                    foreach l [case_sim $c $slew $node {$mid}] { lappend d "    $l" }
                    lappend d "    if held" "      set lo = \"\$mid\"" "    else" "      set hi = \"\$mid\"" "    end"
                    lappend d "    echo \"STEP $tag \$mid \$&held\"" "    destroy all" "  end"
                    lappend d "  echo \"CPL $tag \$lo \$hi\"" "end" "destroy all"
                }
            }
        }
    }
    lappend d ".endc" ".end"
    set f [open $deck w]; puts $f [join $d \n]; close $f
}

# Parse one deck's output: dict quiet {dd held} cases {tag {lo hi}}.
proc parse_out {deck out} {
    global storage slews
    if {![regexp {QUIET\s+(\S+)\s+(\S+)} $out -> dd held] || ![string is double -strict $dd]} {
        simlib::die "$deck: no quiet result (see [file rootname $deck].out)"
    }
    if {[regexp -line {^.*(timestep too small|Error[^\n]*)} $out m]} { simlib::die "$deck: ngspice: $m" }
    set r [dict create quiet [list $dd $held] cases {}]
    foreach {- node other edge slew lo hi} [regexp -all -inline -line {^CPL (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$} $out] {
        if {![string is double -strict $lo] || ($hi ne "none" && ![string is double -strict $hi])} {
            simlib::die "$deck: bad result line CPL $node $other $edge $slew $lo $hi"
        }
        dict set r cases [list $node $other $edge $slew] [list $lo $hi]
    }
    set n [expr {[llength $storage] * 2 * 2 * [llength $slews]}]
    if {[dict size [dict get $r cases]] != $n} {
        simlib::die "$deck: [dict size [dict get $r cases]] case results, want $n (see [file rootname $deck].out)"
    }
    return $r
}

# Run decks, at most $jobs ngspice processes at once (one thread each); returns dict deck -> output text.
# Every running process's output is read as it comes (event loop): a pipe nobody reads would stall it.
proc run_decks {decks} {
    global jobs RUN
    set ::env(OMP_NUM_THREADS) 1
    set RUN [dict create todo $decks running 0 outs {}]
    start_decks
    while {[dict get $RUN running] > 0} { vwait RUN }
    return [dict get $RUN outs]
}
# an error inside an event handler stops the run (instead of leaving run_decks waiting)
proc bgerror {msg} { simlib::die "ngspice runner: $msg" }
proc start_decks {} {
    global jobs RUN
    while {[llength [dict get $RUN todo]] && [dict get $RUN running] < $jobs} {
        set todo [lassign [dict get $RUN todo] deck]
        dict set RUN todo $todo
        puts "coupling: running [file tail $deck]"
        set p [open |[list ngspice -n -D num_threads=1 -b $deck 2>@1] r]
        fconfigure $p -blocking 0
        set ::RUNBUF($deck) ""
        dict incr RUN running
        fileevent $p readable [list read_deck $p $deck]
    }
}
proc read_deck {p deck} {
    global RUN
    append ::RUNBUF($deck) [read $p]
    if {![eof $p]} return
    fconfigure $p -blocking 1
    # ngspice may exit non-zero after warnings: the result lines decide
    catch {close $p}
    set txt $::RUNBUF($deck)
    set f [open [file rootname $deck].out w]; puts $f $txt; close $f
    dict set RUN outs $deck $txt
    dict incr RUN running -1
    start_decks
}

# ------------------------------------------------------------------ one case at one Cc (the tests' limit cases)
if {$check ne ""} {
    if {[llength $check] != 6 || ![string is double -strict $cc]} {
        simlib::die "-check wants \"CORNER STORED NODE EDGE SLEW OTHER\" and -cc FF"
    }
    lassign $check cn s node edge slew other
    if {$s ni {0 1} || $node ni $storage || $edge ni {rise fall} || $other ni {load open}} {
        simlib::die "-check: bad case '$check'"
    }
    lassign [simlib::open_netlist $netlist $cell $lib $run [file join $run x]] netlist nlkind nl
    set c [corner $cn]
    dict set c stored $s
    set d [deck_head $c $nl $netlist $s]
    lappend d ".control" "set num_threads=1" {*}[case_setup [dict get $c vdd] $edge $slew $node $other]
    lappend d {*}[case_sim $c $slew $node [expr {$cc * 1e-15}]]
    lappend d {echo "ONE $&dd $&held"} ".endc" ".end"
    set deck [file normalize [file join $run check_[join $check _]_$cc.sp]]
    set f [open $deck w]; puts $f [join $d \n]; close $f
    set txt [dict get [run_decks [list $deck]] $deck]
    if {![regexp {ONE\s+(\S+)\s+(\S+)} $txt -> dd held] || ![string is double -strict $dd]} {
        simlib::die "$deck: no result"
    }
    puts [format "CHECK %s dd=%.4f" [expr {$held ? "held" : "flipped"}] $dd]
    exit 0
}

# ------------------------------------------------------------------ main
set t0 [clock milliseconds]
lassign [simlib::open_netlist $netlist $cell $lib $run $out] netlist nlkind nl
set decks {}
foreach cn $corners {
    foreach s {1 0} {
        set c [corner $cn]
        dict set c stored $s
        set deck [file normalize [file join $run ${cn}_q$s.sp]]
        write_deck $deck $c $nl $netlist
        lappend decks $deck
        dict set deckof $deck [list $cn $s]
    }
}
set outs [run_decks $decks]
set res {}
foreach deck $decks {
    lassign [dict get $deckof $deck] cn s
    set r [parse_out $deck [dict get $outs $deck]]
    lassign [dict get $r quiet] dd held
    if {!$held} { simlib::die "$cn stored $s: the bit is not held without an aggressor (Q - Q_N = $dd V)" }
    dict set res $cn $s $r
}
set runtime [expr {([clock milliseconds] - $t0) / 1000.0}]

# ------------------------------------------------------------------ report
proc ff {x} { if {$x eq "none"} { return "-" }; return [format %.2f [expr {$x * 1e15}]] }
set ramps [join [lmap s $slews { format "%s ns (full ramp %.3f)" $s [expr {$s / 0.6}] }] ", "]
set L {}
lappend L "Coupling flip threshold of [dict get $nl name] (sim/coupling.tcl)"
lappend L "netlist: $netlist ($nlkind)"
set lf [format "%.3g fF" [expr {$cloadf * 1e15}]]
lappend L "bench: WL low, BL at the complement of the stored bit, stored bit by .ic; an ideal full-swing aggressor"
lappend L "  ramp at 20-80 % slew $ramps, [format %.1f $tedge] ns after the start, through Cc to Q or to Q_N"
lappend L "  (0.01 ns: the Liberty tables' smallest slew, the fastest plausible edge; 0.05 ns: a fast routed net)."
lappend L "  rise = aggressor 0 -> VDD after being low; fall = VDD -> 0 after being high (Cc charged)."
lappend L "loads: $lf on the node under attack (about one mux select pin and its wire); the other output $lf"
lappend L "  ('load': the cell driving mux selects from both outputs) or nothing ('open': an unused output, as"
lappend L "  most Q_N of the block). The bound takes the smallest over both."
lappend L "held: v(Q) - v(Q_N) keeps the stored sign and >= $hold VDD, $settle ns after the edge; else flipped"
lappend L "  (an unsettled node counts as flipped). Cc: 0 holds, $cmax fF flips or 'no flip', then $steps bisection"
lappend L "  steps in a .control loop (resolution [format %.3f [expr {$cmax / 2.0**$steps}]] fF). Figures: the first"
lappend L "  flipping Cc in fF ('-': no flip up to $cmax fF). ngspice gear, gmin 1e-15, one thread."
lappend L ""
set hdr [format "%-13s %-8s %-4s" corner stored edge]
foreach other {load open} { foreach slew $slews { append hdr [format " %13s" "$other/$slew"] } }
lappend L "Smallest flipping Cc (fF) per aggressor on Q and on Q_N; columns: other output / slew (ns)"
lappend L $hdr
set worst ""
set noflip 0
set ncases 0
foreach cn $corners {
    set cworst ""
    foreach s {1 0} {
        foreach node $storage {
            foreach edge {fall rise} {
                set row [format "%-13s %-8s %-4s" $cn "$node=[expr {$node eq "Q" ? $s : 1 - $s}]" $edge]
                set any 0
                foreach other {load open} {
                    foreach slew $slews {
                        lassign [dict get $res $cn $s cases [list $node $other $edge $slew]] lo hi
                        incr ncases
                        append row [format " %13s" [ff $hi]]
                        if {$hi eq "none"} { incr noflip; continue }
                        set any 1
                        set e [list $hi $cn $s $node $edge $slew $other $lo]
                        if {$worst eq "" || $hi < [lindex $worst 0]} { set worst $e }
                        if {$cworst eq "" || $hi < [lindex $cworst 0]} { set cworst $e }
                    }
                }
                if {$any} { lappend L $row }
            }
        }
    }
    dict set cw $cn $cworst
}
lappend L "($noflip of $ncases cases do not flip up to $cmax fF: the edge that pushes a node further towards its own rail.)"
lappend L ""
lappend L "Per corner, smallest flipping Cc:"
proc casetext {e} {
    lassign $e hi cn s node edge slew other lo
    return [format "%s fF (stored Q=%s, aggressor %s on %s, slew %s, other output %s; holds at %s fF)" \
        [ff $hi] $s $edge $node $slew $other [ff $lo]]
}
foreach cn $corners {
    set e [dict get $cw $cn]
    lappend L [format "  %-13s %s" $cn [expr {$e eq "" ? "no flip" : [casetext $e]}]]
}
if {$worst eq ""} { simlib::die "no case flips up to $cmax fF: raise -cmax" }
# rounded down to the 0.01 fF the report prints (the block gate reads the printed figure)
set bound [expr {floor([lindex $worst 0] * 1e15 / 2 * 100) / 100.0}]
lappend L ""
lappend L [format "BOUND %.2f fF  = half the smallest flipping Cc: %s %s" $bound [lindex $worst 1] [casetext $worst]]
lappend L "  routed block: no storage net may have more coupling than this to any one other net (flow/block/coupling.tcl)"
lappend L [format "WORST %s %s %s %s %s %s lo %.4f hi %.4f" [lindex $worst 1] [lindex $worst 2] [lindex $worst 3] \
    [lindex $worst 4] [lindex $worst 5] [lindex $worst 6] [expr {[lindex $worst 7] * 1e15}] [expr {[lindex $worst 0] * 1e15}]]
lappend L [format "runtime %.0f s, %d ngspice decks, %d at once" $runtime [llength $decks] $jobs]
# every case, machine-readable, beside the report (not committed)
set C {}
foreach cn $corners {
    foreach s {1 0} {
        dict for {k v} [dict get $res $cn $s cases] {
            lassign $v lo hi
            lappend C "CASE $cn $s $k lo [ff $lo] hi [ff $hi]"
        }
    }
}
file mkdir [file dirname $out]
set f [open $out.tmp w]; puts $f [join $L \n]; close $f
file rename -force $out.tmp $out
set f [open $cases w]; puts $f [join $C \n]; close $f
puts [join $L \n]
exit 0

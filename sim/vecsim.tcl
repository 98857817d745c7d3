# sim/vecsim.tcl: vector simulation gate of the cfglat cell: the extracted netlist in ngspice against the functional
# Verilog model in Icarus, the same vector file driving both, at every corner of the project's corner table.
#
#   tclsh sim/vecsim.tcl [-netlist F] [-vec tests/cases/sim/cfglat_1.vec] [-out build/cfglat_1/vecsim.rpt]
#                        [-run build/vec] [-corners "all of spec/corners.tcl"] [-table spec/corners.tcl] [-mpw NS]
#                        [-cload 5f] [-maxcap 1] [-tscale 1] [-jobs 2] [-views views]
#
# ngspice: BL and WL ideal PWL sources, linear ramps of -slew ns 20-80 % (full ramp slew/0.6) centred on each event
# time; gear, gmin 1e-15, step <= 5 ps; Q and Q_N read at each sample time. Loads, the same on Q and on Q_N (the cell
# driving a transmission-gate select pair): -cload (the stated load in use) and, with -maxcap 1, the max_capacitance
# of the Liberty covering the corner. At max_capacitance the fixed part A of every vector time A+Bm may be stretched
# by -tscale (default 1: not stretched; the outputs settle within the vector file's times at every corner, measured
# 2026-12-18); the m part never is (the bursts stay at the Liberty's pulse width).
# Digital: > 0.8 VDD = 1, < 0.2 VDD = 0, else X. Icarus: the model's Q and Q_N at the same times.
# m (the vector file's time unit) = WL min_pulse_width at the bench slew of the Liberty covering the corner
# (-views/<lib>__<liberty>.lib, spec/corners.tcl); 1 ns without it, or -mpw if given.
# Gate: every sample at every corner and load is 0 or 1 in both benches and the two are equal. Exit 0 PASS, 1 FAIL,
# 2 error. One ngspice process per corner and load, -jobs at once (one thread each).
# Aggressor (AG events of the vector file): -qinj fC injected into Q and into Q_N over one ramp per edge.
# Also writes CROSS lines: the times Q and Q_N cross 0.2/0.5/0.8 VDD (for the tests' limit cases).

set here [file dirname [file normalize [info script]]]
source [file join $here simlib.tcl]

set o [simlib::opts $argv [dict create netlist "" vec tests/cases/sim/cfglat_1.vec out build/cfglat_1/vecsim.rpt \
    run build/vec corners "" table spec/corners.tcl cell cfglat_1 lib sky130_mz_ef slew 0.1 cload 5f qinj 6 mpw "" \
    model "" maxcap 1 tscale 1 jobs 2 views views]]
dict with o {}
simlib::use_table $table
if {$corners eq ""} { set corners [simlib::corners] }
foreach cn $corners { simlib::corner $cn }
if {$maxcap ni {0 1}} { simlib::die "-maxcap must be 0 or 1" }
if {![string is double -strict $tscale] || $tscale < 1} { simlib::die "-tscale must be a number >= 1" }
if {![string is integer -strict $jobs] || $jobs < 1} { simlib::die "-jobs must be a count >= 1" }
set cloadf [simlib::num $cload]
if {$cloadf <= 0} { simlib::die "-cload $cload is not a capacitance > 0" }
if {$model eq ""} { set model [file join cells $cell ${lib}__$cell.functional.v] }

# ------------------------------------------------------------------ vector file
# Returns a list of events {t kind arg line} with times evaluated for unit m (ns).
proc read_vec {path m {ts 1.0}} {
    if {![file exists $path]} { simlib::die "vector file $path not found" }
    set f [open $path]; set lines [split [read $f] \n]; close $f
    set ev {}
    set n 0
    set last 0.0
    foreach l $lines {
        incr n
        set l [string trim $l]
        if {$l eq "" || [string match #* $l]} continue
        set tok [regexp -all -inline {\S+} $l]
        if {[llength $tok] != 3} { simlib::die "$path:$n: need <time> <what> <arg>" }
        lassign $tok tt kind arg
        if {[regexp {^([-+]?[0-9.]+)(?:\+([0-9.]+)m)?$} $tt -> a b]} {
            if {$b eq ""} { set b 0 }
            set t [expr {$a * $ts + $b * $m}]
        } else {
            simlib::die "$path:$n: bad time '$tt'"
        }
        if {$t < $last - 1e-12} { simlib::die "$path:$n: time goes back" }
        set last $t
        switch -- $kind {
            BL - WL - AG { if {$arg ni {0 1}} { simlib::die "$path:$n: level must be 0 or 1" } }
            S { if {![regexp {^[A-Za-z0-9_]+$} $arg]} { simlib::die "$path:$n: bad label" } }
            END {}
            default { simlib::die "$path:$n: unknown event $kind" }
        }
        lappend ev [list $t $kind $arg $n]
    }
    if {[lindex $ev end 1] ne "END"} { simlib::die "$path: last event must be END" }
    set pins {BL WL}
    foreach e $ev { if {[lindex $e 1] eq "AG"} { set pins {BL WL AG}; break } }
    foreach pin $pins {
        set ok 0
        foreach e $ev { if {[lindex $e 1] eq $pin && [lindex $e 0] == 0} { set ok 1 } }
        if {!$ok} { simlib::die "$path: $pin needs a start level at time 0" }
    }
    return $ev
}

# PWL text of one input: start level at 0, then ramps of full width r centred on each change
proc pwl {ev pin vdd r} {
    set pts {}
    set lv ""
    set tprev -1
    foreach e $ev {
        lassign $e t kind arg n
        if {$kind ne $pin} continue
        set v [expr {$arg * $vdd}]
        if {$lv eq ""} {
            if {$t != 0} { simlib::die "$pin: first event must be at time 0" }
            lappend pts 0 $v
            set lv $v
            set tprev 0
            continue
        }
        if {$v == $lv} continue
        set t0 [expr {$t - $r / 2}]
        set t1 [expr {$t + $r / 2}]
        if {$t0 <= $tprev} { simlib::die "$pin: event at [format %.4f $t] ns too close to the previous one (ramp $r ns)" }
        lappend pts [format %.5fn $t0] $lv [format %.5fn $t1] $v
        set tprev $t1
        set lv $v
    }
    return "PWL([join $pts { }])"
}

# Aggressor as charge injection (no load on Q/Q_N): each AG edge after time 0 drives a current pulse of width r
# (10 ps edges) carrying qinj fC into Q and into Q_N, positive for AG 1, negative for AG 0.
proc inj_pwl {ev r} {
    global qinj
    set i [expr {$qinj * 1e-15 / $r / 1e-9}]
    set pts [list 0 0]
    set tprev 0
    foreach e $ev {
        lassign $e t kind arg
        if {$kind ne "AG" || $t == 0} continue
        set s [expr {$arg ? $i : -$i}]
        set t0 [expr {$t - $r / 2 - 0.005}]
        set t1 [expr {$t + $r / 2 + 0.005}]
        if {$t0 <= $tprev} { simlib::die "AG: event at [format %.4f $t] ns too close to the previous one" }
        foreach {tt v} [list $t0 0 [expr {$t0 + 0.01}] $s [expr {$t1 - 0.01}] $s $t1 0] {
            lappend pts [format %.5fn $tt] [format %.6g $v]
        }
        set tprev $t1
    }
    return "PWL([join $pts { }])"
}

# ------------------------------------------------------------------ ngspice deck of one corner
proc spice_deck {nl cn tag cl ev} {
    global run slew qinj
    set c [simlib::corner $cn]
    set vdd [dict get $c vdd]
    set r [expr {$slew / 0.6}]
    set cellf [file join $run cell.spice]
    simlib::write_netlist $nl $cellf
    set tend [lindex $ev end 0]
    set d {}
    lappend d [simlib::spice_header $c]
    lappend d ".include [file tail $cellf]"
    lappend d "VPWR vpwr 0 $vdd"
    lappend d "Xdut bl wl 0 0 vpwr vpwr q qn [dict get $nl name]"
    lappend d "VBL bl 0 [pwl $ev BL $vdd $r]"
    lappend d "VWL wl 0 [pwl $ev WL $vdd $r]"
    lappend d [format "CQ q 0 %.6e" $cl]
    lappend d [format "CQN qn 0 %.6e" $cl]
    set hasag 0
    foreach e $ev { if {[lindex $e 1] eq "AG"} { set hasag 1 } }
    if {$hasag} {
        set inj [inj_pwl $ev $r]
        lappend d "IAGQ 0 q $inj"
        lappend d "IAGQN 0 qn $inj"
    }
    lappend d ".control"
    lappend d "set num_threads=1"
    lappend d [format "tran 1p %.4fn 0 5p" $tend]
    set i 0
    foreach e $ev {
        lassign $e t kind arg
        if {$kind ne "S"} continue
        lappend d [format "meas tran sq%d find v(q) at=%.5fn" $i $t]
        lappend d [format "meas tran sn%d find v(qn) at=%.5fn" $i $t]
        lappend d "echo \"VSAMPLE $arg \$&sq$i \$&sn$i\""
        incr i
    }
    lappend d "set wr_singlescale"
    lappend d "wrdata wave_${cn}_$tag.txt v(q) v(qn)"
    lappend d ".endc"
    lappend d ".end"
    set deck [file join $run vec_${cn}_$tag.sp]
    set f [open $deck w]; puts $f [join $d \n]; close $f
    return $deck
}

# times where a waveform column crosses a level (linear interpolation), with direction
proc crossings {rows col lvl} {
    set out {}
    set pv ""; set pt ""
    foreach row $rows {
        set t [lindex $row 0]; set v [lindex $row $col]
        if {$pv ne "" && (($pv < $lvl && $v >= $lvl) || ($pv > $lvl && $v <= $lvl))} {
            set tc [expr {$pt + ($lvl - $pv) * ($t - $pt) / ($v - $pv)}]
            lappend out [list $tc [expr {$v > $pv ? "rise" : "fall"}]]
        }
        set pv $v; set pt $t
    }
    return $out
}

# ------------------------------------------------------------------ main
lassign [simlib::open_netlist $netlist $cell $lib $run $out] netlist nlkind nl
if {[dict get $nl pins] ne $simlib::pins} {
    # not an error: the bench connects by position, as a user of the cell would; report the order seen
    puts "note: subckt pin order is '[dict get $nl pins]', the bench connects '$simlib::pins' by position"
}

# Verilog bench, compiled once
set tbexe [file join $run tb.vvp]
if {[catch {exec iverilog -g2005 -o $tbexe [file join $here cfglat_vec_tb.v] $model 2>@1} err]} {
    simlib::die "iverilog failed: $err"
}

# runs: every corner at the stated load (tag "use") and, with -maxcap 1, at the covering Liberty's max_capacitance
# (tag "max"); per run the unit m, the time stretch, events and deck
set RUNS {}
foreach cn $corners {
    set libf [simlib::covering_lib $views $lib $cn]
    set m $mpw
    set msrc "given on the command line"
    if {$m eq ""} {
        set m [simlib::liberty_mpw $libf $slew]
        set msrc "WL min_pulse_width of $libf at slew $slew ns"
        if {$m eq ""} { set m 1.0; set msrc "no min_pulse_width in $libf: 1 ns used" }
    }
    lappend RUNS [dict create cn $cn tag use cl $cloadf clsrc "$cload, stated" ts 1.0 m $m msrc $msrc]
    if {$maxcap} {
        set mq [simlib::liberty_max_cap $libf Q]
        set mn [simlib::liberty_max_cap $libf Q_N]
        if {$mq eq "" || $mn eq ""} { simlib::die "$libf: no max_capacitance on Q or Q_N (give -maxcap 0 to skip that load)" }
        set cm [expr {max($mq, $mn) * 1e-12}]
        lappend RUNS [dict create cn $cn tag max cl $cm clsrc "max_capacitance of $libf" ts $tscale m $m msrc $msrc]
    }
}
set decks {}
foreach rn $RUNS {
    dict with rn {
        set ev [read_vec $vec $m $ts]
        lappend decks [spice_deck $nl $cn $tag $cl $ev]
    }
}
# ngspice, -jobs at once, each output read as it comes
set ::env(OMP_NUM_THREADS) 1
set home [pwd]
cd $run
set queue $decks
set running 0
set spout {}
proc start_next {} {
    global queue running
    if {[llength $queue] == 0} return
    set deck [file tail [lindex $queue 0]]
    set queue [lrange $queue 1 end]
    set p [open "|ngspice -n -D num_threads=1 -b $deck 2>@1" r]
    fconfigure $p -blocking 0
    fileevent $p readable [list deck_read [file rootname $deck] $p]
    incr running
}
proc deck_read {name p} {
    global running spout wake
    append ::deckout($name) [read $p]
    if {![eof $p]} return
    fconfigure $p -blocking 1
    catch {close $p}
    dict set spout $name $::deckout($name)
    set f [open $name.out w]; puts $f $::deckout($name); close $f
    incr running -1
    start_next
    set wake 1
}
set t0 [clock milliseconds]
for {set i 0} {$i < $jobs} {incr i} { start_next }
while {$running > 0} { vwait wake }
set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
cd $home

# ------------------------------------------------------------------ compare
set L {}
set fail 0
set ramp [expr {$slew / 0.6}]
lappend L "Vector simulation of [dict get $nl name] (sim/vecsim.tcl)"
lappend L "netlist: $netlist ($nlkind); vectors: $vec; model: $model ([lindex [split [exec iverilog -V 2>@1] \n] 0])"
lappend L "bench: BL, WL ideal PWL sources, linear ramps $slew ns 20-80 % (full [format %.3f $ramp] ns) centred on each event;"
lappend L "  loads, the same on Q and on Q_N: $cload (stated)[expr {$maxcap ? " and the covering Liberty's max_capacitance (fixed times there x $tscale)" : ""}];"
lappend L "  corners: $corners (table $table), m from the Liberty covering each corner."
lappend L "  ngspice gear, gmin 1e-15, step <= 5 ps. Digital: > 0.8 VDD = 1, < 0.2 VDD = 0, else X (fails)."
lappend L [format "  aggressor (AG events): %s fC injected into Q and into Q_N over one ramp per edge (+ on rise, - on fall)," $qinj]
lappend L "  ngspice only. A sample passes when ngspice and the Verilog model give the same 0/1 on both outputs."
set nsamp 0
set RES {}
set CROSS {}
foreach rn $RUNS {
    dict with rn {}
    set vdd [dict get [simlib::corner $cn] vdd]
    set ev [read_vec $vec $m $ts]
    lappend L ""
    lappend L [format "%s, %s on Q and on Q_N (%s): m = %.4f ns (%s); fixed times x %s" $cn \
        [format "%.1f fF" [expr {$cl * 1e15}]] $clsrc $m $msrc $ts]
    set txt [dict get $spout vec_${cn}_$tag]
    set sp {}
    foreach {- lab vq vqn} [regexp -all -inline -line {^VSAMPLE\s+(\S+)\s+(\S+)\s+(\S+)} $txt] {
        if {![string is double $vq] || ![string is double $vqn]} { simlib::die "$cn $tag: bad sample $lab ($vq $vqn), see $run/vec_${cn}_$tag.out" }
        dict set sp $lab [list $vq $vqn]
    }
    # Verilog
    if {[catch {exec vvp -n $tbexe +vec=$vec +mpw=$m +tscale=$ts 2>@1} vout]} { simlib::die "vvp failed: $vout" }
    set f [open [file join $run tb_${cn}_$tag.out] w]; puts $f $vout; close $f
    if {[regexp -line {^ERROR.*$} $vout e]} { simlib::die "Verilog bench: $e" }
    set vs {}
    foreach {- lab tv q qn} [regexp -all -inline -line {^SAMPLE\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $vout] {
        dict set vs $lab [list $tv $q $qn]
    }
    lappend L [format "  %-10s %9s  %8s %8s  %-7s  %-7s  %s" sample t_ns "Q V" "Q_N V" spice verilog result]
    foreach e $ev {
        lassign $e t kind lab
        if {$kind ne "S"} continue
        incr nsamp
        if {![dict exists $sp $lab] || ![dict exists $vs $lab]} {
            lappend L "  $lab: missing in the [expr {[dict exists $sp $lab] ? "Verilog" : "ngspice"}] output"
            set fail 1
            continue
        }
        lassign [dict get $sp $lab] vq vqn
        lassign [dict get $vs $lab] tv q qn
        set dq [simlib::level $vq $vdd]; set dqn [simlib::level $vqn $vdd]
        if {abs($tv - $t) > 0.0015} { simlib::die "$lab: Verilog sampled at $tv, ngspice at $t" }
        if {"X" in [list $dq $dqn]} {
            set res "FAIL X"
        } elseif {[string tolower $q$qn] ni {01 10}} {
            set res "FAIL model $q$qn"
        } elseif {$dq ne $q || $dqn ne $qn} {
            set res "FAIL differ"
        } else {
            set res OK
        }
        if {$res ne "OK"} { set fail 1 }
        lappend L [format "  %-10s %9.4f  %8.4f %8.4f  Q=%s QN=%s  Q=%s QN=%s  %s" $lab $t $vq $vqn $dq $dqn $q $qn $res]
        lappend RES [list $cn $tag $lab $res]
    }
    # crossings of Q and Q_N (from the waveform)
    set wf [file join $run wave_${cn}_$tag.txt]
    if {[file exists $wf]} {
        set f [open $wf]; set rows {}
        foreach l [split [read $f] \n] {
            set tk [regexp -all -inline {\S+} $l]
            if {[llength $tk] >= 3 && [string is double [lindex $tk 0]]} { lappend rows [list [expr {[lindex $tk 0] * 1e9}] [lindex $tk 1] [lindex $tk 2]] }
        }
        close $f
        foreach {col name} {1 Q 2 Q_N} {
            foreach frac {0.2 0.5 0.8} {
                foreach c [crossings $rows $col [expr {$frac * $vdd}]] {
                    lappend CROSS [format "CROSS %s %s %s %.1f %.5f %s" $cn $name [lindex $c 1] $frac [lindex $c 0] $tag]
                }
            }
        }
    }
}
lappend L ""
lappend L [format "checked %d samples over %d corners, %d runs (%d ngspice at once, %.0f s)" $nsamp [llength $corners] [llength $RUNS] $jobs $wall]
lappend L "GATE [expr {$fail ? "FAIL" : "PASS"}]"
set f [open $out w]; puts $f [join $L \n]; close $f
set f [open [file join $run crossings.txt] w]; puts $f [join $CROSS \n]; close $f
puts [join $L \n]
exit $fail

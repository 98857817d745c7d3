# sim/vecsim.tcl: vector simulation gate of the cfglat cell: the extracted netlist in ngspice against the functional
# Verilog model in Icarus, the same vector file driving both.
#
#   tclsh sim/vecsim.tcl [-netlist F] [-vec tests/cases/sim/cfglat_1.vec] [-out build/cfglat_1/vecsim.rpt]
#                        [-run build/vec] [-corners "tt_025C_1v80 ss_100C_1v60"] [-mpw NS]
#
# ngspice: BL and WL ideal PWL sources, linear ramps of -slew ns 20-80 % (full ramp slew/0.6) centred on each event
# time; -cload on Q and on Q_N; gear, gmin 1e-15, step <= 5 ps; Q and Q_N read at each sample time.
# Digital: > 0.8 VDD = 1, < 0.2 VDD = 0, else X. Icarus: the model's Q and Q_N at the same times.
# m (the vector file's time unit) = WL min_pulse_width of views/<lib>__<corner>.lib at the bench slew; 1 ns without it.
# Gate: every sample at every corner is 0 or 1 in both benches and the two are equal. Exit 0 PASS, 1 FAIL, 2 error.
# Aggressor (AG events of the vector file): -qinj fC injected into Q and into Q_N over one ramp per edge.
# Also writes CROSS lines: the times Q and Q_N cross 0.2/0.5/0.8 VDD (for the tests' limit cases).

set here [file dirname [file normalize [info script]]]
source [file join $here simlib.tcl]

set o [simlib::opts $argv [dict create netlist "" vec tests/cases/sim/cfglat_1.vec out build/cfglat_1/vecsim.rpt \
    run build/vec corners "tt_025C_1v80 ss_100C_1v60" cell cfglat_1 lib sky130_mz_ef slew 0.1 cload 5f qinj 6 mpw "" \
    model ""]]
dict with o {}
if {$model eq ""} { set model [file join cells $cell ${lib}__$cell.functional.v] }

# ------------------------------------------------------------------ vector file
# Returns a list of events {t kind arg line} with times evaluated for unit m (ns).
proc read_vec {path m} {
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
            set t [expr {$a + $b * $m}]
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
proc spice_deck {nl cn ev} {
    global run slew cload qinj
    set c [simlib::corner $cn]
    set vdd [dict get $c vdd]
    set r [expr {$slew / 0.6}]
    set cellf [file join $run cell_$cn.spice]
    simlib::write_netlist $nl $cellf
    set tend [lindex $ev end 0]
    set d {}
    lappend d [simlib::spice_header $c]
    lappend d ".include [file tail $cellf]"
    lappend d "VPWR vpwr 0 $vdd"
    lappend d "Xdut bl wl 0 0 vpwr vpwr q qn [dict get $nl name]"
    lappend d "VBL bl 0 [pwl $ev BL $vdd $r]"
    lappend d "VWL wl 0 [pwl $ev WL $vdd $r]"
    lappend d "CQ q 0 $cload"
    lappend d "CQN qn 0 $cload"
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
    lappend d "wrdata wave_$cn.txt v(q) v(qn)"
    lappend d ".endc"
    lappend d ".end"
    set deck [file join $run vec_$cn.sp]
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

# unit m per corner, events, decks; ngspice runs in parallel (one process a corner, in the run folder)
set M {}; set EV {}; set decks {}
foreach cn $corners {
    set m $mpw
    set msrc "given on the command line"
    if {$m eq ""} {
        set libf [file join views ${lib}__$cn.lib]
        set m [simlib::liberty_mpw $libf $slew]
        set msrc "WL min_pulse_width of $libf at slew $slew ns"
        if {$m eq ""} { set m 1.0; set msrc "no min_pulse_width in $libf: 1 ns used" }
    }
    dict set M $cn [list $m $msrc]
    set ev [read_vec $vec $m]
    dict set EV $cn $ev
    lappend decks $cn [spice_deck $nl $cn $ev]
}
set ::env(OMP_NUM_THREADS) 1
set home [pwd]
cd $run
set pipes {}
foreach {cn deck} $decks {
    lappend pipes $cn [open "|ngspice -n -D num_threads=1 -b [file tail $deck] 2>@1" r]
}
set spout {}
foreach {cn p} $pipes {
    set txt [read $p]
    catch {close $p}
    dict set spout $cn $txt
    set f [open vec_$cn.out w]; puts $f $txt; close $f
}
cd $home

# ------------------------------------------------------------------ compare
set L {}
set fail 0
set ramp [expr {$slew / 0.6}]
lappend L "Vector simulation of [dict get $nl name] (sim/vecsim.tcl)"
lappend L "netlist: $netlist ($nlkind); vectors: $vec; model: $model ([lindex [split [exec iverilog -V 2>@1] \n] 0])"
lappend L "bench: BL, WL ideal PWL sources, linear ramps $slew ns 20-80 % (full [format %.3f $ramp] ns) centred on each event;"
lappend L "  $cload on Q and on Q_N; ngspice gear, gmin 1e-15, step <= 5 ps. Digital: > 0.8 VDD = 1, < 0.2 VDD = 0, else X (fails)."
lappend L [format "  aggressor (AG events): %s fC injected into Q and into Q_N over one ramp per edge (+ on rise, - on fall)," $qinj]
lappend L "  ngspice only. A sample passes when ngspice and the Verilog model give the same 0/1 on both outputs."
set nsamp 0
set RES {}
set CROSS {}
foreach cn $corners {
    set vdd [dict get [simlib::corner $cn] vdd]
    lassign [dict get $M $cn] m msrc
    lappend L ""
    lappend L [format "%s: m = %.4f ns (%s)" $cn $m $msrc]
    set txt [dict get $spout $cn]
    set sp {}
    foreach {- lab vq vqn} [regexp -all -inline -line {^VSAMPLE\s+(\S+)\s+(\S+)\s+(\S+)} $txt] {
        if {![string is double $vq] || ![string is double $vqn]} { simlib::die "$cn: bad sample $lab ($vq $vqn), see $run/vec_$cn.out" }
        dict set sp $lab [list $vq $vqn]
    }
    # Verilog
    if {[catch {exec vvp -n $tbexe +vec=$vec +mpw=$m 2>@1} vout]} { simlib::die "vvp failed: $vout" }
    set f [open [file join $run tb_$cn.out] w]; puts $f $vout; close $f
    if {[regexp -line {^ERROR.*$} $vout e]} { simlib::die "Verilog bench: $e" }
    set vs {}
    foreach {- lab tv q qn} [regexp -all -inline -line {^SAMPLE\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $vout] {
        dict set vs $lab [list $tv $q $qn]
    }
    lappend L [format "  %-10s %9s  %8s %8s  %-7s  %-7s  %s" sample t_ns "Q V" "Q_N V" spice verilog result]
    foreach e [dict get $EV $cn] {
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
        lappend RES [list $cn $lab $res]
    }
    # crossings of Q and Q_N (from the waveform)
    set wf [file join $run wave_$cn.txt]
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
                    lappend CROSS [format "CROSS %s %s %s %.1f %.5f" $cn $name [lindex $c 1] $frac [lindex $c 0]]
                }
            }
        }
    }
}
lappend L ""
lappend L "checked $nsamp samples over [llength $corners] corners"
lappend L "GATE [expr {$fail ? "FAIL" : "PASS"}]"
set f [open $out w]; puts $f [join $L \n]; close $f
set f [open [file join $run crossings.txt] w]; puts $f [join $CROSS \n]; close $f
puts [join $L \n]
exit $fail

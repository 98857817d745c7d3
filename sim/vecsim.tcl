# sim/vecsim.tcl: vector simulation gate of a cell: the extracted netlist in ngspice against the functional Verilog
# model in Icarus, the same vector file driving both, at every corner of the project's corner table. The pins, the
# vector file and the latch enable (the time unit m) come from the cell's description (cells/<cell>/cell.tcl).
#
#   tclsh sim/vecsim.tcl -cell CELL [-netlist F] [-vec "the description's vectors"] [-out build/CELL/vecsim.rpt]
#                        [-run build/CELL/vec] [-desc cells/CELL/cell.tcl] [-corners "all of spec/corners.tcl"]
#                        [-table spec/corners.tcl] [-mpw NS] [-cload 5f] [-maxcap 1] [-tscale 1] [-jobs 2] [-views views]
#
# Classes: combinational, latch and three_state (a function on every output); physical is refused.
# Three-state outputs (a pin with `three_state EXPR` in the description) must be SEEN to float: the bench holds each
# one with a resistor divider to VDD/2 (two resistors of 2 x TRI_RTHEV = 200 kOhm, one to VPWR, one to VGND: a
# 100 kOhm Thevenin source at VDD/2), so a floating output settles at VDD/2 with the time constant TRI_RTHEV x
# (load + the pin's own C) and a driven one stays within Ron / (Ron + 100 kOhm) x VDD/2 of its rail (~1-3 % for
# Ron 1-3 kOhm); such an output reads z within ZBAND (0.1 VDD) of VDD/2 and is compared with the model's 'z'.
# An output without `three_state` never reads z (a z there, in either bench, is a failure).
# ngspice: every input an ideal PWL source, linear ramps of -slew ns 20-80 % (full ramp slew/0.6) centred on each
# event time; gear, gmin 1e-15, step <= 5 ps; every output read at each sample time. The cell is connected by
# position in its published port order (the hand schematic's .subckt line), as a user of the cell would: a netlist
# whose pin list differs is noted, not corrected. Loads, the same on every output (for a latch: the cell driving a
# transmission-gate select pair): -cload (the stated load in use) and, with -maxcap 1, the largest max_capacitance of
# the outputs in the Liberty covering the corner. At max_capacitance the fixed part A of every vector time A+Bm may
# be stretched by -tscale (default 1: not stretched; the outputs settle within the vector file's times at every
# corner, measured 2026-12-17); the m part never is (the bursts stay at the Liberty's pulse width).
# Digital: > 0.8 VDD = 1, < 0.2 VDD = 0, else X. Icarus: the model's outputs at the same times (a bench generated
# from the description, in the run folder).
# m (the vector file's time unit) = for a latch, its enable's min_pulse_width at the bench slew in the Liberty
# covering the corner (-views/<lib>__<liberty>.lib, spec/corners.tcl); 1 ns without it (or for a combinational
# cell), or -mpw if given.
# Gate: every sample at every corner and load is 0 or 1 on every output in both benches and the two are equal.
# Exit 0 PASS, 1 FAIL, 2 error. One ngspice process per corner and load, -jobs at once (one thread each).
# Aggressor (AG events of the vector file): -qinj fC injected into every output over one ramp per edge.
# Also writes CROSS lines: the times each output crosses 0.2/0.5/0.8 VDD (for the tests' limit cases).
#
# Vector file: one event a line, <time> <what> <arg> ('#' starts a comment line); <time> is A or A+Bm (A ns plus B
# times m), never decreasing; <what> is an input pin (arg 0|1: it crosses 50 % at <time>), AG (0|1, ngspice only),
# SAMPLE (arg a label, unique: every output sampled at <time>) or END (arg -). Each input used needs its level at time 0.

set here [file dirname [file normalize [info script]]]
source [file join $here simlib.tcl]

set o [simlib::opts $argv [dict create netlist "" vec "" out "" run "" desc "" corners "" table spec/corners.tcl \
    cell "" lib sky130_mz_ef slew 0.1 cload 5f qinj 6 mpw "" model "" maxcap 1 tscale 1 jobs 2 views views]]
dict with o {}
if {$cell eq ""} { simlib::die "-cell is required (the Makefile's CELL)" }
if {$desc eq ""} { set desc [file join cells $cell cell.tcl] }
set D [simlib::cell_desc $desc]
if {[dict get $D name] ne "${lib}__$cell"} { simlib::die "$desc describes [dict get $D name], not ${lib}__$cell" }
set CLASS [dict get $D class]
if {$CLASS ni {combinational latch three_state}} {
    simlib::die "$desc: class $CLASS: the vector bench handles combinational, latch and three_state cells (outputs with a function) only"
}
set INPUTS [desc::signals $D input]
set OUTPUTS [desc::signals $D output]
# the outputs that may float (their description's three_state condition), held by the divider
set TRI_OUTPUTS {}
foreach p $OUTPUTS { if {[dict exists $D pins $p three_state]} { lappend TRI_OUTPUTS $p } }
# Thevenin resistance of the divider on a three-state output (two arms of 2 x TRI_RTHEV), and the band around VDD/2
# (fraction of VDD either side) read as z
set TRI_RTHEV 100e3
set ZBAND 0.1
foreach p [concat $INPUTS $OUTPUTS] {
    if {$p in {AG SAMPLE END}} { simlib::die "$desc: pin $p has the name of a vector event" }
}
set EN [expr {$CLASS eq "latch" ? [dict get $D latch enable] : ""}]
if {$vec eq ""} { set vec [dict get $D vectors] }
if {$out eq ""} { set out [file join build $cell vecsim.rpt] }
if {$run eq ""} { set run [file join build $cell vec] }
simlib::use_table $table
if {$corners eq ""} { set corners [simlib::corners] }
foreach cn $corners { simlib::corner $cn }
if {$maxcap ni {0 1}} { simlib::die "-maxcap must be 0 or 1" }
if {![string is double -strict $tscale] || $tscale < 1} { simlib::die "-tscale must be a number >= 1" }
if {![string is integer -strict $jobs] || $jobs < 1} { simlib::die "-jobs must be a count >= 1" }
set cloadf [simlib::num $cload]
if {$cloadf <= 0} { simlib::die "-cload $cload is not a capacitance > 0" }
if {$model eq ""} { set model [file join cells $cell ${lib}__$cell.functional.v] }
set TOP ${lib}__$cell

# ------------------------------------------------------------------ vector file
# Returns a list of events {t kind arg line} with times evaluated for unit m (ns).
proc read_vec {path m {ts 1.0}} {
    global INPUTS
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
        if {$kind in $INPUTS || $kind eq "AG"} {
            if {$arg ni {0 1}} { simlib::die "$path:$n: level must be 0 or 1" }
        } elseif {$kind eq "SAMPLE"} {
            if {![regexp {^[A-Za-z0-9_]+$} $arg]} { simlib::die "$path:$n: bad label" }
            if {[info exists seen($arg)]} { simlib::die "$path:$n: SAMPLE label $arg used twice (line $seen($arg))" }
            set seen($arg) $n
        } elseif {$kind ne "END"} {
            simlib::die "$path:$n: unknown event $kind (inputs: $INPUTS; AG, SAMPLE, END)"
        }
        lappend ev [list $t $kind $arg $n]
    }
    if {[lindex $ev end 1] ne "END"} { simlib::die "$path: last event must be END" }
    set need {}
    foreach pin [concat $INPUTS AG] {
        foreach e $ev { if {[lindex $e 1] eq $pin} { lappend need $pin; break } }
    }
    foreach pin $need {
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

# Aggressor as charge injection (no load on the outputs): each AG edge after time 0 drives a current pulse of width r
# (10 ps edges) carrying qinj fC into every output, positive for AG 1, negative for AG 0.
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

# deck node of a port: supplies by pg_type (VPWR and VPB at vpwr, VGND and VNB at 0), signals i_<pin> / o_<pin>
proc port_node {p} {
    global D
    set a [dict get $D pins $p]
    if {[dict exists $a pg_type]} { return [expr {[dict get $a pg_type] in {primary_power nwell} ? "vpwr" : "0"}] }
    return [expr {[dict get $a direction] eq "input" ? "i_$p" : "o_$p"}]
}

# ------------------------------------------------------------------ ngspice deck of one corner
proc spice_deck {nl cn tag cl ev} {
    global run slew qinj PORTS INPUTS OUTPUTS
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
    lappend d "Xdut [join [lmap p $PORTS {port_node $p}]] [dict get $nl name]"
    set used {}
    foreach e $ev { lappend used [lindex $e 1] }
    foreach p $INPUTS {
        if {$p ni $used} { simlib::die "input $p has no event in the vector file" }
        lappend d "V_$p i_$p 0 [pwl $ev $p $vdd $r]"
    }
    foreach p $OUTPUTS { lappend d [format "C_%s o_%s 0 %.6e" $p $p $cl] }
    global TRI_OUTPUTS TRI_RTHEV
    foreach p $TRI_OUTPUTS {
        lappend d [format "RZU_%s o_%s vpwr %.6e" $p $p [expr {2 * $TRI_RTHEV}]]
        lappend d [format "RZD_%s o_%s 0 %.6e" $p $p [expr {2 * $TRI_RTHEV}]]
    }
    if {"AG" in $used} {
        set inj [inj_pwl $ev $r]
        foreach p $OUTPUTS { lappend d "IAG_$p 0 o_$p $inj" }
    }
    lappend d ".control"
    lappend d "set num_threads=1"
    lappend d [format "tran 1p %.4fn 0 5p" $tend]
    set i 0
    foreach e $ev {
        lassign $e t kind arg
        if {$kind ne "SAMPLE"} continue
        set echo "echo \"VSAMPLE $arg"
        set k 0
        foreach p $OUTPUTS {
            lappend d [format "meas tran s%d_%d find v(o_%s) at=%.5fn" $i $k $p $t]
            append echo " \$&s${i}_$k"
            incr k
        }
        lappend d "$echo\""
        incr i
    }
    lappend d "set wr_singlescale"
    lappend d "wrdata wave_${cn}_$tag.txt [join [lmap p $OUTPUTS {string cat "v(o_$p)"}]]"
    lappend d ".endc"
    lappend d ".end"
    set deck [file join $run vec_${cn}_$tag.sp]
    set f [open $deck w]; puts $f [join $d \n]; close $f
    return $deck
}

# ------------------------------------------------------------------ Icarus bench of the model, from the description
# Inputs change at the event times (the 50 % points of the ngspice ramps); each sample prints
# "SAMPLE <label> <time_ns> <output>..." in the order of the description's outputs.
proc verilog_bench {path} {
    global INPUTS OUTPUTS TOP D
    set v {}
    lappend v "// written by sim/vecsim.tcl for $TOP (its description's pins); vvp -n tb +vec=FILE +mpw=NS \[+tscale=K\]"
    lappend v "`timescale 1ns / 1ps"
    lappend v "module vec_tb;"
    lappend v "  reg [join $INPUTS {, }];"
    lappend v "  wire [join $OUTPUTS {, }];"
    set conn {}
    dict for {p a} [dict get $D pins] {
        if {[dict exists $a pg_type]} {
            set sup [expr {[dict get $a pg_type] in {primary_power nwell} ? "supply1" : "supply0"}]
            lappend v "  $sup s_$p;"
            lappend conn ".$p\(s_$p\)"
        } else {
            lappend conn ".$p\($p\)"
        }
    }
    lappend v "  $TOP dut ([join $conn {, }]);"
    lappend v {  reg [8*1024-1:0] fname;
  reg [8*256-1:0]  line;
  reg [8*64-1:0]   ttok, kind, arg;
  integer fd, n, lineno;
  real mpw, tscale, a, b, t, last;
  // first character of a right-aligned string held in a vector (0 if empty)
  function [7:0] first_char(input [8*64-1:0] s);
    integer i;
    begin
      first_char = 0;
      for (i = 63; i >= 0; i = i - 1)
        if (first_char == 0 && s[8*i +: 8] != 0) first_char = s[8*i +: 8];
    end
  endfunction
  initial begin}
    foreach p $INPUTS { lappend v "    $p = 1'bx;" }
    lappend v {    if (!$value$plusargs("vec=%s", fname)) begin $display("ERROR no +vec="); $finish; end
    if (!$value$plusargs("mpw=%f", mpw)) begin $display("ERROR no +mpw="); $finish; end
    if (!$value$plusargs("tscale=%f", tscale)) tscale = 1.0;
    if (tscale <= 0.0) begin $display("ERROR +tscale must be > 0"); $finish; end
    fd = $fopen(fname, "r");
    if (fd == 0) begin $display("ERROR cannot open vector file"); $finish; end
    last = 0.0;
    lineno = 0;
    while (!$feof(fd)) begin
      line = 0;
      n = $fgets(line, fd);
      lineno = lineno + 1;
      ttok = 0; kind = 0; arg = 0;
      n = $sscanf(line, "%s %s %s", ttok, kind, arg);
      if (n >= 1 && first_char(ttok) != "#") begin
        if (n < 3) begin $display("ERROR line %0d: need <time> <what> <arg>", lineno); $finish; end
        b = 0.0;
        n = $sscanf(ttok, "%f+%fm", a, b);
        if (n < 1) begin $display("ERROR line %0d: bad time", lineno); $finish; end
        t = a * tscale + b * mpw;
        if (t < last) begin $display("ERROR line %0d: time goes back", lineno); $finish; end
        #(t - $realtime);
        last = t;}
    set first 1
    foreach p $INPUTS {
        lappend v "        [expr {$first ? "if" : "else if"}] (kind == \"$p\") $p = (arg == \"1\");"
        set first 0
    }
    lappend v {        else if (kind == "AG") ;  // the aggressor exists only in the ngspice bench
        else if (kind == "SAMPLE") begin
          #0;  // let the model settle on inputs applied at this time step}
    lappend v "          \$display(\"SAMPLE %0s %0.4f[string repeat { %b} [llength $OUTPUTS]]\", arg, t, [join $OUTPUTS {, }]);"
    lappend v {        end
        else if (kind == "END") begin $display("END %0.4f", t); $finish; end
        else begin $display("ERROR line %0d: unknown event", lineno); $finish; end
      end
    end
    $display("ERROR no END line");
    $finish;
  end
endmodule}
    set f [open $path w]; puts $f [join $v \n]; close $f
}

# digital level of output p at v volts: simlib::level (1, 0, X), and z within ZBAND x VDD of VDD/2 on a three-state
# output (held there by its divider only when nothing drives it)
proc out_level {p v vdd} {
    global TRI_OUTPUTS ZBAND
    if {$p in $TRI_OUTPUTS && abs($v - $vdd / 2) <= $ZBAND * $vdd} { return z }
    return [simlib::level $v $vdd]
}

# the model's values are unusable: anything but 0/1, or z on an output that may not float
proc model_bad {mv} {
    global OUTPUTS TRI_OUTPUTS
    foreach x [string tolower $mv] p $OUTPUTS {
        if {$x in {0 1}} continue
        if {$x eq "z" && $p in $TRI_OUTPUTS} continue
        return 1
    }
    return 0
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
# the published port order (the hand schematic's), every port a described pin
set PORTS [simlib::ports $cell $lib]
if {[lsort $PORTS] ne [lsort [dict keys [dict get $D pins]]]} {
    simlib::die "the ports of cells/$cell/${lib}__$cell.spice ($PORTS) are not the pins of $desc"
}
if {[dict get $nl pins] ne $PORTS} {
    # not an error: the bench connects by position, as a user of the cell would; report the order seen
    puts "note: subckt pin order is '[dict get $nl pins]', the bench connects '$PORTS' by position"
}

# Verilog bench, compiled once
set tbexe [file join $run tb.vvp]
set tbv [file join $run vec_tb.v]
verilog_bench $tbv
if {[catch {exec iverilog -g2005 -o $tbexe $tbv $model 2>@1} err]} {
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
        set m ""
        if {$EN ne ""} {
            set m [simlib::liberty_mpw $libf $TOP $EN $slew]
            set msrc "$EN min_pulse_width of $libf at slew $slew ns"
        }
        if {$m eq ""} { set m 1.0; set msrc [expr {$EN eq "" ? "1 ns (no enable)" : "no min_pulse_width in $libf: 1 ns used"}] }
    }
    lappend RUNS [dict create cn $cn tag use cl $cloadf clsrc "$cload, stated" ts 1.0 m $m msrc $msrc]
    if {$maxcap} {
        set cm 0
        foreach p $OUTPUTS {
            set v [simlib::liberty_max_cap $libf $TOP $p]
            if {$v eq ""} { simlib::die "$libf: no max_capacitance on $p of $TOP (give -maxcap 0 to skip that load)" }
            set cm [expr {max($cm, $v)}]
        }
        lappend RUNS [dict create cn $cn tag max cl [expr {$cm * 1e-12}] clsrc "max_capacitance of $libf" ts $tscale m $m msrc $msrc]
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
set NO [llength $OUTPUTS]
lappend L "Vector simulation of [dict get $nl name] (sim/vecsim.tcl, class $CLASS)"
lappend L "netlist: $netlist ($nlkind); vectors: $vec; model: $model ([lindex [split [exec iverilog -V 2>@1] \n] 0])"
lappend L "bench: [join $INPUTS {, }] ideal PWL sources, linear ramps $slew ns 20-80 % (full [format %.3f $ramp] ns) centred on each event;"
lappend L "  loads, the same on every output ([join $OUTPUTS {, }]): $cload (stated)[expr {$maxcap ? " and the covering Liberty's max_capacitance (fixed times there x $tscale)" : ""}];"
lappend L "  corners: $corners (table $table), m from the Liberty covering each corner."
lappend L "  ngspice gear, gmin 1e-15, step <= 5 ps. Digital: > 0.8 VDD = 1, < 0.2 VDD = 0, else X (fails)."
if {[llength $TRI_OUTPUTS]} {
    lappend L [format "  three-state outputs (%s): each held by a divider to VDD/2, 2 x %.0f kOhm (Thevenin %.0f kOhm); z within %.2f VDD of VDD/2," \
        [join $TRI_OUTPUTS {, }] [expr {2 * $TRI_RTHEV / 1e3}] [expr {$TRI_RTHEV / 1e3}] $ZBAND]
    lappend L "  compared with the model's z (a z on any other output fails)."
}
lappend L [format "  aggressor (AG events): %s fC injected into every output over one ramp per edge (+ on rise, - on fall)," $qinj]
lappend L "  ngspice only. A sample passes when ngspice and the Verilog model give the same 0/1 on every output."
set nsamp 0
set RES {}
set CROSS {}
foreach rn $RUNS {
    dict with rn {}
    set vdd [dict get [simlib::corner $cn] vdd]
    set ev [read_vec $vec $m $ts]
    lappend L ""
    lappend L [format "%s, %s on every output (%s): m = %.4f ns (%s); fixed times x %s" $cn \
        [format "%.1f fF" [expr {$cl * 1e15}]] $clsrc $m $msrc $ts]
    set txt [dict get $spout vec_${cn}_$tag]
    set sp {}
    foreach line [regexp -all -inline -line {^VSAMPLE\s+.*$} $txt] {
        set vals [lassign [regexp -all -inline {\S+} $line] - lab]
        if {[llength $vals] != $NO} { simlib::die "$cn $tag: sample $lab has [llength $vals] values, see $run/vec_${cn}_$tag.out" }
        foreach x $vals {
            if {![string is double -strict $x]} { simlib::die "$cn $tag: bad sample $lab ($vals), see $run/vec_${cn}_$tag.out" }
        }
        dict set sp $lab $vals
    }
    # Verilog
    if {[catch {exec vvp -n $tbexe +vec=$vec +mpw=$m +tscale=$ts 2>@1} vout]} { simlib::die "vvp failed: $vout" }
    set f [open [file join $run tb_${cn}_$tag.out] w]; puts $f $vout; close $f
    if {[regexp -line {^ERROR.*$} $vout e]} { simlib::die "Verilog bench: $e" }
    set vs {}
    foreach line [regexp -all -inline -line {^SAMPLE\s+.*$} $vout] {
        set vals [lassign [regexp -all -inline {\S+} $line] - lab tv]
        dict set vs $lab [list $tv $vals]
    }
    lappend L [format "  %-10s %9s  %s  %-*s  %-*s  %s" sample t_ns [join [lmap p $OUTPUTS {format "%8s" "$p V"}] " "] \
        [expr {4 * $NO + 8}] spice [expr {4 * $NO + 8}] verilog result]
    foreach e $ev {
        lassign $e t kind lab
        if {$kind ne "SAMPLE"} continue
        incr nsamp
        if {![dict exists $sp $lab] || ![dict exists $vs $lab]} {
            lappend L "  $lab: missing in the [expr {[dict exists $sp $lab] ? "Verilog" : "ngspice"}] output"
            set fail 1
            continue
        }
        set vv [dict get $sp $lab]
        lassign [dict get $vs $lab] tv mv
        set dg [lmap x $vv p $OUTPUTS {out_level $p $x $vdd}]
        if {abs($tv - $t) > 0.0015} { simlib::die "$lab: Verilog sampled at $tv, ngspice at $t" }
        if {"X" in $dg} {
            set res "FAIL X"
        } elseif {[llength $mv] != $NO || [model_bad $mv]} {
            set res "FAIL model [join $mv {}]"
        } elseif {$dg ne $mv} {
            set res "FAIL differ"
        } else {
            set res OK
        }
        if {$res ne "OK"} { set fail 1 }
        set sps [join [lmap p $OUTPUTS x $dg {string cat $p = $x}] " "]
        set vls [join [lmap p $OUTPUTS x $mv {string cat $p = $x}] " "]
        lappend L [format "  %-10s %9.4f  %s  %-*s  %-*s  %s" $lab $t [join [lmap x $vv {format %8.4f $x}] " "] \
            [expr {4 * $NO + 8}] $sps [expr {4 * $NO + 8}] $vls $res]
        lappend RES [list $cn $tag $lab $res]
    }
    # crossings of every output (from the waveform: time, then a value column per output)
    set wf [file join $run wave_${cn}_$tag.txt]
    if {[file exists $wf]} {
        set f [open $wf]; set rows {}
        foreach l [split [read $f] \n] {
            set tk [regexp -all -inline {\S+} $l]
            if {[llength $tk] >= $NO + 1 && [string is double [lindex $tk 0]]} {
                lappend rows [concat [expr {[lindex $tk 0] * 1e9}] [lrange $tk 1 $NO]]
            }
        }
        close $f
        set col 1
        foreach name $OUTPUTS {
            foreach frac {0.2 0.5 0.8} {
                foreach c [crossings $rows $col [expr {$frac * $vdd}]] {
                    lappend CROSS [format "CROSS %s %s %s %.1f %.5f %s" $cn $name [lindex $c 1] $frac [lindex $c 0] $tag]
                }
            }
            incr col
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

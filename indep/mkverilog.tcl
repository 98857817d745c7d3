# indep/mkverilog.tcl: Verilog view = the cells' source functional models + specify block from the Liberty.
#   tclsh indep/mkverilog.tcl -lib TT.lib -out FILE.v FUNCTIONAL.v...
# Point: input slew 0.1 ns, output load 0.005 pF, bilinear interpolation in the tables (linear
# extrapolation outside); constraints with 0.1 ns on both pins; min pulse width at 0.1 ns.
# Path delays are (rise, fall) of the output; edge-sensitive arcs (rising_edge) become
# (posedge EN => (OUT +: DATA)) or (-: for a complemented output); setup/hold become $setuphold
# on the enable's closing edge; min_pulse_width becomes $width. Values in ns, 3 decimals (1 ps).
# A three-state output's enable pin (three_state_enable and three_state_disable arcs from it) becomes one path with the
# six delays of IEEE 1364, as the kit writes its ebufn: (TE => Z) = (t01, t10, t0z, tz1, t1z, tz0), unknown polarity
# (the pin enables one way and disables the other): tz1 / tz0 the enable's cell_rise / cell_fall, t0z / t1z the
# disable's cell_rise (0->Z) / cell_fall (1->Z), and t01 / t10 (an enable pin does not move the output between 0
# and 1; a simulator takes them from x) the enable's.

set here [file dirname [file normalize [info script]]]
source [file join $here liberty.tcl]
source [file join $here libexpr.tcl]

set slew 0.1
set load 0.005
array set o {-lib "" -out ""}
set files {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    if {[string match -* $a]} {
        if {![info exists o($a)]} { puts stderr "ERROR: unknown option $a (known: -lib -out)"; exit 2 }
        if {$i + 1 >= [llength $argv]} { puts stderr "ERROR: option $a needs a value"; exit 2 }
        set o($a) [lindex $argv [incr i]]
    } else { lappend files $a }
}
if {$o(-lib) eq "" || $o(-out) eq "" || [llength $files] == 0} {
    puts stderr "usage: tclsh indep/mkverilog.tcl -lib TT.lib -out FILE.v FUNCTIONAL.v..."; exit 2
}
set L [lib::read $o(-lib)]
set P [lib::point $slew $load]
set u [lib::units $L]
if {abs([dict get $u time] - 1e-9) > 1e-15} { error "mkverilog: time unit is not 1ns" }
if {abs([dict get $u cap] - 1e-12) > 1e-18} { error "mkverilog: capacitance unit is not 1pf" }

proc ns {x} { format %.3f $x }

proc tabval {g type} {
    global L P
    return [lib::eval_table $L [lib::child $g $type] $P]
}

# +: when the function follows the stored bit, -: when it is its complement
proc datapol {latch f pn} {
    lassign [lib::args $latch] v1 v2
    set t [lexpr::parse $f]
    set env {}
    foreach n [lexpr::vars $t] { dict set env $n x }
    foreach b {1 0} {
        dict set env $v1 $b
        if {$v2 ne ""} { dict set env $v2 [expr {1 - $b}] }
        lappend got [lexpr::eval $t $env]
    }
    switch -- $got {
        "1 0" { return "+:" }
        "0 1" { return "-:" }
    }
    error "mkverilog: function '$f' of $pn does not follow the stored bit"
}

# specify lines of one cell
proc specify {cell} {
    set out {}
    set done {}
    set latch [lindex [lib::children $cell latch] 0]
    set data [lib::attr $latch data_in]
    foreach pin [lib::children $cell pin] {
        set pn [lib::name $pin]
        foreach t [lib::children $pin timing] {
            set rel [lib::attr $t related_pin]
            set tt [lib::attr $t timing_type combinational]
            switch $tt {
                combinational {
                    # IEEE 1364 module path polarity: +=> positive, -=> negative, => unknown
                    set sense [lib::attr $t timing_sense]
                    set ops {positive_unate +=> negative_unate -=> non_unate =>}
                    if {![dict exists $ops $sense]} { error "mkverilog: $rel -> $pn: timing_sense '$sense'" }
                    set pol [dict get $ops $sense]
                    lappend out "($rel $pol $pn) = ([ns [tabval $t cell_rise]], [ns [tabval $t cell_fall]]);"
                }
                rising_edge - falling_edge {
                    set e [expr {$tt eq "rising_edge" ? "posedge" : "negedge"}]
                    # polarity of the output against the latch data: its function with the
                    # stored bit 1 and 0 (the latch's second variable the complement)
                    set pol [datapol $latch [lib::attr $pin function] $pn]
                    lappend out "($e $rel => ($pn $pol $data)) = ([ns [tabval $t cell_rise]], [ns [tabval $t cell_fall]]);"
                }
                setup_falling - setup_rising {
                    set e [expr {$tt eq "setup_falling" ? "negedge" : "posedge"}]
                    set h [lib::timings $pin $rel [string map {setup hold} $tt]]
                    if {[llength $h] == 0} { error "mkverilog: $tt of $pn without hold" }
                    set h [lindex $h 0]
                    foreach c {rise fall} d {posedge negedge} {
                        lappend out "\$setuphold($e $rel, $d $pn, [ns [tabval $t ${c}_constraint]], [ns [tabval $h ${c}_constraint]]);"
                    }
                }
                hold_falling - hold_rising { }
                three_state_enable - three_state_disable {
                    if {"$pn/$rel" in $done} continue
                    lappend done "$pn/$rel"
                    set en [lindex [lib::timings $pin $rel three_state_enable] 0]
                    set dis [lindex [lib::timings $pin $rel three_state_disable] 0]
                    if {$en eq "" || $dis eq ""} { error "mkverilog: $rel -> $pn: three_state_enable and three_state_disable come together" }
                    set r [ns [tabval $en cell_rise]]; set f [ns [tabval $en cell_fall]]
                    lappend out "($rel => $pn) = ($r, $f, [ns [tabval $dis cell_rise]], $r, [ns [tabval $dis cell_fall]], $f);"
                }
                min_pulse_width {
                    foreach c {rise fall} d {posedge negedge} {
                        if {[llength [lib::children $t ${c}_constraint]]} {
                            lappend out "\$width($d $rel, [ns [tabval $t ${c}_constraint]]);"
                        }
                    }
                }
                default { error "mkverilog: timing_type $tt not handled" }
            }
        }
    }
    return $out
}

set text "// sky130_mz_ef cell library, functional models with specify delays.\n"
append text "// Generated by indep/mkverilog.tcl from [file tail $o(-lib)]; do not edit.\n"
append text "// Delays: input slew $slew ns, load $load pF, bilinear interpolation; (rise, fall) of the output.\n"
append text "// Constraints: $slew ns on both pins. Timing checks are ignored by Icarus Verilog.\n\n"
foreach fv $files {
    set f [open $fv r]; set src [read $f]; close $f
    if {![regexp {module\s+(\w+)} $src -> mod]} { error "mkverilog: no module in $fv" }
    set cell [lib::cell $L $mod]
    set sp "  specify\n"
    foreach l [specify $cell] { append sp "    $l\n" }
    append sp "  endspecify\n"
    set i [string last "endmodule" $src]
    if {$i < 0} { error "mkverilog: no endmodule in $fv" }
    append text [string range $src 0 [expr {$i - 1}]] $sp [string range $src $i end]
    if {![string match *\n $text]} { append text \n }
}
file mkdir [file dirname $o(-out)]
set f [open $o(-out) w]
puts -nonewline $f $text
close $f
puts "mkverilog: $o(-out) ([llength $files] module(s))"

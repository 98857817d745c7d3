#!/usr/bin/env tclsh
# netgen_result.tcl: the verdict of a netgen LVS output file (the file netgen's `lvs` command writes), for the cell
# gate (gen/lvs.sh, circuit 1 = the extracted layout, circuit 2 = the schematic) and the routed block's
# (flow/block/check.tcl lvs, which sources this file). Rules, in netgen 1.5's own words:
#   result    the final result is "Circuits match uniquely."
#   pins      "Cell pin lists are equivalent." after the last pin table (the top cell's) and none of "altered to
#             match", "pin mismatch", "Cells have no pins in common", "port errors", "do not match", "no matching pin"
#             (netgen matches pins by name: the ORDER of a .subckt line is gen/portorder.tcl's rule)
#   property  no property error: netgen prints "Netlists match uniquely with property errors." for a subcircuit and
#             "Property errors were found." after the final result when a device property differs by more than the
#             setup's tolerance (the kit's sky130A_setup.tcl: `tolerance {w 0.01} {l 0.01}` for every MOS device,
#             delta = |a - b| / ((a + b) / 2) > 1 % is an error), or is given on one side only. A unique match with
#             property errors is a failure: the schematic's device is not the layout's.
#
#   tclsh gen/netgen_result.tcl NETGEN_OUT     one line per failed rule ("FAIL <rule>: ..."; one per device property
#                                              error: the subcircuit, both devices, the property, both values, netgen's
#                                              delta and cutoff), exit 1; else "match: ..." and exit 0
#   source gen/netgen_result.tcl; netgen_result::failures TEXT     the same lines as a list (empty: every rule holds)
namespace eval netgen_result {}

proc netgen_result::failures {t} {
    set fails {}
    if {![regexp {Final result:\s*([^\n]*)} $t -> fin]} {
        lappend fails "result: no final result (netgen did not finish)"
    } elseif {![string match "Circuits match uniquely.*" $fin]} {
        lappend fails "result: final result: $fin"
    }
    # the top cell's pin verdict: after the last "Subcircuit pins:" table (the device black boxes print their own)
    set last [string last "Subcircuit pins:" $t]
    if {$last < 0 || ![string match "*Cell pin lists are equivalent.*" [string range $t $last end]]} {
        lappend fails "pins: the top cell's pin lists are not \"equivalent\" (netgen's last pin table)"
    }
    foreach m [regexp -all -inline {[^\n]*(?:altered to match|[Pp]in mismatch|Cells have no pins in common|port errors|do not match|no matching pin)[^\n]*} $t] {
        lappend fails "pins: netgen says: [string trim $m]"
    }
    set props [property_errors $t]
    if {[llength $props]} {
        foreach p $props { lappend fails "property: $p" }
    } elseif {[regexp {with property errors|Property errors were found|had property errors} $t m]} {
        # the summary without a device line netgen's report could be read from: still a failure
        lappend fails "property: netgen says \"$m\" (no device line read; see the netgen output)"
    }
    return $fails
}

# One line per property error: netgen lists them after "Netlists match uniquely with property errors." (up to a
# blank line), as a line "DEV1 vs. DEV2:" then " w circuit1: 0.55   circuit2: 0.6   (delta=8.7%, cutoff=1%)" per
# property, or a sentence (a property on one side only). The subcircuit is the last "Circuit 1: NAME" before.
proc netgen_result::property_errors {t} {
    set out {}; set in 0; set sub ""; set devs ""
    foreach l [split $t \n] {
        if {[regexp {^Circuit 1:\s*(\S+)\s*\|} $l -> s]} { set sub $s }
        if {[string match "*with property errors.*" $l]} { set in 1; set devs ""; continue }
        if {!$in} continue
        if {[string trim $l] eq "" || [string match "Subcircuit pins:*" $l]} { set in 0; continue }
        if {[regexp {^(\S+) vs\. (\S+):$} $l -> d1 d2]} { set devs "$d1 (circuit 1) vs $d2 (circuit 2)"; continue }
        if {[regexp {^\s*(\S+) circuit1:\s*(\S+)\s+circuit2:\s*(\S+)\s*(\(.*\))?} $l -> p v1 v2 why]} {
            lappend out "$sub: $devs: $p $v1 vs $v2 $why"
        } else {
            lappend out "$sub: $devs: [string trim $l]"
        }
    }
    return $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} { puts "usage: tclsh gen/netgen_result.tcl NETGEN_OUT"; exit 2 }
    if {![file readable [lindex $argv 0]]} { puts "FAIL result: no netgen output [lindex $argv 0]"; exit 1 }
    set f [open [lindex $argv 0]]; set t [read $f]; close $f
    set fails [netgen_result::failures $t]
    foreach x $fails { puts "FAIL $x" }
    if {![llength $fails]} { puts "match: circuits match uniquely, pin lists equivalent, no property error" }
    exit [expr {[llength $fails] > 0}]
}

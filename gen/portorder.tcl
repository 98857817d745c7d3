#!/usr/bin/env tclsh
# portorder.tcl: a cell's port order is one list in three places. A user of the cell connects it by position (as
# sim/vecsim.tcl does); netgen matches pins by name and so passes two ports swapped in a .subckt line.
#   schematic    the .subckt line of the hand schematic
#   layout       the .subckt line of the extracted layout (Magic writes the ports in `port index` order, the indices
#                given to mz::pin / mz::power_pins in the cell's layout.tcl)
#   description  the order cells/<cell>/cell.tcl gives, in the kit's SPICE order (sky130_fd_sc_hd.spice: mux2_1
#                "A0 A1 S VGND VNB VPB VPWR X", dlxbp_1 "D GATE VGND VNB VPB VPWR Q Q_N"): the input pins in the
#                description's order, then the supply pins by name, then the other signal pins (outputs) in the
#                description's order
# The description is the one whose name is SUBCKT (<lib>__<cell>: cells/<cell>/cell.tcl).
#
#   tclsh gen/portorder.tcl SUBCKT LAYOUT.spice SCHEMATIC.spice
# Prints "port order SUBCKT: <ports>" and exits 0 when the three lists are one, else
# "FAIL port order SUBCKT: schematic <...>; layout <...>; description <...>" and exits 1; exit 2 on an error (no such
# subckt, no description).
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root cells desc.tcl]

proc die {msg} { puts "FAIL port order: $msg"; exit 2 }

# The ports of subckt NAME in a SPICE file, in order (continuation lines joined; SPICE names are case-insensitive).
proc subckt_ports {path name} {
    if {![file readable $path]} { die "$path not readable" }
    set f [open $path]; set text [read $f]; close $f
    regsub -all {\n\s*\+} $text " " text
    foreach line [split $text \n] {
        set t [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $t 0] .subckt] && [string equal -nocase [lindex $t 1] $name]} {
            return [lsearch -all -inline -not [lrange $t 2 end] *=*]
        }
    }
    die "no .subckt $name in $path"
}

# The port order a description gives: inputs in order, supplies by name, the other signal pins in order.
proc desc_ports {d} {
    set in {}; set sup {}; set out {}
    dict for {p a} [dict get $d pins] {
        if {[dict get $a use] in {power ground}} { lappend sup $p
        } elseif {[dict get $a direction] eq "input"} { lappend in $p
        } else { lappend out $p }
    }
    return [concat $in [lsort $sup] $out]
}

if {[llength $argv] != 3} { puts "usage: tclsh gen/portorder.tcl SUBCKT LAYOUT.spice SCHEMATIC.spice"; exit 2 }
lassign $argv name lay sch
set cell [lindex [split [string map {__ \x01} $name] \x01] end]
set descf [file join $root cells $cell cell.tcl]
if {$cell eq $name || ![file exists $descf]} { die "no description of $name (cells/<cell>/cell.tcl for <lib>__<cell>)" }
if {[catch {desc::read $descf} d]} { die $d }
if {[dict get $d name] ne $name} { die "$descf describes [dict get $d name], not $name" }
set ps [subckt_ports $sch $name]
set pl [subckt_ports $lay $name]
set pd [desc_ports $d]
if {$ps eq $pl && $pl eq $pd} { puts "port order $name: $ps"; exit 0 }
puts "FAIL port order $name: schematic <$ps>; layout <$pl>; description <$pd>"
exit 1

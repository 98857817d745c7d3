#!/usr/bin/env tclsh
# lib_scale.tcl IN OUT FACTOR: copy a Liberty with every cell_rise / cell_fall table entry times FACTOR.
# Test input only: a stand-in Liberty of another speed for the corner-pairing cases of rc_anchor.tcl or a
# trial block run before a corner's Liberty is characterised (build/ only, named by make:
# make block BLK_LIB_ff=build/standin/sky130_mz_ef__ff_n40C_1v95.lib). Not a characterised view.
if { [llength $argv] != 3 || ![string is double -strict [lindex $argv 2]] } { puts stderr "usage: lib_scale.tcl IN OUT FACTOR"; exit 2 }
lassign $argv in out k
set f [open $in]; set lines [split [read $f] "\n"]; close $f
set in_delay 0; set in_values 0; set n 0
set o {}
foreach l $lines {
  if { [regexp {^\s*(cell_rise|cell_fall)\s*\(} $l] } { set in_delay 1 }
  if { $in_delay && [regexp {^\s*values\s*\(} $l] } { set in_values 1 }
  if { $in_values } {
    # scale the numbers inside the quoted strings of this line
    set out_l ""; set at 0
    foreach {span} [regexp -all -inline -indices {"[^"]*"} $l] {
      lassign $span a b
      append out_l [string range $l $at $a]
      set nums {}
      foreach x [split [string range $l [expr { $a + 1 }] [expr { $b - 1 }]] ,] { lappend nums [format %.10f [expr { [string trim $x] * $k }]]; incr n }
      append out_l [join $nums ", "] {"}
      set at [expr { $b + 1 }]
    }
    append out_l [string range $l $at end]
    set l $out_l
    if { [regexp {\)\s*;\s*$} $l] } { set in_values 0; set in_delay 0 }
  }
  lappend o $l
}
if { !$n } { puts stderr "lib_scale: no cell_rise/cell_fall tables in $in"; exit 2 }
set f [open $out.tmp w]; puts -nonewline $f [join $o "\n"]; close $f
file rename -force $out.tmp $out

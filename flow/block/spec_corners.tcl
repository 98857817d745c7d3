#!/usr/bin/env tclsh
# spec_corners.tcl SPEC: the block's corners for make (mk/block.mk), one word per corner "<corner>=<Liberty corner>"
# in the order of the spec's `corners` (corner_lib gives the Liberty corner). Exit 2 with a message on bad input.
source [file join [file dirname [info script]] spec.tcl]
if { [llength $argv] != 1 || [string match -* [lindex $argv 0]] } { puts stderr "usage: spec_corners.tcl SPEC"; exit 2 }
if { [catch {
  set s [mz_read_spec [lindex $argv 0]]
  set out {}
  foreach c [mz_spec_get $s corners] {
    if { ![regexp {^[a-z][a-z0-9]*$} $c] } { error "corner name '$c' is not lower-case letters and digits" }
    if { ![dict exists [mz_spec_get $s corner_lib] $c] } { error "corner_lib: no Liberty corner for $c" }
    lappend out $c=[dict get [mz_spec_get $s corner_lib] $c]
  }
  if { ![llength $out] } { error "no corners" }
} e] } { puts stderr "spec_corners: [lindex $argv 0]: $e"; exit 2 }
puts [join $out " "]

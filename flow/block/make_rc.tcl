#!/usr/bin/env tclsh
# make_rc.tcl SPEC OUT.tcl: per-corner layer RC for estimate_parasitics (LAYER_PARASITICS_FILE of the flow).
source [file join [file dirname [info script]] spec.tcl]
lassign $argv spec_path out_path
set s [mz_read_spec $spec_path]
set o [open $out_path w]
puts $o "# Generated from [file tail $spec_path] by flow/block/make_rc.tcl: edit the spec, not this file."
foreach corner [mz_spec_get $s corners] {
  set rc [mz_spec_get $s rc_$corner]
  dict for {layer v} $rc {
    if { [dict exists $v c] } {
      puts $o "set_layer_rc -corner $corner -layer $layer -capacitance [dict get $v c] -resistance [dict get $v r]"
    } else {
      puts $o "set_layer_rc -corner $corner -via $layer -resistance [dict get $v r]"
    }
  }
  dict for {kind layer} [mz_spec_get $s wire_rc_layers] {
    set v [dict get $rc $layer]
    puts $o "set_wire_rc -$kind -corner $corner -resistance [dict get $v r] -capacitance [dict get $v c]"
  }
}
close $o

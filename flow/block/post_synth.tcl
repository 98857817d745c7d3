# post_synth.tcl (POST_SYNTH_TCL): connect the supplies, then protect our cells from the resizer.
# global_connect skips dont_touch instances (ODB-0383), so the supplies are connected first,
# with the same nets as the platform's pdn.tcl. The block is to hold only our cells (plus tap and
# fill), so remove_buffers/repair_* must neither delete, resize, swap nor buffer them.
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect

set mz_n 0
foreach inst [[ord::get_db_block] getInsts] {
  if { [string match $::env(MZ_CELL_PATTERN) [[$inst getMaster] getName]] } {
    $inst setDoNotTouch 1
    incr mz_n
  }
}
foreach net [[ord::get_db_block] getNets] {
  if { [$net getSigType] eq "SIGNAL" } { $net setDoNotTouch 1 }
}
puts "post_synth: dont_touch on $mz_n instances of $::env(MZ_CELL_PATTERN) and on the signal nets"

# post_floorplan.tcl (POST_FLOORPLAN_TCL): log the per-corner RC the flow loaded (LAYER_PARASITICS_FILE)
# as "mz_rc <corner> <layer> [c <pF/um>] r <kOhm/um or kOhm per cut>" and the wire RC used for
# estimates as "mz_wire_rc <corner> <signal|clock> c .. r ..", for tests/test_block_spec.sh.
set tech [est::get_db_tech_checked]
ord::ensure_units_initialized
set rconv [expr { [sta::resistance_sta_ui 1.0] / [sta::distance_sta_ui 1.0] }]
set cconv [expr { [sta::capacitance_sta_ui 1.0] / [sta::distance_sta_ui 1.0] }]
set vconv [sta::resistance_sta_ui 1.0]
foreach name $::env(CORNERS) {
  set corner [sta::find_scene $name]
  set n [$tech getRoutingLayerCount]
  for { set i 1 } { $i <= $n } { incr i } {
    set layer [$tech findRoutingLayer $i]
    puts [format "mz_rc %s %s c %.6g r %.6g" $name [$layer getName] \
      [expr { [est::layer_capacitance $layer $corner] * $cconv }] [expr { [est::layer_resistance $layer $corner] * $rconv }]]
    if { $i < $n } {
      set via [$layer getUpperLayer]
      puts [format "mz_rc %s %s r %.6g" $name [$via getName] [expr { [est::layer_resistance $via $corner] * $vconv }]]
    }
  }
  foreach {kind fn} {signal signal clock clk} {
    puts [format "mz_wire_rc %s %s c %.6g r %.6g" $name $kind \
      [expr { [est::wire_${fn}_capacitance $corner] * $cconv }] [expr { [est::wire_${fn}_resistance $corner] * $rconv }]]
  }
}

# post_floorplan.tcl (POST_FLOORPLAN_TCL): log the per-corner layer RC the flow loaded
# (LAYER_PARASITICS_FILE), so tests/test_block_spec.sh can compare it with spec/block.spec.
foreach corner $::env(CORNERS) {
  puts "mz_layer_rc corner $corner"
  report_layer_rc -corner $corner
}

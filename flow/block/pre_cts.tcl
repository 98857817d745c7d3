# pre_cts.tcl (PRE_CTS_TCL): no clock tree in this block.
# The clock of the block is the write strobe on the WL ports (spec/block.spec): each WL port drives
# one row of our latches, and the word-line driver sits outside the block. A clock tree would put
# hs clock buffers (no ss Liberty) into the block and must disconnect our dont_touch cells
# (ODB-0370). The WL nets are routed as they are and timed with their routed RC
# (set_propagated_clock in the final report and in the sign-off STA).
rename clock_tree_synthesis mz_clock_tree_synthesis_unused
proc clock_tree_synthesis { args } {
  puts "pre_cts: clock_tree_synthesis skipped for this block (args: $args)"
}

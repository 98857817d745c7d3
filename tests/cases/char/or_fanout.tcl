# OpenROAD part of tests/test_char_dontuse.sh: a structural netlist instantiating our (dont_use) cell
# whose Q drives hs mux2 select pins; floorplan, place, repair_design. Prints "MZ <key> <value>" lines.
# env: MZ_LEF (our LEF), MZ_LIB (our Liberty), MZ_NETLIST, MZ_TOP, MZ_INST (our instance)
set P $::env(FLOW_HOME)/platforms/sky130hs
read_lef $P/lef/sky130_fd_sc_hs.tlef
read_lef $P/lef/sky130_fd_sc_hs_merged.lef
read_lef $::env(MZ_LEF)
read_liberty $P/lib/sky130_fd_sc_hs__tt_025C_1v80.lib
read_liberty $::env(MZ_LIB)
read_verilog $::env(MZ_NETLIST)
link_design $::env(MZ_TOP)
initialize_floorplan -utilization 20 -aspect_ratio 1 -core_space 2 -site unit
source $P/make_tracks.tcl
place_pins -hor_layers met3 -ver_layers met2
global_placement -skip_io -density 0.5
source $P/setRC.tcl
estimate_parasitics -placement
set inst [[ord::get_db_block] findInst $::env(MZ_INST)]
set cell [[$inst getMaster] getName]
puts "MZ dont_use [get_property [get_lib_cells */$cell] dont_use]"
puts "MZ cap_violations_before [sta::max_capacitance_violation_count]"
repair_design
estimate_parasitics -placement
puts "MZ cap_violations_after [sta::max_capacitance_violation_count]"
puts "MZ slew_violations_after [sta::max_slew_violation_count]"
puts "MZ master_after [[$inst getMaster] getName]"
set n 0
foreach i [[ord::get_db_block] getInsts] { if {[string match *buf* [[$i getMaster] getName]]} { incr n } }
puts "MZ buffers $n"

# flow/block/config.mk: ORFS design config of the test block mz_cfg4x4 (a 4x4 array of our config latch).
# Run by mk/block.mk in build/block/ with MZ_ROOT (repo), MZ_BLOCK (run folder) and the cell views
# (MZ_CELL_LEF, MZ_CELL_GDS, MZ_LIB_TT, MZ_LIB_SS) on the make command line.
export DESIGN_NAME      = mz_cfg4x4
export DESIGN_NICKNAME  = mz_cfg4x4
export PLATFORM         = sky130hs

# structural netlist: no Yosys
export SYNTH_NETLIST_FILES = $(MZ_ROOT)/tests/cases/mz_cfg4x4.v
# SDC and per-corner layer RC are generated from spec/block.spec by mk/block.mk
export SDC_FILE              = $(MZ_BLOCK)/mz_cfg4x4.sdc
export LAYER_PARASITICS_FILE = $(MZ_BLOCK)/layer_rc.tcl

export ADDITIONAL_LEFS = $(MZ_CELL_LEF)
export ADDITIONAL_LIBS = $(MZ_LIB_TT)
export ADDITIONAL_GDS  = $(MZ_CELL_GDS)

# Corners: tt = our tt Liberty, ss = our ss Liberty (RC per corner: LAYER_PARASITICS_FILE).
# The block holds no hs cell with timing arcs (only tap and fill, gated in build/block/block.rpt).
# OpenSTA wants every cell of the tt libraries in every corner (STA-1112) and the platform has no
# ss hs Liberty: the hs tt Liberty is read into ss only to link; it times nothing here.
export CORNERS      = tt ss
export TT_LIB_FILES = $(PLATFORM_DIR)/lib/sky130_fd_sc_hs__tt_025C_1v80.lib $(MZ_LIB_TT)
export SS_LIB_FILES = $(PLATFORM_DIR)/lib/sky130_fd_sc_hs__tt_025C_1v80.lib $(MZ_LIB_SS)

# Keep the block to our cells: supplies connected, then dont_touch on our instances and the signal
# nets (post_synth.tcl); no port buffers, no tie cells; no clock tree on the WL ports (pre_cts.tcl).
export MZ_CELL_PATTERN        = sky130_mz_ef__*
export POST_SYNTH_TCL         = $(MZ_ROOT)/flow/block/post_synth.tcl
export PRE_CTS_TCL            = $(MZ_ROOT)/flow/block/pre_cts.tcl
export DONT_BUFFER_PORTS      = 1
export SKIP_REPAIR_TIE_FANOUT = 1
# log the per-corner RC the flow loaded (for tests/test_block_spec.sh)
export POST_FLOORPLAN_TCL     = $(MZ_ROOT)/flow/block/post_floorplan.tcl
# the platform's met4/met5 strap pitch (27 um) is wider than this block
export PDN_TCL                = $(MZ_ROOT)/flow/block/pdn.tcl

# Floorplan/placement: change from the make command line for a utilisation sweep
# (make block FLOW_VARIANT=u60 CORE_UTILIZATION=60 PLACE_DENSITY=0.7).
export CORE_UTILIZATION ?= 30
export PLACE_DENSITY    ?= 0.45
export CORE_MARGIN      ?= 2

# fixed seed for the detailed router
export OR_SEED ?= 7

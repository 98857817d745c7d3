# flow/block/config.mk: ORFS design config of the test block (spec/block.spec's design and netlist, MZ_NETLIST).
# Run by mk/block.mk in build/block/ with MZ_ROOT (repo), MZ_BLOCK (run folder), MZ_DESIGN, the cell views
# (MZ_CELL_LEF, MZ_CELL_GDS: one per cell) and the corners on the make command line: MZ_CORNERS (spec/block.spec's
# corners, e.g. "tt ss ff") and MZ_LIB_<corner> (our Liberty files of each: the view, plus trial stand-ins if named).
# mk/tile.mk runs the tiles of flow/tile/ with the same file: MZ_NETLIST names the design's netlist (default
# tests/cases/<design>.v), MZ_CELL_PATTERN the instances kept from the resizer (default: our cells), and the
# cell views are empty for a tile of kit cells only.
ifeq ($(strip $(MZ_DESIGN)),)
$(error flow/block/config.mk: MZ_DESIGN not given (run by mk/block.mk))
endif
export DESIGN_NAME      = $(MZ_DESIGN)
export DESIGN_NICKNAME  = $(MZ_DESIGN)
export PLATFORM         = sky130hs

# structural netlist: no Yosys
MZ_NETLIST ?= $(MZ_ROOT)/tests/cases/$(MZ_DESIGN).v
export SYNTH_NETLIST_FILES = $(MZ_NETLIST)
# SDC and per-corner layer RC are generated from spec/block.spec by mk/block.mk
export SDC_FILE              = $(MZ_BLOCK)/$(MZ_DESIGN).sdc
export LAYER_PARASITICS_FILE = $(MZ_BLOCK)/layer_rc.tcl

export ADDITIONAL_LEFS = $(MZ_CELL_LEF)
# the flow's single-corner steps use the first corner's Liberty (spec/block.spec lists tt first)
export ADDITIONAL_LIBS = $(MZ_LIB_$(firstword $(MZ_CORNERS)))
export ADDITIONAL_GDS  = $(MZ_CELL_GDS)

# Corners: every corner of spec/block.spec with our Liberty of that corner (RC per corner: LAYER_PARASITICS_FILE).
# The block holds no hs cell with timing arcs (only tap and fill, gated in build/block/block.rpt).
# OpenSTA wants every cell of the tt libraries in every corner (STA-1112) and the platform has only
# a tt hs Liberty: it is read into every other corner (ss, ff) only to link; it times nothing here.
ifeq ($(strip $(MZ_CORNERS)),)
$(error flow/block/config.mk: MZ_CORNERS not given (run by mk/block.mk))
endif
export CORNERS = $(MZ_CORNERS)
$(foreach c,$(MZ_CORNERS),$(eval export $(shell echo $(c) | tr a-z A-Z)_LIB_FILES = \
  $$(PLATFORM_DIR)/lib/sky130_fd_sc_hs__tt_025C_1v80.lib $(MZ_LIB_$(c))))

# Keep the block to our cells: supplies connected, then dont_touch on our instances and the signal
# nets (post_synth.tcl); no port buffers, no tie cells; no clock tree on the WL ports (pre_cts.tcl).
export MZ_CELL_PATTERN       ?= sky130_mz_ef__*
export POST_SYNTH_TCL         = $(MZ_ROOT)/flow/block/post_synth.tcl
export PRE_CTS_TCL            = $(MZ_ROOT)/flow/block/pre_cts.tcl
export DONT_BUFFER_PORTS      = 1
export SKIP_REPAIR_TIE_FANOUT = 1
# log the per-corner RC the flow loaded (for tests/test_block_spec.sh)
export POST_FLOORPLAN_TCL     = $(MZ_ROOT)/flow/block/post_floorplan.tcl
# the platform's met4/met5 straps (27 um pitch) would give a block of about 48 um a side (the tile at 70 %) one or
# two straps: flow/block/pdn.tcl uses a 9.6 um pitch
export PDN_TCL                = $(MZ_ROOT)/flow/block/pdn.tcl

# Floorplan/placement: change from the make command line for a utilisation sweep
# (make block FLOW_VARIANT=u60 CORE_UTILIZATION=60 PLACE_DENSITY=0.7).
export CORE_UTILIZATION ?= 30
export PLACE_DENSITY    ?= 0.45
export CORE_MARGIN      ?= 2

# fixed seed for the detailed router
export OR_SEED ?= 7

# mk/indep.mk: views derived from the Liberty, the Liberty regeneration check, the independent
# re-simulation checks and the peer report (indep/, no code shared with char/).
#   make libcheck   views/*.lib (committed) vs build/lib/*.lib (regenerated)  -> build/$(CELL)/libcheck_<corner>.rpt
#   make verilog    views/$(LIB).v = functional model + specify from the tt Liberty, checked -> build/$(CELL)/verilog.rpt
#   make vcheck     check the committed views/$(LIB).v against the tt Liberty (no rewrite)
#   make indep      independent simulation of the extracted cell vs the tt Liberty -> build/$(CELL)/indep.rpt
#   make peer       cells/$(CELL)/peer.md: the cell beside hd/hs dlxtp_1               -> build/$(CELL)/peer.rpt

INDEP_TT      := tt_025C_1v80
# the committed tt Liberty; before it exists, the regenerated one
INDEP_LIB_TT  := $(firstword $(wildcard views/$(LIB)__$(INDEP_TT).lib) $(BUILD)/lib/$(LIB)__$(INDEP_TT).lib)
INDEP_PEX     := $(BUILD)/$(CELL)/$(LIB)__$(CELL).pex.spice
INDEP_DIR     := $(BUILD)/indep
INDEP_MEAS    := $(INDEP_DIR)/$(INDEP_TT)/meas.txt
INDEP_SRC     := indep/sim.tcl
INDEP_COMBINED = $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
INDEP_FUNC    := cells/$(CELL)/$(LIB)__$(CELL).functional.v
INDEP_VIEW_V  := views/$(LIB).v
INDEP_TB      := tests/cases/lib/tb_cfglat.v
INDEP_PEERS   := ../shared/peers/peer_table.md
INDEP_HD_LIB   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
INDEP_HS_LIB   = $(FLOW_HOME)/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib

.PHONY: libcheck verilog vcheck indep indep-sim peer

libcheck: lib
	@mkdir -p $(BUILD)/$(CELL) $(INDEP_DIR)
	@s=0; for c in $(CHAR_CORNERS); do \
	  tclsh indep/libcheck.tcl views/$(LIB)__$$c.lib $(BUILD)/lib/$(LIB)__$$c.lib $(BUILD)/$(CELL)/libcheck_$$c.rpt \
	    > $(INDEP_DIR)/libcheck_$$c.log 2>&1 || s=1; echo "libcheck $$c: $$(tail -n 1 $(INDEP_DIR)/libcheck_$$c.log)"; \
	done; exit $$s

# writes the committed view, then checks it (numbers, Icarus compile and delays)
verilog: $(INDEP_LIB_TT) $(INDEP_FUNC) indep/mkverilog.tcl indep/liberty.tcl
	tclsh indep/mkverilog.tcl -lib $(INDEP_LIB_TT) -out $(INDEP_VIEW_V) $(INDEP_FUNC)
	@$(MAKE) --no-print-directory vcheck

vcheck:
	@mkdir -p $(INDEP_DIR); tclsh indep/vcheck.tcl -lib $(INDEP_LIB_TT) -v $(INDEP_VIEW_V) -tb $(INDEP_TB) -rundir $(INDEP_DIR)/verilog \
	  -report $(BUILD)/$(CELL)/verilog.rpt > $(INDEP_DIR)/vcheck.log 2>&1; s=$$?; tail -n 1 $(INDEP_DIR)/vcheck.log; exit $$s

# simulation of the extracted netlist (written by the layout step with the GDS); never the hand
# schematic, which has no junction or wiring capacitance (its delays are 5-19 % short)
$(INDEP_PEX): $(BUILD)/$(CELL)/$(LIB)__$(CELL).gds
indep-sim: $(INDEP_MEAS)
$(INDEP_MEAS): $(INDEP_SRC) $(BUILD)/models/tt.spice $(INDEP_PEX)
	@mkdir -p $(INDEP_DIR); tclsh indep/sim.tcl -corner $(INDEP_TT) -netlist $(INDEP_PEX) -models $(BUILD)/models/tt.spice \
	  -guard $(INDEP_COMBINED) -dir $(INDEP_DIR)/$(INDEP_TT) -out $@ > $(INDEP_DIR)/sim.log 2>&1 \
	  || { tail -n 5 $(INDEP_DIR)/sim.log; exit 1; }; tail -n 1 $(INDEP_DIR)/sim.log

indep: $(INDEP_MEAS)
	@mkdir -p $(INDEP_DIR); tclsh indep/compare.tcl -lib $(INDEP_LIB_TT) -meas $(INDEP_MEAS) -report $(BUILD)/$(CELL)/indep.rpt \
	  > $(INDEP_DIR)/compare.log 2>&1; s=$$?; tail -n 1 $(INDEP_DIR)/compare.log; exit $$s

peer: $(INDEP_LIB_TT)
	tclsh indep/peer.tcl -lib $(INDEP_LIB_TT) -cell $(LIB)__$(CELL) -lef views/$(LIB)__$(CELL).lef \
	  -hd $(INDEP_HD_LIB) -hs $(INDEP_HS_LIB) -peers $(INDEP_PEERS) \
	  -out cells/$(CELL)/peer.md -report $(BUILD)/$(CELL)/peer.rpt

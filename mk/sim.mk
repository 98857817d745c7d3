# mk/sim.mk: simulation sign-off of a cell (CELL) on its extracted netlist (ngspice driven by Tcl; Icarus for the
# model), at every corner of the project's corner table (spec/corners.tcl, mk/corners.mk).
#   make writefight         write-fight study and gate (latches) -> $(BUILD)/$(CELL)/writefight.rpt (run $(BUILD)/$(CELL)/wf)
#   make writefight-commit  run it, then copy the report of a passing run to cells/$(CELL)/writefight.rpt (committed);
#                           for a cell of another class refused before anything runs (the top Makefile's CLASS_GOALS)
#   make vecsim             vectors of the description, ngspice vs Verilog -> $(BUILD)/$(CELL)/vecsim.rpt (run .../vec)
#   make test-sim           the tests of both gates (tests/test_sim_*.sh)
# writefight (class latch; others refused) writes at the WL pulse the cell's description promises (cells/$(CELL)/cell.tcl, write_pulse) at both ends
# of its load range (write_load), and checks that the covering views/$(LIB)__<liberty>.lib's min_pulse_width and
# max_capacitance do not exceed the promise; 1.5-2.5 min with 2 corner processes at once (SIM_JOBS).
# vecsim: the description's vector file and pins; its time unit is a latch's enable min_pulse_width in the covering
# Liberty (1 ns for a combinational cell); 5 fF and max_capacitance on every output; 5-20 s a cell, the 4:1 mux with driven pins about 1 min.

SIM_NETLIST := $(BUILD)/$(CELL)/$(LIB)__$(CELL).pex.spice
SIM_MODELS  := $(foreach s,$(MODEL_SECTIONS),$(BUILD)/models/$(s).spice)
SIM_JOBS    ?= 2
SIM_DESC    := cells/$(CELL)/cell.tcl

.PHONY: writefight writefight-commit vecsim test-sim

# the extracted netlist is written by the layout step (with the GDS)
$(SIM_NETLIST): $(BUILD)/$(CELL)/$(LIB)__$(CELL).gds

writefight: $(SIM_NETLIST) $(SIM_MODELS) $(SIM_DESC) $(CORNER_TABLE)
	@mkdir -p $(BUILD)/$(CELL)
	tclsh sim/writefight.tcl -netlist $(SIM_NETLIST) -out $(BUILD)/$(CELL)/writefight.rpt -run $(BUILD)/$(CELL)/wf \
	  -cell $(CELL) -lib $(LIB) -desc $(SIM_DESC) -views views -table $(CORNER_TABLE) -jobs $(SIM_JOBS) > $(BUILD)/$(CELL)/wf.log 2>&1; s=$$?; \
	  if [ $$s = 2 ]; then tail -3 $(BUILD)/$(CELL)/wf.log; else grep -E '^(CHECK .* FAIL|runtime|GATE)' $(BUILD)/$(CELL)/writefight.rpt || tail -5 $(BUILD)/$(CELL)/wf.log; fi; exit $$s

# the report of a passing run only (a failing gate stops here: nothing is copied)
writefight-commit: writefight
	cp $(BUILD)/$(CELL)/writefight.rpt cells/$(CELL)/writefight.rpt

vecsim: $(SIM_NETLIST) $(SIM_MODELS) $(SIM_DESC) $(CORNER_TABLE)
	@mkdir -p $(BUILD)/$(CELL)
	tclsh sim/vecsim.tcl -netlist $(SIM_NETLIST) -out $(BUILD)/$(CELL)/vecsim.rpt -run $(BUILD)/$(CELL)/vec \
	  -cell $(CELL) -lib $(LIB) -views views -table $(CORNER_TABLE) -jobs $(SIM_JOBS) > $(BUILD)/$(CELL)/vec.log 2>&1; s=$$?; \
	  if [ $$s = 2 ]; then tail -3 $(BUILD)/$(CELL)/vec.log; else grep -E 'FAIL|^checked|^GATE' $(BUILD)/$(CELL)/vecsim.rpt || tail -5 $(BUILD)/$(CELL)/vec.log; fi; exit $$s

test-sim: $(SIM_NETLIST) $(SIM_MODELS)
	@s=0; for t in tests/test_sim_*.sh; do bash $$t || s=1; done; exit $$s

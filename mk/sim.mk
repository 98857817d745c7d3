# mk/sim.mk: simulation sign-off of the cell on its extracted netlist (ngspice driven by Tcl; Icarus for the model),
# at every corner of the project's corner table (spec/corners.tcl, mk/corners.mk).
#   make writefight         write-fight study and gate   -> $(BUILD)/$(CELL)/writefight.rpt (run folder $(BUILD)/wf)
#   make writefight-commit  copy that report to cells/$(CELL)/writefight.rpt (committed)
#   make vecsim             vectors, ngspice vs Verilog   -> $(BUILD)/$(CELL)/vecsim.rpt   (run folder $(BUILD)/vec)
#   make test-sim           the tests of both gates (tests/test_sim_*.sh)
# writefight writes at the WL pulse the cell's description promises (cells/$(CELL)/cell.tcl, write_pulse) at both ends
# of its load range (write_load), and checks that the covering views/$(LIB)__<liberty>.lib's min_pulse_width and
# max_capacitance do not exceed the promise; 1.5-2.5 min with 2 corner processes at once (SIM_JOBS).
# vecsim's time unit is the covering Liberty's min_pulse_width; 5 fF and max_capacitance on Q and Q_N; about 20 s.

SIM_NETLIST := $(BUILD)/$(CELL)/$(LIB)__$(CELL).pex.spice
SIM_MODELS  := $(foreach s,$(MODEL_SECTIONS),$(BUILD)/models/$(s).spice)
SIM_JOBS    ?= 2
SIM_VEC     := tests/cases/sim/$(CELL).vec
SIM_DESC    := cells/$(CELL)/cell.tcl

.PHONY: writefight writefight-commit vecsim test-sim

# the extracted netlist is written by the layout step (with the GDS)
$(SIM_NETLIST): $(BUILD)/$(CELL)/$(LIB)__$(CELL).gds

writefight: $(SIM_NETLIST) $(SIM_MODELS) $(SIM_DESC) $(CORNER_TABLE)
	tclsh sim/writefight.tcl -netlist $(SIM_NETLIST) -out $(BUILD)/$(CELL)/writefight.rpt -run $(BUILD)/wf \
	  -cell $(CELL) -lib $(LIB) -desc $(SIM_DESC) -views views -table $(CORNER_TABLE) -jobs $(SIM_JOBS) > $(BUILD)/wf.log 2>&1; s=$$?; grep -E '^(CHECK .* FAIL|runtime|GATE)' $(BUILD)/$(CELL)/writefight.rpt || tail -5 $(BUILD)/wf.log; exit $$s

writefight-commit:
	-@$(MAKE) --no-print-directory writefight
	cp $(BUILD)/$(CELL)/writefight.rpt cells/$(CELL)/writefight.rpt

vecsim: $(SIM_NETLIST) $(SIM_MODELS) $(CORNER_TABLE)
	tclsh sim/vecsim.tcl -netlist $(SIM_NETLIST) -vec $(SIM_VEC) -out $(BUILD)/$(CELL)/vecsim.rpt -run $(BUILD)/vec \
	  -cell $(CELL) -lib $(LIB) -views views -table $(CORNER_TABLE) -jobs $(SIM_JOBS) > $(BUILD)/vec.log 2>&1; s=$$?; grep -E 'FAIL|^checked|^GATE' $(BUILD)/$(CELL)/vecsim.rpt || tail -5 $(BUILD)/vec.log; exit $$s

test-sim: $(SIM_NETLIST) $(SIM_MODELS)
	@s=0; for t in tests/test_sim_*.sh; do bash $$t || s=1; done; exit $$s

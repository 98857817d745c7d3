# mk/coupling.mk: coupling flip threshold of a latch's storage nodes Q, Q_N (sim/coupling.tcl; the block's gate on it
# is `make block-coupling` in mk/block.mk).
#   make coupling         every corner of spec/corners.tcl, both stored values, aggressor on Q and on Q_N, both
#                         edges, two slews, other output loaded or open -> $(BUILD)/$(CELL)/coupling.rpt
#                         (BOUND line: half the smallest flipping Cc), every case in coupling.cases; run folder
#                         $(BUILD)/$(CELL)/cpl; 2 ngspice processes at once (one thread each): about 35 s (70 s of one
#                         core). Class latch only (sim/coupling.tcl refuses others).
#   make coupling-commit  copy the report to cells/$(CELL)/coupling.rpt (committed; the block gate reads its BOUND);
#                         both refused for a cell of another class before anything runs (the top Makefile's CLASS_GOALS)

CPL_NETLIST := $(BUILD)/$(CELL)/$(LIB)__$(CELL).pex.spice
CPL_MODELS  := $(foreach s,$(MODEL_SECTIONS),$(BUILD)/models/$(s).spice)
CPL_RPT     := $(BUILD)/$(CELL)/coupling.rpt
CPL_JOBS    ?= 2

.PHONY: coupling coupling-commit
coupling: $(CPL_RPT)

# (the flat model sections are built by mk/char.mk's rule)
$(CPL_RPT): $(CPL_NETLIST) $(CPL_MODELS) sim/coupling.tcl sim/simlib.tcl $(CORNER_TABLE)
	@mkdir -p $(BUILD)/$(CELL)/cpl
	@echo "coupling $(CELL): $(words $(ALL_CORNERS)) corners, $(CPL_JOBS) ngspice at once (log $(BUILD)/$(CELL)/cpl.log)"
	@tclsh sim/coupling.tcl -netlist $(CPL_NETLIST) -out $@ -run $(BUILD)/$(CELL)/cpl -cell $(CELL) -lib $(LIB) \
	  -jobs $(CPL_JOBS) > $(BUILD)/$(CELL)/cpl.log 2>&1 || { tail -5 $(BUILD)/$(CELL)/cpl.log; rm -f $@; exit 1; }
	@grep -E '^(BOUND|runtime)' $@

coupling-commit: $(CPL_RPT)
	cp $(CPL_RPT) cells/$(CELL)/coupling.rpt

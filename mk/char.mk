# mk/char.mk: Liberty characterisation of the cell (ngspice driven by Tcl), see char/README.md.
# Corners come from the project's corner table (spec/corners.tcl, read by mk/corners.mk).
#   make models      flat ngspice model includes build/models/<section>.spice, one per MODEL_SECTIONS
#   make lib         build/lib/$(LIB)__<corner>.lib for every LIB_CORNERS; one target per corner, so
#                    `make -j3 lib` characterises the corners in parallel (one ngspice thread each);
#                    reports build/char/<corner>.report, logs build/char/<corner>.log
#   (regenerated Liberty = committed views/: `make libcheck`, indep/libcheck.tcl)
#   make lib-commit  copy the regenerated Liberty into views/

CHAR_MODELS   := $(foreach s,$(MODEL_SECTIONS),$(BUILD)/models/$(s).spice)
# the Liberty corners (mk/indep.mk's libcheck loops over CHAR_CORNERS)
CHAR_CORNERS  := $(LIB_CORNERS)
CHAR_LIBS     := $(foreach c,$(CHAR_CORNERS),$(BUILD)/lib/$(LIB)__$(c).lib)
CHAR_PEX      := $(BUILD)/$(CELL)/$(LIB)__$(CELL).pex.spice
CHAR_LEF      := $(BUILD)/$(CELL)/$(LIB)__$(CELL).lef
# char.tcl uses the extracted netlist and the LEF (both written by `make layout` with the GDS)
CHAR_SRC      := char/char.tcl $(CORNER_TABLE) cells/$(CELL)/$(LIB)__$(CELL).spice $(BUILD)/$(CELL)/$(LIB)__$(CELL).gds

.PHONY: models lib lib-commit
all: lib
models: $(CHAR_MODELS)

$(BUILD)/models/%.spice: char/flatten_models.tcl
	tclsh char/flatten_models.tcl $(BUILD)/models $*

lib: $(CHAR_LIBS)

# one corner: the Liberty corner's tables plus the constraints of every corner it covers
$(BUILD)/lib/$(LIB)__%.lib: $(CHAR_SRC) $(CHAR_MODELS)
	@mkdir -p $(BUILD)/lib $(BUILD)/char
	@echo "char $*: running (log $(BUILD)/char/$*.log)"
	@tclsh char/char.tcl -corner $* -cell $(CELL) -lib $(LIB) -corners $(CORNER_TABLE) -models $(BUILD)/models \
	   -netlist $(CHAR_PEX) -lef $(CHAR_LEF) -out $@ -work $(BUILD)/char/$* > $(BUILD)/char/$*.log 2>&1 \
	   || { tail -n 5 $(BUILD)/char/$*.log; exit 1; }
	@grep -E '^(drive:|  smallest margin|runtime)' $(BUILD)/char/$*.report | sed 's/^/char $*: /'

lib-commit: $(CHAR_LIBS)
	cp $(CHAR_LIBS) views/

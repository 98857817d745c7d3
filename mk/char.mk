# mk/char.mk: Liberty characterisation of the cells (ngspice driven by Tcl), see char/README.md.
# Corners come from the project's corner table (spec/corners.tcl, read by mk/corners.mk).
#   make models      flat ngspice model includes build/models/<section>.spice, one per MODEL_SECTIONS
#   make lib         build/lib/$(LIB)__<corner>.lib for every LIB_CORNERS, each holding every cell of CHAR_CELLS:
#                    one make job per (cell, corner) writes the fragment build/char/<cell>/<corner>.lib
#                    (report build/char/<cell>/<corner>.report, log .log, decks under build/char/<cell>/<corner>/),
#                    so `make -j$(nproc) lib` fills the machine (one ngspice thread each); then one merge per corner
#                    (char/mergelib.tcl: one library header, every cell's group)
#   make char        just the CELL's fragments (make char CELL=<cell>)
#   (regenerated Liberty = committed views/: `make libcheck`, indep/libcheck.tcl)
#   make lib-commit  copy the regenerated Liberty into views/
# char/char.tcl dispatches on the cell's class (cells/<cell>/cell.tcl) and refuses a class it does not handle yet;
# char/three_state.tcl calls char/combinational.tcl's phases (a three_state cell's fragment depends on both).

CHAR_MODELS   := $(foreach s,$(MODEL_SECTIONS),$(BUILD)/models/$(s).spice)
# the Liberty corners (mk/indep.mk's libcheck loops over CHAR_CORNERS)
CHAR_CORNERS  := $(LIB_CORNERS)
CHAR_LIBS     := $(foreach c,$(CHAR_CORNERS),$(BUILD)/lib/$(LIB)__$(c).lib)
# every cell with a Liberty (physical cells have none)
CHAR_CELLS    := $(call cells_not_of,physical)
char_frag      = $(BUILD)/char/$(1)/$(2).lib

.PHONY: models lib char lib-commit
all: lib
models: $(CHAR_MODELS)

$(BUILD)/models/%.spice: char/flatten_models.tcl
	tclsh char/flatten_models.tcl $(BUILD)/models $*

# the fragments first, the cells with the most input states first (CELLS_BY_STATES: their jobs are the longest)
lib: $(foreach c,$(filter $(CHAR_CELLS),$(CELLS_BY_STATES)),$(foreach k,$(CHAR_CORNERS),$(call char_frag,$(c),$(k)))) $(CHAR_LIBS)
char: $(foreach c,$(CHAR_CORNERS),$(call char_frag,$(CELL),$(c)))

# one (cell, corner): the Liberty corner's tables plus the constraints of every corner it covers; char.tcl uses the
# extracted netlist and the LEF (both written by the layout step with the GDS), and, for a cell with driven_by, its
# driver's extracted netlist and description
define char_rule
$(call char_frag,$(1),$(2)): char/char.tcl $(wildcard char/$(call class_of,$(1)).tcl) \
    $(if $(filter three_state,$(call class_of,$(1))),char/combinational.tcl) cells/desc.tcl cells/$(1)/cell.tcl \
    $(CORNER_TABLE) cells/$(1)/$(LIB)__$(1).spice $(call cell_gds,$(1)) $(CHAR_MODELS) \
    $(foreach d,$(call driver_of,$(1)),$(call cell_gds,$(d)) cells/$(d)/cell.tcl)
	@mkdir -p $(BUILD)/char/$(1)
	@echo "char $(1) $(2): running (log $(BUILD)/char/$(1)/$(2).log)"
	@tclsh char/char.tcl -corner $(2) -cell $(1) -lib $(LIB) -corners $(CORNER_TABLE) -models $(BUILD)/models \
	   -netlist $(BUILD)/$(1)/$(LIB)__$(1).pex.spice -lef $(BUILD)/$(1)/$(LIB)__$(1).lef -out $$@ \
	   $(foreach d,$(call driver_of,$(1)),-drivernet $(BUILD)/$(d)/$(LIB)__$(d).pex.spice) \
	   -work $(BUILD)/char/$(1)/$(2) > $(BUILD)/char/$(1)/$(2).log 2>&1 || { tail -n 5 $(BUILD)/char/$(1)/$(2).log; exit 1; }
	@grep -E '^(drive:|  smallest margin|runtime)' $(BUILD)/char/$(1)/$(2).report | sed 's/^/char $(1) $(2): /'
endef
$(foreach c,$(CHAR_CELLS),$(foreach k,$(CHAR_CORNERS),$(eval $(call char_rule,$(c),$(k)))))

# one Liberty per corner: every cell's fragment of that corner
$(BUILD)/lib/$(LIB)__%.lib: $(foreach c,$(CHAR_CELLS),$(call char_frag,$(c),%)) char/mergelib.tcl
	@mkdir -p $(BUILD)/lib
	tclsh char/mergelib.tcl -lib $(LIB)__$* -out $@ $(foreach c,$(CHAR_CELLS),$(call char_frag,$(c),$*))

lib-commit: $(CHAR_LIBS)
	cp $(CHAR_LIBS) views/

# mk/char.mk: Liberty characterisation of the cell (ngspice driven by Tcl), see char/README.md.
#   make models      flat ngspice model includes build/models/{tt,ss}.spice
#   make lib         build/lib/$(LIB)__tt_025C_1v80.lib and __ss_100C_1v60.lib (corners in parallel,
#                    one ngspice thread each); reports build/char/<corner>.report
#   (regenerated Liberty = committed views/: `make libcheck`, indep/libcheck.tcl)
#   make lib-commit  copy the regenerated Liberty into views/

CHAR_MODELS   := $(BUILD)/models/tt.spice $(BUILD)/models/ss.spice
CHAR_CORNERS  := tt_025C_1v80 ss_100C_1v60
CHAR_LIBS     := $(foreach c,$(CHAR_CORNERS),$(BUILD)/lib/$(LIB)__$(c).lib)
# char.tcl uses the extracted netlist (written by `make layout` with the GDS) and the LEF area
CHAR_SRC      := char/char.tcl cells/$(CELL)/$(LIB)__$(CELL).spice $(BUILD)/$(CELL)/$(LIB)__$(CELL).gds

.PHONY: models lib lib-commit
all: lib
models: $(CHAR_MODELS)

$(CHAR_MODELS) &: char/flatten_models.tcl
	tclsh char/flatten_models.tcl $(BUILD)/models tt ss

lib: $(CHAR_LIBS)

$(CHAR_LIBS) &: $(CHAR_SRC) $(CHAR_MODELS)
	@mkdir -p $(BUILD)/lib $(BUILD)/char
	@echo "char: $(CHAR_CORNERS) in parallel (logs build/char/<corner>.log)"
	@for c in $(CHAR_CORNERS); do \
	   tclsh char/char.tcl -corner $$c -out $(BUILD)/lib/$(LIB)__$$c.lib > $(BUILD)/char/$$c.log 2>&1 & pids="$$pids $$!"; \
	 done; s=0; for p in $$pids; do wait $$p || s=1; done; \
	 for c in $(CHAR_CORNERS); do tail -n 2 $(BUILD)/char/$$c.log; done; \
	 if [ $$s -ne 0 ]; then for c in $(CHAR_CORNERS); do grep -h 'error' $(BUILD)/char/$$c.log; done; exit 1; fi

lib-commit: $(CHAR_LIBS)
	cp $(CHAR_LIBS) views/

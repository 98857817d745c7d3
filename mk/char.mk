# mk/char.mk: Liberty characterisation of the cell (ngspice driven by Tcl).
#   make models      flat ngspice model includes build/models/{tt,ss}.spice
#   make lib         build/lib/$(LIB)__tt_025C_1v80.lib and __ss_100C_1v60.lib
#   make lib-commit  copy those into views/ (CI compares regenerated ones with them)

CHAR_MODELS   := $(BUILD)/models/tt.spice $(BUILD)/models/ss.spice
CHAR_CORNERS  := tt_025C_1v80 ss_100C_1v60
CHAR_LIBS     := $(foreach c,$(CHAR_CORNERS),$(BUILD)/lib/$(LIB)__$(c).lib)
CHAR_SRC      := char/char.tcl cells/$(CELL)/$(LIB)__$(CELL).spice \
                 $(wildcard $(BUILD)/$(CELL)/$(LIB)__$(CELL).pex.spice $(BUILD)/$(CELL)/$(LIB)__$(CELL).lef)

.PHONY: models lib lib-commit
models: $(CHAR_MODELS)

$(CHAR_MODELS) &: char/flatten_models.tcl
	tclsh char/flatten_models.tcl $(BUILD)/models tt ss

lib: $(CHAR_LIBS)

# one process per corner; make -j2 (or the grouped rule below) runs them in parallel
$(CHAR_LIBS) &: $(CHAR_SRC) $(CHAR_MODELS)
	@mkdir -p $(BUILD)/lib $(BUILD)/char
	tclsh char/char.tcl -corner tt_025C_1v80 -out $(BUILD)/lib/$(LIB)__tt_025C_1v80.lib > $(BUILD)/char/tt_025C_1v80.log 2>&1 & p1=$$!; \
	tclsh char/char.tcl -corner ss_100C_1v60 -out $(BUILD)/lib/$(LIB)__ss_100C_1v60.lib > $(BUILD)/char/ss_100C_1v60.log 2>&1 & p2=$$!; \
	s=0; wait $$p1 || s=1; wait $$p2 || s=1; \
	tail -n 3 $(BUILD)/char/tt_025C_1v80.log $(BUILD)/char/ss_100C_1v60.log; exit $$s

lib-commit: $(CHAR_LIBS)
	cp $(CHAR_LIBS) views/

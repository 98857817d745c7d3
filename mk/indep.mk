# mk/indep.mk: views derived from the Liberty, the Liberty regeneration check, the independent
# re-simulation checks and the peer report (indep/, no code shared with char/).
# The library-level targets (libcheck, verilog, vcheck) cover every cell; the others are per cell: CELL (make indep
# CELL=<cell>; reports in build/<cell>/, runs in build/indep/<cell>/).
#   make libcheck   views/*.lib (committed) vs build/lib/*.lib (regenerated)  -> build/lib/libcheck_<corner>.rpt
#   make verilog    views/$(LIB).v = every cell's functional model + specify from the tt Liberty, checked
#                   -> build/lib/verilog.rpt
#   make vcheck     check the committed views/$(LIB).v against the tt Liberty (no rewrite), with every view
#                   testbench tests/cases/lib/tb_<base>.v
#   make funccheck  each corner's Liberty function strings, latch group and timing_sense against the
#                   Verilog model simulated by Icarus over every input and stored state, and the view's
#                   specify polarity against timing_sense (indep/funccheck.tcl, under 2 s)
#                                                   -> build/$(CELL)/funccheck_<corner>.rpt, funccheck_model.rpt
#   make indep      independent simulation of the extracted cell vs each Liberty corner's Liberty (the
#                   Liberty corners of spec/corners.tcl: tt, ss, ff): the reference point, the four
#                   corners and middle of every table, both outputs loaded; setup, hold and
#                   min_pulse_width by the bench's own functional criterion at the Liberty corner and
#                   every corner it covers; drive (max_capacitance, max_transition) -> build/$(CELL)/indep_<corner>.rpt
#                   (indep/sim.tcl dispatches on the description's class: latch benches, combinational
#                   benches in indep/comb.tcl, compared by indep/compare_comb.tcl, three_state benches in
#                   indep/tristate.tcl (its data arcs on comb.tcl's benches); physical refused)
#   make indep-sim  just the simulations: one make job per (Liberty corner, simulated corner) part,
#                   one ngspice thread each, so `make -j2 indep-sim` runs two at a time
#                   -> build/indep/$(CELL)/<Liberty corner>/part_<corner>.txt, merged into meas.txt
#   make indep-sim-all / indep-all  the same for every cell with a Liberty: one make job per (cell, Liberty corner,
#                   simulated corner), so `make -j$(nproc) indep-all` fills the machine
#   make peer       cells/$(CELL)/peer.md: the cell beside its hd/hs peers of the description (tt), and the cell
#                   alone at every Liberty corner (the figures its README would otherwise quote; reads the
#                   committed views' Liberty and LEF only, no layout build)
#                   -> build/$(CELL)/peer.rpt

# the folder of the committed Liberty files that libcheck compares (a test points it at a damaged copy)
LIB_VIEWS     ?= views
INDEP_TT      := tt_025C_1v80
# every Liberty corner of the corner table, and the corners each covers (<corner>:<Liberty corner>)
INDEP_CORNERS := $(LIB_CORNERS)
INDEP_PAIRS   := $(shell awk '/^ *[a-z]+_[n0-9]+C_[0-9]v[0-9]+ *\{/ { for (i=2;i<NF;i++) if ($$i=="liberty") l=$$(i+1); sub(/\}/,"",l); print $$1 ":" l }' $(CORNER_TABLE))
# the simulated corners of Liberty corner $(1): the corner itself and those it covers
indep_parts    = $(foreach p,$(INDEP_PAIRS),$(if $(filter %:$(1),$(p)),$(firstword $(subst :, ,$(p)))))
# the committed Liberty of a corner (in INDEP_VIEWS, default views/: a test or a developer points it at
# another folder of whole libraries, e.g. one with a cell whose Liberty has not landed yet); before it
# exists, the regenerated one
INDEP_VIEWS   ?= views
indep_lib      = $(firstword $(wildcard $(INDEP_VIEWS)/$(LIB)__$(1).lib) $(BUILD)/lib/$(LIB)__$(1).lib)
INDEP_LIB_TT  := $(call indep_lib,$(INDEP_TT))
INDEP_LIBS    := $(foreach c,$(INDEP_CORNERS),$(call indep_lib,$(c)))
# the simulations of a cell $(1): its extracted netlist, its run folder, its merged figures per Liberty corner;
# every cell gets its rules, so `make -j indep-sim-all` runs every (cell, Liberty corner, corner) part at once
indep_pex      = $(BUILD)/$(1)/$(LIB)__$(1).pex.spice
indep_dir      = $(BUILD)/indep/$(1)
indep_meases   = $(foreach c,$(INDEP_CORNERS),$(call indep_dir,$(1))/$(c)/meas.txt)
INDEP_PEX     := $(call indep_pex,$(CELL))
INDEP_DIR     := $(call indep_dir,$(CELL))
INDEP_DESC    := cells/$(CELL)/cell.tcl
INDEP_MEASES  := $(call indep_meases,$(CELL))
# flattened models of a corner's section (the part of the corner name before the first _, as the
# table's section column)
indep_models   = $(BUILD)/models/$(firstword $(subst _, ,$(1))).spice
INDEP_SRC     := indep/sim.tcl indep/comb.tcl indep/libexpr.tcl indep/points.tcl indep/liberty.tcl indep/opts.tcl indep/cornertab.tcl indep/desc.tcl \
                 $(CORNER_TABLE)
INDEP_COMBINED = $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
INDEP_FUNC    := cells/$(CELL)/$(LIB)__$(CELL).functional.v
# every cell with a Liberty has a functional model; the view holds them all
INDEP_FUNCS   := $(foreach c,$(CHAR_CELLS),cells/$(c)/$(LIB)__$(c).functional.v)
INDEP_VIEW_V  := views/$(LIB).v
# the testbenches of the view, one per cell base that has one (they print each output delay)
INDEP_TBS     := $(foreach b,$(sort $(foreach c,$(CHAR_CELLS),$(call base_of,$(c)))),$(wildcard tests/cases/lib/tb_$(b).v))
INDEP_PEERS   := ../shared/peers/peer_table.md
INDEP_HD_LIB   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
INDEP_HS_LIB   = $(FLOW_HOME)/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib

.PHONY: libcheck verilog vcheck funccheck indep indep-sim indep-all indep-sim-all peer

libcheck: lib
	@mkdir -p $(BUILD)/lib
	@s=0; for c in $(CHAR_CORNERS); do \
	  tclsh indep/libcheck.tcl $(LIB_VIEWS)/$(LIB)__$$c.lib $(BUILD)/lib/$(LIB)__$$c.lib $(BUILD)/lib/libcheck_$$c.rpt \
	    > $(BUILD)/lib/libcheck_$$c.log 2>&1 || s=1; echo "libcheck $$c: $$(tail -n 1 $(BUILD)/lib/libcheck_$$c.log)"; \
	done; exit $$s

# writes the committed view, then checks it (numbers, Icarus compile and delays)
verilog: $(INDEP_LIB_TT) $(INDEP_FUNCS) indep/mkverilog.tcl indep/liberty.tcl
	tclsh indep/mkverilog.tcl -lib $(INDEP_LIB_TT) -out $(INDEP_VIEW_V) $(INDEP_FUNCS)
	@$(MAKE) --no-print-directory vcheck
	@s=0; for c in $(CHAR_CELLS); do $(MAKE) --no-print-directory funccheck CELL=$$c || s=1; done; exit $$s

# the numbers of every cell's specify block; then each testbench compiled with the view and run
vcheck:
	@mkdir -p $(BUILD)/lib; s=0; \
	for tb in $(or $(INDEP_TBS),-); do n=$$(basename $$tb .v); \
	  tclsh indep/vcheck.tcl -lib $(INDEP_LIB_TT) -v $(INDEP_VIEW_V) $$([ $$tb = - ] || echo "-tb $$tb") -rundir $(BUILD)/lib/verilog_$$n \
	    -report $(BUILD)/lib/verilog_$$n.rpt > $(BUILD)/lib/vcheck_$$n.log 2>&1 || s=1; echo "vcheck $$n: $$(tail -n 1 $(BUILD)/lib/vcheck_$$n.log)"; \
	done; exit $$s

# the view (model + specify) against each corner's Liberty, and the source functional model against
# the tt Liberty (function and timing_sense: it has no specify block)
funccheck:
	@mkdir -p $(INDEP_DIR) $(BUILD)/$(CELL); s=0; \
	run() { n=$$1; shift; tclsh indep/funccheck.tcl -cell $(LIB)__$(CELL) -desc cells/$(CELL)/cell.tcl -rundir $(INDEP_DIR)/funccheck_$$n \
	    -report $(BUILD)/$(CELL)/funccheck_$$n.rpt "$$@" > $(INDEP_DIR)/funccheck_$$n.log 2>&1 || s=1; \
	  echo "funccheck $$n: $$(sed -n '/^\(PASS\|FAIL\)/,$$p' $(INDEP_DIR)/funccheck_$$n.log | head -n 4)"; }; \
	for cl in $(foreach c,$(INDEP_CORNERS),$(c):$(call indep_lib,$(c))); do \
	  run $${cl%%:*} -lib $${cl#*:} -v $(INDEP_VIEW_V); done; \
	run model -lib $(INDEP_LIB_TT) -v $(INDEP_FUNC) -checks "function sense"; exit $$s

# simulation of the extracted netlist (written by the layout step with the GDS); never the hand
# schematic, which has no junction or wiring capacitance (its delays are 5-19 % short)
$(foreach c,$(CELLS),$(eval $(call indep_pex,$(c)): $(call cell_gds,$(c))))
# One make job per part (Liberty corner L, simulated corner S): at L every bench, at a covered S
# only the function and drive benches (indep/sim.tcl -only auto); each writes part_<S>.txt or
# nothing. meas.txt of L is its parts merged (keys are distinct: a covered corner's carry its name).
# Runtime (one ngspice thread each, this machine, two jobs at a time): a Liberty corner's own part
# 78-86 s (arcs 4 s, WL arcs 6 s, function searches at 0.5 fF and max_capacitance 57 s, drive trials
# 3 s, inputs 6 s, guard), a covered corner's 52-59 s (function searches and drive trials only, no
# arcs); 6 parts, 406 s of CPU, `make -j2 indep-sim` about 3.5-4 min wall from nothing (before the
# covered corners and ff: 2 corners x 84 s in parallel). The own parts are started first.
# A combinational cell (indep/comb.tcl): its Liberty corner's part runs every bench (arcs per Liberty group and
# state, inputs, leakage, the guard); a covered corner's part only records the corner (no function figures).
# Per Liberty corner on one ngspice thread (this machine, 8 jobs at a time, 2026-12-17; the combinational and
# three-state benches step by ngspice's truncation error control, indep/sim.tcl's sweep): the 2-input mux (4 timing
# groups, 6 states) 11-12 s; the three-state buffer 14-17 s; the cell with driven_by (worst-case groups: four data
# arcs over 8 states each, two select arcs over 16 each; three or four 7-device drivers beside each copy's 20
# devices, windows 1 ns longer; the drive points at the slowest states only) 232-248 s (arcs 142-147 s, inputs
# 90-100 s: 24 quiet states per data pin x 4 slews; 931-976 s with the old fixed step the same day); covered parts 0 s.
# $(1) simulated corner S, $(2) Liberty corner L, $(3) the cell (indep/sim.tcl refuses a class it has no benches for);
# a cell with driven_by also needs its driver's extracted netlist and description (indep/comb.tcl wires the driver)
define indep_part_rule
$(call indep_dir,$(3))/$(2)/part_$(1).txt: $(INDEP_SRC) cells/$(3)/cell.tcl $(call indep_models,$(1)) $(call indep_pex,$(3)) $(call indep_lib,$(2)) \
    $(foreach d,$(call driver_of,$(3)),$(call indep_pex,$(d)) cells/$(d)/cell.tcl)
	@mkdir -p $(call indep_dir,$(3))/$(2); rm -f $$@
	@echo "indep-sim $(3) $(2): part $(1) (log $(call indep_dir,$(3))/$(2)/sim_$(1).log)"
	@tclsh indep/sim.tcl -corner $(1) -cell $(LIB)__$(3) -desc cells/$(3)/cell.tcl -corners $(CORNER_TABLE) -netlist $(call indep_pex,$(3)) \
	   -models $(call indep_models,$(1)) -lib $(call indep_lib,$(2)) $(if $(filter $(1),$(2)),-guard $(INDEP_COMBINED)) \
	   $(foreach d,$(call driver_of,$(3)),-drvnetlist $(call indep_pex,$(d))) \
	   -dir $(call indep_dir,$(3))/$(2)/$(1) -out $$@ > $(call indep_dir,$(3))/$(2)/sim_$(1).log 2>&1 \
	   || { tail -n 5 $(call indep_dir,$(3))/$(2)/sim_$(1).log; rm -f $$@; exit 1; }
	@echo "indep-sim $(3) $(2): $$$$(tail -n 1 $(call indep_dir,$(3))/$(2)/sim_$(1).log)"
endef
define indep_meas_rule
$(call indep_dir,$(2))/$(1)/meas.txt: $(foreach S,$(call indep_parts,$(1)),$(call indep_dir,$(2))/$(1)/part_$(S).txt)
	@cat $$^ > $$@.tmp && mv $$@.tmp $$@
endef
$(foreach c,$(CELLS),$(foreach L,$(INDEP_CORNERS),$(foreach S,$(call indep_parts,$(L)),$(eval $(call indep_part_rule,$(S),$(L),$(c))))))
$(foreach c,$(CELLS),$(foreach L,$(INDEP_CORNERS),$(eval $(call indep_meas_rule,$(L),$(c)))))
# The corner-bound check (indep/bound.tcl; tests/test_lib_indep_bound.sh): the delays and transitions of every cell
# with a Liberty at every simulation-only corner of the table (BOUND_CORNERS), simulated at the reference point and
# the corners of the slew and load region every Liberty corner allows (indep/sim.tcl -only bound), against every
# Liberty corner's committed tables: within them (5 % or 2 ps), or a listed row of unmet.tsv.
#   make indep-bound-sim  the simulations -> build/indep/<cell>/bound/part_<corner>.txt (one make job each)
#   make indep-bound      the check of every cell -> build/lib/bound.rpt
# Runtime per corner on one ngspice thread (2026-12-18 in CI on 2 cores, a slow hour: the Liberty-corner part of the
# cell with driven_by took 524 s then, 232-248 s the day before): the latch 4 s, the 2-input mux 3-4 s, the
# three-state buffer 3 s, the cell with driven_by (its drivers wired as in its arc benches) 158-167 s.
BOUND_CORNERS := $(filter-out $(LIB_CORNERS),$(ALL_CORNERS))
INDEP_CELLS_BY_STATES := $(filter $(CHAR_CELLS),$(CELLS_BY_STATES))
bound_part     = $(call indep_dir,$(1))/bound/part_$(2).txt
bound_cover    = $(patsubst $(1):%,%,$(filter $(1):%,$(INDEP_PAIRS)))
define indep_bound_rule
$(call bound_part,$(2),$(1)): $(INDEP_SRC) cells/$(2)/cell.tcl $(call indep_models,$(1)) $(call indep_pex,$(2)) $(INDEP_LIBS) \
    $(foreach d,$(call driver_of,$(2)),$(call indep_pex,$(d)) cells/$(d)/cell.tcl)
	@mkdir -p $(call indep_dir,$(2))/bound; rm -f $$@
	@echo "indep-bound-sim $(2): $(1) (log $(call indep_dir,$(2))/bound/sim_$(1).log)"
	@tclsh indep/sim.tcl -corner $(1) -cell $(LIB)__$(2) -desc cells/$(2)/cell.tcl -corners $(CORNER_TABLE) -netlist $(call indep_pex,$(2)) \
	   -models $(call indep_models,$(1)) -lib $(call indep_lib,$(call bound_cover,$(1))) -boundlibs "$(INDEP_LIBS)" -only bound \
	   $(foreach d,$(call driver_of,$(2)),-drvnetlist $(call indep_pex,$(d))) \
	   -dir $(call indep_dir,$(2))/bound/$(1) -out $$@ > $(call indep_dir,$(2))/bound/sim_$(1).log 2>&1 \
	   || { tail -n 5 $(call indep_dir,$(2))/bound/sim_$(1).log; rm -f $$@; exit 1; }
endef
$(foreach c,$(CHAR_CELLS),$(foreach S,$(BOUND_CORNERS),$(eval $(call indep_bound_rule,$(S),$(c)))))
BOUND_PARTS := $(foreach c,$(INDEP_CELLS_BY_STATES),$(foreach S,$(BOUND_CORNERS),$(call bound_part,$(c),$(S))))
.PHONY: indep-bound-sim indep-bound
indep-bound-sim: $(BOUND_PARTS)
indep-bound: $(BOUND_PARTS) indep/bound.tcl indep/points.tcl indep/tolerances.tcl unmet.tsv
	@mkdir -p $(BUILD)/lib
	tclsh indep/bound.tcl -views $(INDEP_VIEWS) -lib $(LIB) -corners $(CORNER_TABLE) -unmet unmet.tsv -out $(BUILD)/lib/bound.rpt \
	  $(foreach c,$(CHAR_CELLS),$(foreach S,$(BOUND_CORNERS),$(c):$(S):$(call bound_part,$(c),$(S))))

# the parts of a cell, the own parts (the longest) first, so that the jobs stay busy
indep_parts_of = $(foreach L,$(INDEP_CORNERS),$(call indep_dir,$(1))/$(L)/part_$(L).txt) \
                 $(foreach L,$(INDEP_CORNERS),$(foreach S,$(call indep_parts,$(L)),$(call indep_dir,$(1))/$(L)/part_$(S).txt))
indep-sim: $(call indep_parts_of,$(CELL)) $(INDEP_MEASES)
# every cell with a Liberty: `make -j$(nproc) indep-sim-all` fills the machine; indep-all then compares each
# (every cell's own parts first, the cells with the most input states first, then the covered corners' parts: the
# longest jobs start first)
# (the corner-bound parts after the own parts: the driven cell's are the next longest jobs)
indep-sim-all: $(foreach c,$(INDEP_CELLS_BY_STATES),$(foreach L,$(INDEP_CORNERS),$(call indep_dir,$(c))/$(L)/part_$(L).txt)) \
               $(BOUND_PARTS) \
               $(foreach c,$(INDEP_CELLS_BY_STATES),$(call indep_parts_of,$(c))) $(foreach c,$(CHAR_CELLS),$(call indep_meases,$(c)))
indep-all: indep-sim-all
	@s=0; for c in $(CHAR_CELLS); do $(MAKE) --no-print-directory indep CELL=$$c || s=1; done; exit $$s

# each corner's Liberty against that corner's simulation (of CELL); one report per corner
indep: $(INDEP_MEASES) $(INDEP_LIBS) indep/compare.tcl indep/compare_comb.tcl indep/libexpr.tcl indep/tolerances.tcl indep/figures.tcl indep/cornertab.tcl
	@mkdir -p $(INDEP_DIR); rm -f $(BUILD)/$(CELL)/indep.rpt; s=0; \
	for cl in $(foreach c,$(INDEP_CORNERS),$(c):$(call indep_lib,$(c))); do c=$${cl%%:*}; lib=$${cl#*:}; \
	  tclsh indep/compare.tcl -lib $$lib -cell $(LIB)__$(CELL) -meas $(INDEP_DIR)/$$c/meas.txt -report $(BUILD)/$(CELL)/indep_$$c.rpt \
	    > $(INDEP_DIR)/compare_$$c.log 2>&1 || s=1; echo "indep $(CELL) $$c: $$(tail -n 1 $(INDEP_DIR)/compare_$$c.log)"; \
	done; exit $$s

peer: $(INDEP_LIBS)
	tclsh indep/peer.tcl -lib $(INDEP_LIB_TT) -cell $(LIB)__$(CELL) -desc $(INDEP_DESC) -lef views/$(LIB)__$(CELL).lef \
	  -hd $(INDEP_HD_LIB) -hs $(INDEP_HS_LIB) -peers $(INDEP_PEERS) -libs "$(INDEP_LIBS)" \
	  -out cells/$(CELL)/peer.md -report $(BUILD)/$(CELL)/peer.rpt

# The in-use check (indep/inuse.tcl) of every cell whose description has driven_by: its arcs from the inputs no driver
# holds, with each driven pin driven by its driver cell (extracted), every sensitising state, 0.1 ns / 5 fF, against
# each Liberty corner's Liberty (at least 0.95 x the bench; tests/test_lib_inuse.sh). One make job per (cell, Liberty
# corner): build/indep/<cell>/<corner>/inuse.txt, 17-39 s each (2026-12-17, machine shared).
#   make inuse-sim   the simulations of every such cell at every Liberty corner
#   make inuse       each against its corner's Liberty (INDEP_VIEWS) -> build/<cell>/inuse_<corner>.rpt
INUSE_CELLS   := $(foreach p,$(CELL_DRIVERS),$(firstword $(subst :, ,$(p))))
inuse_meas     = $(call indep_dir,$(1))/$(2)/inuse.txt
define inuse_rule
$(call inuse_meas,$(1),$(2)): indep/inuse.tcl indep/desc.tcl indep/libexpr.tcl indep/liberty.tcl indep/opts.tcl indep/cornertab.tcl \
    cells/$(1)/cell.tcl $(CORNER_TABLE) $(call indep_models,$(2)) $(call indep_pex,$(1)) \
    $(call indep_pex,$(call driver_of,$(1))) cells/$(call driver_of,$(1))/cell.tcl
	@mkdir -p $(call indep_dir,$(1))/$(2); rm -f $$@
	@tclsh indep/inuse.tcl -mode sim -corner $(2) -cell $(LIB)__$(1) -desc cells/$(1)/cell.tcl -corners $(CORNER_TABLE) \
	   -netlist $(call indep_pex,$(1)) -drvnetlist $(call indep_pex,$(call driver_of,$(1))) -models $(call indep_models,$(2)) \
	   -dir $(call indep_dir,$(1))/$(2)/inuse -out $$@ > $(call indep_dir,$(1))/$(2)/inuse.log 2>&1 \
	   || { tail -n 5 $(call indep_dir,$(1))/$(2)/inuse.log; rm -f $$@; exit 1; }
	@echo "inuse-sim $(1) $(2): $$$$(tail -n 1 $(call indep_dir,$(1))/$(2)/inuse.log)"
endef
$(foreach c,$(INUSE_CELLS),$(foreach L,$(INDEP_CORNERS),$(eval $(call inuse_rule,$(c),$(L)))))
.PHONY: inuse-sim inuse
inuse-sim: $(foreach c,$(INUSE_CELLS),$(foreach L,$(INDEP_CORNERS),$(call inuse_meas,$(c),$(L))))
inuse: inuse-sim indep/tolerances.tcl
	@s=0; for c in $(INUSE_CELLS); do for cl in $(foreach L,$(INDEP_CORNERS),$(L):$(call indep_lib,$(L))); do L=$${cl%%:*}; \
	  tclsh indep/inuse.tcl -mode check -lib $${cl#*:} -cell $(LIB)__$$c -meas $(BUILD)/indep/$$c/$$L/inuse.txt > $(BUILD)/$$c/inuse_$$L.rpt 2>&1 || s=1; \
	  echo "inuse $$c $$L: $$(tail -n 1 $(BUILD)/$$c/inuse_$$L.rpt)"; done; done; exit $$s

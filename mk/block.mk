# mk/block.mk: the routed test block mz_cfg4x4 (tests/cases/mz_cfg4x4.v, 16 config latches) through
# OpenROAD-flow-scripts on sky130hs, and its sign-off steps. Scripts in flow/block/, values in spec/block.spec.
#   make block      ORFS flow in build/block/ (2 cores, fixed seed), then gates: last DRT-0199 count = 0,
#                   only our cells + hs tap/fill in the block, STA (setup and hold) at every corner of
#                   spec/block.spec (tt nominal RC, ss max RC, ff min RC) -> build/block/block.rpt, sta.rpt
#   make block-drc  merged 6_final.gds: routing on the kit layers, pins x/16 copied to x/20, kit KLayout deck
#                   (feol beol offgrid floating_met) and Magic drc(full) -> build/block/drc.rpt
#   make block-lvs  Magic extracts 6_final.gds; netgen compares it with write_verilog -include_pwr_gnd
#                   (tap/fill removed) + the cell's hand schematic -> build/block/lvs.rpt
#   make pinaccess  pin_access on the placed block: access points per pin of each of our cells in it
#                   -> build/block/pinaccess/<cell>.rpt, all of them in build/block/pinaccess.rpt
#   make block-anchor  the spec's corners = the Liberty corners of spec/corners.tcl; its corner RC against the
#                   platform's setRC.tcl (nom) and the PDK derivation (max/min, flow/block/corner_rc.tcl),
#                   Liberty/interconnect pairing -> build/block/rc_anchor.rpt (run before every ORFS run)
#   make block-coupling  OpenRCX on 6_final.odb with coupling kept (threshold 0 fF), one SPEF per spec corner in
#                   build/block/coupling/; no storage net (the outputs of every latch cell in the block) couples to
#                   any one other net more than the smallest BOUND of those cells' cells/<cell>/coupling.rpt
#                   -> build/block/coupling.rpt
# Corners: each corner of spec/block.spec uses its committed Liberty views/$(LIB)__<corner_lib>.lib, no fallback
# (a missing one stops with what to do); for a trial name another: make block BLK_LIB_ff=PATH.
# Sweep (later): make block FLOW_VARIANT=u60 CORE_UTILIZATION=60 PLACE_DENSITY=0.7 (reports in build/block/u60/).

BLK          := $(BUILD)/block
BLK_DESIGN   := mz_cfg4x4
FLOW_VARIANT ?= base
BLK_OUT      := $(if $(filter base,$(FLOW_VARIANT)),$(BLK),$(BLK)/$(FLOW_VARIANT))
BLK_RES       = $(BLK)/results/sky130hs/$(BLK_DESIGN)/$(FLOW_VARIANT)
BLK_LOGS      = $(BLK)/logs/sky130hs/$(BLK_DESIGN)/$(FLOW_VARIANT)

# our cells in the block: the masters of its netlist (<lib>__<cell>); their views: layout outputs (build/<cell>/),
# one LEF and one GDS per cell (ORFS takes lists); the Liberty of each corner (committed views) below
BLK_CELLS  := $(sort $(patsubst $(LIB)__%,%,$(shell grep -oE '$(LIB)__[A-Za-z0-9_]+' tests/cases/$(BLK_DESIGN).v)))
$(foreach c,$(filter-out $(CELLS),$(BLK_CELLS)),$(error block: tests/cases/$(BLK_DESIGN).v uses $(LIB)__$(c), which is not a cell of cells/))
BLK_GDS    ?= $(foreach c,$(BLK_CELLS),$(BUILD)/$(c)/$(LIB)__$(c).gds)
BLK_LEF    ?= $(foreach c,$(BLK_CELLS),$(BUILD)/$(c)/$(LIB)__$(c).lef)
# corners of the block: "<corner>=<Liberty corner>" per corner of spec/block.spec; BLK_LIB_<corner> its Liberty
BLK_CORNER_LIBS := $(shell tclsh flow/block/spec_corners.tcl spec/block.spec)
BLK_CORNERS     := $(foreach p,$(BLK_CORNER_LIBS),$(firstword $(subst =, ,$(p))))
$(foreach p,$(BLK_CORNER_LIBS),$(eval BLK_LIB_$(firstword $(subst =, ,$(p))) ?= views/$(LIB)__$(lastword $(subst =, ,$(p))).lib))
BLK_LIBS        := $(foreach c,$(BLK_CORNERS),$(BLK_LIB_$(c)))
BLK_SPICE  ?= $(foreach c,$(BLK_CELLS),cells/$(c)/$(LIB)__$(c).spice)
# kit cells allowed in the block: physical only (no timing arcs), see flow/block/config.mk
BLK_KIT_CELLS := sky130_fd_sc_hs__tapvpwrvgnd_1 sky130_fd_sc_hs__fill_*
PA_MIN_AP  ?= 16
PA_GATE    ?= 2
BLK_CHECK   = tclsh flow/block/check.tcl

BLK_ORFS_IN := tests/cases/$(BLK_DESIGN).v spec/block.spec \
  $(addprefix flow/block/,config.mk post_synth.tcl pre_cts.tcl post_floorplan.tcl pdn.tcl \
    spec.tcl make_sdc.tcl make_rc.tcl fix_lyt.tcl)

# The top Makefile exports OMP_THREAD_LIMIT=1 for ngspice; OpenROAD's detailed router then aborts
# (DRT-0623 "OMP threading is not working": it checks for 2 OpenMP threads). The block's OpenROAD
# runs get their 2 threads (NUM_CORES=2) back.
BLK_ENV  = env -u OMP_THREAD_LIMIT -u OMP_NUM_THREADS
BLK_ORFS = $(BLK_ENV) $(MAKE) --no-print-directory -C $(BLK) -f $(FLOW_HOME)/Makefile \
  DESIGN_CONFIG=$(REPO)/flow/block/config.mk WORK_HOME=. FLOW_VARIANT=$(FLOW_VARIANT) NUM_CORES=2 \
  MZ_ROOT=$(REPO) MZ_BLOCK=$(REPO)/$(BLK) MZ_CELL_LEF='$(abspath $(BLK_LEF))' MZ_CELL_GDS='$(abspath $(BLK_GDS))' \
  MZ_CORNERS='$(BLK_CORNERS)' $(foreach c,$(BLK_CORNERS),MZ_LIB_$(c)=$(abspath $(BLK_LIB_$(c)))) \
  KLAYOUT_TECH_FILE=$(REPO)/$(BLK)/sky130hs_fixed.lyt

# the LEF comes with the GDS (make layout)
$(foreach c,$(BLK_CELLS),$(eval $(BUILD)/$(c)/$(LIB)__$(c).lef: $(BUILD)/$(c)/$(LIB)__$(c).gds))

.PHONY: block block-drc block-lvs pinaccess block-anchor block-coupling block-clean
block: $(BLK_OUT)/block.ok
block-anchor: $(BLK)/rc_anchor.ok
block-coupling: $(BLK_OUT)/coupling.ok
block-drc: $(BLK_OUT)/drc.ok
block-lvs: $(BLK_OUT)/lvs.ok
pinaccess: $(BLK_OUT)/pinaccess.ok

# a corner's Liberty that is not there (e.g. a view not yet characterised and committed): stop, say what to do
$(filter-out $(BUILD)/lib/%,$(BLK_LIBS)):
	@echo "FAIL block: no Liberty $@ for corner $(strip $(foreach c,$(BLK_CORNERS),$(if $(filter $@,$(BLK_LIB_$(c))),$(c)))) of spec/block.spec: characterise and commit it (make lib lib-commit), or name one for a trial: make <target> BLK_LIB_<corner>=PATH" >&2; exit 1

# ORFS from scratch whenever an input changed (its own make does not see our views change);
# never on a spec whose corners or RC fail the anchor
$(BLK_OUT)/orfs.ok: $(BLK_GDS) $(BLK_LIBS) $(BLK_ORFS_IN) | $(BLK)/rc_anchor.ok
	@mkdir -p $(BLK_OUT)
	@rm -f $@
	tclsh flow/block/fix_lyt.tcl $(FLOW_HOME)/platforms/sky130hs/sky130hs.lyt $(BLK)/sky130hs_fixed.lyt
	tclsh flow/block/make_sdc.tcl spec/block.spec $(BLK)/$(BLK_DESIGN).sdc
	tclsh flow/block/make_rc.tcl spec/block.spec $(BLK)/layer_rc.tcl
	rm -rf $(foreach d,results logs objects reports,$(BLK)/$(d)/sky130hs/$(BLK_DESIGN)/$(FLOW_VARIANT))
	@t0=$$(date +%s); \
	if ! $(BLK_ORFS) finish > $(BLK_OUT)/orfs.log 2>&1; then tail -25 $(BLK_OUT)/orfs.log; echo "FAIL block: ORFS stopped (see $(BLK_OUT)/orfs.log)"; exit 1; fi; \
	echo "runtime orfs $$(( $$(date +%s) - t0 )) s" > $@

$(BLK_OUT)/block.ok: $(BLK_OUT)/orfs.ok flow/block/check.tcl flow/block/sta.tcl
	@rm -f $@
	@t0=$$(date +%s); r=$(BLK_OUT)/block.rpt; s=0; \
	{ echo "# block.rpt: $(BLK_DESIGN) variant $(FLOW_VARIANT), cell views $(BLK_GDS) $(BLK_LEF) $(BLK_LIBS)"; \
	  cat $(BLK_OUT)/orfs.ok; } > $$r; \
	$(BLK_CHECK) drt $(BLK_LOGS)/5_2_route.log >> $$r || s=1; \
	$(BLK_CHECK) cells $(BLK_RES)/6_final.def '$(LIB)__*' $(BLK_KIT_CELLS) >> $$r || s=1; \
	MZ_ROOT=$(REPO) MZ_SPEC=spec/block.spec MZ_RESULTS=$(BLK_RES) MZ_OUT=$(BLK_OUT) \
	  $(foreach c,$(BLK_CORNERS),MZ_LIB_$(c)=$(BLK_LIB_$(c))) openroad -no_init -exit flow/block/sta.tcl > $(BLK_OUT)/sta.log 2>&1 || s=1; \
	$(BLK_CHECK) sta $(BLK_OUT)/sta.rpt $(BLK_CORNERS) >> $$r || s=1; \
	grep -E '^(slack|limits|corner|info) ' $(BLK_OUT)/sta.rpt >> $$r; \
	echo "info antenna (detailed route, last check): $$(grep -h 'ANT-0002' $(BLK_LOGS)/5_2_route.log | tail -n 1)" >> $$r; \
	echo "runtime checks+sta $$(( $$(date +%s) - t0 )) s" >> $$r; \
	if [ $$s = 0 ]; then echo "PASS block" >> $$r; else echo "FAIL block: $$(grep '^FAIL' $$r | sed 's/^FAIL //' | paste -sd';' -)" >> $$r; fi; \
	cat $$r; [ $$s = 0 ] && touch $@

$(BLK_OUT)/drc.ok: $(BLK_OUT)/orfs.ok flow/block/gds_prep.py flow/block/drc.sh flow/block/check.tcl phys/drc.tcl phys/magic_drc.tcl
	@rm -f $@; mkdir -p $(BLK_OUT)/drc
	@BLK_CHECK='$(BLK_CHECK)' flow/block/drc.sh $(BLK_RES)/6_final.gds $(BLK_DESIGN) $(BLK_OUT)/drc $(BLK_OUT)/drc.rpt && touch $@

$(BLK_OUT)/lvs.ok: $(BLK_OUT)/orfs.ok $(BLK_SPICE) flow/block/lvs.sh flow/block/lvs_extract.tcl flow/block/lvs_verilog.tcl flow/block/check.tcl
	@rm -f $@; mkdir -p $(BLK_OUT)/lvs
	@BLK_CHECK='$(BLK_CHECK)' flow/block/lvs.sh $(BLK_RES) $(BLK_DESIGN) '$(BLK_SPICE)' $(BLK_OUT)/lvs $(BLK_OUT)/lvs.rpt && touch $@

# one run per cell of the block (its LEF, its master); pinaccess.rpt: every cell's report, then the verdict
$(BLK_OUT)/pinaccess.ok: $(BLK_OUT)/orfs.ok $(BLK_LEF) flow/block/pinaccess.tcl flow/block/pinaccess.sh flow/block/check.tcl
	@rm -f $@; mkdir -p $(BLK_OUT)/pinaccess
	@s=0; r=$(BLK_OUT)/pinaccess.rpt; : > $$r.tmp; \
	for c in $(BLK_CELLS); do \
	  BLK_CHECK='$(BLK_CHECK)' $(BLK_ENV) flow/block/pinaccess.sh $(BLK_RES) $(BUILD)/$$c/$(LIB)__$$c.lef $(LIB)__$$c $(PA_MIN_AP) $(PA_GATE) \
	    $(BLK_OUT)/pinaccess/$$c $(BLK_OUT)/pinaccess/$$c.rpt > /dev/null || s=1; \
	  cat $(BLK_OUT)/pinaccess/$$c.rpt >> $$r.tmp; done; \
	if [ $$s = 0 ]; then echo "PASS pinaccess: every signal pin of $(BLK_CELLS) >= $(PA_GATE) access points" >> $$r.tmp; \
	else echo "FAIL pinaccess: $$(grep '^FAIL pinaccess' $$r.tmp | sed 's/^FAIL pinaccess: //' | paste -sd';' -)" >> $$r.tmp; fi; \
	mv $$r.tmp $$r; cat $$r; [ $$s = 0 ] && touch $@

# no ORFS: the spec, the corner table, the platform's setRC.tcl, the PDK's OpenRCX decks, tech LEFs and resistor
# corners, our Liberty views
BLK_RC_FILES := $(FLOW_HOME)/platforms/sky130hs/setRC.tcl \
  $(foreach c,nom max min,$(PDK_ROOT)/$(PDK)/libs.tech/openlane/rules.openrcx.$(PDK).$(c).calibre \
    $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__$(c).tlef) \
  $(foreach c,low nom,$(PDK_ROOT)/$(PDK)/libs.tech/combined/continuous/parameters_res_$(c).spice) \
  $(foreach c,low__cap_low typical__cap_typical,$(PDK_ROOT)/$(PDK)/libs.tech/ngspice/r+c/res_$(c).spice)
$(BLK)/rc_anchor.ok: spec/block.spec $(CORNER_TABLE) flow/block/rc_anchor.tcl flow/block/corner_rc.tcl flow/block/spec.tcl \
    $(BLK_LIBS) $(BLK_RC_FILES)
	@mkdir -p $(BLK); rm -f $@
	@t0=$$(date +%s); r=$(BLK)/rc_anchor.rpt; \
	{ echo "# rc_anchor.rpt: spec/block.spec corner RC against platform and PDK (flow/block/rc_anchor.tcl)"; \
	  echo "# libs $(BLK_LIBS)"; \
	  PDK=$(PDK) PDK_ROOT=$(PDK_ROOT) FLOW_HOME=$(FLOW_HOME) tclsh flow/block/rc_anchor.tcl -table $(CORNER_TABLE) spec/block.spec $(BLK_LIBS) 2>&1; echo "exit $$?"; \
	  echo "runtime $$(( $$(date +%s) - t0 )) s"; } > $$r; \
	cat $$r; grep -q '^exit 0$$' $$r && grep -q '^PASS rc_anchor' $$r && touch $@

# storage pins: the outputs of every latch cell of the block (its storage nodes); the bound: the smallest BOUND of
# those cells' committed reports
BLK_LATCHES      := $(filter $(call cells_of,latch),$(BLK_CELLS))
CPL_STORAGE      ?= $(foreach c,$(BLK_LATCHES),$(LIB)__$(c):$(shell tclsh cells/desc.tcl $(c) -pins output | tr ' ' ','))
CPL_BOUND_RPT    ?= $(foreach c,$(BLK_LATCHES),cells/$(c)/coupling.rpt)
CPL_CC_THRESHOLD ?= 0
CPL_CC_MODEL     ?= 10
$(BLK_OUT)/coupling.ok: $(BLK_OUT)/orfs.ok $(CPL_BOUND_RPT) spec/block.spec flow/block/coupling_extract.tcl flow/block/coupling.tcl
	@rm -f $@; rm -rf $(BLK_OUT)/coupling; mkdir -p $(BLK_OUT)/coupling
	@t0=$$(date +%s); r=$(BLK_OUT)/coupling.rpt; \
	MZ_ROOT=$(REPO) MZ_SPEC=spec/block.spec MZ_RESULTS=$(BLK_RES) MZ_OUT=$(BLK_OUT)/coupling \
	  MZ_CC_THRESHOLD=$(CPL_CC_THRESHOLD) MZ_CC_MODEL=$(CPL_CC_MODEL) \
	  openroad -no_init -exit flow/block/coupling_extract.tcl > $(BLK_OUT)/coupling/extract.log 2>&1 \
	  || { tail -5 $(BLK_OUT)/coupling/extract.log; echo "FAIL coupling: extraction failed" | tee $$r; exit 1; }; \
	{ echo "# coupling.rpt: storage nets ($(CPL_STORAGE)) of $(BLK_DESIGN), OpenRCX coupling threshold $(CPL_CC_THRESHOLD) fF, cc_model $(CPL_CC_MODEL)"; \
	  grep 'coupling_extract:' $(BLK_OUT)/coupling/extract.log; } > $$r; \
	tclsh flow/block/coupling.tcl check -storage '$(CPL_STORAGE)' -bound_rpt '$(CPL_BOUND_RPT)' \
	  $(BLK_OUT)/coupling/*.spef >> $$r; s=$$?; \
	echo "runtime extraction+check $$(( $$(date +%s) - t0 )) s" >> $$r; \
	grep -E '^(PASS|FAIL|runtime)' $$r; [ $$s = 0 ] && touch $@

block-clean:
	rm -rf $(BLK)

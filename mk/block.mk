# mk/block.mk: the routed test block (spec/block.spec's design and netlist: the Mazlat LUT-and-switch tile
# mz_tile_nl2_ns8 of flow/tile/, tests/cases/tile/mz_tile_nl2_ns8.v, using every cell of cells/) through
# OpenROAD-flow-scripts on sky130hs at the spec's core_utilization, and its sign-off steps. Scripts in flow/block/,
# values in spec/block.spec. The same targets run on a tile sweep point: make tile-gates (mk/tile.mk).
#   make block      ORFS flow in build/block/ (2 cores, fixed seed), then gates: last DRT-0199 count = 0,
#                   only our cells + hs tap/fill in the block, every cell of cells/ placed in it (cover), STA
#                   (setup and hold) at every corner of spec/block.spec (tt nominal RC, ss max RC, ff min RC), and the
#                   paths through the three-state cells' enable arcs at each (when the block holds a three-state cell)
#                   -> build/block/block.rpt, sta.rpt
#   make block-liberty  every cell of cells/ has one Liberty group among each corner's files (view, plus stand-ins
#                   with BLK_STANDIN=1) -> build/block/liberty.rpt; run before ORFS by `make block`
#   make block-drc  merged 6_final.gds: routing on the kit layers, pins x/16 copied to x/20, kit KLayout deck
#                   (feol beol offgrid floating_met) and Magic drc(full) (style read back from Magic, a run in another
#                   style fails) -> build/block/drc.rpt
#   make block-lvs  Magic extracts 6_final.gds; netgen compares it with write_verilog -include_pwr_gnd
#                   (tap/fill removed) + every cell's hand schematic: unique match, pins, no property error; each
#                   schematic's port order = its cell's extraction's = its description's -> build/block/lvs.rpt
#   make pinaccess  pin_access on the placed block, per cell of the block, pin and placed orientation: access
#                   points and those reaching met1, and the pins with met1 points on one met1 track ("track" lines)
#                   -> build/block/pinaccess/<cell>.rpt, all in build/block/pinaccess.rpt
#   make block-anchor  the spec's corners = the Liberty corners of spec/corners.tcl; its corner RC against the
#                   platform's setRC.tcl (nom) and the PDK derivation (max/min, flow/block/corner_rc.tcl),
#                   Liberty/interconnect pairing -> build/block/rc_anchor.rpt (run before every ORFS run)
#   make block-coupling  OpenRCX on 6_final.odb with coupling kept (threshold 0 fF), one SPEF per spec corner in
#                   build/block/coupling/; no storage net (the outputs of every latch cell in the block) couples to
#                   any one other net more than the smallest BOUND of those cells' cells/<cell>/coupling.rpt
#                   -> build/block/coupling.rpt
# Cells: every cell of cells/ (CELLS): its GDS and LEF from make layout (build/<cell>/), its hand schematic, its
# Liberty group in each corner's view; the netlist must use every one (the cover gate) and no other of ours.
# Corners: each corner of spec/block.spec uses its committed Liberty views/$(LIB)__<corner_lib>.lib, no fallback:
# a missing file, or a cell of the block without its group in it, stops before ORFS with what to do
# (build/block/liberty.rpt). For a trial name another file (make block BLK_LIB_ff=PATH), or, for cells laid out
# but not characterised yet, trial stand-ins from their hs peers (make block BLK_STANDIN=1: build/block/standin/,
# flow/block/standin_lib.tcl; refused once the views hold every cell).
# Variables: BLK (run folder, build/block), BLK_DESIGN, BLK_NETLIST, BLK_UTIL, BLK_LB_ADDON (the spec's design, netlist,
# core_utilization, place_density_lb_addon), FLOW_VARIANT (base; another puts the reports in $(BLK)/<variant>/).

BLK          := $(BUILD)/block
blk_empty    :=
blk_space    := $(blk_empty) $(blk_empty)
blk_comma    := ,
blk_spec      = $(shell sed -n 's/^$(1)[[:space:]]\{1,\}\([^[:space:]]*\).*/\1/p' spec/block.spec)
BLK_DESIGN   := $(call blk_spec,design)
# the netlist (a repository path; default tests/cases/<design>.v), the floorplan's utilisation and density add-on
BLK_NETLIST  := $(or $(call blk_spec,netlist),tests/cases/$(BLK_DESIGN).v)
BLK_UTIL     := $(call blk_spec,core_utilization)
BLK_LB_ADDON := $(call blk_spec,place_density_lb_addon)
$(foreach v,BLK_DESIGN BLK_UTIL BLK_LB_ADDON,$(if $($(v)),,$(error block: spec/block.spec gives no $(v) (keys design, core_utilization, place_density_lb_addon))))
FLOW_VARIANT ?= base
BLK_OUT      := $(if $(filter base,$(FLOW_VARIANT)),$(BLK),$(BLK)/$(FLOW_VARIANT))
BLK_RES       = $(BLK)/results/sky130hs/$(BLK_DESIGN)/$(FLOW_VARIANT)
BLK_LOGS      = $(BLK)/logs/sky130hs/$(BLK_DESIGN)/$(FLOW_VARIANT)

# our cells in the block: every cell of cells/ (the cover gate checks the placed block holds each); their views:
# layout outputs (build/<cell>/), one LEF and one GDS per cell (ORFS takes lists); the Liberty of each corner below
BLK_USED   := $(sort $(patsubst $(LIB)__%,%,$(shell grep -oE '$(LIB)__[A-Za-z0-9_]+' $(BLK_NETLIST) 2>/dev/null)))
$(foreach c,$(filter-out $(CELLS),$(BLK_USED)),$(error block: $(BLK_NETLIST) uses $(LIB)__$(c), which is not a cell of cells/))
BLK_CELLS  := $(CELLS)
BLK_GDS    ?= $(foreach c,$(BLK_CELLS),$(BUILD)/$(c)/$(LIB)__$(c).gds)
BLK_LEF    ?= $(foreach c,$(BLK_CELLS),$(BUILD)/$(c)/$(LIB)__$(c).lef)
# corners of the block: "<corner>=<Liberty corner>" per corner of spec/block.spec; BLK_LIB_<corner> its Liberty
BLK_CORNER_LIBS := $(shell tclsh flow/block/spec_corners.tcl spec/block.spec)
BLK_CORNERS     := $(foreach p,$(BLK_CORNER_LIBS),$(firstword $(subst =, ,$(p))))
$(foreach p,$(BLK_CORNER_LIBS),$(eval BLK_LIB_$(firstword $(subst =, ,$(p))) ?= views/$(LIB)__$(lastword $(subst =, ,$(p))).lib))
BLK_LIBS        := $(foreach c,$(BLK_CORNERS),$(BLK_LIB_$(c)))
# trial stand-ins (BLK_STANDIN=1): per corner, the block's cells its view lacks, from their hs peers' groups in the
# platform's Liberty (corner tt_025C_1v80) scaled to the corner by our own views' mean delays (flow/block/standin_lib.tcl)
BLK_STANDIN     ?=
BLK_PEER_LIB    ?= $(FLOW_HOME)/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib
BLK_PEER_REF    ?= views/$(LIB)__$(patsubst sky130_fd_sc_hs__%.lib,%,$(notdir $(BLK_PEER_LIB))).lib
$(foreach c,$(BLK_CORNERS),$(eval BLK_XLIB_$(c) := $(if $(BLK_STANDIN),$(BLK)/standin/standin_$(c).lib)))
BLK_XLIBS       := $(foreach c,$(BLK_CORNERS),$(BLK_XLIB_$(c)))
# every Liberty file of a corner: the view first, then the stand-ins
blk_libs_of      = $(BLK_LIB_$(1)) $(BLK_XLIB_$(1))
BLK_SPICE  ?= $(foreach c,$(BLK_CELLS),cells/$(c)/$(LIB)__$(c).spice)
# kit cells allowed in the block: physical only (no timing arcs), see flow/block/config.mk
BLK_KIT_CELLS := sky130_fd_sc_hs__tapvpwrvgnd_1 sky130_fd_sc_hs__fill_*
# pin_access searches each pin for PA_MIN_AP points (at least the gate's PA_GATE, so a pin that shows fewer than
# PA_GATE had none more to find: the verdict does not depend on it); 4 = twice the gate: one pin_access on the block
# takes 2.8 s, at 16 (the counts of a full search, e.g. for a layout study: make pinaccess PA_MIN_AP=16) 9.8 s
PA_MIN_AP  ?= 4
PA_GATE    ?= 2
ifneq ($(shell [ "$(PA_MIN_AP)" -ge "$(PA_GATE)" ] 2>/dev/null && echo ok),ok)
$(error pinaccess: PA_MIN_AP ($(PA_MIN_AP)) must be a count >= PA_GATE ($(PA_GATE)))
endif
BLK_CHECK   = tclsh flow/block/check.tcl
# a block holding a three-state cell (class three_state) has its enable paths timed at every corner (check.tcl sta -tristate)
BLK_STA_TRI = $(if $(filter $(call cells_of,three_state),$(BLK_USED)),-tristate)

BLK_ORFS_IN := $(BLK_NETLIST) spec/block.spec \
  $(addprefix flow/block/,config.mk post_synth.tcl pre_cts.tcl post_floorplan.tcl pdn.tcl \
    spec.tcl make_sdc.tcl make_rc.tcl fix_lyt.tcl)

# The top Makefile exports OMP_THREAD_LIMIT=1 for ngspice; OpenROAD's detailed router then aborts
# (DRT-0623 "OMP threading is not working": it checks for 2 OpenMP threads). The block's OpenROAD
# runs get their 2 threads (NUM_CORES=2) back.
BLK_ENV  = env -u OMP_THREAD_LIMIT -u OMP_NUM_THREADS
BLK_ORFS = $(BLK_ENV) $(MAKE) --no-print-directory -C $(BLK) -f $(FLOW_HOME)/Makefile \
  DESIGN_CONFIG=$(REPO)/flow/block/config.mk WORK_HOME=. FLOW_VARIANT=$(FLOW_VARIANT) NUM_CORES=2 \
  MZ_ROOT=$(REPO) MZ_BLOCK=$(REPO)/$(BLK) MZ_DESIGN=$(BLK_DESIGN) MZ_NETLIST=$(abspath $(BLK_NETLIST)) \
  CORE_UTILIZATION=$(BLK_UTIL) PLACE_DENSITY_LB_ADDON=$(BLK_LB_ADDON) MZ_CELL_LEF='$(abspath $(BLK_LEF))' MZ_CELL_GDS='$(abspath $(BLK_GDS))' \
  MZ_CORNERS='$(BLK_CORNERS)' $(foreach c,$(BLK_CORNERS),MZ_LIB_$(c)='$(abspath $(call blk_libs_of,$(c)))') \
  KLAYOUT_TECH_FILE=$(REPO)/$(BLK)/sky130hs_fixed.lyt

# the LEF comes with the GDS (make layout)
$(foreach c,$(BLK_CELLS),$(eval $(BUILD)/$(c)/$(LIB)__$(c).lef: $(BUILD)/$(c)/$(LIB)__$(c).gds))

.PHONY: block block-drc block-lvs pinaccess block-anchor block-coupling block-clean block-liberty
block-liberty: $(BLK)/liberty.ok
block: $(BLK_OUT)/block.ok
block-anchor: $(BLK)/rc_anchor.ok
block-coupling: $(BLK_OUT)/coupling.ok
block-drc: $(BLK_OUT)/drc.ok
block-lvs: $(BLK_OUT)/lvs.ok
pinaccess: $(BLK_OUT)/pinaccess.ok

# a corner's Liberty that is not there (e.g. a view not yet characterised and committed): stop, say what to do
$(filter-out $(BUILD)/lib/%,$(BLK_LIBS)):
	@echo "FAIL block: no Liberty $@ for corner $(strip $(foreach c,$(BLK_CORNERS),$(if $(filter $@,$(BLK_LIB_$(c))),$(c)))) of spec/block.spec: characterise and commit it (make lib lib-commit), or name one for a trial: make <target> BLK_LIB_<corner>=PATH" >&2; exit 1

# a corner's stand-in (BLK_STANDIN=1): the cells the corner's view lacks (refused when it lacks none)
$(foreach c,$(BLK_CORNERS),$(eval $(BLK)/standin/standin_$(c).lib: $(BLK_LIB_$(c)) $(BLK_PEER_REF) $(BLK_LEF) flow/block/standin_lib.tcl $(foreach x,$(BLK_CELLS),cells/$(x)/cell.tcl) ; \
  @mkdir -p $$(@D); tclsh flow/block/standin_lib.tcl -peer_lib $(BLK_PEER_LIB) -view $(BLK_LIB_$(c)) -ref $(BLK_PEER_REF) \
    -lib $(LIB) -name $(LIB)_standin_$(c) -out $$@ $(BLK_CELLS)))

# the Liberty files of every corner as named now (rewritten only when the list changes, so that a run with or without
# BLK_STANDIN, or with another BLK_LIB_<corner>, is checked and routed anew and never reuses the other's results)
$(BLK)/liberty.files: blk-force
	@mkdir -p $(@D); t=$@.$$$$$$$$; echo '$(foreach c,$(BLK_CORNERS),$(c)=$(call blk_libs_of,$(c)))' > $$t; \
	if cmp -s $$t $@; then rm -f $$t; else mv -f $$t $@; fi
blk-force:

# every cell of the block has exactly one Liberty group among each corner's files (no silent fallback)
$(BLK)/liberty.ok: $(BLK)/liberty.files $(BLK_LIBS) $(BLK_XLIBS) flow/block/check.tcl
	@mkdir -p $(BLK); rm -f $@
	@$(BLK_CHECK) liberty '$(addprefix $(LIB)__,$(BLK_CELLS))' $(foreach c,$(BLK_CORNERS),$(c)=$(subst $(blk_space),$(blk_comma),$(strip $(call blk_libs_of,$(c))))) > $(BLK)/liberty.rpt; \
	s=$$?; cat $(BLK)/liberty.rpt; [ $$s = 0 ] || { echo "FAIL block: the block's Liberty is incomplete (above): characterise and commit the cells (make lib lib-commit), or for a trial: make <target> BLK_STANDIN=1" >&2; exit 1; }; touch $@

# ORFS from scratch whenever an input changed (its own make does not see our views change);
# never on a spec whose corners or RC fail the anchor, nor with a cell's Liberty missing
$(BLK_OUT)/orfs.ok: $(BLK_GDS) $(BLK_LIBS) $(BLK_XLIBS) $(BLK)/liberty.files $(BLK_ORFS_IN) | $(BLK)/rc_anchor.ok $(BLK)/liberty.ok
	@mkdir -p $(BLK_OUT)
	@rm -f $@
	tclsh flow/block/fix_lyt.tcl $(FLOW_HOME)/platforms/sky130hs/sky130hs.lyt $(BLK)/sky130hs_fixed.lyt
	tclsh flow/block/make_sdc.tcl spec/block.spec $(BLK)/$(BLK_DESIGN).sdc design $(BLK_DESIGN)
	tclsh flow/block/make_rc.tcl spec/block.spec $(BLK)/layer_rc.tcl
	rm -rf $(foreach d,results logs objects reports,$(BLK)/$(d)/sky130hs/$(BLK_DESIGN)/$(FLOW_VARIANT))
	@t0=$$(date +%s); \
	if ! $(BLK_ORFS) finish > $(BLK_OUT)/orfs.log 2>&1; then tail -25 $(BLK_OUT)/orfs.log; echo "FAIL block: ORFS stopped (see $(BLK_OUT)/orfs.log)"; exit 1; fi; \
	echo "runtime orfs $$(( $$(date +%s) - t0 )) s" > $@

$(BLK_OUT)/block.ok: $(BLK_OUT)/orfs.ok $(BLK)/liberty.ok flow/block/check.tcl flow/block/sta.tcl
	@rm -f $@
	@t0=$$(date +%s); r=$(BLK_OUT)/block.rpt; s=0; \
	{ echo "# block.rpt: $(BLK_DESIGN) variant $(FLOW_VARIANT), cell views $(BLK_GDS) $(BLK_LEF) $(BLK_LIBS)$(if $(BLK_XLIBS), trial stand-ins $(BLK_XLIBS))"; \
	  cat $(BLK_OUT)/orfs.ok; } > $$r; \
	$(BLK_CHECK) drt $(BLK_LOGS)/5_2_route.log >> $$r || s=1; \
	$(BLK_CHECK) cells $(BLK_RES)/6_final.def '$(LIB)__*' $(BLK_KIT_CELLS) >> $$r || s=1; \
	$(BLK_CHECK) cover $(BLK_RES)/6_final.def $(addprefix $(LIB)__,$(BLK_CELLS)) >> $$r || s=1; \
	grep -E '^(PASS|FAIL) liberty' $(BLK)/liberty.rpt >> $$r || s=1; \
	MZ_ROOT=$(REPO) MZ_SPEC=spec/block.spec MZ_RESULTS=$(BLK_RES) MZ_OUT=$(BLK_OUT) \
	  $(foreach c,$(BLK_CORNERS),MZ_LIB_$(c)='$(call blk_libs_of,$(c))') openroad -no_init -exit flow/block/sta.tcl > $(BLK_OUT)/sta.log 2>&1 || s=1; \
	$(BLK_CHECK) sta $(BLK_STA_TRI) $(BLK_OUT)/sta.rpt $(BLK_CORNERS) >> $$r || s=1; \
	grep -E '^(slack|limits|corner|info|tristate) ' $(BLK_OUT)/sta.rpt >> $$r; \
	echo "info antenna (detailed route, last check): $$(grep -h 'ANT-0002' $(BLK_LOGS)/5_2_route.log | tail -n 1)" >> $$r; \
	echo "runtime checks+sta $$(( $$(date +%s) - t0 )) s" >> $$r; \
	if [ $$s = 0 ]; then echo "PASS block" >> $$r; else echo "FAIL block: $$(grep '^FAIL' $$r | sed 's/^FAIL //' | paste -sd';' -)" >> $$r; fi; \
	cat $$r; [ $$s = 0 ] && touch $@

$(BLK_OUT)/drc.ok: $(BLK_OUT)/orfs.ok flow/block/gds_prep.py flow/block/drc.sh flow/block/check.tcl phys/drc.tcl phys/magic_drc.tcl
	@rm -f $@; mkdir -p $(BLK_OUT)/drc
	@BLK_CHECK='$(BLK_CHECK)' flow/block/drc.sh $(BLK_RES)/6_final.gds $(BLK_DESIGN) $(BLK_OUT)/drc $(BLK_OUT)/drc.rpt && touch $@

$(BLK_OUT)/lvs.ok: $(BLK_OUT)/orfs.ok $(BLK_SPICE) $(BLK_GDS) flow/block/lvs.sh flow/block/lvs_extract.tcl flow/block/lvs_verilog.tcl flow/block/check.tcl \
    gen/netgen_result.tcl gen/portorder.tcl $(foreach c,$(BLK_CELLS),cells/$(c)/cell.tcl)
	@rm -f $@; mkdir -p $(BLK_OUT)/lvs
	@BLK_CHECK='$(BLK_CHECK)' LVS_BUILD='$(BUILD)' flow/block/lvs.sh $(BLK_RES) $(BLK_DESIGN) '$(BLK_SPICE)' $(BLK_OUT)/lvs $(BLK_OUT)/lvs.rpt && touch $@

# one run per cell of the block (its LEF, its master); pinaccess.rpt: every cell's report, then the verdict
$(BLK_OUT)/pinaccess.ok: $(BLK_OUT)/orfs.ok $(BLK_LEF) flow/block/pinaccess.tcl flow/block/pinaccess.sh flow/block/check.tcl
	@rm -f $@; mkdir -p $(BLK_OUT)/pinaccess
	@s=0; r=$(BLK_OUT)/pinaccess.rpt; : > $$r.tmp; \
	for c in $(BLK_CELLS); do \
	  BLK_CHECK='$(BLK_CHECK)' PA_BLOCK_LEFS='$(abspath $(BLK_LEF))' $(BLK_ENV) flow/block/pinaccess.sh $(BLK_RES) $(BUILD)/$$c/$(LIB)__$$c.lef $(LIB)__$$c $(PA_MIN_AP) $(PA_GATE) \
	    $(BLK_OUT)/pinaccess/$$c $(BLK_OUT)/pinaccess/$$c.rpt > /dev/null || s=1; \
	  cat $(BLK_OUT)/pinaccess/$$c.rpt >> $$r.tmp; done; \
	if [ $$s = 0 ]; then echo "PASS pinaccess: every signal pin of $(BLK_CELLS) >= $(PA_GATE) met1 access points in every orientation (R0 MX MY R180)" >> $$r.tmp; \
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

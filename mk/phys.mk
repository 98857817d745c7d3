# mk/phys.mk: physical sign-off gates of one cell, CELL (scripts in phys/); kitabut puts every cell in one array.
#   make drc       cell between two hs tap cells: Magic in the kit's drc(full) style + kit KLayout deck
#                  (phys/drc.tcl reads the style back from Magic, puts it in the report and fails a run in another)
#                  -> $(BUILD)/$(CELL)/drc_magic.rpt, drc_klayout.rpt
#   make abut      abutment array (itself, mirrored, rows sharing VPWR/VGND, hs tap, inv_1)
#                  -> $(BUILD)/$(CELL)/abut_magic.rpt, abut_klayout.rpt
#   make kitabut   every cell of KITABUT_CELLS beside every cell of the hs platform GDS, in all four
#                  left/right edge pairings, rows sharing VPWR/VGND: one array, Magic drc(full) (read back) + kit
#                  KLayout deck; only errors touching our cells count (kit faults listed apart); Magic reads the
#                  array's hierarchical copy kitabut_hier.gds (phys/mkarray.py), KLayout the flat one; the two
#                  tools run at once (Magic one thread, KLayout two)
#                  -> $(BUILD)/lib/kitabut_magic.rpt, kitabut_klayout.rpt  (four cells: 100-125 s wall)
#   make xor       diff/poly/li1/met1 XOR against every hd and hs kit cell -> xor.rpt
#   make lefcheck  LEF pins on same-net layout shapes, SIZE = boundary box, OBS over every li1/met1
#                  shape that is not a pin, antenna areas = the GDS's gate/diffusion areas -> lefcheck.rpt
#   make lefpins   LEF pins, DIRECTION and USE against the committed Liberty files -> lefpins.rpt
#   make rowcheck  rails, nwell, implant edges, all past the boundary, boundary = hs row template
#                  (read from the hs tap and inv_1) -> rowcheck.rpt
#   make edgerule  npc nsdm psdm hvtp lvtn nwell at the cell edges keep the rule derived from what
#                  the hs cells do there (the other KITABUT_CELLS are neighbours too) -> edgerule.rpt
#   make phys      all eight;  make phys-test  the tests/test_phys_*.sh
# Each gate writes its report, then fails when the report says FAIL.
# Another cell or a stand-in: make drc PHYS_NAME=... PHYS_GDS=... PHYS_LEF=... PHYS_LIBERTY=...

PYTHON_EXE   ?= python3
PDK          ?= sky130A
PHYS_NAME    ?= $(LIB)__$(CELL)
PHYS_GDS     ?= $(BUILD)/$(CELL)/$(PHYS_NAME).gds
PHYS_LEF     ?= $(BUILD)/$(CELL)/$(PHYS_NAME).lef $(wildcard views/$(PHYS_NAME).lef)
PHYS_LIBERTY ?= $(wildcard views/$(LIB)__*.lib)
PHYS_RPT     ?= $(BUILD)/$(CELL)
PHYS_WORK    ?= $(BUILD)/phys/$(CELL)
PHYS_HS_GDS  := $(FLOW_HOME)/platforms/sky130hs/gds/sky130_fd_sc_hs.gds
PHYS_HD_GDS  := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
PHYS_DRC      = tclsh phys/drc.tcl
# our cells in the kit abutment array (and each other's neighbours for the edge rule)
KITABUT_CELLS ?= $(CELLS)
KITABUT_WORK  := $(BUILD)/phys/kitabut
KITABUT_RPT   := $(BUILD)/lib
kitabut_gds    = $(foreach c,$(1),$(BUILD)/$(c)/$(LIB)__$(c).gds $(LIB)__$(c))

.PHONY: drc abut kitabut xor lefcheck lefpins rowcheck edgerule kitabut-layouts phys phys-test

# $(1) taps|abut, $(2) report prefix
define phys_drc_recipe
	@mkdir -p $(PHYS_WORK) $(PHYS_RPT)
	$(PYTHON_EXE) phys/mkarray.py $(1) $(PHYS_GDS) $(PHYS_NAME) $(PHYS_HS_GDS) $(PHYS_WORK)/$(1).gds
	@s=0; \
	$(PHYS_DRC) -tool magic -gds $(PHYS_WORK)/$(1).gds -top phys_$(1) -rpt $(PHYS_RPT)/$(2)_magic.rpt -work $(PHYS_WORK) || s=1; \
	$(PHYS_DRC) -tool klayout -gds $(PHYS_WORK)/$(1).gds -top phys_$(1) -rpt $(PHYS_RPT)/$(2)_klayout.rpt -work $(PHYS_WORK) || s=1; \
	exit $$s
endef

drc: $(PHYS_GDS)
	$(call phys_drc_recipe,taps,drc)

abut: $(PHYS_GDS)
	$(call phys_drc_recipe,abut,abut)

# every cell of the list built
kitabut-layouts: $(foreach c,$(KITABUT_CELLS),$(call cell_gds,$(c)))

kitabut: kitabut-layouts
	@mkdir -p $(KITABUT_WORK) $(KITABUT_RPT)
	$(PYTHON_EXE) phys/mkarray.py kitabut $(call kitabut_gds,$(firstword $(KITABUT_CELLS))) $(PHYS_HS_GDS) \
	  $(KITABUT_WORK)/kitabut.gds $(call kitabut_gds,$(wordlist 2,$(words $(KITABUT_CELLS)),$(KITABUT_CELLS)))
	@s=0; pids=""; for t in magic:kitabut_hier.gds klayout:kitabut.gds; do \
	  $(PHYS_DRC) -tool $${t%%:*} -gds $(KITABUT_WORK)/$${t#*:} -top phys_kitabut -rpt $(KITABUT_RPT)/kitabut_$${t%%:*}.rpt \
	    -work $(KITABUT_WORK) -own $(KITABUT_WORK)/kitabut.gds.own & pids="$$pids $$!"; done; \
	for p in $$pids; do wait $$p || s=1; done; exit $$s

rowcheck: $(PHYS_GDS)
	@mkdir -p $(PHYS_RPT)
	$(PYTHON_EXE) phys/rowcheck.py $(PHYS_GDS) $(PHYS_NAME) $(PHYS_HS_GDS) $(PHYS_RPT)/rowcheck.rpt

edgerule: $(PHYS_GDS) kitabut-layouts
	@mkdir -p $(PHYS_RPT)
	$(PYTHON_EXE) phys/edgerule.py $(PHYS_GDS) $(PHYS_NAME) $(PHYS_HS_GDS) $(PHYS_RPT)/edgerule.rpt \
	  $(call kitabut_gds,$(filter-out $(CELL),$(KITABUT_CELLS)))

xor: $(PHYS_GDS)
	@mkdir -p $(PHYS_RPT)
	$(PYTHON_EXE) phys/xor.py $(PHYS_GDS) $(PHYS_NAME) $(PHYS_RPT)/xor.rpt $(PHYS_HD_GDS) $(PHYS_HS_GDS)

lefcheck: $(PHYS_GDS) $(PHYS_LEF)
	@mkdir -p $(PHYS_RPT)
	$(PYTHON_EXE) phys/lefcheck.py $(PHYS_GDS) $(PHYS_NAME) $(PHYS_RPT)/lefcheck.rpt $(PHYS_LEF)

lefpins: $(PHYS_LEF) $(PHYS_LIBERTY)
	@mkdir -p $(PHYS_RPT)
	$(PYTHON_EXE) phys/lefpins.py $(PHYS_NAME) $(PHYS_RPT)/lefpins.rpt $(addprefix --lib ,$(PHYS_LIBERTY)) $(PHYS_LEF)

# all eight gates run; fails if any failed
phys:
	@s=0; for g in drc abut kitabut xor lefcheck lefpins rowcheck edgerule; do $(MAKE) --no-print-directory $$g || s=1; done; exit $$s

phys-test:
	@s=0; for t in tests/test_phys_*.sh; do bash $$t || s=1; done; exit $$s

# Mazlat: eFPGA cells for SKY130 on sky130_fd_sc_hs-style rows.
# `make` builds the library views from source; `make test` runs every sign-off gate.
SHELL := /bin/bash
LIB   ?= sky130_mz_ef
# the cells: every folder of cells/ with a description cells/<cell>/cell.tcl (cells/README.md)
CELLS := $(sort $(patsubst cells/%/cell.tcl,%,$(wildcard cells/*/cell.tcl)))
# the cell of the per-cell targets (lvs, drc, indep, writefight, ...): make <target> CELL=<cell>
CELL  ?= $(firstword $(CELLS))
BUILD ?= build
PDK   ?= sky130A
KNOWN_KITS := sky130A
# One thread per ngspice run (ngspice's OpenMP ignores OMP_NUM_THREADS alone).
export OMP_NUM_THREADS := 1
export OMP_THREAD_LIMIT := 1
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
REPO  := $(CURDIR)
TOP    = $(LIB)__$(CELL)
CB     = $(BUILD)/$(CELL)

# Refuse before doing anything: an unknown kit (nokit), an unknown cell or drive.
# a cell name is <base>_<drive>: the base is all before the last '_' (cfglat_r_1 -> cfglat_r)
base_of = $(patsubst %_$(lastword $(subst _, ,$(1))),%,$(1))
BASES := $(sort $(foreach c,$(CELLS),$(call base_of,$(c))))
REFUSE :=
ifeq ($(filter $(PDK),$(KNOWN_KITS)),)
REFUSE := nokit: PDK '$(PDK)' is not a kit Mazlat knows (known: $(KNOWN_KITS)); nothing was written
else ifeq ($(filter $(CELL),$(CELLS)),)
ifneq ($(filter $(call base_of,$(CELL)),$(BASES)),)
REFUSE := unsupported drive: '$(CELL)' (cells with drives: $(CELLS))
else
REFUSE := unknown cell: '$(CELL)' (cells: $(CELLS))
endif
else
# every description read once (checked by cells/desc.tcl): <cell>:<class> per cell
CELL_CLASSES := $(shell tclsh cells/desc.tcl -classes $(CELLS) 2>&1)
ifneq ($(.SHELLSTATUS),0)
REFUSE := cell description: $(CELL_CLASSES)
endif
# the drivers of the descriptions' driven_by (cells/README.md): <cell>:<driver> per cell that has one
CELL_DRIVERS := $(shell tclsh cells/desc.tcl -drivers $(CELLS) 2>&1)
ifneq ($(.SHELLSTATUS),0)
REFUSE := cell description: $(CELL_DRIVERS)
endif
# Per-cell targets of one class only, <class>:<target> (a latch's write-fight study, mk/sim.mk, and coupling study,
# mk/coupling.mk): asked for a CELL of another class, every goal is refused before any runs, so that a list of goals
# (make lef-commit peer writefight-commit CELL=<cell>) is never half done. `make views-commit` runs each on the cells
# of its class.
CLASS_GOALS := latch:writefight latch:writefight-commit latch:coupling latch:coupling-commit
ifeq ($(REFUSE),)
CELL_CLASS := $(patsubst $(CELL):%,%,$(filter $(CELL):%,$(CELL_CLASSES)))
CLASS_REFUSED := $(strip $(foreach p,$(CLASS_GOALS),$(if $(filter $(word 2,$(subst :, ,$(p))),$(MAKECMDGOALS)),$(if $(filter $(word 1,$(subst :, ,$(p))),$(CELL_CLASS)),,$(p)))))
ifneq ($(CLASS_REFUSED),)
REFUSE := $(foreach p,$(CLASS_REFUSED),$(word 2,$(subst :, ,$(p))) (class $(word 1,$(subst :, ,$(p))) only)): CELL=$(CELL) is class $(CELL_CLASS); no goal was run, nothing was written (make views-commit refreshes every cell's committed files by its class)
endif
endif
endif

ifneq ($(REFUSE),)
.DEFAULT_GOAL := refuse
refuse: ; @echo "$(REFUSE)" >&2; exit 2
%:: ; @echo "$(REFUSE)" >&2; exit 2
else

# the class of a cell; the cells of a list of classes; the cells of the other classes
class_of       = $(patsubst $(1):%,%,$(filter $(1):%,$(CELL_CLASSES)))
cells_of       = $(foreach p,$(CELL_CLASSES),$(if $(filter $(addprefix %:,$(1)),$(p)),$(firstword $(subst :, ,$(p)))))
cells_not_of   = $(filter-out $(call cells_of,$(1)),$(CELLS))
# the cells, the most input states first: the order make starts their characterisation and independent simulations
# in (the longest jobs first, so that a 2-core run does not end on one long job)
CELLS_BY_STATES := $(shell tclsh cells/desc.tcl -by-states $(CELLS))
# the driver of a cell's driven pins (driven_by), empty when it has none
driver_of      = $(patsubst $(1):%,%,$(filter $(1):%,$(CELL_DRIVERS)))
# the GDS of a cell (the LEF and extracted netlists are written with it)
cell_gds       = $(BUILD)/$(1)/$(LIB)__$(1).gds

.PHONY: all layout layouts test release unmet cells
all: layouts

# make cells: the cells and their classes
cells:
	@echo $(CELL_CLASSES)

# every cell's layout, one make job per cell (build/<cell>/); `make layout` builds the CELL's
layouts: $(foreach c,$(CELLS),$(call cell_gds,$(c)))
layout: $(call cell_gds,$(CELL))
define cell_layout_rule
$(call cell_gds,$(1)): gen/build_cell.tcl gen/mazlat.tcl gen/rules.tcl cells/$(1)/layout.tcl
	@mkdir -p $(BUILD)/$(1)
	cd $(BUILD)/$(1) && MZ_REPO=$(REPO) MZ_CELL=$(1) MZ_LIB=$(LIB) $(MAGIC) $(REPO)/gen/build_cell.tcl > layout.log 2>&1 || { tail -20 layout.log; exit 1; }
	@test -s $$@ || { echo "layout: $$@ not written"; tail -20 $(BUILD)/$(1)/layout.log; exit 1; }
endef
$(foreach c,$(CELLS),$(eval $(call cell_layout_rule,$(c))))

# The one list of figures not yet met; a release is refused while it holds a row.
unmet:
	@echo "== Figures not yet met (unmet.tsv) =="; column -t -s $$'\t' unmet.tsv; \
	 echo "$$(tail -n +2 unmet.tsv | grep -c .) row(s)"
release: unmet
	@n=$$(tail -n +2 unmet.tsv | grep -c .); if [ $$n -gt 0 ]; then echo "release refused: unmet.tsv holds $$n row(s)"; exit 1; fi

test:
	tests/run.sh

# Refresh every committed file a gate compares with a regenerated one, every cell by its class, in this order (each
# step reads what the one before wrote): the Liberty of every corner (lib-commit: views/<lib>__<corner>.lib), each
# cell's LEF (lef-commit: views/<lib>__<cell>.lef), the Verilog view (verilog: views/<lib>.v, then checked), each
# cell with a Liberty's peer report (peer: cells/<cell>/peer.md, from the views), each latch's write-fight and coupling
# reports (writefight-commit, coupling-commit: cells/<cell>/writefight.rpt, coupling.rpt), the tile netlists the
# block's tests compare (tile-verilog: tests/cases/tile/<module>_nl<TILE_NL>_ns<TILE_NS>.v). Stops at the first
# failure. tests/test_cell_viewscommit.sh: every committed generated file is written by it (make -n), or is a record
# no gate compares.
.PHONY: views-commit
views-commit:
	$(MAKE) --no-print-directory lib-commit
	@for c in $(CELLS); do $(MAKE) --no-print-directory lef-commit CELL=$$c || exit 1; done
	$(MAKE) --no-print-directory verilog
	@for c in $(CHAR_CELLS); do $(MAKE) --no-print-directory peer CELL=$$c || exit 1; done
	@for c in $(call cells_of,latch); do $(MAKE) --no-print-directory writefight-commit coupling-commit CELL=$$c || exit 1; done
	$(MAKE) --no-print-directory tile-verilog

include mk/corners.mk
include $(filter-out mk/corners.mk,$(wildcard mk/*.mk))
endif

# Mazlat: eFPGA cells for SKY130 on sky130_fd_sc_hs-style rows.
# `make` builds the library views from source; `make test` runs every sign-off gate.
SHELL := /bin/bash
LIB   ?= sky130_mz_ef
CELL  ?= cfglat_1
CELLS := cfglat_1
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
endif

ifneq ($(REFUSE),)
.DEFAULT_GOAL := refuse
refuse: ; @echo "$(REFUSE)" >&2; exit 2
%:: ; @echo "$(REFUSE)" >&2; exit 2
else

.PHONY: all layout test release unmet
all: layout

layout: $(CB)/$(TOP).gds
$(CB)/$(TOP).gds: gen/build_cell.tcl gen/mazlat.tcl gen/rules.tcl cells/$(CELL)/layout.tcl
	@mkdir -p $(CB)
	cd $(CB) && MZ_REPO=$(REPO) MZ_CELL=$(CELL) MZ_LIB=$(LIB) $(MAGIC) $(REPO)/gen/build_cell.tcl > layout.log 2>&1 || { tail -20 layout.log; exit 1; }
	@test -s $@ || { echo "layout: $@ not written"; tail -20 $(CB)/layout.log; exit 1; }

# The one list of figures not yet met; a release is refused while it holds a row.
unmet:
	@echo "== Figures not yet met (unmet.tsv) =="; column -t -s $$'\t' unmet.tsv; \
	 echo "$$(tail -n +2 unmet.tsv | grep -c .) row(s)"
release: unmet
	@n=$$(tail -n +2 unmet.tsv | grep -c .); if [ $$n -gt 0 ]; then echo "release refused: unmet.tsv holds $$n row(s)"; exit 1; fi

test:
	tests/run.sh

include mk/corners.mk
include $(filter-out mk/corners.mk,$(wildcard mk/*.mk))
endif

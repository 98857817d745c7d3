# Mazlat: eFPGA cells for SKY130 on sky130_fd_sc_hs-style rows.
# `make` builds the library views from source; `make test` runs every sign-off gate.
SHELL := /bin/bash
LIB   ?= sky130_mz_ef
CELL  ?= cfglat_1
CELLS := cfglat_1
BUILD ?= build
PDK   ?= sky130A
KNOWN_KITS := sky130A
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
REPO  := $(CURDIR)
TOP    = $(LIB)__$(CELL)
CB     = $(BUILD)/$(CELL)

ifeq ($(filter $(PDK),$(KNOWN_KITS)),)
$(error nokit: PDK '$(PDK)' is not a kit Mazlat knows (known: $(KNOWN_KITS)))
endif
ifeq ($(filter $(CELL),$(CELLS)),)
$(error unknown cell '$(CELL)' (cells: $(CELLS)))
endif

.PHONY: all layout test
all: layout

layout: $(CB)/$(TOP).gds
$(CB)/$(TOP).gds: gen/build_cell.tcl gen/mazlat.tcl gen/rules.tcl cells/$(CELL)/layout.tcl
	@mkdir -p $(CB)
	cd $(CB) && MZ_REPO=$(REPO) MZ_CELL=$(CELL) MZ_LIB=$(LIB) $(MAGIC) $(REPO)/gen/build_cell.tcl > layout.log 2>&1 || { tail -20 layout.log; exit 1; }
	@test -s $@ || { echo "layout: $@ not written"; tail -20 $(CB)/layout.log; exit 1; }

-include mk/*.mk

#!/bin/bash
# DRC gate (Magic drc(full) + kit KLayout deck) on the cell between hs tap cells: the built cell passes;
# an li1/met1 spacing cut to rule-0.005 fails both tools, a spacing exactly at the rule passes.
# Cases: tests/cases/phys/drc_*.case; details: build/phys/cases/test_phys_drc.log
cd "$(dirname "$0")/.." || exit 1
. tests/cells.sh
gate_cells test_phys_drc all all
. phys/testlib.sh
phys_run test_phys_drc tests/cases/phys/drc_*.case

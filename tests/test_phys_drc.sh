#!/bin/bash
# DRC gate (Magic in the kit's drc(full) style, read back from Magic and required by phys/drc.tcl, + kit KLayout
# deck) on the cell between hs tap cells: the built cell passes; an li1/met1 spacing cut to rule-0.005 fails both
# tools, a spacing exactly at the rule passes. The style is exercised: every cell placed alone (no tap) fails Magic
# on nwell.4, LU.2 and LU.3, rules of drc(full) only (KLayout's deck has none and passes); and that case with Magic
# forced to drc(fast) (PHYS_MAGIC_STYLE, test-only) is refused by the driver (style drc(fast) read back), Magic's
# fast run having found 0 errors in it. Added by the alone case: ~6 s a cell (Magic ~1.5 s, KLayout ~4 s), its fast run ~6 s.
# Cases: tests/cases/phys/drc_*.case; details: build/phys/cases/test_phys_drc.log
cd "$(dirname "$0")/.." || exit 1
. tests/cells.sh
gate_cells test_phys_drc all all
. phys/testlib.sh
phys_style_fast test_phys_drc tests/cases/phys/drc_alone_cell.case
phys_run test_phys_drc tests/cases/phys/drc_*.case

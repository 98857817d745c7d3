#!/bin/bash
# Edge rule of npc nsdm psdm hvtp lvtn nwell, derived from the hs cells (phys/edgerule.py): the
# built cell passes; npc 0.135 and 0.265 inside a side edge fails, 0.27 passes; npc reaching the
# edge passes where it fits the hs cells' npc there (0.27 away) and fails 0.005 closer; npc 0.13
# from the bottom/top edge fails, 0.135 passes; lvtn reaching the edge or 0.185 inside fails,
# 0.19 passes.
# Cases: tests/cases/phys/edge_*.case; details: build/phys/cases/test_phys_edgerule.log
cd "$(dirname "$0")/.." || exit 1
. tests/cells.sh
gate_cells test_phys_edgerule all all
. phys/testlib.sh
phys_run test_phys_edgerule tests/cases/phys/edge_*.case

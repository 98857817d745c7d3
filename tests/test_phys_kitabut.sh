#!/bin/bash
# Kit abutment array (both DRC tools): the cell beside all 390 cells of the hs platform GDS in all
# four left/right edge pairings, rows sharing VPWR and VGND: zero errors touching our cells (Magic's
# known kit faults inside decap_8 and dlygate4sd3_1 are listed and excused by location). Beside the
# hs cells that carry npc up to their edge (a221o_1 a211o_1 a311o_1 nor2_2), npc 0.135 (cfglat_1 before
# the fix) or 0.265 inside the edge fails KLayout's npc.2 (Magic has no npc rule), 0.27 passes
# (the built cell); an li1 tab 0.08 from the edge fails both tools' li.3, 0.085 passes.
# Runtime about 100 s (the full array: KLayout ~20 s, Magic ~50 s).
# Cases: tests/cases/phys/kitabut_*.case; details: build/phys/cases/test_phys_kitabut.log
cd "$(dirname "$0")/.." || exit 1
. phys/testlib.sh
phys_run test_phys_kitabut tests/cases/phys/kitabut_*.case

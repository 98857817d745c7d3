#!/bin/bash
# abutment-array DRC gate (both tools): the built cell passes; a shape 0.08 um from either cell edge
# (0.16 < li.3 against its mirror) fails both tools, 0.085 um (exactly 0.17) passes; hvtp stopped at
# the top edge (not 0.19 past it as psdm) meets a copy's hvtp corner to corner in the corner rows:
# KLayout hvtp.1/hvtp.2 (Magic has no hvtp rule across cells and passes).
# Cases: tests/cases/phys/abut_*.case; details: build/phys/cases/test_phys_abut.log
cd "$(dirname "$0")/.." || exit 1
. tests/cells.sh
gate_cells test_phys_abut all all
. phys/testlib.sh
phys_run test_phys_abut tests/cases/phys/abut_*.case

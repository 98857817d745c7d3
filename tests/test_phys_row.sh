#!/bin/bash
# Row-template gate (phys/rowcheck.py): rails, nwell, implant edges, everything past the boundary
# and the boundary equal the hs row read from the platform GDS (tapvpwrvgnd_1, inv_1). The built
# cell passes, so does a met1 strap joining a rail; each rail 5 nm narrow (met1 and li1, both
# rails, both sides) or wide, the nwell edge 5 nm off on each side, implant edges 5 nm off,
# hvtp past the top edge and a boundary 5 nm off fail.
# Cases: tests/cases/phys/row_*.case; details: build/phys/cases/test_phys_row.log
cd "$(dirname "$0")/.." || exit 1
. tests/cells.sh
gate_cells test_phys_row all all
. phys/testlib.sh
phys_run test_phys_row tests/cases/phys/row_*.case

#!/bin/bash
# XOR gate against all hd and hs kit cells: the built cell passes; a kit cell under our name fails
# (as is, mirrored, rotated, nwell-only change), a one-sliver change passes, empty diff/poly fails.
# Cases: tests/cases/phys/xor_*.case; details: build/phys/cases/test_phys_xor.log
cd "$(dirname "$0")/.." || exit 1
. tests/cells.sh
gate_cells test_phys_xor all all
. phys/testlib.sh
phys_run test_phys_xor tests/cases/phys/xor_*.case

#!/bin/bash
# LEF pins against the Liberty (phys/lefpins.py): the built and committed LEFs agree with the Liberty
# on every pin (pins_cell.case; WL, the latch enable, is USE CLOCK as clock : true); each wrong
# DIRECTION or USE (output as INPUT, input as OUTPUT/INOUT, SIGNAL/CLOCK swapped, POWER/GROUND
# swapped, a supply as SIGNAL or INPUT, a missing statement, a missing pin) fails with its own line.
# Cases: tests/cases/phys/pins_*.case; details: build/phys/cases/test_phys_lefpins.log
cd "$(dirname "$0")/.." || exit 1
. tests/cells.sh
gate_cells test_phys_lefpins "combinational latch three_state" all
. phys/testlib.sh
phys_run test_phys_lefpins tests/cases/phys/pins_*.case

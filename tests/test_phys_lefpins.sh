#!/bin/bash
# LEF pins against the Liberty (phys/lefpins.py): the committed LEFs disagree with the Liberty on
# WL's USE only (pins_cell.case, held in unmet.tsv); with WL as USE CLOCK the LEF passes; each wrong
# DIRECTION or USE (output as INPUT, input as OUTPUT/INOUT, SIGNAL/CLOCK swapped, POWER/GROUND
# swapped, a supply as SIGNAL or INPUT, a missing statement, a missing pin) fails with its own line.
# Cases: tests/cases/phys/pins_*.case; details: build/phys/cases/test_phys_lefpins.log
cd "$(dirname "$0")/.." || exit 1
. phys/testlib.sh
phys_run test_phys_lefpins tests/cases/phys/pins_*.case

#!/bin/bash
# tests/test_sim_writefight_cell.sh: the write-fight gate (make writefight: extracted netlist, every corner, WL pulse =
# the promise of the cell's description) on every cell it applies to: class latch (a write fight between a latch's
# writers and its holders; other classes are n/a, tests/cells.sh). PASS only if, for each, every drawn-size write
# passes, the smallest holder margin at the ss and fs corners is >= 20 %, the promise is >= 1.2 x the shortest writing pulse at every corner
# and slew, and the committed Liberty's min_pulse_width does not exceed the promise. Reports: build/<cell>/writefight.rpt.
# Time per cell printed (cfglat_1: 85-130 s under this machine's load).
cd "$(dirname "$0")/.." || exit 1
name=sim_writefight_cell
. tests/cells.sh
gate_cells $name latch latch
for c in $GATE_CELLS; do
  out=$(timed $c make --no-print-directory -s writefight CELL=$c 2>&1); rc=$?
  echo "$out" | grep '^time '
  if [ $rc -ne 0 ]; then
    why=$(echo "$out" | grep -E '^CHECK .* FAIL' | sed 's/  */ /g' | paste -sd ';' -)
    echo "FAIL $name: $c: ${why:-$(echo "$out" | grep -v '^time ' | tail -n 1)}"
    exit 1
  fi
  echo "ok $c: $(echo "$out" | grep '^GATE' | tail -n 1)"
done
echo "PASS $name (${GATE_CELLS:-no latch})"

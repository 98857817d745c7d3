#!/bin/bash
# tests/test_sim_writefight_cell.sh: the write-fight gate on the cell itself (make writefight: extracted netlist,
# both corners, WL pulse = the promise of cells/cfglat_1/cell.tcl). PASS only if every drawn-size write passes, the
# smallest ss holder margin is >= 20 %, the promise is >= 1.2 x the shortest writing pulse at every corner and slew,
# and the committed Liberty's min_pulse_width does not exceed the promise. Report: build/cfglat_1/writefight.rpt.
name=sim_writefight_cell
out=$(make --no-print-directory -s writefight 2>&1); rc=$?
if [ $rc -eq 0 ]; then echo "PASS $name"; exit 0; fi
why=$(echo "$out" | grep -E '^CHECK .* FAIL' | sed 's/  */ /g' | paste -sd ';' -)
echo "FAIL $name: ${why:-$(echo "$out" | tail -n 1)}"
exit 1

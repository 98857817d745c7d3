#!/usr/bin/env bash
# netgen LVS of an extracted netlist against the hand schematic. Usage: gen/lvs.sh LAYOUT.spice SCHEMATIC.spice CELL REPORT
# Exit 0 only on a unique match with matching pin lists.
set -u
lay=$1; sch=$2; cell=$3; rpt=$4
out=${rpt%.rpt}.out
netgen -batch lvs "$lay $cell" "$sch $cell" $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl "$out" > "${rpt%.rpt}.netgen.log" 2>&1
if grep -q "Circuits match uniquely" "$out" && ! grep -q "Cell pin lists for .* altered to match\|pins.*mismatch\|Pin mismatch" "$out" \
   && grep -q "Cell pin lists are equivalent" "$out"; then
  echo "LVS $cell: match ($lay vs $sch)" > "$rpt"; cat "$rpt"; exit 0
fi
{ echo "LVS $cell: MISMATCH ($lay vs $sch)"; grep -i "mismatch\|match\|pin" "$out" | tail -12; } > "$rpt"; cat "$rpt"; exit 1

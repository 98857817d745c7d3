#!/usr/bin/env bash
# LVS of a cell: netgen (the kit's sky130A_setup.tcl) compares the extracted netlist (circuit 1) with the hand
# schematic (circuit 2). Usage: gen/lvs.sh LAYOUT.spice SCHEMATIC.spice CELL REPORT
# Exit 0 only when every rule holds:
#   netgen (gen/netgen_result.tcl)  final result "Circuits match uniquely.", pin lists equivalent, and no property
#                                   error: a device's W or L past the setup's tolerance (1 %) fails, a unique match
#                                   "with property errors" is no match
#   port order (gen/portorder.tcl)  the schematic's .subckt ports in order = the layout's = the description's
# REPORT (e.g. build/<cell>/lvs.rpt): first line "LVS CELL: match ..." or "LVS CELL: MISMATCH ... (failed: RULES)",
# then a FAIL line per failure (a device property: the subcircuit, both devices, the property, both values, delta and
# cutoff; the port order: the three lists). netgen's own output: REPORT with .out (e.g. build/<cell>/lvs.out).
set -u
here=$(cd "$(dirname "$0")" && pwd)
lay=$1; sch=$2; cell=$3; rpt=$4
out=${rpt%.rpt}.out
rm -f "$out"
netgen -batch lvs "$lay $cell" "$sch $cell" $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl "$out" > "${rpt%.rpt}.netgen.log" 2>&1
res=$(tclsh "$here/netgen_result.tcl" "$out")
ord=$(tclsh "$here/portorder.tcl" "$cell" "$lay" "$sch")
fails=$(printf '%s\n%s\n' "$res" "$ord" | grep '^FAIL')
if [ -z "$fails" ]; then
  { echo "LVS $cell: match ($lay vs $sch): unique, pins equivalent, no property error, same port order"
    echo "$ord"; } > "$rpt"; cat "$rpt"; exit 0
fi
rules=$(echo "$fails" | sed -n 's/^FAIL \(property\|pins\|result\|port order\).*/\1/p' | sed 's/^property$/device property/' | sort -u | paste -sd, - | sed 's/,/, /g')
{ echo "LVS $cell: MISMATCH ($lay vs $sch) (failed: $rules)"
  echo "$fails"
  echo "$res" | grep -q '^FAIL result' && grep -i "mismatch\|match\|pin" "$out" 2>/dev/null | tail -12
} > "$rpt"
cat "$rpt"; exit 1

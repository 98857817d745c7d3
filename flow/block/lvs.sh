#!/usr/bin/env bash
# lvs.sh RESULTS_DIR TOP "CELL_SPICE..." WORKDIR REPORT: LVS of the routed block (no `make lvs` of the flow).
# layout   : Magic extracts RESULTS_DIR/6_final.gds (flow/block/lvs_extract.tcl)
# schematic: write_verilog -include_pwr_gnd of 6_final.odb without tap/fill (flow/block/lvs_verilog.tcl)
#            + CELL_SPICE, the hand schematics of our cells in the block (transistors, independent of the layout)
# netgen with the kit's sky130A_setup.tcl (which ignores hs fill/tap classes); gate: unique match.
set -u
res=$1; top=$2; spice=$3; work=$4; rpt=$5
check=${BLK_CHECK:-tclsh flow/block/check.tcl}
remove=${LVS_REMOVE:-sky130_fd_sc_hs__tapvpwrvgnd_* sky130_fd_sc_hs__fill_*}
gds=${LVS_GDS:-$res/6_final.gds}
mkdir -p "$work"
work=$(cd "$work" && pwd)
t0=$(date +%s)
rm -f "$work/$top.lay.spice" "$work/$top.sch.v" "$work/lvs.out"
MZ_ODB=$res/6_final.odb MZ_OUT=$work/$top.sch.v MZ_REMOVE="$remove" \
  openroad -no_init -exit flow/block/lvs_verilog.tcl > "$work/verilog.log" 2>&1
gdsabs=$(cd "$(dirname "$gds")" && pwd)/$(basename "$gds")
( cd "$work" && rm -f *.ext && MZ_GDS=$gdsabs MZ_TOP=$top MZ_OUT=$work/$top.lay.spice \
  magic -dnull -noconsole -rcfile "$PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc" "$OLDPWD/flow/block/lvs_extract.tcl" \
  > "$work/extract.log" 2>&1 < /dev/null )
# the schematics of our cells (one or more files, space-separated), read into one netlist with the block's Verilog
rd=""; first=1
for sp in $spice; do
  spabs=$(cd "$(dirname "$sp")" && pwd)/$(basename "$sp")
  if [ $first = 1 ]; then rd="set sch [readnet spice $spabs]"; first=0; else rd="$rd
readnet spice $spabs \$sch"; fi
done
cat > "$work/lvs.tcl" <<NG
set lay [readnet spice $work/$top.lay.spice]
$rd
readnet verilog $work/$top.sch.v \$sch
lvs "\$lay $top" "\$sch $top" $PDK_ROOT/$PDK/libs.tech/netgen/${PDK}_setup.tcl $work/lvs.out
NG
if [ -s "$work/$top.lay.spice" ] && [ -s "$work/$top.sch.v" ]; then
  ( cd "$work" && netgen -batch source "$work/lvs.tcl" > "$work/netgen.log" 2>&1 < /dev/null )
fi
{ echo "# lvs.rpt: $top, $(basename "$gds") (Magic extraction) vs $(basename "$res")/6_final.odb write_verilog + $(for sp in $spice; do basename "$sp"; done | paste -sd' ' -) (flow/block/lvs.sh)"
  lay=$work/$top.lay.spice
  echo "layout: $(awk '/^\.subckt/{c=($2!="'$top'")} c&&/^X/{n++} END{print n+0}' "$lay" 2>/dev/null) transistors in cell subcircuits," \
       "$(awk '/^\.subckt/{t=($2=="'$top'")} t&&/^X/{n++} END{print n+0}' "$lay" 2>/dev/null) instances in $top;" \
       "schematic: $(grep -cE '^\s*sky130_' "$work/$top.sch.v" 2>/dev/null) instances"
  grep -E "^(Number of devices|Number of nets|Circuits match|Netlists do not match|Final result|Cell pin lists)" "$work/lvs.out" 2>/dev/null | tail -8
} > "$rpt"
s=0
$check lvs "$work/lvs.out" >> "$rpt" 2>/dev/null || s=1
[ -f "$work/lvs.out" ] || echo "FAIL lvs: netgen wrote no result (see $work)" >> "$rpt"
echo "runtime lvs $(( $(date +%s) - t0 )) s" >> "$rpt"
if [ $s = 0 ]; then echo "PASS block-lvs" >> "$rpt"
else echo "FAIL block-lvs: $(grep '^FAIL' "$rpt" | sed 's/^FAIL //' | paste -sd';' -)" >> "$rpt"; fi
cat "$rpt"
exit $s

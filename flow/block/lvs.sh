#!/usr/bin/env bash
# lvs.sh RESULTS_DIR TOP "CELL_SPICE..." WORKDIR REPORT: LVS of the routed block (no `make lvs` of the flow).
# layout   : Magic extracts RESULTS_DIR/6_final.gds (flow/block/lvs_extract.tcl)
# schematic: write_verilog -include_pwr_gnd of 6_final.odb without tap/fill (flow/block/lvs_verilog.tcl)
#            + CELL_SPICE, the hand schematics of our cells in the block (transistors, independent of the layout)
# netgen with the kit's sky130A_setup.tcl (which ignores hs fill/tap classes). Gate: the rules of the cell LVS gate,
#   netgen's (gen/netgen_result.tcl, through check.tcl lvs): unique match, pin lists equivalent, no property error
#            (a device of a cell schematic whose W or L is past the setup's tolerance fails the block too)
#   port order (gen/portorder.tcl): each CELL_SPICE's .subckt ports in order = its cell's extracted layout's = its
#            description's. The layout is the cell's own extraction, LVS_BUILD/<cell>/<lib>__<cell>.lvs.spice (the
#            GDS the block merges; default build): a GDS holds no port order (Magic reads the block's cells with
#            the supplies first).
# LVS_REUSE=DIR: take the extracted layout and the block's Verilog from DIR (an earlier WORKDIR of the same GDS and
# ODB) instead of extracting again (tests/test_block_lvs.sh's damaged schematics).
set -u
res=$1; top=$2; spice=$3; work=$4; rpt=$5
check=${BLK_CHECK:-tclsh flow/block/check.tcl}
remove=${LVS_REMOVE:-sky130_fd_sc_hs__tapvpwrvgnd_* sky130_fd_sc_hs__fill_*}
gds=${LVS_GDS:-$res/6_final.gds}
cbuild=${LVS_BUILD:-build}
mkdir -p "$work"
work=$(cd "$work" && pwd)
t0=$(date +%s)
rm -f "$work/$top.lay.spice" "$work/$top.sch.v" "$work/lvs.out"
if [ -n "${LVS_REUSE:-}" ]; then
  cp "$LVS_REUSE/$top.lay.spice" "$LVS_REUSE/$top.sch.v" "$work/"
else
  MZ_ODB=$res/6_final.odb MZ_OUT=$work/$top.sch.v MZ_REMOVE="$remove" \
    openroad -no_init -exit flow/block/lvs_verilog.tcl > "$work/verilog.log" 2>&1
  gdsabs=$(cd "$(dirname "$gds")" && pwd)/$(basename "$gds")
  ( cd "$work" && rm -f *.ext && MZ_GDS=$gdsabs MZ_TOP=$top MZ_OUT=$work/$top.lay.spice \
    magic -dnull -noconsole -rcfile "$PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc" "$OLDPWD/flow/block/lvs_extract.tcl" \
    > "$work/extract.log" 2>&1 < /dev/null )
fi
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
# the port order of each cell schematic (its .subckt name <lib>__<cell>: the cell's extraction in LVS_BUILD/<cell>/)
for sp in $spice; do
  name=$(awk 'tolower($1) == ".subckt" { print $2; exit }' "$sp")
  tclsh gen/portorder.tcl "$name" "$cbuild/${name#*__}/$name.lvs.spice" "$sp" >> "$rpt" || s=1
done
[ -f "$work/lvs.out" ] || echo "FAIL lvs: netgen wrote no result (see $work)" >> "$rpt"
echo "runtime lvs $(( $(date +%s) - t0 )) s" >> "$rpt"
if [ $s = 0 ]; then echo "PASS block-lvs" >> "$rpt"
else echo "FAIL block-lvs: $(grep '^FAIL' "$rpt" | sed 's/^FAIL //' | paste -sd';' -)" >> "$rpt"; fi
cat "$rpt"
exit $s

#!/usr/bin/env bash
# drc.sh GDS TOP WORKDIR REPORT: DRC of the block's merged GDS (6_final.gds).
# 1. flow/block/gds_prep.py: routing on the kit layers (gate), pins x/16 copied to x/20 -> WORKDIR/TOP_drc.gds
# 2. phys/drc.tcl (the project's DRC driver) with the kit KLayout deck (feol beol offgrid floating_met)
#    and with Magic in the kit's drc(full) style on the flattened block (phys/drc.tcl reads the style back from
#    Magic and refuses a run in any other: drc(fast) skips nwell.4 and the latch-up rules LU.2/LU.3, which
#    tests/cases/block/drc_tap_no_diff.case needs). Kit cells in the block: hs tap and fill only
#    (none of the known kit faults of KIT-NOTES: hs decap_8, dlygate4sd3_1, hd tapvgnd*).
# REPORT gets "layers PASS|FAIL", "<tool> errors N" (N "none" when the tool's run failed: no result, or Magic in
# another style; then a line "FAIL <tool> run: ..."), each tool's style line and per-rule counts; then the gate.
set -u
gds=$1; top=$2; work=$3; rpt=$4
py=${PYTHON_EXE:-python3}
check=${BLK_CHECK:-tclsh flow/block/check.tcl}
mkdir -p "$work"
t0=$(date +%s)
s=0
lay=$($py flow/block/gds_prep.py "$gds" "$top" "$work/${top}_drc.gds") || s=1
{ echo "# drc.rpt: $(basename "$gds") top $top (flow/block/drc.sh)"; echo "$lay"; } > "$rpt"
for tool in klayout magic; do
  t1=$(date +%s)
  rm -f "$work/$tool.rpt"
  if [ -f "$work/${top}_drc.gds" ]; then
    tclsh phys/drc.tcl -tool $tool -gds "$work/${top}_drc.gds" -top "$top" -rpt "$work/$tool.rpt" -work "$work" > "$work/$tool.out" 2>&1
    rc=$?
  else rc=2; fi
  # exit 0 pass, 1 errors; anything else (no result, Magic in a style other than drc(full)) is no count at all
  n=$(sed -n 's/^errors \([0-9]*\)$/\1/p' "$work/$tool.rpt" 2>/dev/null)
  case $rc in 0|1) ;; *) n=""; s=1 ;; esac
  echo "$tool errors ${n:-none}" >> "$rpt"
  [ -z "$n" ] && echo "FAIL $tool run: $(tail -n 1 "$work/$tool.rpt" 2>/dev/null || echo "no report (no $work/${top}_drc.gds)")" >> "$rpt"
  grep -E '^(style|rule|at) ' "$work/$tool.rpt" 2>/dev/null | sed "s/^/  $tool /" >> "$rpt"
  echo "  $tool runtime $(( $(date +%s) - t1 )) s" >> "$rpt"
done
$check drc "$rpt" >> "$rpt" || s=1
echo "runtime drc $(( $(date +%s) - t0 )) s" >> "$rpt"
if [ $s = 0 ]; then echo "PASS block-drc" >> "$rpt"
else echo "FAIL block-drc: $(grep '^FAIL' "$rpt" | sed 's/^FAIL //' | paste -sd';' -)" >> "$rpt"; fi
cat "$rpt"
exit $s

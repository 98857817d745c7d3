#!/usr/bin/env bash
# test_block_lvs: `make block-lvs` (Magic extraction of 6_final.gds vs write_verilog -include_pwr_gnd
# + the cells' hand schematics, netgen with the kit setup) must match uniquely with no property error and each
# schematic's port order must be its cell's (gen/portorder.tcl); each case tests/cases/block/lvs_*.case must get its
# verdict ("expect PASS" or "expect FAIL [TEXT]": TEXT starts a FAIL line of the report):
#   a damaged copy of the GDS (an open, a short, harmless extra metal), or
#   "schematic FILE": a damaged schematic in place of its cell's (the routed GDS as it is; the extraction of the
#   block-lvs run reused): one device's W or L just past the kit setup's tolerance (1 %) on either side (FAIL lvs:
#   property), W just inside it (PASS), two ports swapped in the .subckt line (FAIL port order).
set -u
cd "$(dirname "$0")/.."
name=test_block_lvs
. flow/block/testlib.sh
blk_make block-lvs $BLK/lvs.rpt
# the hand schematics of our cells in the block (its netlist's masters)
spice=$(for c in $(grep -oE 'sky130_mz_ef__[A-Za-z0-9_]+' $BLK_NETLIST | sort -u); do echo cells/${c#sky130_mz_ef__}/$c.spice; done)
ng=0; ns=0
for c in tests/cases/block/lvs_*.case; do
  k=$(basename $c .case); want=$(case_expect $c); d=$BLK_T/$k; mkdir -p $d
  rule=$(sed -n 's/^expect[[:space:]]\{1,\}FAIL[[:space:]]\{1,\}\(.*[^[:space:]]\)[[:space:]]*$/\1/p' $c | head -n 1)
  sch=$(sed -n 's/^schematic[[:space:]]\{1,\}\([^[:space:]]*\).*/\1/p' $c)
  if [ -n "$sch" ]; then
    # the damaged schematic replaces the block's schematic of the same .subckt
    sub=$(awk 'tolower($1) == ".subckt" { print $2; exit }' $sch 2>/dev/null)
    sp=$(for s in $spice; do if [ "$(basename $s .spice)" = "$sub" ]; then echo $sch; else echo $s; fi; done)
    echo "$sp" | grep -qx "$sch" || fail "case $k: $sch replaces no schematic of the block (subckt '$sub')"
    LVS_REUSE=$BLK/lvs flow/block/lvs.sh $BLK_RES $BLK_DESIGN "$sp" $d/lvs $d/lvs.rpt > /dev/null 2>&1
    ns=$((ns + 1))
  else
    $PY flow/block/gds_damage.py $c $BLK_RES/6_final.gds $BLK_DESIGN $d/damaged.gds > $d/damage.log 2>&1 || fail "case $k: damage failed: $(tail -n 1 $d/damage.log)"
    LVS_GDS=$d/damaged.gds flow/block/lvs.sh $BLK_RES $BLK_DESIGN "$spice" $d/lvs $d/lvs.rpt > /dev/null 2>&1
    ng=$((ng + 1))
  fi
  got=$(tail -n 1 $d/lvs.rpt | cut -d' ' -f1)
  [ "$got" = "$want" ] || fail "case $k: $(tail -n 1 $d/lvs.rpt | cut -c1-400), want $want"
  [ -z "$rule" ] || grep -q "^FAIL $rule" $d/lvs.rpt || fail "case $k: failed, but no line 'FAIL $rule': $(grep '^FAIL' $d/lvs.rpt | head -n 2 | cut -c1-300)"
  echo "$k: $want${rule:+ ($(grep -m 1 "^FAIL $rule" $d/lvs.rpt | cut -c1-200))}"
done
echo "PASS $name: circuits match uniquely, no property error, port order of every cell; $ng damaged GDS and $ns damaged schematic cases as expected"

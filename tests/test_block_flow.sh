#!/usr/bin/env bash
# test_block_flow: `make block` (ORFS on sky130hs with our cell, then its gates: last DRT-0199 count
# = 0, only our cells + hs tap/fill, setup/hold slack >= 0 and no limit violators at every corner of
# spec/block.spec) must pass; each gate of flow/block/check.tcl must give the verdict its limit case names
# (tests/cases/block/{drt,cells,sta}_*.{pass,fail}.*; the sta cases are checked for the spec's corners).
set -u
cd "$(dirname "$0")/.."
name=test_block_flow
. flow/block/testlib.sh
blk_make block $BLK/block.rpt
corners=$(tclsh flow/block/spec_corners.tcl spec/block.spec | tr ' ' '\n' | cut -d= -f1) || fail "spec corners unreadable"
n=0
for f in tests/cases/block/drt_* tests/cases/block/cells_* tests/cases/block/sta_*; do
  b=$(basename $f); gate=${b%%_*}; want=$(echo $b | sed -n 's/.*\.\(pass\|fail\)\..*/\1/p' | tr a-z A-Z)
  case $gate in
    cells) out=$(tclsh flow/block/check.tcl cells $f 'sky130_mz_ef__*' sky130_fd_sc_hs__tapvpwrvgnd_1 'sky130_fd_sc_hs__fill_*') ;;
    sta) out=$(tclsh flow/block/check.tcl sta $f $corners) ;;
    *) out=$(tclsh flow/block/check.tcl $gate $f) ;;
  esac
  rc=$?
  got=$([ $rc = 0 ] && echo PASS || echo FAIL)
  [ "$got" = "$want" ] || fail "case $b: gate said '$out', want $want"
  n=$((n + 1))
done
echo "PASS $name: $(grep -m1 '^PASS drt' $BLK/block.rpt | cut -c11-); $(grep '^runtime orfs' $BLK/orfs.ok); $n gate limit cases as expected"

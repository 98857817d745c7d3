#!/usr/bin/env bash
# test_block_flow: `make block` (ORFS on sky130hs with every cell of cells/, then its gates: last DRT-0199 count
# = 0, only our cells + hs tap/fill, every cell of cells/ placed (cover), every cell's Liberty group once at every
# corner (liberty), setup/hold slack >= 0 and no limit violators at every corner of spec/block.spec) must pass; each
# gate of flow/block/check.tcl must give the verdict its limit case names
# (tests/cases/block/{drt,cells,cover,liberty,sta}_*.{pass,fail}.*; the sta cases are checked for the spec's corners,
# sta_tri_* with the three-state enable lines required (-tristate, as make block for a block with a three-state cell),
# the liberty cases as the one file of every corner, against every cell of cells/).
# The views hold every cell's Liberty; a cell without its group would stop `make block` at the liberty gate (no
# fallback), and a trial run would name stand-ins (BLK_STANDIN=1 bash tests/test_block_flow.sh, refused while the
# views hold every cell).
set -u
cd "$(dirname "$0")/.."
name=test_block_flow
. flow/block/testlib.sh
. tests/cells.sh
blk_make block $BLK/block.rpt
masters=$(for c in $MZ_CELLS; do echo -n "${MZ_LIB}__$c "; done)
corners=$(tclsh flow/block/spec_corners.tcl spec/block.spec | tr ' ' '\n' | cut -d= -f1) || fail "spec corners unreadable"
n=0
for f in tests/cases/block/drt_* tests/cases/block/cells_* tests/cases/block/cover_* tests/cases/block/liberty_* tests/cases/block/sta_*; do
  b=$(basename $f); gate=${b%%_*}; want=$(echo $b | sed -n 's/.*\.\(pass\|fail\)\..*/\1/p' | tr a-z A-Z)
  case $gate in
    cells) out=$(tclsh flow/block/check.tcl cells $f 'sky130_mz_ef__*' sky130_fd_sc_hs__tapvpwrvgnd_1 'sky130_fd_sc_hs__fill_*') ;;
    # sta_tri_*: the three-state enable lines, checked as for a block holding a three-state cell (-tristate)
    sta) out=$(tclsh flow/block/check.tcl sta $(case $b in sta_tri_*) echo -tristate ;; esac) $f $corners) ;;
    cover) out=$(tclsh flow/block/check.tcl cover $f $masters) ;;
    liberty) out=$(tclsh flow/block/check.tcl liberty "$masters" $(for c in $corners; do echo -n "$c=$f "; done)) ;;
    *) out=$(tclsh flow/block/check.tcl $gate $f) ;;
  esac
  rc=$?
  got=$([ $rc = 0 ] && echo PASS || echo FAIL)
  [ "$got" = "$want" ] || fail "case $b: gate said '$out', want $want"
  [ $got = FAIL ] && echo "caught $b: ${out#FAIL }"
  n=$((n + 1))
done
# the make rule (no fallback): `make block-liberty` on the limit cases as every corner's view, no stand-ins, in a
# build folder of its own (the block's liberty.files and results untouched); and the stand-in maker refuses a view that
# holds every cell
for b in liberty_no_lutmux.fail liberty_every_cell.pass; do
  want=${b##*.}; libs=$(for c in $corners; do echo -n "BLK_LIB_$c=tests/cases/block/$b.lib "; done)
  make --no-print-directory block-liberty BUILD=$BLK_T/libgate_$b BLK_STANDIN= $libs > $BLK_T/libgate_$b.log 2>&1; rc=$?
  case "$want:$rc" in
    fail:0) fail "make block-liberty with $b.lib as every view passed: a missing cell Liberty must stop the block" ;;
    fail:*) grep -q "^FAIL block: the block's Liberty is incomplete" $BLK_T/libgate_$b.log || fail "make block-liberty with $b.lib: failed without saying why"
            echo "caught make block-liberty with $b.lib: $(grep -m1 '^FAIL liberty' $BLK_T/libgate_$b.log | cut -c1-120)" ;;
    pass:0) ;;
    pass:*) fail "make block-liberty with $b.lib: $(tail -n 1 $BLK_T/libgate_$b.log)" ;;
  esac
  n=$((n + 1))
done
o=$(tclsh flow/block/standin_lib.tcl -peer_lib $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib \
  -view tests/cases/block/liberty_every_cell.pass.lib -ref tests/cases/block/liberty_every_cell.pass.lib -lib $MZ_LIB -name case \
  -out $BLK_T/standin_refused.lib $MZ_CELLS 2>&1) && fail "standin_lib made a stand-in for a view that holds every cell"
[ -e $BLK_T/standin_refused.lib ] && fail "standin_lib refused but wrote $BLK_T/standin_refused.lib"
echo "caught stand-in for a complete view: ${o#standin_lib: }"
n=$((n + 1))
echo "PASS $name: $(grep -m1 '^PASS drt' $BLK/block.rpt | cut -c11-); $(grep '^runtime orfs' $BLK/orfs.ok); $n gate limit cases as expected"

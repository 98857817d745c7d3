#!/usr/bin/env bash
# Gate under test: the in-use check (indep/inuse.tcl; issue 14) at every Liberty corner of spec/corners.tcl: for every
# cell whose description has driven_by (cells/README.md), each arc from an input no driver holds (lutmux4_1: S0->X,
# S1->X), at 0.1 ns / 5 fF, simulated with every driven pin driven by its driver cell (extracted, parasitic C; the bit
# set by an initial condition, enable and data_in at 0, as the tile holds it), every sensitising state of the other
# inputs (16 for lutmux4_1), both directions of the input: the committed Liberty's bilinear cell_rise and cell_fall
# there must be at least 0.95 x the bench's worst (indep/tolerances.tcl, bounds inuse). Simulations: `make
# -j$MZ_JOBS inuse-sim` (one job per cell and Liberty corner, 17-39 s each for lutmux4_1). A cell without driven_by is n/a.
# On MZ_INUSE_CASE_CELL (lutmux4_1), each corner:
#  - the c-lut-driver bench's conditions (shared/cases/c-lut-driver, carried over in tests/cases/lib/inuse_clut.cases:
#    S1 = 0 with data 0100 / 1000 for S0, S0 = 0 with 0010 / 1000 for S1): its figure printed beside this bench's over
#    the same states and the Liberty's, the Liberty checked against it with the same bound;
#  - tests/cases/lib/inuse.cases on the cell's slice of the committed Liberty: each table at 0.94 x the bench FAIL,
#    0.96 x PASS (S0 and S1, rise and fall), halved FAIL, the group dropped FAIL, another declared corner FAIL, and the
#    old ideal-source tables (tests/cases/lib/inuse_ideal_<corner>.lib, views/ before issue 14) FAIL; the clean
#    copy PASS.
# indep/inuse.tcl -drvcell (another driver on the driven pins, a study) refuses a driver that is not a combinational
# cell before anything runs.
set -u
cd "$(dirname "$0")/.."
name=test_lib_inuse
. tests/cells.sh
CORNERS=$(make --no-print-directory -s -f mk/corners.mk -f <(echo 'p: ; @echo $(LIB_CORNERS)') p)
[ $(echo $CORNERS | wc -w) -ge 3 ] || { echo "FAIL $name: Liberty corners '$CORNERS' (want tt, ss, ff)"; exit 1; }
VD=$INDEP_VIEWS
for C in $CORNERS; do [ -f $VD/sky130_mz_ef__$C.lib ] || { echo "FAIL $name: $VD/sky130_mz_ef__$C.lib missing"; exit 1; }; done
mkdir -p build/indep
DRV=$(tclsh cells/desc.tcl -drivers $MZ_CELLS) || { echo "FAIL $name: $DRV"; exit 1; }
CELLS=$(for p in $DRV; do echo ${p%%:*}; done | tr '\n' ' ')
for c in $MZ_CELLS; do [[ " $CELLS " == *" $c "* ]] || echo "n/a $c: no driven_by (every input may be driven by anything)"; done
[ -n "${CELLS// /}" ] || { echo "PASS $name: no cell has driven_by (n/a)"; exit 0; }
IC=${MZ_INUSE_CASE_CELL:-lutmux4_1}
# -drvcell (the bench with another driver: a study, not this gate) refuses a driver that is not a combinational cell of
# cells/ (MZ_TS_CASE_CELL, three_state; a cell that does not exist) before anything runs (exit 2)
for d in $MZ_TS_CASE_CELL nosuch_1; do
  tclsh indep/inuse.tcl -mode sim -corner tt_025C_1v80 -cell ${MZ_LIB}__$IC -desc cells/$IC/cell.tcl -drvcell $d -netlist /dev/null \
    -drvnetlist /dev/null -models /dev/null -dir build/indep/drvcell_refused -out build/indep/drvcell_refused.txt > build/indep/drvcell.log 2>&1; r=$?
  [ $r -eq 2 ] && grep -q "^ERROR: -drvcell $d" build/indep/drvcell.log && [ ! -e build/indep/drvcell_refused ] \
    || { echo "FAIL $name: -drvcell $d: exit $r, $(head -n 1 build/indep/drvcell.log)"; exit 1; }
  echo "refused -drvcell $d: $(head -n 1 build/indep/drvcell.log)"
done
[[ " $CELLS " == *" $IC "* ]] || { echo "FAIL $name: the case cell $IC has no driven_by"; exit 1; }
t0=$(date +%s)
make --no-print-directory -j$MZ_JOBS inuse-sim > build/indep/make-inuse.log 2>&1 \
  || { tail -n 5 build/indep/make-inuse.log; echo "FAIL $name: make inuse-sim failed"; exit 1; }
echo "time inuse-sim: $(( $(date +%s) - t0 )) s ($(echo $CELLS | wc -w) cell(s) x $(echo $CORNERS | wc -w) corners)"
rc=0; why=""
for c in $CELLS; do
  for C in $CORNERS; do
    has_lib_cell $VD/sky130_mz_ef__$C.lib $c || exit 1
    M=build/indep/$c/$C/inuse.txt
    case_opt=""; [ $c = $IC ] && case_opt="-case tests/cases/lib/inuse_clut.cases"
    out=$(tclsh indep/inuse.tcl -mode check -lib $VD/sky130_mz_ef__$C.lib -cell ${MZ_LIB}__$c -meas $M $case_opt 2>&1); r=$?
    echo "== $c $C"; echo "$out" | sed 's/^\(FAIL\|PASS\)/  \1/'
    [ $r -eq 0 ] || { rc=1; why="$c $C: $(echo "$out" | grep -m1 '^FAIL')"; }
  done
done
for C in $CORNERS; do
  W=build/indep/cases/inuse_$C; rm -rf "$W"
  V=$W/base/sky130_mz_ef__$C.lib; case_lib $VD/sky130_mz_ef__$C.lib ${MZ_LIB}__$IC $V
  M=build/indep/$IC/$C/inuse.txt
  out=$(tclsh indep/runcases.tcl -cases tests/cases/lib/inuse.cases -base "$V" -other tests/cases/lib/inuse_ideal_$C.lib \
        -dir "$W" -meas "$M" -check "tclsh indep/inuse.tcl -mode check -lib %LIB% -cell ${MZ_LIB}__$IC -meas $M" 2>&1) \
    || { rc=1; why="cases $C: $(echo "$out" | grep -m1 -E 'WRONG|ERROR|error')"; }
  echo "== cases $C"; echo "$out"
done
if [ $rc -eq 0 ]; then
  echo "PASS $name: $CELLS in use within 5 % at $CORNERS; c-lut-driver's conditions and the limit cases (0.94/0.96 x, the old ideal-source tables) as expected"
else
  echo "FAIL $name: $why"
fi
exit $rc

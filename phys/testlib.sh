# Sourced by tests/test_phys_*.sh (run from the repo root, after tests/cells.sh and its gate_cells). Runs case files
# through phys/case.tcl and prints one line: PASS name / FAIL name: reason.
#   phys_run NAME CASE...   a case of the built cell as it is (*_cell.case: undamaged, e.g. clean between taps, or
#                           alone without taps) runs on every cell of GATE_CELLS (the cells the test's gate applies
#                           to), each timed ("time <cell>: N s"); a damaged or limit case runs on MZ_CASE_CELL, the
#                           cell it was drawn on.
#   phys_style_fast NAME CASE   (below) the full-only CASE with Magic forced to drc(fast) must be refused.
# Another cell or a stand-in: PHYS_NAME, PHYS_GDS, PHYS_LEF, PHYS_LIB (space-separated) in the environment: every case
# runs on it alone.
# the committed Liberty files (the lefpins gate compares the LEF's pins with them)
PHYS_LIB=${PHYS_LIB:-$(ls views/*.lib 2>/dev/null | tr '\n' ' ')}
PHYS_CASES=build/phys/cases
mkdir -p $PHYS_CASES

# phys_views CELL: the GDS and LEFs of a cell (built and committed), into gds / lefs
phys_views() {
    pname=${MZ_LIB}__$1
    gds=build/$1/$pname.gds
    lefs=build/$1/$pname.lef
    [ -f views/$pname.lef ] && lefs="$lefs views/$pname.lef"
}

# phys_run NAME CASE...: every case must behave as its file says
phys_run() {
    local name=$1 c out n=0 nbad=0 first="" f cells cl t0
    shift
    local log=$PHYS_CASES/$name.log
    : > $log
    for c in "$@"; do
        if [ -n "${PHYS_NAME:-}" ]; then cells=-
        elif [[ $(basename $c) == *_cell.case ]]; then cells=${GATE_CELLS:-}
        else cells=$MZ_CASE_CELL; fi
        for cl in $cells; do
            if [ "$cl" = - ]; then pname=$PHYS_NAME; gds=$PHYS_GDS; lefs=$PHYS_LEF
            else
                phys_views $cl
                # the inputs are the layout step's outputs: build them when missing
                for f in $gds $lefs; do
                    [ -f "$f" ] || { make -s layout CELL=$cl >> $log 2>&1; break; }
                done
            fi
            for f in $gds $lefs; do
                [ -f "$f" ] || { echo "FAIL $name: no $f (make layout did not make it; see $log)"; exit 1; }
            done
            n=$((n + 1)); t0=$(date +%s)
            out=$(tclsh phys/case.tcl -case $c -name $pname -gds $gds -lef "$lefs" -lib "$PHYS_LIB" -work $PHYS_CASES 2>&1)
            echo "$out" >> $log
            [[ $(basename $c) == *_cell.case ]] && echo "time $cl: $(( $(date +%s) - t0 )) s ($(basename $c .case))"
            case "$out" in
                ok*) ;;
                *) nbad=$((nbad + 1)); [ -z "$first" ] && first="$cl: $(echo "$out" | tail -n 1)" ;;
            esac
        done
    done
    if [ $n -eq 0 ]; then
        echo "FAIL $name: no cases"
        exit 1
    elif [ $nbad -eq 0 ]; then
        echo "PASS $name ($n cases; built cell (*_cell) on ${GATE_CELLS:-${PHYS_NAME:-none here}}, damaged on ${MZ_CASE_CELL:-$PHYS_NAME})"
        exit 0
    else
        echo "FAIL $name: $nbad of $n cases wrong, first: $first (see $log)"
        exit 1
    fi
}

# phys_style_fast NAME CASE: CASE (a case only Magic's drc(full) fails, tests/cases/phys/drc_alone_cell.case) run again
# with Magic asked for drc(fast) (env PHYS_MAGIC_STYLE, the driver's test-only override) on MZ_CASE_CELL (or the
# stand-in): the driver must refuse the run (exit 2: the case says "bad ... run error") and its report must name the
# style read back from Magic, drc(fast); Magic's fast run must have found 0 errors and KLayout none either, so that
# only drc(full) catches the case. Prints "style <cell>: ..." or "FAIL NAME: ..." and exits 1.
phys_style_fast() {
  local name=$1 c=$2 cl out w=$PHYS_CASES/style_fast r f
  if [ -n "${PHYS_NAME:-}" ]; then cl=$PHYS_NAME; pname=$PHYS_NAME; gds=$PHYS_GDS; lefs=$PHYS_LEF
  else
    cl=$MZ_CASE_CELL; phys_views $cl
    # the layout step's outputs, built when missing (as phys_run)
    for f in $gds $lefs; do [ -f "$f" ] || { make -s layout CELL=$cl > $PHYS_CASES/$name.style.log 2>&1; break; }; done
  fi
  for f in $gds $lefs; do
    [ -f "$f" ] || { echo "FAIL $name: no $f (make layout did not make it; see $PHYS_CASES/$name.style.log)"; exit 1; }
  done
  mkdir -p $w
  out=$(PHYS_MAGIC_STYLE='drc(fast)' tclsh phys/case.tcl -case $c -name $pname -gds $gds -lef "$lefs" -lib "$PHYS_LIB" -work $w 2>&1)
  r=$w/$(basename $c .case)
  case "$out" in
    "bad $(basename $c .case): magic run error"*) ;;
    *) echo "FAIL $name: $cl: $(basename $c) with Magic in drc(fast) was not refused as a run error: $out"; exit 1 ;;
  esac
  grep -q '^style drc(fast) (read back from Magic' $r/magic.rpt \
    || { echo "FAIL $name: $cl: the Magic report of the drc(fast) run does not name the style read back, drc(fast): $(sed -n 2p $r/magic.rpt)"; exit 1; }
  [ "$(tail -n 1 $r/magic.rpt)" = "drc magic: RUN FAILED: Magic ran DRC style drc(fast), the gate needs drc(full) (the other styles skip rules)" ] \
    || { echo "FAIL $name: $cl: the drc(fast) run's report does not end in the style's RUN FAILED: $(tail -n 1 $r/magic.rpt)"; exit 1; }
  grep -qx 'errors 0' $r/magic.rpt \
    || { echo "FAIL $name: $cl: Magic's drc(fast) run found errors in $(basename $c) ($(grep '^errors' $r/magic.rpt)): not a case only drc(full) finds"; exit 1; }
  grep -qx 'errors 0' $r/klayout.rpt && [ "$(tail -n 1 $r/klayout.rpt)" = PASS ] \
    || { echo "FAIL $name: $cl: KLayout found errors in $(basename $c) ($(grep '^errors' $r/klayout.rpt)): not a case only Magic's drc(full) finds"; exit 1; }
  echo "style $cl: $(basename $c .case) with Magic in drc(fast): refused (style drc(fast) read back), Magic 0 errors, KLayout 0"
}

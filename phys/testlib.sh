# Sourced by tests/test_phys_*.sh (run from the repo root, after tests/cells.sh and its gate_cells). Runs case files
# through phys/case.tcl and prints one line: PASS name / FAIL name: reason.
#   phys_run NAME CASE...   a clean case (*_cell.case: the built cell as it is) runs on every cell of GATE_CELLS
#                           (the cells the test's gate applies to), each timed ("time <cell>: N s"); a damaged or
#                           limit case runs on MZ_CASE_CELL, the cell it was drawn on.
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
        echo "PASS $name ($n cases; clean on ${GATE_CELLS:-${PHYS_NAME:-none here}}, damaged on ${MZ_CASE_CELL:-$PHYS_NAME})"
        exit 0
    else
        echo "FAIL $name: $nbad of $n cases wrong, first: $first (see $log)"
        exit 1
    fi
}

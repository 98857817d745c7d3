# Sourced by tests/test_phys_*.sh (run from the repo root). Runs case files through
# phys/case.tcl on the built cell and prints one line: PASS name / FAIL name: reason.
# Another cell or a stand-in: PHYS_NAME, PHYS_GDS, PHYS_LEF, PHYS_LIB (space-separated) in the environment.
PHYS_NAME=${PHYS_NAME:-sky130_mz_ef__cfglat_1}
PHYS_GDS=${PHYS_GDS:-build/cfglat_1/$PHYS_NAME.gds}
if [ -z "$PHYS_LEF" ]; then
    PHYS_LEF=build/cfglat_1/$PHYS_NAME.lef
    [ -f views/$PHYS_NAME.lef ] && PHYS_LEF="$PHYS_LEF views/$PHYS_NAME.lef"
fi
# the committed Liberty files (the lefpins gate compares the LEF's pins with them)
PHYS_LIB=${PHYS_LIB:-$(ls views/*.lib 2>/dev/null | tr '\n' ' ')}
PHYS_CASES=build/phys/cases
mkdir -p $PHYS_CASES

# phys_run NAME CASE...: every case must behave as its file says
phys_run() {
    local name=$1 c out n=0 nbad=0 first=""
    shift
    local log=$PHYS_CASES/$name.log
    : > $log
    # the inputs are the lead's layout outputs: build them when missing
    local f
    for f in $PHYS_GDS $PHYS_LEF; do
        if [ ! -f "$f" ]; then
            make -s layout >> $log 2>&1
            break
        fi
    done
    for f in $PHYS_GDS $PHYS_LEF; do
        if [ ! -f "$f" ]; then
            echo "FAIL $name: no $f (make layout did not make it; see $log)"
            exit 1
        fi
    done
    for c in "$@"; do
        n=$((n + 1))
        out=$(tclsh phys/case.tcl -case $c -name $PHYS_NAME -gds $PHYS_GDS -lef "$PHYS_LEF" -lib "$PHYS_LIB" -work $PHYS_CASES 2>&1)
        echo "$out" >> $log
        case "$out" in
            ok*) ;;
            *) nbad=$((nbad + 1)); [ -z "$first" ] && first=$(echo "$out" | tail -n 1) ;;
        esac
    done
    if [ $n -eq 0 ]; then
        echo "FAIL $name: no cases"
        exit 1
    elif [ $nbad -eq 0 ]; then
        echo "PASS $name ($n cases)"
        exit 0
    else
        echo "FAIL $name: $nbad of $n cases wrong, first: $first (see $log)"
        exit 1
    fi
}

#!/bin/bash
# tests/test_sim_coupling.sh: the coupling flip threshold (sim/coupling.tcl, `make coupling`). Run from the repo root.
#   regen    for every cell the study applies to (class latch, tests/cells.sh): the committed cells/<cell>/coupling.rpt
#            (whose BOUND the block gate reads) = the regenerated one: every table row, the BOUND and the WORST line equal
# On MZ_CASE_CELL (cfglat_1, the cell the cases were drawn on):
#   bound0   the committed report through the same edit, unchanged    -> equal (the edit itself changes nothing)
#   bound2   the committed report with its BOUND raised by 2 %        -> caught by the comparison
#   row1     the committed report with one figure one step (0.0625 fF) higher -> caught
#   lo / hi  the smallest threshold's case simulated alone (no .control loop) at the last holding Cc -> held,
#            at the first flipping Cc -> flipped
name=sim_coupling
BUILD=${BUILD:-build}
. tests/cells.sh
CC=$MZ_CASE_CELL
NET=$BUILD/$CC/${MZ_LIB}__$CC.pex.spice
T=$BUILD/$CC/cpl/test
LOG=$T/test.log
COMMITTED=cells/$CC/coupling.rpt
RPT=$BUILD/$CC/coupling.rpt
. sim/testlib.sh

# the lines that carry figures: table rows (corner name first), BOUND, WORST
figures() { grep -E '^(BOUND|WORST|[a-z]{2}_[n0-9]+C_[0-9]v[0-9]+ )' "$1"; }
same() { diff <(figures "$1") <(figures "$2") > /dev/null; }
gate_cells $name latch latch
for c in $GATE_CELLS; do
  TIMED_LOG=$LOG timed $c make --no-print-directory -s coupling CELL=$c || fail "make coupling CELL=$c failed (see $LOG)"
  r=$BUILD/$c/coupling.rpt
  [ -s $r ] || fail "make coupling left no $r"
  [ -n "$(figures $r)" ] || fail "no figures in $r"
  same cells/$c/coupling.rpt $r || fail "committed cells/$c/coupling.rpt differs from the regenerated $r (make coupling-commit CELL=$c after a change): $(diff <(figures cells/$c/coupling.rpt) <(figures $r) | head -n 3 | paste -sd' ' -)"
  echo "ok $c: $(grep ^BOUND $r | cut -d' ' -f1-3) (committed = regenerated)"
done
[[ " $GATE_CELLS " == *" $CC "* ]] || fail "the case cell $CC was not run"

# edit one figure in place (spacing kept): bump FILE LINE_REGEX FIELD EXPR(x) -> stdout
bump() { awk -v re="$2" -v k="$3" -v e="$4" 'done == 0 && $0 ~ re {
    n = split($0, f, / +/); x = f[k]; y = (e == "pct2") ? sprintf("%.2f", x * 1.02) : (e == "step") ? sprintf("%.2f", x + 0.0625) : x
    i = index($0, " " x " "); $0 = substr($0, 1, i) y substr($0, i + 1 + length(x)); done = 1 } { print }' "$1"; }
bump $COMMITTED '^BOUND' 2 same > $T/bound0.rpt
same $T/bound0.rpt $RPT || fail "bound0: the unedited copy (same edit path) was not equal"
bump $COMMITTED '^BOUND' 2 pct2 > $T/bound2.rpt
same $T/bound2.rpt $RPT && fail "bound2: a BOUND 2 % high was not caught"
echo "caught bound2: $(grep ^BOUND $T/bound2.rpt | cut -d' ' -f1-3) against $(grep ^BOUND $RPT | cut -d' ' -f1-3)"
bump $COMMITTED '^[a-z][a-z]_[n0-9]+C_' 4 step > $T/row1.rpt
same $T/row1.rpt $RPT && fail "row1: a figure one step high was not caught"
echo "caught row1: $(diff <(figures $COMMITTED) <(figures $T/row1.rpt) | grep '^>' | head -n 1)"

# the limit: WORST corner stored node edge slew other lo LO hi HI
read -r _ corner stored node edge slew other _ lo _ hi < <(grep '^WORST' $RPT)
[ -n "$hi" ] || fail "no WORST line in $RPT"
one() { tclsh sim/coupling.tcl -cell $CC -netlist $NET -run $T/run -check "$corner $stored $node $edge $slew $other" -cc "$1" 2>> $LOG | grep '^CHECK'; }
got=$(one $lo); [ "${got#CHECK }" != "$got" ] || fail "lo: no result (see $LOG)"
case "$got" in "CHECK held"*) echo "lo $lo fF: $got" ;; *) fail "lo ($corner Q=$stored $edge on $node, $lo fF): $got, want held" ;; esac
got=$(one $hi)
case "$got" in "CHECK flipped"*) echo "hi $hi fF: $got" ;; *) fail "hi ($corner Q=$stored $edge on $node, $hi fF): $got, want flipped" ;; esac
echo "PASS $name: $(grep ^BOUND $RPT | cut -d' ' -f1-3) (committed = regenerated); $corner Q=$stored $edge on $node slew $slew other $other holds at $lo fF, flips at $hi fF"

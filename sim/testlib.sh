# Sourced by tests/test_sim_*.sh (with name, NET, T, LOG and CC, the cell of NET, set): a fresh log, fail(), and the
# inputs every sim test needs: the flat models (a no-op when up to date) and, in a fresh tree, the extracted netlist.
mkdir -p $T
: > $LOG
fail() { echo "FAIL $name: $*"; exit 1; }
make --no-print-directory -s models >> $LOG 2>&1 || fail "make models failed (see $LOG)"
[ -f "$NET" ] || make --no-print-directory -s layout CELL=$CC >> $LOG 2>&1 || fail "make layout failed (see $LOG)"
[ -f "$NET" ] || fail "no extracted netlist $NET after make layout"

# tests/cells.sh: sourced by the tests that run a gate per cell (from the repo root).
#
# The cells are the Makefile's: every cells/<cell>/cell.tcl. The rule for a gate and a cell's class:
#   - the gate APPLIES to some classes by nature (a write-fight or a storage-node coupling study to latches only; a
#     Liberty, its checks and the vector simulation to every class but physical; layout gates to every class);
#     a cell of another class is skipped with a line "n/a <cell>: class <class> (...)", never a failure;
#   - the gate HANDLES the classes its scripts implement today; a cell it applies to but does not handle FAILS
#     ("class <class> is not handled by this gate yet"): a new class must come with its gate, or the test says so.
# The damaged and limit cases of tests/cases/ were drawn on one cell per set and run on it alone: MZ_CASE_CELL (most),
# MZ_COMB_CASE_CELL, MZ_TS_CASE_CELL / MZ_TRI_CASE_CELL (below), MZ_INUSE_CASE_CELL (tests/test_lib_inuse.sh).
#
#   gate_cells NAME "APPLIES" "HANDLES"   sets GATE_CELLS (the cells to run), prints n/a lines, and prints
#                                          "FAIL NAME: ..." and exits 1 for a cell it applies to but does not handle
#                                          (APPLIES/HANDLES: class names, or "all")
#   cell_class CELL                        its class (cells/desc.tcl)
#   has_lib_cell LIB CELL                  LIB holds CELL's group (else prints FAIL $name: ... and returns 1)
#   timed CELL CMD...                      runs CMD (its output appended to $TIMED_LOG when set), then prints
#                                          "time CELL: N s" (the per-cell figure); returns CMD's exit code
MZ_CASE_CELL=${MZ_CASE_CELL:-cfglat_1}
# the combinational cases (tests/cases/lib/comb_*.cases) were drawn on this one
MZ_COMB_CASE_CELL=${MZ_COMB_CASE_CELL:-tgmux2_1}
# the three-state cases (tests/cases/lib/function_tristate.cases, tests/test_char_tristate.sh) were drawn on this one
MZ_TS_CASE_CELL=${MZ_TS_CASE_CELL:-sbbuf_2}
# the three-state indep cases (tests/cases/lib/tristate_*.cases) and the vector simulation's three-state damaged copies
MZ_TRI_CASE_CELL=${MZ_TRI_CASE_CELL:-$MZ_TS_CASE_CELL}
# the folder of the Liberty views the indep gates read (mk/indep.mk INDEP_VIEWS; a developer points it at whole
# libraries holding a cell whose characterisation has not landed yet)
export INDEP_VIEWS=${INDEP_VIEWS:-views}
MZ_LIB=${MZ_LIB:-sky130_mz_ef}
# make jobs of the gates that run simulations (one ngspice thread each): the cores this machine has (nproc obeys
# OMP_NUM_THREADS / OMP_THREAD_LIMIT, which the Makefile sets to 1 for ngspice: ask without them)
MZ_JOBS=${MZ_JOBS:-$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)}
MZ_CELLS=$(ls cells/*/cell.tcl 2>/dev/null | sed 's|^cells/\([^/]*\)/cell.tcl$|\1|' | sort | tr '\n' ' ')
MZ_ALL_CLASSES="combinational latch three_state physical"

cell_class() { tclsh cells/desc.tcl "$1" class; }

# has_lib_cell LIB CELL: the Liberty LIB holds a group cell ("<lib>__CELL"), else a FAIL line naming it
has_lib_cell() {
  grep -q "cell *( *\"\?${MZ_LIB}__$2\"\? *)" "$1" && return 0
  echo "FAIL $name: $1 holds no cell ${MZ_LIB}__$2 (its Liberty has not landed: char/ must characterise it)"; return 1
}

gate_cells() {
  local name=$1 applies=$2 handles=$3 c k
  [ "$applies" = all ] && applies=$MZ_ALL_CLASSES
  [ "$handles" = all ] && handles=$MZ_ALL_CLASSES
  GATE_CELLS=""
  [ -n "$MZ_CELLS" ] || { echo "FAIL $name: no cells (cells/*/cell.tcl)"; exit 1; }
  for c in $MZ_CELLS; do
    k=$(cell_class $c) || { echo "FAIL $name: $c: $k"; exit 1; }
    if [[ " $applies " != *" $k "* ]]; then
      echo "n/a $c: class $k (this gate applies to: $applies)"
    elif [[ " $handles " != *" $k "* ]]; then
      echo "FAIL $name: $c: class $k is not handled by this gate yet (handled: $handles)"; exit 1
    else
      GATE_CELLS="$GATE_CELLS $c"
    fi
  done
  GATE_CELLS=${GATE_CELLS# }
  [ -n "$GATE_CELLS" ] || echo "n/a: no cell of the classes this gate applies to ($applies)"
}

timed() {
  local c=$1 t0 rc
  shift
  t0=$(date +%s)
  if [ -n "${TIMED_LOG:-}" ]; then "$@" >> "$TIMED_LOG" 2>&1; else "$@"; fi; rc=$?
  echo "time $c: $(( $(date +%s) - t0 )) s"
  return $rc
}

# case_lib LIB CELL OUT: OUT = LIB with only the cell CELL (<lib>__<cell>): the library's text before its first cell,
# then CELL's group as written, then the closing brace (the slicing of indep/liberty.tcl's lib::read), so that the
# perturbation cases and text readers (which take a Liberty's first cell) see the case cell whatever else the library
# holds
case_lib() {
  mkdir -p "$(dirname "$3")"
  tclsh <(cat <<'TCL'
source indep/liberty.tcl
lassign $argv in cell out
set f [open $in]; set t [read $f]; close $f
if {![regexp -indices {\n\s*cell\s*\(} $t m]} { puts stderr "case_lib: no cell in $in"; exit 1 }
set head [string range $t 0 [lindex $m 0]]
if {![regexp -indices "\\n\\s*cell\\s*\\(\\s*\"?$cell\"?\\s*\\)" $t m]} { puts stderr "case_lib: no cell $cell in $in"; exit 1 }
set end [lib::brace_end $t [string first "\{" $t [lindex $m 1]]]
set f [open $out w]; puts -nonewline $f "$head[string range $t [expr {[lindex $m 0] + 1}] $end]\n\}\n"; close $f
TCL
) "$1" "$2" "$3"
}

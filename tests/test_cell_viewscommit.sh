#!/usr/bin/env bash
# tests/test_cell_viewscommit.sh: `make views-commit` (the top Makefile; README, "Set up") refreshes every committed file
# that a gate compares with a regenerated one, every cell by its class. The committed generated files: every tracked
# file of views/ (LEF, Liberty, Verilog), every tracked report cells/<cell>/*.rpt, and every tracked file but a script
# whose first five lines carry a generator's mark (MARK below: peer.md, the tile netlists, the sweep records). Each
# must be written by `make -n views-commit` (a `cp` destination or an `-out` file of the commands it prints), or be a
# record that no gate compares (NOT_COMPARED below, each with what refreshes it; one that a test names is refused: a
# gate may compare it). Cases that must fail: the committed list with a made-up report cells/<latch>/newstudy.rpt (a
# newly compared report left out of views-commit); the dry run with the coupling-commit commands dropped (coupling.rpt
# left stale, issue 22). The per-cell targets of class latch only (writefight-commit, coupling-commit, writefight,
# coupling) are refused for a cell of each other class before any goal runs: `make lef-commit peer writefight-commit
# CELL=<cell>` exits 2 with the message and touches no file under views/ or cells/. make -n only: a few seconds.
set -u
cd "$(dirname "$0")/.."
name=test_cell_viewscommit
. tests/cells.sh
W=build/tests/viewscommit; rm -rf "$W"; mkdir -p "$W"
fail() { echo "FAIL $name: $1"; exit 1; }
git rev-parse --is-inside-work-tree > /dev/null 2>&1 || fail "not a git work tree: the committed files are git's tracked files"
# records no gate compares, and what refreshes them (globs)
NOT_COMPARED=(
  "flow/tile/tile_sweep_*.md"        # the ORFS utilisation sweeps' records (make tile-sweep-commit: one ORFS run a point)
  "tests/cases/tile/*_nl4_ns16.v"    # the NL=4 tiles that sweep ran on (make tile-verilog TILE_NL=4 TILE_NS=16);
                                     # test_block_tilefunc compares the TILE_NL, TILE_NS (2, 8) ones
)
not_compared() { local g; for g in "${NOT_COMPARED[@]}"; do [[ $1 == $g ]] && return 0; done; return 1; }

# the committed generated files; MARK: what a generator writes in a file's first lines
MARK='do not edit|(generated|written) by `make'
git ls-files | while read -r f; do
  case $f in views/*|cells/*/*.rpt) echo "$f"; continue ;; *.sh|*.tcl|*.py|*.mk|Makefile) continue ;; esac
  [ -f "$f" ] && head -n 5 "$f" | grep -qiE "$MARK" && echo "$f"
done | sort -u > "$W/committed.txt"
[ -s "$W/committed.txt" ] || fail "no committed generated file found"
# the files a dry run writes: cp destinations (DIR/: each source's name in DIR) and -out files
writes() { awk '
  /^[ \t]*cp / { n = split($0, w, /[ \t]+/); s = (w[1] == "") ? 3 : 2; d = w[n]
    for (i = s; i < n; i++) if (w[i] !~ /^-/) { if (d ~ /\/$/) { b = w[i]; sub(/.*\//, "", b); print d b } else print d } }
  { n = split($0, w, /[ \t]+/); for (i = 1; i < n; i++) if (w[i] == "-out") print w[i + 1] }' "$1" | sed 's|^\./||' | sort -u; }
# check COMMITTED DRYRUN: prints "missing F" per committed file neither written nor a record no gate compares
check() {
  local f bad=0
  writes "$2" > "$2.writes"
  while read -r f; do
    grep -qxF "$f" "$2.writes" && continue
    not_compared "$f" && continue
    echo "missing $f"; bad=1
  done < "$1"
  return $bad
}

t0=$(date +%s)
make --no-print-directory -n views-commit > "$W/dry.txt" 2> "$W/dry.err" || fail "make -n views-commit: $(tail -n 2 "$W/dry.err" | paste -sd' ' -)"
# a step run on a cell of a class it refuses prints its refusal even in a dry run (make -n prints the recipe)
grep -q 'class latch only\|nothing was written' "$W/dry.txt" && fail "make -n views-commit runs a step on a cell of a class it refuses: $(grep -m1 'class latch only' "$W/dry.txt" | cut -c1-120)"
out=$(check "$W/committed.txt" "$W/dry.txt") || fail "not refreshed by make views-commit: $(echo "$out" | sed 's/^missing //' | paste -sd' ' -)"
nw=0; nn=0
while read -r f; do
  if grep -qxF "$f" "$W/dry.txt.writes"; then nw=$((nw + 1)); else nn=$((nn + 1))
    b=$(basename "$f"); t=$(grep -lF "$b" tests/*.sh | head -n 1)
    [ -z "$t" ] || fail "$f is listed as compared by no gate, but $t names it: refresh it in views-commit"
    echo "not compared by a gate: $f"
  fi
done < "$W/committed.txt"
echo "refreshed by make views-commit: $nw committed files ($(( $(date +%s) - t0 )) s for the dry run)"
grep -q 'make views-commit' README.md || fail "README.md does not name make views-commit"

# cases: a newly compared report left out; coupling.rpt left out
LATCH=$(for c in $MZ_CELLS; do [ "$(cell_class $c)" = latch ] && echo $c; done | head -n 1)
[ -n "$LATCH" ] || fail "no latch cell for the cases"
{ cat "$W/committed.txt"; echo "cells/$LATCH/newstudy.rpt"; } > "$W/newstudy.txt"
out=$(check "$W/newstudy.txt" "$W/dry.txt") && fail "newstudy: a committed report that views-commit does not write passed"
[ "$out" = "missing cells/$LATCH/newstudy.rpt" ] || fail "newstudy: '$out', want 'missing cells/$LATCH/newstudy.rpt'"
echo "caught newstudy: $out"
grep -v 'coupling' "$W/dry.txt" > "$W/nocoupling.txt"
out=$(check "$W/committed.txt" "$W/nocoupling.txt") && fail "nocoupling: a views-commit without coupling-commit passed"
[ "$out" = "missing cells/$LATCH/coupling.rpt" ] || fail "nocoupling: '$out', want 'missing cells/$LATCH/coupling.rpt'"
echo "caught nocoupling: $out"

# the latch-only targets on a cell of each other class: refused before any goal runs
n=0
touch "$W/stamp"; sleep 1
for k in combinational three_state; do
  c=$(for x in $MZ_CELLS; do [ "$(cell_class $x)" = $k ] && echo $x; done | head -n 1)
  [ -n "$c" ] || { echo "n/a class $k: no cell"; continue; }
  for goals in "lef-commit peer writefight-commit" "coupling-commit" "writefight" "coupling"; do
    make --no-print-directory $goals CELL=$c > "$W/refuse.out" 2>&1; rc=$?
    [ $rc -eq 2 ] || fail "make $goals CELL=$c ($k): exit $rc, want 2"
    grep -q "class latch only" "$W/refuse.out" || fail "make $goals CELL=$c: no refusal message: $(head -n 1 "$W/refuse.out")"
    touched=$(find views cells -newer "$W/stamp" -type f | head -n 3 | paste -sd' ' -)
    [ -z "$touched" ] || fail "make $goals CELL=$c ($k) wrote $touched before it was refused"
    n=$((n + 1))
  done
  echo "refused for $c ($k): $(head -n 1 "$W/refuse.out" | cut -c1-110)"
done
[ $n -gt 0 ] || fail "no cell of another class than latch to refuse"
echo "PASS $name: make views-commit writes every committed file a gate compares ($nw; $nn records no gate compares); a report left out caught (newstudy, nocoupling); the latch-only targets refused before any goal on $n goal lists"

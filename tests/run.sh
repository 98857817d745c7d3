#!/usr/bin/env bash
# Run every sign-off gate in CI order: central cells, the routed block, sequential cells with
# their Liberty arcs, more cells. Each test prints PASS/FAIL (and the gates that run per cell their
# "time <cell>: N s" lines, echoed under the test's line); the summary line counts them;
# the unmet list is printed last. Exit non-zero if any test failed.
#
# A test passes only when all three hold: it exits 0, it prints no line starting with FAIL, and
# it prints at least one line starting with PASS (a test that prints nothing has proven nothing).
# Its output goes to a file and its exit status is taken from the command itself, never through
# a pipe (tests/test_runner_self.sh runs this script on tests that break each rule).
#
#   tests/run.sh                 every stage below
#   MZ_TESTS_DIR=DIR tests/run.sh   the tests of DIR instead (the runner's own tests use this)
set -u
cd "$(dirname "$0")/.."
dir=${MZ_TESTS_DIR:-tests}
stages=(
  "cells:test_runner_ test_cell_ test_phys_ test_sim_"
  "block:test_block_"
  "liberty:test_char_ test_lib_"
  "more-cells:test_more_"
)
out_dir=${MZ_TESTS_OUT:-build/tests}
mkdir -p "$out_dir"
pass=0; fail=0; failed=()
t_all=$(date +%s)
for st in "${stages[@]}"; do
  name=${st%%:*}; prefixes=${st#*:}
  t0=$(date +%s)
  echo "== stage $name"
  for p in $prefixes; do
    for t in "$dir"/${p}*.sh; do
      [ -e "$t" ] || continue
      n=$(basename "$t" .sh); log=$out_dir/$n.out; t1=$(date +%s)
      bash "$t" > "$log" 2>&1; rc=$?
      why=""
      [ $rc -eq 0 ] || why="exit $rc"
      grep -qE '^FAIL' "$log" && why="${why:+$why, }printed FAIL"
      grep -qE '^PASS' "$log" || why="${why:+$why, }printed no PASS line"
      last=$(grep -E '^(PASS|FAIL)' "$log" | tail -n 1)
      dt=$(( $(date +%s) - t1 ))
      # the per-cell times a gate prints (tests/cells.sh: "time <cell>: N s")
      if [ -z "$why" ]; then pass=$((pass+1)); echo "$last  [${dt} s]"; grep -E '^time ' "$log" | sed 's/^/    /'
      else fail=$((fail+1)); failed+=("$n")
        echo "FAIL $n: $why  [${dt} s]"
        grep -E '^FAIL' "$log" | head -n 5 | sed 's/^/    /'
        tail -n 8 "$log" | sed 's/^/    | /'
      fi
    done
  done
  echo "== stage $name: $(( $(date +%s) - t0 )) s"
done
[ -n "${MZ_TESTS_DIR:-}" ] || make --no-print-directory unmet
[ ${#failed[@]} -eq 0 ] || echo "failed: ${failed[*]}"
echo "tests: $(( $(date +%s) - t_all )) s"
echo "$pass passed, $fail failed"
[ $fail -eq 0 ]

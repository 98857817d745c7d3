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
# Each test's line ends with its wall time and its CPU time (user + sys of everything it ran and waited for), each
# stage's with both summed: the CPU seconds, not the wall time of a machine with more cores, tell what a 2-core
# machine will take.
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
# cpu_read: CPU = CPU seconds (user + sys) of the children this shell has waited for (bash's `times`, second line;
# `times` must run in this shell, not in a command substitution's subshell, which starts from zero)
cpu_tmp=$out_dir/.times.$$
cpu_read() { times > "$cpu_tmp"; CPU=$(awk 'NR == 2 { s = 0; for (i = 1; i <= 2; i++) { split($i, a, /[ms]/); s += a[1] * 60 + a[2] } printf "%d", s }' "$cpu_tmp"); }
cpu_read; cpu_all=$CPU
for st in "${stages[@]}"; do
  name=${st%%:*}; prefixes=${st#*:}
  t0=$(date +%s); cpu_read; c0=$CPU
  echo "== stage $name"
  for p in $prefixes; do
    for t in "$dir"/${p}*.sh; do
      [ -e "$t" ] || continue
      n=$(basename "$t" .sh); log=$out_dir/$n.out; t1=$(date +%s); cpu_read; c1=$CPU
      bash "$t" > "$log" 2>&1; rc=$?
      cpu_read; cpu=$(( CPU - c1 ))
      why=""
      [ $rc -eq 0 ] || why="exit $rc"
      grep -qE '^FAIL' "$log" && why="${why:+$why, }printed FAIL"
      grep -qE '^PASS' "$log" || why="${why:+$why, }printed no PASS line"
      last=$(grep -E '^(PASS|FAIL)' "$log" | tail -n 1)
      dt=$(( $(date +%s) - t1 ))
      # the per-cell times a gate prints (tests/cells.sh: "time <cell>: N s")
      if [ -z "$why" ]; then pass=$((pass+1)); echo "$last  [${dt} s, ${cpu} cpu-s]"; grep -E '^time ' "$log" | sed 's/^/    /'
      else fail=$((fail+1)); failed+=("$n")
        echo "FAIL $n: $why  [${dt} s, ${cpu} cpu-s]"
        grep -E '^FAIL' "$log" | head -n 5 | sed 's/^/    /'
        tail -n 8 "$log" | sed 's/^/    | /'
      fi
    done
  done
  cpu_read; echo "== stage $name: $(( $(date +%s) - t0 )) s, $(( CPU - c0 )) cpu-s"
done
[ -n "${MZ_TESTS_DIR:-}" ] || make --no-print-directory unmet
[ ${#failed[@]} -eq 0 ] || echo "failed: ${failed[*]}"
cpu_read; rm -f "$cpu_tmp"; echo "tests: $(( $(date +%s) - t_all )) s, $(( CPU - cpu_all )) cpu-s"
echo "$pass passed, $fail failed"
[ $fail -eq 0 ]

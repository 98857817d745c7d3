#!/usr/bin/env bash
# Run every sign-off gate in CI order: central cells, the routed block, sequential cells with
# their Liberty arcs, more cells. Each test prints PASS/FAIL; the summary line counts them;
# the unmet list is printed last. Exit non-zero if any test failed.
set -u
cd "$(dirname "$0")/.."
stages=(
  "cells:test_cell_ test_phys_ test_sim_"
  "block:test_block_"
  "liberty:test_char_ test_lib_"
  "more-cells:test_more_"
)
pass=0; fail=0; failed=()
for st in "${stages[@]}"; do
  name=${st%%:*}; prefixes=${st#*:}
  t0=$(date +%s)
  echo "== stage $name"
  for p in $prefixes; do
    for t in tests/${p}*.sh; do
      [ -e "$t" ] || continue
      line=$(bash "$t" 2>&1 | tail -n 40); rc=${PIPESTATUS[0]}
      last=$(echo "$line" | grep -E '^(PASS|FAIL)' | tail -n 1)
      if [ $rc -eq 0 ]; then pass=$((pass+1)); echo "${last:-PASS $(basename $t .sh)}"
      else fail=$((fail+1)); failed+=("$t"); echo "${last:-FAIL $(basename $t .sh): exit $rc}"; echo "$line" | tail -n 8 | sed 's/^/    /'; fi
    done
  done
  echo "== stage $name: $(( $(date +%s) - t0 )) s"
done
make --no-print-directory unmet
echo "tests: $pass passed, $fail failed"
[ $fail -eq 0 ]

#!/usr/bin/env bash
# The test runner (tests/run.sh) tested on tests of its own (tests/cases/runner/<case>/):
# `make test` (tests/run.sh) run on tests of its own: a test that exits 1 (though it prints PASS), one that prints FAIL and exits 0, one that prints
# nothing, one whose failure went through a pipe: each must make the runner exit non-zero and
# count it failed. A test that exits 0 and prints PASS must pass.
set -u
cd "$(dirname "$0")/.."
name=runner_self
t=$(mktemp -d); trap 'rm -rf $t' EXIT
s=0
for c in exit1 fail0 silent failpass; do
  out=$(MZ_TESTS_DIR=tests/cases/runner/$c MZ_TESTS_OUT=$t/$c make --no-print-directory test 2>&1); rc=$?
  if [ $rc -ne 0 ] && grep -qx '0 passed, 1 failed' <<<"$out"; then echo "caught $c: exit $rc, $(grep -m1 '^FAIL' <<<"$out")"
  else echo "FAIL $name: case $c was not counted failed (exit $rc)"; echo "$out" | tail -n 5; s=1; fi
done
out=$(MZ_TESTS_DIR=tests/cases/runner/pass MZ_TESTS_OUT=$t/pass make --no-print-directory test 2>&1); rc=$?
if [ $rc -eq 0 ] && grep -qx '1 passed, 0 failed' <<<"$out"; then echo "passed pass: exit 0"
else echo "FAIL $name: a passing test was not counted passed (exit $rc)"; echo "$out" | tail -n 5; s=1; fi
[ $s = 0 ] && echo "PASS $name"
exit $s

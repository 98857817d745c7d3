# Sourced by tests/test_block_*.sh (run from the repo root): shared paths and helpers.
BLK=build/block
BLK_RES=$BLK/results/sky130hs/mz_cfg4x4/base
BLK_LOGS=$BLK/logs/sky130hs/mz_cfg4x4/base
BLK_T=$BLK/tests
PY=${PYTHON_EXE:-python3}
mkdir -p $BLK_T
fail() { echo "FAIL $name: $*"; exit 1; }
# blk_make TARGET: make it (quietly, log in build/block/tests/); fails the test with the report's verdict
blk_make() {
  local rpt=$2
  if ! make --no-print-directory "$1" > $BLK_T/$name.make.log 2>&1; then
    fail "make $1: $( (grep -h '^FAIL' $rpt 2>/dev/null || tail -n 3 $BLK_T/$name.make.log) | tail -n 1)"
  fi
}
# case_expect FILE: the "expect PASS|FAIL" of a case file
case_expect() { sed -n 's/^expect[[:space:]]\{1,\}\(PASS\|FAIL\).*/\1/p' "$1" | head -n 1; }

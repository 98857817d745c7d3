#!/usr/bin/env bash
# An unknown kit is refused as "nokit:" with a non-zero exit and nothing written;
# an unknown cell and an unsupported drive get clear errors too. A known kit is not refused.
# Kit names: only the made-up name nokit (no other process or kit is named in this project).
set -u
t=$(mktemp -d); trap 'rm -rf $t' EXIT
fail() { echo "FAIL cell_nokit: $*"; exit 1; }
out=$(make --no-print-directory PDK=nokit BUILD=$t/b layout 2>&1); rc=$?
[ $rc -ne 0 ] || fail "unknown kit exited 0"
[[ "$out" == nokit:* ]] || fail "message does not start with nokit: ($out)"
[ ! -e $t/b ] || fail "unknown kit wrote $t/b"
out=$(make --no-print-directory PDK=nokit BUILD=$t/b 2>&1); [ $? -ne 0 ] && [[ "$out" == nokit:* ]] || fail "nokit with the default goal not refused"
for c in nosuchcell_1 cfglat_r_1 cfglatx_1; do
  out=$(make --no-print-directory CELL=$c BUILD=$t/b layout 2>&1); [ $? -ne 0 ] && [[ "$out" == "unknown cell:"* ]] || fail "unknown cell $c: $out"
done
out=$(make --no-print-directory CELL=cfglat_2 BUILD=$t/b layout 2>&1); [ $? -ne 0 ] && [[ "$out" == "unsupported drive:"* ]] || fail "unsupported drive: $out"
[ ! -e $t/b ] || fail "a refused run wrote $t/b"
make --no-print-directory -n PDK=sky130A layout >/dev/null 2>&1 || fail "the known kit sky130A was refused"
echo "PASS cell_nokit"

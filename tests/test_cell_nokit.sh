#!/usr/bin/env bash
# An unknown kit is refused as "nokit:" with a non-zero exit and nothing written;
# an unknown cell and an unsupported drive get clear errors too. A known kit is not refused.
set -u
t=$(mktemp -d); trap 'rm -rf $t' EXIT
fail() { echo "FAIL cell_nokit: $*"; exit 1; }
out=$(make --no-print-directory PDK=gf180mcuD BUILD=$t/b layout 2>&1); rc=$?
[ $rc -ne 0 ] || fail "unknown kit exited 0"
[[ "$out" == nokit:* ]] || fail "message does not start with nokit: ($out)"
[ ! -e $t/b ] || fail "unknown kit wrote $t/b"
out=$(make --no-print-directory PDK=sky130B BUILD=$t/b 2>&1); [ $? -ne 0 ] && [[ "$out" == nokit:* ]] || fail "sky130B (a kit we do not know yet) not refused"
out=$(make --no-print-directory CELL=nosuchcell_1 BUILD=$t/b layout 2>&1); [ $? -ne 0 ] && [[ "$out" == "unknown cell:"* ]] || fail "unknown cell: $out"
out=$(make --no-print-directory CELL=cfglat_2 BUILD=$t/b layout 2>&1); [ $? -ne 0 ] && [[ "$out" == "unsupported drive:"* ]] || fail "unsupported drive: $out"
[ ! -e $t/b ] || fail "a refused run wrote $t/b"
make --no-print-directory -n PDK=sky130A layout >/dev/null 2>&1 || fail "the known kit sky130A was refused"
echo "PASS cell_nokit"

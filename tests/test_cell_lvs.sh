#!/usr/bin/env bash
# netgen LVS of the extracted layout against the hand schematic: unique match, pins included;
# and every damaged copy in tests/cases/lvs/ (contact removed, BL/WL swapped, inner node cut) fails.
set -u
make --no-print-directory lvs > /dev/null 2>&1 || { echo "FAIL cell_lvs: $(cat build/cfglat_1/lvs.rpt 2>/dev/null | head -3)"; exit 1; }
out=$(make --no-print-directory lvs-damaged 2>&1) || { echo "FAIL cell_lvs: damaged copy not caught: $(echo "$out" | grep FAIL)"; exit 1; }
n=$(echo "$out" | grep -c '^caught'); [ $n -ge 3 ] || { echo "FAIL cell_lvs: only $n damaged copies ran"; exit 1; }
echo "PASS cell_lvs (match; $n damaged copies caught)"

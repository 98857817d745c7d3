#!/usr/bin/env bash
# The committed LEF equals the regenerated one; a committed copy that differs by 5 nm in one rect is caught.
set -u
make --no-print-directory lefdiff > /dev/null 2>&1 || { echo "FAIL cell_lefdiff: committed LEF differs from regenerated"; exit 1; }
t=$(mktemp -d); trap 'rm -rf $t' EXIT
sed '0,/RECT 0.085 1.195/s//RECT 0.090 1.195/' views/sky130_mz_ef__cfglat_1.lef > $t/edited.lef
cmp -s $t/edited.lef views/sky130_mz_ef__cfglat_1.lef && { echo "FAIL cell_lefdiff: the edit did not apply"; exit 1; }
make --no-print-directory lefdiff LEF_COMMITTED=$t/edited.lef > /dev/null 2>&1 && { echo "FAIL cell_lefdiff: a 5 nm edit of the committed LEF was not caught"; exit 1; }
echo "PASS cell_lefdiff"

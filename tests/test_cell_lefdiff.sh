#!/usr/bin/env bash
# The committed LEF of every cell equals the regenerated one; a committed copy of MZ_CASE_CELL's (cfglat_1, whose
# LEF has the rect edited) that differs by 5 nm in one rect is caught.
set -u
cd "$(dirname "$0")/.." || exit 1
name=cell_lefdiff
. tests/cells.sh
gate_cells $name all all
for c in $GATE_CELLS; do
  t0=$(date +%s)
  make --no-print-directory lefdiff CELL=$c > /dev/null 2>&1 || { echo "FAIL $name: $c: committed LEF differs from regenerated (make lef-commit CELL=$c)"; exit 1; }
  echo "time $c: $(( $(date +%s) - t0 )) s (committed = regenerated)"
done
t=$(mktemp -d); trap 'rm -rf $t' EXIT
L=views/${MZ_LIB}__$MZ_CASE_CELL.lef
sed '0,/RECT 0.085 1.195/s//RECT 0.090 1.195/' $L > $t/edited.lef
cmp -s $t/edited.lef $L && { echo "FAIL $name: the edit did not apply"; exit 1; }
make --no-print-directory lefdiff CELL=$MZ_CASE_CELL LEF_COMMITTED=$t/edited.lef > /dev/null 2>&1 && { echo "FAIL $name: a 5 nm edit of the committed LEF was not caught"; exit 1; }
echo "caught $MZ_CASE_CELL: a 5 nm edit of one rect of the committed LEF"
echo "PASS $name ($GATE_CELLS)"

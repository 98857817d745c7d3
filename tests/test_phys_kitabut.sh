#!/bin/bash
# Kit abutment array (both DRC tools): every cell (make kitabut: all of them in one array, beside each other) beside
# all 390 cells of the hs platform GDS in all four left/right edge pairings, rows sharing VPWR and VGND: zero errors
# touching our cells; Magic's known kit faults (licon.11 inside decap_8 and dlygate4sd3_1) touch none of our cells
# and are listed and excused by location (the reports must name them). The Magic report gives the style read back
# from Magic, drc(full) (phys/drc.tcl fails a run in another). On MZ_CASE_CELL (cfglat_1, the cell the
# cases were drawn on), beside the hs cells that carry npc up to their edge (a221o_1 a211o_1 a311o_1 nor2_2), npc
# 0.135 (cfglat_1 before the fix) or 0.265 inside the edge fails KLayout's npc.2 (Magic has no npc rule), 0.27
# passes (the built cell); an li1 tab 0.08 from the edge fails both tools' li.3, 0.085 passes.
# Runtime: four cells' array 100-125 s wall (Magic ~100 s on the array's hierarchical copy, KLayout ~50 s on two
# threads, at once; Magic read the flat array for two minutes before it checked it), the cases ~30 s.
# Cases: tests/cases/phys/kitabut_*.case; details: build/phys/cases/test_phys_kitabut.log
cd "$(dirname "$0")/.." || exit 1
. tests/cells.sh
name=test_phys_kitabut
gate_cells $name all all
mkdir -p build/phys/cases
t0=$(date +%s)
make --no-print-directory kitabut > build/phys/cases/$name.make.log 2>&1 \
  || { echo "FAIL $name: make kitabut ($GATE_CELLS): $(grep -h '^drc .*FAIL\|^FAIL' build/lib/kitabut_*.rpt 2>/dev/null | head -n 2 | paste -sd ';' -) (see build/phys/cases/$name.make.log)"; exit 1; }
grep -q '^style drc(full) (read back from Magic' build/lib/kitabut_magic.rpt || { echo "FAIL $name: the Magic report does not give the style read back from Magic as drc(full)"; exit 1; }
for k in decap_8 dlygate4sd3_1; do
  grep -q "in sky130_fd_sc_hs__$k" build/lib/kitabut_magic.rpt || { echo "FAIL $name: the Magic report does not list the kit fault in $k"; exit 1; }
done
echo "time $(echo $GATE_CELLS | tr ' ' ','): $(( $(date +%s) - t0 )) s (make kitabut: every cell in one array, PASS)"
GATE_CELLS="" 
. phys/testlib.sh
phys_run $name tests/cases/phys/kitabut_*.case

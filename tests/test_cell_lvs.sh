#!/usr/bin/env bash
# The cell LVS gate (gen/lvs.sh) for every cell: netgen LVS of the extracted layout against the hand schematic with
# the kit's sky130A_setup.tcl must give a unique match with equivalent pin lists and NO property error (netgen's "Netlists
# match uniquely with property errors." / "Property errors were found." fail it), and the ordered ports of the
# schematic's .subckt line must equal the extracted layout's and the description's (gen/portorder.tcl); then
#   - every damaged copy of the cell's layout in tests/cases/lvs/<cell>/*.tcl fails (each cell needs at least one;
#     cfglat_1's: contact removed, BL/WL swapped, inner node cut; tgmux2_1's and lutmux4_1's port_index_*: two port
#     indices exchanged, which only the port order rule sees);
#   - every damaged schematic in tests/cases/lvs_sch/<cell>/*.spice gets its verdict (each cell needs at least one):
#     each is the committed schematic with one edit and a line "* expect PASS|FAIL device property|FAIL port order";
#     tests/lvs_sch_case.tcl checks that it is one edit away and that its expectation follows from the tolerance the
#     kit's setup gives the device's model, read from the setup itself (today `tolerance {w 0.01} {l 0.01}` for every
#     MOS model: netgen's delta |a - b| / ((a + b) / 2) > 1 % is an error), within 10 % of it: W and L each just past
#     it on both sides (FAIL device property) and just inside it (PASS: the limit is the setup's, not a tighter one),
#     and two ports swapped in the .subckt line on every cell (FAIL port order);
#   - the shared case ../shared/cases/c-lvs-props/run.sh (four damaged schematics caught, every committed schematic
#     without property errors) exits 0; a missing case is a failure.
# Time per cell printed.
set -u
cd "$(dirname "$0")/.." || exit 1
name=cell_lvs
. tests/cells.sh
setup=$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl
gate_cells $name all all
for c in $GATE_CELLS; do
  t0=$(date +%s); top=${MZ_LIB}__$c
  make --no-print-directory lvs CELL=$c > /dev/null 2>&1 || { echo "FAIL $name: $c: $(head -3 build/$c/lvs.rpt 2>/dev/null)"; exit 1; }
  out=$(make --no-print-directory lvs-damaged CELL=$c 2>&1) || { echo "FAIL $name: $c: damaged copy not caught: $(echo "$out" | grep -E 'FAIL|no damaged' | head -n 2)"; exit 1; }
  n=$(echo "$out" | grep -c '^caught'); k=$(ls tests/cases/lvs/$c/*.tcl 2>/dev/null | wc -l)
  [ $n -ge 1 ] && [ $n -eq $k ] || { echo "FAIL $name: $c: $n of $k damaged copies ran"; exit 1; }
  echo "$out" | sed "s/^caught /caught $c /"
  # damaged schematics: the verdict and the rule that failed
  ns=0; np=0
  for f in tests/cases/lvs_sch/$c/*.spice; do
    [ -e "$f" ] || { echo "FAIL $name: $c: no damaged schematic (tests/cases/lvs_sch/$c/*.spice)"; exit 1; }
    kc=$(basename $f .spice); d=build/damaged/$c/sch_$kc; mkdir -p $d
    what=$(tclsh tests/lvs_sch_case.tcl $setup cells/$c/$top.spice $f) || { echo "FAIL $name: $c: case $kc: $what"; exit 1; }
    want=${what##*expect }
    gen/lvs.sh build/$c/$top.lvs.spice $f $top $d/lvs.rpt > /dev/null 2>&1; rc=$?
    got=$(head -n 1 $d/lvs.rpt)
    if [ "$want" = PASS ]; then
      [ $rc -eq 0 ] || { echo "FAIL $name: $c: case $kc ($what): $got; $(grep '^FAIL' $d/lvs.rpt | head -n 2)"; exit 1; }
      echo "passed $c $kc: $what"; np=$((np + 1))
    else
      [ $rc -ne 0 ] || { echo "FAIL $name: $c: case $kc ($what): LVS passed a damaged schematic"; exit 1; }
      [[ "$got" == *"(failed: ${want#FAIL })" ]] || { echo "FAIL $name: $c: case $kc ($what): failed for another rule: $got"; exit 1; }
      echo "caught $c $kc: $what: $(sed -n 2p $d/lvs.rpt | cut -c1-200)"; ns=$((ns + 1))
    fi
  done
  echo "time $c: $(( $(date +%s) - t0 )) s (match; $n damaged copies caught; $ns damaged schematics caught, $np within the tolerance passed)"
done
# a case that does not apply is a failure of the gate, not a catch
out=$(make --no-print-directory lvs-damaged CELL=tgmux2_1 LVS_CASE_DIR=tests/cases/lvs_noapply/tgmux2_1 2>&1) \
  && { echo "FAIL $name: a case that does not apply passed the gate"; exit 1; }
echo "$out" | grep -q "did not apply" || { echo "FAIL $name: a case that does not apply was not reported as such"; exit 1; }
echo "caught no_such_label: the gate fails a damaged copy that did not apply"
# the shared case (issue 13): it must be there and pass; it ends by re-running `make lvs` on every committed schematic
shared=../shared/cases/c-lvs-props/run.sh
[ -f $shared ] || { echo "FAIL $name: the shared case $shared is missing"; exit 1; }
out=$(bash $shared 2>&1); rc=$?
echo "$out" | sed 's/^/  /'
[ $rc -eq 0 ] && ! echo "$out" | grep -q '^MISS' || { echo "FAIL $name: $shared: exit $rc: $(echo "$out" | grep '^MISS' | head -n 3 | paste -sd';' -)"; exit 1; }
nc=$(echo "$out" | grep -c '^caught'); nok=$(echo "$out" | grep -c '^ok')
[ $nc -eq 4 ] && [ $nok -eq $(echo $MZ_CELLS | wc -w) ] || { echo "FAIL $name: $shared: $nc caught (4 expected), $nok cells ok"; exit 1; }
echo "PASS cell_lvs ($GATE_CELLS: match, no property error, one port order; damaged layouts and schematics caught; c-lvs-props: $nc caught, $nok cells ok)"

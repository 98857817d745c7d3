#!/bin/bash
# tests/test_sim_vecsim.sh: the vector-simulation gate (sim/vecsim.tcl) on the extracted netlist, damaged copies
# of it and samples placed on Q's edge. Run from the repo root. Cases:
#   real      every cell the gate applies to (tests/cells.sh: every class but physical; it handles combinational,
#             latch and three_state): the extracted netlist, every corner of spec/corners.tcl, 5 fF and the covering Liberty's
#             max_capacitance on every output, m = a latch's enable min_pulse_width there                -> PASS
# The damaged and limit cases, on MZ_CASE_CELL (cfglat_1, the cell they were drawn on):
#   swap      BL and WL swapped in the subckt pin list                -> FAIL   (tt, ss, fs at 5 fF)
#   noN2      Q_N's storage pull-down (nfet Q_N-VGND, gate Q) removed -> FAIL (X at hold1_agr: the aggressor
#             lifts Q_N, which nothing pulls back down)
#   noNBNC    Q_N's write pull-down (stack XNB+XNC) removed           -> FAIL
#   mid       extra sample where Q crosses 0.5 VDD while writing 1 (tt, 5 fF)   -> FAIL, that sample X
#   before    extra sample 10 ps before Q crosses 0.8 VDD                       -> FAIL, that sample X
#   after     extra sample 10 ps after Q crosses 0.8 VDD                        -> PASS
#   hot       the corner table tests/cases/sim/corners_hot.tcl (one more row, tt at 100 C covered by the tt Liberty),
#             that corner only                                        -> PASS, the report names it and the tt Liberty's m
#   badtable  tests/cases/char/corners_bad.tcl (a row covered by a corner with no Liberty) -> refused (exit 2),
#             by vecsim and by writefight
#   duplabel  tgmux2_1's vectors with the second SAMPLE label equal to the first -> refused (exit 2)
#   short     fs, m = 0.75 x the covering Liberty's min_pulse_width: 5 fF passes, 45.4 fF (max_capacitance) fails
#             (the back-to-back writes of width m are lost there: the load run is live and the unit m matters)
# Three-state cases, on MZ_TRI_CASE_CELL (sbbuf_2; Z held by the bench's 100 kOhm divider at VDD/2, so a floating Z
# reads z), tt, ss, fs at 5 fF:
#   tri_swap    TE and TE_B swapped in the subckt pin list (enabled when the model floats, and back) -> FAIL, z where
#               the model drives and a rail where it floats
#   tri_always  the extracted netlist with every gate on TE tied to VPWR and on TE_B to VGND (the output stage always
#               enabled: Z never floats)                                                    -> FAIL at every z sample
# Damaged copies of a cell's layout AND schematic together, tests/cases/sim/<cell>/<case>.tcl (Magic edits, applied by
# gen/damage.tcl) with <case>.spice (the schematic damaged the same way), for every cell that has them:
#   LVS of the damaged layout against the damaged schematic matches (LVS cannot see it) and against the cell's own
#   schematic fails; the vector simulation of the damaged extracted netlist (tt, ss, fs at 5 fF) -> FAIL.
#   tgmux2_1/swap_s_a0: S and A0 swapped (issue 7 item 5, second half).
# Two ngspice at once; about 2 min here (121 s on 2026-12-17, lutmux4_1's real run 61 s of it).
name=sim_vecsim
BUILD=${BUILD:-build}
. tests/cells.sh
CC=$MZ_CASE_CELL
NET=$BUILD/$CC/${MZ_LIB}__$CC.pex.spice
VEC=$(tclsh cells/desc.tcl $CC vectors)
T=$BUILD/$CC/vec/test
LOG=$T/test.log
TT=tt_025C_1v80
. sim/testlib.sh

# vs <case> <netlist> <vec> [corners]: runs the gate (5 fF only unless the corners are "all"), leaves $T/<case>.rpt,
# returns its exit code
vs() {
    if [ "${4:-}" = all ]; then
        tclsh sim/vecsim.tcl -cell ${VS_CELL:-$CC} -netlist "$2" -vec "$3" -out $T/$1.rpt -run $T/run_$1 -jobs 2 >> $LOG 2>&1
    else
        tclsh sim/vecsim.tcl -cell $CC -netlist "$2" -vec "$3" -out $T/$1.rpt -run $T/run_$1 -jobs 2 -maxcap 0 \
            -corners "${4:-$TT ss_100C_1v60 fs_025C_1v80}" >> $LOG 2>&1
    fi
}
sample() { awk -v s=$1 '$1==s {print $NF}' $T/$2.rpt | head -1; }

t_start=$(date +%s)
gate_cells $name "combinational latch three_state" "combinational latch three_state"
ncorner=$(make --no-print-directory -s -f mk/corners.mk -f <(echo 'p: ; @echo $(words $(ALL_CORNERS))') p)
for c in $GATE_CELLS; do
    net=$BUILD/$c/${MZ_LIB}__$c.pex.spice
    [ -f "$net" ] || make --no-print-directory -s layout CELL=$c >> $LOG 2>&1 || fail "make layout CELL=$c failed"
    VS_CELL=$c timed $c vs real_$c "$net" $(tclsh cells/desc.tcl $c vectors) all; rc=$?
    [ $rc -eq 0 ] || fail "real $c: exit $rc, want 0 (see $T/real_$c.rpt)"
    n=$(grep -c "^[a-z].* m = " $T/real_$c.rpt)
    [ "$n" -ge $((2 * ncorner)) ] || fail "real $c: $n corner/load runs in the report, want $ncorner corners x 2 loads"
    echo "$c: $(grep -E '^checked' $T/real_$c.rpt)"
done
[ -f $T/real_$CC.rpt ] || fail "the case cell $CC was not run"
cp $T/real_$CC.rpt $T/real.rpt; rm -rf $T/run_real; cp -r $T/run_real_$CC $T/run_real

tclsh sim/damage.tcl -in "$NET" -out $T/swap.spice -swap BL,WL >> $LOG || fail "damage.tcl"
vs swap $T/swap.spice $VEC; rc=$?
[ $rc -eq 1 ] || fail "swap: exit $rc, want 1"

tclsh sim/damage.tcl -in "$NET" -out $T/noN2.spice -remove N2 >> $LOG || fail "damage.tcl"
vs noN2 $T/noN2.spice $VEC; rc=$?
[ $rc -eq 1 ] || fail "noN2: exit $rc, want 1"
[ "$(sample hold1_agr noN2)" = X ] || fail "noN2: hold1_agr is not X"

tclsh sim/damage.tcl -in "$NET" -out $T/noNBNC.spice -remove NB,NC >> $LOG || fail "damage.tcl"
vs noNBNC $T/noNBNC.spice $VEC; rc=$?
[ $rc -eq 1 ] || fail "noNBNC: exit $rc, want 1"

# samples on Q's rising edge of the first write of 1 (WL rises at 3.0 ns, falls at 5.0 ns)
t50=$(awk -v c=$TT '$1=="CROSS" && $2==c && $3=="Q" && $4=="rise" && $5=="0.5" && $6>3 && $6<5 && $7=="use" {print $6; exit}' $T/run_real/crossings.txt)
t80=$(awk -v c=$TT '$1=="CROSS" && $2==c && $3=="Q" && $4=="rise" && $5=="0.8" && $6>3 && $6<5 && $7=="use" {print $6; exit}' $T/run_real/crossings.txt)
[ -n "$t50" ] && [ -n "$t80" ] || fail "real: no Q rise crossings between 3 and 5 ns at $TT"
for c in mid before after; do
    case $c in
        mid)    t=$t50 ;;
        before) t=$(awk -v t=$t80 'BEGIN{printf "%.5f", t - 0.010}') ;;
        after)  t=$(awk -v t=$t80 'BEGIN{printf "%.5f", t + 0.010}') ;;
    esac
    awk -v t=$t '{print} $1=="3.0" && $2=="WL" && $3=="1" {printf "%s SAMPLE probe\n", t}' $VEC > $T/$c.vec
    grep -q " SAMPLE probe" $T/$c.vec || fail "$c: could not insert the probe"
    vs $c "$NET" $T/$c.vec $TT; rc=$?
    got=$(awk '$1=="probe" {print $(NF-1), $NF}' $T/$c.rpt)
    if [ $c = after ]; then
        [ $rc -eq 0 ] && [ "${got##* }" = OK ] || fail "after (t $t): exit $rc, probe '$got'; want PASS"
    else
        [ $rc -eq 1 ] && [ "$got" = "FAIL X" ] || fail "$c (t $t): exit $rc, probe '$got'; want FAIL X"
    fi
done
# the corner table is the one given: an extra row is simulated, a bad table refused by both gates
tclsh sim/vecsim.tcl -cell $CC -netlist "$NET" -vec $VEC -out $T/hot.rpt -run $T/run_hot -table tests/cases/sim/corners_hot.tcl \
    -corners tt_100C_1v80 -jobs 2 >> $LOG 2>&1; rc=$?
[ $rc -eq 0 ] && grep -q "^tt_100C_1v80, .* m = .*tt_025C_1v80.lib" $T/hot.rpt \
    || fail "hot (table with tt_100C_1v80): exit $rc, want 0 and the corner at the tt Liberty's m in $T/hot.rpt"
echo "inside: hot: $(grep -c '^tt_100C_1v80, ' $T/hot.rpt) runs of tt_100C_1v80 from tests/cases/sim/corners_hot.tcl pass"
tclsh sim/vecsim.tcl -cell $CC -netlist "$NET" -vec $VEC -out $T/bad.rpt -run $T/run_bad -table tests/cases/char/corners_bad.tcl > $T/bad_vec.log 2>&1; rv=$?
tclsh sim/writefight.tcl -cell $CC -netlist "$NET" -out $T/bad_wf.rpt -run $T/run_badwf -table tests/cases/char/corners_bad.tcl > $T/bad_wf.log 2>&1; rw=$?
[ $rv -eq 2 ] && [ $rw -eq 2 ] || fail "badtable: vecsim exit $rv, writefight exit $rw; want 2, 2"
echo "caught badtable: $(head -1 $T/bad_vec.log)"

# the unit m at fs and max_capacitance: 0.75 x the Liberty's
FS=fs_025C_1v80
m=$(awk -v c=$FS '$1==c"," && / m = / {for (i=1;i<=NF;i++) if ($i=="m") {print $(i+2); exit}}' $T/real.rpt)
[ -n "$m" ] || fail "real: no m at $FS"
ms=$(awk -v m=$m 'BEGIN{printf "%.4f", 0.75*m}')
tclsh sim/vecsim.tcl -cell $CC -netlist "$NET" -vec $VEC -out $T/short.rpt -run $T/run_short -jobs 2 -corners $FS -mpw $ms >> $LOG 2>&1; rc=$?
# failing samples per run (a run starts at its "<corner>, <load> ..." line)
read fuse fmax < <(awk '/ m = / {r = ($0 ~ /max_capacitance/) ? "max" : "use"} /^  [a-z0-9_]+ .* FAIL/ {n[r]++} END {print n["use"]+0, n["max"]+0}' $T/short.rpt)
[ $rc -eq 1 ] && [ "$fuse" = 0 ] && [ "$fmax" -gt 0 ] \
    || fail "short (m $ms ns at $FS): exit $rc, failing samples 5 fF $fuse, max_capacitance $fmax; want 1, 0, > 0"
echo "caught short: m = $ms ns (0.75 x $m) at $FS: 5 fF passes, $fmax samples fail at max_capacitance: $(grep -E '^  [a-z0-9_]+ .* FAIL' $T/short.rpt | awk '{print $1, $NF}' | paste -sd ' ' -)"
# a vector file with a SAMPLE label used twice is refused (the samples are matched by label)
awk '$2 == "SAMPLE" && !done { lab = $3; done = 1 } $2 == "SAMPLE" && done && $3 != lab && !dup { $3 = lab; dup = 1 } { print }' \
    tests/cases/sim/tgmux2_1.vec > $T/duplabel.vec
tclsh sim/vecsim.tcl -cell tgmux2_1 -vec $T/duplabel.vec -out $T/duplabel.rpt -run $T/run_duplabel -maxcap 0 -corners $TT > $T/duplabel.log 2>&1; rc=$?
[ $rc -eq 2 ] && grep -q "used twice" $T/duplabel.log || fail "duplabel: exit $rc, want 2 with 'used twice' ($(tail -1 $T/duplabel.log))"
echo "caught duplabel: $(tail -1 $T/duplabel.log)"
# three-state: Z must be seen to float (tt, ss, fs at 5 fF)
TC=$MZ_TRI_CASE_CELL
TNET=$BUILD/$TC/${MZ_LIB}__$TC.pex.spice
[ -f "$TNET" ] || make --no-print-directory -s layout CELL=$TC >> $LOG 2>&1 || fail "make layout CELL=$TC failed"
[ "$(cell_class $TC)" = three_state ] || fail "MZ_TRI_CASE_CELL $TC is not class three_state"
tv() {  # <case> <netlist>: the gate on the three-state case cell, tt, ss, fs at 5 fF
    tclsh sim/vecsim.tcl -cell $TC -netlist "$2" -out $T/$1.rpt -run $T/run_$1 -jobs 2 -maxcap 0 \
        -corners "$TT ss_100C_1v60 fs_025C_1v80" >> $LOG 2>&1
}
tv tri_clean "$TNET"; rc=$?
nz=$(awk '$4 == "Z=z" && $5 == "Z=z" && $6 == "OK"' $T/tri_clean.rpt | wc -l)
[ $rc -eq 0 ] && [ "$nz" -gt 0 ] || fail "tri_clean: exit $rc with $nz floating samples matched; want 0 and > 0"
echo "inside: tri_clean: $nz samples float (z in ngspice and in the model), $(grep -c ' OK$' $T/tri_clean.rpt) samples agree"
tclsh sim/damage.tcl -in "$TNET" -out $T/tri_swap.spice -swap TE,TE_B >> $LOG || fail "damage.tcl"
tv tri_swap $T/tri_swap.spice; rc=$?
nd=$(grep -c 'FAIL differ' $T/tri_swap.rpt)
[ $rc -eq 1 ] && [ "$nd" -gt 0 ] || fail "tri_swap: exit $rc with $nd differing samples; want 1 and > 0"
echo "caught tri_swap: $nd samples differ ($(grep -m1 'FAIL differ' $T/tri_swap.rpt | awk '{print $1, $4, $5}'))"
awk '$1 ~ /^X/ { if ($3 == "TE") $3 = "VPWR"; else if ($3 == "TE_B") $3 = "VGND" } { print }' "$TNET" > $T/tri_always.spice
tv tri_always $T/tri_always.spice; rc=$?
# report rows: label t V spice verilog result (one output)
nzs=$(awk '$5 == "Z=z" && $6 == "FAIL" && $7 == "differ"' $T/tri_always.rpt | wc -l); nzt=$(awk '$5 == "Z=z"' $T/tri_always.rpt | wc -l)
[ $rc -eq 1 ] && [ "$nzs" -gt 0 ] && [ "$nzs" -eq "$nzt" ] \
    || fail "tri_always: exit $rc, $nzs of the model's $nzt z samples differ; want 1 and all of them"
echo "caught tri_always: Z never floats, all $nzs z samples of the model differ ($(grep -m1 'FAIL differ' $T/tri_always.rpt | awk '{print $1, $4, $5}'))"
# damaged layout + schematic pairs (LVS passes), caught by the vector simulation
ndmg=0
for c in $GATE_CELLS; do
    for k in $(ls tests/cases/sim/$c/*.tcl 2>/dev/null); do
        b=$(basename $k .tcl); top=${MZ_LIB}__$c; d=$T/dmg_${c}_$b
        [ -f tests/cases/sim/$c/$b.spice ] || fail "damaged $c/$b: no schematic tests/cases/sim/$c/$b.spice"
        rm -rf $d; mkdir -p $d; cp $BUILD/$c/$top.mag $d/
        repo=$(pwd); kabs=$(realpath $k)
        (cd $d && MZ_REPO=$repo MZ_TOP=$top MZ_CASE=$kabs magic -dnull -noconsole \
            -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc $repo/gen/damage.tcl > damage.log 2>&1)
        [ -s $d/$top.pex.spice ] || fail "damaged $c/$b: the case did not apply (see $d/damage.log)"
        gen/lvs.sh $d/$top.lvs.spice tests/cases/sim/$c/$b.spice $top $d/lvs_damaged.rpt > /dev/null \
            || fail "damaged $c/$b: LVS against the damaged schematic does not match: $(head -1 $d/lvs_damaged.rpt)"
        gen/lvs.sh $d/$top.lvs.spice cells/$c/$top.spice $top $d/lvs_cell.rpt > /dev/null \
            && fail "damaged $c/$b: LVS against the cell's schematic matches (the case damages nothing)"
        tclsh sim/vecsim.tcl -cell $c -netlist $d/$top.pex.spice -out $T/dmg_${c}_$b.rpt -run $d/vec -jobs 2 -maxcap 0 \
            -corners "$TT ss_100C_1v60 fs_025C_1v80" >> $LOG 2>&1; rc=$?
        nf=$(grep -c 'FAIL differ' $T/dmg_${c}_$b.rpt)
        [ $rc -eq 1 ] && [ "$nf" -gt 0 ] || fail "damaged $c/$b: vecsim exit $rc with $nf differing samples; want 1 and > 0 (LVS matched it)"
        echo "caught $c/$b: LVS matches the damaged schematic, the vector simulation finds $nf samples differing from the model ($(grep -m1 'FAIL differ' $T/dmg_${c}_$b.rpt | awk '{print $1}') first)"
        ndmg=$((ndmg + 1))
    done
done
[ $ndmg -ge 1 ] || fail "no damaged layout+schematic pair ran (tests/cases/sim/<cell>/*.tcl)"
echo "runtime $(( $(date +%s) - t_start )) s"
echo "PASS $name"

#!/usr/bin/env bash
# Gate under test: `make peer` (indep/peer.tcl), for every cell with a Liberty (its description's peers; the committed
# cells/<cell>/peer.md equal to the regenerated one): the kit figures it reads from the hd and hs
# Liberty files (same reader and bilinear interpolation as our views) must agree with the shared
# peer table (delays and setup within 0.5 ps; area, leakage, pin counts). Limits on copies of the
# peer table: the hd dlxtp_1 D->Q rise written as our value +-0.6 ps FAIL, +-0.4 ps PASS; a table
# without the hd dlxtp_1 arc rows FAIL; the hd dlxtp_1 area written as 15.03 FAIL, 15.02 PASS (one unit of the table's
# last digit: it prints 4 significant digits and cuts some, hd mux4_1 26.2752 as 26.27); the hd dlxtp_1 D->Q internal
# energy rise at our value +-0.06 fJ FAIL, +-0.04 fJ PASS; the hs ebufn_2 load point in the table 0.06 fF off
# arcs.csv's 9.52 fF FAIL, 0.04 fF PASS. The three-state cases of tests/cases/lib/peer_tristate.cases on
# MZ_TS_CASE_CELL (an enable arc's delays from a disable table, or enable and disable groups mixed: FAIL). The table of
# the cell at every Liberty corner (-libs, the views; the figures the cell's README points to instead of quoting them):
# committed = regenerated like the rest of peer.md, so a committed copy of MZ_TS_CASE_CELL's with the ss and ff
# off-state Z capacitance exchanged (issue 22's swap) differs (FAIL); the files given in another order (tt ff ss) give
# the columns in that order, each corner's figures under its own name (read from the file's library name); a file
# without the cell, or two files of one corner, FAIL. An exact comparison: no tolerance, so no case inside one. Writes
# only under build/.
set -u
cd "$(dirname "$0")/.."
name=test_lib_peer
V=views/sky130_mz_ef__tt_025C_1v80.lib
PT=../shared/peers/peer_table.md
HD=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
HS=$FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib
W=build/indep/cases/peer; rm -rf "$W"; mkdir -p "$W/peers"
fail() { echo "FAIL $name: $1"; exit 1; }
for f in "$V" "$PT" "$HD" "$HS"; do [ -f "$f" ] || fail "$f missing"; done
cp ../shared/peers/constraints.csv ../shared/peers/arcs.csv "$W/peers/" 2>/dev/null
. tests/cells.sh
# the Liberty corners of the corner table (mk/corners.mk) and their views, in the table's order (as make peer)
CORNERS=$(make --no-print-directory -s -f mk/corners.mk -f <(echo 'p: ; @echo $(LIB_CORNERS)') p)
[ $(echo $CORNERS | wc -w) -ge 3 ] || fail "Liberty corners '$CORNERS' (want tt, ss, ff)"
LIBS=$(for k in $CORNERS; do echo views/${MZ_LIB}__$k.lib; done | tr '\n' ' ')
# every cell with a Liberty beside its peers (the description's), the committed cells/<cell>/peer.md = regenerated
gate_cells $name "combinational latch three_state" all
for c in $GATE_CELLS; do
  t0=$(date +%s)
  tclsh indep/peer.tcl -lib "$V" -cell ${MZ_LIB}__$c -desc cells/$c/cell.tcl -lef views/${MZ_LIB}__$c.lef \
    -hd "$HD" -hs "$HS" -peers "$PT" -libs "$LIBS" -out "$W/peer_$c.md" > "$W/peer_$c.log" 2>&1 || fail "$c: $(grep -m1 FAIL "$W/peer_$c.log")"
  diff -q "$W/peer_$c.md" cells/$c/peer.md > /dev/null || fail "$c: committed cells/$c/peer.md differs from the regenerated one (make peer CELL=$c): $(diff "$W/peer_$c.md" cells/$c/peer.md | grep '^[<>]' | head -n 2 | cut -c1-160 | paste -sd' ' -)"
  grep -q "^| figure | $(echo $CORNERS | sed 's/ / | /g') |\$" cells/$c/peer.md || fail "$c: peer.md has no table of every Liberty corner ($CORNERS)"
  echo "ok $c: $(tail -n 1 "$W/peer_$c.log"); peer.md committed = regenerated (every Liberty corner)"
  echo "time $c: $(( $(date +%s) - t0 )) s"
done
# the table of every corner, on MZ_TS_CASE_CELL: a committed copy with the ss and ff off-state Z capacitance exchanged
TC=$MZ_TS_CASE_CELL
G=$W/peer_$TC.md
[ -s "$G" ] || fail "the case cell $TC was not run"
col() { awk -F'|' -v k="$2" '/^\| figure \|/ { for (i = 3; i < NF; i++) { x = $i; gsub(/ /, "", x); if (x == k) c = i } }
  /off-state capacitance/ && c { x = $c; gsub(/^ +| +$/, "", x); print x; exit }' "$1"; }
SS=$(echo $CORNERS | tr ' ' '\n' | grep '^ss_'); FF=$(echo $CORNERS | tr ' ' '\n' | grep '^ff_')
vs=$(col "$G" $SS); vf=$(col "$G" $FF)
[ -n "$vs" ] && [ -n "$vf" ] && [ "$vs" != "$vf" ] || fail "no off-state capacitance row of $TC at $SS and $FF in $G ('$vs', '$vf')"
awk -F'|' -v OFS='|' -v s=$SS -v f=$FF '/^\| figure \|/ { for (i = 3; i < NF; i++) { x = $i; gsub(/ /, "", x); if (x == s) cs = i; if (x == f) cf = i } }
  /off-state capacitance/ && cs && cf { t = $cs; $cs = $cf; $cf = t } { print }' "$G" > "$W/swapped.md"
[ "$(col "$W/swapped.md" $SS)" = "$vf" ] && [ "$(col "$W/swapped.md" $FF)" = "$vs" ] || fail "could not exchange the ss and ff off-state capacitance"
diff -q "$G" "$W/swapped.md" > /dev/null && fail "a peer.md with the ss and ff off-state Z capacitance exchanged equals the regenerated one"
echo "caught $TC peer.md with $SS and $FF off-state Z capacitance exchanged ($vf / $vs for $vs / $vf)"
# the files in another order: the columns follow them, each corner's figures under its own name
tsr() { tclsh indep/peer.tcl -lib "$V" -cell ${MZ_LIB}__$TC -desc cells/$TC/cell.tcl -lef views/${MZ_LIB}__$TC.lef \
          -hd "$HD" -hs "$HS" -peers "$PT" -libs "$1" -out "$2" > "$2.log" 2>&1; }
TT=$(echo $CORNERS | tr ' ' '\n' | grep '^tt_')
tsr "views/${MZ_LIB}__$TT.lib views/${MZ_LIB}__$FF.lib views/${MZ_LIB}__$SS.lib" "$W/order.md" || fail "order: $(grep -m1 FAIL "$W/order.md.log")"
grep -q "^| figure | $TT | $FF | $SS |\$" "$W/order.md" || fail "order: the columns do not follow the files (tt ff ss)"
[ "$(col "$W/order.md" $SS)" = "$vs" ] && [ "$(col "$W/order.md" $FF)" = "$vf" ] || fail "order: a corner's figure under another corner's name"
echo "order tt ff ss: columns follow the files, $SS $vs and $FF $vf under their own names"
tsr "views/${MZ_LIB}__$TT.lib views/${MZ_LIB}__$SS.lib views/${MZ_LIB}__$SS.lib" "$W/twice.md" && fail "two files of corner $SS passed"
grep -q "two files of corner" "$W/twice.md.log" || fail "two files of one corner: not refused for that: $(grep -m1 FAIL "$W/twice.md.log")"
# a file of corner tt without the cell (lutmux4_1's slice of an old tt Liberty), a file whose library names no corner
tsr "tests/cases/lib/inuse_ideal_$TT.lib views/${MZ_LIB}__$SS.lib" "$W/nocell.md" && fail "a -libs file without the cell passed"
grep -q "holds no cell" "$W/nocell.md.log" || fail "a file without the cell: not refused for that: $(grep -m1 FAIL "$W/nocell.md.log")"
tsr "views/${MZ_LIB}__$TT.lib tests/cases/lib/reader_small.lib" "$W/noname.md" && fail "a -libs file whose library names no corner passed"
grep -q "names no corner" "$W/noname.md.log" || fail "a library naming no corner: not refused for that: $(grep -m1 FAIL "$W/noname.md.log")"
echo "refused: two files of one corner, a file without the cell, a library naming no corner"
# the limit cases, on MZ_CASE_CELL (the cell they were drawn on)
CC=$MZ_CASE_CELL
run() { tclsh indep/peer.tcl -lib "$V" -cell ${MZ_LIB}__$CC -desc cells/$CC/cell.tcl -lef views/${MZ_LIB}__$CC.lef \
          -hd "$HD" -hs "$HS" -peers "$1" -out "$W/peer.md" > "$2" 2>&1; }
run "$PT" "$W/clean.log" || fail "clean: $(grep -m1 FAIL "$W/clean.log")"
ours=$(awk '/hd D->Q rise/ {for (i=1;i<=NF;i++) if ($i=="ours") print $(i+1)}' "$W/clean.log")
[ -n "$ours" ] || fail "no hd D->Q rise line"
row=$(grep -E '^\| hd \| dlxtp_1 \| D->Q \|' "$PT") || fail "no hd dlxtp_1 D->Q row in $PT"
old=$(echo "$row" | awk -F'|' '{print $5}' | awk -F/ '{gsub(/ /,"",$1); print $1}')
for d in 0.0006 -0.0006 0.0004 -0.0004; do
  x=$(awk -v a="$ours" -v b="$d" 'BEGIN {printf "%.5f", a + b}')
  sed "/^| hd | dlxtp_1 | D->Q |/s/| $old \//| $x \//" "$PT" > "$W/peers/peer_table.md"
  grep -q "| $x /" "$W/peers/peer_table.md" || fail "could not edit the peer table"
  if run "$W/peers/peer_table.md" "$W/shift_$d.log"; then got=pass; else got=fail; fi
  want=$([ "${d#-}" = 0.0006 ] && echo fail || echo pass)
  [ $got = $want ] || fail "hd D->Q rise at ours $d ns: expected $want, got $got"
done
# area: within one unit of the table's last digit (15.0144 printed 15.01): 15.02 (0.0056 off) passes, 15.03 fails
for a in 15.02 15.03; do
  sed "s/^| hd | dlxtp_1 | 15.01= |/| hd | dlxtp_1 | $a= |/" "$PT" > "$W/peers/peer_table.md"
  grep -q "| $a= |" "$W/peers/peer_table.md" || fail "could not edit the hd dlxtp_1 area"
  if run "$W/peers/peer_table.md" "$W/area_$a.log"; then got=pass; else got=fail; fi
  want=$([ $a = 15.03 ] && echo fail || echo pass)
  [ $got = $want ] || fail "hd dlxtp_1 area $a in the table (ours 15.0144): expected $want, got $got"
done
echo "caught hd dlxtp_1 area 15.03 (ours 15.0144, one unit 0.01); 15.02 passes"
grep -v -E '^\| hd \| dlxtp_1 \| (D|GATE)->Q \|' "$PT" > "$W/peers/peer_table.md"
run "$W/peers/peer_table.md" "$W/norows.log" && fail "a peer table without the hd arc rows passed"
# internal energy of the table's arc: within 0.05 fJ (the table prints 4 decimals of pJ)
ours=$(awk '/hd D->Q energy rise/ {for (i=1;i<=NF;i++) if ($i=="ours") print $(i+1)}' "$W/clean.log")
[ -n "$ours" ] || fail "no hd D->Q energy rise line"
row=$(grep -E '^\| hd \| dlxtp_1 \| [0-9.]+ / [0-9.]+ \| D->Q \|' "$PT") || fail "no hd dlxtp_1 energy row in $PT"
old=$(echo "$row" | awk -F'|' '{print $6}' | awk -F/ '{gsub(/ /,"",$1); print $1}')
for d in 0.00006 -0.00006 0.00004 -0.00004; do
  x=$(awk -v a="$ours" -v b="$d" 'BEGIN {printf "%.5f", a + b}')
  sed "/^| hd | dlxtp_1 | [0-9.]* \/ [0-9.]* | D->Q |/s/| $old \//| $x \//" "$PT" > "$W/peers/peer_table.md"
  grep -q "| $x /" "$W/peers/peer_table.md" || fail "could not edit the energy row"
  if run "$W/peers/peer_table.md" "$W/energy_$d.log"; then got=pass; else got=fail; fi
  want=$([ "${d#-}" = 0.00006 ] && echo fail || echo pass)
  [ $got = $want ] || fail "hd D->Q energy rise at ours $d pJ: expected $want, got $got"
done
echo "caught the hd D->Q energy +-0.06 fJ off; +-0.04 fJ passes"
# the three-state cases, on MZ_TS_CASE_CELL: the hs load point of the table against arcs.csv (9.52 fF: 9.58 fails,
# 9.56 passes), then tests/cases/lib/peer_tristate.cases
TC=$MZ_TS_CASE_CELL
tsrun() { tclsh indep/peer.tcl -lib "$1" -cell ${MZ_LIB}__$TC -desc "$2" -lef views/${MZ_LIB}__$TC.lef \
            -hd "$3" -hs "$4" -peers "$5" -out "$W/peer_ts.md" > "$6" 2>&1; }
THS=$(tclsh cells/desc.tcl $TC peers hs) || fail "$TC: no hs peer"; THD=$(tclsh cells/desc.tcl $TC peers hd) || fail "$TC: no hd peer"
for ld in 0.00958 0.00956; do
  sed -E "/^\| hs \| ${THS#*__} \| /s/\| 0\.0095 \|\$/| $ld |/" "$PT" > "$W/peers/peer_table.md"
  [ $(grep -c "| $ld |\$" "$W/peers/peer_table.md") -ge 2 ] || fail "could not edit the hs ${THS#*__} load column"
  if tsrun "$V" cells/$TC/cell.tcl "$HD" "$HS" "$W/peers/peer_table.md" "$W/load_$ld.log"; then got=pass; else got=fail; fi
  want=$([ $ld = 0.00958 ] && echo fail || echo pass)
  [ $got = $want ] || fail "hs ${THS#*__} load $ld pF in the table (arcs.csv 0.00952): expected $want, got $got"
done
echo "caught the hs ${THS#*__} load point 0.06 fF off arcs.csv; 0.04 fF passes"
cp "$PT" "$W/peers/peer_table.md"
echo 'foreach w [lindex $argv 0] { puts $w }' > "$W/words.tcl"
echo 'source indep/liberty.tcl; lassign $argv in cell out; lib::write [lib::read $in [list $cell]] $out' > "$W/onecell.tcl"
tclsh "$W/onecell.tcl" "$V" ${MZ_LIB}__$TC "$W/ts_ours.lib" || fail "could not copy $TC's Liberty"
tclsh "$W/onecell.tcl" "$HD" $THD "$W/ts_hd.lib" || fail "could not copy $THD"
tclsh "$W/onecell.tcl" "$HS" $THS "$W/ts_hs.lib" || fail "could not copy $THS"
n=0
while IFS= read -r line; do
  case "$line" in ''|'#'*) continue;; esac
  mapfile -t w < <(tclsh "$W/words.tcl" "$line") || fail "case line not a Tcl list: $line"
  cn=${w[0]}; side=${w[1]}; expect=${w[2]}; op=("${w[@]:3}")
  lo=$V; dsc=cells/$TC/cell.tcl; hd=$HD; hs=$HS
  if [ "$side" = desc ]; then
    [ "${op[0]}" = sed ] || fail "case $cn: side desc takes sed EXPR"
    dsc=$W/ts_$cn.tcl; sed "${op[1]}" cells/$TC/cell.tcl > "$dsc"; cmp -s "$dsc" cells/$TC/cell.tcl && fail "case $cn: sed changed nothing"
  else
    out=$W/ts_$cn.lib
    tclsh indep/perturb.tcl "$W/ts_$side.lib" "$out" "${op[@]}" > "$W/ts_$cn.perturb.log" 2>&1 || fail "case $cn: perturb: $(tail -n 1 "$W/ts_$cn.perturb.log")"
    [ "${op[0]}" = none ] || ! cmp -s "$out" "$W/ts_$side.lib" || fail "case $cn: the perturbation changed nothing"
    case $side in ours) lo=$out;; hd) hd=$out;; hs) hs=$out;; *) fail "case $cn: unknown side $side";; esac
  fi
  if tsrun "$lo" "$dsc" "$hd" "$hs" "$W/peers/peer_table.md" "$W/ts_$cn.log"; then got=pass; else got=fail; fi
  if [ "$expect" = pass ]; then
    [ $got = pass ] || fail "case $cn: expected pass, got: $(grep -m1 FAIL "$W/ts_$cn.log")"
  else
    [ $got = fail ] || fail "case $cn: expected ${expect}, passed"
    grep '^FAIL' "$W/ts_$cn.log" | grep -q -E -- "${expect#fail:}" || fail "case $cn: failed, but not on ${expect#fail:}: $(grep -m1 FAIL "$W/ts_$cn.log")"
  fi
  echo "case $cn ($side): $got as expected"; n=$((n + 1))
done < tests/cases/lib/peer_tristate.cases
[ $n -gt 0 ] || fail "no case in tests/cases/lib/peer_tristate.cases"
echo "PASS $name: kit figures agree with the peer table; peer.md (every Liberty corner) committed = regenerated, the ss/ff swap caught; 10 limit cases, a missing row and $n three-state cases as expected"

#!/usr/bin/env bash
# Gate: synthesis does not map general-purpose latches onto our configuration latch. Every Liberty
# (views/*.lib, and build/lib/*.lib when built) marks the cell dont_use, which Yosys' dfflibmap honours.
# Yosys maps tests/cases/char/latch_user.v (two behavioural latches) with only our Liberty offered for
# latches: with dont_use it must map none onto our cell (no latch left to map: "D latches are not
# supported"); the damaged copy without dont_use must map both onto it (caught). With the hs Liberty
# offered too, the latches must land on the kit's dlxtp_1.
# OpenROAD (the block places our cells from a structural netlist, SYNTH_NETLIST_FILES): it links a
# netlist instantiating the dont_use cell and repair_design keeps it and honours its max_capacitance, with
# the Liberty of the smallest max_capacitance: one bit driving 12 hs mux2_1 S pins (past the limit) has a
# max_capacitance violation and is buffered; one driving 2 S pins (inside) has none and is left alone.
# Runtime: about 8 s.
set -u
cd "$(dirname "$0")/.."
name=test_char_dontuse
LIB=${LIB:-sky130_mz_ef}
. tests/cells.sh
CELL=${CELL:-$MZ_CASE_CELL}
W=${BUILD:-build}/char/tests/dontuse; rm -rf "$W"; mkdir -p "$W"
fail() { echo "FAIL $name: $1"; exit 1; }
HS=$FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib
[ -f "$HS" ] || fail "hs Liberty $HS missing"
V=tests/cases/char/latch_user.v
# ymap <tag> <dfflibmap libs...>: yosys log in $W/<tag>.log, its exit code in $W/<tag>.rc
ymap() {
  local tag=$1; shift; local l="" f
  for f in "$@"; do l="$l -liberty $f"; done
  yosys -p "read_verilog $V; synth -top latch_user; dfflibmap$l; abc -liberty $HS; stat" > "$W/$tag.log" 2>&1
  echo $? > "$W/$tag.rc"
}
ours() { grep -cE "mapped [0-9]+ .* cells to .${LIB}__" "$W/$1.log"; }
libs=$(ls views/${LIB}__*.lib build/lib/${LIB}__*.lib 2>/dev/null)
[ -n "$libs" ] || fail "no Liberty of $LIB"
n=0
for f in $libs; do
  tag=$(basename "$f" .lib); n=$((n+1))
  grep -q 'dont_use : true;' "$f" || fail "$f: the cell is not dont_use"
  ymap "$tag" "$f"
  [ "$(ours $tag)" = 0 ] || fail "$f: yosys mapped a latch onto our cell ($(grep -m1 "cells to .${LIB}__" $W/$tag.log))"
  if [ "$(cat $W/$tag.rc)" != 0 ]; then
    grep -q 'D latches are not supported' "$W/$tag.log" || fail "$f: yosys failed otherwise: $(grep -m1 ERROR $W/$tag.log)"
  fi
  echo "ok $f: no latch mapped onto our cell (dont_use)"
done
ref=$(echo "$libs" | head -1)
sed '/dont_use : true;/d' "$ref" > "$W/nodontuse.lib"
ymap nodontuse "$W/nodontuse.lib"
[ "$(cat $W/nodontuse.rc)" = 0 ] && [ "$(ours nodontuse)" = 1 ] || fail "damaged copy without dont_use: yosys did not map onto our cell (see $W/nodontuse.log)"
echo "caught no-dont_use copy of $ref: $(grep -m1 "cells to .${LIB}__" $W/nodontuse.log | sed 's/^ *//')"
ymap withhs "$ref" "$HS"
grep -qE "mapped 2 .* cells to .sky130_fd_sc_hs__dlxtp_1" "$W/withhs.log" || fail "with the hs Liberty the latches did not land on dlxtp_1 (see $W/withhs.log)"
# OpenROAD: the Liberty with the smallest max_capacitance on Q
small=$(for f in $libs; do o=$W/one_$(basename $(dirname "$f"))_$(basename "$f"); case_lib "$f" ${LIB}__$CELL "$o"
  awk -v f="$o" '/pin \("Q"\)/ { p=1 } p && /max_capacitance/ { gsub(/;/, "", $3); print $3, f; exit }' "$o"; done | sort -g | head -1)
set -- $small; cm=$1; slib=$2
[ -n "$slib" ] || fail "no max_capacitance on Q in $libs"
LEF=${BUILD:-build}/$CELL/${LIB}__$CELL.lef
[ -f "$LEF" ] || LEF=views/${LIB}__$CELL.lef
# orf <pins>: MZ lines of the OpenROAD run with one bit driving <pins> mux2 select pins
orf() {
  MZ_LEF=$LEF MZ_LIB=$slib MZ_NETLIST=tests/cases/char/fanout$1.v MZ_TOP=fan$1 MZ_INST=u0 \
    openroad -no_init -exit tests/cases/char/or_fanout.tcl > "$W/or$1.log" 2>&1 || fail "openroad, $1 pins: $(grep -m1 ERROR $W/or$1.log)"
  grep '^MZ ' "$W/or$1.log"
}
mz() { echo "$1" | awk -v k="$2" '$2 == k { print $3 }'; }
o12=$(orf 12); o2=$(orf 2)
master=$(grep -m1 -oE "${LIB}__[A-Za-z0-9_]+" tests/cases/char/fanout12.v)
for o in "$o12" "$o2"; do
  [ "$(mz "$o" dont_use)" = 1 ] || fail "OpenROAD does not see the cell as dont_use"
  [ "$(mz "$o" master_after)" = "$master" ] || fail "repair_design changed our instance to $(mz "$o" master_after)"
  [ "$(mz "$o" cap_violations_after)" = 0 ] || fail "max_capacitance violations left after repair_design"
done
[ "$(mz "$o12" cap_violations_before)" -ge 1 ] && [ "$(mz "$o12" buffers)" -ge 1 ] || fail "12 S pins on one bit ($slib, max_capacitance $cm pF): no violation or not buffered"
echo "caught 12 mux2 S pins on one bit: max_capacitance $cm pF ($(basename $slib)) violated, repair_design inserted $(mz "$o12" buffers) buffers, our instance kept"
[ "$(mz "$o2" cap_violations_before)" = 0 ] && [ "$(mz "$o2" buffers)" = 0 ] || fail "2 S pins on one bit: a violation or a buffer (limit $cm pF)"
echo "ok 2 mux2 S pins on one bit: within max_capacitance, no buffer"
echo "PASS $name ($n Liberty files dont_use; 1 damaged copy caught; OpenROAD keeps the cell and honours max_capacitance)"

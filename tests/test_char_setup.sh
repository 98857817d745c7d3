#!/usr/bin/env bash
# Gate: the Liberty's setup_falling stores the intended value (issue 6: the 50 %-crossing proxy put the
# setup of BL falling on the failure point). Its own bench (tests/cases/char/setup_tb.sp, no code of
# char/ or indep/) simulates the extracted cell at the corners of tests/cases/char/setup.cases (tt, ss and
# the corners their Liberty covers, from spec/corners.tcl), smallest slews (0.01 ns), BL changing x before
# WL falls; stored = Q and Q_N within 10 % of VDD of their rails 10 ns and 20 ns after WL's fall.
#   inside (must store):  x = the covering Liberty's setup (fall and rise constraint), with its
#                         max_capacitance on Q and on Q_N, and (Liberty corners) with 5 fF
#   past (must NOT store): x = the old proxy's fall setup at tt and ss, 5 fF
# Runtime: 16 ngspice runs, about 20 s.
set -u
cd "$(dirname "$0")/.."
name=test_char_setup
. tests/cells.sh
# the bench drives the pins of MZ_CASE_CELL (cfglat_1): data BL, enable WL, outputs Q and Q_N
CELL=${CELL:-$MZ_CASE_CELL}; LIB=${LIB:-sky130_mz_ef}; TOP=${LIB}__$CELL
B=${BUILD:-build}; W=$B/char/tests/setup; rm -rf "$W"; mkdir -p "$W"
fail() { echo "FAIL $name: $1"; exit 1; }
make --no-print-directory -s layout models CELL=$CELL > "$W/make.log" 2>&1 || fail "make layout models: $(tail -n 2 $W/make.log)"
NET=$(realpath "$B/$CELL/$TOP.pex.spice")
printf 'set ng_nomodcheck\nset num_threads=1\n' > "$W/.spiceinit"
# deck nodes in the order of the subckt's ports
NODES=$(awk -v t="$TOP" 'tolower($1)==".subckt" && $2==t { for (i=3;i<=NF;i++) { p=$i; if (p ~ /=/) break;
  m["BL"]="bl"; m["WL"]="wl"; m["VGND"]="vgnd"; m["VNB"]="vnb"; m["VPB"]="vpb"; m["VPWR"]="vpwr"; m["Q"]="q"; m["Q_N"]="qn";
  if (!(p in m)) { print "?" p; exit } printf "%s ", m[p] } exit }' "$NET")
case "$NODES" in ""|*\?*) fail "ports of $TOP in $NET: '$NODES'";; esac

# the first value of the <table> of the BL timing group of <type>, and Q's max_capacitance
libval() { awk -v want="$2" -v tab="$3" '
  /^ *timing *\( *\) *\{/ { g=1; d=0; buf="" }
  g { buf = buf $0 "\n"; d += gsub(/\{/, "{") - gsub(/\}/, "}")
      if (d == 0) { g=0; if (index(buf, "timing_type : \"" want "\"")) { s=substr(buf, index(buf, tab " (")); s=substr(s, index(s, "values(\"") + 8); split(s, a, /[,"]/); print a[1]; exit } } }' "$1"; }
maxcap() { awk '/pin \("Q"\)/ { p=1 } p && /max_capacitance/ { gsub(/;/, "", $3); print $3; exit }' "$1"; }

# run <tag> <section> <temp> <vdd> <x ns> <dir rise|fall> <C pF>: prints "stored" or "lost q1 n1 q2 n2"
run() {
  local tag=$1 sec=$2 temp=$3 vdd=$4 x=$5 dir=$6 c=$7 old new
  if [ "$dir" = fall ]; then old=$vdd; new=0; else old=0; new=$vdd; fi
  read -r tw0 tw1 tb0 tb1 s1 s2 tend < <(awk -v x="$x" 'BEGIN { r = 0.01/0.6; tw = x + 1;
    printf "%.6f %.6f %.6f %.6f %.6f %.6f %.6f\n", tw-r/2, tw+r/2, tw-x-r/2, tw-x+r/2, tw+10, tw+20, tw+20.5 }')
  sed -e "s|@MODELS@|$(realpath $B/models/$sec.spice)|; s|@NETLIST@|$NET|; s|@TEMP@|$temp|; s|@VDD@|$vdd|g" \
      -e "s|@TW0@|$tw0|; s|@TW1@|$tw1|; s|@TB0@|$tb0|; s|@TB1@|$tb1|; s|@OLD@|$old|g; s|@NEW@|$new|" \
      -e "s|@NODES@|$NODES|; s|@SUBCKT@|$TOP|; s|@C@|$c|g; s|@S1@|$s1|; s|@S2@|$s2|; s|@TEND@|$tend|" \
      tests/cases/char/setup_tb.sp > "$W/$tag.sp"
  (cd "$W" && ngspice -b "$tag.sp" > "$tag.out" 2>&1)
  local res; res=$(grep '^RES ' "$W/$tag.out") || { echo "error (see $W/$tag.out)"; return; }
  echo "$res" | awk -v v="$vdd" -v n="$new" '{ ok = 1; for (i = 2; i <= 5; i++) { want = (i % 2 == 0) ? n : v - n;
    d = $i - want; if (d < 0) d = -d; if (d >= 0.1 * v) ok = 0 }
    if (ok) print "stored"; else printf "lost Q/Q_N %.3f/%.3f V at +10 ns, %.3f/%.3f V at +20 ns\n", $2, $3, $4, $5 }'
}

n=0
while read -r corner old; do
  case "$corner" in ''|\#*) continue;; esac
  read -r sec temp vdd cover < <(awk -v c="$corner" '$1 == c { for (i = 2; i < NF; i++) { k = $i; v = $(i+1); gsub(/[{}]/, "", k);
    gsub(/[{}]/, "", v); r[k] = v } print r["section"], r["temp"], r["vdd"], r["liberty"]; exit }' spec/corners.tcl)
  [ -n "${cover:-}" ] || fail "corner $corner is not in spec/corners.tcl"
  [ -f views/${LIB}__$cover.lib ] || fail "views/${LIB}__$cover.lib missing"
  # the cell alone (the awk readers below take the first timing group and pin Q they see)
  lib=$W/${LIB}__$cover.lib; [ -f "$lib" ] || case_lib views/${LIB}__$cover.lib $TOP $lib
  sf=$(libval "$lib" setup_falling fall_constraint); sr=$(libval "$lib" setup_falling rise_constraint); cm=$(maxcap "$lib")
  [ -n "$sf" ] && [ -n "$sr" ] && [ -n "$cm" ] || fail "$lib: no setup_falling tables or max_capacitance of Q"
  loads=$cm; [ "$old" = - ] || loads="0.005 $cm"
  for c in $loads; do
    for dr in "fall $sf" "rise $sr"; do
      set -- $dr
      r=$(run "$corner.lib.$1.$c" $sec $temp $vdd $2 $1 $c)
      [ "$r" = stored ] || fail "$corner: writing $([ $1 = fall ] && echo 0 || echo 1) with BL $2 ns before WL falls ($cover setup), $c pF: $r"
      echo "ok $corner: $cover setup $2 ns (BL $1), $c pF on Q and Q_N: stored"; n=$((n+1))
    done
  done
  [ "$old" = - ] && continue
  r=$(run "$corner.old" $sec $temp $vdd $old fall 0.005)
  case "$r" in lost*) echo "caught $corner old proxy point $old ns (BL fall), 0.005 pF: $r";;
               *) fail "$corner: the old proxy's setup $old ns stored ($r): the bench cannot tell a failing setup";; esac
  n=$((n+1))
done < tests/cases/char/setup.cases
echo "PASS $name ($n cases)"

#!/usr/bin/env bash
# Gate: OpenSTA reads each Liberty of the library without error or warning, finds every cell with a Liberty (every
# described cell but the physical ones: one Liberty per corner holds them all), and
# every table has the shape of its indices (OpenSTA does not check that: char/tablecheck.tcl).
# Libraries: views/*.lib (committed) and build/lib/*.lib (when built).
# Cases that must FAIL: a truncated copy (syntax error), an unknown timing_type (STA warning),
# a table with one value short (shape). The intact files must PASS.
set -u
cd "$(dirname "$0")/.."
name=test_char_sta_reads
W=build/char/tests/sta; rm -rf "$W"; mkdir -p "$W"
fail() { echo "FAIL $name: $1"; exit 1; }
. tests/cells.sh
gate_cells $name "combinational latch three_state" all
ncells=$(echo $GATE_CELLS | wc -w)
# readlib FILE: 0 when sta reads it cleanly and the shapes are right
readlib() {
  local f=$1 lib
  lib=$(sed -n 's/^library *("\([^"]*\)").*/\1/p' "$f" | head -1)
  printf 'read_liberty %s\nputs "CELLS [llength [get_lib_cells {%s/*}]]"\nexit\n' "$f" "$lib" > "$W/read.tcl"
  out=$(sta -no_init -exit "$W/read.tcl" 2>&1); rc=$?
  echo "$out" > "$W/last.log"
  [ $rc -eq 0 ] || return 1
  echo "$out" | grep -qiE '^(error|warning)' && return 1
  echo "$out" | grep -q "^CELLS $ncells\$" || { echo "want $ncells cells ($GATE_CELLS): $(echo "$out" | grep '^CELLS')" >> "$W/last.log"; return 1; }
  tclsh char/tablecheck.tcl "$f" >> "$W/last.log" 2>&1 || return 1
  return 0
}
libs=$(ls views/*.lib build/lib/*.lib 2>/dev/null)
[ -n "$libs" ] || fail "no Liberty in views/ or build/lib/"
n=0
for f in $libs; do
  readlib "$f" || fail "$f: $(grep -iE 'error|warning|FAIL' $W/last.log | head -2 | tr '\n' ' ')"
  n=$((n+1))
done
ref=$(echo "$libs" | head -1)
head -n -3 "$ref" > "$W/truncated.lib"
sed 's/timing_type : "rising_edge";/timing_type : "rising_edgy";/' "$ref" > "$W/badtype.lib"
awk '!done && /cell_rise \("del_1_7_7"\)/{c=1} c && /values\("/{sub(/values\("[^,]*, /,"values(\""); c=0; done=1} {print}' "$ref" > "$W/short.lib"
for k in truncated badtype short; do
  cmp -s "$ref" "$W/$k.lib" && fail "case $k did not change the file"
  if readlib "$W/$k.lib"; then fail "damaged case $k was read cleanly"; fi
done
echo "PASS $name ($n libraries read, $ncells cell(s) each; 3 damaged copies caught)"

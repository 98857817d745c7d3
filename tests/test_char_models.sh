#!/usr/bin/env bash
# Gate: the flattened model include (char/flatten_models.tcl) loads in ngspice and defines the four
# devices the cell and its extraction use. Cases: the intact include of every model section of the corner
# table (spec/corners.tcl: tt ss ff sf fs) must PASS; a section
# that does not exist must be refused; a flattened include with special_pfet_01v8_hvt cut out must FAIL.
set -u
cd "$(dirname "$0")/.."
name=test_char_models
W=build/char/tests/models; rm -rf "$W"; mkdir -p "$W"
fail() { echo "FAIL $name: $1"; exit 1; }
secs=$(awk '/^ *[a-z]+_[n0-9]+C_[0-9]v[0-9]+ *\{/ { for (i=2;i<NF;i++) if ($i ~ /^\{?section$/) print $(i+1) }' spec/corners.tcl | sort -u | tr '\n' ' ')
[ -n "$secs" ] || fail "no model sections in spec/corners.tcl"
tclsh char/flatten_models.tcl "$W" $secs > "$W/flatten.log" 2>&1 || fail "flatten failed: $(tail -1 $W/flatten.log)"
printf 'set ng_nomodcheck\nset num_threads=1\n' > "$W/.spiceinit"

# check MODELFILE: 0 when an operating point with the four devices runs and every device conducts
check() {
  cat > "$W/deck.sp" <<DECK
* four devices
.include "$(realpath "$1")"
.temp 25
.option gmin=1e-15
Vd d 0 1.8
Vg g 0 1.8
Vn1 d1 0 1.8
Vn2 d2 0 1.8
Vp1 p1 0 0
Vp2 p2 0 0
XA d1 g 0 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XB d2 g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC p1 0 d d sky130_fd_pr__special_pfet_01v8_hvt w=0.42 l=0.15
XD p2 0 d d sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.control
op
echo RES \$&i(Vn1) \$&i(Vn2) \$&i(Vp1) \$&i(Vp2)
quit
.endc
.end
DECK
  out=$(cd "$W" && ngspice -b deck.sp 2>&1)
  res=$(echo "$out" | grep '^RES ') || return 1
  # every device must carry more than 1 uA
  echo "$res" | awk '{for(i=2;i<=5;i++){v=$i<0?-$i:$i; if(v<1e-6) exit 1}}'
}
for c in $secs; do check "$W/$c.spice" || fail "$c include: a device did not load or conduct"; done
if tclsh char/flatten_models.tcl "$W" xx > "$W/xx.log" 2>&1; then fail "section xx was accepted"; fi
grep -q 'section xx not found' "$W/xx.log" || fail "section xx: no clear error ($(tail -1 $W/xx.log))"
# damaged: drop the special_pfet_01v8_hvt subckt from a copy
awk '/^\.subckt +sky130_fd_pr__special_pfet_01v8_hvt /{skip=1} !skip{print} skip&&/^\.ends/{skip=0}' "$W/tt.spice" > "$W/cut.spice"
if check "$W/cut.spice"; then fail "include without special_pfet_01v8_hvt passed"; fi
echo "PASS $name (sections $secs)"

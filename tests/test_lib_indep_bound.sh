#!/usr/bin/env bash
# Gate under test: the corner-bound check (indep/bound.tcl, `make indep-bound`). The block's timing is signed off at
# the Liberty corners only (tt, ss 100 C, ff); the simulation-only corners of spec/corners.tcl (ss -40 C, sf, fs) are
# bounded by no Liberty of their own. The check simulates every cell with a Liberty at each of them (indep/sim.tcl
# -only bound: every timing arc, the worst sensitising state, at 0.1 ns / 5 fF and the corners of the slew and load
# region every Liberty corner allows) and compares each delay and transition with every Liberty corner's tables:
# within max(5 %, 2 ps) of the slowest and the fastest, or the side is a row of unmet.tsv that states its worst figure
# (within 1 point). A side that is bounded but listed fails too (a stale row).
# Also runs ../shared/cases/c-cold-ss (tests/cases/lib/cold_ss.cases: its points, within 5 % of its figures, on its
# verdicts) and the limit cases tests/cases/lib/bound.cases (made-up simulations, tests/bound_case.tcl).
set -u
cd "$(dirname "$0")/.."
name=test_lib_indep_bound
. tests/cells.sh
fail() { echo "FAIL $name: $*"; exit 1; }
gate_cells $name "combinational latch three_state" "latch combinational three_state"
for c in $GATE_CELLS; do has_lib_cell $INDEP_VIEWS/${MZ_LIB}__tt_025C_1v80.lib $c || exit 1; done
mkdir -p build/indep build/lib
RPT=build/lib/bound.rpt
t0=$(date +%s)
make --no-print-directory -j$MZ_JOBS indep-bound-sim > build/indep/make-bound.log 2>&1 \
  || { tail -n 5 build/indep/make-bound.log; fail "make indep-bound-sim failed"; }
echo "indep-bound-sim: $(( $(date +%s) - t0 )) s wall, $MZ_JOBS jobs"
for c in $GATE_CELLS; do
  echo "time $c: $(cat build/indep/$c/bound/sim_*.log 2>/dev/null | sed -n 's/.* figures in \([0-9.]*\) s .*/\1/p' | awk '{ s += $1 } END { printf "%d", s }') s of simulation (its simulation-only corners)"
done
# the check of the library (every cell's parts) against the unmet list
make --no-print-directory indep-bound > build/indep/bound.out 2>&1; rc=$?
grep -E '^(corner|listed|FAIL|PASS)' build/indep/bound.out
[ -s $RPT ] || fail "no report $RPT (see build/indep/bound.out)"
[ $rc -eq 0 ] || fail "the corner-bound check failed (above; $RPT)"

# ../shared/cases/c-cold-ss: its points and verdicts
n=0
while read -r cell arc tab corner fig verdict; do
  [ -z "$cell" ] && continue
  what="$cell $arc $tab at 0.1 ns, 5 fF"
  line=$(grep -F "ref $corner $what:" $RPT) || fail "c-cold-ss: no point '$corner $what' in $RPT"
  sim=$(echo "$line" | sed -n 's/.*: sim \([0-9.]*\) ns.*/\1/p')
  awk -v s="$sim" -v f="$fig" 'BEGIN { exit !(s >= 0.95 * f && s <= 1.05 * f) }' \
    || fail "c-cold-ss: $corner $what: simulated $sim ns, the case says $fig ns (more than 5 % apart)"
  if grep -qF "past slow $corner $what:" $RPT; then got=past; elif grep -qF " $corner $what:" <(grep '^past' $RPT); then got=past-fast; else got=bounded; fi
  [ "$got" = "$verdict" ] || fail "c-cold-ss: $corner $what: $got, the case says $verdict"
  echo "ok c-cold-ss $corner $what: $sim ns (case $fig), $got"
  n=$((n + 1))
done < <(grep -v '^#' tests/cases/lib/cold_ss.cases)
[ $n -gt 0 ] || fail "c-cold-ss: no point read from tests/cases/lib/cold_ss.cases"

# limit cases on made-up simulations
W=build/indep/cases/bound; rm -rf $W; mkdir -p $W
k=0
while read -r cname want role corner key spec urow; do
  [ -z "$cname" ] && continue
  case $role in comb) cell=$MZ_COMB_CASE_CELL ;; tri) cell=$MZ_TS_CASE_CELL ;; *) fail "bound.cases $cname: role $role" ;; esac
  d=$W/$cname; mkdir -p $d
  setopt=(); [ "$key" = - ] || setopt=(-set "$key" "$spec")
  tclsh tests/bound_case.tcl -views $INDEP_VIEWS -lib $MZ_LIB -cell $cell -corner $corner -out $d/part.txt "${setopt[@]}" > $d/make.log 2>&1 \
    || fail "bound.cases $cname: $(tail -n 1 $d/make.log)"
  printf 'figure\ttarget\tmeasured\tnote\n' > $d/unmet.tsv
  if [ "$urow" != - ]; then
    read -r uc us uw <<< "$urow"
    if [[ $uw == @* ]]; then
      dist=$(sed -n 's/^distance //p' $d/make.log); [ -n "$dist" ] || fail "bound.cases $cname: no distance from tests/bound_case.tcl"
      uw=$(awk -v a="$dist" -v b="${uw#@}" 'BEGIN { printf "%+.1f", a + b }')
    fi
    printf 'delays at %s (%s side) bounded by a Liberty\twithin 5 %% or 2 ps\tworst %s ps (a case)\ta case\n' "$uc" "$us" "$uw" >> $d/unmet.tsv
  fi
  tclsh indep/bound.tcl -views $INDEP_VIEWS -lib $MZ_LIB -corners spec/corners.tcl -unmet $d/unmet.tsv -out $d/bound.rpt \
    $cell:$corner:$d/part.txt > $d/out.txt 2>&1; r=$?
  case $r in 0) got=PASS ;; 1) got=FAIL ;; *) fail "bound.cases $cname: the check could not run (exit $r): $(tail -n 1 $d/out.txt)" ;; esac
  [ "$got" = "$want" ] || fail "bound.cases $cname: $got, want $want ($(grep -E '^(corner|FAIL)' $d/out.txt | head -n 2 | tr '\n' ' '))"
  echo "ok bound.cases $cname: $got"
  k=$((k + 1))
done < <(grep -v '^#' tests/cases/lib/bound.cases | awk 'NF { u = "-"; if (NF > 7) u = $7" "$8" "$9; print $1, $2, $3, $4, $5, $6, u }')
[ $k -gt 0 ] || fail "no limit case read from tests/cases/lib/bound.cases"
# bad input is refused (exit 2), never a verdict: a figure missing from a simulation, a Liberty corner as a part
d=$W/clean
grep -v '^arc/A0/X/cell_fall@1e-10@5e-15 ' $d/part.txt > $W/missing.txt
for bad in "missing:$MZ_COMB_CASE_CELL:sf_025C_1v80:$W/missing.txt:not simulated" "libcorner:$MZ_COMB_CASE_CELL:tt_025C_1v80:$d/part.txt:is a Liberty corner"; do
  IFS=: read -r bn bc bs bf bp <<< "$bad"
  out=$(tclsh indep/bound.tcl -views $INDEP_VIEWS -lib $MZ_LIB -corners spec/corners.tcl -out $W/$bn.rpt $bc:$bs:$bf 2>&1); r=$?
  [ $r -eq 2 ] && echo "$out" | grep -q "$bp" || fail "bad input $bn: exit $r, '$out' (want exit 2, '$bp')"
  echo "ok refused $bn: $out"
done
echo "PASS $name: $(grep -c '^corner' $RPT) corner sides checked ($(grep -c '^listed' $RPT) listed in unmet.tsv), c-cold-ss $n points, $k limit cases"

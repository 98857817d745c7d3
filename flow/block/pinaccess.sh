#!/usr/bin/env bash
# pinaccess.sh RESULTS_DIR CELL_LEF MASTER MIN_AP GATE WORKDIR REPORT: pin access of our cell on the
# placed block (3_place.odb), per pin the number of access points one instance has (the least over
# the block's unique instances) and how many reach met1; gate: every signal pin has >= GATE.
# Runs flow/block/pinaccess.tcl on the whole block, then once per unique instance (see there).
set -u
res=$1; lef=$2; master=$3; minap=$4; gate=$5; work=$6; rpt=$7
check=${BLK_CHECK:-tclsh flow/block/check.tcl}
plat=$FLOW_HOME/platforms/sky130hs
mkdir -p "$work"
t0=$(date +%s)
def=$work/3_place.def
if [ ! -s "$def" ] || [ "$res/3_place.odb" -nt "$def" ]; then
  echo "read_db $res/3_place.odb; write_def $def" > "$work/def.tcl"
  openroad -no_init -exit "$work/def.tcl" > "$work/def.log" 2>&1 || { echo "FAIL pinaccess: no DEF of the placed block"; exit 1; }
fi
run() {  # run KEEP LOG
  MZ_TECH_LEF=$plat/lef/sky130_fd_sc_hs.tlef MZ_SC_LEF=$plat/lef/sky130_fd_sc_hs_merged.lef MZ_CELL_LEF=$lef \
  MZ_DEF=$def MZ_MASTER=$master MZ_MIN_AP=$minap MZ_KEEP=$1 openroad -no_init -exit flow/block/pinaccess.tcl > "$2" 2>&1
}
run "" "$work/block.log" || { echo "FAIL pinaccess: pin_access on the block failed (see $work/block.log)"; exit 1; }
# one representative instance per unique-instance index
reps=$(awk '$1=="inst" && !($4 in seen) { seen[$4]=1; print $4 ":" $2 ":" $3 }' "$work/block.log")
: > "$work/classes.txt"
for r in $reps; do
  IFS=: read pai inst orient <<< "$r"
  run "$inst" "$work/class_$pai.log" || { echo "FAIL pinaccess: pin_access with $inst failed"; exit 1; }
  awk -v pai=$pai -v inst=$inst -v o=$orient '$1=="pin" { print pai, inst, o, $2, $4, $6 }' "$work/class_$pai.log" >> "$work/classes.txt"
done
{
  echo "# pinaccess.rpt: $master on the placed block ($(basename "$res")/3_place.odb), LEF $(basename "$lef")"
  echo "# pin_access -min_access_points $minap, set_routing_layers -signal met1-met5 (flow/block/pinaccess.sh)"
  echo "# unique instances of $master: $(echo $reps | tr ' ' '\n' | awk -F: '{printf "%s%s %s (%s)", s, $1, $3, $2; s=", "}')"
  awk '$1=="pin" { printf "# block total %s aps %s met1 %s\n", $2, $4, $6 }' "$work/block.log"
  # per pin: the least over the unique instances
  awk '{ k=$4; if (!(k in mn) || $5 < mn[k]) mn[k]=$5; if (!(k in mu) || $6 < mu[k]) mu[k]=$6;
         per[k]=per[k] sprintf(" %s:%s/%s", $3, $5, $6); if (!(k in ord)) { ord[k]=++n; name[n]=k } }
       END { for (i=1; i<=n; i++) { k=name[i]; printf "pin %s aps %d met1 %d  (per instance kind aps/met1:%s)\n", k, mn[k], mu[k], per[k] } }' "$work/classes.txt"
} > "$rpt"
s=0
$check pinaccess "$rpt" "$gate" >> "$rpt" || s=1
echo "runtime pinaccess $(( $(date +%s) - t0 )) s" >> "$rpt"
if [ $s = 0 ]; then echo "PASS pinaccess" >> "$rpt"
else echo "FAIL pinaccess: $(grep '^FAIL' "$rpt" | sed 's/^FAIL //' | paste -sd';' -)" >> "$rpt"; fi
cat "$rpt"
exit $s

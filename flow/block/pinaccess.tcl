# pinaccess.tcl (openroad -exit): access points of our cell's pins on the placed block.
# Env: MZ_TECH_LEF MZ_SC_LEF MZ_CELL_LEF (LEFs; MZ_CELL_LEF the cell's, possibly a damaged copy), MZ_BLOCK_LEFS
#      (optional: the LEFs of the block's other cells, a list; one named <MZ_MASTER>.lef is skipped for MZ_CELL_LEF),
#      MZ_DEF (placed block), MZ_MASTER (our cell),
#      MZ_MIN_AP (pin_access -min_access_points), MZ_KEEP (optional: one instance of MZ_MASTER to keep;
#      every other instance of the block is removed before pin_access), MZ_ORIENT (optional, with MZ_KEEP: give the kept
#      instance this orientation at the same lower-left corner, for an orientation the block did not place).
# Pin access stores the points per unique instance (master, orientation, track offset) and per master
# pin; walking odb::dbAccessPoint_getAccessPoint (ids from 1 while valid) and grouping by getMPin
# gives the sum over all unique instances. So the full block is scanned once to list the unique
# instances (getPinAccessIdx after pin_access), then once per unique instance with only its
# representative kept: those counts are the points one instance of that kind has.
# (In the block scan, pins left open in every instance of a kind get no points: see MZ_KEEP.)
# Prints: "inst <name> <orient> <pai>" per instance of MZ_MASTER, and per pin of MZ_MASTER
# "pin <name> aps <n> met1 <m>" (m: points with a via up to met1), then "bpin aps <n>"; with MZ_KEEP also
# "ap <pin> <x> <y> up <0|1> track <0|1>" per point of the kept instance (dbu, the placed instance's frame; track 1:
# on a met1 horizontal track).
read_lef $env(MZ_TECH_LEF)
read_lef $env(MZ_SC_LEF)
read_lef $env(MZ_CELL_LEF)
if { [info exists env(MZ_BLOCK_LEFS)] } {
  foreach f $env(MZ_BLOCK_LEFS) {
    if { [file rootname [file tail $f]] ne $env(MZ_MASTER) } { read_lef $f }
  }
}
read_def $env(MZ_DEF)
set block [ord::get_db_block]
set master $env(MZ_MASTER)
set keep [expr { [info exists env(MZ_KEEP)] ? $env(MZ_KEEP) : "" }]
if { $keep ne "" } {
  if { [$block findInst $keep] eq "NULL" } { error "pinaccess: no instance $keep" }
  # every other instance goes, of every master: the points of one unique instance are made from its own master and
  # the tracks (the same "pin" and "ap" lines with the block around it, every cell's every class, 2026-12-17), and
  # pin_access on the rest of the block took 2.4 s of each 3 s run
  foreach inst [$block getInsts] {
    if { [$inst getName] ne $keep } { odb::dbInst_destroy $inst }
  }
  if { [info exists env(MZ_ORIENT)] && $env(MZ_ORIENT) ne "" } {
    set ki [$block findInst $keep]
    set bb [$ki getBBox]
    set ll [list [$bb xMin] [$bb yMin]]
    $ki setOrient $env(MZ_ORIENT)
    $ki setLocation {*}$ll
    set bb [$ki getBBox]
    if { [list [$bb xMin] [$bb yMin]] ne $ll } { error "pinaccess: $keep moved when re-oriented" }
  }
  # pin access skips unconnected pins (e.g. the Q_N left open in the block): give each open signal
  # pin of the kept instance its own net, so every pin of the cell gets its points
  foreach it [[$block findInst $keep] getITerms] {
    if { [[$it getMTerm] getSigType] in {SIGNAL CLOCK} && [$it getNet] eq "NULL" } {
      $it connect [odb::dbNet_create $block "mz_pa_open_[[$it getMTerm] getName]"]
    }
  }
}
set_thread_count 2
set_routing_layers -signal met1-met5
pin_access -min_access_points $env(MZ_MIN_AP)

foreach inst [$block getInsts] {
  if { [[$inst getMaster] getName] eq $master } {
    puts "inst [$inst getName] [$inst getOrient] [$inst getPinAccessIdx]"
  }
}
# the met1 horizontal tracks (y), to tell which access points of the kept instance (its frame: y from its lower edge)
# sit on one
if { $keep ne "" } {
  set m1_ys [[$block findTrackGrid [[ord::get_db_tech] findLayer met1]] getGridY]
  set ky0 [[[$block findInst $keep] getBBox] yMin]
}
array set aps {}
array set up {}
set nb 0
set id 1
while { 1 } {
  set ap [odb::dbAccessPoint_getAccessPoint $block $id]
  if { $ap eq "NULL" || ![$ap isValid] } { break }
  incr id
  set mp [$ap getMPin]
  if { $mp eq "NULL" } { incr nb; continue }
  set mt [$mp getMTerm]
  if { [[$mt getMaster] getName] ne $master } { continue }
  set pin [$mt getName]
  incr aps($pin)
  if { ![info exists up($pin)] } { set up($pin) 0 }
  if { [$ap hasAccess UP] } { incr up($pin) }
  # with one instance kept: where its points are (x y in the placed instance's frame) and whether they reach met1
  if { $keep ne "" } {
    lassign [$ap getPoint] ax ay
    lappend aplines "ap $pin $ax $ay up [$ap hasAccess UP] track [expr { ($ay + $ky0) in $m1_ys }]"
  }
}
if { [info exists aplines] } { puts [join $aplines "\n"] }
foreach mt [[[ord::get_db] findMaster $master] getMTerms] {
  if { [$mt getSigType] ni {SIGNAL CLOCK} } { continue }  ;# every signal pin, the latch enable (USE CLOCK) too
  set pin [$mt getName]
  if { ![info exists aps($pin)] } { set aps($pin) 0; set up($pin) 0 }
  puts "pin $pin aps $aps($pin) met1 $up($pin)"
}
puts "bpin aps $nb"

#!/usr/bin/env tclsh
# max_rc.tcl: derive the max-RC (ss) layer values of spec/block.spec from the nominal ones.
#   tclsh flow/block/max_rc.tcl            prints "rc_ss {...}" for the spec
# Nominal = the platform's setRC.tcl (sky130hs). Max = nominal x (max/nom) ratios of the PDK:
#   wires R: RESOVER resistance of rules.openrcx.sky130A.{max,nom}.calibre (OpenRCX metal n = li1..met5);
#   wires C: sum of coupling + ground capacitance over every context table of the same two decks;
#   vias R : "RESISTANCE" per cut of the PDK tech LEF sky130_fd_sc_hd__{max,nom}.tlef.
set pdk $::env(PDK_ROOT)/$::env(PDK)
set rcx $pdk/libs.tech/openlane/rules.openrcx.$::env(PDK)
set tlef $pdk/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__
set setrc $::env(FLOW_HOME)/platforms/sky130hs/setRC.tcl
set layers {li1 met1 met2 met3 met4 met5}

proc read_file { p } { set f [open $p]; set t [read $f]; close $f; return $t }

# per OpenRCX metal index: wire resistance (RESOVER 0, first row) and summed C of the context tables
proc rcx_sums { path } {
  set res {}; set csum {}
  set lines [split [read_file $path] "\n"]
  for { set i 0 } { $i < [llength $lines] } { incr i } {
    set l [lindex $lines $i]
    if { [regexp {^Metal (\d+) RESOVER 0$} $l -> m] } {
      dict set res $m [lindex [lindex $lines [expr { $i + 2 }]] 3]
    } elseif { [regexp {^Metal (\d+) (OVER|UNDER|DIAGUNDER) \d+( UNDER \d+)?$} $l -> m] } {
      set j [expr { $i + 2 }]
      while { ![string match "END DIST*" [lindex $lines $j]] } {
        lassign [lindex $lines $j] d cc cg
        if { ![dict exists $csum $m] } { dict set csum $m 0.0 }
        dict set csum $m [expr { [dict get $csum $m] + $cc + $cg }]
        incr j
      }
      set i $j
    }
  }
  return [list $res $csum]
}

proc tlef_via_res { path } {
  set out {}; set layer ""
  foreach l [split [read_file $path] "\n"] {
    if { [regexp {^\s*LAYER\s+(\S+)} $l -> layer] } { continue }
    if { [regexp {^\s*RESISTANCE\s+([0-9.eE+-]+)\s*;} $l -> r] } { dict set out $layer $r }
  }
  return $out
}

lassign [rcx_sums $rcx.nom.calibre] rnom cnom
lassign [rcx_sums $rcx.max.calibre] rmax cmax
set vnom [tlef_via_res ${tlef}nom.tlef]
set vmax [tlef_via_res ${tlef}max.tlef]

set out {}
foreach l [split [read_file $setrc] "\n"] {
  if { [regexp {^set_layer_rc -layer (\S+) -capacitance (\S+) -resistance (\S+)} $l -> layer c r] } {
    set m [expr { [lsearch $layers $layer] + 1 }]
    set kr [expr { [dict get $rmax $m] / [dict get $rnom $m] }]
    set kc [expr { [dict get $cmax $m] / [dict get $cnom $m] }]
    lappend out $layer [list c [format %.4g [expr { $c * $kc }]] r [format %.4g [expr { $r * $kr }]]]
    puts stderr [format "%-5s R x%.3f  C x%.3f" $layer $kr $kc]
  } elseif { [regexp {^set_layer_rc -via (\S+) -resistance (\S+)} $l -> via r] } {
    set k [expr { [dict get $vmax $via] / [dict get $vnom $via] }]
    lappend out $via [list r [format %.4g [expr { $r * $k }]]]
    puts stderr [format "%-5s R x%.3f" $via $k]
  }
}
puts "rc_ss {"
foreach {k v} $out { puts "  $k {$v}" }
puts "}"

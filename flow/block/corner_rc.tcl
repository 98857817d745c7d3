#!/usr/bin/env tclsh
# corner_rc.tcl: layer RC of an interconnect corner for spec/block.spec, derived from the platform and PDK files.
#   tclsh flow/block/corner_rc.tcl RC_CORNER [CORNER]   prints "rc_CORNER {...}" to paste into the spec
#     RC_CORNER nom | max | min; CORNER the spec's corner name (default: nom tt, max ss, min ff).
#     The per-layer ratios go to stderr.
# Sourced (flow/block/rc_anchor.tcl): mz_rc_setrc, mz_rc_derive, mz_rc_tol, mz_rc_corners.
#
# Derivation (one rule for every corner; stated in spec/block.spec):
#   nom      the platform's setRC.tcl (sky130hs) values, unchanged.
#   max, min nom x ratio X/nom of the PDK's own corner files, per layer:
#     wire R  RESOVER 0 resistance (first row) of rules.openrcx.<PDK>.{X,nom}.calibre
#             (OpenRCX "Metal n" = the n-th of li1 met1 ... met5);
#     wire C  sum of coupling + ground C over every OVER/UNDER/DIAGUNDER context row of the same two decks;
#     via R   RESISTANCE per cut of libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__{X,nom}.tlef.
#   Printed with 4 significant digits (%.4g): a spec value matches when it is within half a unit of
#   the 4th significant digit of the exact derived value (mz_rc_tol); nom values must be equal.

# interconnect corners from fast to slow
set mz_rc_corners {min nom max}
set mz_rc_wire_layers {li1 met1 met2 met3 met4 met5}

proc mz_rc_read { p } {
  if { ![file readable $p] } { error "corner_rc: cannot read $p" }
  set f [open $p]; set t [read $f]; close $f; return $t
}

# mz_rc_setrc PATH: {layers {li1 {c C r R} ... mcon {r R} ...} wire {signal met2 clock met5}} of a setRC.tcl
proc mz_rc_setrc { path } {
  set layers {}; set wire {}
  foreach l [split [mz_rc_read $path] "\n"] {
    if { [regexp {^\s*set_layer_rc\s+-layer\s+(\S+)\s+-capacitance\s+(\S+)\s+-resistance\s+(\S+)\s*$} $l -> n c r] } {
      dict set layers $n [list c $c r $r]
    } elseif { [regexp {^\s*set_layer_rc\s+-via\s+(\S+)\s+-resistance\s+(\S+)\s*$} $l -> n r] } {
      dict set layers $n [list r $r]
    } elseif { [regexp {^\s*set_wire_rc\s+-(signal|clock)\s+-layer\s+(\S+)\s*$} $l -> k n] } {
      dict set wire $k $n
    } elseif { [regexp {^\s*set_(layer|wire)_rc} $l] } {
      error "corner_rc: $path: line not understood: $l"
    }
  }
  if { ![dict size $layers] } { error "corner_rc: no set_layer_rc in $path" }
  return [list layers $layers wire $wire]
}

# per OpenRCX metal index: wire resistance (RESOVER 0, first row) and summed coupling + ground C
proc mz_rc_rcx_sums { path } {
  set res {}; set csum {}
  set lines [split [mz_rc_read $path] "\n"]
  for { set i 0 } { $i < [llength $lines] } { incr i } {
    set l [lindex $lines $i]
    if { [regexp {^Metal (\d+) RESOVER 0$} $l -> m] } {
      dict set res $m [lindex [lindex $lines [expr { $i + 2 }]] 3]
    } elseif { [regexp {^Metal (\d+) (OVER|UNDER|DIAGUNDER) \d+( UNDER \d+)?$} $l -> m] } {
      set j [expr { $i + 2 }]
      while { $j < [llength $lines] && ![string match "END DIST*" [lindex $lines $j]] } {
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

proc mz_rc_tlef_via_res { path } {
  set out {}; set layer ""
  foreach l [split [mz_rc_read $path] "\n"] {
    if { [regexp {^\s*LAYER\s+(\S+)} $l -> layer] } { continue }
    if { [regexp {^\s*RESISTANCE\s+([0-9.eE+-]+)\s*;} $l -> r] } { dict set out $layer $r }
  }
  return $out
}

# the platform and PDK files the derivation reads (env FLOW_HOME, PDK_ROOT, PDK)
proc mz_rc_files { rc } {
  foreach e {FLOW_HOME PDK_ROOT PDK} { if { ![info exists ::env($e)] } { error "corner_rc: \$$e not set" } }
  set pdk $::env(PDK_ROOT)/$::env(PDK)
  return [dict create setrc $::env(FLOW_HOME)/platforms/sky130hs/setRC.tcl \
    rcx $pdk/libs.tech/openlane/rules.openrcx.$::env(PDK).$rc.calibre \
    rcx_nom $pdk/libs.tech/openlane/rules.openrcx.$::env(PDK).nom.calibre \
    tlef $pdk/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__$rc.tlef \
    tlef_nom $pdk/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef]
}

# mz_rc_derive RC_CORNER: {values {layer {c C r R} ...} ratios {layer {c k r k} ...}} (exact doubles;
# nom: setRC.tcl's own strings, ratios 1)
proc mz_rc_derive { rc } {
  if { $rc ni $::mz_rc_corners } { error "corner_rc: unknown interconnect corner '$rc' (want one of $::mz_rc_corners)" }
  set fs [mz_rc_files $rc]
  set nom [dict get [mz_rc_setrc [dict get $fs setrc]] layers]
  if { $rc eq "nom" } {
    set ratios {}
    dict for {n v} $nom { dict for {k -} $v { dict set ratios $n $k 1.0 } }
    return [list values $nom ratios $ratios]
  }
  lassign [mz_rc_rcx_sums [dict get $fs rcx_nom]] rnom cnom
  lassign [mz_rc_rcx_sums [dict get $fs rcx]] rx cx
  set vnom [mz_rc_tlef_via_res [dict get $fs tlef_nom]]
  set vx [mz_rc_tlef_via_res [dict get $fs tlef]]
  set values {}; set ratios {}
  dict for {n v} $nom {
    if { [dict exists $v c] } {
      set m [expr { [lsearch $::mz_rc_wire_layers $n] + 1 }]
      if { $m == 0 || ![dict exists $rnom $m] || ![dict exists $rx $m] || ![dict exists $cnom $m] || ![dict exists $cx $m] } {
        error "corner_rc: no OpenRCX data for layer $n"
      }
      set k [dict create r [expr { [dict get $rx $m] / [dict get $rnom $m] }] c [expr { [dict get $cx $m] / [dict get $cnom $m] }]]
    } else {
      if { ![dict exists $vnom $n] || ![dict exists $vx $n] } { error "corner_rc: no tech LEF RESISTANCE for via $n" }
      set k [dict create r [expr { [dict get $vx $n] / [dict get $vnom $n] }]]
    }
    dict for {q x} $v {
      dict set values $n $q [expr { $x * [dict get $k $q] }]
      dict set ratios $n $q [dict get $k $q]
    }
  }
  return [list values $values ratios $ratios]
}

# half a unit of the 4th significant digit of x (the rounding of %.4g), plus float slack
proc mz_rc_tol { x } {
  if { $x == 0 } { return 0.0 }
  set e [expr { int(floor(log10(abs($x)))) }]
  return [expr { 0.5 * pow(10, $e - 3) * (1 + 1e-9) }]
}

if { [info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]] } {
  if { [llength $argv] < 1 || [llength $argv] > 2 || [string match -* [lindex $argv 0]] } {
    puts stderr "usage: corner_rc.tcl nom|max|min \[CORNER\]"; exit 2
  }
  set rc [lindex $argv 0]
  if { $rc ni $mz_rc_corners } { puts stderr "corner_rc: unknown interconnect corner '$rc' (want one of $mz_rc_corners)"; exit 2 }
  set name [expr { [llength $argv] == 2 ? [lindex $argv 1] : [dict get {nom tt max ss min ff} $rc] }]
  if { [catch { mz_rc_derive $rc } d] } { puts stderr $d; exit 2 }
  puts "rc_$name {"
  dict for {n v} [dict get $d values] {
    set o {}
    foreach q {c r} {
      if { ![dict exists $v $q] } { continue }
      if { $rc eq "nom" } { lappend o $q [dict get $v $q] } else { lappend o $q [format %.4g [dict get $v $q]] }
    }
    puts "  $n {$o}"
    set k [dict get $d ratios $n]
    puts stderr [format "%-5s R x%.3f%s" $n [dict get $k r] [expr { [dict exists $k c] ? [format "  C x%.3f" [dict get $k c]] : "" }]]
  }
  puts "}"
}

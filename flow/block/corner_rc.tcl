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
#     via R   max: RESISTANCE per cut of libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__{max,nom}.tlef;
#             min: the PDK's low-resistance model corner, libs.tech/combined/continuous/parameters_res_{low,nom}.spice
#             (sw_rcl1 = mcon, sw_rcvia, sw_rcvia2..4; value = nominal + corner_factor x shift, corner_factor 1 as
#             every section of combined/sky130.lib.spice sets it; these files serve its ll and lh sections).
#             Why not the min tech LEF: its cut R are those of the legacy r+c file res_low__cap_high.spice, and
#             for via2, via3, via4 (0.5, 0.5, 0.012 ohm: x0.147, x0.147, x0.032 of nom) the PDK's own models
#             disagree: the continuous low corner has 1.373 ohm for via2..4 (x0.403), the legacy both-low file
#             res_low__cap_low.spice 1.373, 1.373, 0.1224 (x0.403, x0.403, x0.322). A via cut 30x below nominal
#             is no process spread. For mcon and via the min tech LEF and the model corner agree (1.6, 2.0 ohm).
#             mz_rc_via_check prints all three sources side by side.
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

# via R per cut of the spice low-R corner: tech LEF via name -> model parameter
set mz_rc_spice_via {mcon sw_rcl1 via sw_rcvia via2 sw_rcvia2 via3 sw_rcvia3 via4 sw_rcvia4}
# corner_factor of the model sections (combined/sky130.lib.spice: ".param corner_factor=1" in each)
set mz_rc_corner_factor 1.0

# mz_rc_spice_via_res PATH: {mcon R via R ...} (ohm) from ".param sw_rcvia = {NOM+corner_factor*SHIFT} + ..."
proc mz_rc_spice_via_res { path } {
  set out {}
  set t [mz_rc_read $path]
  foreach {via par} $::mz_rc_spice_via {
    set num {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    if { ![regexp -line "^\\.param\\s+$par\\s*=\\s*\\{($num)\\+corner_factor\\*($num)\\}" $t -> a b] } {
      error "corner_rc: no '.param $par = {NOM+corner_factor*SHIFT}' in $path"
    }
    dict set out $via [expr { $a + $::mz_rc_corner_factor * $b }]
  }
  return $out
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
    tlef_nom $pdk/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef \
    res_low $pdk/libs.tech/combined/continuous/parameters_res_low.spice \
    res_nom $pdk/libs.tech/combined/continuous/parameters_res_nom.spice \
    legacy_ll $pdk/libs.tech/ngspice/r+c/res_low__cap_low.spice \
    legacy_tt $pdk/libs.tech/ngspice/r+c/res_typical__cap_typical.spice]
}

# mz_rc_via_ratios RC_CORNER: {via ratio ...} X/nom of the via R source of that corner (see the header)
proc mz_rc_via_ratios { rc } {
  set fs [mz_rc_files $rc]
  if { $rc eq "min" } {
    set lo [mz_rc_spice_via_res [dict get $fs res_low]]; set no [mz_rc_spice_via_res [dict get $fs res_nom]]
  } else {
    set lo [mz_rc_tlef_via_res [dict get $fs tlef]]; set no [mz_rc_tlef_via_res [dict get $fs tlef_nom]]
  }
  set out {}
  dict for {n r} $no { if { [dict exists $lo $n] } { dict set out $n [expr { [dict get $lo $n] / $r }] } }
  return $out
}

# mz_rc_via_check: lines comparing the min via R sources of the PDK (low of nominal ohm per cut, x nom):
# the min tech LEF, the continuous low-R model corner (used), the legacy both-low r+c file. The model's
# nominal via4 (3.41 ohm) repeats via3's, not the tech LEF's 0.38: only its ratio is used.
proc mz_rc_via_check { } {
  set fs [mz_rc_files min]
  set tl [mz_rc_tlef_via_res [dict get $fs tlef]]; set tn [mz_rc_tlef_via_res [dict get $fs tlef_nom]]
  set sl [mz_rc_spice_via_res [dict get $fs res_low]]; set sn [mz_rc_spice_via_res [dict get $fs res_nom]]
  set ll [mz_rc_legacy_via_res [dict get $fs legacy_ll]]; set lt [mz_rc_legacy_via_res [dict get $fs legacy_tt]]
  set out {}
  foreach {n -} $::mz_rc_spice_via {
    lappend out [format "via R min %-5s tech LEF min %.4g of %.4g ohm (x%.3f), model low %.4g of %.4g ohm (x%.3f, used), legacy ll %.4g of %.4g ohm (x%.3f)" $n \
      [dict get $tl $n] [dict get $tn $n] [expr { [dict get $tl $n] / [dict get $tn $n] }] \
      [dict get $sl $n] [dict get $sn $n] [expr { [dict get $sl $n] / [dict get $sn $n] }] \
      [dict get $ll $n] [dict get $lt $n] [expr { [dict get $ll $n] / [dict get $lt $n] }]]
  }
  return $out
}

# mz_rc_legacy_via_res PATH: {mcon R via R ...} of a legacy ngspice r+c file ("+ rcvia2=1.373")
proc mz_rc_legacy_via_res { path } {
  set t [mz_rc_read $path]; set out {}
  foreach {via par} $::mz_rc_spice_via {
    set p [string range $par 3 end]
    if { ![regexp -line "^\\+\\s*$p\\s*=\\s*(\\S+)" $t -> r] } { error "corner_rc: no $p in $path" }
    dict set out $via $r
  }
  return $out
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
  set vk [mz_rc_via_ratios $rc]
  set values {}; set ratios {}
  dict for {n v} $nom {
    if { [dict exists $v c] } {
      set m [expr { [lsearch $::mz_rc_wire_layers $n] + 1 }]
      if { $m == 0 || ![dict exists $rnom $m] || ![dict exists $rx $m] || ![dict exists $cnom $m] || ![dict exists $cx $m] } {
        error "corner_rc: no OpenRCX data for layer $n"
      }
      set k [dict create r [expr { [dict get $rx $m] / [dict get $rnom $m] }] c [expr { [dict get $cx $m] / [dict get $cnom $m] }]]
    } else {
      if { ![dict exists $vk $n] } { error "corner_rc: no $rc via resistance for via $n" }
      set k [dict create r [dict get $vk $n]]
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

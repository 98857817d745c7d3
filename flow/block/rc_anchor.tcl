#!/usr/bin/env tclsh
# rc_anchor.tcl [-table CORNERS.tcl] SPEC LIB...: are the spec's corners the project's Liberty corners, and its
# corner RC values the platform's and the PDK's own?
# Prints info lines, then one line "PASS rc_anchor: ..." or "FAIL rc_anchor: <mismatches>"; exit 0/1 (2: bad input).
#   LIB...   the Liberty of each corner: the one file whose name ends in __<corner_lib(c)>.lib
#   -table   the project's corner table (default spec/corners.tcl beside this repo's flow/)
# For every corner c of the spec's `corners` (data-driven: a new corner is a spec change):
#   table    the spec's corners are the Liberty corners of the corner table (rows whose liberty is their own
#            name), each once: {corner_lib(c)} = those rows; c is the model section of its row (tt, ss, ff).
#   values   rc_c equals the derivation of its interconnect corner corner_rc(c) computed anew from the
#            platform/PDK files (flow/block/corner_rc.tcl): nom = setRC.tcl exactly (numeric equality);
#            max/min within half a unit of the 4th significant digit (the %.4g the spec was printed with).
#            Same layers and vias as setRC.tcl, c and r on each wire layer, r on each via.
#   pairing  the spec's rule "slow interconnect with the slow Liberty": ranking the corners by the mean
#            of every cell_rise/cell_fall entry of their Liberty and by interconnect corner
#            (min < nom < max) gives the same strict order; the derived values of
#            min <= nom <= max on every layer (the order of the interconnect corners is the PDK's).
#   rcx      the sign-off extraction rules of c are the same interconnect corner: the PDK deck
#            libs.tech/openlane/rules.openrcx.<PDK>.<corner_rc(c)>.calibre, or for nom the platform's
#            own nominal rules (platform rcx_patterns.rules, its RCX_RULES).
# Also: wire_rc_layers equals setRC.tcl's set_wire_rc layers; no rc_<x> or corner_rc entry for a
# corner not in `corners`.
source [file join [file dirname [info script]] spec.tcl]
source [file join [file dirname [info script]] corner_rc.tcl]
set tablef [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] spec corners.tcl]
if { [lindex $argv 0] eq "-table" } { set tablef [lindex $argv 1]; set argv [lrange $argv 2 end] }
if { [llength $argv] < 2 || [llength [lsearch -all -glob $argv -*]] } {
  puts stderr "usage: rc_anchor.tcl \[-table CORNERS.tcl\] SPEC LIB..."; exit 2
}
set libs [lassign $argv specf]
if { [catch { mz_read_spec $specf } s] } { puts stderr $s; exit 2 }
if { [catch { source $tablef } e] || ![info exists MZ_CORNERS] } { puts stderr "rc_anchor: corner table $tablef: $e"; exit 2 }
set bad {}
proc bad { msg } { lappend ::bad $msg }
proc v { k } { upvar 1 s s; if { [catch { mz_spec_get $s $k } x] } { bad $x; return {} }; return $x }
proc num { x } { string is double -strict $x }

# mz_lib_mean_delay PATH: {mean count} of every entry of every cell_rise / cell_fall table
proc mz_lib_mean_delay { path } {
  set sum 0.0; set n 0; set in 0; set buf ""
  foreach l [split [mz_rc_read $path] "\n"] {
    if { [regexp {^\s*(cell_rise|cell_fall)\s*\(} $l] } { set in 1; continue }
    if { !$in } { continue }
    if { $buf eq "" && ![regexp {^\s*values\s*\(} $l] } { if { [regexp {^\s*\}} $l] } { set in 0 }; continue }
    append buf $l
    if { ![regexp {\)\s*;\s*$} $l] } { continue }
    foreach {- q} [regexp -all -inline {"([^"]*)"} $buf] {
      foreach x [split $q ,] {
        set x [string trim $x]
        if { ![num $x] } { error "rc_anchor: $path: table entry '$x' not a number" }
        set sum [expr { $sum + $x }]; incr n
      }
    }
    set buf ""; set in 0
  }
  if { !$n } { error "rc_anchor: $path: no cell_rise/cell_fall tables" }
  return [list [expr { $sum / $n }] $n]
}

set setrc [mz_rc_setrc [dict get [mz_rc_files nom] setrc]]
set nom_layers [dict get $setrc layers]
set corners [v corners]
set clib [v corner_lib]
set crc [v corner_rc]
set rcx [v rcx]
if { ![llength $corners] } { bad "no corners" }

# stale entries: every rc_<x> / corner_rc / corner_lib / rcx key names a corner of the list
foreach k [dict keys $s rc_*] {
  set c [string range $k 3 end]
  if { $c ni $corners } { bad "$k given but $c not in corners {$corners}" }
}
foreach {key d} [list corner_rc $crc corner_lib $clib rcx $rcx] {
  foreach c [dict keys $d] { if { $c ni $corners } { bad "$key names $c, not in corners {$corners}" } }
}

# the corner table: the spec's corners are its Liberty corners, each once, named by their model section
set table_libs {}
dict for {n row} $MZ_CORNERS { if { [dict get $row liberty] eq $n } { lappend table_libs $n } }
set spec_libs {}
foreach c $corners {
  if { ![dict exists $clib $c] } { continue }
  set l [dict get $clib $c]
  if { $l in $spec_libs } { bad "corner_lib: $l given to more than one corner" }
  lappend spec_libs $l
  if { $l ni $table_libs } { bad "corner $c: Liberty corner $l is not a Liberty corner of [file tail $tablef] ({$table_libs})"; continue }
  set sec [dict get $MZ_CORNERS $l section]
  if { $sec ne $c } { bad "corner $c: its Liberty corner $l is of model section $sec (name the corner $sec)" }
}
foreach l $table_libs {
  if { $l ni $spec_libs } { bad "Liberty corner $l of [file tail $tablef] is not among the spec's corners {$corners}" }
}

# wire layers of estimate_parasitics: the platform's
if { [dict exists $s wire_rc_layers] } {
  foreach k [lsort -unique [concat [dict keys [v wire_rc_layers]] [dict keys [dict get $setrc wire]]]] {
    set want [expr { [dict exists $setrc wire $k] ? [dict get $setrc wire $k] : "none" }]
    set got [expr { [dict exists [v wire_rc_layers] $k] ? [dict get [v wire_rc_layers] $k] : "none" }]
    if { $got ne $want } { bad "wire_rc_layers $k $got, setRC.tcl $want" }
  }
} else { bad "spec: key wire_rc_layers missing" }

# derivations of the interconnect corners the spec uses (and all three for the order check)
set der {}
foreach rc $mz_rc_corners {
  if { [catch { mz_rc_derive $rc } d] } { puts stderr $d; exit 2 }
  dict set der $rc $d
}
# PDK order min <= nom <= max on every layer
foreach {lo hi} [list min nom nom max] {
  dict for {n v} $nom_layers {
    dict for {q -} $v {
      set a [dict get $der $lo values $n $q]; set b [dict get $der $hi values $n $q]
      if { $a > $b } { bad "PDK order: $lo $n $q $a > $hi $b" }
    }
  }
}

# values
set nchk 0
foreach c $corners {
  if { ![dict exists $crc $c] } { bad "corner_rc: no interconnect corner for $c"; continue }
  set rc [dict get $crc $c]
  if { $rc ni $mz_rc_corners } { bad "corner_rc $c: unknown interconnect corner '$rc' (want one of $mz_rc_corners)"; continue }
  if { ![dict exists $s rc_$c] } { bad "spec: key rc_$c missing"; continue }
  set spec_rc [dict get $s rc_$c]
  if { [catch { dict size $spec_rc }] } { bad "rc_$c: not a layer list"; continue }
  set want [dict get $der $rc values]
  foreach n [dict keys $spec_rc] { if { ![dict exists $want $n] } { bad "rc_$c: layer $n not in setRC.tcl" } }
  set nb 0
  dict for {n w} $want {
    if { ![dict exists $spec_rc $n] } { bad "rc_$c: layer $n missing (setRC.tcl has it)"; continue }
    set g [dict get $spec_rc $n]
    if { [catch { dict keys $g } gk] || [lsort $gk] ne [lsort [dict keys $w]] } { bad "rc_$c $n: keys {$g}, want [dict keys $w]"; continue }
    dict for {q x} $w {
      set y [dict get $g $q]
      incr nchk
      if { ![num $y] } { bad "rc_$c $n $q '$y' not a number"; continue }
      if { $rc eq "nom" } {
        if { $y != $x } { incr nb; bad "rc_$c $n $q $y, setRC.tcl $x (nom: equal)" }
      } elseif { abs($y - $x) > [mz_rc_tol $x] } {
        incr nb; bad [format "rc_%s %s %s %s, derived %s %.7g (%+.2f%%, tolerance %.2g)" $c $n $q $y $rc $x [expr { 100.0 * ($y - $x) / $x }] [mz_rc_tol $x]]
      }
    }
  }
  set ks [dict get $der $rc ratios]
  set rr {}; set cr {}; set vr {}
  dict for {n k} $ks { if { [dict exists $k c] } { lappend rr [dict get $k r]; lappend cr [dict get $k c] } else { lappend vr [dict get $k r] } }
  puts [format "info rc %s = %s: wire R x%.3f..%.3f, C x%.3f..%.3f, via R x%.3f..%.3f of nom; %s" $c $rc \
    [tcl::mathfunc::min {*}$rr] [tcl::mathfunc::max {*}$rr] [tcl::mathfunc::min {*}$cr] [tcl::mathfunc::max {*}$cr] \
    [tcl::mathfunc::min {*}$vr] [tcl::mathfunc::max {*}$vr] [expr { $nb ? "$nb value(s) differ" : "spec matches" }]]
}

# the min corner's via R: its source beside the PDK's other two (flow/block/corner_rc.tcl, header)
if { "min" in [lmap c $corners { expr { [dict exists $crc $c] ? [dict get $crc $c] : "" } }] } {
  foreach l [mz_rc_via_check] { puts "info $l" }
}

# rcx per corner: the same interconnect corner (nom may use the platform's own nominal rules, its RCX_RULES)
set platform_rcx rcx_patterns.rules
foreach c $corners {
  if { ![dict exists $rcx $c] || ![dict exists $crc $c] } { bad "rcx: no rules for $c"; continue }
  lassign [dict get $rcx $c] root rel
  set rc [dict get $crc $c]
  if { $rc ni $mz_rc_corners } { continue }
  set deck rules.openrcx.$::env(PDK).$rc.calibre
  set ok [expr { ($root eq "pdk" && $rel eq "libs.tech/openlane/$deck") || ($rc eq "nom" && $root eq "platform" && $rel eq $platform_rcx) }]
  if { !$ok } { bad "rcx $c {$root $rel}: corner_rc $rc wants {pdk libs.tech/openlane/$deck}[expr { $rc eq {nom} ? " or {platform $platform_rcx}" : {} }]" }
  set path [expr { $root eq "pdk" ? "$::env(PDK_ROOT)/$::env(PDK)/$rel" : "$::env(FLOW_HOME)/platforms/sky130hs/$rel" }]
  if { $root ni {pdk platform} } { bad "rcx $c: unknown root $root" } elseif { ![file readable $path] } { bad "rcx $c: no file $path" }
}

# pairing: Liberty speed order = interconnect order
set speed {}
foreach c $corners {
  if { ![dict exists $clib $c] } { bad "corner_lib: no Liberty corner for $c"; continue }
  set lf [lsearch -all -inline -glob $libs "*__[dict get $clib $c].lib"]
  if { [llength $lf] != 1 } { bad "corner $c: want one Liberty *__[dict get $clib $c].lib among the [llength $libs] given, found [llength $lf]"; continue }
  if { ![file readable [lindex $lf 0]] } { bad "corner $c: no Liberty [lindex $lf 0]"; continue }
  if { [catch { mz_lib_mean_delay [lindex $lf 0] } md] } { puts stderr $md; exit 2 }
  dict set speed $c $md
  puts [format "info corner %s: Liberty %s mean delay %.4f ns over %d entries, interconnect %s" $c [dict get $clib $c] \
    {*}$md [expr { [dict exists $crc $c] ? [dict get $crc $c] : "?" }]]
}
set cs [dict keys $speed]
foreach a $cs {
  foreach b $cs {
    if { $a eq $b || ![dict exists $crc $a] || ![dict exists $crc $b] } { continue }
    lassign [dict get $speed $a] da na; lassign [dict get $speed $b] db nb
    if { [string compare $a $b] < 0 && $na != $nb } { bad "Libertys of $a and $b have different table sizes ($na, $nb): speeds not comparable" }
    set ra [lsearch $mz_rc_corners [dict get $crc $a]]; set rb [lsearch $mz_rc_corners [dict get $crc $b]]
    if { $ra < 0 || $rb < 0 } { continue }
    if { $da > $db && $ra <= $rb } {
      bad [format "pairing: %s (Liberty %.4f ns) is slower than %s (%.4f ns) but its interconnect %s is not slower than %s" \
        $a $da $b $db [dict get $crc $a] [dict get $crc $b]]
    } elseif { $da == $db && [string compare $a $b] < 0 } {
      bad "pairing: $a and $b have Libertys of the same speed ([dict get $clib $a], [dict get $clib $b])"
    }
  }
}

if { [llength $bad] } {
  puts "FAIL rc_anchor: [llength $bad] mismatch(es): [join [lrange $bad 0 7] {; }]"
  exit 1
}
puts "PASS rc_anchor: [file tail $specf] corners {$corners} = the Liberty corners of [file tail $tablef]; $nchk RC values equal the platform's setRC.tcl (nom) or the PDK derivation (max/min) to their printed digits; Liberty speed order = interconnect order"

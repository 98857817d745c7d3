#!/usr/bin/env tclsh
# check.tcl GATE ARGS...: the block's gates. Prints one line "PASS gate: ..." or "FAIL gate: ...",
# exit 0 on PASS, 1 on FAIL, 2 on bad use.
#   drt LOG                 the last "DRT-0199 Number of violations = N" of the detailed-route log: N == 0
#   cells DEF PATTERN...    every placed component's master matches one of the glob PATTERNs
#   cover DEF MASTER...     every MASTER (each cell of cells/) has at least one placed component
#   liberty "MASTER..." CORNER=FILE[,FILE...]...
#                           in each corner's Liberty files, every MASTER has exactly one cell group (a missing or
#                           twice-given cell fails: no silent fallback, no ambiguous stand-in)
#   sta [-tristate] STA_RPT CORNER...
#                           each CORNER (spec/block.spec's corners) has exactly one "slack <corner> max S" (setup),
#                           one "slack <corner> min S" (hold), one "limits <corner> violators N"; every S >= 0, N == 0;
#                           no lines of a corner not named; every "tristate <corner> max|min S" line has S >= 0, and
#                           with -tristate (a block holding a three-state cell) each CORNER has exactly one of each and
#                           one "tristate <corner> arcs N pins M" with N, M > 0 (the enable paths were timed)
#   pinaccess RPT MIN       every "pin <master> <pin> <orient> aps N met1 M" line has M >= MIN (access points that
#                           reach met1; at least one line)
#   drc RPT                 every "<tool> errors N" line has N == 0 (at least one such line)
#   lvs NETGEN_OUT          the rules of gen/netgen_result.tcl (shared with the cell gate gen/lvs.sh): netgen's final
#                           result is a unique match, pin lists equivalent, no property error (a device's W or L past
#                           the kit setup's tolerance in any subcircuit); a FAIL line per failure, the last one the gate's
proc rd { p } { set f [open $p]; set t [read $f]; close $f; return $t }
proc done { ok gate msg } {
  puts "[expr { $ok ? "PASS" : "FAIL" }] $gate: $msg"
  exit [expr { $ok ? 0 : 1 }]
}
set argv [lassign $argv gate]
switch -- $gate {
  drt {
    lassign $argv log
    set n ""
    foreach {- v} [regexp -all -inline {DRT-0199\]\s+Number of violations = (\d+)} [rd $log]] { set n $v }
    if { $n eq "" } { done 0 drt "no DRT-0199 violation count in [file tail $log] (detailed route did not finish)" }
    done [expr { $n == 0 }] drt "$n violation(s) after detailed routing (last DRT-0199)"
  }
  cells {
    set pats [lassign $argv def]
    set t [rd $def]
    if { ![regexp {(?s)\nCOMPONENTS (\d+) ;(.*?)\nEND COMPONENTS} $t -> n body] } { done 0 cells "no COMPONENTS in [file tail $def]" }
    set count [dict create]; set bad {}
    foreach {- inst master} [regexp -all -inline {\n\s*-\s+(\S+)\s+(\S+)} $body] {
      dict incr count $master
      set ok 0
      foreach p $pats { if { [string match $p $master] } { set ok 1; break } }
      if { !$ok } { lappend bad "$inst ($master)" }
    }
    set summary [join [lmap {m k} $count { string cat "$k $m" }] ", "]
    if { [llength $bad] } { done 0 cells "[llength $bad] instance(s) of masters not allowed: [lrange $bad 0 4]; all: $summary" }
    done 1 cells "$n components: $summary"
  }
  cover {
    set masters [lassign $argv def]
    set t [rd $def]
    if { ![regexp {(?s)\nCOMPONENTS (\d+) ;(.*?)\nEND COMPONENTS} $t -> n body] } { done 0 cover "no COMPONENTS in [file tail $def]" }
    set count [dict create]
    foreach {- inst master} [regexp -all -inline {\n\s*-\s+(\S+)\s+(\S+)} $body] { dict incr count $master }
    set missing [lmap m $masters { expr { [dict exists $count $m] ? [continue] : $m } }]
    set have [lmap m $masters { expr { [dict exists $count $m] ? "[dict get $count $m] $m" : [continue] } }]
    if { ![llength $masters] } { done 0 cover "no cells given" }
    if { [llength $missing] } { done 0 cover "not in the block: [join $missing {, }] (every cell of cells/ must be; placed: [join $have {, }])" }
    done 1 cover "every cell of cells/ placed: [join $have {, }]"
  }
  liberty {
    set specs [lassign $argv masters]
    if { ![llength $masters] || ![llength $specs] } { puts "usage: check.tcl liberty \"MASTER...\" CORNER=FILE\[,FILE...\]..."; exit 2 }
    set bad {}; set good {}
    foreach sp $specs {
      if { ![regexp {^([^=]+)=(.+)$} $sp -> corner files] } { puts "check.tcl liberty: bad corner '$sp' (want CORNER=FILE[,FILE...])"; exit 2 }
      set where [dict create]
      foreach f [split $files ,] {
        if { ![file readable $f] } { lappend bad "$corner: no file $f"; continue }
        foreach {- m} [regexp -all -inline -line {^\s*cell\s*\(\s*"?([^"\s)]+)"?\s*\)} [rd $f]] { dict lappend where $m [file tail $f] }
      }
      foreach m $masters {
        set n [expr { [dict exists $where $m] ? [llength [dict get $where $m]] : 0 }]
        if { $n == 0 } { lappend bad "$corner: no Liberty of $m in [join [lmap f [split $files ,] { file tail $f }] { }]" 
        } elseif { $n > 1 } { lappend bad "$corner: $m given $n times ([join [dict get $where $m] {, }])"
        } else { lappend good "$corner $m [dict get $where $m]" }
      }
    }
    if { [llength $bad] } { done 0 liberty [join $bad "; "] }
    done 1 liberty "every cell has one Liberty group at every corner ([join $good {, }])"
  }
  sta {
    set tri 0
    if { [lindex $argv 0] eq "-tristate" } { set tri 1; set argv [lrange $argv 1 end] }
    set corners [lassign $argv rptf]
    if { ![llength $corners] } { puts "usage: check.tcl sta \[-tristate\] STA_RPT CORNER..."; exit 2 }
    set t [rd $rptf]; set bad {}; set seen {}
    foreach {- c d s} [regexp -all -inline -line {^slack (\S+) (max|min) (\S+)$} $t] {
      dict lappend seen "$c $d" $s
      if { ![string is double -strict $s] || $s < 0 } { lappend bad "$c [dict get {max setup min hold} $d] slack $s" }
    }
    set tseen {}
    foreach {- c d s} [regexp -all -inline -line {^tristate (\S+) (max|min) (\S+)$} $t] {
      dict lappend tseen "$c $d" $s
      if { ![string is double -strict $s] || $s < 0 } { lappend bad "$c three-state enable [dict get {max setup min hold} $d] slack $s" }
    }
    foreach {- c n m} [regexp -all -inline -line {^tristate (\S+) arcs (\d+) pins (\d+)$} $t] {
      dict lappend tseen "$c arcs" $n
      if { $n == 0 || $m == 0 } { lappend bad "$c: $n three-state enable arc(s) on $m pin(s)" }
    }
    foreach k [dict keys $tseen] {
      if { [lindex $k 0] ni $corners } { lappend bad "corner [lindex $k 0] reported (tristate) but not among {$corners}" }
    }
    if { $tri } {
      foreach c $corners {
        foreach k {max min arcs} {
          set n [expr { [dict exists $tseen "$c $k"] ? [llength [dict get $tseen "$c $k"]] : 0 }]
          if { $n != 1 } { lappend bad "corner $c: $n 'tristate $c $k' line(s), want 1 (three-state enable paths)" }
        }
      }
    }
    foreach {- c n} [regexp -all -inline -line {^limits (\S+) violators (\d+)$} $t] {
      dict lappend seen "$c limits" $n
      if { $n != 0 } { lappend bad "$c $n limit violator(s)" }
    }
    foreach c $corners {
      foreach k {max min limits} {
        set n [expr { [dict exists $seen "$c $k"] ? [llength [dict get $seen "$c $k"]] : 0 }]
        if { $n != 1 } { lappend bad "corner $c: $n '[expr { $k eq {limits} ? {limits} : {slack} }] $c[expr { $k eq {limits} ? {} : " $k" }]' line(s), want 1" }
      }
    }
    foreach k [dict keys $seen] {
      if { [lindex $k 0] ni $corners } { lappend bad "corner [lindex $k 0] reported but not among {$corners}" }
    }
    if { [llength $bad] } { done 0 sta [join [lsort -unique $bad] "; "] }
    set tmsg [expr { [dict size $tseen] ? "; three-state enable paths: [join [lmap {k v} $tseen { string cat "$k $v" }] {, }]" : "" }]
    done 1 sta "setup and hold slack >= 0 and no limit violators at every corner ($corners): [join [lmap {k v} $seen { expr { [lindex $k 1] eq {limits} ? [continue] : "$k $v" } }] {, }]$tmsg"
  }
  pinaccess {
    lassign $argv rptf min
    set t [rd $rptf]; set bad {}; set all {}
    foreach {- m p o n u} [regexp -all -inline -line {^pin (\S+) (\S+) (\S+) aps (\d+) met1 (\d+)} $t] {
      lappend all "$p/$o=$u"
      if { $u < $min } { lappend bad "[regsub {^.*__} $m {}] $p $o has $u ($n access points)" }
    }
    if { ![llength $all] } { done 0 pinaccess "no pin lines in [file tail $rptf]" }
    if { [llength $bad] } { done 0 pinaccess "fewer than $min met1 access points: [join $bad {, }]" }
    done 1 pinaccess "every signal pin has >= $min met1 access points in every orientation R0 MX MY R180 ([llength $all] pin/orientation pairs, least [tcl::mathfunc::min {*}[lmap x $all { lindex [split $x =] 1 }]])"
  }
  drc {
    lassign $argv rptf
    set t [rd $rptf]; set bad {}; set all {}
    foreach {- tool n} [regexp -all -inline -line {^(\S+) errors (\S+)$} $t] {
      lappend all "$tool $n"
      if { ![string is integer -strict $n] || $n != 0 } { lappend bad "$tool $n" }
    }
    if { ![llength $all] } { done 0 drc "no '<tool> errors N' lines in [file tail $rptf]" }
    if { [llength $bad] } { done 0 drc "errors: [join $bad {, }]" }
    done 1 drc "0 errors ([join $all {, }])"
  }
  lvs {
    lassign $argv outf
    source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] gen netgen_result.tcl]
    if { ![file readable $outf] } { done 0 lvs "no netgen output [file tail $outf]" }
    set fails [netgen_result::failures [rd $outf]]
    if { [llength $fails] } {
      foreach x [lrange $fails 0 end-1] { puts "FAIL lvs: $x" }
      done 0 lvs "[lindex $fails end] ([llength $fails] failure(s))"
    }
    done 1 lvs "circuits match uniquely, pin lists equivalent, no property error"
  }
  default { puts "usage: check.tcl drt|cells|cover|liberty|sta|pinaccess|drc|lvs ..."; exit 2 }
}

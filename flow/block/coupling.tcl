#!/usr/bin/env tclsh
# coupling.tcl: coupling of the storage nets of the routed block, from SPEF files with coupling capacitors.
#
#   tclsh flow/block/coupling.tcl check -storage "MASTER_GLOB:PIN,PIN ..." (-bound FF | -bound_rpt RPT) SPEF...
#       Storage nets: every net on a storage pin (PIN) of an instance whose master (the *D of the SPEF's *CONN)
#       matches MASTER_GLOB. Coupling between two nets = the sum of every coupling capacitor between a node of one
#       and a node of the other (a SPEF may list a capacitor in both nets' *CAP sections: each section is summed on
#       its own and the two sums must agree). Fails if a storage net has more coupling than the bound to any one
#       other net, in any of the SPEF files. -bound_rpt reads the line "BOUND <x> fF" of sim/coupling.tcl's report
#       (of several reports, space-separated: the smallest).
#       Prints one "net ..." line per storage net and SPEF (its worst aggressor) and a last line "PASS coupling: ..."
#       or "FAIL coupling: ..."; exit 0 PASS, 1 FAIL, 2 bad use or unreadable SPEF.
#   tclsh flow/block/coupling.tcl inject -in SPEF -out SPEF -storage ... (-bound FF | -bound_rpt RPT)
#       -victim NET|worst -aggressor NET|worst -total X [-parts K]
#       A copy of SPEF where the coupling between victim and aggressor is X x bound in total: the missing amount is
#       added as K coupling capacitors (equal parts, each listed in both nets' *CAP sections, D_NET totals updated).
#       worst = the storage net with the largest coupling to one net / that net's largest aggressor.
#       Prints "injected <victim> <aggressor> <added fF> total <fF>".

proc die { msg } { puts stderr "coupling.tcl: $msg"; exit 2 }
proc rd { p } {
  if { ![file readable $p] } { die "cannot read $p" }
  set f [open $p]; set t [read $f]; close $f; return $t
}

# ------------------------------------------------------------------ SPEF reader
# Returns a dict: unit (F per C_UNIT), nets {name {ref total conn {node master ...} gnd C cc {{a b v} ...}}},
# lines (the file's lines), sect {name {first last capline}} (line indices, for injection).
proc spef_read { path } {
  set lines [split [rd $path] \n]
  set names [dict create]
  set unit ""
  set nets [dict create]
  set sect [dict create]
  set state top
  set cur ""
  set i -1
  foreach l $lines {
    incr i
    set t [string trim $l]
    if { $t eq "" || [string match //* $t] } { continue }
    set w [regexp -all -inline {\S+} $t]
    switch -glob -- [lindex $w 0] {
      *C_UNIT {
        lassign $w - n u
        set m [dict get {PF 1e-12 FF 1e-15 NF 1e-9 UF 1e-6 F 1} [string toupper $u]]
        set unit [expr { $n * $m }]
        continue
      }
      *NAME_MAP { set state map; continue }
      *PORTS - *POWER_NETS - *GROUND_NETS - *DEFINE - *PDEFINE { set state top; continue }
      *D_NET {
        if { $unit eq "" } { die "$path: no *C_UNIT before the first *D_NET" }
        lassign $w - ref total
        set cur [spef_name $names $ref]
        if { [dict exists $nets $cur] } { die "$path: net $cur given twice" }
        dict set nets $cur [dict create ref $ref total $total conn {} gnd 0.0 cc {}]
        dict set sect $cur [list $i $i -1]
        set state dnet
        continue
      }
      *R_NET { die "$path: *R_NET (reduced nets) carry no coupling: extract with coupling kept" }
      *CONN { set state conn; continue }
      *CAP { set state cap; dict set sect $cur [lreplace [dict get $sect $cur] 2 2 $i]; continue }
      *RES - *INDUC { set state res; continue }
      *END {
        if { $state in {conn cap res dnet} } { dict set sect $cur [lreplace [dict get $sect $cur] 1 1 $i] }
        set state top; set cur ""; continue
      }
    }
    switch $state {
      map {
        if { [llength $w] == 2 && [string match {\**} [lindex $w 0]] } { dict set names [lindex $w 0] [lindex $w 1] }
      }
      conn {
        if { [lindex $w 0] ni {*P *I} } { continue }
        set node [spef_node $names [lindex $w 1]]
        set master ""
        set k [lsearch -exact $w *D]
        if { $k >= 0 } { set master [lindex $w [expr { $k + 1 }]] }
        if { [lindex $w 0] eq "*I" && $master eq "" } { die "$path: net $cur: instance pin $node has no *D master" }
        dict set nets $cur conn [concat [dict get $nets $cur conn] [list $node $master]]
      }
      cap {
        if { [llength $w] == 3 } {
          dict set nets $cur gnd [expr { [dict get $nets $cur gnd] + [lindex $w 2] * $unit }]
        } elseif { [llength $w] == 4 } {
          lassign $w - a b v
          if { ![string is double -strict $v] } { die "$path: net $cur: bad capacitor line: $t" }
          dict set nets $cur cc [concat [dict get $nets $cur cc] \
            [list [list [spef_node $names $a] [spef_node $names $b] [expr { $v * $unit }]]]]
        } else {
          die "$path: net $cur: bad capacitor line: $t"
        }
      }
    }
  }
  if { ![dict size $nets] } { die "$path: no *D_NET" }
  return [dict create unit $unit nets $nets lines $lines sect $sect]
}

# *12 -> its name in the name map (unchanged if not mapped)
proc spef_name { names ref } {
  if { [dict exists $names $ref] } { return [dict get $names $ref] }
  return $ref
}
# a node: *12:3 or *12:Q with the mapped part resolved
proc spef_node { names tok } {
  if { [regexp {^(\*[0-9]+)(:.*)?$} $tok -> ref rest] } { return "[spef_name $names $ref]$rest" }
  return $tok
}

# The net of every node: conn nodes (ports, instance pins) by their *CONN, net:N by its prefix.
proc node_net { spef node owner } {
  upvar #0 NODE_NET nn
  if { [dict exists $nn $node] } { return [dict get $nn $node] }
  set k [string last : $node]
  if { $k > 0 } {
    set pre [string range $node 0 [expr { $k - 1 }]]
    if { [dict exists $spef nets $pre] } { return $pre }
  }
  die "node $node (a capacitor of net $owner) belongs to no net of the SPEF"
}

# Pair couplings: dict net -> {other C} with C the sum over the node pairs, both sections agreeing.
proc pair_couplings { spef } {
  upvar #0 NODE_NET nn
  set nn [dict create]
  dict for {n d} [dict get $spef nets] {
    foreach {node m} [dict get $d conn] { dict set nn $node $n }
  }
  set sec [dict create]
  dict for {n d} [dict get $spef nets] {
    foreach e [dict get $d cc] {
      lassign $e a b v
      set na [node_net $spef $a $n]; set nb [node_net $spef $b $n]
      if { $na eq $n } { set o $nb } elseif { $nb eq $n } { set o $na } else {
        die "net $n lists a coupling capacitor $a-$b that does not touch it"
      }
      if { $o eq $n } { continue }
      dict set sec $n $o [expr { [dict_get0 $sec $n $o] + $v }]
    }
  }
  set pair [dict create]
  dict for {n os} $sec {
    dict for {o v} $os {
      if { [dict exists $sec $o $n] } {
        set w [dict get $sec $o $n]
        if { abs($v - $w) > 1e-3 * max($v, $w) + 1e-21 } {
          die [format "coupling %s-%s: %.4g F in %s's section, %.4g F in %s's: the SPEF disagrees with itself" $n $o $v $n $w $o]
        }
      }
      dict set pair $n $o $v
      dict set pair $o $n $v
    }
  }
  return $pair
}
proc dict_get0 { d args } { if { [dict exists $d {*}$args] } { return [dict get $d {*}$args] }; return 0.0 }

# Storage nets: dict net -> list of inst:pin nodes on a storage pin of a matching master.
proc storage_nets { spef storage } {
  set r [dict create]
  dict for {n d} [dict get $spef nets] {
    foreach {node m} [dict get $d conn] {
      if { $m eq "" } { continue }
      set k [string last : $node]
      set pin [string range $node [expr { $k + 1 }] end]
      foreach s $storage {
        lassign $s pat pins
        if { [string match $pat $m] && $pin in $pins } { dict lappend r $n $node }
      }
    }
  }
  return $r
}

# -storage "GLOB:PIN,PIN ..." -> {{GLOB {PIN PIN}} ...}
proc parse_storage { s } {
  set r {}
  foreach e $s {
    if { ![regexp {^([^:]+):(.+)$} $e -> pat pins] } { die "-storage entry '$e' is not MASTER_GLOB:PIN,PIN" }
    lappend r [list $pat [split $pins ,]]
  }
  if { ![llength $r] } { die "-storage is empty" }
  return $r
}

proc bound_of { o } {
  if { [dict get $o bound] ne "" } {
    set b [dict get $o bound]
    if { ![string is double -strict $b] || $b <= 0 } { die "-bound must be a positive number of fF" }
    return [list $b "given"]
  }
  # one report per storage cell: the smallest bound holds for every storage net
  set best ""
  foreach p [dict get $o bound_rpt] {
    if { ![regexp -line {^BOUND\s+([0-9.]+)\s+fF} [rd $p] -> b] || $b <= 0 } { die "$p: no line 'BOUND <x> fF'" }
    if { $best eq "" || $b < [lindex $best 0] } { set best [list $b "BOUND of [file tail [file dirname $p]]/[file tail $p]"] }
  }
  if { $best eq "" } { die "give -bound FF or -bound_rpt RPT" }
  return $best
}

proc opts { argv defaults } {
  set o $defaults
  set rest {}
  while { [llength $argv] } {
    set argv [lassign $argv k]
    if { [string match -* $k] } {
      set k [string range $k 1 end]
      if { ![dict exists $defaults $k] } { die "unknown option -$k" }
      if { ![llength $argv] } { die "option -$k needs a value" }
      set argv [lassign $argv v]
      dict set o $k $v
    } else {
      lappend rest $k
    }
  }
  return [list $o $rest]
}

# worst aggressor of a net: {other C} ({} when it couples to nothing)
proc worst_of { pair n } {
  set best {}
  if { ![dict exists $pair $n] } { return {} }
  dict for {o v} [dict get $pair $n] {
    if { ![llength $best] || $v > [lindex $best 1] } { set best [list $o $v] }
  }
  return $best
}

# ------------------------------------------------------------------ main
set argv [lassign $argv cmd]
switch -- $cmd {
  check {
    lassign [opts $argv {storage "" bound "" bound_rpt ""}] o spefs
    if { ![llength $spefs] } { die "check: no SPEF file given" }
    set storage [parse_storage [dict get $o storage]]
    lassign [bound_of $o] bound bsrc
    set bad {}; set worst {}; set nst 0
    foreach p $spefs {
      set spef [spef_read $p]
      set pair [pair_couplings $spef]
      set st [storage_nets $spef $storage]
      if { ![dict size $st] } { puts "FAIL coupling: [file tail $p]: no storage net (no pin [dict get $o storage])"; exit 1 }
      set nst [dict size $st]
      foreach n [lsort -dictionary [dict keys $st]] {
        set w [worst_of $pair $n]
        set tot 0.0
        if { [dict exists $pair $n] } { dict for {x v} [dict get $pair $n] { set tot [expr { $tot + $v }] } }
        if { [llength $w] } { lassign $w agg c } else { set agg none; set c 0.0 }
        set cf [expr { $c * 1e15 }]
        set ok [expr { $cf <= $bound }]
        puts [format "net %-8s %-22s worst %-8s %7.3f fF (%5.1f %% of bound)  all coupling %6.3f fF  ground %6.3f fF  %s  %s" \
          $n "([join [dict get $st $n] ,])" $agg $cf [expr { 100 * $cf / $bound }] [expr { $tot * 1e15 }] \
          [expr { [dict get $spef nets $n gnd] * 1e15 }] [file tail $p] [expr { $ok ? "ok" : "OVER" }]]
        if { !$ok } { lappend bad [format "%s-%s %.3f fF in %s" $n $agg $cf [file tail $p]] }
        if { ![llength $worst] || $cf > [lindex $worst 0] } { set worst [list $cf $n $agg [file tail $p]] }
      }
    }
    lassign $worst wc wn wa wf
    set summ [format "worst %s-%s %.3f fF (%s), bound %.2f fF (%s), %d storage nets, %d SPEF" \
      $wn $wa $wc $wf $bound $bsrc $nst [llength $spefs]]
    if { [llength $bad] } {
      puts "FAIL coupling: [llength $bad] storage net coupling(s) over the bound: [join [lrange $bad 0 4] {; }]; $summ"
      exit 1
    }
    puts "PASS coupling: every storage net's coupling to any one net <= the bound; $summ"
    exit 0
  }
  inject {
    lassign [opts $argv {in "" out "" storage "" bound "" bound_rpt "" victim worst aggressor worst total "" parts 1}] o rest
    if { [llength $rest] } { die "inject: unexpected arguments $rest" }
    foreach k {in out total} { if { [dict get $o $k] eq "" } { die "inject: -$k missing" } }
    set total [dict get $o total]; set parts [dict get $o parts]
    if { ![string is double -strict $total] || $total <= 0 } { die "inject: -total must be a positive factor of the bound" }
    if { ![string is integer -strict $parts] || $parts < 1 } { die "inject: -parts must be a count >= 1" }
    set storage [parse_storage [dict get $o storage]]
    lassign [bound_of $o] bound bsrc
    set spef [spef_read [dict get $o in]]
    set pair [pair_couplings $spef]
    set st [storage_nets $spef $storage]
    set v [dict get $o victim]; set a [dict get $o aggressor]
    if { $v eq "worst" } {
      set best {}
      dict for {n -} $st {
        set w [worst_of $pair $n]
        if { [llength $w] && (![llength $best] || [lindex $w 1] > [lindex $best 2]) } { set best [list $n {*}$w] }
      }
      if { ![llength $best] } { die "inject: no storage net couples to anything" }
      set v [lindex $best 0]
    }
    if { ![dict exists $spef nets $v] } { die "inject: no net $v" }
    if { $a eq "worst" } {
      set w [worst_of $pair $v]
      if { ![llength $w] } { die "inject: $v couples to nothing: name the aggressor" }
      set a [lindex $w 0]
    }
    if { ![dict exists $spef nets $a] || $a eq $v } { die "inject: bad aggressor $a" }
    set have [dict_get0 $pair $v $a]
    set want [expr { $total * $bound * 1e-15 }]
    set add [expr { $want - $have }]
    if { $add <= 0 } { die [format "inject: %s-%s already has %.3f fF >= %.3f fF" $v $a [expr { $have * 1e15 }] [expr { $want * 1e15 }]] }
    # node pairs: the conn nodes of each net in turn (references as written in the file)
    set lines [dict get $spef lines]
    set unit [dict get $spef unit]
    set vn [dict keys [dict get $spef nets $v conn]]; set an [dict keys [dict get $spef nets $a conn]]
    if { ![llength $vn] || ![llength $an] } { die "inject: $v or $a has no *CONN node" }
    set val [expr { $add / $parts / $unit }]
    # insert lines after the *CAP line of both sections (later section first, indices stay valid)
    set ins {}
    foreach {n me other} [list $v $vn $an $a $an $vn] {
      lassign [dict get $spef sect $n] first last capl
      if { $capl < 0 } { die "inject: net $n has no *CAP section" }
      set id [expr { [llength [dict get $spef nets $n cc]] + 1000 }]
      set new {}
      for {set k 0} {$k < $parts} {incr k} {
        # nodes by name (cfg_r1_c1:Q, Q[5]): SPEF allows a name where the name map's *N stands
        lappend new [format "%d %s %s %.6g" [incr id] [lindex $me [expr { $k % [llength $me] }]] \
          [lindex $other [expr { $k % [llength $other] }]] $val]
      }
      lappend ins [list $capl $first $new [dict get $spef nets $n total]]
    }
    foreach e [lsort -integer -decreasing -index 0 $ins] {
      lassign $e capl first new tot0
      set lines [linsert $lines [expr { $capl + 1 }] {*}$new]
      set hd [lindex $lines $first]
      regexp {^(\s*\*D_NET\s+\S+\s+)(\S+)(.*)$} $hd -> pre t post
      lset lines $first [format "%s%.6g%s" $pre [expr { $t + $add / $unit }] $post]
    }
    set out [dict get $o out]
    set f [open $out.tmp w]; puts -nonewline $f [join $lines \n]; close $f
    file rename -force $out.tmp $out
    puts [format "injected %s %s %.4f fF total %.4f fF (%.4f x bound %.2f fF) in %d part(s)" $v $a [expr { $add * 1e15 }] \
      [expr { $want * 1e15 }] $total $bound $parts]
    exit 0
  }
  default { die "usage: coupling.tcl check|inject ... (see the head of the file)" }
}

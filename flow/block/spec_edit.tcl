#!/usr/bin/env tclsh
# spec_edit.tcl IN OUT KEYPATH VALUE [KEYPATH VALUE ...]: copy a spec with values changed, for the
# damaged-spec tests. KEYPATH a or a.b.c (nested dicts) must exist; +a or +a.b adds a key that must
# not exist yet (its parent must); -a or -a.b removes a key that must exist (its VALUE must be {}). Each VALUE is one Tcl word ({a b} is the list "a b"); the arguments
# after OUT may also come as one Tcl list of KEYPATH VALUE pairs. Writes "key value" lines for spec.tcl.
source [file join [file dirname [info script]] spec.tcl]
if { [llength $argv] < 3 } { puts stderr "usage: spec_edit.tcl IN OUT KEYPATH VALUE \[KEYPATH VALUE ...\]"; exit 2 }
lassign $argv in out
set pairs [join [lrange $argv 2 end] " "]
if { [catch { llength $pairs } np] || $np % 2 } { puts stderr "spec_edit: want KEYPATH VALUE pairs, got: $pairs"; exit 2 }
set s [mz_read_spec $in]
set what {}
foreach {path value} $pairs {
  set add [string match +* $path]
  set keys [split [string trimleft $path +-] .]
  if { [string match -* $path] } {
    if { ![dict exists $s {*}$keys] } { error "spec_edit: $path: [string trimleft $path -] not in $in" }
    if { $value ne "" } { error "spec_edit: $path: a removal takes the value {}" }
    dict unset s {*}$keys
    lappend what "$path removed"
    continue
  }
  if { $add } {
    if { [dict exists $s {*}$keys] } { error "spec_edit: $path: [string trimleft $path +] already in $in" }
    if { [llength $keys] > 1 && ![dict exists $s {*}[lrange $keys 0 end-1]] } { error "spec_edit: $path: parent not in $in" }
  } elseif { ![dict exists $s {*}$keys] } { error "spec_edit: $path not in $in (+$path adds it)" }
  dict set s {*}$keys $value
  lappend what "$path = $value"
}
set tmp $out.tmp
set f [open $tmp w]
puts $f "# [file tail $in] with [join $what {, }] (flow/block/spec_edit.tcl)"
dict for {k v} $s { puts $f [list $k $v] }
close $f
file rename -force $tmp $out

#!/usr/bin/env tclsh
# spec_edit.tcl IN OUT KEYPATH VALUE: copy a spec with one value changed (KEYPATH a or a.b.c for
# nested dicts), for the damaged-spec tests. Writes "key value" lines readable by spec.tcl.
source [file join [file dirname [info script]] spec.tcl]
lassign $argv in out path value
set value [lindex $value 0]  ;# VALUE is one Tcl word: {a b} is the list "a b"
set s [mz_read_spec $in]
set keys [split $path .]
if { ![dict exists $s {*}$keys] } { error "spec_edit: $path not in $in" }
dict set s {*}$keys $value
set f [open $out w]
puts $f "# [file tail $in] with $path = $value (flow/block/spec_edit.tcl)"
dict for {k v} $s { puts $f [list $k $v] }
close $f

#!/usr/bin/env tclsh
# file_edit.tcl IN OUT OLD NEW: copy a text file with the one occurrence of OLD replaced by NEW (for the
# damaged-SDC and damaged-report tests). OLD must occur exactly once.
if { [llength $argv] != 4 } { puts stderr "usage: file_edit.tcl IN OUT OLD NEW"; exit 2 }
lassign $argv in out old new
set f [open $in]; set t [read $f]; close $f
set n 0; set at 0
while { [set k [string first $old $t $at]] >= 0 } { incr n; set at [expr { $k + 1 }] }
if { $n != 1 } { puts stderr "file_edit: '$old' occurs $n times in $in (want 1)"; exit 2 }
set i [string first $old $t]
set f [open $out.tmp w]; puts -nonewline $f [string replace $t $i [expr { $i + [string length $old] - 1 }] $new]; close $f
file rename -force $out.tmp $out

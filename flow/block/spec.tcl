# spec.tcl: read spec/block.spec (lines "key value", '#' starts a comment line) into a dict.
# A value is one Tcl word: a number, a name, or a {braced list}. A key given twice is an error.
proc mz_read_spec { path } {
  set f [open $path r]
  set text [read $f]
  close $f
  set spec [dict create]
  set buf ""
  foreach line [split $text "\n"] {
    if { $buf eq "" && [regexp {^\s*(#|$)} $line] } { continue }
    append buf $line "\n"
    if { ![info complete $buf] } { continue }
    set words [string trim $buf]
    set buf ""
    if { [llength $words] != 2 } { error "spec $path: want 'key value', got: $words" }
    lassign $words key value
    if { [dict exists $spec $key] } { error "spec $path: key $key given twice" }
    dict set spec $key $value
  }
  if { $buf ne "" } { error "spec $path: unbalanced braces near: $buf" }
  return $spec
}

# mz_spec_get spec key: the value or an error naming the missing key.
proc mz_spec_get { spec key } {
  if { ![dict exists $spec $key] } { error "spec: key $key missing" }
  return [dict get $spec $key]
}

#!/usr/bin/env tclsh
# flatten_models.tcl: write one self-contained ngspice include per model corner.
#
# ngspice's `.lib FILE SECTION` reads the includes of every section of the
# combined sky130 library (about 5 s); one flat include of the wanted section
# loads in a fraction of that. This script copies the lines of `.lib SECTION`
# ... `.endl` of $PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice and inlines
# every .include/.inc recursively (paths relative to the including file), and
# every nested `.lib FILE SECTION` the same way.
#
# usage: tclsh char/flatten_models.tcl OUTDIR SECTION ...
#        writes OUTDIR/SECTION.spice for each SECTION (e.g. tt ss)

proc die {msg} { puts stderr "flatten_models: $msg"; exit 1 }

# Strip quotes and resolve a path named in a file of directory DIR.
proc resolve {dir name} {
    set name [string trim $name]
    if {[string match {"*"} $name] || [string match {'*'} $name]} {
        set name [string range $name 1 end-1]
    }
    return [file normalize [file join $dir $name]]
}

proc read_lines {path} {
    if {![file readable $path]} { die "cannot read $path" }
    set f [open $path r]
    set data [read $f]
    close $f
    return [split $data "\n"]
}

# Append the expansion of PATH (whole file, or only the section SECTION when
# given) to the output channel OUT. DEPTH guards against include cycles.
proc expand {out path {section ""} {depth 0}} {
    if {$depth > 20} { die "include depth > 20 at $path" }
    set dir [file dirname $path]
    set lines [read_lines $path]
    set inside [expr {$section eq ""}]
    set found 0
    puts $out "* ---- begin [file tail $path][expr {$section ne {} ? " section $section" : {}}]"
    foreach line $lines {
        set t [string trim $line]
        set lt [string tolower $t]
        if {$section ne ""} {
            if {!$inside} {
                if {[regexp -nocase {^\.lib\s+(\S+)\s*$} $t -> s] && [string equal -nocase $s $section]} {
                    set inside 1
                    set found 1
                }
                continue
            }
            if {[regexp -nocase {^\.endl\M} $t]} {
                set inside 0
                continue
            }
        }
        if {[regexp -nocase {^\.inc(?:lude)?\s+(.+)$} $t -> name]} {
            expand $out [resolve $dir $name] "" [expr {$depth + 1}]
            continue
        }
        if {[regexp -nocase {^\.lib\s+(\S+)\s+(\S+)\s*$} $t -> name sec]} {
            expand $out [resolve $dir $name] $sec [expr {$depth + 1}]
            continue
        }
        puts $out $line
    }
    if {$section ne "" && !$found} { die "section $section not found in $path" }
    puts $out "* ---- end [file tail $path]"
}

if {[llength $argv] < 2} { die "usage: flatten_models.tcl OUTDIR SECTION ..." }
if {![info exists env(PDK_ROOT)]} { die "PDK_ROOT is not set" }
set pdk [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
set lib [file join $env(PDK_ROOT) $pdk libs.tech combined sky130.lib.spice]
set outdir [file normalize [lindex $argv 0]]
file mkdir $outdir
foreach sec [lrange $argv 1 end] {
    set dst [file join $outdir $sec.spice]
    set tmp $dst.tmp
    set out [open $tmp w]
    puts $out "* $sec corner of $pdk combined sky130.lib.spice, flattened by char/flatten_models.tcl"
    expand $out $lib $sec
    close $out
    file rename -force $tmp $dst
    puts "flatten_models: wrote $dst"
}

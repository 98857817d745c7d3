#!/usr/bin/env tclsh
# DRC gate driver: one tool on one GDS top cell, short report, exit 0 only on zero errors.
#
#   tclsh phys/drc.tcl -tool magic|klayout -gds GDS -top TOP -rpt REPORT -work DIR [-own BOXES]
#
# magic  : the kit's drc(full) style on the flattened top cell (phys/magic_drc.tcl). Magic's result names the
#          style it held after the check (`drc list style`, read back from Magic); the report states it ("style"
#          line), and a run in any other style is a failed run (exit 2, "RUN FAILED" last line, the rest of the
#          report as usual), never a pass: drc(fast), Magic's default, skips nwell.4 and the latch-up rules
#          LU.2/LU.3 (tests/cases/phys/drc_alone_cell.case fails only in drc(full)).
#          Env PHYS_MAGIC_STYLE (tests only) asks Magic for another style, to show that such a run is refused.
# klayout: the kit deck sky130A_mr.drc with feol, beol, offgrid and floating_met on,
#          2 threads; errors = number of <item> in the lyrdb (the deck exits 0 with violations).
# A tool that fails or leaves no result is a failed gate, never a pass.
# -own BOXES (phys/mkarray.py kitabut writes it): one line "NAME x1 y1 x2 y2" (um) per instance
#          of our cells, the box of all its shapes. An error counts against our cells when its
#          box (Magic: the error tile; KLayout: the bounding box of every point of the marker,
#          both edges of an edge pair) touches or overlaps one of these boxes, edges included.
#          Errors touching none of them lie wholly inside kit cells and between kit cells: they
#          are listed as kit errors and do not fail the gate. Without -own every error counts.

proc usage {} {
    puts stderr "usage: tclsh phys/drc.tcl -tool magic|klayout -gds GDS -top TOP -rpt REPORT -work DIR \[-own BOXES\]"
    exit 2
}
array set opt {-tool {} -gds {} -top {} -rpt {} -work {} -own {}}
if {[llength $argv] % 2} usage
foreach {k v} $argv {
    if {![info exists opt($k)]} usage
    set opt($k) $v
}
foreach k {-tool -gds -top -rpt -work} { if {$opt($k) eq ""} usage }

if {![info exists env(PDK)]} { set env(PDK) sky130A }
set pdk [file join $env(PDK_ROOT) $env(PDK)]
set gds [file normalize $opt(-gds)]
set work [file normalize $opt(-work)]
set rpt [file normalize $opt(-rpt)]
set top $opt(-top)
set tool $opt(-tool)
file mkdir $work [file dirname $rpt]
if {![file exists $gds]} {
    puts stderr "drc.tcl: no GDS $gds"
    exit 2
}

# the one style the gate accepts from Magic
set magic_full drc(full)

proc fail_run {msg} {
    global rpt tool
    set f [open $rpt w]
    puts $f "drc $tool: RUN FAILED: $msg"
    close $f
    puts stderr "drc.tcl ($tool): $msg"
    exit 2
}

set t0 [clock milliseconds]
set errs {}
switch -- $tool {
    magic {
        set res [file join $work $top.magic.txt]
        file delete -force $res
        set env(PHYS_GDS) $gds
        set env(PHYS_TOP) $top
        set env(PHYS_OUT) $res
        set want [expr {[info exists env(PHYS_MAGIC_STYLE)] && $env(PHYS_MAGIC_STYLE) ne "" ? $env(PHYS_MAGIC_STYLE) : $magic_full}]
        set env(PHYS_STYLE) $want
        set script [file normalize [file join [file dirname [info script]] magic_drc.tcl]]
        set log [file join $work $top.magic.log]
        # run in the work folder: Magic may write files beside what it reads
        set here [pwd]
        cd $work
        set rc [catch {exec magic -dnull -noconsole \
            -rcfile [file join $pdk libs.tech magic $env(PDK).magicrc] $script >& $log < /dev/null} msg]
        cd $here
        if {![file exists $res]} { fail_run "magic left no result (see $log)" }
        set f [open $res]
        set lines [split [string trimright [read $f] \n] \n]
        close $f
        if {![regexp {^style (\S+)$} [lindex $lines 0] -> ran]} { fail_run "no style line in $res" }
        if {![regexp {^count (\d+)$} [lindex $lines 1] -> n]} { fail_run "bad result file $res" }
        foreach l [lrange $lines 2 end] {
            lassign [split $l \t] why box
            lappend errs [list $why $box]
        }
        if {[llength $errs] != $n} { fail_run "result count mismatch in $res" }
        set style "flattened; errors = error boxes of drc listall why (tiles: one fault may give several)"
        set style_line "style $ran (read back from Magic after the check; asked for $want; the gate needs $magic_full)"
        if {$ran ne $magic_full} {
            set bad_style "Magic ran DRC style $ran, the gate needs $magic_full (the other styles skip rules)"
        }
        set detail "log [file join $opt(-work) [file tail $log]]"
    }
    klayout {
        set db [file join $work $top.lyrdb]
        file delete -force $db
        set log [file join $work $top.klayout.log]
        set deck [file join $pdk libs.tech klayout drc $env(PDK)_mr.drc]
        set rc [catch {exec klayout -b -r $deck -rd input=$gds -rd top_cell=$top \
            -rd report=$db -rd feol=1 -rd beol=1 -rd offgrid=1 -rd floating_met=1 \
            -rd thr=2 >& $log < /dev/null} msg]
        if {![file exists $db]} { fail_run "klayout left no report (see $log)" }
        set f [open $db]
        set x [read $f]
        close $f
        # the deck ran: every rule group logs its section
        set lf [open $log]
        set lx [read $lf]
        close $lf
        foreach sec {{FEOL section} {BEOL section} {OFFGRID-ANGLES section}} {
            if {[string first $sec $lx] < 0} { fail_run "deck did not run '$sec' (see $log)" }
        }
        # floating_met logs no section: its category must be in the report
        if {![regexp {<name>'?m1\.x'?</name>} $x]} { fail_run "deck did not run floating_met (no m1.x category)" }
        set pos 0
        while {[regexp -start $pos -indices {<item>(.*?)</item>} $x all]} {
            set it [string range $x [lindex $all 0] [lindex $all 1]]
            set pos [expr {[lindex $all 1] + 1}]
            set cat ?
            regexp {<category>'?([^<']*)'?</category>} $it -> cat
            # every point of the marker (a polygon, an edge, or both edges of an edge pair)
            set box ""
            if {[regexp {<values>(.*?)</values>} $it -> vals]} {
                set xs {}; set ys {}
                foreach {- px py} [regexp -all -inline {(-?[0-9.]+),(-?[0-9.]+)} $vals] {
                    lappend xs $px; lappend ys $py
                }
                if {[llength $xs]} {
                    set box [format "%.3f %.3f %.3f %.3f" [tcl::mathfunc::min {*}$xs] \
                        [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
                }
            }
            lappend errs [list $cat $box]
        }
        set style "errors = <item> count of the lyrdb"
        set style_line "style sky130A_mr.drc feol beol offgrid floating_met (each section found in the log)"
        set detail "lyrdb [file join $opt(-work) [file tail $db]]"
    }
    default usage
}
set secs [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]

# errors against our cells (all of them without -own) and errors wholly among kit cells
set own {}
if {$opt(-own) ne ""} {
    if {[catch {open $opt(-own)} f]} { fail_run "no box file $opt(-own)" }
    foreach l [split [read $f] \n] {
        if {[string trim $l] eq ""} continue
        if {[llength $l] != 5 || ![string is double -strict [lindex $l 1]]} { fail_run "bad line in $opt(-own): $l" }
        lappend own [lrange $l 1 4]
    }
    close $f
    if {![llength $own]} { fail_run "no boxes in $opt(-own)" }
}
proc touches_own {box} {
    global own
    if {[llength $box] != 4} { return 1 }   ;# no location: cannot be excused
    lassign $box x1 y1 x2 y2
    foreach b $own {
        lassign $b a1 b1 a2 b2
        if {$x1 <= $a2 && $a1 <= $x2 && $y1 <= $b2 && $b1 <= $y2} { return 1 }
    }
    return 0
}
# the kit cells an excused error lies in, when the array builder listed every instance
set cells {}
set cf [file rootname $opt(-own)].cells
if {[llength $own] && [file exists $cf]} {
    set f [open $cf]
    foreach l [split [read $f] \n] { if {[llength $l] == 5} { lappend cells $l } }
    close $f
}
proc in_cells {box} {
    global cells
    lassign $box x1 y1 x2 y2
    set names {}
    foreach c $cells {
        lassign $c n a1 b1 a2 b2
        if {$x1 <= $a2 && $a1 <= $x2 && $y1 <= $b2 && $b1 <= $y2 && $n ni $names} { lappend names $n }
    }
    return [join $names ,]
}
set ours {}
set kits {}
foreach e $errs {
    if {![llength $own] || [touches_own [lindex $e 1]]} { lappend ours $e } else { lappend kits $e }
}

# short report: total, per-rule counts, the first 20 error locations
set n [llength $ours]
array set per {}
foreach e $ours { incr per([lindex $e 0]) }
array set kper {}
foreach e $kits { incr kper([lindex $e 0]) }
set f [open $rpt w]
puts $f "drc $tool ($style)"
puts $f $style_line
puts $f "input [file tail $gds] top $top"
if {[llength $own]} {
    puts $f "attribution: an error counts when its box touches one of [llength $own] boxes of our cells ([file tail $opt(-own)])"
}
puts $f "errors $n"
if {[llength $own]} { puts $f "errors_kit_only [llength $kits]" }
puts $f "runtime_s $secs"
puts $f "details $detail"
foreach r [lsort [array names per]] { puts $f "rule $per($r)\t$r" }
foreach r [lsort [array names kper]] { puts $f "kit_rule $kper($r)\t$r" }
foreach e [lrange $ours 0 19] { puts $f "at [lindex $e 1]\t[lindex $e 0]" }
foreach e [lrange $kits 0 19] {
    set where [expr {[llength $cells] ? "\tin [in_cells [lindex $e 1]]" : ""}]
    puts $f "kit_at [lindex $e 1]\t[lindex $e 0]$where"
}
if {[info exists bad_style]} {
    # a run in another style is no verdict on the layout: a failed run, whatever it counted
    puts $f "drc $tool: RUN FAILED: $bad_style"
    close $f
    puts stderr "drc.tcl ($tool): $bad_style ($n errors in that style)"
    exit 2
}
puts $f [expr {$n == 0 ? "PASS" : "FAIL"}]
close $f
puts "drc $tool $top: $n errors[expr {[llength $own] ? " touching our cells, [llength $kits] among kit cells only" : ""}] ([lindex $style_line 1], $secs s)"
exit [expr {$n == 0 ? 0 : 1}]

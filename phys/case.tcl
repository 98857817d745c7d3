#!/usr/bin/env tclsh
# Run one physical-gate test case (tests/cases/phys/*.case) on a cell.
#
#   tclsh phys/case.tcl -case FILE -name CELL -gds GDS -lef "LEF [LEF...]" -lib "LIB [LIB...]" -work DIR
#
# Case file, one statement a line ('#' starts a comment):
#   gate drc|abut|kitabut|lefcheck|lefpins|xor|rowcheck|edgerule
#                                    the gate to run (drc/abut/kitabut run Magic and KLayout;
#                                    lefpins compares the LEFs with the -lib Liberty files)
#   kitcells A,B,...                 kitabut only: these kit cells instead of all of them
#   array taps|alone                 drc only: the array phys/mkarray.py builds around the cell (default taps:
#                                    between two hs tap cells; alone: the cell by itself, no tap)
#   damage MODE ARGS...              optional damaged copy made by phys/damage.py; several damage
#                                    lines apply in order, each to the previous one's output:
#       spacing LAYER DELTA | edgetab LAYER SIDE DIST      (on the cell's GDS)
#       edgemove LAYER DIR AT DELTA | edgebox LAYER SIDE DIST LO HI   (on the cell's GDS)
#       kitcopy hs|hd KITCELL ORIENT EDIT                  (a kit cell under our name)
#       lefmove PIN DIR SHIFT | lefsize DW DH              (on the first LEF; the LEF damages
#       lefobs ... | lefant ... | lefattr ... | lefpindrop ... | lefline ...  leave that one damaged LEF only)
#   expect pass|fail                 every tool of the gate must give this outcome
#   expect_tool TOOL pass|fail       ... except TOOL, which must give this one (say why in a comment)
#   expect_text TOOL TEXT            the report of TOOL (magic|klayout|lefcheck|lefpins|xor|rowcheck|edgerule)
#                                    contains TEXT
#   expect_no_text TOOL TEXT         the report of TOOL does not contain TEXT
# Prints "ok NAME: ..." or "bad NAME: reason"; exit 0 when the case behaves as expected.
# A tool run error (no result) never counts as the expected outcome.

array set opt {-case {} -name {} -gds {} -lef {} -lib {} -work {}}
foreach {k v} $argv {
    if {![info exists opt($k)]} { puts stderr "case.tcl: unknown option $k"; exit 2 }
    set opt($k) $v
}
set here [file dirname [file normalize [info script]]]
if {![info exists env(PDK)]} { set env(PDK) sky130A }
set py [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set kit(hs) [file join $env(FLOW_HOME) platforms sky130hs gds sky130_fd_sc_hs.gds]
set kit(hd) [file join $env(PDK_ROOT) $env(PDK) libs.ref sky130_fd_sc_hd gds sky130_fd_sc_hd.gds]

set cname [file rootname [file tail $opt(-case)]]
set work [file normalize [file join $opt(-work) $cname]]
file delete -force $work
file mkdir $work

proc bad {msg} {
    global cname
    puts "bad $cname: $msg"
    exit 1
}

set gate ""
set damage {}
set expect ""
set texts {}
set notexts {}
set kitcells {}
set array taps
array set tool_expect {}
set f [open $opt(-case)]
foreach line [split [read $f] \n] {
    set line [string trim [lindex [split $line #] 0]]
    if {$line eq ""} continue
    set key [lindex $line 0]
    set rest [lrange $line 1 end]
    switch -- $key {
        gate { set gate $rest }
        damage { lappend damage $rest }
        expect { set expect $rest }
        kitcells { set kitcells $rest }
        array {
            if {$rest ni {taps alone}} { bad "array taps|alone" }
            set array $rest
        }
        expect_tool {
            if {[llength $rest] != 2 || [lindex $rest 1] ni {pass fail}} { bad "expect_tool TOOL pass|fail" }
            set tool_expect([lindex $rest 0]) [lindex $rest 1]
        }
        expect_text {
            if {![regexp {^expect_text\s+(\S+)\s+(.*)$} $line -> tool text]} { bad "expect_text TOOL TEXT" }
            lappend texts $tool $text
        }
        expect_no_text {
            if {![regexp {^expect_no_text\s+(\S+)\s+(.*)$} $line -> tool text]} { bad "expect_no_text TOOL TEXT" }
            lappend notexts $tool $text
        }
        default { bad "unknown statement '$key'" }
    }
}
close $f
if {$gate ni {drc abut kitabut lefcheck lefpins xor rowcheck edgerule} || $expect ni {pass fail}} { bad "case needs gate and expect" }
if {[llength $kitcells] && $gate ne "kitabut"} { bad "kitcells is for gate kitabut" }
if {$array ne "taps" && $gate ne "drc"} { bad "array is for gate drc" }

set gds [file normalize $opt(-gds)]
set lefs {}
foreach l $opt(-lef) { lappend lefs [file normalize $l] }
set libs {}
foreach l $opt(-lib) { lappend libs [file normalize $l] }
set name $opt(-name)

proc run {args} {
    # returns exit code; output to the log
    global work
    set rc [catch {exec {*}$args >>& [file join $work case.log] < /dev/null} msg opts]
    if {$rc == 0} { return 0 }
    set ec [lindex [dict get $opts -errorcode] 0]
    if {$ec eq "CHILDSTATUS"} { return [lindex [dict get $opts -errorcode] 2] }
    return 2
}

# damaged copies, in order
set k 0
foreach dm $damage {
    incr k
    set mode [lindex $dm 0]
    set a [lrange $dm 1 end]
    set dmg [file join $work damaged$k]
    switch -- $mode {
        spacing - edgetab - edgemove - edgebox {
            set rc [run $py $here/damage.py $mode $gds $name $dmg.gds {*}$a]
            set gds $dmg.gds
        }
        kitcopy {
            set rc [run $py $here/damage.py kitcopy $kit([lindex $a 0]) [lindex $a 1] $name $dmg.gds {*}[lrange $a 2 end]]
            set gds $dmg.gds
        }
        lefmove {
            set rc [run $py $here/damage.py lefmove [lindex $lefs 0] $gds $name $dmg.lef {*}$a]
            set lefs [list $dmg.lef]
        }
        lefsize - lefobs - lefant - lefattr - lefpindrop - lefline {
            set rc [run $py $here/damage.py $mode [lindex $lefs 0] $name $dmg.lef {*}$a]
            set lefs [list $dmg.lef]
        }
        default { bad "unknown damage $mode" }
    }
    if {$rc != 0} { bad "damage '$dm' could not be made (see $work/case.log)" }
}

# the gate
set outcomes {}
set reports {}
switch -- $gate {
    drc - abut {
        set mode [expr {$gate eq "drc" ? $array : "abut"}]
        if {[run $py $here/mkarray.py $mode $gds $name $kit(hs) $work/array.gds]} { bad "array not built" }
        foreach tool {magic klayout} {
            set r $work/$tool.rpt
            lappend outcomes $tool [run tclsh $here/drc.tcl -tool $tool -gds $work/array.gds \
                -top phys_$mode -rpt $r -work $work]
            lappend reports $tool $r
        }
    }
    kitabut {
        set extra [expr {[llength $kitcells] ? [list -kitcells [lindex $kitcells 0]] : {}}]
        if {[run $py $here/mkarray.py kitabut $gds $name $kit(hs) $work/array.gds {*}$extra]} { bad "array not built" }
        # Magic reads the hierarchical copy (phys/mkarray.py), KLayout the flat array
        foreach tool {magic klayout} agds [list $work/array_hier.gds $work/array.gds] {
            set r $work/$tool.rpt
            lappend outcomes $tool [run tclsh $here/drc.tcl -tool $tool -gds $agds \
                -top phys_kitabut -rpt $r -work $work -own $work/array.gds.own]
            lappend reports $tool $r
        }
    }
    rowcheck - edgerule {
        set r $work/$gate.rpt
        lappend outcomes $gate [run $py $here/$gate.py $gds $name $kit(hs) $r]
        lappend reports $gate $r
    }
    lefcheck {
        set r $work/lefcheck.rpt
        lappend outcomes lefcheck [run $py $here/lefcheck.py $gds $name $r {*}$lefs]
        lappend reports lefcheck $r
    }
    lefpins {
        if {![llength $libs]} { bad "gate lefpins needs -lib" }
        set r $work/lefpins.rpt
        set la {}
        foreach l $libs { lappend la --lib $l }
        lappend outcomes lefpins [run $py $here/lefpins.py $name $r {*}$la {*}$lefs]
        lappend reports lefpins $r
    }
    xor {
        set r $work/xor.rpt
        lappend outcomes xor [run $py $here/xor.py $gds $name $r $kit(hd) $kit(hs)]
        lappend reports xor $r
    }
}

if {![llength $outcomes]} { bad "gate $gate ran no tool" }
set summary {}
foreach t [array names tool_expect] {
    if {![dict exists $outcomes $t]} { bad "expect_tool: gate $gate has no tool $t" }
}
foreach {tool rc} $outcomes {
    if {$rc ni {0 1}} {
        # the report's last line says why (e.g. "drc magic: RUN FAILED: Magic ran DRC style drc(fast), ...")
        set why ""
        if {[dict exists $reports $tool] && ![catch {open [dict get $reports $tool]} fh]} {
            set why ": [lindex [split [string trimright [read $fh] \n] \n] end]"
            close $fh
        }
        bad "$tool run error (rc $rc$why; see $work)"
    }
    set got [dict get {0 pass 1 fail} $rc]
    set w [expr {[info exists tool_expect($tool)] ? $tool_expect($tool) : $expect}]
    if {$got ne $w} { bad "$tool gave $got, expected $w (see $work)" }
    lappend summary "$tool $got"
}
foreach {tool text} $texts {
    if {![dict exists $reports $tool]} { bad "expect_text: gate $gate has no $tool report" }
    set fh [open [dict get $reports $tool]]
    set x [read $fh]
    close $fh
    if {[string first $text $x] < 0} { bad "$tool report lacks '$text'" }
}
foreach {tool text} $notexts {
    if {![dict exists $reports $tool]} { bad "expect_no_text: gate $gate has no $tool report" }
    set fh [open [dict get $reports $tool]]
    set x [read $fh]
    close $fh
    if {[string first $text $x] >= 0} { bad "$tool report has '$text'" }
}
puts "ok $cname: [join $summary {, }]"
exit 0

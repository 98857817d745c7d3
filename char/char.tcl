#!/usr/bin/env tclsh
# char.tcl: Liberty characterisation of one Mazlat cell with ngspice (batch): the common part (arguments, corner
# table, description, netlist, area, deck runner, library header) and the characteriser of the cell's class,
# char/<class>.tcl, taken from the description (cells/<cell>/cell.tcl). A class without a characteriser is refused
# (exit 2) before anything runs; today: latch, combinational, three_state (char/latch.tcl, char/combinational.tcl,
# char/three_state.tcl, which calls combinational.tcl's phases). Physical cells have no Liberty.
#
# usage (from the repo root, or anywhere: paths are resolved from this file):
#   tclsh char/char.tcl -corner NAME -cell CELL [-lib LIB] [-desc FILE] [-corners FILE] [-models DIR]
#                       [-netlist FILE] [-lef FILE] [-out FILE] [-work DIR] [-drivernet FILE] [-check]
#   -corner   a Liberty corner of the corner table (a row whose liberty is its own name)
#   -cell     the cell (the Makefile's CELL, e.g. <base>_<drive>); the subckt is LIB__CELL
#   -lib      library name (default sky130_mz_ef)
#   -desc     the cell's description (default cells/CELL/cell.tcl)
#   -corners  the project's corner table (default spec/corners.tcl)
#   -models   folder of flat model includes <section>.spice (default build/models; missing
#             sections are flattened there by char/flatten_models.tcl)
#   -netlist  default build/CELL/LIB__CELL.pex.spice when present, else cells/CELL/LIB__CELL.spice
#   -lef      area from its SIZE (default build/CELL/LIB__CELL.lef when present)
#   -out      the fragment: a Liberty of this cell and corner (default build/char/CELL/<corner>.lib);
#             char/mergelib.tcl merges the cells' fragments of a corner into build/lib/LIB__<corner>.lib
#   -work     scratch folder for decks and logs (default build/char/CELL/<corner>); the summary
#             goes to <work>/../<corner>.report
#   -drivernet the extracted netlist of the driver of the description's driven_by (default
#             build/<driver>/LIB__<driver>.pex.spice; the class file wires it, char/combinational.tcl)
#   -check    validate the arguments and the description (the class file's checks) and exit (no simulation)
#
# Every ngspice run is single-threaded, gear integration, gmin 1e-15. A class file characterises the cell
# with the helpers below (pwl, run_deck with its deck_header and trial, measurement helpers, table) and
# sets NOTES (the cell's method, a comment before its group), CELLGROUP (the cell group text) and SUMMARY
# (report lines); this file writes the fragment and the report.

set t_start [clock milliseconds]
set ROOT [file dirname [file dirname [file normalize [info script]]]]

proc die {msg {code 1}} { puts stderr "char.tcl: error: $msg"; exit $code }
proc say {msg} { puts $msg; flush stdout }

# ---------------------------------------------------------------- Liberty functions (combinational, three_state)
# A Liberty function as a Tcl expression over the array V(pin) (values 0/1): ! ~ negate, & * and (as does a blank
# between two operands), | + or, ^ xor, parentheses, the constants 0 and 1. Anything else is refused.
proc fn_expr {fn pins} {
    set toks [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[01]|[!~&*|+^()]|\S} $fn]
    set out ""; set prev ""
    foreach t $toks {
        set operand [expr {[regexp {^[A-Za-z_0-9(!~]} $t]}]
        if {$operand && $prev in {opd )}} { append out " && " }
        switch -regexp -- $t {
            {^[!~]$}  { append out "!"; set prev op }
            {^[&*]$}  { append out " && "; set prev op }
            {^[|+]$}  { append out " || "; set prev op }
            {^\^$}    { append out " ^ "; set prev op }
            {^\($}    { append out "("; set prev op }
            {^\)$}    { append out ")"; set prev ) }
            {^[01]$}  { append out $t; set prev opd }
            {^[A-Za-z_]} {
                if {$t ni $pins} { error "function '$fn': '$t' is not an input pin ($pins)" }
                append out "\$V($t)"; set prev opd
            }
            default { error "function '$fn': '$t' is not understood (! ~ & * | + ^ ( ) and pins)" }
        }
    }
    return $out
}
proc fn_value {ex state} {
    array set V $state
    return [expr {[expr $ex] ? 1 : 0}]
}
# every assignment of the pins (list of dicts pin -> 0/1), the first pin most significant
proc all_states {pins} {
    set out [list {}]
    foreach p $pins {
        set n {}
        foreach s $out { lappend n [dict merge $s [list $p 0]] [dict merge $s [list $p 1]] }
        set out $n
    }
    return $out
}
# Liberty text of a state: !A0&A1&S (pins in the given order)
proc state_text {pins st} { return [join [lmap p $pins { expr {[dict get $st $p] ? $p : "!$p"} }] &] }

# ---------------------------------------------------------------- arguments
set USAGE "usage: char.tcl -corner NAME -cell CELL \[-lib LIB\] \[-desc F\] \[-corners F\] \[-models D\] \[-netlist F\] \[-lef F\] \[-out F\] \[-work D\] \[-drivernet F\] \[-check\]"
foreach k {corner cell desc netlist lef out work models drivernet} { set opt($k) "" }
set opt(lib) sky130_mz_ef
set opt(corners) [file join $ROOT spec corners.tcl]
set opt(check) 0
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        -corner - -cell - -lib - -desc - -corners - -models - -netlist - -lef - -out - -work - -drivernet {
            incr i
            if {$i >= [llength $argv]} { die "$a needs a value" 2 }
            set opt([string range $a 1 end]) [lindex $argv $i]
        }
        -check { set opt(check) 1 }
        default { die "unknown argument '$a' ($USAGE)" 2 }
    }
}
proc rel {p} {
    if {$p eq ""} { return "" }
    return [file normalize [expr {[file pathtype $p] eq "relative" ? [file join [pwd] $p] : $p}]]
}

# ---------------------------------------------------------------- corner table
# spec/corners.tcl sets MZ_CORNERS: name {section S temp T vdd V liberty L}; read in a safe interpreter.
proc read_corner_table {file} {
    if {![file readable $file]} { die "corner table $file not readable" 2 }
    set f [open $file r]; set src [read $f]; close $f
    set si [interp create -safe]
    if {[catch {$si eval $src} err]} { die "corner table $file: $err" 2 }
    if {[catch {$si eval {set MZ_CORNERS}} tab]} { die "corner table $file sets no MZ_CORNERS" 2 }
    interp delete $si
    if {[catch {dict size $tab}]} { die "corner table $file: MZ_CORNERS is not a dict" 2 }
    dict for {name row} $tab {
        foreach k {section temp vdd liberty} {
            if {[catch {dict exists $row $k} ok] || !$ok} { die "corner table $file: row $name has no $k" 2 }
        }
        foreach k {temp vdd} {
            if {![string is double -strict [dict get $row $k]]} { die "corner table $file: row $name: $k is not a number" 2 }
        }
        set l [dict get $row liberty]
        if {![dict exists $tab $l] || [dict get $tab $l liberty] ne $l} {
            die "corner table $file: row $name is covered by '$l', which is not a Liberty corner" 2
        }
    }
    return $tab
}
set CTAB [read_corner_table [rel $opt(corners)]]
set LIBCORNERS {}
dict for {name row} $CTAB { if {[dict get $row liberty] eq $name} { lappend LIBCORNERS $name } }
if {$opt(corner) eq ""} { die "-corner is required; known corners: [join $LIBCORNERS {, }]" 2 }
set corner $opt(corner)
if {![dict exists $CTAB $corner]} {
    die "unknown corner '$corner'; known corners: [join $LIBCORNERS {, }]" 2
}
if {[dict get $CTAB $corner liberty] ne $corner} {
    die "corner '$corner' is simulation-only (its constraints are in the [dict get $CTAB $corner liberty] Liberty; no Liberty holds its delays); known corners: [join $LIBCORNERS {, }]" 2
}
# the Liberty corner first, then the simulation-only corners whose constraints it holds, in table order
set COVERED [list $corner]
dict for {name row} $CTAB {
    if {$name ne $corner && [dict get $row liberty] eq $corner} { lappend COVERED $name }
}
if {$opt(cell) eq ""} { die "-cell is required (the Makefile's CELL)" 2 }
if {![regexp {^[A-Za-z][A-Za-z0-9]*(_[A-Za-z0-9]+)*_[0-9]+$} $opt(cell)]} {
    die "cell name '$opt(cell)' is not <base>_<drive>" 2
}
set CELLNAME $opt(cell)
set LIBNAME $opt(lib)
set CELL ${LIBNAME}__$CELLNAME
# footprint: the cell name without its drive (a base of its own, so no flow swaps it for another)
regsub {_[0-9]+$} $CELLNAME {} CELLBASE

# ---------------------------------------------------------------- description and class
source [file join $ROOT cells desc.tcl]
set DESCFILE [expr {$opt(desc) ne "" ? [rel $opt(desc)] : [file join $ROOT cells $CELLNAME cell.tcl]}]
if {[catch {desc::read $DESCFILE} DESC]} { die $DESC 2 }
if {[dict get $DESC name] ne $CELL} { die "$DESCFILE describes [dict get $DESC name], not $CELL" 2 }
set CLASS [dict get $DESC class]
# the characteriser of a class is char/<class>.tcl (sourced below, after the common part)
set CLASSFILE [file join $ROOT char $CLASS.tcl]
if {$CLASS eq "physical"} { die "$CELL is class physical: it has no Liberty" 2 }
if {![file exists $CLASSFILE]} {
    set have [lmap f [glob -nocomplain -directory [file join $ROOT char] *.tcl] {file rootname [file tail $f]}]
    set have [lsearch -all -inline -exact -not [lsearch -all -inline -not -regexp $have {^(char|flatten_models|tablecheck|mergelib)$}] ""]
    die "$CELL is class $CLASS: no characteriser for it yet (char/$CLASS.tcl; classes handled: [join [lsort $have] {, }])" 2
}

set SECTION [dict get $CTAB $corner section]
set TEMP    [dict get $CTAB $corner temp]
set VDD     [dict get $CTAB $corner vdd]

set pex  [file join $ROOT build $CELLNAME $CELL.pex.spice]
set hand [file join $ROOT cells $CELLNAME $CELL.spice]
if {$opt(netlist) ne ""} {
    set NETLIST [rel $opt(netlist)]
} elseif {[file exists $pex]} {
    set NETLIST $pex
} else {
    set NETLIST $hand
}
if {![file readable $NETLIST]} { die "netlist $NETLIST not readable" }
set deflef [file join $ROOT build $CELLNAME $CELL.lef]
set LEF [expr {$opt(lef) ne "" ? [rel $opt(lef)] : ([file exists $deflef] ? $deflef : "")}]
if {$opt(lef) ne "" && ![file readable $LEF]} { die "LEF $LEF not readable" }
set OUT  [expr {$opt(out) ne "" ? [rel $opt(out)] : [file join $ROOT build char $CELLNAME $corner.lib]}]
set WORK [expr {$opt(work) ne "" ? [rel $opt(work)] : [file join $ROOT build char $CELLNAME $corner]}]
set MODELDIR [expr {$opt(models) ne "" ? [rel $opt(models)] : [file join $ROOT build models]}]

# ---------------------------------------------------------------- netlist ports
proc subckt_ports {file cell} {
    set f [open $file r]; set text [read $f]; close $f
    # join continuation lines
    regsub -all {\n\+} $text " " text
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name rest] && [string equal -nocase $name $cell]} {
            set ports {}
            foreach w $rest {
                if {[string first "=" $w] >= 0} break
                lappend ports $w
            }
            return $ports
        }
    }
    return ""
}
set PORTS [subckt_ports $NETLIST $CELL]
if {$PORTS eq ""} { die "no .subckt $CELL in $NETLIST" }
# port -> pin of the description (every port a described pin, every described pin a port); the class file maps
# the pins to its deck nodes. Supplies by pg_type: the deck's vpwr vgnd vpb vnb.
set SUPPLY_NODE {primary_power vpwr primary_ground vgnd nwell vpb pwell vnb}
set PINS [dict get $DESC pins]
foreach p $PORTS {
    if {![dict exists $PINS $p]} { die "port '$p' of $CELL in $NETLIST is not a pin of $DESCFILE" }
}
foreach p [dict keys $PINS] {
    if {$p ni $PORTS} { die "pin $p of $DESCFILE missing from $CELL in $NETLIST" }
}
# the supply pin of each pg_type
foreach pg [dict keys $PINS] { if {[dict exists $PINS $pg pg_type]} { set PG([dict get $PINS $pg pg_type]) $pg } }
foreach t {primary_power primary_ground nwell pwell} { if {![info exists PG($t)]} { die "$DESCFILE: no supply of pg_type $t" 2 } }
proc pg_pin {type} { global PG; return $PG($type) }
# deck node of a supply pin ("" for a signal pin)
proc supply_node {pin} {
    global PINS SUPPLY_NODE
    if {![dict exists $PINS $pin pg_type]} { return "" }
    return [dict get $SUPPLY_NODE [dict get $PINS $pin pg_type]]
}

# ---------------------------------------------------------------- area
if {$LEF ne ""} {
    set f [open $LEF r]; set t [read $f]; close $f
    if {[regexp -nocase "MACRO\\s+$CELL\\M.*?SIZE\\s+(\[0-9.\]+)\\s+BY\\s+(\[0-9.\]+)" $t -> w h]} {
        set AREA [format %.4f [expr {$w * $h}]]
        set AREA_SRC "LEF [file tail $LEF] SIZE $w BY $h"
    } else {
        die "no SIZE for MACRO $CELL in $LEF"
    }
} elseif {$opt(check)} {
    set AREA "?"
    set AREA_SRC "no LEF yet: make layout"
} else {
    die "no LEF for the area: build/$CELLNAME/$CELL.lef is missing (make layout) and -lef is not given"
}

if {$opt(check)} {
    # the class file checks the description (roles, functions, arcs) and returns before simulating
    set CHECK_ONLY 1
    proc log {msg} {}
    source $CLASSFILE
    say "char.tcl: $CELL ($CLASS) corner $corner (section $SECTION, $TEMP C, $VDD V), constraints over [join $COVERED {, }]; netlist $NETLIST; area $AREA ($AREA_SRC); out $OUT"
    exit 0
}

# ---------------------------------------------------------------- setup
file mkdir $WORK [file dirname $OUT]
set sections {}
foreach cn $COVERED { lappend sections [dict get $CTAB $cn section] }
foreach sec [lsort -unique $sections] {
    if {![file exists [file join $MODELDIR $sec.spice]]} {
        exec tclsh [file join $ROOT char flatten_models.tcl] $MODELDIR $sec >@ stdout 2>@ stderr
    }
}
set f [open [file join $WORK .spiceinit] w]
puts $f "* written by char.tcl: no ngbehavior=hsa (it breaks special_pfet_01v8_hvt in ngspice 45)"
puts $f "set ng_nomodcheck"
puts $f "set num_threads=1"
close $f
set env(OMP_NUM_THREADS) 1
set env(OMP_THREAD_LIMIT) 1
set LOG [open [file join $WORK char.log] w]
proc log {msg} { global LOG; puts $LOG $msg; flush $LOG }

# The corner every deck, trial and judgement below uses (VDD, TEMP, MODELS), switched by use_corner.
proc use_corner {cn} {
    global CTAB CUR VDD TEMP MODELS MODELDIR
    set CUR $cn
    set VDD  [dict get $CTAB $cn vdd]
    set TEMP [dict get $CTAB $cn temp]
    set MODELS [file join $MODELDIR [dict get $CTAB $cn section].spice]
}
use_corner $corner

# ---------------------------------------------------------------- indices (ns, pF), the kit's
set SLEWS {0.01 0.0230506 0.0531329 0.122474 0.282311 0.650743 1.5}
set LOADS {}
for {set k 0} {$k < 7} {incr k} { lappend LOADS [format %.5g [expr {0.0005 * pow(200.0, $k / 6.0)}]] }
set CMIN [lindex $LOADS 0]
set CMAX [lindex $LOADS end]
set FAST 0.01       ;# table slew of edges that are not measured (ns)
set MAXTRAN 1.5     ;# ns: max_capacitance is the load where the slowest output transition reaches the
                    ;# largest slew of the tables (= max_transition of the inputs, as the kit's hd cells)

proc ramp {s} { return [expr {$s / 0.6}] }
proc sec {t} { return [format %.9e [expr {$t * 1e-9}]] }

# PWL in seconds from an initial value and events {start duration value} (ns); an event may start
# where the last one ended (a triangle).
proc pwl {v0 events} {
    set pts [list 0 $v0]
    set tlast 0.0
    set vlast $v0
    foreach e $events {
        lassign $e t d v
        if {$t < $tlast} { error "pwl events not increasing ($t < $tlast)" }
        # an event starting where the last ended continues from its point
        if {$t > $tlast} { lappend pts [sec $t] $vlast }
        lappend pts [sec [expr {$t + $d}]] $v
        set tlast [expr {$t + $d}]
        set vlast $v
    }
    return "\[ [join $pts { }] \]"
}


set NDECK 0
# Run a deck of trials at the current corner; returns dict id -> dict name -> value. The deck's text before its
# .control block is [HEADER name] (default the class file's deck_header; HEADER may be a command with arguments).
proc run_deck {name trials {header deck_header}} {
    global WORK NDECK CUR
    incr NDECK
    set name ${CUR}_$name
    set deck [file join $WORK $name.sp]
    set f [open $deck w]
    puts $f [{*}$header $name]
    foreach t $trials { puts -nonewline $f $t }
    puts $f "quit\n.endc\n.end"
    close $f
    set t0 [clock milliseconds]
    set cwd [pwd]
    cd $WORK
    set rc [catch {exec ngspice -b $name.sp 2>@1} out]
    cd $cwd
    set f [open [file join $WORK $name.out] w]; puts $f $out; close $f
    log "deck $name: [llength $trials] trials, [expr {([clock milliseconds] - $t0) / 1000.0}] s"
    set res {}
    foreach line [split $out "\n"] {
        if {[regexp {^RES (\S+) (.*)$} $line -> id rest]} {
            set d {}
            foreach {k v} $rest {
                if {![string is double -strict $v]} { die "deck $name: bad value '$v' for $k in trial $id" }
                if {[string match *_r $k]} { set k [string range $k 0 end-2] }
                dict set d $k $v
            }
            dict set res $id $d
        }
    }
    if {[dict size $res] != [llength $trials]} {
        set errs [lsearch -all -inline -regexp [split $out "\n"] {(?i)error|could not|abort}]
        die "deck $name: [dict size $res] results for [llength $trials] trials (rc $rc); see [file join $WORK $name.out]: [lrange $errs 0 5]"
    }
    return $res
}
# Run the leakage deck WORK/leakage.sp (one operating point, written by the class file); its "RES leak name value ..."
# line as a dict-like list name value ...
proc run_leakage_deck {} {
    global WORK
    set cwd [pwd]; cd $WORK
    catch {exec ngspice -b leakage.sp 2>@1} out
    cd $cwd
    set f [open [file join $WORK leakage.out] w]; puts $f $out; close $f
    if {![regexp -line {^RES leak (.*)$} $out -> rest]} { die "leakage: no result; see [file join $WORK leakage.out]" }
    return $rest
}
# Relative measurement values come in ps; return ns, or "" when the measurement failed.
proc rv {d k} {
    set v [dict get $d $k]
    if {$v < -900e3 || $v == -999} { return "" }
    return [expr {$v / 1000.0}]
}
proc av {d k} {
    set v [dict get $d $k]
    if {$v == -999} { return "" }
    return $v
}

# measurement helpers (times in ns) --------------------------------------
proc m_cross {name node frac dir td} {
    global VDD
    set val [format %.6g [expr {$frac * $VDD}]]
    return [list $name "when v($node)=$val $dir=1 td=[sec $td]" $td]
}
# the last crossing of frac x VDD in direction dir, echoed relative to ref
proc m_last {name node frac dir ref} {
    global VDD
    set val [format %.6g [expr {$frac * $VDD}]]
    return [list $name "when v($node)=$val $dir=LAST" $ref]
}
proc m_at {name node t} { return [list $name "find v($node) at=[sec $t]" ""] }
proc m_integ {name src from to} { return [list $name "integ i($src) from=[sec $from] to=[sec $to]" ""] }
proc m_max {name node from to} { return [list $name "max v($node) from=[sec $from] to=[sec $to]" ""] }
proc m_min {name node from to} { return [list $name "min v($node) from=[sec $from] to=[sec $to]" ""] }


# Time step of the combinational and three-state decks: ngspice's local truncation error control sets it, at most
# STEP_TMAX ns (the trial's own step, the old cap, is the first step). Its charge tolerance chgtol is STEP_CHGTOL
# (coulomb): ngspice's default, 1e-14 C, is more than a 5 fF load's whole swing (9 fC at 1.8 V), so the control never
# acted and the cap set every step (up to 2600 steps per trial, most of them in quiet windows); STEP_TRTOL is its
# trtol. Measured at tt on the cell with driven_by (its drivers beside it) against a quarter of the old step with
# chgtol 1e-19, trtol 0.25: 49 table points, delays within 0.08 % (old step 0.44 %), transitions 2.0 % (0.8 ps of
# 39 ps; old 2.4 %), energies 0.5 % (old 1.4 %), in 0.59x the Newton iterations; input capacitance 0.3 % and energy
# 0.6 % (old 0.3 / 0.2 %) in 0.32x; the three-state cell's enable energies 0.2 % (old 4.6 %). The latch method
# (char/latch.tcl) keeps its fixed step: there the control moved hold constraints by 1.8 ps (optimistic) and
# internal energies by up to 13 %.
set STEP_CHGTOL 1e-18
set STEP_TRTOL 1
set STEP_TMAX 0.05
set STEP_OPTIONS "chgtol=$STEP_CHGTOL trtol=$STEP_TRTOL"

# The .control text of one trial: the alter lines, tran with step up to tend (ns), the measurements (list of
# {name spec ref}) and their echo "RES id name value ...". A measurement with a reference time ref (ns) is echoed
# as (value - ref) in ps.
# tmax (ns): the largest step, when it is not step itself (a deck whose header sets STEP_OPTIONS: the truncation error
# sets the step below tmax)
proc trial_text {id alters step tend meas {tmax ""}} {
    set s $alters
    if {$tmax eq ""} { set tmax $step }
    append s "tran [sec $step] [sec $tend] 0 [sec $tmax]\n"
    set echo "echo RES $id"
    foreach m $meas {
        lassign $m name spec ref
        append s "let $name = -999\nmeas tran $name $spec\n"
        if {$ref ne ""} {
            append s "let ${name}_r = ($name - [sec $ref]) * 1e12\n"
            append echo " $name \$&${name}_r"
        } else {
            append echo " $name \$&$name"
        }
    }
    append s "$echo\ndestroy all\n"
    return $s
}

# table interpolation (as STA does): the segment of index idx holding v {i u}; a table's value at (x, y) (one-row
# table when idx2 is empty); a row's value at x
proc seg {idx v} {
    set n [llength $idx]
    for {set i 0} {$i < $n - 2} {incr i} { if {$v <= [lindex $idx [expr {$i + 1}]]} break }
    set a [lindex $idx $i]; set b [lindex $idx [expr {$i + 1}]]
    return [list $i [expr {($v - $a) / double($b - $a)}]]
}
proc interp {idx1 idx2 rows x y} {
    lassign [seg $idx1 $x] i u
    if {$idx2 eq ""} {
        return [expr {(1 - $u) * [lindex $rows 0 $i] + $u * [lindex $rows 0 [expr {$i + 1}]]}]
    }
    lassign [seg $idx2 $y] j v
    set i1 [expr {$i + 1}]; set j1 [expr {$j + 1}]
    return [expr {(1-$u)*(1-$v)*[lindex $rows $i $j] + (1-$u)*$v*[lindex $rows $i $j1] + \
                  $u*(1-$v)*[lindex $rows $i1 $j] + $u*$v*[lindex $rows $i1 $j1]}]
}
proc row_interp {idx row x} {
    set n [llength $idx]
    for {set i 0} {$i < $n - 2} {incr i} { if {$x <= [lindex $idx [expr {$i + 1}]]} break }
    set a [lindex $idx $i]; set b [lindex $idx [expr {$i + 1}]]
    set u [expr {($x - $a) / double($b - $a)}]
    return [expr {(1 - $u) * [lindex $row $i] + $u * [lindex $row [expr {$i + 1}]]}]
}

# ---------------------------------------------------------------- Liberty text helpers
proc f10 {v} { return [format %.10f $v] }
proc qlist {l} { set o {}; foreach v $l { lappend o [f10 $v] }; return "\"[join $o {, }]\"" }
proc table {ind name tmpl idx1 idx2 rows} {
    set s "$ind$name (\"$tmpl\") \{\n"
    append s "$ind    index_1([qlist $idx1]);\n"
    if {$idx2 ne ""} { append s "$ind    index_2([qlist $idx2]);\n" }
    set vals {}
    foreach r $rows { lappend vals [qlist $r] }
    append s "$ind    values([join $vals ", \\\n$ind           "]);\n"
    append s "$ind\}\n"
    return $s
}

# The fragment: the library header of this corner (units, conventions, templates, the supplies' voltage_map from
# the description) around the class file's cell group, preceded by NOTES. Written whole or not at all.
proc write_fragment {notes cellgroup} {
    global LIBNAME corner SECTION TEMP VDD MAXTRAN PINS CELL CLASS NETLIST OUT
    set lib ""
    append lib "/* $LIBNAME Liberty, corner $corner (models section $SECTION, $TEMP C, $VDD V).\n"
    append lib "   Generated by char/char.tcl with ngspice; do not edit. Each cell's method is stated before its group.\n"
    append lib "   Conventions of sky130_fd_sc_hd: delay 50 %, slew 20-80 % (derate 1.0: a table slew s is a\n"
    append lib "   ramp of full swing s/0.6). */\n"
    append lib "library (\"${LIBNAME}__$corner\") \{\n"
    set vmap {}
    foreach p [lsort [dict keys $PINS]] {
        if {![dict exists $PINS $p pg_type]} continue
        set v [f10 [expr {[dict get $PINS $p pg_type] in {primary_power nwell} ? $VDD : 0}]]
        lappend vmap "voltage_map (\"$p\", $v);"
    }
    foreach l [list \
        {technology ("cmos");} \
        {delay_model : "table_lookup";} \
        {bus_naming_style : "%s[%d]";} \
        {time_unit : "1ns";} \
        {voltage_unit : "1V";} \
        {leakage_power_unit : "1nW";} \
        {current_unit : "1mA";} \
        {pulling_resistance_unit : "1kohm";} \
        {capacitive_load_unit(1.0000000000, "pf");} \
        {revision : 1.0000000000;} \
        {default_cell_leakage_power : 0.0000000000;} \
        {default_fanout_load : 1.0000000000;} \
        {default_inout_pin_cap : 0.0000000000;} \
        {default_input_pin_cap : 0.0000000000;} \
        "default_max_transition : [f10 $MAXTRAN];" \
        {default_output_pin_cap : 0.0000000000;} \
        {default_leakage_power_density : 0.0000000000;} \
        "default_operating_conditions : \"$corner\";" \
        "operating_conditions (\"$corner\") \{" \
        "    voltage : [f10 $VDD];" \
        "    process : 1.0000000000;" \
        "    temperature : [f10 $TEMP];" \
        "    tree_type : \"balanced_tree\";" \
        "\}" \
        "power_lut_template (\"power_inputs_1\") \{" \
        "    variable_1 : \"input_transition_time\";" \
        "    index_1(\"1, 2, 3, 4, 5, 6, 7\");" \
        "\}" \
        "power_lut_template (\"power_outputs_1\") \{" \
        "    variable_1 : \"input_transition_time\";" \
        "    variable_2 : \"total_output_net_capacitance\";" \
        "    index_1(\"1, 2, 3, 4, 5, 6, 7\");" \
        "    index_2(\"1, 2, 3, 4, 5, 6, 7\");" \
        "\}" \
        "lu_table_template (\"constraint_3_0_1\") \{" \
        "    variable_1 : \"related_pin_transition\";" \
        "    index_1(\"1, 2, 3\");" \
        "\}" \
        "lu_table_template (\"del_1_7_7\") \{" \
        "    variable_1 : \"input_net_transition\";" \
        "    variable_2 : \"total_output_net_capacitance\";" \
        "    index_1(\"1, 2, 3, 4, 5, 6, 7\");" \
        "    index_2(\"1, 2, 3, 4, 5, 6, 7\");" \
        "\}" \
        "lu_table_template (\"vio_3_3_1\") \{" \
        "    variable_1 : \"related_pin_transition\";" \
        "    variable_2 : \"constrained_pin_transition\";" \
        "    index_1(\"1, 2, 3\");" \
        "    index_2(\"1, 2, 3\");" \
        "\}" \
        {*}$vmap \
        {input_threshold_pct_fall : 50.000000000;} \
        {input_threshold_pct_rise : 50.000000000;} \
        {output_threshold_pct_fall : 50.000000000;} \
        {output_threshold_pct_rise : 50.000000000;} \
        {slew_derate_from_library : 1.0000000000;} \
        {slew_lower_threshold_pct_fall : 20.000000000;} \
        {slew_lower_threshold_pct_rise : 20.000000000;} \
        {slew_upper_threshold_pct_fall : 80.000000000;} \
        {slew_upper_threshold_pct_rise : 80.000000000;} \
        {nom_process : 1.0000000000;} \
        "nom_temperature : [f10 $TEMP];" \
        "nom_voltage : [f10 $VDD];" ] {
        append lib "    $l\n"
    }
    append lib "\n    /* $CELL ($CLASS, char/$CLASS.tcl) from [file tail $NETLIST]:\n"
    foreach l [split [string trimright $notes \n] \n] { append lib "       $l\n" }
    set lib [string trimright $lib \n]
    append lib " */\n"
    append lib $cellgroup
    append lib "\}\n"
    set tmp $OUT.tmp
    set f [open $tmp w]; puts -nonewline $f $lib; close $f
    file rename -force $tmp $OUT
}

# ---------------------------------------------------------------- the class
say "char.tcl: $CELL ($CLASS) $corner ($SECTION, $TEMP C, $VDD V; constraints over [join $COVERED {, }]) netlist [file tail $NETLIST], area $AREA"
source $CLASSFILE
# the Liberty describes its own corner
use_corner $corner
write_fragment $NOTES $CELLGROUP
set secs [expr {([clock milliseconds] - $t_start) / 1000.0}]
lappend SUMMARY "runtime $secs s, $NDECK ngspice decks"
set f [open [file join [file dirname $WORK] $corner.report] w]; puts $f [join $SUMMARY "\n"]; close $f
log [join $SUMMARY "\n"]
say [join $SUMMARY "\n"]
say "char.tcl: wrote $OUT"

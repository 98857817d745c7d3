# sim/simlib.tcl: shared procedures of the write-fight study and the vector simulation.
#   netlist reading/editing (extracted or hand netlist of one cell), device roles by connectivity,
#   the project's corner table (spec/corners.tcl, read here; no corners of its own), ngspice runner, Liberty readers
#   (min_pulse_width, max_capacitance of a cell's pin), the cell description (cells/<cell>/cell.tcl, read by
#   cells/desc.tcl), the published port order (the hand schematic's), digital level of a voltage.
# Sourced by sim/writefight.tcl, sim/vecsim.tcl, sim/coupling.tcl and sim/damage.tcl. Paths are relative to the repo root.

source [file join [file dirname [file dirname [file normalize [info script]]]] cells desc.tcl]

namespace eval simlib {
    # the pins of the latch benches (writefight, coupling, damage roles): the roles of a latch whose outputs are its
    # storage nodes, by the names of the cells written so far (simlib::latch_bench checks a description has them)
    variable latch_pins {data_in BL enable WL state Q state_n Q_N}
    # the corner table (spec/corners.tcl unless simlib::use_table names another): name -> row dict
    variable table_path spec/corners.tcl
    variable table ""
    # special_* models cover W 0.36..0.42 (L 0.15..0.18); wider devices use the plain model
    variable wsplit 0.42
    variable wmin   0.36
}

proc simlib::die {msg} {
    puts stderr "ERROR: $msg"
    exit 2
}

proc simlib::opts {argv defaults} {
    set o $defaults
    foreach {k v} $argv {
        if {![string match -* $k]} { die "bad option $k" }
        set k [string range $k 1 end]
        if {![dict exists $defaults $k]} { die "unknown option -$k" }
        dict set o $k $v
    }
    return $o
}

# ---------------------------------------------------------------- corner table (spec/corners.tcl)
# The table sets MZ_CORNERS: name {section S temp T vdd V liberty L}; read in a safe interpreter and checked: every
# row has the four keys, numbers where numbers belong, and names a covering Liberty corner (a row whose liberty is its
# own name). Read once, on first use; simlib::use_table chooses another file (a tool's -table option).
proc simlib::use_table {path} {
    variable table_path; variable table
    set table_path $path
    set table ""
}

proc simlib::table {} {
    variable table_path; variable table
    if {$table ne ""} { return $table }
    set file $table_path
    if {![file readable $file]} { die "corner table $file not readable" }
    set f [open $file]; set src [read $f]; close $f
    set si [::interp create -safe]
    if {[catch {$si eval $src} err]} { ::interp delete $si; die "corner table $file: $err" }
    if {[catch {$si eval {set MZ_CORNERS}} tab]} { ::interp delete $si; die "corner table $file sets no MZ_CORNERS" }
    ::interp delete $si
    if {[catch {dict size $tab}] || [dict size $tab] == 0} { die "corner table $file: MZ_CORNERS is not a dict of rows" }
    dict for {name row} $tab {
        if {[catch {dict size $row}]} { die "corner table $file: row $name is not a dict" }
        foreach k {section temp vdd liberty} {
            if {![dict exists $row $k]} { die "corner table $file: row $name has no $k" }
        }
        foreach k {temp vdd} {
            if {![string is double -strict [dict get $row $k]]} { die "corner table $file: row $name: $k is not a number" }
        }
        set l [dict get $row liberty]
        if {![dict exists $tab $l] || [dict get $tab $l liberty] ne $l} {
            die "corner table $file: row $name is covered by '$l', which is not a Liberty corner"
        }
    }
    set table $tab
    return $tab
}

# every corner of the table, in table order
proc simlib::corners {} { return [dict keys [table]] }

# one corner: dict name section temp vdd liberty (the Liberty corner whose constraints include it; its own name for a Liberty corner)
proc simlib::corner {name} {
    set tab [table]
    if {![dict exists $tab $name]} { die "unknown corner $name (corner table: [join [dict keys $tab] {, }])" }
    set r [dict get $tab $name]
    return [dict create name $name section [dict get $r section] temp [dict get $r temp] vdd [dict get $r vdd] \
        liberty [dict get $r liberty]]
}

# the Liberty file that covers a corner: <views>/<lib>__<covering corner>.lib
proc simlib::covering_lib {views lib name} {
    return [file join $views ${lib}__[dict get [corner $name] liberty].lib]
}

# The model include line of a corner: the flat include from `make models` when it exists,
# otherwise the combined library (slow to load, same models).
proc simlib::model_line {section} {
    set flat [file normalize [file join build models $section.spice]]
    if {[file exists $flat]} { return ".include $flat" }
    if {![info exists ::env(PDK_ROOT)]} { die "PDK_ROOT not set and $flat missing" }
    set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    return ".lib $lib $section"
}

# SPICE number with suffix -> float
proc simlib::num {s} {
    set s [string tolower $s]
    if {[regexp {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|mil|[fpnumkgt])?[a-z]*$} $s -> m suf]} {
        set mult [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12 mil 25.4e-6} $suf]
        return [expr {$m * $mult}]
    }
    die "not a number: $s"
}

# ---------------------------------------------------------------- netlist
# A netlist dict: name, pins (list), pre (lines before .subckt), body (list of line dicts), post.
# Device line dict: kind X, inst, nodes (d g s b), model, params (ordered key/value list).
proc simlib::read_netlist {path} {
    if {![file exists $path]} { die "netlist $path not found" }
    set f [open $path]; set text [read $f]; close $f
    # join continuation lines
    set lines {}
    foreach l [split $text \n] {
        if {[string match +* [string trimleft $l]] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range [string trimleft $l] 1 end]"
        } else {
            lappend lines $l
        }
    }
    set nl [dict create name "" pins {} pre {} body {} post {}]
    set state pre
    foreach l $lines {
        set t [string trim $l]
        set lt [string tolower $t]
        if {$state eq "pre" && [string match .subckt* $lt]} {
            dict set nl name [lindex $t 1]
            dict set nl pins [lrange $t 2 end]
            set state body
            continue
        }
        if {$state eq "body" && [string match .ends* $lt]} { set state post; continue }
        if {$state eq "body"} {
            if {[string match x* $lt] && [string match *fet* $lt]} {
                set toks [regexp -all -inline {\S+} $t]
                set params {}
                set pos {}
                foreach tok $toks {
                    if {[string first = $tok] > 0} {
                        lassign [split $tok =] k v
                        lappend params [string tolower $k] $v
                    } else {
                        lappend pos $tok
                    }
                }
                if {[llength $pos] != 6} { die "$path: device line not 'X d g s b model': $t" }
                dict lappend nl body [dict create kind X inst [lindex $pos 0] \
                    nodes [lrange $pos 1 4] model [lindex $pos 5] params $params]
            } elseif {[string match m* $lt]} {
                die "$path: M-device lines are not expected (sky130 devices are subckts): $t"
            } else {
                dict lappend nl body [dict create kind raw text $l]
            }
        } else {
            dict lappend nl $state $l
        }
    }
    if {$state ne "post"} { die "$path: no complete .subckt" }
    return $nl
}

proc simlib::write_netlist {nl path} {
    set f [open $path w]
    foreach l [dict get $nl pre] { puts $f $l }
    puts $f ".subckt [dict get $nl name] [join [dict get $nl pins]]"
    foreach d [dict get $nl body] {
        if {[dict get $d kind] eq "raw"} { puts $f [dict get $d text]; continue }
        set ps {}
        foreach {k v} [dict get $d params] { lappend ps "$k=$v" }
        puts $f "[dict get $d inst] [join [dict get $d nodes]] [dict get $d model] [join $ps]"
    }
    puts $f ".ends"
    foreach l [dict get $nl post] { puts $f $l }
    close $f
}

proc simlib::dev_type {d} {
    set m [string tolower [dict get $d model]]
    if {[string match *nfet* $m]} { return n }
    if {[string match *pfet* $m]} { return p }
    return ?
}

proc simlib::dev_w {d} {
    set p [dict get $d params]
    if {![dict exists $p w]} { die "device [dict get $d inst] has no w" }
    set w [num [dict get $p w]]
    # a bare number is in um (the model files set scale=1u); 360000u style is in metres * 1e6
    if {[regexp -nocase {[a-z]} [dict get $p w]]} { set w [expr {$w * 1e6}] }
    return $w
}

# Device roles by connectivity (instance names differ between schematic and extraction).
# Returns dict role -> list of body indices. Roles: NA (pass Q-BL gate WL), NB (gate BL), NC (gate WL, not on BL),
# N1 (Q pull-down, gate Q_N), N2 (Q_N pull-down, gate Q), P1 (Q pull-up), P2 (Q_N pull-up).
proc simlib::roles {nl} {
    set pins [dict get $nl pins]
    set r [dict create NA {} NB {} NC {} N1 {} N2 {} P1 {} P2 {}]
    set i 0
    foreach d [dict get $nl body] {
        if {[dict get $d kind] eq "X"} {
            lassign [dict get $d nodes] dn g sn b
            set ds [list $dn $sn]
            set t [dev_type $d]
            set role ""
            if {$t eq "n"} {
                if {$g eq "WL" && "BL" in $ds} { set role NA
                } elseif {$g eq "WL"} { set role NC
                } elseif {$g eq "BL"} { set role NB
                } elseif {$g eq "Q_N" && "Q" in $ds} { set role N1
                } elseif {$g eq "Q" && "Q_N" in $ds} { set role N2 }
            } elseif {$t eq "p"} {
                if {$g eq "Q_N" && "Q" in $ds} { set role P1
                } elseif {$g eq "Q" && "Q_N" in $ds} { set role P2 }
            }
            if {$role ne ""} { dict lappend r $role $i }
        }
        incr i
    }
    return $r
}

proc simlib::role_width {nl idxs} {
    set w 0.0
    foreach i $idxs { set w [expr {$w + [dev_w [lindex [dict get $nl body] $i]]}] }
    return $w
}

# Model name for a device type and width: special_* within 0.36..0.42, plain above.
proc simlib::model_for {t w} {
    variable wsplit; variable wmin
    if {$w < $wmin - 1e-9} { die [format "width %.3f below the 0.36 um model range" $w] }
    if {$t eq "n"} {
        return [expr {$w <= $wsplit + 1e-9 ? "sky130_fd_pr__special_nfet_01v8" : "sky130_fd_pr__nfet_01v8"}]
    }
    return [expr {$w <= $wsplit + 1e-9 ? "sky130_fd_pr__special_pfet_01v8_hvt" : "sky130_fd_pr__pfet_01v8_hvt"}]
}

# Set the total width of the devices of one role to wtot (scaled in proportion). The diffusion area (ad, as)
# scales with W, the perimeter (pd, ps; it includes the gate edge) grows by 2 dW. Extracted wiring C is unchanged.
proc simlib::set_role_width {nl idxs wtot} {
    set w0 [role_width $nl $idxs]
    set body [dict get $nl body]
    foreach i $idxs {
        set d [lindex $body $i]
        set wo [dev_w $d]
        set wn [expr {$wo * $wtot / $w0}]
        set p [dict get $d params]
        dict set p w [format %.4f $wn]
        foreach k {ad as} {
            if {[dict exists $p $k]} { dict set p $k [format %.5g [expr {[num [dict get $p $k]] * $wn / $wo}]] }
        }
        foreach k {pd ps} {
            if {[dict exists $p $k]} { dict set p $k [format %.5g [expr {[num [dict get $p $k]] + 2.0 * ($wn - $wo)}]] }
        }
        dict set d params $p
        dict set d model [model_for [dev_type $d] $wn]
        lset body $i $d
    }
    dict set nl body $body
    return $nl
}

proc simlib::remove_role {nl idxs} {
    set body {}
    set i 0
    foreach d [dict get $nl body] {
        if {$i ni $idxs} { lappend body $d }
        incr i
    }
    dict set nl body $body
    return $nl
}

# ---------------------------------------------------------------- ngspice
proc simlib::spice_header {c} {
    set l {}
    lappend l "* generated by sim/ (corner [dict get $c name])"
    lappend l [model_line [dict get $c section]]
    lappend l ".temp [dict get $c temp]"
    lappend l ".option gmin=1e-15 method=gear"
    return [join $l \n]
}

# Run one deck; return its output text (also written beside the deck as .out). Single-threaded.
proc simlib::ngspice {deck} {
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd [file dirname $deck]
    # ngspice may exit non-zero after warnings: callers look for their result lines instead
    catch {exec ngspice -n -D num_threads=1 -b [file tail $deck] 2>@1} out
    cd $here
    set f [open [file rootname $deck].out w]; puts $f $out; close $f
    return $out
}

# ---------------------------------------------------------------- Liberty
# The high min_pulse_width of pin `pin` of cell `cell` (the full name) in a Liberty file as a table {slews values} in
# ns ({{} v} for a scalar), or "" when the file, the cell or the figure is missing. Reads `min_pulse_width_high : v;`
# in the pin group, or a timing group of the pin with timing_type min_pulse_width: its rise_constraint table over
# index_1 (the pin's slew).
proc simlib::liberty_mpw_table {path cell pin} {
    if {![file exists $path]} { return "" }
    set f [open $path]; set t [read $f]; close $f
    set unit 1.0
    if {[regexp {time_unit\s*:\s*"?\s*([0-9.]*)\s*([pnum]?s)"?} $t -> um us]} {
        if {$um eq ""} { set um 1 }
        set unit [expr {$um * [dict get {ps 1e-3 ns 1.0 us 1e3 ms 1e6 s 1e9} $us]}]
    }
    set blk [group_body [group_body $t "cell\\s*\\(\\s*\"?$cell\"?\\s*\\)"] "pin\\s*\\(\\s*\"?$pin\"?\\s*\\)"]
    if {$blk eq ""} { return "" }
    if {[regexp {min_pulse_width_high\s*:\s*"?([-0-9.eE+]+)} $blk -> v]} { return [list {} [expr {$v * $unit}]] }
    set start 0
    while {[regexp -start $start -indices {timing\s*\(\s*\)\s*\{} $blk m]} {
        set tb [group_body [string range $blk [lindex $m 0] end] {timing\s*\(\s*\)}]
        set start [expr {[lindex $m 1] + 1}]
        if {![regexp {timing_type\s*:\s*"?min_pulse_width"?} $tb]} { continue }
        set rc [group_body $tb {rise_constraint\s*\([^)]*\)}]
        if {![regexp {values\s*\(([^)]*)\)} $rc -> vals]} { continue }
        set vs [lmap v [regexp -all -inline {[-0-9.eE+]+} $vals] { expr {$v * $unit} }]
        set xs {}
        if {[regexp {index_1\s*\(([^)]*)\)} $rc -> idx]} {
            set xs [lmap x [regexp -all -inline {[-0-9.eE+]+} $idx] { expr {$x * $unit} }]
        }
        if {[llength $vs] == 1} { return [list {} [lindex $vs 0]] }
        if {[llength $vs] == 0 || [llength $xs] != [llength $vs]} { continue }
        return [list $xs $vs]
    }
    return ""
}

# The high min_pulse_width of a cell's pin in ns from a Liberty file at the pin's slew `slew` (ns), or "" when the
# file or the figure is missing; the table is read linearly over the slew, clamped to its ends (see interp).
proc simlib::liberty_mpw {path cell pin slew} {
    set tb [liberty_mpw_table $path $cell $pin]
    if {$tb eq ""} { return "" }
    return [interp {*}$tb $slew]
}

# max_capacitance of an output pin of a cell (the full name) in a Liberty file, in pF (capacitive_load_unit
# honoured), or "" when the file, the cell, the pin or the attribute is missing.
proc simlib::liberty_max_cap {path cell pin} {
    if {![file exists $path]} { return "" }
    set f [open $path]; set t [read $f]; close $f
    set unit 1.0
    if {[regexp {capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*"?\s*([a-zA-Z]+)"?\s*\)} $t -> um us]} {
        set us [string tolower $us]
        if {![dict exists {ff 1e-3 pf 1.0 nf 1e3} $us]} { return "" }
        set unit [expr {$um * [dict get {ff 1e-3 pf 1.0 nf 1e3} $us]}]
    }
    set blk [group_body [group_body $t "cell\\s*\\(\\s*\"?$cell\"?\\s*\\)"] "pin\\s*\\(\\s*\"?$pin\"?\\s*\\)"]
    if {$blk eq ""} { return "" }
    if {![regexp {(?:^|[;\s])max_capacitance\s*:\s*"?([-0-9.eE+]+)} $blk -> v]} { return "" }
    return [expr {$v * $unit}]
}

# Linear interpolation of values vs over increasing xs at x, clamped to the ends; a single value is a constant.
proc simlib::interp {xs vs x} {
    if {[llength $vs] == 1} { return [lindex $vs 0] }
    if {$x <= [lindex $xs 0]} { return [lindex $vs 0] }
    if {$x >= [lindex $xs end]} { return [lindex $vs end] }
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set x0 [lindex $xs [expr {$i - 1}]]; set x1 [lindex $xs $i]
        if {$x <= $x1} {
            set v0 [lindex $vs [expr {$i - 1}]]; set v1 [lindex $vs $i]
            return [expr {$v0 + ($v1 - $v0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
}

# ---------------------------------------------------------------- cell description (cells/<cell>/cell.tcl)
# The description as a dict (cells/desc.tcl: lines whose first non-blank character is # are dropped, the rest is one
# Tcl dict, checked).
proc simlib::cell_desc {path} {
    if {[catch {desc::read $path} d]} { die $d }
    return $d
}

# The latch benches (writefight, coupling) are written for a latch whose outputs are its storage nodes, with the
# pins of simlib::latch_pins; any other description is refused with what it is.
proc simlib::latch_bench {d path tool} {
    variable latch_pins
    set class [dict get $d class]
    if {$class ne "latch"} { die "$tool: $path is class $class: this study is for latches (their storage nodes) only" }
    set have [dict create data_in [dict get $d latch data_in] enable [dict get $d latch enable]]
    foreach p [desc::signals $d output] {
        set fn [dict get $d pins $p function]
        if {$fn eq [lindex [dict get $d latch state] 0]} { dict set have state $p }
        if {$fn eq [lindex [dict get $d latch state] 1]} { dict set have state_n $p }
    }
    dict for {role pin} $latch_pins {
        if {![dict exists $have $role] || [dict get $have $role] ne $pin} {
            die "$tool: $path: the latch benches drive $role $pin; this latch has [expr {[dict exists $have $role] ? [dict get $have $role] : "none"}]"
        }
    }
}

# The published port order of a cell: the .subckt line of its hand schematic cells/<cell>/<lib>__<cell>.spice (the
# order a user connects by position).
proc simlib::ports {cell lib} {
    return [dict get [read_netlist [file join cells $cell ${lib}__$cell.spice]] pins]
}

# The promised WL pulse of a corner from a description: {slews values} in ns, checked (same length, numbers,
# slews increasing, pulses > 0).
proc simlib::promised_pulse {desc corner path} {
    if {![dict exists $desc write_pulse slews]} { die "$path: no write_pulse slews" }
    if {![dict exists $desc write_pulse $corner]} { die "$path: no write_pulse for corner $corner" }
    set xs [dict get $desc write_pulse slews]
    set vs [dict get $desc write_pulse $corner]
    if {[llength $xs] == 0 || [llength $xs] != [llength $vs]} {
        die "$path: write_pulse $corner has [llength $vs] values for [llength $xs] slews"
    }
    set last -1
    foreach x $xs v $vs {
        if {![string is double -strict $x] || ![string is double -strict $v] || $x <= $last || $v <= 0} {
            die "$path: write_pulse $corner: slews must increase, pulses be numbers > 0 (slew '$x', pulse '$v')"
        }
        set last $x
    }
    return [list $xs $vs]
}

# The loads a corner's promise holds for: {min max} in pF, the same load on Q and on Q_N (write_load of the
# description; checked: two numbers, 0 < min < max).
proc simlib::promised_load {desc corner path} {
    if {![dict exists $desc write_load $corner]} { die "$path: no write_load for corner $corner" }
    set v [dict get $desc write_load $corner]
    if {[llength $v] != 2} { die "$path: write_load $corner must be {min max} in pF, got '$v'" }
    lassign $v lo hi
    if {![string is double -strict $lo] || ![string is double -strict $hi] || $lo <= 0 || $hi <= $lo} {
        die "$path: write_load $corner: need 0 < min < max (pF), got '$v'"
    }
    return [list $lo $hi]
}

# Text inside the braces of the first group whose head matches re ("" if none).
proc simlib::group_body {text re} {
    if {![regexp -indices "${re}\\s*\\u007b" $text m]} { return "" }
    set i [lindex $m 1]
    set depth 1
    set n [string length $text]
    for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
        set ch [string index $text $j]
        if {$ch eq "\u007b"} { incr depth } elseif {$ch eq "\u007d"} { incr depth -1; if {$depth == 0} break }
    }
    return [string range $text [expr {$i + 1}] [expr {$j - 1}]]
}

# Digital level: > 0.8 VDD -> 1, < 0.2 VDD -> 0, else X.
proc simlib::level {v vdd} {
    if {$v > 0.8 * $vdd} { return 1 }
    if {$v < 0.2 * $vdd} { return 0 }
    return X
}

# The netlist to simulate: the extracted one when it exists, else the hand schematic (returns {path kind}).
proc simlib::default_netlist {cell lib} {
    set pex [file join build $cell ${lib}__$cell.pex.spice]
    if {[file exists $pex]} { return [list $pex "extracted, with parasitic C"] }
    return [list [file join cells $cell ${lib}__$cell.spice] schematic]
}

proc simlib::netlist_kind {path} {
    if {[string match *.pex.spice $path]} { return "extracted, with parasitic C" }
    if {[string match *.lvs.spice $path]} { return "extracted, no parasitics" }
    return "given"
}

# The netlist a bench simulates: the given one, else the default (extracted) one; returns
# {path kind parsed}, and makes the run and report folders.
proc simlib::open_netlist {netlist cell lib run out} {
    if {$netlist eq ""} {
        lassign [simlib::default_netlist $cell $lib] netlist kind
    } else {
        set kind [simlib::netlist_kind $netlist]
    }
    file mkdir $run [file dirname $out]
    return [list $netlist $kind [simlib::read_netlist $netlist]]
}

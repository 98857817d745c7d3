# Make a damaged copy of a built cell: load the cell, apply one case (a Tcl file of Magic edits,
# in microns), save, extract for LVS. Run in Magic from the damaged copy's folder, with env
# MZ_REPO, MZ_TOP (cell name), MZ_CASE (case file). Writes $MZ_TOP.lvs.spice and $MZ_TOP.pex.spice (C only).
source [file join $env(MZ_REPO) gen mazlat.tcl]
# For cases: exchange the texts of two labels where they stand (positions read from the saved
# .mag, as Magic's findlabel needs a window; .mag coordinates are 5 nm units, magscale 1 2).
proc label_box {text} {
    global env
    set f [open $env(MZ_TOP).mag]; set mag [read $f]; close $f
    set re "^rlabel \\S+ (-?\\d+) (-?\\d+) (-?\\d+) (-?\\d+) \\d+ [string map {. \\.} $text]\$"
    if {![regexp -line $re $mag -> x1 y1 x2 y2]} { error "label_box: no label $text in $env(MZ_TOP).mag" }
    lmap v [list $x1 $y1 $x2 $y2] { mz::um [expr {$v * 0.005}] }
}
proc swap_labels {a b} {
    set ba [label_box $a]; set bb [label_box $b]
    foreach bx [list $ba $bb] text [list $b $a] {
        box {*}$bx
        select area label
        setlabel text $text
        select clear
    }
}
# the port index of a label (the .mag's "port N" line after it)
proc port_index {text} {
    global env
    set f [open $env(MZ_TOP).mag]; set mag [read $f]; close $f
    set re "^rlabel \\S+ -?\\d+ -?\\d+ -?\\d+ -?\\d+ \\d+ [string map {. \\.} $text]\nport (\\d+) "
    if {![regexp -line $re $mag -> n]} { error "port_index: no port $text in $env(MZ_TOP).mag" }
    return $n
}
# Exchange two pins where they stand, as a layout whose labels were swapped AND published in the same port order
# (each name keeps its port index, so the LEF and the extracted subckt list the pins in the order of the
# schematic): the nets behind the names are exchanged.
proc swap_pins {a b} {
    set ia [port_index $a]; set ib [port_index $b]
    set ba [label_box $a]; set bb [label_box $b]
    swap_labels $a $b
    foreach bx [list $ba $bb] idx [list $ib $ia] {
        box {*}$bx
        select area label
        port index $idx
        select clear
    }
}
# Exchange the port indices of two pins, labels and nets untouched: the layout publishes the two in the other order
# (its LEF and extracted .subckt line), netgen still matches them by name (gen/portorder.tcl must catch it).
proc swap_port_index {a b} {
    set ia [port_index $a]; set ib [port_index $b]
    foreach bx [list [label_box $a] [label_box $b]] idx [list $ib $ia] {
        box {*}$bx
        select area label
        port index $idx
        select clear
    }
}
tech unlock *
load $env(MZ_TOP)
source $env(MZ_CASE)
select top cell
save $env(MZ_TOP).mag
gds write $env(MZ_TOP).gds
extract all
ext2spice lvs
ext2spice -o $env(MZ_TOP).lvs.spice
# and with parasitic capacitance, as the layout step's .pex.spice (for the simulation gates)
ext2spice default
ext2spice cthresh 0
ext2spice -o $env(MZ_TOP).pex.spice
quit -noprompt

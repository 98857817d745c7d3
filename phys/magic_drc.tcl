# Magic side of the DRC gate: full-style DRC on the flattened top cell.
# Run inside Magic (batch); reads env PHYS_GDS, PHYS_TOP, PHYS_OUT.
# Writes PHYS_OUT: one line "count N", then one line per error box:
#   rule<TAB>x1 y1 x2 y2 (microns)
# The file is written only after the check finished, so a missing file means the run failed.
set gds $env(PHYS_GDS)
set top $env(PHYS_TOP)
set out $env(PHYS_OUT)

units internal
gds read $gds
if {[lsearch -exact [cellname list allcells] $top] < 0} {
    puts stderr "magic_drc: no cell $top in $gds"
    quit -noprompt
}
load $top
select top cell
flatten phys_flat
load phys_flat
# fast style skips nwell.4 and the latch-up rules: use the full deck
drc style drc(full)
drc on
select top cell
box grow c 2um
drc check
drc catchup

set n 0
set lines {}
foreach {why boxes} [drc listall why] {
    foreach b $boxes {
        incr n
        set um {}
        foreach v $b { lappend um [format %.3f [expr {$v * 0.005}]] }
        lappend lines "$why\t$um"
    }
}
set f [open $out.tmp w]
puts $f "count $n"
foreach l $lines { puts $f $l }
close $f
file rename -force $out.tmp $out
quit -noprompt

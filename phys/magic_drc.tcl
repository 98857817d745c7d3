# Magic side of the DRC gate: DRC of the flattened top cell in the style PHYS_STYLE (the driver asks drc(full)).
# Run inside Magic (batch); reads env PHYS_GDS, PHYS_TOP, PHYS_OUT, PHYS_STYLE (default drc(full)).
# Writes PHYS_OUT: one line "style S" where S is the DRC style Magic holds after the check (`drc list style`,
# read back from Magic, not the style asked for: `drc style NAME` with an unknown NAME only prints a message and
# keeps the previous style, whose default in the kit's tech file is drc(fast)); one line "count N"; then one
# line per error box:
#   rule<TAB>x1 y1 x2 y2 (microns)
# The file is written only after the check finished, so a missing file means the run failed.
# Why the style matters: the kit's drc(fast) skips the rules marked "variants (full)" in sky130A.tech, among them
# nwell.4 (every nwell holds a metal-connected N+ tap), licon.16 (taps contacted) and the latch-up rules LU.2 / LU.3
# (a diffusion within 15 um of a tap of the other kind): a cell placed alone gives those errors in drc(full) only.
set gds $env(PHYS_GDS)
set top $env(PHYS_TOP)
set out $env(PHYS_OUT)
set want [expr {[info exists env(PHYS_STYLE)] && $env(PHYS_STYLE) ne "" ? $env(PHYS_STYLE) : "drc(full)"}]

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
drc style $want
drc on
select top cell
box grow c 2um
drc check
drc catchup
# the style the check ran in, as Magic holds it
set ran [drc list style]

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
puts $f "style $ran"
puts $f "count $n"
foreach l $lines { puts $f $l }
close $f
file rename -force $out.tmp $out
quit -noprompt

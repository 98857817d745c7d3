# lvs_extract.tcl (Magic batch, run in the work folder): extract the block's merged GDS for LVS.
# Env: MZ_GDS (merged 6_final.gds), MZ_TOP, MZ_OUT (SPICE to write). Hierarchical: every cell in the
# GDS (ours, hs tap/fill, the flow's via cells) is extracted from its layout; ext2spice lvs (no parasitics).
set gds $env(MZ_GDS)
set top $env(MZ_TOP)
gds read $gds
if {[lsearch -exact [cellname list allcells] $top] < 0} {
  puts stderr "lvs_extract: no cell $top in $gds"
  quit -noprompt
}
load $top
select top cell
extract all
ext2spice lvs
ext2spice -o $env(MZ_OUT).tmp
file rename -force $env(MZ_OUT).tmp $env(MZ_OUT)
quit -noprompt

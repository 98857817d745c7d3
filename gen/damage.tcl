# Make a damaged copy of a built cell: load the cell, apply one case (a Tcl file of Magic edits,
# in microns), save, extract for LVS. Run in Magic from the damaged copy's folder, with env
# MZ_REPO, MZ_TOP (cell name), MZ_CASE (case file).
source [file join $env(MZ_REPO) gen mazlat.tcl]
tech unlock *
load $env(MZ_TOP)
source $env(MZ_CASE)
select top cell
save $env(MZ_TOP).mag
gds write $env(MZ_TOP).gds
extract all
ext2spice lvs
ext2spice -o $env(MZ_TOP).lvs.spice
quit -noprompt

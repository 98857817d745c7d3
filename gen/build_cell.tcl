# Build one cell from its layout source: GDS, Magic layout, LEF, extracted netlists.
# Run in Magic from the output folder:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         <repo>/gen/build_cell.tcl   with env MZ_REPO, MZ_CELL (<base>_<drive>, a folder of cells/), MZ_LIB (sky130_mz_ef)
set repo $env(MZ_REPO)
set short $env(MZ_CELL)
set lib $env(MZ_LIB)
set top ${lib}__${short}
set src [file join $repo cells $short layout.tcl]
if {![file exists $src]} { puts stderr "build_cell: no layout source for cell '$short'"; exit 2 }

source [file join $repo gen mazlat.tcl]
source $src

tech unlock *
snap internal
cellname create ${top}_dev
load ${top}_dev
cell_devices
select top cell
flatten $top
load $top
cellname delete ${top}_dev
foreach cn [cellname list allcells] {
    if {[string match sky130_fd_pr__* $cn]} { catch {cellname delete $cn} }
}
mz::boundary $W
mz::rails $W
mz::well_edges $W
mz::implant_edges $W
cell_wiring
select top cell
save ${top}.mag
gds write ${top}.gds
lef write ${top}.lef -toplayer
mz::body_pins_hs_style ${top}.lef $W
mz::lef_drop_obsolete ${top}.lef
extract all
ext2spice lvs
ext2spice -o ${top}.lvs.spice
ext2spice default
ext2spice cthresh 0
ext2spice -o ${top}.pex.spice
quit -noprompt

# lvs_verilog.tcl (openroad -exit): the block's schematic side for LVS: write_verilog -include_pwr_gnd
# of 6_final.odb with the physical-only kit cells (tap, fill) removed. Env: MZ_ODB, MZ_OUT, MZ_REMOVE (globs).
read_db $env(MZ_ODB)
set remove {}
foreach lib [[ord::get_db] getLibs] {
  foreach m [$lib getMasters] {
    foreach p $env(MZ_REMOVE) { if { [string match $p [$m getName]] } { lappend remove [$m getName] } }
  }
}
write_verilog -include_pwr_gnd -remove_cells $remove $env(MZ_OUT)
puts "lvs_verilog: removed [llength $remove] masters: $remove"

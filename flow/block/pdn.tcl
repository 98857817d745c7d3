# pdn.tcl (PDN_TCL) for the small test block: the platform's grid has met4/met5 straps at a
# 27 um pitch, wider than the block (PDN-0185). Same nets and met1 follow-pin rails as the platform,
# met4 straps at a pitch that fits a block of about 20 um; block power pins on met4.
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met4}
add_pdn_stripe -grid {grid} -layer {met1} -width {0.48} -followpins
add_pdn_stripe -grid {grid} -layer {met4} -width {1.6} -pitch {9.6} -offset {2.4}
add_pdn_connect -grid {grid} -layers {met1 met4}

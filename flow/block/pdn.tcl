# pdn.tcl (PDN_TCL) for the test block, written when it was about 20 um a side: the platform's grid has
# met4/met5 straps at a 27 um pitch, wider than that block (PDN-0185). The tile block (die 2274 um^2 at
# CORE_UTILIZATION 70, about 48 um a side) keeps it. Same nets and met1 follow-pin rails as the platform,
# met4 straps at a 9.6 um pitch; block power pins on met4.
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

* Damaged copy of cells/tgmux2_1/sky130_mz_ef__tgmux2_1.spice (tests/cases/sim/tgmux2_1/swap_s_a0.tcl's schematic):
* the nets A0 and S exchanged in every device line, the published pin order kept: X = A0 ? A1 : S.
.subckt sky130_mz_ef__tgmux2_1 A0 A1 S VGND VNB VPB VPWR X
XIA0n a0b S VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XIA0p a0b S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XIA1n a1b A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XIA1p a1b A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XISn Sb A0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XISp Sb A0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
XT0n a0b Sb Y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT0p a0b A0 Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XT1n a1b A0 Y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT1p a1b Sb Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XIXn X Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XIXp X Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
.ends sky130_mz_ef__tgmux2_1

* sky130_mz_ef__tgmux2_1: transmission-gate 2:1 mux, X = S ? A1 : A0 (hand-written schematic).
* Input inverters IA0, IA1 (the data pins are gates only), S complement IS, a transmission-gate
* pair (T0 passes a0b while S = 0, T1 passes a1b while S = 1), output inverter IX.
* All pfets hvt (pfet_01v8_hvt: leakage); nfets nfet_01v8 (>= 0.42, no narrower devices here).
.subckt sky130_mz_ef__tgmux2_1 A0 A1 S VGND VNB VPB VPWR X
XIA0n a0b A0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XIA0p a0b A0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XIA1n a1b A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XIA1p a1b A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XISn Sb S VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XISp Sb S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
XT0n a0b Sb Y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT0p a0b S Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XT1n a1b S Y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT1p a1b Sb Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XIXn X Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XIXp X Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
.ends sky130_mz_ef__tgmux2_1

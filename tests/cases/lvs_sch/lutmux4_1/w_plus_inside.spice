* Case: cells/lutmux4_1/sky130_mz_ef__lutmux4_1.spice with one edit, XT3p w 0.42 -> 0.4242, just inside the setup's 1 % (tests/test_cell_lvs.sh).
* expect PASS
* sky130_mz_ef__lutmux4_1: 4:1 transmission-gate LUT mux, X = {S1,S0} selects A0..A3 (hand-written schematic).
* Level 1 (S0): T0/T1 pass A0/A1 to m0, T2/T3 pass A2/A3 to m1; level 2 (S1): T4/T5 pass m0/m1 to y;
* IS0, IS1 make the select complements; I1, IX restore X. The data pins are the level-1 diffusions
* (static configuration bits in a LUT). 0.36 nfets are the sc special_nfet_01v8; pfets hvt.
.subckt sky130_mz_ef__lutmux4_1 A0 A1 A2 A3 S0 S1 VGND VNB VPB VPWR X
XIS0n s0b S0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.47 l=0.15
XIS0p s0b S0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
XIS1n s1b S1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.47 l=0.15
XIS1p s1b S1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
XT0n A0 s0b m0 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XT0p A0 S0 m0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XT1n A1 S0 m0 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XT1p A1 s0b m0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XT2n A2 s0b m1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XT2p A2 S0 m1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XT3n A3 S0 m1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XT3p A3 s0b m1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.4242 l=0.15
XT4n m0 s1b y VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XT4p m0 S1 y VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XT5n m1 S1 y VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XT5p m1 s1b y VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XI1n z y VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XI1p z y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XIXn X z VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XIXp X z VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
.ends sky130_mz_ef__lutmux4_1

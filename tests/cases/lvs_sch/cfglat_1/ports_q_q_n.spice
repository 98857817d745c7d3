* Case: cells/cfglat_1/sky130_mz_ef__cfglat_1.spice with one edit, the .subckt line with Q and Q_N swapped (tests/test_cell_lvs.sh).
* expect FAIL port order
* sky130_mz_ef__cfglat_1: bitline-written configuration latch (hand-written schematic).
* Storage: two cross-coupled inverters, hvt pull-ups (XP1, XP2), nfet pull-downs (XN1, XN2).
* Write, pull-down only on both sides while WL=1:
*   BL=0: pass device XNA pulls Q to BL (0).
*   BL=1: stack XNB (gate BL) + XNC (gate WL) pulls Q_N to VGND.
* Nothing but the hvt pull-ups fights a write. The 0.36 sc nfets use the special_nfet model,
* which is what Magic extracts for narrow sc devices; the 0.42 hvt pfets extract as pfet_01v8_hvt.
.subckt sky130_mz_ef__cfglat_1 BL WL VGND VNB VPB VPWR Q_N Q
XNA Q WL BL VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XN1 Q Q_N VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XN2 Q_N Q VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XNB Q_N BL x VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XNC x WL VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XP1 Q Q_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP2 Q_N Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends sky130_mz_ef__cfglat_1

* Case: cells/sbbuf_2/sky130_mz_ef__sbbuf_2.spice with one edit, XOn w 0.72 -> 0.7129, just inside the setup's 1 % (tests/test_cell_lvs.sh).
* expect PASS
* sky130_mz_ef__sbbuf_2: configured switch-box buffer, Z = A while TE = 1 (TE_B = 0), high impedance otherwise
* (hand-written schematic). TE and TE_B are a configuration latch's Q and Q_N (cfglat_1).
* pg = NAND(A, TE) drives the output pfet, ng = NOR(A, TE_B) the output nfet; the output devices are single
* (unstacked) fingers, drive / 2 of them. Series stacks as drawn: pg-[TE]-x-[A]-VGND, ng-[TE_B]-y-[A]-VPWR.
* One height for every nfet (0.72) and every pfet (0.98, pfet_01v8_hvt).
.subckt sky130_mz_ef__sbbuf_2 A TE TE_B VGND VNB VPB VPWR Z
XNAn1 pg TE x VNB sky130_fd_pr__nfet_01v8 w=0.72 l=0.15
XNAn2 x A VGND VNB sky130_fd_pr__nfet_01v8 w=0.72 l=0.15
XNAp1 pg A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.98 l=0.15
XNAp2 pg TE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.98 l=0.15
XNOn1 ng A VGND VNB sky130_fd_pr__nfet_01v8 w=0.72 l=0.15
XNOn2 ng TE_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.72 l=0.15
XNOp1 ng TE_B y VPB sky130_fd_pr__pfet_01v8_hvt w=0.98 l=0.15
XNOp2 y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.98 l=0.15
XOn Z ng VGND VNB sky130_fd_pr__nfet_01v8 w=0.7129 l=0.15
XOp Z pg VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.98 l=0.15
.ends sky130_mz_ef__sbbuf_2

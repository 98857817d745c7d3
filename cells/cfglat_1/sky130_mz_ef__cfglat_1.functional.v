// sky130_mz_ef__cfglat_1: bitline-written configuration latch, functional model (the cell's source model; the view adds its timing).
// WL=1: transparent, the stored bit follows BL. WL=0: holds. Q_N is the complement of Q.
`timescale 1ns / 1ps
`celldefine
module sky130_mz_ef__cfglat_1 (BL, WL, Q, Q_N, VPWR, VGND, VPB, VNB);
  input  BL;
  input  WL;
  output Q;
  output Q_N;
  inout  VPWR;
  inout  VGND;
  inout  VPB;
  inout  VNB;
  reg bit_q;
  always @(BL or WL)
    if (WL === 1'b1) bit_q = BL;
    else if (WL !== 1'b0 && bit_q !== BL) bit_q = 1'bx;
  assign Q   = bit_q;
  assign Q_N = ~bit_q;
endmodule
`endcelldefine

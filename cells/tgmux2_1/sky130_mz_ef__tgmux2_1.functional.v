// sky130_mz_ef__tgmux2_1: transmission-gate 2:1 mux, functional model (the cell's source model; the view adds its timing).
// X = S ? A1 : A0. With S unknown, X is known only where A0 and A1 agree.
`timescale 1ns / 1ps
`celldefine
module sky130_mz_ef__tgmux2_1 (A0, A1, S, X, VPWR, VGND, VPB, VNB);
  input  A0;
  input  A1;
  input  S;
  output X;
  inout  VPWR;
  inout  VGND;
  inout  VPB;
  inout  VNB;
  reg x_r;
  always @(A0 or A1 or S)
    if (S === 1'b1) x_r = A1;
    else if (S === 1'b0) x_r = A0;
    else x_r = (A0 === A1) ? A0 : 1'bx;
  assign X = x_r;
endmodule
`endcelldefine

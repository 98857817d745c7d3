// sky130_mz_ef__sbbuf_2: configured switch-box buffer, functional model (the cell's source model; the view adds its timing).
// Z = A while enabled (TE = 1, TE_B = 0), high impedance while disabled (TE = 0, TE_B = 1). TE and TE_B are one
// configuration bit's Q and Q_N; a pair that is not complementary (or unknown) gives x: the cell then drives one
// side only (pg = NAND(A, TE) drives the output pfet, ng = NOR(A, TE_B) the output nfet: TE = TE_B = 1, the pfet
// pulls Z high while A = 1 and Z floats while A = 0; TE = TE_B = 0, the nfet pulls Z low while A = 0 and Z floats
// while A = 1).
`timescale 1ns / 1ps
`celldefine
module sky130_mz_ef__sbbuf_2 (A, TE, TE_B, Z, VPWR, VGND, VPB, VNB);
  input  A;
  input  TE;
  input  TE_B;
  output Z;
  inout  VPWR;
  inout  VGND;
  inout  VPB;
  inout  VNB;
  reg z_r;
  always @(A or TE or TE_B)
    if (TE === 1'b1 && TE_B === 1'b0) z_r = (A === 1'b0 || A === 1'b1) ? A : 1'bx;
    else if (TE === 1'b0 && TE_B === 1'b1) z_r = 1'bz;
    else z_r = 1'bx;
  assign Z = z_r;
endmodule
`endcelldefine

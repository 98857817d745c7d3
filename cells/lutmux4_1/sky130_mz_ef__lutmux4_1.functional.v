// sky130_mz_ef__lutmux4_1: 4:1 transmission-gate LUT mux, functional model (the cell's source model; the view adds its timing).
// X = {S1,S0} selects A0..A3 (S1 = 0, S0 = 0: A0; 0 1: A1; 1 0: A2; 1 1: A3).
// With a select unknown, X is known only where every data input it could select agrees.
`timescale 1ns / 1ps
`celldefine
module sky130_mz_ef__lutmux4_1 (A0, A1, A2, A3, S0, S1, X, VPWR, VGND, VPB, VNB);
  input  A0;
  input  A1;
  input  A2;
  input  A3;
  input  S0;
  input  S1;
  output X;
  inout  VPWR;
  inout  VGND;
  inout  VPB;
  inout  VNB;
  reg m0, m1, x_r;
  always @(A0 or A1 or A2 or A3 or S0 or S1) begin
    if (S0 === 1'b1)      begin m0 = A1; m1 = A3; end
    else if (S0 === 1'b0) begin m0 = A0; m1 = A2; end
    else begin
      m0 = (A0 === A1) ? A0 : 1'bx;
      m1 = (A2 === A3) ? A2 : 1'bx;
    end
    if (S1 === 1'b1)      x_r = m1;
    else if (S1 === 1'b0) x_r = m0;
    else                  x_r = (m0 === m1) ? m0 : 1'bx;
  end
  assign X = x_r;
endmodule
`endcelldefine

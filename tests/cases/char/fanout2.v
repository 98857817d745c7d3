// 2 hs mux2 select pins on one bit (tests/test_char_dontuse.sh)
module fan2 (BL, WL, A0, A1, X);
  input BL, WL; input [1:0] A0, A1; output [1:0] X; wire q, qn;
  sky130_mz_ef__cfglat_1 u0 (.BL(BL), .WL(WL), .Q(q), .Q_N(qn));
  sky130_fd_sc_hs__mux2_1 mx0 (.A0(A0[0]), .A1(A1[0]), .S(q), .X(X[0]));
  sky130_fd_sc_hs__mux2_1 mx1 (.A0(A0[1]), .A1(A1[1]), .S(q), .X(X[1]));
endmodule

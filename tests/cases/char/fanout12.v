// 12 hs mux2 select pins on one bit (tests/test_char_dontuse.sh)
module fan12 (BL, WL, A0, A1, X);
  input BL, WL; input [11:0] A0, A1; output [11:0] X; wire q, qn;
  sky130_mz_ef__cfglat_1 u0 (.BL(BL), .WL(WL), .Q(q), .Q_N(qn));
  sky130_fd_sc_hs__mux2_1 mx0 (.A0(A0[0]), .A1(A1[0]), .S(q), .X(X[0]));
  sky130_fd_sc_hs__mux2_1 mx1 (.A0(A0[1]), .A1(A1[1]), .S(q), .X(X[1]));
  sky130_fd_sc_hs__mux2_1 mx2 (.A0(A0[2]), .A1(A1[2]), .S(q), .X(X[2]));
  sky130_fd_sc_hs__mux2_1 mx3 (.A0(A0[3]), .A1(A1[3]), .S(q), .X(X[3]));
  sky130_fd_sc_hs__mux2_1 mx4 (.A0(A0[4]), .A1(A1[4]), .S(q), .X(X[4]));
  sky130_fd_sc_hs__mux2_1 mx5 (.A0(A0[5]), .A1(A1[5]), .S(q), .X(X[5]));
  sky130_fd_sc_hs__mux2_1 mx6 (.A0(A0[6]), .A1(A1[6]), .S(q), .X(X[6]));
  sky130_fd_sc_hs__mux2_1 mx7 (.A0(A0[7]), .A1(A1[7]), .S(q), .X(X[7]));
  sky130_fd_sc_hs__mux2_1 mx8 (.A0(A0[8]), .A1(A1[8]), .S(q), .X(X[8]));
  sky130_fd_sc_hs__mux2_1 mx9 (.A0(A0[9]), .A1(A1[9]), .S(q), .X(X[9]));
  sky130_fd_sc_hs__mux2_1 mx10 (.A0(A0[10]), .A1(A1[10]), .S(q), .X(X[10]));
  sky130_fd_sc_hs__mux2_1 mx11 (.A0(A0[11]), .A1(A1[11]), .S(q), .X(X[11]));
endmodule

// mz_cfg4x4: 4x4 array of sky130_mz_ef__cfglat_1 configuration latches (structural, no synthesis).
// WL[r] writes row r, BL[c] feeds column c. Every Q is a port; Q_N of the diagonal cells is a port too.
// Used by the block flow (flow/block/config.mk) as SYNTH_NETLIST_FILES.
module mz_cfg4x4 (BL, WL, Q, QN);
  input  [3:0]  BL;
  input  [3:0]  WL;
  output [15:0] Q;
  output [3:0]  QN;
  sky130_mz_ef__cfglat_1 cfg_r0_c0 (.BL(BL[0]), .WL(WL[0]), .Q(Q[0]), .Q_N(QN[0]));
  sky130_mz_ef__cfglat_1 cfg_r0_c1 (.BL(BL[1]), .WL(WL[0]), .Q(Q[1]), .Q_N());
  sky130_mz_ef__cfglat_1 cfg_r0_c2 (.BL(BL[2]), .WL(WL[0]), .Q(Q[2]), .Q_N());
  sky130_mz_ef__cfglat_1 cfg_r0_c3 (.BL(BL[3]), .WL(WL[0]), .Q(Q[3]), .Q_N());
  sky130_mz_ef__cfglat_1 cfg_r1_c0 (.BL(BL[0]), .WL(WL[1]), .Q(Q[4]), .Q_N());
  sky130_mz_ef__cfglat_1 cfg_r1_c1 (.BL(BL[1]), .WL(WL[1]), .Q(Q[5]), .Q_N(QN[1]));
  sky130_mz_ef__cfglat_1 cfg_r1_c2 (.BL(BL[2]), .WL(WL[1]), .Q(Q[6]), .Q_N());
  sky130_mz_ef__cfglat_1 cfg_r1_c3 (.BL(BL[3]), .WL(WL[1]), .Q(Q[7]), .Q_N());
  sky130_mz_ef__cfglat_1 cfg_r2_c0 (.BL(BL[0]), .WL(WL[2]), .Q(Q[8]), .Q_N());
  sky130_mz_ef__cfglat_1 cfg_r2_c1 (.BL(BL[1]), .WL(WL[2]), .Q(Q[9]), .Q_N());
  sky130_mz_ef__cfglat_1 cfg_r2_c2 (.BL(BL[2]), .WL(WL[2]), .Q(Q[10]), .Q_N(QN[2]));
  sky130_mz_ef__cfglat_1 cfg_r2_c3 (.BL(BL[3]), .WL(WL[2]), .Q(Q[11]), .Q_N());
  sky130_mz_ef__cfglat_1 cfg_r3_c0 (.BL(BL[0]), .WL(WL[3]), .Q(Q[12]), .Q_N());
  sky130_mz_ef__cfglat_1 cfg_r3_c1 (.BL(BL[1]), .WL(WL[3]), .Q(Q[13]), .Q_N());
  sky130_mz_ef__cfglat_1 cfg_r3_c2 (.BL(BL[2]), .WL(WL[3]), .Q(Q[14]), .Q_N());
  sky130_mz_ef__cfglat_1 cfg_r3_c3 (.BL(BL[3]), .WL(WL[3]), .Q(Q[15]), .Q_N(QN[3]));
endmodule

// Testbench for the Verilog view of sky130_mz_ef__cfglat_1 (used by tests/test_lib_verilog.sh).
// Drives each arc once, far apart, and prints "EDGE <input> <edge> <output> <edge> <delay ns>" for
// every output change after the initial write; indep/vcheck.tcl compares the delays with the Liberty.
`timescale 1ns / 1ps
module tb_cfglat;
  reg BL = 1'b0, WL = 1'b0;
  wire Q, Q_N;
  supply1 vp;
  supply0 vg;
  sky130_mz_ef__cfglat_1 dut (.BL(BL), .WL(WL), .Q(Q), .Q_N(Q_N),
                              .VPWR(vp), .VGND(vg), .VPB(vp), .VNB(vg));
  realtime t_in = 0.0;
  reg from_wl = 1'b0;
  reg in_rise = 1'b0;
  reg armed = 1'b0;
  always @(BL) begin t_in = $realtime; from_wl = 1'b0; in_rise = BL; end
  always @(posedge WL) begin t_in = $realtime; from_wl = 1'b1; in_rise = 1'b1; end
  always @(Q)
    if (armed) $display("EDGE %s %s Q %s %.4f", from_wl ? "WL" : "BL", in_rise ? "rise" : "fall",
                        Q ? "rise" : "fall", $realtime - t_in);
  always @(Q_N)
    if (armed) $display("EDGE %s %s Q_N %s %.4f", from_wl ? "WL" : "BL", in_rise ? "rise" : "fall",
                        Q_N ? "rise" : "fall", $realtime - t_in);
  initial begin
    #1  WL = 1'b1;            // write 0
    #4  armed = 1'b1;
    #5  BL = 1'b1;            // t=10: transparent, BL rises
    #10 BL = 1'b0;            // t=20: BL falls
    #10 WL = 1'b0;            // t=30: hold 0
    #5  BL = 1'b1;            // t=35: no output change (closed)
    #5  WL = 1'b1;            // t=40: open onto 1
    #10 WL = 1'b0;            // t=50: hold 1
    #5  BL = 1'b0;            // t=55: no output change
    #5  WL = 1'b1;            // t=60: open onto 0
    #10 if (Q !== 1'b0 || Q_N !== 1'b1) $display("FAIL final state Q=%b Q_N=%b", Q, Q_N);
    $finish;
  end
endmodule

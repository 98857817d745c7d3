// sim/cfglat_vec_tb.v: Icarus bench of the cfglat functional model driven by a vector file (format: see
// tests/cases/sim/cfglat_1.vec). Inputs change at the event times (the 50 % points of the ngspice ramps);
// each sample prints "SAMPLE <label> <time_ns> <Q> <Q_N>".
//   iverilog -o tb sim/cfglat_vec_tb.v cells/cfglat_1/sky130_mz_ef__cfglat_1.functional.v
//   vvp -n tb +vec=FILE +mpw=NS [+tscale=K]   (K: factor on the fixed part A of every time A+Bm, default 1)
`timescale 1ns / 1ps
module cfglat_vec_tb;
  reg BL, WL;
  wire Q, Q_N;
  supply1 VPWR, VPB;
  supply0 VGND, VNB;
  sky130_mz_ef__cfglat_1 dut (.BL(BL), .WL(WL), .Q(Q), .Q_N(Q_N),
                              .VPWR(VPWR), .VGND(VGND), .VPB(VPB), .VNB(VNB));

  reg [8*1024-1:0] fname;
  reg [8*256-1:0]  line;
  reg [8*64-1:0]   ttok, kind, arg;
  integer fd, n, lineno;
  real mpw, tscale, a, b, t, last;

  // first character of a right-aligned string held in a vector (0 if empty)
  function [7:0] first_char(input [8*64-1:0] s);
    integer i;
    begin
      first_char = 0;
      for (i = 63; i >= 0; i = i - 1)
        if (first_char == 0 && s[8*i +: 8] != 0) first_char = s[8*i +: 8];
    end
  endfunction

  initial begin
    BL = 1'bx;
    WL = 1'bx;
    if (!$value$plusargs("vec=%s", fname)) begin $display("ERROR no +vec="); $finish; end
    if (!$value$plusargs("mpw=%f", mpw)) begin $display("ERROR no +mpw="); $finish; end
    if (!$value$plusargs("tscale=%f", tscale)) tscale = 1.0;
    if (tscale <= 0.0) begin $display("ERROR +tscale must be > 0"); $finish; end
    fd = $fopen(fname, "r");
    if (fd == 0) begin $display("ERROR cannot open vector file"); $finish; end
    last = 0.0;
    lineno = 0;
    while (!$feof(fd)) begin
      line = 0;
      n = $fgets(line, fd);
      lineno = lineno + 1;
      ttok = 0; kind = 0; arg = 0;
      n = $sscanf(line, "%s %s %s", ttok, kind, arg);
      if (n >= 1 && first_char(ttok) != "#") begin
        if (n < 3) begin $display("ERROR line %0d: need <time> <what> <arg>", lineno); $finish; end
        b = 0.0;
        n = $sscanf(ttok, "%f+%fm", a, b);
        if (n < 1) begin $display("ERROR line %0d: bad time", lineno); $finish; end
        t = a * tscale + b * mpw;
        if (t < last) begin $display("ERROR line %0d: time goes back", lineno); $finish; end
        #(t - $realtime);
        last = t;
        if (kind == "BL") BL = (arg == "1");
        else if (kind == "WL") WL = (arg == "1");
        else if (kind == "AG") ;  // the aggressor wire exists only in the ngspice bench
        else if (kind == "S") begin
          #0;  // let the model settle on inputs applied at this time step
          $display("SAMPLE %0s %0.4f %b %b", arg, t, Q, Q_N);
        end
        else if (kind == "END") begin $display("END %0.4f", t); $finish; end
        else begin $display("ERROR line %0d: unknown event", lineno); $finish; end
      end
    end
    $display("ERROR no END line");
    $finish;
  end
endmodule

// A design with general-purpose latches (tests/test_char_dontuse.sh): synthesis must map them onto
// kit latches, never onto a Mazlat configuration latch (dont_use in its Liberty).
module latch_user (input a, input b, input en, output reg q, output reg p);
  always @* if (en) q = a & b;
  always @* if (en) p = a ^ b;
endmodule

// nicel__buf_ef_1: ECL buffer / clock buffer, emitter-follower outputs, drive 1.
// Differential pins are complementary pins: the cell follows the true input A (AN is its
// complement); Y/YC are the OR output (= A), YN/YCN the NOR output (= ~A). An input pair
// that is not complementary drives X.
// Pin levels (nicel/levels.py; a net joins pins of one level only):
//   A, AN    : E  (one Vbe below collector level)
//   Y, YN    : E  (output stage; max fan-out 4)
//   YC, YCN  : C  (collector level; latch D inputs, max fan-out 2)
//   VBIAS    : bias;  VCC, VEE : supply
`timescale 1ps/1fs
module nicel__buf_ef_1 (input A, input AN, output Y, output YN, output YC, output YCN,
                  inout VBIAS, inout VCC, inout VEE);
  wire valid = (A === ~AN);
  assign Y   = valid ? A  : 1'bx;
  assign YN  = valid ? AN : 1'bx;
  assign YC  = Y;
  assign YCN = YN;
endmodule

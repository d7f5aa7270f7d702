// nicel__buf_fccs_1: ECL buffer / clock buffer. Differential pins are complementary pins:
// the cell follows the true input A (AN is its complement); Y is the OR output (= A),
// YN the NOR output (= ~A). An input pair that is not complementary drives X.
`timescale 1ps/1fs
module nicel__buf_fccs_1 (input A, input AN, output Y, output YN, inout VBIAS, inout VCC, inout VEE);
  wire valid = (A === ~AN);
  assign Y  = valid ? A  : 1'bx;
  assign YN = valid ? AN : 1'bx;
endmodule

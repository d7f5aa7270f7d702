// nicel__dlat_fccs_1: series-gated D latch, transparent while CK is high (CK > CKN).
// Differential pins are complementary pins; a non-complementary pair drives X.
`timescale 1ps/1fs
module nicel__dlat_fccs_1 (input D, input DN, input CK, input CKN, output reg Q, output QN,
                     inout VBIAS, inout VCC, inout VEE);
  wire d_ok = (D === ~DN), ck_ok = (CK === ~CKN);
  initial Q = 1'bx;
  always @*
    if (!ck_ok) Q = 1'bx;
    else if (CK) Q = d_ok ? D : 1'bx;
  assign QN = ~Q;
endmodule

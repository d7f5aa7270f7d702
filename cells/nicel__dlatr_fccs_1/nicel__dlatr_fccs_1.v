// nicel__dlatr_fccs_1: D latch with reset, transparent while CK is high (CK > CKN); R high
// (R > RN) forces Q low in either phase. RC-FCCS push-pull outputs, drive 1.
// Differential pins are complementary pins; a non-complementary pair drives X.
// Pin levels (nicel/levels.py; a net joins pins of one level only):
//   D, DN    : C  (collector level; from a latch QC/QCN or a buffer YC/YCN)
//   CK, CKN  : E  (one Vbe below collector level)
//   R, RN    : E  (reset, control type)
//   Q, QN    : E  (output stage; max fan-out 4)
//   QC, QCN  : C  (the latch collectors; latch D inputs, max fan-out 2)
//   VBIAS    : bias;  VCC, VEE : supply
`timescale 1ps/1fs
module nicel__dlatr_fccs_1 (input D, input DN, input CK, input CKN, input R, input RN,
                    output reg Q, output QN, output QC, output QCN,
                    inout VBIAS, inout VCC, inout VEE);
  wire d_ok = (D === ~DN), ck_ok = (CK === ~CKN), r_ok = (R === ~RN);
  initial Q = 1'bx;
  // #0: a pin pair is written as two updates in one time step; the state is evaluated once
  // both have landed, not on the transient R === RN between them
  always @* begin
    #0;
    if (!r_ok) Q = 1'bx;
    else if (R) Q = 1'b0;
    else if (!ck_ok) Q = 1'bx;
    else if (CK) Q = d_ok ? D : 1'bx;
  end
  assign QN  = ~Q;
  assign QC  = Q;
  assign QCN = QN;
endmodule

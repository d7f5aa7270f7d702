// nicel__dlat_ef_2: series-gated D latch, transparent while CK is high (CK > CKN),
// emitter-follower outputs, drive 2.
// Differential pins are complementary pins; a non-complementary pair drives X.
// Pin levels (nicel/levels.py; a net joins pins of one level only):
//   D, DN    : C  (collector level; from a latch QC/QCN or a buffer YC/YCN)
//   CK, CKN  : E  (one Vbe below collector level)
//   Q, QN    : E  (output stage; max fan-out 4)
//   QC, QCN  : C  (the latch collectors; latch D inputs, max fan-out 2)
//   VBIAS    : bias;  VCC, VEE : supply
`timescale 1ps/1fs
module nicel__dlat_ef_2 (input D, input DN, input CK, input CKN, output reg Q, output QN,
                    output QC, output QCN, inout VBIAS, inout VCC, inout VEE);
  wire d_ok = (D === ~DN), ck_ok = (CK === ~CKN);
  initial Q = 1'bx;
  always @*
    if (!ck_ok) Q = 1'bx;
    else if (CK) Q = d_ok ? D : 1'bx;
  assign QN  = ~Q;
  assign QC  = Q;
  assign QCN = QN;
endmodule

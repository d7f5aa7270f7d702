// nicel__dff_ef_1: master-slave D flip-flop, rising-edge triggered (Q takes D when CK rises
// above CKN), emitter-follower outputs, drive 1.
// Differential pins are complementary pins; a non-complementary pair drives X.
// Pin levels (nicel/levels.py; a net joins pins of one level only):
//   D, DN    : C  (collector level; from a latch QC/QCN or a buffer YC/YCN)
//   CK, CKN  : E  (one Vbe below collector level)
//   Q, QN    : E  (output stage; max fan-out 4)
//   QC, QCN  : C  (the slave collectors; latch D inputs, max fan-out 2)
//   VBIAS    : bias;  VCC, VEE : supply
`timescale 1ps/1fs
module nicel__dff_ef_1 (input D, input DN, input CK, input CKN, output reg Q, output QN,
                    output QC, output QCN, inout VBIAS, inout VCC, inout VEE);
  wire d_ok = (D === ~DN), ck_ok = (CK === ~CKN);
  initial Q = 1'bx;                 // power-up state: undefined until the first rising edge
  // #0: a pin pair is written as two updates in one time step; the state is evaluated once
  // both have landed, not on the transient CK === CKN between them
  always @(posedge CK) begin
    #0;
    Q = (ck_ok && d_ok) ? D : 1'bx;
  end
  always @(ck_ok) begin
    #0;
    if (!ck_ok) Q = 1'bx;
  end
  assign QN  = ~Q;
  assign QC  = Q;
  assign QCN = QN;
endmodule

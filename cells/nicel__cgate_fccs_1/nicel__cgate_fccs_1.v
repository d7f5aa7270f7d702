// nicel__cgate_fccs_1: glitch-free clock gate: Y = CK AND EN, where EN is captured by a latch
// transparent while CK is low (CK < CKN) and held while CK is high, so EN changing while CK
// is high never reaches Y. RC-FCCS push-pull outputs, drive 1.
// Differential pins are complementary pins; a non-complementary pair drives X.
// Pin levels (nicel/levels.py; a net joins pins of one level only):
//   EN, ENN  : C  (collector level; from a latch QC/QCN or a buffer YC/YCN)
//   CK, CKN  : E  (one Vbe below collector level)
//   Y, YN    : E  (output stage, the gated clock; max fan-out 4)
//   YC, YCN  : C  (the AND collectors; max fan-out 2)
//   VBIAS    : bias;  VCC, VEE : supply
`timescale 1ps/1fs
module nicel__cgate_fccs_1 (input EN, input ENN, input CK, input CKN, output Y, output YN,
                     output YC, output YCN, inout VBIAS, inout VCC, inout VEE);
  wire en_ok = (EN === ~ENN), ck_ok = (CK === ~CKN);
  reg el;                           // the enable latch
  initial el = 1'bx;
  // #0: a pin pair is written as two updates in one time step; the latch is evaluated once
  // both have landed, not on the transient CK === CKN between them
  always @* begin
    #0;
    if (!ck_ok) el = 1'bx;
    else if (!CK) el = en_ok ? EN : 1'bx;
  end
  assign Y   = !ck_ok ? 1'bx : (CK & el);
  assign YN  = ~Y;
  assign YC  = Y;
  assign YCN = YN;
endmodule

// nicel__mux2_ef_1: 2:1 clock mux, series-gated: Y = S ? A1 : A0 (S > SN selects A1).
// Emitter-follower outputs, drive 1.
// Differential pins are complementary pins; a non-complementary pair drives X.
// Pin levels (nicel/levels.py; a net joins pins of one level only):
//   A0, A0N, A1, A1N : C  (collector level; from a buffer YC/YCN or a latch QC/QCN)
//   S, SN            : E  (select, one Vbe below collector level)
//   Y, YN            : E  (output stage; max fan-out 4)
//   YC, YCN          : C  (the collectors; max fan-out 2)
//   VBIAS            : bias;  VCC, VEE : supply
`timescale 1ps/1fs
module nicel__mux2_ef_1 (input A0, input A0N, input A1, input A1N, input S, input SN,
                    output Y, output YN, output YC, output YCN,
                    inout VBIAS, inout VCC, inout VEE);
  wire a0_ok = (A0 === ~A0N), a1_ok = (A1 === ~A1N), s_ok = (S === ~SN);
  assign Y   = !s_ok ? 1'bx : S ? (a1_ok ? A1 : 1'bx) : (a0_ok ? A0 : 1'bx);
  assign YN  = ~Y;
  assign YC  = Y;
  assign YCN = YN;
endmodule

// nicel_block: ECL two-stage shift register (two master-slave flip-flops from four latches),
// the test block of the Nicel library. Uses every logic cell: nicel__buf_{ef,fccs}_{1,2}
// (clock tree, output buffer), nicel__dlat_{ef,fccs}_{1,2} (the latches); nicel__bias_1 /
// nicel__tap_1 / nicel__fill_1 are placed by block/flow.tcl, not instantiated here.
//
// Pin levels (issue 10; python3 -m nicel levels block/nicel_block.v): buffer inputs and latch
// clocks are E-level (driven by a buffer's Y/YN or the block pins CK/CKN); latch D/DN are
// C-level: lat0's from the block pins DIN/DINN, every other latch's from the previous latch's
// collector outputs QC/QCN (a latch drives a latch: lat1 is the slave of lat0, lat3 of lat2).
//
// lat0, lat2 are transparent while CK is high, lat1, lat3 while CK is low (clock pair
// swapped): Q1 = DIN delayed by two clock cycles, Q0 = lat0 (sampled in the CK-high phase).
// Differential pairs: true pin first; every net pair is complementary.
module nicel_block (
  input  CK, input CKN,      // clock, E level
  input  DIN, input DINN,    // data, C level
  output Q0, output Q0N,     // lat0 through an FCCS buffer, E level
  output Q1, output Q1N,     // the shift register output (lat3 Q), E level
  inout  VBIAS, inout VCC, inout VEE
);
  // internal nets differ from the ports in more than case: SPICE/CDL is case-insensitive
  wire ck0, ck0n, ck1, ck1n, ck2, ck2n, s0, s0n;
  wire m0, m0n, m1, m1n, m2, m2n;            // C-level latch-to-latch data

  // clock tree: root EF buffer (drive 2), two branch buffers (FCCS drive 2, EF drive 1)
  nicel__buf_ef_2   u_ck_root (.A(CK),  .AN(CKN),  .Y(ck0), .YN(ck0n), .VBIAS(VBIAS), .VCC(VCC), .VEE(VEE));
  nicel__buf_fccs_2 u_ck_br0  (.A(ck0), .AN(ck0n), .Y(ck1), .YN(ck1n), .VBIAS(VBIAS), .VCC(VCC), .VEE(VEE));
  nicel__buf_ef_1   u_ck_br1  (.A(ck0), .AN(ck0n), .Y(ck2), .YN(ck2n), .VBIAS(VBIAS), .VCC(VCC), .VEE(VEE));

  // flip-flop 1: master lat0 (CK high), slave lat1 (CK low), D of lat1 from lat0's QC/QCN
  nicel__dlat_ef_1   u_lat0 (.D(DIN), .DN(DINN), .CK(ck1),  .CKN(ck1n), .Q(s0), .QN(s0n), .QC(m0), .QCN(m0n),
                             .VBIAS(VBIAS), .VCC(VCC), .VEE(VEE));
  nicel__dlat_fccs_1 u_lat1 (.D(m0), .DN(m0n), .CK(ck2n), .CKN(ck2),  .QC(m1), .QCN(m1n),
                             .VBIAS(VBIAS), .VCC(VCC), .VEE(VEE));
  // flip-flop 2: master lat2 (CK high), slave lat3 (CK low)
  nicel__dlat_ef_2   u_lat2 (.D(m1), .DN(m1n), .CK(ck1),  .CKN(ck1n), .QC(m2), .QCN(m2n),
                             .VBIAS(VBIAS), .VCC(VCC), .VEE(VEE));
  nicel__dlat_fccs_2 u_lat3 (.D(m2), .DN(m2n), .CK(ck2n), .CKN(ck2),  .Q(Q1), .QN(Q1N),
                             .VBIAS(VBIAS), .VCC(VCC), .VEE(VEE));

  // output buffer
  nicel__buf_fccs_1 u_ob0 (.A(s0), .AN(s0n), .Y(Q0), .YN(Q0N), .VBIAS(VBIAS), .VCC(VCC), .VEE(VEE));
endmodule

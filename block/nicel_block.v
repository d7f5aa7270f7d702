// nicel_block: dual-phase ECL data sampler, the issue-6 test block of the Nicel library.
// Uses every row cell: nicel__buf_ef_1, nicel__buf_fccs_1 (clock tree and output buffers),
// nicel__dlat_ef_1, nicel__dlat_fccs_1 (samplers), nicel__bias_1 / nicel__tap_1 /
// nicel__fill_1 (placed by block/flow.tcl, not instantiated here).
//
// Signal levels (legal with today's cells): every buffer input and latch clock is driven
// by an EF-level output (Y/YN or block pins CK/CKN at EF level); latch D/DN come from the
// block pins DIN/DINN at collector level. No latch Q drives a latch D (needs QC/QCN, not
// yet in the cells): when they land, lat1 becomes the slave of lat0 (D <- lat0 QC).
//
// lat0 (EF latch) is transparent while CK is high, lat1 (FCCS latch) while CK is low.
// Differential pairs: true pin first; every net pair is complementary.
module nicel_block (
  input  CK, input CKN,      // clock, EF level
  input  DIN, input DINN,    // data, collector level
  output Q0, output Q0N,     // sampled in the CK-high phase
  output Q1, output Q1N,     // sampled in the CK-low phase
  inout  VBIAS, inout VCC, inout VEE
);
  // internal nets differ from the ports in more than case: SPICE/CDL is case-insensitive
  wire ck0, ck0n, ck1, ck1n, ck2, ck2n, s0, s0n, s1, s1n;

  // clock tree: root EF buffer, two branch buffers (FCCS and EF)
  nicel__buf_ef_1   u_ck_root (.A(CK),  .AN(CKN),  .Y(ck0), .YN(ck0n), .VBIAS(VBIAS), .VCC(VCC), .VEE(VEE));
  nicel__buf_fccs_1 u_ck_br0  (.A(ck0), .AN(ck0n), .Y(ck1), .YN(ck1n), .VBIAS(VBIAS), .VCC(VCC), .VEE(VEE));
  nicel__buf_ef_1   u_ck_br1  (.A(ck0), .AN(ck0n), .Y(ck2), .YN(ck2n), .VBIAS(VBIAS), .VCC(VCC), .VEE(VEE));

  // samplers: lat0 on CK high, lat1 on CK low (its clock pair swapped)
  nicel__dlat_ef_1   u_lat0 (.D(DIN), .DN(DINN), .CK(ck1),  .CKN(ck1n), .Q(s0), .QN(s0n), .VBIAS(VBIAS), .VCC(VCC), .VEE(VEE));
  nicel__dlat_fccs_1 u_lat1 (.D(DIN), .DN(DINN), .CK(ck2n), .CKN(ck2),  .Q(s1), .QN(s1n), .VBIAS(VBIAS), .VCC(VCC), .VEE(VEE));

  // output buffers
  nicel__buf_fccs_1 u_ob0 (.A(s0), .AN(s0n), .Y(Q0), .YN(Q0N), .VBIAS(VBIAS), .VCC(VCC), .VEE(VEE));
  nicel__buf_ef_1   u_ob1 (.A(s1), .AN(s1n), .Y(Q1), .YN(Q1N), .VBIAS(VBIAS), .VCC(VCC), .VEE(VEE));
endmodule

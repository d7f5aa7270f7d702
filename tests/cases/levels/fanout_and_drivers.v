// Level-check case: ck0 drives five buffer inputs (max_fanout 4), n2 has two drivers,
// u_b6's AN is left unconnected (undriven), n9 feeds a latch D from nothing.
module levels_case (input CK, input CKN, output Y, output YN, inout VBIAS, inout VCC, inout VEE);
  wire ck0, ck0n, n2, n2n, n3, n3n, n9, n9n;
  nicel__buf_ef_1 u_root (.A(CK),  .AN(CKN),  .Y(ck0), .YN(ck0n), .VBIAS(VBIAS), .VCC(VCC), .VEE(VEE));
  nicel__buf_ef_1 u_b1   (.A(ck0), .AN(ck0n), .Y(n2),  .YN(n2n),  .VBIAS(VBIAS), .VCC(VCC), .VEE(VEE));
  nicel__buf_ef_1 u_b2   (.A(ck0), .AN(ck0n), .Y(n2),  .YN(n2n),  .VBIAS(VBIAS), .VCC(VCC), .VEE(VEE));
  nicel__buf_ef_1 u_b3   (.A(ck0), .AN(ck0n), .Y(n3),  .YN(n3n),  .VBIAS(VBIAS), .VCC(VCC), .VEE(VEE));
  nicel__buf_ef_1 u_b4   (.A(ck0), .AN(ck0n), .Y(Y),   .YN(YN),   .VBIAS(VBIAS), .VCC(VCC), .VEE(VEE));
  nicel__buf_ef_1 u_b5   (.A(ck0), .AN(ck0n), .Y(),    .YN(),     .VBIAS(VBIAS), .VCC(VCC), .VEE(VEE));
  nicel__buf_ef_1 u_b6   (.A(n3),  .Y(), .YN(), .VBIAS(VBIAS), .VCC(VCC), .VEE(VEE));
  nicel__dlat_ef_1 u_l0  (.D(n9), .DN(n9n), .CK(n2), .CKN(n2n), .Q(), .QN(), .VBIAS(VBIAS), .VCC(VCC), .VEE(VEE));
endmodule

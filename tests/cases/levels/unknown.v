// Level-check case: an instance of a cell the library does not have (line 5), a pin the
// cell does not have (line 6).
module lv_unknown (input A, input AN, inout VBIAS, inout VCC, inout VEE);
  wire y, yn;
  nicel__nope_1 u0 (.A(A), .AN(AN), .Y(y), .YN(yn), .VBIAS(VBIAS), .VCC(VCC), .VEE(VEE));
  nicel__buf_ef_1 u1 (.A(y), .Z(yn), .Y(), .YN(), .VBIAS(VBIAS), .VCC(VCC), .VEE(VEE));
endmodule

// nicel__tap_1: no logic; supplies and the bias line only.
module nicel__tap_1 (inout VBIAS, inout VCC, inout VEE);
endmodule

// nicel__fill_1: no logic; supplies and the bias line only.
module nicel__fill_1 (inout VBIAS, inout VCC, inout VEE);
endmodule

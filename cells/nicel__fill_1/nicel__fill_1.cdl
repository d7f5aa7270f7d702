* nicel__fill_1: empty filler, carries VCC/VEE rails and the VBIAS line
.SUBCKT nicel__fill_1 VBIAS VCC VEE
.ENDS

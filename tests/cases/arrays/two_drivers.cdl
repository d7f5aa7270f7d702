* bad array: both latches' Q on the port Q
.SUBCKT bad_two CK CKN Q QN VBIAS VCC VEE
XM SCN SC CK CKN Q QN MC MCN VBIAS VCC VEE nicel__dlat_ef_2
XS MC MCN CKN CK Q QN SC SCN VBIAS VCC VEE nicel__dlat_ef_2
.ENDS

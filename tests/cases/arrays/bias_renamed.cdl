* bad array: the bias pin on another net (the bias line joins by abutment only)
.SUBCKT bad_bias CK CKN Q QN VBIAS VCC VEE
XM Q QN CK CKN QM QMN MC MCN VB2 VCC VEE nicel__dlat_ef_2
.ENDS

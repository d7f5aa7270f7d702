* nicel_div2_ef_noninv: damaged copy of arrays/nicel_div2_ef: the slave's collectors fed back
* NOT inverted (XS.QC -> XM.D, XS.QCN -> XM.DN). The loop then holds its state: no division.
.SUBCKT nicel_div2_ef_noninv CK CKN Q QN VBIAS VCC VEE
XM SC SCN CK CKN QM QMN MC MCN VBIAS VCC VEE nicel__dlat_ef_2
XS MC MCN CKN CK Q QN SC SCN VBIAS VCC VEE nicel__dlat_ef_2
.ENDS

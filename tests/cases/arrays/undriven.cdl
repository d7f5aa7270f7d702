* bad array: the slave's D pair on nets nothing drives
.SUBCKT bad_undriven CK CKN Q QN VBIAS VCC VEE
XM SCN SC CK CKN QM QMN MC MCN VBIAS VCC VEE nicel__dlat_ef_2
XS NOWHERE NOWHEREN CKN CK Q QN SC SCN VBIAS VCC VEE nicel__dlat_ef_2
.ENDS

* bad array: an instance of a cell the library does not have
.SUBCKT bad_unknown CK CKN Q QN VBIAS VCC VEE
XM SCN SC CK CKN QM QMN MC MCN VBIAS VCC VEE nicel__dlat_ef_9
.ENDS

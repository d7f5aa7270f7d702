* bad array: a latch instance with one node missing
.SUBCKT bad_nodes CK CKN Q QN VBIAS VCC VEE
XM SCN SC CK CKN QM QMN MC VBIAS VCC VEE nicel__dlat_ef_2
.ENDS

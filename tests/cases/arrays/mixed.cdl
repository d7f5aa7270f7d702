* bad array: a device line among the instances
.SUBCKT bad_mixed CK CKN Q QN VBIAS VCC VEE
XM SCN SC CK CKN Q QN MC MCN VBIAS VCC VEE nicel__dlat_ef_2
R1 Q VEE sub! rppd w=0.5u l=2u
.ENDS

* Level-check case in the form OpenROAD's write_cdl gives (pins in the cell CDL's port
* order, continuation lines): u_lat1's D/DN take u_lat0's E-level Q/QN.

.SUBCKT lv_cdl CK CKN DIN DINN Q1 Q1N VBIAS VCC
+ VEE
Xu_lat0 DIN DINN CK CKN s0 s0n m0 m0n VBIAS VCC VEE nicel__dlat_ef_1
Xu_lat1 s0 DINN CK CKN Q1 Q1N m1 m1n VBIAS VCC VEE nicel__dlat_ef_1
Xtap_0 VBIAS VCC VEE nicel__tap_1
.ENDS lv_cdl

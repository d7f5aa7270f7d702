* nicel_div2_ef: divide-by-two, two abutted nicel__dlat_ef_2 latches (emitter-follower outputs), hand-written.
* Built by python3 -m nicel array (cells abutted left to right, nets wired over the cells).
* XM (master) is transparent while CK is high, XS (slave) while CK is low (its clock pair
* swapped). The latches chain at collector level: XM.QC/QCN -> XS.D/DN; the slave's
* collectors feed back inverted, XS.QCN -> XM.D and XS.QC -> XM.DN, so Q toggles once per
* clock period (at each falling CK): Q = CK / 2. Levels: CK/CKN E (from a clock buffer's Y/YN), Q/QN E (the slave's
* output stage); the master's own Q/QN stay unconnected.
.SUBCKT nicel_div2_ef CK CKN Q QN VBIAS VCC VEE
XM SCN SC CK CKN QM QMN MC MCN VBIAS VCC VEE nicel__dlat_ef_2
XS MC MCN CKN CK Q QN SC SCN VBIAS VCC VEE nicel__dlat_ef_2
.ENDS

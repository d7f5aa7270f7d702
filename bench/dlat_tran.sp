* Latch bench: CK/CKN from ideal source -> buf_ef -> buf_ef (driver) -> DUT clock;
* D/DN at collector level from a 400 ohm source (the impedance of a logic-stage collector);
* CL on Q and QN. Sequence (period 1 ns per slot):
*   0-1n  CK=1 D=1 | 1-2n CK=1 D=0 (transparent) | 2-3n CK=0, D->1 at 2.5n (hold 0)
*   3-4n  CK=1 (Q->1 at clock edge) | 4-5n CK=0, D->0 at 4.5n (hold 1) | 5-6n CK=1 (Q->0 at clock edge)
{header}
Vvee vee 0 -2.5
Vvcc vcc 0 0
Vvccd vccd 0 0
Xbias vbias vcc vee vee {bias}
Vck k0 0 pwl(0 -0.85 2n -0.85 2.015n -1.15 3n -1.15 3.015n -0.85 4n -0.85 4.015n -1.15 5n -1.15 5.015n -0.85)
Vckn kn0 0 pwl(0 -1.15 2n -1.15 2.015n -0.85 3n -0.85 3.015n -1.15 4n -1.15 4.015n -0.85 5n -0.85 5.015n -1.15)
X1 k0 kn0 k1 kn1 k1c k1cn vbias vcc vee vee {ref}
X2 k1 kn1 ck ckn k2c k2cn vbias vcc vee vee {ref}
Vd d0 0 pwl(0 0 1n 0 1.015n -0.3 2.5n -0.3 2.515n 0 4.5n 0 4.515n -0.3)
Vdn dn0 0 pwl(0 -0.3 1n -0.3 1.015n 0 2.5n 0 2.515n -0.3 4.5n -0.3 4.515n 0)
Rd d0 d 400
Rdn dn0 dn 400
Cd d 0 5f
Cdn dn 0 5f
Xdut d dn ck ckn q qn qc qcn vbias vccd vee vee {dut}
Cq q 0 {cl}
Cqn qn 0 {cl}
.control
tran 1p 6n 0 {tmax}
wrdata {out} {vectors}
.endc
.end

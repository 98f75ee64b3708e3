.subckt bgr_replica vdd vss base ld2 nbias

* EMITTER SINKS
XMS1 e1 nbias vss vss sg13_hv_nmos w=1u l=19u ng=1
XMS2 e2 nbias vss vss sg13_hv_nmos w=1u l=19u ng=1

* REPLICA UNITS
XQR1 coll bias e1 vss npn13G2 Nx=1 selft=0
XQR2_0 coll bias e2 vss npn13G2 Nx=1 selft=0
XQR2_1 coll bias e2 vss npn13G2 Nx=1 selft=0
XQR2_2 coll bias e2 vss npn13G2 Nx=1 selft=0
XQR2_3 coll bias e2 vss npn13G2 Nx=1 selft=0
XQR2_4 coll bias e2 vss npn13G2 Nx=1 selft=0
XQR2_5 coll bias e2 vss npn13G2 Nx=1 selft=0
XQR2_6 coll bias e2 vss npn13G2 Nx=1 selft=0
XQR2_7 coll bias e2 vss npn13G2 Nx=1 selft=0

* COLLECTOR DIODE
XMC coll coll vdd vdd sg13_hv_pmos w=64u l=0.5u ng=8

* MIRROR
XMD bias bias vdd vdd sg13_hv_pmos w=1u l=4u ng=1
XMO base bias vdd vdd sg13_hv_pmos w=24u l=4u ng=24
XCK bias ld2 cap_cmim w=16u l=16u

.ends bgr_replica

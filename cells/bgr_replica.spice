.subckt bgr_replica vdd vss base ld2 nbias

* EMITTER SINKS
* nbias copies the ld2 current, so each sink follows the core current and carries the current of
* one Q1 unit. The emitters are forced, so the replica needs no loop of its own.
XMS1 e1 nbias vss vss sg13_hv_nmos w=1u l=19u ng=1  ; I/24 for the Q1 unit
XMS2 e2 nbias vss vss sg13_hv_nmos w=1u l=19u ng=1  ; I/24 for the eight Q2 units

* REPLICA UNITS
* One Q1 unit and eight Q2 units at the densities of the arrays, a 1:24 copy of the core.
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
* Runs at a lower density than the mirror diode, so the collectors sit about 45 mV above the
* bases, near the core's 60 to 85 mV. With the collectors below the bases the base-collector
* junction adds up to 7% of base current at 125 C.
XMC coll coll vdd vdd sg13_hv_pmos w=64u l=0.5u ng=8

* MIRROR
* Short fingers, because only the base current charges the mirror gates. The gain spread
* this costs (about 6% at one sigma) is a small term of the error budget.
XMD bias bias vdd vdd sg13_hv_pmos w=1u l=4u ng=1
XMO base bias vdd vdd sg13_hv_pmos w=24u l=4u ng=24  ; 24 times the replica's base current into the tap

* START-UP COUPLING
* From vdd the mirror node would slew down at the base current alone, for milliseconds. ld2
* falls about 1 V when the core starts and pulls the node close to its operating point.
XCK bias ld2 cap_cmim w=16u l=16u  ; 0.38 pF, about the mirror's own gate capacitance

.ends bgr_replica

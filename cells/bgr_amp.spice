.subckt bgr_amp vdd vss inp inn out nbias ncas

* INPUT PAIR
* Weak inversion. The area sets 0.64 mV of the offset sigma and keeps the gate load on
* the core load nodes near 0.4 pF.
XM1 a1 inp tail vss sg13_hv_nmos w=24u l=10u ng=1
XM2 a2 inn tail vss sg13_hv_nmos w=24u l=10u ng=1

* CASCODES
XM3 x1 ncas a1 vss sg13_hv_nmos w=8u l=1u ng=1
XM4 x2 ncas a2 vss sg13_hv_nmos w=8u l=1u ng=1

* CASCODE GATE
* ncas sits one VGS of XM5 above the tail. The long XM5 needs about 0.2 V more than
* the cascodes, and that is the VDS left to the pair at every supply.
XM5 ncas ncas tail vss sg13_hv_nmos w=0.5u l=16u ng=1  ; 0.05 uA from bgr_bias, returns through the tail

* MIRROR LOAD
XM6 x2 x2 vdd vdd sg13_hv_pmos w=1.5u l=16u ng=1  ; long for offset, no denser than the core load
XM7 x1 x2 vdd vdd sg13_hv_pmos w=1.5u l=16u ng=1

* SECOND STAGE
XM8 out x1 vdd vdd sg13_hv_pmos w=4u l=2u ng=1
XM9 out nbias vss vss sg13_hv_nmos w=5u l=8u ng=5  ; 0.5 uA

* TAIL
XM10 tail nbias vss vss sg13_hv_nmos w=4.5u l=8u ng=4  ; 0.4 uA for the pair, 0.05 uA for XM5

* COMPENSATION
* Cascode Miller capacitor into the source of XM3. 0.86 pF puts the crossover at 166 kHz at
* slow_cold and keeps 62 degrees at fast_hot.
XCC out a1 cap_cmim w=24u l=24u

* WIRE LOADS
XCW_tail tail vss cparasitic c=15f
XCW_a1 a1 vss cparasitic c=10f
XCW_a2 a2 vss cparasitic c=10f
XCW_x1 x1 vss cparasitic c=10f
XCW_x2 x2 vss cparasitic c=10f

.ends bgr_amp

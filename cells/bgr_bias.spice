.subckt bgr_bias vdd vss ld2 base vcas nbias ncas

* LD2 TAPS
* Same L as the core load. W is not scaled from the load's, because a narrow PMOS carries
* more than its share of W.
XMP1 nbias ld2 vdd vdd sg13_hv_pmos w=0.7u l=16u ng=1  ; 0.1 uA
XMP2 vcas ld2 vdd vdd sg13_hv_pmos w=0.3u l=16u ng=1   ; 0.05 uA
XMP3 ncas ld2 vdd vdd sg13_hv_pmos w=0.3u l=16u ng=1   ; 0.05 uA

* NMOS BIAS DIODE
XMN1 nbias nbias vss vss sg13_hv_nmos w=1u l=8u ng=1  ; unit finger of every NMOS sink

* CORE CASCODE GATE
* vcas is the base voltage plus VGS(XMN3) - VGS(XMN4) + VGS(XMN2), with no current taken
* from the base. XMN3 runs at 12 times the current density of XMN4, which puts the
* collectors 60 to 85 mV above the base and keeps VCE of Q2 at 0.4 V or more at 125 C.
XMN2 vcas vcas copy vss sg13_hv_nmos w=0.4u l=4u ng=1   ; core cascode density, source near the base voltage
XMN3 copy copy shift vss sg13_hv_nmos w=0.5u l=2u ng=1
XMN4 vdd base shift vss sg13_hv_nmos w=6u l=2u ng=1
XMN5 shift nbias vss vss sg13_hv_nmos w=1u l=8u ng=1    ; 0.1 uA, half of it through XMN4

* WIRE LOADS
XCW_vcas vcas vss cparasitic c=20f
XCW_nbias nbias vss cparasitic c=20f
XCW_ncas ncas vss cparasitic c=10f
XCW_shift shift vss cparasitic c=5f

.ends bgr_bias

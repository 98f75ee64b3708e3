* SUPPLY AND BENCH CURRENT
* The diode carries the core's branch current and the base sits at the core's voltage, both
* taken from the model's own solution at each temperature.
Vdd vdd 0 {vdd}
Ibench ld 0 1u
XMPD ld ld vdd vdd sg13_hv_pmos w=8u l=16u ng=1
Vbase base 0 1.022

* BLOCKS
Xbias vdd 0 ld base vcas nbias ncas bgr_bias
Xamp vdd 0 inp ld out nbias ncas bgr_amp

* OUTPUT LOAD
Xtrim out tap 0 0 0 0 0 vdd bgr_trim

* DC SERVO
* Holds out at 1.2 V, so v(inp) - v(ld) is the offset at the balance point.
Vset set 0 1.2
Eservo servo 0 set out 1e3
Rservo servo slow 1e9
Cservo slow 0 1e3
Eoffset inp ld slow 0 1

.nodeset v(out)=1.2 v(slow)=0 v(xamp.x1)={vdd-0.8} v(xamp.x2)={vdd-1.1} v(xamp.tail)={vdd-1.9}
+ v(xamp.a1)={vdd-1.7} v(xamp.a2)={vdd-1.7} v(ncas)={vdd-0.8} v(nbias)=0.7 v(vcas)=2.0

.control
* A 1e13 ohm shunt on every node keeps Newton from stalling at -40 C.
option method=gear reltol=1e-6 rshunt=1e13
@STEPS@
.endc

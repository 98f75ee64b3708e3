bgr_amp open loop with bgr_bias, fed from a copy of the core load diode
.include corner.inc
.include cells/bgr_bias.spice
.include cells/bgr_amp.spice
.include cells/bgr_trim.spice

* SUPPLY AND BENCH CURRENT
* The diode copy carries the core branch current of the corner (1 uA at 27 C, 0.55 uA cold,
* 2.3 uA hot), and the base voltage is the one of the closed core.
Vdd vdd 0 {vdd}
Bbench ld 0 I = temper < 0 ? 0.55u : (temper > 100 ? 2.3u : 1u)
XMPD ld ld vdd vdd sg13_hv_pmos w=8u l=16u ng=1
Bbase base 0 V = temper < 0 ? 1.024 : (temper > 100 ? 1.027 : 1.022)

* BLOCKS
Xbias vdd 0 ld base vcas nbias ncas bgr_bias
Xamp vdd 0 inp ld out nbias ncas bgr_amp

* OUTPUT LOAD
* bgr_trim at code 16 (4.8 Mohm with its feed-forward capacitor) and 100 fF to ground.
Xtrim out tap 0 0 0 0 0 vdd bgr_trim
XCL out 0 cap_cmim w=8.2u l=8.2u

* DC SERVO
* Holds out at 1.2 V through a pole far below the sweep, so the AC run sees the open loop
* and v(inp) - v(ld) is the systematic input offset.
Vset set 0 1.2
Eservo servo 0 set out 1e3
Rservo servo slow 1e9
Cservo slow 0 1e3
Eoffset inx ld slow 0 1
Vin inp inx dc 0 ac 1

.nodeset v(out)=1.2 v(slow)=0 v(xamp.x1)={vdd-0.8} v(xamp.x2)={vdd-1.1} v(xamp.tail)={vdd-1.9}
+ v(xamp.a1)={vdd-1.7} v(xamp.a2)={vdd-1.7} v(ncas)={vdd-0.8} v(nbias)=0.7 v(vcas)=2.0

.control
* A 1e13 ohm shunt on every node keeps Newton from stalling at -40 C.
option method=gear reltol=1e-4 rshunt=1e13

* OPERATING POINT
op
let itail_ua = 1e6 * @n.xamp.xm10.nsg13_hv_nmos[ids]
let istage2_ua = 1e6 * @n.xamp.xm9.nsg13_hv_nmos[ids]
let vos_sys_uv = 1e6 * (v(inp) - v(ld))
if abs(v(out) - 1.2) > 1e-3
  echo "operating point failed: out not held at 1.2 V"
  quit 1
end
if itail_ua < 0.1
  echo "operating point failed: no tail current"
  quit 1
end
print vos_sys_uv itail_ua istage2_ua

* OPEN-LOOP GAIN
ac dec 20 1 100meg
let gain = v(out) / (v(inp) - v(inx))
let gain_mag = db(gain)
let gain_phase = 180 / pi * cph(gain)
meas ac gain_db find gain_mag at=1
meas ac ugf_hz when gain_mag=0
meas ac phase_ugf find gain_phase when gain_mag=0
let ugf_khz = ugf_hz / 1e3
let pm_amp_deg = 180 + phase_ugf
print ugf_khz pm_amp_deg
quit 0
.endc
.end

.param amp_skew=0

* SUPPLY AND BENCH CURRENT
* The diode copy carries the core's branch current at the corner, and the base sits at the closed core's voltage.
Vdd vdd 0 {vdd}
Bbench ld 0 I = temper < 0 ? 0.55u : (temper > 100 ? 2.3u : 1u)
XMPD ld ld vdd vdd sg13_hv_pmos w=8u l=16u ng=1
Bbase base 0 V = temper < 0 ? 1.024 : (temper > 100 ? 1.027 : 1.022)

* BLOCKS
Xbias vdd 0 ld base vcas nbias ncas bgr_bias
Xamp vdd 0 inp ld out nbias ncas bgr_amp

* OUTPUT LOAD
Xtrim out tap 0 0 0 0 0 vdd bgr_trim
XCL out 0 cap_cmim w=8.2u l=8.2u

* DC SERVO
* Holds out at 1.2 V, so v(inp) - v(ld) is the input offset at the balance point.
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

* SKEW STEPS
foreach skew -0.30 -0.25 -0.20 -0.15 -0.10 -0.05 -0.02 0 0.02 0.05 0.10 0.15 0.20 0.25 0.30
  alterparam amp_skew = $skew
  reset
  op
  let offset_uv = 1e6 * (v(inp) - v(ld))
  let out_error_mv = 1e3 * (v(out) - 1.2)
  echo "skew $skew offset_uv $&offset_uv out_error_mv $&out_error_mv"
  destroy all
end
quit 0
.endc
.end

bgr_bias cascode gate and core collectors, core in a closed loop with bgr_amp
.include corner.inc
.include cells/bgr_core.spice
.include cells/bgr_bias.spice
.include cells/bgr_amp.spice
.include cells/bgr_trim.spice

Vdd vdd 0 {vdd}

* BLOCKS
Xcore vdd 0 base vcas ld1 ld2 bgr_core
Xbias vdd 0 ld2 base vcas nbias ncas bgr_bias
Xamp vdd 0 ld1 ld2 vref nbias ncas bgr_amp

* DIVIDER AT CODE 16
Xtrim vref tap 0 0 0 0 0 vdd bgr_trim

* LDO INPUT PAIR
Vldo ldo 0 3.0
Vfb fb 0 1.2
XMLDO1 ldo vref ldo_tail 0 sg13_hv_nmos w=10u l=4u ng=1
XMLDO2 ldo fb ldo_tail 0 sg13_hv_nmos w=10u l=4u ng=1
Rldo ldo_tail 0 600k

* LOOP CLOSURE
Vclose base tap dc 0

* NOMINAL BRANCH CURRENT IN UA
Bnominal nominal 0 V = temper < 0 ? 0.55 : (temper > 100 ? 2.3 : 1.0)

* START-UP AID
* There is no start-up block yet. The first operating point is taken with a bench current of
* 50 nA pulled from ld2, which drives the amplifier up and out of the zero-current state, and a
* DC sweep takes that current to zero. The last sweep point is loaded back as the nodeset of
* the final operating point, which has no start-up current in it. The first point may need
* gmin or source stepping.
Istart ld2 0 dc 0
.param n1=1.022 n2=1.2 n3=1.95 n4=1.95 n5=2.0 n6=1.05 n7=1.05 n8=0.44 n9=0.49
+ n10=2.2 n11=1.85 n12=1.1 n13=1.35 n14=1.35 n15=2.2 n16=0.7 n17=0.4 n18=1.08
.nodeset v(base)={n1} v(tap)={n1} v(vref)={n2} v(ld1)={n3} v(ld2)={n4} v(vcas)={n5}
+ v(xcore.c1)={n6} v(xcore.c2)={n7} v(xcore.e)={n8} v(xcore.e2)={n9}
+ v(xamp.x1)={n10} v(xamp.x2)={n11} v(xamp.tail)={n12} v(xamp.a1)={n13} v(xamp.a2)={n14}
+ v(ncas)={n15} v(nbias)={n16} v(xbias.shift)={n17} v(xbias.copy)={n18}

.control
* A 1e13 ohm shunt on every node keeps Newton from stalling in the resistor strings at -40 C.
option method=gear reltol=1e-4 rshunt=1e13
set nodes = ( base vref ld1 ld2 vcas xcore.c1 xcore.c2 xcore.e xcore.e2 xamp.x1 xamp.x2 xamp.tail xamp.a1 xamp.a2 ncas nbias xbias.shift xbias.copy )

* RELEASE OF THE START-UP AID
dc istart 50n 0 -5n
let last = length(v(base)) - 1
let index = 0
foreach node $nodes
  let index = index + 1
  let value = v($node)[last]
  alterparam n$&index = $&value
end
reset

* OPERATING POINT
op
let i1_ua = 1e6 * @n.xcore.xmp1.nsg13_hv_pmos[ids]
let i2_ua = 1e6 * @n.xcore.xmp2.nsg13_hv_pmos[ids]
let floor_ua = 0.1 * v(nominal)
if i1_ua < floor_ua
  echo "core off: branch 1 at $&i1_ua uA"
  quit 1
end
if i2_ua < floor_ua
  echo "core off: branch 2 at $&i2_ua uA"
  quit 1
end
let inputs_mv = 1e3 * (v(ld1) - v(ld2))
if abs(inputs_mv) > 1
  echo "loop not settled: ld1 - ld2 = $&inputs_mv mV"
  quit 1
end
print i1_ua i2_ua inputs_mv

* CASCODE GATE AND COLLECTORS
* Every Q2 unit shares c2 and e2 in the schematic, so the lowest VCE of Q2 is v(c2) - v(e2).
let vcas_v = v(vcas)
let base_v = v(base)
let c1_above_base_mv = 1e3 * (v(xcore.c1) - v(base))
let c2_above_base_mv = 1e3 * (v(xcore.c2) - v(base))
let vce_q1_v = v(xcore.c1) - v(xcore.e)
let vce_q2_v = v(xcore.c2) - v(xcore.e2)
let cascode_vds_v = v(ld2) - v(xcore.c2)
let cascode_vdsat_v = @n.xcore.xmn2.nsg13_hv_nmos[vdss]
let bias_ua = 1e6 * (@n.xbias.xmp1.nsg13_hv_pmos[ids] + @n.xbias.xmp2.nsg13_hv_pmos[ids] + @n.xbias.xmp3.nsg13_hv_pmos[ids] + @n.xbias.xmn4.nsg13_hv_nmos[ids])
print vcas_v base_v c1_above_base_mv c2_above_base_mv vce_q1_v vce_q2_v cascode_vds_v cascode_vdsat_v bias_ua
quit 0
.endc
.end

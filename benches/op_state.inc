* OPERATING POINT FROM A POWER-UP
* Newton started from nothing does not find the working state of this circuit: below about
* 1.4 V the core saturates, and up to the start-up threshold the zero-current state is a
* solution too, so gmin and source stepping stop at a fold (see the operating-point note in
* doc/notes). The power-up transient passes the fold as the circuit does. Its end state is
* handed to Newton as the starting guess, and the operating point is then solved in DC.
* Needs a supply source Vsup from node src with dc {supply_dc} and a pwl ramp to {vdd}. The
* transient's own operating point takes the dc value, so supply_dc is 0 for the power-up and
* is set to the final supply before the DC operating point.

.option reltol=1e-4

.param supply_dc=0
.param g_vref=1.2 g_base=1.022 g_ld1=1.355 g_ld2=1.355 g_vcas=2.04 g_nbias=0.70 g_ncas=1.58
+ g_a1=0.82 g_a2=0.82 g_tail=0.63 g_x1=1.61 g_x2=1.353 g_copy=1.11 g_shift=0.40
+ g_sense=2.4 g_gate=0 g_lnb=0.72 g_ltail=0.50
+ g_c1=1.09 g_c2=1.09 g_e=0.44 g_e2=0.495
.nodeset v(vref)={g_vref} v(xdut.base)={g_base} v(xdut.ld1)={g_ld1} v(xdut.ld2)={g_ld2}
+ v(xdut.vcas)={g_vcas} v(xdut.nbias)={g_nbias} v(xdut.ncas)={g_ncas}
+ v(xdut.xamp.a1)={g_a1} v(xdut.xamp.a2)={g_a2} v(xdut.xamp.tail)={g_tail}
+ v(xdut.xamp.x1)={g_x1} v(xdut.xamp.x2)={g_x2}
+ v(xdut.xbias.copy)={g_copy} v(xdut.xbias.shift)={g_shift}
+ v(xdut.xstart.sense)={g_sense} v(xdut.xstart.gate)={g_gate}
+ v(xldo.nb)={g_lnb} v(xldo.tail)={g_ltail}
+ v(xdut.xcore.c1)={g_c1} v(xdut.xcore.c2)={g_c2} v(xdut.xcore.e)={g_e} v(xdut.xcore.e2)={g_e2}

.control
tran 0.2u 300u 0 0.1u
let last = length(time) - 1
let s = v(src)[last]
alterparam supply_dc = $&s
let s = v(vref)[last]
alterparam g_vref = $&s
let s = v(xdut.base)[last]
alterparam g_base = $&s
let s = v(xdut.ld1)[last]
alterparam g_ld1 = $&s
let s = v(xdut.ld2)[last]
alterparam g_ld2 = $&s
let s = v(xdut.vcas)[last]
alterparam g_vcas = $&s
let s = v(xdut.nbias)[last]
alterparam g_nbias = $&s
let s = v(xdut.ncas)[last]
alterparam g_ncas = $&s
let s = v(xdut.xamp.a1)[last]
alterparam g_a1 = $&s
let s = v(xdut.xamp.a2)[last]
alterparam g_a2 = $&s
let s = v(xdut.xamp.tail)[last]
alterparam g_tail = $&s
let s = v(xdut.xamp.x1)[last]
alterparam g_x1 = $&s
let s = v(xdut.xamp.x2)[last]
alterparam g_x2 = $&s
let s = v(xdut.xbias.copy)[last]
alterparam g_copy = $&s
let s = v(xdut.xbias.shift)[last]
alterparam g_shift = $&s
let s = v(xdut.xstart.sense)[last]
alterparam g_sense = $&s
let s = v(xdut.xstart.gate)[last]
alterparam g_gate = $&s
let s = v(xldo.nb)[last]
alterparam g_lnb = $&s
let s = v(xldo.tail)[last]
alterparam g_ltail = $&s
let s = v(xdut.xcore.c1)[last]
alterparam g_c1 = $&s
let s = v(xdut.xcore.c2)[last]
alterparam g_c2 = $&s
let s = v(xdut.xcore.e)[last]
alterparam g_e = $&s
let s = v(xdut.xcore.e2)[last]
alterparam g_e2 = $&s
reset

* DUMMIES OFF
set core = xdut.xcore
.include cells/bgr_core_dummies.ctl
.endc

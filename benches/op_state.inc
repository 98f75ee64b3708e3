* OPERATING POINT FROM A POWER-UP
* Newton started from nothing does not find the working state of this circuit: at low supply
* the core saturates, and up to the start-up threshold the zero-current state is a solution
* too, so gmin and source stepping stop at a fold (see the operating-point note in
* doc/notes). The power-up transient passes the fold as the circuit does. Its end state is
* handed to Newton as the starting guess, and the operating point is then solved in DC.
* Needs a supply source Vsup from node src with dc {supply_dc} and a pwl ramp to {vdd}. The
* transient's own operating point takes the dc value, so supply_dc is 0 for the power-up and
* is set to the final supply before the DC operating point.

.option reltol=1e-4

.param supply_dc=0

* STARTING GUESS
* guessN is the guess for the Nth node of the list in the control section below, so the two
* lists must keep the same order.
.param guess1=1.2 guess2=1.022 guess3=1.355 guess4=1.355 guess5=2.04 guess6=0.70 guess7=1.58
+ guess8=0.82 guess9=0.82 guess10=0.63 guess11=1.61 guess12=1.353 guess13=1.11 guess14=0.40
+ guess15=2.4 guess16=0 guess17=0.72 guess18=0.50
+ guess19=1.09 guess20=1.09 guess21=0.44 guess22=0.495 guess23=1.2 guess24=1.2
+ guess25=2.9 guess26=0.6
+ guess27=2.4 guess28=0 guess29=0 guess30=0.6 guess31=1.4 guess32=2.0 guess33=2.0 guess34=1.2
+ guess35=0
+ guess36=0 guess37=2.4 guess38=0
+ guess39=2.45 guess40=2.47 guess41=1.89 guess42=1.95
.nodeset v(vref)={guess1} v(xdut.base)={guess2} v(xdut.ld1)={guess3} v(xdut.ld2)={guess4}
+ v(xdut.vcas)={guess5} v(xdut.nbias)={guess6} v(xdut.ncas)={guess7}
+ v(xdut.xamp.a1)={guess8} v(xdut.xamp.a2)={guess9} v(xdut.xamp.tail)={guess10}
+ v(xdut.xamp.x1)={guess11} v(xdut.xamp.x2)={guess12}
+ v(xdut.xbias.copy)={guess13} v(xdut.xbias.shift)={guess14}
+ v(xdut.xstart.sense)={guess15} v(xdut.xstart.gate)={guess16}
+ v(xldo.nb)={guess17} v(xldo.tail)={guess18}
+ v(xdut.xcore.c1)={guess19} v(xdut.xcore.c2)={guess20} v(xdut.xcore.e)={guess21} v(xdut.xcore.e2)={guess22}
+ v(xdut.out)={guess23} v(xdut.mid)={guess24} v(xdut.xamp.lim)={guess25} v(xdut.xstart.aon)={guess26}
+ v(xdut.ready)={guess27} v(xdut.xhold.det)={guess28} v(xdut.xhold.hold)={guess29}
+ v(xdut.xhold.sense)={guess30} v(xdut.xhold.pd)={guess31} v(xdut.xhold.pa)={guess32}
+ v(xdut.xhold.pb)={guess33} v(xdut.xhold.pdf)={guess34} v(xdut.xhold.hys)={guess35}
+ v(xdut.xbyp.timer)={guess36} v(xdut.xbyp.done)={guess37} v(xdut.xbyp.close)={guess38}
+ v(xdut.xrep.coll)={guess39} v(xdut.xrep.bias)={guess40} v(xdut.xrep.e1)={guess41} v(xdut.xrep.e2)={guess42}

.control
tran 0.2u 300u 0 0.1u

* END STATE AS THE NEXT GUESS
let last = length(time) - 1
let final = v(src)[last]
alterparam supply_dc = $&final
let index = 0
foreach node vref xdut.base xdut.ld1 xdut.ld2 xdut.vcas xdut.nbias xdut.ncas xdut.xamp.a1 xdut.xamp.a2 xdut.xamp.tail xdut.xamp.x1 xdut.xamp.x2 xdut.xbias.copy xdut.xbias.shift xdut.xstart.sense xdut.xstart.gate xldo.nb xldo.tail xdut.xcore.c1 xdut.xcore.c2 xdut.xcore.e xdut.xcore.e2 xdut.out xdut.mid xdut.xamp.lim xdut.xstart.aon xdut.ready xdut.xhold.det xdut.xhold.hold xdut.xhold.sense xdut.xhold.pd xdut.xhold.pa xdut.xhold.pb xdut.xhold.pdf xdut.xhold.hys xdut.xbyp.timer xdut.xbyp.done xdut.xbyp.close xdut.xrep.coll xdut.xrep.bias xdut.xrep.e1 xdut.xrep.e2
  let index = index + 1
  let final = v($node)[last]
  alterparam guess$&index = $&final
end
reset

* DUMMIES OFF
set core = xdut.xcore
.include cells/bgr_core_dummies.ctl

* NO TRANSIENT FALLBACK
* Where Newton, gmin and source stepping all fail, ngspice would keep the end of a 10 us
* transient as the operating point, which leaves the output filter unsettled. The fallback is
* switched off, so such a run stops with an error.
optran 1 1 1 0 10u 0
.endc

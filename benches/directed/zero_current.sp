cuarzo-ref Newton operating point from the zero-current state

.include cells/cuarzo_ref.spice
.include benches/ldo_load.spice
.option reltol=1e-4

* SUPPLY
Vsup src 0 dc {vdd}
Rsup src vdd 10
Csup vdd 0 1n  ; local decoupling at the pin, 10 ns with Rsup
Vldo vldo 0 {vdd}
Vfb fb 0 1.2

* REFERENCE AT CODE 16
XDUT vdd 0 vref 0 0 0 0 vdd cuarzo_ref
XLDO vref 0 vldo fb ldo_load

* ZERO-CURRENT STATE
.include benches/zero_current_state.inc
.nodeset v(vref)={zero_vref} v(xdut.base)={zero_base} v(xdut.ld1)={zero_ld1}
+ v(xdut.ld2)={zero_ld2} v(xdut.vcas)={zero_vcas} v(xdut.nbias)={zero_nbias}
+ v(xdut.ncas)={zero_ncas} v(xdut.xamp.a1)={zero_a1} v(xdut.xamp.a2)={zero_a2}
+ v(xdut.xamp.tail)={zero_tail} v(xdut.xamp.x1)={zero_x1} v(xdut.xamp.x2)={zero_x2}
+ v(xdut.xbias.copy)={zero_copy} v(xdut.xbias.shift)={zero_shift}
+ v(xdut.xstart.sense)={zero_sense} v(xdut.xstart.gate)={zero_gate} v(xldo.nb)={zero_ldo_nb}
+ v(xldo.tail)={zero_ldo_tail} v(xdut.xcore.c1)={zero_c1} v(xdut.xcore.c2)={zero_c2}
+ v(xdut.xcore.e)={zero_e} v(xdut.xcore.e2)={zero_e2} v(xdut.out)={zero_out}
+ v(xdut.mid)={zero_mid} v(xdut.xhold.det)={zero_hold_det} v(xdut.ready)={zero_ready}
+ v(xdut.xhold.hold)={zero_hold} v(xdut.xbyp.timer)={zero_timer} v(xdut.xbyp.done)={zero_done}
+ v(xdut.xbyp.close)={zero_close} v(xdut.xrep.bias)={zero_rep_bias} v(xdut.xrep.coll)={zero_rep_coll}
+ v(xdut.xrep.e1)={zero_rep_e1} v(xdut.xrep.e2)={zero_rep_e2}

.control
* DUMMIES OFF
set core = xdut.xcore
.include cells/bgr_core_dummies.ctl

* OPERATING POINT
* ngspice falls back to the end of a 10 us transient when Newton, gmin and source stepping
* all fail, and that end state is no operating point. The fallback is switched off, so such a
* run stops with an error and prints no figure.
optran 1 1 1 0 10u 0
set strict_errorhandling
op

* CORE CHECK
* Each branch must carry a tenth of its nominal current (0.44 V across R2, 55 mV across R1).
let branch_total = v(xdut.xcore.e) / 0.044
let branch_two = (v(xdut.xcore.e2) - v(xdut.xcore.e)) / 0.0055
let core_conducting = 0
if branch_total > 1 & branch_two > 1
  let core_conducting = 1
  let vref_v = v(vref)
  echo "vref_v = $&vref_v"
else
  echo "core not conducting: no figure"
  let dead_v = v(vref)
  echo "dead_v = $&dead_v"
end
echo "core_conducting = $&core_conducting"
.endc

.end

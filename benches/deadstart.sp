cuarzo-ref start from the zero-current state at full supply

.include cells/cuarzo_ref.spice
.include benches/ldo_load.spice
* SOLVER
* Trapezoidal integration damped at xmu 0.45, as in the power-up bench, at the default reltol. With the
* replica in, every setting tried (Gear, xmu 0.45 or 0.3 at reltol 1e-4, and this one) stops a seed or
* two at fast_hot with a time step too small in the first Q2 unit, and this one still stops two.
.option method=trap xmu=0.45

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
* The initial state of a transient at full supply, so the start-up has to act with the supply
* already up and no edge to couple through. Newton started from these values does not find a
* working state on this circuit (make zero-current), so the check is made in the time domain.
.include benches/zero_current_state.inc
.ic v(vdd)={vdd} v(vref)={zero_vref} v(xdut.base)={zero_base} v(xdut.ld1)={zero_ld1}
+ v(xdut.ld2)={zero_ld2} v(xdut.vcas)={zero_vcas} v(xdut.nbias)={zero_nbias}
+ v(xdut.ncas)={zero_ncas} v(xdut.xamp.a1)={zero_a1} v(xdut.xamp.a2)={zero_a2}
+ v(xdut.xamp.tail)={zero_tail} v(xdut.xamp.x1)={zero_x1} v(xdut.xamp.x2)={zero_x2}
+ v(xdut.xamp.lim)={vdd} v(xdut.xbias.copy)={zero_copy} v(xdut.xbias.shift)={zero_shift}
+ v(xdut.xstart.sense)={zero_sense} v(xdut.xstart.gate)={zero_gate} v(xldo.nb)={zero_ldo_nb}
+ v(xldo.tail)={zero_ldo_tail} v(xdut.xcore.c1)={zero_c1} v(xdut.xcore.c2)={zero_c2}
+ v(xdut.xcore.e)={zero_e} v(xdut.xcore.e2)={zero_e2} v(xdut.out)={zero_out}
+ v(xdut.mid)={zero_mid} v(xdut.xhold.det)={zero_hold_det} v(xdut.ready)={zero_ready}
+ v(xdut.xhold.hold)={zero_hold} v(xdut.xbyp.timer)={zero_timer} v(xdut.xbyp.done)={zero_done}
+ v(xdut.xbyp.close)={zero_close} v(xdut.xrep.bias)={zero_rep_bias} v(xdut.xrep.coll)={zero_rep_coll}
+ v(xdut.xrep.e1)={zero_rep_e1} v(xdut.xrep.e2)={zero_rep_e2}

.save v(vref) v(xdut.xcore.e) v(xdut.xcore.e2)

.control
tran 0.2u 400u 0 0.1u uic

* SETTLED VALUES
meas tran vref_end avg v(vref) from=380u to=400u
meas tran emitter_end avg v(xdut.xcore.e) from=380u to=400u
meas tran r1_end avg v(xdut.xcore.e2) from=380u to=400u
let error = abs(v(vref) / vref_end - 1)
meas tran settle_end max error from=380u to=400u

* CORE CHECK
* Each branch must carry a tenth of its nominal current (0.44 V across R2, 55 mV across R1),
* and vref must hold within 1% over the last 20 us.
let branch_total = emitter_end / 0.044
let branch_two = (r1_end - emitter_end) / 0.0055
if branch_total > 1 & branch_two > 1 & settle_end < 0.01
  let vref_v = vref_end
  echo "vref_v = $&vref_v"
else
  echo "core not conducting or vref not settled: no figure"
end
.endc

.end

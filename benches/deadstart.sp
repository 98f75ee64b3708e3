cuarzo-ref start from the zero-current state at full supply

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
* Only leakage sets these nodes, so the values are rounded from the zero-current solution at
* typical. The loads, the mirror and the start-up sense sit near vdd and are written from it.
* They are the initial state of a transient at full supply, so the start-up has to act with
* the supply already up and no edge to couple through. Newton started from these values
* diverges on this circuit, and at fast_hot with mismatch it also cycles on npn substrate
* nodes from the working state, so the check is made in the time domain.
.ic v(vdd)={vdd} v(vref)=0 v(xdut.base)=0 v(xdut.ld1)={vdd-0.45} v(xdut.ld2)={vdd-0.45}
+ v(xdut.vcas)=0.8 v(xdut.nbias)=0.33 v(xdut.ncas)={vdd-0.35}
+ v(xdut.xamp.a1)={vdd-1.07} v(xdut.xamp.a2)={vdd-1.07} v(xdut.xamp.tail)={vdd-1.18}
+ v(xdut.xamp.x1)={vdd-0.28} v(xdut.xamp.x2)={vdd-0.45} v(xdut.xamp.lim)={vdd}
+ v(xdut.xbias.copy)=0.36 v(xdut.xbias.shift)=0.04
+ v(xdut.xstart.sense)={vdd} v(xdut.xstart.gate)=0
+ v(xldo.nb)=0.72 v(xldo.tail)=0.48
+ v(xdut.xcore.c1)=0.37 v(xdut.xcore.c2)=0.37 v(xdut.xcore.e)=0 v(xdut.xcore.e2)=0
+ v(xdut.out)=0 v(xdut.xfilt.mid)=0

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

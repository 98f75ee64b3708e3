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
* Only leakage sets these nodes, so the values are rounded from the zero-current solution at
* typical. The loads, the mirror and the start-up sense sit near vdd and are written from it.
.nodeset v(vref)=0 v(xdut.base)=0 v(xdut.ld1)={vdd-0.45} v(xdut.ld2)={vdd-0.45}
+ v(xdut.vcas)=0.8 v(xdut.nbias)=0.33 v(xdut.ncas)={vdd-0.35}
+ v(xdut.xamp.a1)={vdd-1.07} v(xdut.xamp.a2)={vdd-1.07} v(xdut.xamp.tail)={vdd-1.18}
+ v(xdut.xamp.x1)={vdd-0.28} v(xdut.xamp.x2)={vdd-0.45}
+ v(xdut.xbias.copy)=0.36 v(xdut.xbias.shift)=0.04
+ v(xdut.xstart.sense)={vdd} v(xdut.xstart.gate)=0
+ v(xldo.nb)=0.72 v(xldo.tail)=0.48
+ v(xdut.xcore.c1)=0.37 v(xdut.xcore.c2)=0.37 v(xdut.xcore.e)=0 v(xdut.xcore.e2)=0
+ v(xdut.out)=0 v(xdut.xfilt.mid)=0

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

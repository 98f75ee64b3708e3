cuarzo-ref power-up from a 10 us supply ramp

.include cells/cuarzo_ref.spice
.include benches/ldo_load.spice
.option reltol=1e-4

* SUPPLY
Vsup src 0 pwl(0 0 10u {vdd})
Rsup src vdd 10
Csup vdd 0 1n  ; local decoupling at the pin, 10 ns with Rsup
Vldo vldo 0 {vdd}
Vfb fb 0 1.2

* REFERENCE AT CODE 16
XDUT vdd 0 vref 0 0 0 0 vdd cuarzo_ref
XLDO vref 0 vldo fb ldo_load

.save v(vref) i(Vsup) v(xdut.xcore.e) v(xdut.xcore.e2) v(xdut.xcore.c1) v(xdut.xcore.c2)
.save @n.xdut.xstart.xminj.nsg13_hv_nmos[ids]

.control
tran 0.2u 400u 0 0.1u

* SETTLED VALUES
meas tran vref_end avg v(vref) from=380u to=400u
meas tran supply_end avg i(Vsup) from=380u to=400u
meas tran emitter_end avg v(xdut.xcore.e) from=380u to=400u
meas tran r1_end avg v(xdut.xcore.e2) from=380u to=400u
let injector = @n.xdut.xstart.xminj.nsg13_hv_nmos[ids]
meas tran inject_end avg injector from=380u to=400u
let vce1 = v(xdut.xcore.c1) - v(xdut.xcore.e)
let vce2 = v(xdut.xcore.c2) - v(xdut.xcore.e2)
meas tran vce1_end find vce1 at=400u
meas tran vce2_end find vce2 at=400u

* SETTLING
* The last crossing of the 1% band is the settling time, and the band must hold over the last 20 us.
let error = abs(v(vref) / vref_end - 1)
meas tran settle_end max error from=380u to=400u
meas tran settle_time when error=0.01 cross=last

* CORE CHECK
* Each branch must carry a tenth of its nominal current (0.44 V across R2, 55 mV across R1) before a figure is printed.
let branch_total = emitter_end / 0.044
let branch_two = (r1_end - emitter_end) / 0.0055
if branch_total > 1 & branch_two > 1 & settle_end < 0.01
  let vref_v = vref_end
  let settle_us = settle_time * 1e6
  let idd_ua = -supply_end * 1e6
  let inject_na = inject_end * 1e9
  let vce_min_v = vce2_end
  if vce1_end < vce2_end
    let vce_min_v = vce1_end
  end
  echo "vref_v = $&vref_v"
  echo "settle_us = $&settle_us"
  echo "idd_ua = $&idd_ua"
  echo "inject_na = $&inject_na"
  echo "vce_min_v = $&vce_min_v"
else
  echo "core not conducting or vref not settled: no figure"
end
.endc

.end

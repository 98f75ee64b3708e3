cuarzo-ref supply step from 2.4 to 3.6 V and back

.include cells/cuarzo_ref.spice
.include benches/ldo_load.spice
.option reltol=1e-4

* SUPPLY
* The step spans the whole supply range at every corner, whatever the corner's own vdd.
* Power-up by the 10 us ramp, 1 us edges at 300 us and 600 us.
.param supply_low=2.4 supply_high=3.6
Vsup src 0 pwl(0 0 10u {supply_low} 300u {supply_low} 301u {supply_high} 600u {supply_high} 601u {supply_low})
Rsup src vdd 10
Csup vdd 0 1n  ; local decoupling at the pin, 10 ns with Rsup
Vldo vldo 0 {vdd}
Vfb fb 0 1.2

* REFERENCE AT CODE 16
* route is the routing capacitance from vref to the LDOs, beside the LDO pair's own gate.
.param route=0
XDUT vdd 0 vref 0 0 0 0 vdd cuarzo_ref
XLDO vref 0 vldo fb ldo_load
Croute vref 0 {route}

.save v(vref) v(xdut.xcore.e) v(xdut.xcore.e2) v(xdut.xbyp.close)

.control
* The step ceiling is five times the power-up deck's, to keep the 900 us run short. The edges
* are breakpoints of the supply source, so they are still resolved.
tran 0.2u 900u 0 0.5u

* SETTLED VALUES
* At the end of every hold.
meas tran vref_low avg v(vref) from=280u to=300u
meas tran vref_high avg v(vref) from=580u to=600u
meas tran vref_back avg v(vref) from=880u to=900u
meas tran emitter_low avg v(xdut.xcore.e) from=280u to=300u
meas tran emitter_high avg v(xdut.xcore.e) from=580u to=600u
meas tran emitter_back avg v(xdut.xcore.e) from=880u to=900u
let r1_drop = v(xdut.xcore.e2) - v(xdut.xcore.e)
meas tran r1_low avg r1_drop from=280u to=300u
meas tran r1_high avg r1_drop from=580u to=600u
meas tran r1_back avg r1_drop from=880u to=900u

* PEAK DEVIATIONS
let away_up = abs(v(vref) - vref_low)
let away_down = abs(v(vref) - vref_high)
meas tran peak_up max away_up from=300u to=600u
meas tran peak_down max away_down from=600u to=900u

* BYPASS GATE
* The highest level of the bypass switch's gate over both steps. The bypass must stay open.
meas tran bypass_gate max v(xdut.xbyp.close) from=300u to=900u

* RECOVERY
* From the start of each edge, against the settled value at the end of its hold.
let band_from = 300u
let band_to = 600u
let band_value = vref_high
.include benches/recovery.inc
let recover_up_us = recover_us
let band_from = 600u
let band_to = 900u
let band_value = vref_back
.include benches/recovery.inc
let recover_down_us = recover_us

* CORE CHECK
* Each branch must carry a tenth of its nominal current (0.44 V across R2, 55 mV across R1)
* at the end of every hold before a figure is printed.
let branch_total = min(min(emitter_low, emitter_high), emitter_back) / 0.044
let branch_two = min(min(r1_low, r1_high), r1_back) / 0.0055
if branch_total > 1 & branch_two > 1
  let step_up_mv = peak_up * 1e3
  let step_down_mv = peak_down * 1e3
  let step_mv = step_up_mv
  if step_down_mv > step_up_mv
    let step_mv = step_down_mv
  end
  echo "step_up_mv = $&step_up_mv"
  echo "step_down_mv = $&step_down_mv"
  echo "step_mv = $&step_mv"
  echo "recover_up_us = $&recover_up_us"
  echo "recover_down_us = $&recover_down_us"
  let bypass_gate_v = bypass_gate
  echo "bypass_gate_v = $&bypass_gate_v"
else
  echo "core not conducting: no figure"
end
.endc

.end

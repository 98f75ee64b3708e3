cuarzo-ref power-up from a supply ramp, with an optional brown-out

.include cells/cuarzo_ref.spice
.include benches/ldo_load.spice

* SOLVER
* Trapezoidal integration with xmu at 0.45, which damps the picosecond modes inside the npn13G2
* units. At 0.5 they ring from the start-up onward, and two fast_hot seeds stopped with a time step
* too small as the filter bypass opened. Gear stopped two other seeds at that edge, and 0.4 the
* 1 ms ramp at slow_cold.
.option reltol=1e-4 method=trap xmu=0.45

* SUPPLY EVENTS
* The supply ramps from 0 V to vdd in ramp. With brownout_v below vdd it then falls to brownout_v
* in 1 us, stays there 20 us and comes back in 1 us, and the settling and the peak refer to that
* return. Without a brown-out these points lie past the end of the run. The brown-out starts
* 200 us after the ramp, the longest settling allowed, so the power-up is over by then.
.param ramp=10u brownout_v={vdd}
.param brownout={brownout_v < vdd ? 1 : 0}
.param fall_at={brownout ? ramp + 200u : 1}
.param event_at={brownout ? fall_at + 21u : 0}
.param event_end={brownout ? fall_at + 22u : ramp}

* RUN LENGTH AND STEP CEILING
* The run ends 390 us after the last edge. The step ceiling is a thousandth of the shortest edge,
* held between 0.1 us and 1 us. The floor keeps the 10 us ramp at the settings of the sign-off
* rows. The cap keeps the start-up kick resolved, because a slow ramp makes it no longer, and it
* leaves twenty steps in the 20 us end window.
.csparam event_at={event_at}
.csparam event_end={event_end}
.csparam run_end={event_end + 390u}
.csparam ceiling={min(max((brownout ? min(ramp, 1u) : ramp) / 1000, 0.1u), 1u)}

* SUPPLY
Vsup src 0 pwl(0 0 {ramp} {vdd} {fall_at} {vdd} {fall_at + 1u} {brownout_v} {fall_at + 21u} {brownout_v} {fall_at + 22u} {vdd})
Rsup src vdd 10
Csup vdd 0 1n  ; local decoupling at the pin, 10 ns with Rsup
Vldo vldo 0 {vdd}
Vfb fb 0 1.2

* TRIM PINS
* Each high bit follows the supply through 1 kohm, so it never sits above vdd on a ramp or a brown-out.
.param code=16
Etrim0 pin0 0 vdd 0 {code - 2 * floor(code / 2)}
Etrim1 pin1 0 vdd 0 {floor(code / 2) - 2 * floor(code / 4)}
Etrim2 pin2 0 vdd 0 {floor(code / 4) - 2 * floor(code / 8)}
Etrim3 pin3 0 vdd 0 {floor(code / 8) - 2 * floor(code / 16)}
Etrim4 pin4 0 vdd 0 {floor(code / 16) - 2 * floor(code / 32)}
Rtrim0 pin0 trim0 1k
Rtrim1 pin1 trim1 1k
Rtrim2 pin2 trim2 1k
Rtrim3 pin3 trim3 1k
Rtrim4 pin4 trim4 1k

* REFERENCE
* route is the routing capacitance from vref to the LDOs, beside the LDO pair's own gate.
.param route=0
XDUT vdd 0 vref trim0 trim1 trim2 trim3 trim4 cuarzo_ref
XLDO vref 0 vldo fb ldo_load
Croute vref 0 {route}

.save v(vdd) v(vref) i(Vsup) v(xdut.xcore.e) v(xdut.xcore.e2) v(xdut.xcore.c1) v(xdut.xcore.c2)
.save @n.xdut.xstart.xminj.nsg13_hv_nmos[ids]
.save v(xdut.mid) v(xdut.xbyp.close)
.save @n.xdut.xbyp.xmrst.nsg13_hv_pmos[ids] @n.xdut.xbyp.xmip.nsg13_hv_pmos[ids] @n.xdut.xbyp.xmdp.nsg13_hv_pmos[ids]
.save @n.xdut.xbyp.xmsw.nsg13_hv_nmos[isb] @n.xdut.xbyp.xmsw.nsg13_hv_nmos[idb]

.control
let print_step = 2 * ceiling
tran $&print_step $&run_end 0 $&ceiling

* SETTLED VALUES
let window = run_end - 20u
meas tran vref_end avg v(vref) from=$&window to=$&run_end
meas tran supply_end avg i(Vsup) from=$&window to=$&run_end
meas tran emitter_end avg v(xdut.xcore.e) from=$&window to=$&run_end
meas tran r1_end avg v(xdut.xcore.e2) from=$&window to=$&run_end
let injector = @n.xdut.xstart.xminj.nsg13_hv_nmos[ids]
meas tran inject_end avg injector from=$&window to=$&run_end
let last = length(time) - 1
let vce1_end = v(xdut.xcore.c1)[last] - v(xdut.xcore.e)[last]
let vce2_end = v(xdut.xcore.c2)[last] - v(xdut.xcore.e2)[last]

* SETTLING AND PEAK
.include benches/settling.inc
meas tran peak max v(vref) from=$&event_at to=$&run_end

* BYPASS OPENING
* The last fall of the switch gate through half the supply, and the pin's largest change in the
* microsecond after it, against its value half a microsecond before. R2 takes tens of
* microseconds to pull the pin back, so the step is read before it recovers. The measures run
* only where the gate rose and fell again, so that a bypass that never acts leaves the
* opening figures out and still lets the other figures print.
let gate_half = v(vdd)[last] / 2
meas tran close_peak max v(xdut.xbyp.close) from=0 to=$&run_end
meas tran close_end avg v(xdut.xbyp.close) from=$&window to=$&run_end
let opened = 0
if close_peak > gate_half & close_end < gate_half
  let opened = 1
  meas tran open_at when v(xdut.xbyp.close)=$&gate_half fall=last
  let before = open_at - 0.5u
  let after = open_at + 1u
  meas tran vref_before find v(vref) at=$&before
  meas tran vref_low min v(vref) from=$&open_at to=$&after
  meas tran vref_high max v(vref) from=$&open_at to=$&after
end

* BYPASS STATIC CURRENT AND SWITCH LEAKAGE
* Each current from vdd through the bypass flows in the channel of one of its three PMOS devices.
* The switch's junction currents reach the pin through the filter resistors.
let bypass_supply = abs(@n.xdut.xbyp.xmrst.nsg13_hv_pmos[ids]) + abs(@n.xdut.xbyp.xmip.nsg13_hv_pmos[ids]) + abs(@n.xdut.xbyp.xmdp.nsg13_hv_pmos[ids])
meas tran bypass_end avg bypass_supply from=$&window to=$&run_end
let switch_leak = abs(@n.xdut.xbyp.xmsw.nsg13_hv_nmos[isb]) + abs(@n.xdut.xbyp.xmsw.nsg13_hv_nmos[idb])
meas tran leak_end avg switch_leak from=$&window to=$&run_end

* CORE CHECK
* Each branch must carry a tenth of its nominal current (0.44 V across R2, 55 mV across R1) before a figure is printed.
let branch_total = emitter_end / 0.044
let branch_two = (r1_end - emitter_end) / 0.0055
if branch_total > 1 & branch_two > 1 & settled
  let vref_v = vref_end
  let idd_ua = -supply_end * 1e6
  let inject_na = abs(inject_end) * 1e9
  let vce_min_v = vce2_end
  if vce1_end < vce2_end
    let vce_min_v = vce1_end
  end
  let peak_v = peak
  let overshoot_pct = 100 * (peak / vref_end - 1)
  wrdata powerup_wave.txt v(vdd) v(vref)
  echo "vref_v = $&vref_v"
  echo "settle_us = $&settle_us"
  echo "idd_ua = $&idd_ua"
  echo "inject_na = $&inject_na"
  echo "vce_min_v = $&vce_min_v"
  echo "peak_v = $&peak_v"
  echo "overshoot_pct = $&overshoot_pct"
  let bypass_na = bypass_end * 1e9
  let switch_leak_pa = leak_end * 1e12
  echo "bypass_na = $&bypass_na"
  echo "switch_leak_pa = $&switch_leak_pa"
  if opened
    let open_us = open_at * 1e6
    let open_step_mv = (vref_low - vref_before) * 1e3
    if vref_high - vref_before > vref_before - vref_low
      let open_step_mv = (vref_high - vref_before) * 1e3
    end
    echo "open_us = $&open_us"
    echo "open_step_mv = $&open_step_mv"
    if open_at > event_end
      meas tran bypass_timing avg bypass_supply from=$&event_end to=$&open_at
      let timer_na = bypass_timing * 1e9
      echo "timer_na = $&timer_na"
    end
  else
    echo "bypass never closed, or still closed at the end: no opening figure"
  end
else
  echo "core not conducting or vref not settled: no figure"
end
.endc

.end

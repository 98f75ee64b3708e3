cuarzo-ref output over temperature, box method

.include cells/cuarzo_ref.spice
.include cells/bgr_replica.spice
.include cells/bgr_bias.spice
.include cells/bgr_amp.spice
.include cells/bgr_trim.spice
.include cells/bgr_startup.spice
.include cells/bgr_filter.spice
.include cells/bgr_hold.spice
.include cells/bgr_bypass.spice
.include benches/ldo_load.spice

* SUPPLY
Vsup src 0 dc {supply_dc} pwl(0 0 10u {vdd})
Rsup src vdd 10
Csup vdd 0 1n  ; local decoupling at the pin, 10 ns with Rsup
Vldo vldo 0 {vdd}
Vfb fb 0 1.2

* REFERENCE AT CODE 16
XDUT vdd 0 vref 0 0 0 0 vdd cuarzo_ref
XLDO vref 0 vldo fb ldo_load

.include benches/op_state.inc

.control
* NEWTON START
* Every npn13G2 unit starts Newton with its junctions at 0 V. From the default start, at a
* forward base-emitter voltage, Newton cycles on the substrate nodes of a few mismatched units
* and finds no operating point for most seeds at fast_hot, while the same start with the units
* off converges to the working state. Any failure of a sweep now stops ngspice, so no record is
* written from a partial sweep.
set dut = xdut
.include benches/npn_off.ctl
set strict_errorhandling

* SWEEPS
* Each sweep starts at the corner's own temperature, where the power-up state is the starting
* guess, and follows the solution outward one degree at a time. Each is checked on its own:
* every point must have a tenth of the nominal branch currents, or the sweep has found the
* zero-current state and is not written, which leaves the record short of the range.
let t_up = $temp + 1
if $temp = -40
  let t_up = $temp
end
set t_up = "$&t_up"
if $temp > -40
  dc temp $temp -40 -1
  let points = length(v(vref))
  let branch_total = minimum(v(xdut.xcore.e)) / 0.044
  let branch_two = minimum(v(xdut.xcore.e2) - v(xdut.xcore.e)) / 0.0055
  if points = $temp + 41 & branch_total > 1 & branch_two > 1
    wrdata tempco.txt v(vref)
    set appendwrite
  else
    echo "core not conducting below $temp C, or the sweep is short: no record written"
  end
end
if $temp < 125
  dc temp $t_up 125 1
  let points = length(v(vref))
  let branch_total = minimum(v(xdut.xcore.e)) / 0.044
  let branch_two = minimum(v(xdut.xcore.e2) - v(xdut.xcore.e)) / 0.0055
  if points = 126 - $t_up & branch_total > 1 & branch_two > 1
    wrdata tempco.txt v(vref)
  else
    echo "core not conducting above $temp C, or the sweep is short: no record written"
  end
end
.endc

.end

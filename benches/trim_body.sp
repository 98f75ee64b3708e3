.include cells/cuarzo_ref.spice
.include benches/ldo_load.spice

* SUPPLY
Vsup src 0 dc {supply_dc} pwl(0 0 10u {vdd})
Rsup src vdd 10
Csup vdd 0 1n  ; local decoupling at the pin, 10 ns with Rsup
Vldo vldo 0 {vdd}
Vfb fb 0 1.2

* TRIM PINS
* Each pin source ramps with the supply, so a high bit never sits above vdd during the power-up.
Vtrim0 pin0 0 dc {trim0} pwl(0 0 10u {trim0})
Vtrim1 pin1 0 dc {trim1} pwl(0 0 10u {trim1})
Vtrim2 pin2 0 dc {trim2} pwl(0 0 10u {trim2})
Vtrim3 pin3 0 dc {trim3} pwl(0 0 10u {trim3})
Vtrim4 pin4 0 dc {trim4} pwl(0 0 10u {trim4})
Rtrim0 pin0 trim0 1k
Rtrim1 pin1 trim1 1k
Rtrim2 pin2 trim2 1k
Rtrim3 pin3 trim3 1k
Rtrim4 pin4 trim4 1k

* REFERENCE
XDUT vdd 0 vref trim0 trim1 trim2 trim3 trim4 cuarzo_ref
XLDO vref 0 vldo fb ldo_load

.include benches/op_state.inc

.control
op

* CORE CHECK
let branch_total = v(xdut.xcore.e) / 0.044
let branch_two = (v(xdut.xcore.e2) - v(xdut.xcore.e)) / 0.0055
if branch_total > 1 & branch_two > 1
  let vref_v = v(vref)
  echo "vref_v = $&vref_v"
else
  echo "core not conducting: no figure"
end
.endc

.end

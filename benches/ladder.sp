cuarzo-ref trim ladder, all 32 codes from one power-up

.include cells/cuarzo_ref.spice
.include benches/ldo_load.spice

* SUPPLY
Vsup src 0 dc {supply_dc} pwl(0 0 10u {vdd})
Rsup src vdd 10
Csup vdd 0 1n  ; local decoupling at the pin, 10 ns with Rsup
Vldo vldo 0 {vdd}
Vfb fb 0 1.2

* TRIM PINS
* The power-up runs at code 16. Each pin source ramps with the supply, so a high bit never sits above vdd.
.param level0=0 level1=0 level2=0 level3=0 level4={vdd}
Vtrim0 pin0 0 dc {level0} pwl(0 0 10u {level0})
Vtrim1 pin1 0 dc {level1} pwl(0 0 10u {level1})
Vtrim2 pin2 0 dc {level2} pwl(0 0 10u {level2})
Vtrim3 pin3 0 dc {level3} pwl(0 0 10u {level3})
Vtrim4 pin4 0 dc {level4} pwl(0 0 10u {level4})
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
set numdgt=10

* CODES
* Each code is solved after a reset, from the power-up state, so that no code starts from the
* previous code's solution and the shunts that Newton left on it.
* A code that fails the core check is left out of ladder.txt, so the post script fails on the gap.
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let high = @vsup[dc]
  let bits = $code
  foreach bit 0 1 2 3 4
    let level = 0
    if bits - 2 * floor(bits / 2) > 0.5
      let level = high
    end
    alterparam level$bit = $&level
    let bits = floor(bits / 2)
  end
  reset
  .include cells/bgr_core_dummies.ctl
  op

  let branch_total = v(xdut.xcore.e) / 0.044
  let branch_two = (v(xdut.xcore.e2) - v(xdut.xcore.e)) / 0.0055
  if branch_total > 1 & branch_two > 1
    let vref_code$code = v(vref)
    print vref_code$code >> ladder.txt
  else
    echo "code $code: core not conducting, left out"
  end
end
.endc

.end

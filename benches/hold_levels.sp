cuarzo-ref under-voltage hold, release and falling levels on a slow triangle of the supply

.option reltol=1e-4

* SUPPLY
* 10 ms up to the corner's supply, 1 ms there, 10 ms back down. The hold's strings settle in
* tens of us, so at 0.36 V/ms the levels read within 10 mV of their DC values.
Vsup src 0 pwl(0 0 10m {vdd} 11m {vdd} 21m 0)
Rsup src vdd 10
Csup vdd 0 1n

* AMPLIFIER OUTPUT
* Stands in for the second stage, which pulls out up through its limit while the hold is on.
Vout pull 0 1.2
Rout pull out 200k

XHOLD vdd 0 out ready bgr_hold

.save v(vdd) v(ready) v(out) i(Vsup)

.control
tran 5u 21m 0 5u

* LEVELS
* A crossing of ready through half the supply, below 0.5 V of supply, is the hold's logic
* waking up and not a level, so the search starts above 1 V.
let margin = v(ready) - v(vdd) / 2
meas tran up_at when margin=0 rise=last from=2.78m to=11m
meas tran down_at when margin=0 fall=1 from=11m to=18.2m
meas tran rise_v find v(vdd) at=up_at
meas tran fall_v find v(vdd) at=down_at

* RELEASED CURRENT
meas tran supply avg i(Vsup) from=10.5m to=11m
meas tran out_top avg v(out) from=10.5m to=11m
if out_top > 1.15
  let hold_na = -supply * 1e9
  let hysteresis_mv = (rise_v - fall_v) * 1000
  echo "rise_v = $&rise_v"
  echo "fall_v = $&fall_v"
  echo "hysteresis_mv = $&hysteresis_mv"
  echo "hold_na = $&hold_na"
else
  echo "hold still on at the top of the triangle: no figure"
end
.endc

.end

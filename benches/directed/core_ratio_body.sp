Vdd vdd 0 {vdd}

* BLOCKS
Xcore vdd 0 base vcas ld1 ld2 bgr_core
Xbias vdd 0 ld2 base vcas nbias ncas bgr_bias

* IDEAL CLOSURE
* A rise of the base lowers ld1 against ld2, so a positive gain closes the loop. Voffset is an
* ideal input offset, zero for the temperature sweep.
Bclose base 0 V = 1.02 + 1e5 * (v(ld1) - v(ld2) - v(offset))
Voffset offset 0 0

.nodeset v(base)=1.02 v(ld1)={vdd-1} v(ld2)={vdd-1} v(vcas)=2.0 v(nbias)=0.7

.control
option method=gear reltol=1e-6 rshunt=1e13

* DUMMIES OFF
set core = xcore
.include cells/bgr_core_dummies.ctl

* TEMPERATURE SWEEP
dc temp -40 125 1
let branch_total = minimum(v(xcore.e)) / 0.044
let branch_two = minimum(v(xcore.e2) - v(xcore.e)) / 0.0055
let balance_uv = 1e6 * maximum(abs(v(ld1) - v(ld2)))
if branch_total > 1 & branch_two > 1
  wrdata base.txt v(base)
  meas dc base_cold_v find v(base) at=-40
  meas dc base_room_v find v(base) at=27
  meas dc base_hot_v find v(base) at=125
  meas dc emitter_room_v find v(xcore.e) at=27
  echo "balance_uv = $&balance_uv"

  * OFFSET GAIN
  * Base shift per volt of load-node offset at the corner temperature, the core's share of the
  * offset gain to vref.
  dc Voffset 0 1m 1m
  let base_per_offset = (v(base)[0] - v(base)[1]) / 1e-3
  echo "base_per_offset = $&base_per_offset"
else
  echo "core not conducting over the sweep: no record written"
end
quit 0
.endc
.end

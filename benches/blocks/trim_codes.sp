trim_codes: bgr_trim divider ratio, steps and end points over the 32 codes
.include corner.inc
.include cells/bgr_trim.spice

* Two copies of the divider see the same code. XFORCE has vref forced at 1.2 V
* and gives the ratio. In XLOOP an ideal error amplifier (Eloop) sets vref so
* that the tap sits at 1.022 V, as the core would, and gives the closed-loop
* vref, its steps and the switch gate drive at the real vref of each code.

* SUPPLY AND CODE
Vdd vdd 0 {vdd}
Vcode code 0 0

* TRIM PINS
* Bit k of the swept code, high at vdd of the corner.
Bbit0 bit0 0 V = v(vdd) * (floor(v(code) + 0.5) - 2 * floor(v(code) / 2 + 0.25))
Bbit1 bit1 0 V = v(vdd) * (floor(v(code) / 2 + 0.25) - 2 * floor(v(code) / 4 + 0.125))
Bbit2 bit2 0 V = v(vdd) * (floor(v(code) / 4 + 0.125) - 2 * floor(v(code) / 8 + 0.0625))
Bbit3 bit3 0 V = v(vdd) * (floor(v(code) / 8 + 0.0625) - 2 * floor(v(code) / 16 + 0.03125))
Bbit4 bit4 0 V = v(vdd) * floor(v(code) / 16 + 0.03125)
Vgate0 bit0 trim0 0
Vgate1 bit1 trim1 0
Vgate2 bit2 trim2 0
Vgate3 bit3 trim3 0
Vgate4 bit4 trim4 0

* FORCED VREF
Vforce vref_force 0 1.2
XFORCE vref_force base_force 0 bit0 bit1 bit2 bit3 bit4 bgr_trim

* CLOSED LOOP
Vtarget target 0 1.022
Eloop drive 0 target base_loop 1e6
Vsupply drive vref_loop 0
XLOOP vref_loop base_loop 0 trim0 trim1 trim2 trim3 trim4 bgr_trim

* BASE CURRENT
* Stand-in for the 216 npn bases of bgr_core, 2.6 nA cold, 4.5 nA at 27 C and 9.4 nA hot.
Bbase_force base_force 0 I = temper < 0 ? 2.6n : (temper < 100 ? 4.5n : 9.4n)
Bbase_loop base_loop 0 I = temper < 0 ? 2.6n : (temper < 100 ? 4.5n : 9.4n)

.option reltol=1e-6

.control
dc vcode 0 31 1

* Print nothing unless all 32 points solved and the loop copy holds its tap.
let points = length(v(code))
let tap_error = vecmax(abs(v(base_loop) - 1.022))
let tap_low = vecmin(v(base_force))
let tap_high = vecmax(v(base_force))
if points <> 32
  echo "trim_codes failed: sweep stopped after $&points points"
  quit 1
end
if tap_error > 1e-4
  echo "trim_codes failed: loop tap is $&tap_error V off its target"
  quit 1
end
if tap_low < 0.8 | tap_high > 1.19
  echo "trim_codes failed: forced tap out of range"
  quit 1
end

* RATIO
let ratio = v(base_force) / 1.2
let k = 0
while k < 32
  let value = ratio[k]
  if k < 10
    echo "ratio_0$&k = $&value"
  else
    echo "ratio_$&k = $&value"
  end
  let k = k + 1
end

* STEPS AND END POINTS
* Steps are in percent of the code-16 vref, and the LSB is the mean step.
let vref = v(vref_loop)
let step = 100 * (vref[1,31] - vref[0,30]) / vref[16]
let lsb = mean(step)
let step_min_pct = vecmin(step)
let step_max_pct = vecmax(step)
let step_dev_lsb = vecmax(abs(step - lsb)) / lsb
let lsb_pct = lsb
let vref_code00 = vref[0]
let vref_code16 = vref[16]
let vref_code31 = vref[31]
echo "lsb_pct = $&lsb_pct"
echo "step_min_pct = $&step_min_pct"
echo "step_max_pct = $&step_max_pct"
echo "step_dev_lsb = $&step_dev_lsb"
echo "vref_code00 = $&vref_code00"
echo "vref_code16 = $&vref_code16"
echo "vref_code31 = $&vref_code31"

* SWITCH ON-RESISTANCE
* At code 0 every switch is on and carries nearly the whole divider current.
alter vcode dc = 0
op
if abs(v(base_loop) - 1.022) > 1e-4
  echo "trim_codes failed: no operating point at code 0"
  quit 1
end
let current = i(vsupply)
let ron = vector(5)
let ron[0] = (v(vref_loop) - v(xloop.seg1)) / current
let ron[1] = (v(xloop.seg1) - v(xloop.seg2)) / current
let ron[2] = (v(xloop.seg2) - v(xloop.seg4)) / current
let ron[3] = (v(xloop.seg4) - v(xloop.seg8)) / current
let ron[4] = (v(xloop.seg8) - v(xloop.seg16)) / current
let ron_max_ohm = vecmax(ron)
let source_min_v = v(xloop.seg8)
echo "ron_max_ohm = $&ron_max_ohm"
echo "source_min_v = $&source_min_v"

* OFF LEAKAGE
* At code 31 every switch is off. Drain current of an off switch bypasses its
* segment and lowers vref by that current times the segment resistance. Gate
* current leaves the ladder and is bounded by its current times all of Ra.
* The n-well to substrate junction is not in the MOS model and is not counted.
alter vcode dc = 31
op
if abs(v(base_loop) - 1.022) > 1e-4
  echo "trim_codes failed: no operating point at code 31"
  quit 1
end
let current = i(vsupply)
let unit_kohm = (v(vref_loop) - v(base_loop)) / (36 * current) / 1000
let shift = abs(@n.xloop.xms16.nsg13_hv_pmos[ide]) * (v(xloop.seg8) - v(xloop.seg16))
let shift = shift + abs(@n.xloop.xms8.nsg13_hv_pmos[ide]) * (v(xloop.seg4) - v(xloop.seg8))
let shift = shift + abs(@n.xloop.xms4.nsg13_hv_pmos[ide]) * (v(xloop.seg2) - v(xloop.seg4))
let shift = shift + abs(@n.xloop.xms2.nsg13_hv_pmos[ide]) * (v(xloop.seg1) - v(xloop.seg2))
let shift = shift + abs(@n.xloop.xms1.nsg13_hv_pmos[ide]) * (v(vref_loop) - v(xloop.seg1))
let gate = abs(i(vgate0)) + abs(i(vgate1)) + abs(i(vgate2)) + abs(i(vgate3)) + abs(i(vgate4))
let leak_shift_uv = 1e6 * (shift + gate * (v(vref_loop) - v(base_loop))) / current
echo "unit_kohm = $&unit_kohm"
echo "leak_shift_uv = $&leak_shift_uv"
.endc

.end

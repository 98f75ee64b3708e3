trim_ac: bgr_trim transfer from vref to the tap, loaded by bgr_core
.include corner.inc
.include cells/bgr_core.spice
.include cells/bgr_trim.spice

* Two bench stand-ins hold the core at its operating point. Bamp is an ideal
* error amplifier in place of bgr_amp, and Bcas sets the cascode gate one NMOS
* VGS above the base in place of bgr_bias. Both reach their nodes through a
* 1e6 s low-pass, so they act at DC only and from 1 kHz up vref carries just
* the stimulus of Vstim and the cascode gate is at AC ground.

* SUPPLY
Vdd vdd 0 {vdd}

* CORE
XCORE vdd 0 base vcas ld1 ld2 bgr_core
Vtap tap base 0

* AMPLIFIER STAND-IN
Bamp error 0 V = max(0, min(v(vdd), 1.2 + 1e5 * (v(ld1) - v(ld2))))
Ramp error error_slow 1e6
Camp error_slow 0 1
Eamp drive 0 error_slow 0 1
Vstim vref drive dc 0 ac 1

* CASCODE GATE STAND-IN
Bcas cas 0 V = min(v(vdd), v(base) + 0.9)
Rcas cas cas_slow 1e6
Ccas cas_slow 0 1
Ecas vcas 0 cas_slow 0 1

* TRIM PINS
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 {vdd}

* DIVIDER
XTRIM vref tap 0 trim0 trim1 trim2 trim3 trim4 bgr_trim

* TAP PROBE
* AC current into the tap with vref at AC ground gives the tap admittance.
Iprobe 0 tap dc 0 ac 0

.nodeset v(error_slow)=1.2 v(drive)=1.2 v(vref)=1.2 v(base)=1.02 v(cas_slow)=1.9
.option reltol=1e-5

.control
let codes = vector(3)
let codes[1] = 16
let codes[2] = 31
let index = 0
while index < 3
  let code = codes[index]
  if code < 10
    set suffix = "code0$&code"
  else
    set suffix = "code$&code"
  end
  let bit0 = code - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit3 = floor(code / 8) - 2 * floor(code / 16)
  let bit4 = floor(code / 16)

  * OPERATING POINT
  * The first op gives vdd of the corner for the trim pins.
  if index = 0
    op
    set high = "$&v(vdd)"
  end
  let level = bit0 * $high
  alter vtrim0 dc = $&level
  let level = bit1 * $high
  alter vtrim1 dc = $&level
  let level = bit2 * $high
  alter vtrim2 dc = $&level
  let level = bit3 * $high
  alter vtrim3 dc = $&level
  let level = bit4 * $high
  alter vtrim4 dc = $&level
  op
  let core_ua = -1e6 * i(vdd)
  let balance = abs(v(ld1) - v(ld2))
  let vref_v = v(vref)
  let vb_v = v(base)
  let ib_na = 1e9 * i(vtap)
  if core_ua < 0.5 | balance > 1e-3 | vref_v < 1.0 | vref_v > 1.4
    echo "trim_ac failed: no valid operating point at code $&code"
    quit 1
  end
  let ratio = vb_v / vref_v
  set ratio_dc = "$&ratio"
  echo "vref_$suffix = $&vref_v"
  if code = 16
    echo "vb_v = $&vb_v"
    echo "ib_na = $&ib_na"
    echo "core_ua = $&core_ua"
  end

  * TRANSFER FROM VREF
  alter @vstim[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 20 1k 10meg
  let h = v(tap) / v(vref)
  let gain_1k = mag(h[0])
  let gain_10meg = mag(h[length(h) - 1])
  let phase_deg = vecmax(abs(ph(h))) * 180 / pi
  let flat_pct = 100 * (gain_10meg / gain_1k - 1)

  * Each ac solves its own operating point. A 1 kHz gain far from the
  * checked ratio means it found another one.
  let drift = abs(gain_1k / $ratio_dc - 1)
  if drift > 0.02
    echo "trim_ac failed: ac operating point differs at code $&code"
    quit 1
  end
  echo "gain_1k_$suffix = $&gain_1k"
  echo "gain_10meg_$suffix = $&gain_10meg"
  echo "flat_pct_$suffix = $&flat_pct"
  echo "phase_max_deg_$suffix = $&phase_deg"
  if code = 16
    * Load that the divider puts on vref at 1 MHz, for the amplifier.
    let load = -i(vstim)[60] / v(vref)[60]
    let vref_load_pf = imag(load) / (2 * pi * frequency[60]) * 1e12
    echo "vref_load_pf = $&vref_load_pf"
  end
  set transfer_plot = $curplot

  * TAP ADMITTANCE
  * Total tap admittance with vref at AC ground, and the coupling admittance
  * from vref (transfer times total), both read at 1 kHz.
  alter @vstim[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 20 1k 10meg
  let total = 1 / v(tap)
  let coupling = {$transfer_plot}.h * total
  let omega = 2 * pi * frequency[0]
  let g_coupling = real(coupling[0])
  let c_coupling = imag(coupling[0]) / omega
  let c_ground = imag(total[0]) / omega - c_coupling
  let c_core = imag(i(vtap)[0] / v(tap)[0]) / omega
  let zero_khz = g_coupling / (2 * pi * c_coupling) / 1000
  let pole_khz = real(total[0]) / (2 * pi * imag(total[0]) / omega) / 1000
  echo "zero_khz_$suffix = $&zero_khz"
  echo "pole_khz_$suffix = $&pole_khz"
  if code = 16
    let cff_pf = c_coupling * 1e12
    let cbase_pf = c_ground * 1e12
    echo "cff_pf = $&cff_pf"
    let core_cbase_pf = c_core * 1e12
    echo "cbase_pf = $&cbase_pf"
    echo "core_cbase_pf = $&core_cbase_pf"
  end
  let index = index + 1
end
.endc

.end

* LOOP GAIN BY TIAN'S PROBE
* Control lines for .include inside .control, with the variable probe set to the instance that
* holds VPROBE (tap to base) and IPROBE (vss to tap). The margin is taken only when the loop
* gain starts above 0 dB and ends below it, so that a falling crossing exists, and margin_found
* tells the deck whether pm_deg, fc_khz and gain_1k_db were set.

if $?probe = 0
  echo "probe is not set: no figure"
  quit 1
end

* VOLTAGE INJECTION
alter v.{$probe}.vprobe acmag = 1
alter i.{$probe}.iprobe acmag = 0
ac dec 20 10m 100meg
let voltage_ratio = -v({$probe}.tap) / v({$probe}.base)
set voltage_plot = $curplot

* CURRENT INJECTION
alter v.{$probe}.vprobe acmag = 0
alter i.{$probe}.iprobe acmag = 1
ac dec 20 10m 100meg
let current_ratio = (1 - i(v.{$probe}.vprobe)) / i(v.{$probe}.vprobe)

* MARGIN
let loop = ({$voltage_plot}.voltage_ratio * current_ratio - 1) / ({$voltage_plot}.voltage_ratio + current_ratio + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let loop_end = length(loop_db) - 1
let margin_found = 0
if loop_db[0] > 0 & loop_db[loop_end] < 0
  let margin_found = 1
  meas ac crossing when loop_db=0 fall=1
  meas ac crossing_deg find loop_deg at=crossing
  meas ac gain_1k find loop_db at=1k
  meas ac dc_deg find loop_deg at=10m
  let pm_deg = 180 + crossing_deg - dc_deg
  let fc_khz = crossing / 1e3
  let gain_1k_db = gain_1k
else
  echo "loop gain does not fall through 0 dB in the sweep: no figure"
end

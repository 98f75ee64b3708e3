* RECOVERY INTO A 1 MV BAND
* Control lines for .include inside .control after a transient. Needs v(vref) and the vectors
* band_from, band_to and band_value. recover_us is the time from band_from to the last sample
* before band_to more than 1 mV from band_value, and 0 when no sample is. It is taken from the
* samples, not by meas, because a step that never leaves the band would fail the measure.

let outside = (abs(v(vref) - band_value) gt 1m) * (time gt band_from) * (time lt band_to) * (time - band_from)
let recover_us = maximum(outside) * 1e6

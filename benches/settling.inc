* SETTLING WITHIN 1%
* Control lines for .include inside .control after a transient. Needs v(vref), its settled value
* vref_end, the start of the event event_at, and the end window from window to run_end. The last
* crossing of the 1% band after event_at is the settling time, and the band must hold over the
* end window, which settled tells. An event that never takes vref out of the band has settled at
* once, and the crossing is not searched because the measure would fail.

let error = abs(v(vref) / vref_end - 1)
meas tran settle_end max error from=$&window to=$&run_end
meas tran event_error max error from=$&event_at to=$&run_end
if event_error < 0.01
  let settle_time = event_at
else
  meas tran settle_time when error=0.01 cross=last from=$&event_at
end
let settled = 0
if settle_end < 0.01
  let settled = 1
  let settle_us = (settle_time - event_at) * 1e6
end

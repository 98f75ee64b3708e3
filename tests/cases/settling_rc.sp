RC step of 10 us through the power-up bench's settling measure

.csparam event_at=20u
.csparam run_end=300u
Vstep step 0 pwl(0 0 20u 0 20.001u 1.2)
R1 step vref 10k
C1 vref 0 1n

.control
tran 0.2u 300u 0 0.1u
let window = run_end - 20u
meas tran vref_end avg v(vref) from=$&window to=$&run_end
.include benches/settling.inc
if settled
  echo "settle_us = $&settle_us"
else
  echo "vref not settled: no figure"
end
.endc

.end

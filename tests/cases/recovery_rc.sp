RC step of 100 mV and 10 us through the line-step bench's recovery measure

Vstep step 0 pwl(0 1.2 20u 1.2 20.001u 1.3)
R1 step vref 10k
C1 vref 0 1n

.control
tran 0.2u 300u 0 0.5u
meas tran vref_final avg v(vref) from=280u to=300u
let band_from = 20u
let band_to = 300u
let band_value = vref_final
.include benches/recovery.inc
echo "recover_us = $&recover_us"
.endc

.end

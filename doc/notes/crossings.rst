Crossings
=========

The specification's ranges allow combinations that the three sign-off
corners do not reach. benches/crossings.toml adds four of them as corners,
and ``make crossings`` runs powerup, loop and psrr at each, without mismatch.
The psrr bench runs at 2.4 and 3.6 V whatever the corner's own supply.
Figures are from make crossings of 2026-12-25, code 16, with the extracted
core and the other blocks as schematics.

==============  =======  =====  ======  ==========  ======  =========  =======  =========  ========
Crossing        Process  vdd    Temp    Vref (V)    Settle  Injector   Lowest   Phase      PSRR at
                                (C)                 (us)    (nA)       VCE (V)  margin     2.4 V
==============  =======  =====  ======  ==========  ======  =========  =======  =========  ========
fast_cold_high  ff, wcs  3.6    -40     1.2011      157.6   2.7e-10    0.714    105.3      44.0 dB
slow_cold_high  ss, wcs  3.6    -40     1.2012      158.2   1.4e-11    0.716    105.7      44.2 dB
fast_hot_low    ff, bcs  2.4    125     1.2018      63.0    4.3e-4     0.415    66.1       56.9 dB
slow_hot_low    ss, bcs  2.4    125     1.2020      63.2    8.3e-5     0.353    60.7       58.4 dB
==============  =======  =====  ======  ==========  ======  =========  =======  =========  ========

- The start-up turns the injector fully off at both cold crossings at 3.6 V,
  which the design review asked for (DR4).
- Every row that these benches judge is met at every crossing. The
  overshoot at power-up is under 0.001% at each, and the margin with 10 pF
  at the pin equals the margin without it.
- With a 1.0 pF Miller capacitor the margin at slow_hot_low was 54.3
  degrees, under the row. The capacitor is now 1.2 pF (see the output-stage
  note).
- At slow_hot_low the core's cascodes keep only 0.082 V of VDS at 2.4 V and
  the lowest VCE falls to 0.353 V, below the 0.4 V that DR11 aims for. The
  cascode gate follows the base voltage, while the load diodes' VSG grows
  with the slow process, so the two meet at the lowest supply and the highest
  temperature. More VDS for the cascodes would have to come out of Q2's VCE
  or out of the loads' overdrive, which sets the core gain. Neither the repairs at
  the pin nor the drawn core changed the core's bias, so the case stays open
  in signoff/pending.

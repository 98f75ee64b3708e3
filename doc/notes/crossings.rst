Crossings
=========

The specification's ranges allow combinations that the three sign-off
corners do not reach. benches/crossings.toml adds four of them as corners,
and ``make crossings`` runs powerup, loop and psrr at each, without mismatch.
The psrr bench runs at 2.4 and 3.6 V whatever the corner's own supply.
Figures are from the schematic at code 16, on the circuit with the leakage
dummies.

==============  =======  =====  ======  ==========  ======  =========  =======  =========  ========
Crossing        Process  vdd    Temp    Vref (V)    Settle  Injector   Lowest   Phase      PSRR at
                                (C)                 (us)    (nA)       VCE (V)  margin     2.4 V
==============  =======  =====  ======  ==========  ======  =========  =======  =========  ========
fast_cold_high  ff, wcs  3.6    -40     1.2011      16.8    2.7e-10    0.715    98.3       46.6 dB
slow_cold_high  ss, wcs  3.6    -40     1.2012      18.7    1.4e-11    0.716    99.2       46.7 dB
fast_hot_low    ff, bcs  2.4    125     1.2018      15.0    4.3e-4     0.415    66.9       60.0 dB
slow_hot_low    ss, bcs  2.4    125     1.2020      13.1    8.3e-5     0.352    61.1       60.6 dB
==============  =======  =====  ======  ==========  ======  =========  =======  =========  ========

- The start-up turns the injector fully off at both cold crossings at 3.6 V,
  which the design review asked for (DR4).
- Every row that these benches judge is met at every crossing.
- At slow_hot_low the core's cascodes keep only 0.081 V of VDS at 2.4 V and
  the lowest VCE falls to 0.352 V, below the 0.4 V that DR11 aims for. The
  cascode gate follows the base voltage, while the load diodes' VSG grows
  with the slow process, so the two meet at the lowest supply and the highest
  temperature. The rows still pass there. The case stays open in
  signoff/pending.

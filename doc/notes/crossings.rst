Crossings
=========

The specification's ranges allow combinations that the three sign-off
corners do not reach. benches/crossings.toml adds four of them as corners,
and ``make crossings`` runs powerup, loop and psrr at each, without mismatch.
The psrr bench runs at 2.4 and 3.6 V whatever the corner's own supply.
Figures are from the schematic at code 16.

==============  =======  =====  ======  ==========  ======  =========  =======  =========  ========
Crossing        Process  vdd    Temp    Vref (V)    Settle  Injector   Lowest   Phase      PSRR at
                                (C)                 (us)    (nA)       VCE (V)  margin     2.4 V
==============  =======  =====  ======  ==========  ======  =========  =======  =========  ========
fast_cold_high  ff, wcs  3.6    -40     1.2015      16.4    2.7e-10    0.715    78.7       46.5 dB
slow_cold_high  ss, wcs  3.6    -40     1.2016      18.3    1.4e-11    0.716    79.9       46.7 dB
fast_hot_low    ff, bcs  2.4    125     1.2067      15.1    4.3e-4     0.413    65.6       58.0 dB
slow_hot_low    ss, bcs  2.4    125     1.2070      13.1    8.3e-5     0.348    64.4       57.0 dB
==============  =======  =====  ======  ==========  ======  =========  =======  =========  ========

- The start-up turns the injector fully off at both cold crossings at 3.6 V,
  which the design review asked for (DR4).
- Every row that these benches judge is met at every crossing.
- At slow_hot_low the core's cascodes keep only 0.079 V of VDS at 2.4 V and
  the lowest VCE falls to 0.348 V, below the 0.4 V that DR11 aims for. The
  cascode gate follows the base voltage, while the load diodes' VSG grows
  with the slow process, so the two meet at the lowest supply and the highest
  temperature. The rows still pass there. The case stays open in
  signoff/pending.

Crossings
=========

The specification's ranges allow combinations that the three sign-off
corners do not reach. benches/crossings.toml adds four of them as corners,
and ``make crossings`` runs powerup, loop and psrr at each, without mismatch.
The psrr bench runs at 2.4 and 3.6 V whatever the corner's own supply.
Figures are from make crossings of 2026-12-25, schematic, code 16, on the
circuit with the pin filter and the pull-up limit.

==============  =======  =====  ======  ==========  ======  =========  =======  =========  ========
Crossing        Process  vdd    Temp    Vref (V)    Settle  Injector   Lowest   Phase      PSRR at
                                (C)                 (us)    (nA)       VCE (V)  margin     2.4 V
==============  =======  =====  ======  ==========  ======  =========  =======  =========  ========
fast_cold_high  ff, wcs  3.6    -40     1.2011      157.8   2.7e-10    0.715    104.7      44.1 dB
slow_cold_high  ss, wcs  3.6    -40     1.2012      158.4   1.4e-11    0.716    105.1      44.3 dB
fast_hot_low    ff, bcs  2.4    125     1.2018      63.0    4.3e-4     0.415    65.1       56.9 dB
slow_hot_low    ss, bcs  2.4    125     1.2020      63.3    8.3e-5     0.352    60.5       58.1 dB
==============  =======  =====  ======  ==========  ======  =========  =======  =========  ========

- The start-up turns the injector fully off at both cold crossings at 3.6 V,
  which the design review asked for (DR4).
- Every row that these benches judge is met at every crossing. The
  overshoot at power-up is under 0.001% at each, and the margin with 10 pF
  at the pin equals the margin without it.
- With a 1.0 pF Miller capacitor the margin at slow_hot_low was 54.3
  degrees, under the row. The capacitor is now 1.2 pF (see the output-stage
  note).
- At slow_hot_low the core's cascodes keep only 0.081 V of VDS at 2.4 V and
  the lowest VCE falls to 0.352 V, below the 0.4 V that DR11 aims for. The
  cascode gate follows the base voltage, while the load diodes' VSG grows
  with the slow process, so the two meet at the lowest supply and the highest
  temperature. More VDS for the cascodes would have to come out of Q2's VCE
  or out of the loads' overdrive, which sets the core gain. The repairs at the
  pin did not change the core's bias, so the case stays open in
  signoff/pending.

Crossings
=========

The specification's ranges allow combinations that the three sign-off
corners do not reach. benches/crossings.toml adds four of them as corners,
and ``make crossings`` runs powerup, loop, psrr and linestep at each, without
mismatch, with every row of signoff/cuarzo_ref.toml that these benches feed
(so powerup also runs with 10 pF at the pin and on a 1 ms ramp, and
linestep with 10 pF). The psrr bench runs at 2.4 and 3.6 V whatever the
corner's own supply. Figures are from make crossings of 2026-12-26 on
commit 1ecde31 (the hold, the bypass and the balanced amplifier in), code
16, with the extracted core and the other blocks as schematics.

==============  =======  =====  ======  ========  ===============  =========  =======  =============
Crossing        Process  vdd    Temp    Vref (V)  Settle, bare /   Injector   Lowest   Phase margin,
                                (C)               10 pF (us)       (nA)       VCE (V)  open / closed
==============  =======  =====  ======  ========  ===============  =========  =======  =============
fast_cold_high  ff, wcs  3.6    -40     1.2008    75.0 / 110.5     2.7e-10    0.714    103.2 / 103.1
slow_cold_high  ss, wcs  3.6    -40     1.2009    76.0 / 111.5     1.4e-11    0.716    103.5 / 103.5
fast_hot_low    ff, bcs  2.4    125     1.2018    48.5 / 62.9      4.3e-4     0.415    69.8 / 69.9
slow_hot_low    ss, bcs  2.4    125     1.2020    52.0 / 66.5      8.3e-5     0.353    63.2 / 63.3
==============  =======  =====  ======  ========  ===============  =========  =======  =============

==============  ===============  ===============  ================
Crossing        PSRR at 1 kHz,   Lowest PSRR,     Line step, bare
                2.4 / 3.6 V      2.4 / 3.6 V      / 10 pF (mV)
                (dB)             (dB)
==============  ===============  ===============  ================
fast_cold_high  65.1 / 65.3      49.6 / 49.7      22.9 / 9.1
slow_cold_high  65.2 / 65.5      49.8 / 49.9      22.5 / 8.9
fast_hot_low    66.4 / 74.9      49.4 / 51.6      6.3 / 2.1
slow_hot_low    59.3 / 75.0      44.2 / 51.8      6.0 / 2.0
==============  ===============  ===============  ================

- Every row that these benches judge is met at every crossing, the own rows
  of the pin included. The overshoot on the 1 ms ramp is 0 at each, and the
  bypass switch gate stays under 0.25 mV through the line steps.
- The start-up turns the injector fully off at both cold crossings at 3.6 V,
  which the design review asked for (DR4).
- The margins with the bypass closed and with 10 pF at the pin are within
  0.2 degree of the open margin at every crossing. slow_hot_low, at 63.2
  degrees, is the lowest of all corners and crossings.
- slow_hot_low has the lowest rejection, 59.3 dB at 1 kHz and 44.2 dB at its
  dip, both at 2.4 V. The amplifier's balance gains least there (see the
  supply-split note).
- With a 1.0 pF Miller capacitor the margin at slow_hot_low was 54.3
  degrees, under the row. The capacitor is now 1.2 pF (see the output-stage
  note).
- The first make crossings, of 2026-12-25, gave settling of 157.6 to 63.2
  us, margins of 60.7 to 105.7 degrees and 44.0 to 58.4 dB at 1 kHz on the
  circuit before the hold, the bypass and the balance.
- At slow_hot_low the core's cascodes keep only 0.082 V of VDS at 2.4 V and
  the lowest VCE falls to 0.353 V, below the 0.4 V that DR11 aims for. The
  cascode gate follows the base voltage, while the load diodes' VSG grows
  with the slow process, so the two meet at the lowest supply and the highest
  temperature. More VDS for the cascodes would have to come out of Q2's VCE
  or out of the loads' overdrive, which sets the core gain. Neither the repairs at
  the pin nor the drawn core changed the core's bias, so the case stays open
  in signoff/pending.

With the base-current replica
-----------------------------

The same four crossings were run again with the replica, and with the
tempco bench beside the others: ``signoff sim benches/crossings.toml powerup
loop psrr linestep tempco --corner fast_cold_high,slow_cold_high,fast_hot_low,slow_hot_low
--samples 0 -j 3`` on commit 75e22e0 (extracted core), the runs of make
crossings in one command. Every row that applies at a crossing is met.

=========================  ==============  ==============  ============  ============
Figure                     fast_cold_high  slow_cold_high  fast_hot_low  slow_hot_low
=========================  ==============  ==============  ============  ============
Vref at code 16 (V)        1.2006          1.2009          1.1986        1.1988
Tempco (ppm/C)             4.68            5.12            2.74          3.07
Supply current (uA)        2.24            2.19            7.53          7.51
Settling, bare pin (us)    83.0            83.7            58.1          68.0
Settling, 10 pF (us)       117.3           118.0           74.6          79.3
Phase margin (deg)         103.1           103.5           69.4          62.8
PSRR at 1 kHz (dB)         60.2            60.6            62.6          57.4
Lowest PSRR (dB)           49.5            49.7            48.8          43.8
Line step, bare, 10 pF     22.4, 9.0       22.0, 8.8       6.1, 2.0      5.7, 1.9
=========================  ==============  ==============  ============  ============

- The coefficient is 2.7 to 5.1 ppm/C at the crossings, against 2.35 to
  5.70 at the corners. The crossings with wcs HBTs are the highest, as
  slow_cold is, because the HBT corner sets the core's tilt (curvature
  note).
- The replica's mirror adds a supply path into the tap, so the rejection
  at 1 kHz is lower than before, 57.4 dB at slow_hot_low and 2.4 V against
  59.3 dB, still 7.4 dB over the 50 dB aim.
- The command exited with 1, because it judged the own row of 5 ppm/C at
  typical, which it does not restrict to typical, at the crossings as well
  (5.12 ppm/C at slow_cold_high). That bound is now a goal on the
  specification's row at typical, so make crossings does not judge it.

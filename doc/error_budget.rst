Error budget
============

Vref = Vb (1 + Ra(code) / Rb) + Ib Ra. Before trim every random and process
term below adds to the error, and the trim removes the value part of it. The
trim does not touch the temperature coefficient, so a spread that grows with
temperature stays after trim.

The first budget column holds the hand numbers written before the first
circuit (1 sigma at 27 C). The simulated figures are refilled from the error model (cuarzo/model.py)
and from the transistors. Unless a line says otherwise they come from
``make budget`` on ``signoff run signoff/cuarzo_ref.toml --release`` of
2026-12-26 (extracted core), whose model bench ran at all three corners and
whose powerup bench gave the 30 transistor seeds. The split is the
model's own 1000 parts (numpy seed 20261226), drawn again with one source at
a time.

Block spreads
-------------

Each block's spread comes from the mismatch run inside the model bench (ten
decks of ten copies at seeds 101 to 110, see the error model note):

============================  =========  =========  =========
Spread (1 sigma)              typical    slow_cold  fast_hot
============================  =========  =========  =========
npn13G2 unit area             9.50%      9.49%      9.51%
rhigh 1u x 6u (R1, R2)        2.07%      2.07%      2.06%
rhigh 1u x 22.5u (Ra, Rb)     1.12%      1.12%      1.12%
Amplifier offset              0.73 mV    0.74 mV    0.72 mV
Core load pair ratio          0.29%      0.42%      0.18%
============================  =========  =========  =========

Before trim
-----------

Sigma of Vref at code 16 at each corner's own temperature, each source alone:

.. list-table::
   :header-rows: 1
   :widths: 34 22 14 15 15

   * - Source
     - First budget
     - typical
     - slow_cold
     - fast_hot
   * - HBT arrays, 24 and 192 units
     - 0.44%
     - 0.487%
     - 0.374%
     - 0.657%
   * - R1:R2 units
     - 0.10% with Ra:Rb
     - 0.394%
     - 0.303%
     - 0.527%
   * - Ra:Rb units
     -
     - 0.039%
     - 0.039%
     - 0.039%
   * - Amplifier offset times its gain to vref
     - 0.32%
     - 0.165%
     - 0.195%
     - 0.127%
   * - Core load pair (DR16)
     - 0.20%
     - 0.131%
     - 0.147%
     - 0.111%
   * - All together, model
     - 0.59%
     - 0.671%
     - 0.551%
     - 0.868%
   * - 30 transistor seeds (powerup, vref_untrimmed)
     -
     - 0.674%
     - 0.534%
     - 0.899%

The model's sigma lies within 4% of the seeds' at every corner, well inside
the 13% by which the sigma of 30 seeds is itself uncertain. ``make check``
fails if the ratio leaves 0.75 to 1.33. Without the load pair the model would
read 0.658% at typical.

The first budget expected the R1:R2 ratio to matter little. It is the second source,
because a 1u x 6u rhigh unit spreads by 2.07%, and the ratio of 6 to 24 units
keeps 0.95% of it. The amplifier and load terms are about half the first budget's,
because the offset gain is 2.75, 3.19 and 2.14 mV of vref per mV (make
directed-offset, extracted core), not 5.4.

Systematic terms at code 16, from the model with and without each term, at
typical (the other corners are in the error model note and the output of
``make budget``):

===================================  =======  =======  =======
Term (mV)                            -40 C    27 C     125 C
===================================  =======  =======  =======
Base current through Ra              1.56     3.05     5.47
Collector leakage after the dummies  -0.23    -0.21    -0.35
Trim switch on-resistance            0.36     0.44     0.61
Amplifier systematic offset          0.05     0.08     0.17
===================================  =======  =======  =======

The process shift of the whole is small. Code 16 without mismatch gives
1.1995, 1.2012 and 1.2018 V (the same signoff run, powerup), at most
+0.15%, and the 30 seeds lie within 1.175 to 1.222 V against the 8% window.

After trim
----------

Every model part picks the code nearest 1.200 V at 27 C. The trimmed yield
(within 6 mV) is 100% at every corner, as the trim step of 0.69% to 0.74% a
code (signoff run, ladder) allows at most 4.5 mV after trim.

The trim scales Vb, so a PTAT-like error stays a slope after trim. The box
coefficient over -40 to 125 C after trim, mean plus three sigma and the worst
of the 1000 parts, in ppm/C:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Source (with the nominal curve)
     - typical
     - slow_cold
     - fast_hot
   * - None (the tempco row, no mismatch)
     - 17.0
     - 38.6
     - 13.3
   * - HBT arrays
     - 58.0 / 72.3
     - 84.0 / 91.4
     - 52.8 / 68.8
   * - R1:R2 units
     - 49.9 / 52.2
     - 74.3 / 72.1
     - 44.4 / 48.4
   * - Ra:Rb units
     - 15.8 / 15.8
     - 37.9 / 37.5
     - 12.1 / 12.1
   * - Amplifier offset
     - 22.1 / 23.0
     - 45.7 / 44.7
     - 17.7 / 18.4
   * - Core load pair
     - 29.8 / 34.7
     - 55.2 / 64.4
     - 20.9 / 24.9
   * - All (tc_after_trim_3sigma_ppm of the model bench)
     - 69.2 / 85.3
     - 98.9 / 105.9
     - 63.9 / 81.6
   * - Parts over 60 ppm/C after trim
     - 2.6%
     - 13.9%
     - 1.3%

Against the transistors
-----------------------

``make tempco-seeds SEEDS_CORNER=typical`` of 2026-12-26 (extracted core)
gives 5.0 to 66.1 ppm/C over the 30 seeds at code 16, a mean of 28.1 and a
sigma of 15.8, so mean plus three sigma is 75.5 ppm/C against the model's
71.6. One seed of 30 lies over 60 ppm/C, where the model puts 2.6% of its
parts after trim. ``make tempco-worst SEEDS_CORNER=typical`` of the same day
trims the three worst seeds and sweeps them again at their code:

======  ===============  ======  =============  ===============
Seed    Code 16 (ppm/C)  Code    Trimmed (V)    Trimmed (ppm/C)
======  ===============  ======  =============  ===============
13      66.1             14      1.1960         63.9
22      59.2             15      1.2003         57.4
15      56.0             15      1.2033         54.4
======  ===============  ======  =============  ===============

The trim takes each of them 2 to 3 ppm/C lower, as the model predicts for a
slope that the value trim scales. The worst seed stays over 60 ppm/C after
trim, and its figure lies inside the model's spread after trim (mean plus
three sigma 69.2, worst part 85.3 ppm/C).

What the spread costs
---------------------

The HBT arrays are the largest source at every corner, and the R1:R2 units
come second. Neither can be reduced without redrawing the core. The kit gives
every npn13G2 instance 10% of area spread whatever its size, so only more
instances help. Twice as many units in both arrays would take the typical
figure from 69.2 to 61.7 ppm/C, and R1 and R2 units of four times the area
(2u x 12u, half the spread) to 62.2 ppm/C (``make budget``, same runs). Either
costs a new core layout and a new sign-off, and neither alone brings the three
sigma figure under 60 ppm/C at any corner but fast_hot. We leave the core as
drawn. The trimmed part meets 60 ppm/C with its nominal curve at every corner,
and after trim 2.6% of parts at typical, 13.9% at slow_cold and 1.3% at
fast_hot exceed it, by the model. A value trim at one temperature cannot
remove a slope; that would take a second trim of R1 at a second temperature.
signoff/pending keeps the reduction open.

With the balanced amplifier
---------------------------

The amplifier's common-mode balance adds seven rhigh units and a MIM to every
copy of the amplifier in the model bench's mismatch decks. The seeds are
drawn in instance order, so every block's sampled spread moved, although no
device of the core changed. The signoff run of 2026-12-26 on commit 66c7a7d
gives:

============================  =========  =========  =========
Spread (1 sigma)              typical    slow_cold  fast_hot
============================  =========  =========  =========
npn13G2 unit area             9.76%      9.75%      9.77%
rhigh 1u x 6u (R1, R2)        2.33%      2.33%      2.31%
rhigh 1u x 22.5u (Ra, Rb)     1.03%      1.03%      1.03%
Amplifier offset              0.68 mV    0.68 mV    0.69 mV
Core load pair ratio          0.25%      0.37%      0.16%
============================  =========  =========  =========

A spread estimated from 100 draws is itself uncertain by about 7% of its
value, which covers every move in the table. With these spreads the model's
sigma of Vref at code 16 is 0.702%, 0.568% and 0.917% against 0.673%, 0.534%
and 0.896% over the 30 transistor seeds (``make budget``, ratios 1.04, 1.06
and 1.02), and the coefficient after trim (mean plus three sigma) is 71.5,
100.8 and 66.6 ppm/C. After trim 2.9%, 14.7% and 2.0% of the model's parts
exceed 60 ppm/C. The order of the sources is unchanged, with the HBT arrays
first (0.498% of Vref at typical) and the R1:R2 units second (0.441%).

With the base-current replica
-----------------------------

The replica removes the base current's slope from the nominal curve, so the
coefficient after trim is now the mismatch alone. Its units, sinks and
mirror are new sources in the model's parts, and the mismatch decks draw in
instance order, so every sampled spread moved a little again. ``make
budget`` on the signoff run of commit 35db7b9 (extracted core) gives, as box
coefficients after trim in ppm/C, mean plus three sigma:

==============================  =========  =========  =========
Source (with the nominal curve) typical    slow_cold  fast_hot
==============================  =========  =========  =========
None (tempco row)               2.4        5.7        2.3
HBT arrays                      46.0       46.8       45.3
R1:R2 units                     40.8       40.3       38.9
Core load pair                  13.5       19.3       7.0
Amplifier offset                8.0        9.5        4.6
Replica mirror                  6.7        10.5       2.4
Replica emitter sinks           5.7        8.9        2.2
Ra:Rb units                     3.9        4.3        1.8
All                             63.1       64.6       61.0
Arrays of 48 and 384 units      53.7       55.4       51.3
R1:R2 units of 2u x 12u         52.8       54.9       50.6
Parts over 60 ppm/C             1.2%       1.9%       1.2%
==============================  =========  =========  =========

With the nominal curve flat, the three-sigma figure fell from 71.5, 100.8
and 66.6 ppm/C to 63.1, 64.6 and 61.0 ppm/C. It is still over 60 at every
corner, because the arrays and the R1:R2 units alone give 46 and 41 ppm/C.
Either reduction of the core would now bring every corner under 60 ppm/C by
the model, and both cost a redrawn core. The replica's own mismatch adds
little (its mirror 6.7 ppm/C at typical and 10.5 at slow_cold).

The model's sigma of Vref at code 16 is 0.702%, 0.568% and 0.917% against
0.665%, 0.531% and 0.891% over the 30 transistor seeds of the same run
(ratios 1.06, 1.07 and 1.03). What the replica leaves of the base current
varies by 0.185, 0.370 and 0.073 mV over -40 to 125 C at code 16, against
3.9, 6.9 and 2.2 mV before it.

The transistors agree. make tempco-seeds (both benches, commit 01c70e4,
extracted core, every seed trimmed at 27 C on the transistors and swept
again) gives a mean plus three sigma after trim of 65.0, 68.1 and 65.4 ppm/C
at typical, slow_cold and fast_hot, 1.9 to 4.4 ppm/C above the model, with
one seed of 90 over 60 ppm/C (61.8 at slow_cold). The tempco note lists
every seed.

Temperature coefficient at slow_cold
====================================

The first circuit met the tempco row at typical (48.4 ppm/C) and fast_hot
(37.0 ppm/C) and missed it at slow_cold, where the box method gave 77.8 ppm/C
against 60 (signoff run, schematic, code 16). With the leakage dummies of the
fourth attempt below the row is met. On the circuit with the pin filter the
bench gives 17.0, 38.6 and 13.3 ppm/C at typical, slow_cold and fast_hot
(signoff run with --release of 2026-12-26, extracted core). The attempts below ran on the first
circuit.

What we know
------------

- The core alone with ideal closure gave 41.6 ppm/C of base voltage at
  slow_cold with R2:R1 = 24:6 (make directed-ratio, before the dummies). 24 units is the best
  whole count at every corner, and one unit moves the coefficient by about
  60 ppm/C, so the ratio cannot be tuned further with these units.
- In the whole circuit, vref at slow_cold rises by 37 uV/C up to 80 C and then
  turns up, by about 5 mV from 95 to 125 C. The base voltage of the core
  alone rises by 5 mV from 27 to 125 C as well (make directed-ratio, before
  the dummies).
- The cause is the collector-substrate leakage of the arrays, which scales
  with the unit count, so the 192 units of Q2 leak about eight times as much
  as the 24 of Q1. The loads carry equal currents, so the difference comes
  out of Q2's collector and unbalances the branches.

Attempts
--------

1. Narrowing the trim switches to rule out their junction leakage: the upturn
   stayed, so the switches are not the cause.
2. 168 off npn13G2 units with their collectors on c1 and base and emitter on
   c1 as well, so that c1 carries the same collector-substrate leakage as c2:
   signoff sim tempco gave 38.5 ppm/C at slow_cold and 16.9 ppm/C at
   typical. The operating point of the psrr bench then failed at typical,
   because ngspice starts every npn from a forward base-emitter voltage,
   which these shorted units are far from.
3. The same 168 units with base and emitter on vss: the psrr bench at
   typical then ran (51.6 dB), but the operating point failed again at
   fast_hot and at typical with a nodeset that also held the core's internal
   nodes, while the same decks without the units converged directly.

4. The same 168 units with base and emitter on vss, and the operating-point
   benches set the units' off flag (alter @q...[off]) after every reset, so
   Newton starts their junctions at 0 V. Every bench then ran at every
   corner, the 30 seeds of powerup included, and the row is met. The units'
   collector capacitance on c1 also raised the phase margin (see the loop
   note).

With the dummies the core alone gives 4.4, 2.4 and 1.4 ppm/C of base
voltage (make directed-ratio), so most of the remaining 38.5 ppm/C of vref at
slow_cold comes from outside the core, such as the base current through Ra,
which rises with temperature.

Coefficient over the seeds
--------------------------

``make tempco-seeds SEEDS_CORNER=C JOBS=2`` runs two benches over the 30
mismatch seeds of benches/seeds.toml at one corner, outside CI:

- the tempco bench itself, which gives each seed's box coefficient at
  code 16;
- tempco_trimmed (``python3 -m cuarzo.seeds --each``), which trims the same
  seed on the transistors and sweeps it again. The search is the trim
  bench's (trim_body.sp, nearest 1.200 V) at 27 C whatever the corner's
  temperature, and the sweep is the tempco bench at the code it picks.

The target then lists every seed with both figures and gives the mean, the
sigma (of the 30 seeds, with n - 1) and the mean plus three sigma of each.
A seed without both figures fails the target. The per-seed runs are kept
under build/seeds/C. With JOBS=2 a corner takes about an hour, of which the
tempco bench alone is about 17 minutes.

Results
~~~~~~~

Box coefficient in ppm/C at code 16 of each seed, from ``signoff sim
benches/seeds.toml tempco --corner C`` (the tempco bench of make
tempco-seeds) on 5c28a2d, extracted core:

======  =========  =========  =========
Seed    typical    slow_cold  fast_hot
======  =========  =========  =========
1       17.1       38.2       14.0
2       29.5       50.8       26.0
3       21.0       42.3       17.6
4       27.5       5.7        31.2
5       44.9       66.3       41.2
6       20.9       41.8       17.9
7       36.0       57.5       32.4
8       32.1       53.7       28.3
9       11.9       33.1       8.4
10      19.8       42.2       15.3
11      34.4       56.3       30.3
12      32.5       11.1       35.7
13      66.0       87.6       62.1
14      10.7       10.4       13.7
15      56.0       77.7       52.0
16      10.0       31.4       6.7
17      35.3       57.0       31.4
18      22.6       43.7       19.3
19      13.1       34.8       9.3
20      28.6       50.2       25.0
21      30.1       9.0        33.0
22      59.1       80.7       55.2
23      29.7       51.3       25.9
24      43.0       64.5       39.3
25      45.5       67.2       41.5
26      6.8        28.5       3.2
27      6.0        27.3       2.8
28      5.0        26.5       2.0
29      16.6       38.1       13.0
30      30.3       51.9       26.5
======  =========  =========  =========

==========  =============  =====  =====  =========  =======  ===============
Corner      Range (ppm/C)  Mean   Sigma  Mean plus  Over 60  Model, mean plus
                                         3 sigma             3 sigma, before /
                                                             after trim
==========  =============  =====  =====  =========  =======  ===============
typical     5.0 to 66.0    28.1   15.8   75.5       1        73.9 / 71.5
slow_cold   5.7 to 87.6    44.6   21.0   107.6      6        105.5 / 100.9
fast_hot    2.0 to 62.1    25.3   15.6   72.2       1        68.5 / 66.6
==========  =============  =====  =====  =========  =======  ===============

Every seed prints a figure at every corner. The model's figures are from
``signoff sim signoff/cuarzo_ref.toml model --corner C`` on 5c28a2d, over
its own 1000 parts (tc_untrimmed_3sigma_ppm and tc_after_trim_3sigma_ppm).
At code 16 the seeds' mean plus three sigma lies 1.6, 2.1 and 3.7 ppm/C
above the model's at typical, slow_cold and fast_hot. A sigma from 30 seeds
is uncertain by about 13%, about 6 ppm/C on mean plus three sigma, so the
two agree at every corner. At typical the seeds give the spread that the
error budget records under Against the transistors, from make tempco-seeds
before this change, when typical already swept every seed.

The coefficient after trim has been run on seeds 1 and 2 at typical only
(``signoff sim benches/seeds.toml tempco_trimmed --corner typical
--samples 2 -j 1`` on 5c28a2d): seed 1 keeps code 16 (1.2020 V at 27 C,
17.1 ppm/C, as in the table, so the command draws the same part), and seed 2 trims to code 15 (1.1978 V, 27.8 ppm/C). The full
run over 30 seeds at the three corners, with the spread after trim against
the model's tc_after_trim_3sigma_ppm, is still open. It takes about
2.5 minutes a seed on one core (a trim search of four to five operating
points and one sweep).

Newton start
~~~~~~~~~~~~

The tempco bench's sweeps now start Newton with every npn13G2 unit of the
reference off (benches/npn_off.ctl, written by ``python3 -m cuarzo.npnoff``
from the cells, and checked against them by a test). Before, 22 of 30 seeds
at fast_hot found no operating point on the extracted core. The operating
point of seed 1 at fast_hot, with ngspice's dump of the last two Newton
iterates, showed the cause:

- every node but eight had converged to better than 1e-10 V, Vref included
  (1.20413 V);
- the eight were the substrate nodes (s1, behind the kit's 400 ohm Rsub) of
  units xq2_18, xq2_19, xq2_20, xq2_95, xq2_134, xq2_141, xq2_170 and
  xq1_19, each alternating between about 40 nV and -24 uV from one
  iterate to the next.

Newton starts every npn at a forward base-emitter voltage, and from that
start it falls into this two-cycle. With the units off it starts them at
0 V, as the leakage dummies already were, and the same operating point
converges in Newton alone. The whole sweep of that seed then runs from
125 C to -40 C without gmin or source stepping (14.0 ppm/C).

The start changes no nominal figure. The bench gives 16.976, 38.577 and
13.340 ppm/C at typical, slow_cold and fast_hot (``signoff sim
signoff/cuarzo_ref.toml tempco --corner C``, extracted core, on 5c28a2d), and the fast_hot record differs from the one before
the change by at most 0.14 uV at any temperature.

A sweep that fails now stops ngspice (strict error handling), and a sweep
that is short or reaches the zero-current state writes no record, so
neither prints a figure.

Attempts that failed
~~~~~~~~~~~~~~~~~~~~

The fourth revision of the architecture asked for each temperature's state
to come from a transient where Newton cannot. We tried that first, on seed
1 at fast_hot, with ngspice's transient operating point (optran) as the
fallback inside the DC sweep:

1. optran evaluates a pwl source at the sweep's own value, not at its
   transient time, so at the sweep's first point the supply stayed at 0 V.
   The fallback then returned the zero-current state (Vref 7 mV at 126 C).
2. With the supply's pwl held at 3.6 V, the transient started from the
   failed Newton iterate and stopped with a time step too small in xq2_0.
3. With optran's own ramp, which clears the state first, and a supply
   shaped by an RC in the bench, it stopped the same way. The same ramp
   also leaves every source scaled to zero afterwards unless the ramp time
   equals the run time.

Tolerances did not help either: vntol 1e-4 brought every node within
tolerance, but the device current test still failed, and rshunt 1e12,
gmin 1e-11, the KLU solver, pivrel 0.1 and a 0 V nodeset on every
substrate node left the same cycle.

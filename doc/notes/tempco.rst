Temperature coefficient at slow_cold
====================================

The first circuit met the tempco row at typical (48.4 ppm/C) and fast_hot
(37.0 ppm/C) and missed it at slow_cold, where the box method gave 77.8 ppm/C
against 60 (signoff run, schematic, code 16). With the leakage dummies of the
fourth attempt below the row is met. On the circuit with the pin filter the
bench gives 17.0, 38.6 and 13.3 ppm/C at typical, slow_cold and fast_hot
(signoff run with --release of 2026-12-26, extracted core), and with the
base-current replica 2.35, 5.70 and 2.29 ppm/C (signoff run of commit
35db7b9, extracted core, base-current note). The attempts below ran on the
first circuit.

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

Box coefficient in ppm/C of each seed at code 16, then in brackets the code
that the trim search picks at 27 C and the coefficient at that code. The
runs are ``signoff sim benches/seeds.toml tempco tempco_trimmed --corner C
-j 2`` on commit 01c70e4 (the circuit with the base-current replica, extracted
core), the two benches of make tempco-seeds, with ``python3 -m cuarzo.seeds
--report`` for the summary:

======  ===================  ===================  ===================
Seed    typical              slow_cold            fast_hot
        (code: after)        (code: after)        (code: after)
======  ===================  ===================  ===================
1         1.1 (16:   1.1)      8.2 (16:   8.2)      4.7 (16:   4.7)
2        13.7 (16:  13.7)     21.6 (16:  21.6)     17.9 (16:  17.9)
3         2.3 (16:   2.3)      9.1 (16:   9.1)      6.5 (16:   6.5)
4        50.0 (19:  50.6)     42.4 (18:  42.7)     45.1 (18:  45.5)
5        22.9 (15:  22.1)     29.9 (15:  29.2)     27.9 (15:  26.9)
6         5.5 (16:   5.5)     13.2 (16:  13.2)     10.1 (16:  10.1)
7        20.0 (16:  20.0)     28.3 (16:  28.3)     24.0 (16:  24.0)
8        11.2 (16:  11.2)     19.6 (15:  18.8)     15.3 (15:  14.3)
9         7.7 (17:   8.0)      1.3 (17:   1.2)      3.1 (17:   3.5)
10        5.0 (17:   5.3)      3.5 (17:   3.4)      1.6 (17:   1.8)
11       13.5 (16:  13.5)     20.9 (16:  20.9)     18.1 (16:  18.1)
12       49.0 (18:  49.2)     40.6 (18:  40.6)     44.5 (18:  44.9)
13       54.0 (15:  53.2)     62.5 (15:  61.8)     57.5 (15:  56.5)
14       31.0 (17:  31.3)     23.6 (17:  23.8)     25.9 (17:  26.3)
15       35.7 (15:  34.9)     43.0 (15:  42.3)     40.2 (15:  39.2)
16        2.0 (17:   2.1)      6.4 (17:   6.1)      3.2 (17:   2.9)
17       21.9 (17:  21.6)     30.3 (16:  30.3)     25.6 (16:  25.6)
18        5.7 (16:   5.7)     13.1 (16:  13.1)     10.2 (16:  10.2)
19        8.1 (17:   8.4)      1.3 (16:   1.3)      3.6 (17:   4.0)
20        5.5 (15:   4.6)     13.5 (15:  12.7)     10.0 (15:   9.0)
21       41.5 (18:  41.7)     32.4 (18:  32.4)     37.6 (18:  38.0)
22       41.7 (15:  40.9)     50.2 (15:  49.4)     45.4 (15:  44.4)
23       10.0 (16:  10.0)     18.1 (16:  18.1)     14.3 (16:  14.3)
24       23.1 (15:  22.3)     31.0 (15:  30.2)     27.4 (15:  26.5)
25       20.4 (15:  19.6)     28.2 (15:  27.4)     24.9 (15:  24.0)
26       13.3 (17:  13.6)      5.4 (17:   5.6)      8.8 (17:   9.2)
27       12.2 (17:  12.5)      4.7 (17:   4.9)      7.5 (17:   7.8)
28       12.6 (17:  12.8)      3.9 (17:   4.0)      8.7 (17:   9.0)
29        3.2 (16:   3.2)      5.0 (16:   5.0)      1.7 (16:   1.7)
30       17.1 (16:  17.1)     24.9 (16:  24.9)     21.1 (16:  21.1)
======  ===================  ===================  ===================

==========  ===========  ====================  ====================  =========  ==========
Corner      Seeds        Code 16, mean /       After trim, mean /    Over 60    Model after
            printed      sigma / mean plus 3   sigma / mean plus 3   after      trim, mean
                         sigma                 sigma                 trim       plus 3 sigma
==========  ===========  ====================  ====================  =========  ==========
typical     30 of 30     18.7 / 15.6 / 65.4    18.6 / 15.5 / 65.0    0          63.1
slow_cold   30 of 30     21.2 / 15.8 / 68.7    21.0 / 15.7 / 68.1    1 (61.8)   64.6
fast_hot    30 of 30     19.8 / 15.4 / 66.1    19.6 / 15.3 / 65.4    0          61.0
==========  ===========  ====================  ====================  =========  ==========

- Every seed prints both figures at every corner.
- The trim moves a seed's coefficient by at most 1 ppm/C, because the value
  trim scales a slope rather than removing it.
- The model's figures are tc_after_trim_3sigma_ppm of the model bench in
  the signoff run of commit 35db7b9, over its own 1000 parts. The seeds lie
  1.9, 3.5 and 4.4 ppm/C above it, inside the 13% uncertainty of a sigma
  from 30 seeds (about 6 ppm/C on mean plus three sigma).
- Before the replica (commit 5c28a2d, code 16 only) the same seeds gave a
  mean plus three sigma of 75.5, 107.6 and 72.2 ppm/C, with 1, 6 and 1 seeds
  over 60 ppm/C. The nominal curve then carried the base current through
  Ra (17.0, 38.6 and 13.3 ppm/C), now cancelled (2.35, 5.70 and 2.29).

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

Directed runs
=============

These runs answer the findings DR1, DR3, DR7 and DR12 of the design review
that need a run outside the sign-off benches. Each is a make target that runs
``signoff sim`` and writes a summary under build/directed. The offset and
ratio runs use the two command benches of benches/directed/directed.toml,
which includes the sign-off configuration, so signoff supplies the models,
the corners and the cells, with the drawn core as its extraction. A command
that needs a changed cell writes a changed copy of signoff's netlist into its
own run folder, and the cells are never edited. The configuration's stretch
rows judge nothing. They only carry every figure into spec/values.csv, which
the summary reads at full precision.

Every figure below is from the runs of 2026-12-26 at commit 20b2c07, at the
three sign-off corners without mismatch. It is on the extracted core with the
other blocks as schematics, except where the ratio sweep types R2 out again
on the schematic.

Start-up with amplifier offset (DR3)
------------------------------------

``make directed-offset`` runs the offset bench with ``--at
target_mv=0,5,-5,1,-1``, 15 runs. Its command scales the width of XM1 in
bgr_amp (the input on ld1) by 1 + s in its copy of the netlist. It then runs
the power-up bench with three figures added: ld1 - ld2, the base voltage and
vref, each averaged over 380 to 400 us.

We call the offset positive when the loop holds ld1 above ld2. A wider XM1
gives a negative offset.

Each run first calibrates the skew with benches/directed/amp_offset_body.sp.
It runs bgr_amp open loop with bgr_bias, a typed-in bench load current and a
slow servo that holds the output at 1.2 V. An operating point at 15 skews
from -30% to +30% gives the input offset at balance, less the value at zero
skew. The skew for the target offset is interpolated from that curve.

==========  ==========  ==========  ==============
Corner      s for +5    s for -5    Systematic
                                    offset (uV)
==========  ==========  ==========  ==============
typical     -10.9%      +12.7%      -28.4
slow_cold   -13.6%      +16.5%      -13.2
fast_hot    -7.7%       +8.6%       -89.1
==========  ==========  ==========  ==============

The closed loop confirms the calibration. The ld1 - ld2 measured at the end
of each power-up is within 0.08 mV of its target plus the systematic offset.

make directed-offset of 2026-12-26, benches/directed/directed.toml,
extracted core:

==========  ==========  =========  ==========  ==========  =======
Corner      ld1 - ld2   Vref       Settling    Injector    Core
            (mV)        (V)        (us)        (nA)        started
==========  ==========  =========  ==========  ==========  =======
typical     -0.03       1.19947    103.2       1.5e-7      yes
typical     +4.94       1.18577    103.1       1.5e-7      yes
typical     -5.06       1.21331    103.4       1.5e-7      yes
slow_cold   -0.01       1.20120    162.1       1.4e-11     yes
slow_cold   +4.92       1.18546    162.0       1.4e-11     yes
slow_cold   -5.00       1.21716    162.3       1.4e-11     yes
fast_hot    -0.09       1.20176    58.6        4.3e-4      yes
fast_hot    +4.86       1.19114    58.2        4.3e-4      yes
fast_hot    -5.10       1.21250    59.1        4.3e-4      yes
==========  ==========  =========  ==========  ==========  =======

Both signs start at every corner, settle within 1% well inside the 200 us
allowed, and leave the injector far below the 1 nA goal. DR3 passes on the
extracted core. Most of the settling time is the pin filter's, and the
offset changes it by under 0.5 us. The zero-offset runs give the vref of the
powerup bench in the sign-off run. Mismatch is not part of
these runs, and the 30 seeds of the powerup bench cover it.

The runs use the power-up bench's own step control, and none of them stopped.

Offset gain to vref (DR7)
-------------------------

The gain is the fall of vref per volt that ld1 is held above ld2, taken
between the +5 and -5 mV runs and between the +1 and -1 mV runs of the batch
above. As a check, ``make directed-ratio`` drives the core's base through an
ideal closure with an ideal 1 mV offset in DC (see the next section). Its
base shift, times vref/Vb of the zero-offset power-up (1.174 at each corner),
gives the core column.

make directed-offset and make directed-ratio of 2026-12-26,
benches/directed/directed.toml, extracted core:

==========  ==========  ==========  ==========  ============
Corner      +5/-5 mV    +1/-1 mV    Core in DC  First budget
==========  ==========  ==========  ==========  ============
typical     2.754       2.752       2.750       5.4
slow_cold   3.197       3.194       3.191       6.5
fast_hot    2.144       2.144       2.143       4.1
==========  ==========  ==========  ==========  ============

The three methods agree within 0.2%, and the gain is linear over 5 mV. The
gains are 0.5 to 0.7% above those of the earlier batch on the schematic
(2.74, 3.18 and 2.13). The same +5 and -5 mV runs on the schematic, from
``signoff sim benches/directed/directed.toml offset --schematic --corner
typical,slow_cold,fast_hot --at target_mv=5,-5`` of the same day, give the
extracted core's gains to 0.001, so the drawing does not move them. Since that batch the cells have changed only in the core, whose loads
are now two units of 4/16 each in place of one of 8/16 and whose wire loads
were taken out. Only the split loads act in DC, so they moved the gain.

The gain is about half of the gain in the first error budget, at every
corner. The load nodes move by 0.43 V per volt of base voltage at typical, not
the 0.2 that the first budget assumed, so the core's transconductance is
about twice as large against the diode loads as it expected.

The run therefore does not confirm the first budget's 5.4. The budget lines for
amplifier offset and PMOS load mismatch stay on the safe side: at typical
they come to about 0.16% and 0.10% of vref instead of 0.32% and 0.20%, and
the fast_hot total falls accordingly. The error model should take these
gains per corner.

Core ratio sweep (DR1)
----------------------

``make directed-ratio`` sweeps the core alone from -40 to 125 C in steps of
1 C (benches/directed/core_ratio_body.sp). bgr_bias sets the cascode gate,
and a behavioural source drives the base to 1.02 V plus 1e5 times
(ld1 - ld2), so the load nodes stay within about 1 uV of each other over
the sweep. The box temperature coefficient of the base voltage comes from
cuarzo.boxtc, with the value at 27 C as reference. At each corner the
process, supply and passives are those of the corner, and the temperature is
swept over the full range.

The target makes two runs of the core_ratio bench. The first sweeps the
extracted core as drawn. The second runs with ``--schematic --at
r2_units=20,...,28``, because R2 can only be stepped where it is typed out.
Its command writes the R1 and R2 chains of the schematic again with 6 units
of R1 and the given units of R2, in its copy of the netlist.

make directed-ratio of 2026-12-26, benches/directed/directed.toml, box TC
of the base voltage in ppm/C:

=========  =======  =======  =========  ========  ============
R2         R2/R1    typical  slow_cold  fast_hot  Vb at 27 C,
(units)                                           typical (V)
=========  =======  =======  =========  ========  ============
20         3.333    276.8    268.7      271.1     0.9482
21         3.500    204.8    197.1      199.3     0.9665
22         3.667    135.5    128.1      130.2     0.9849
23         3.833    68.8     61.6       63.7      1.0032
24         4.000    4.4      2.4        1.4       1.0215
25         4.167    57.6     64.2       62.4      1.0399
26         4.333    117.6    123.9      122.2     1.0582
27         4.500    175.5    181.5      179.9     1.0765
28         4.667    231.4    237.2      235.7     1.0948
24, drawn  4.000    4.4      2.4        1.4       1.0215
=========  =======  =======  =========  ========  ============

The rows from 20 to 28 are on the schematic, and the last row is the
extracted core. The drawn core gives the schematic's figures to 0.001 ppm/C
and 1 uV, and its base shift per volt of offset agrees to 0.001%. Against
the earlier sweep on the schematic only R2 = 25 at slow_cold moved, by
0.1 ppm/C.

The chosen 24:6 is the best whole count at every corner, and the failing case
of DR1 (212 to 248 ppm/C) is gone. One unit of R2 (about 8.2 kohm) moves the
base voltage by 18.4 mV and the coefficient by about 60 ppm/C, close to the
7 ppm/C per kohm of the first sizing.

The ratio is 4.00 and not the 3.58 of the first sizing, because the emitter node of
the sweep sits at 0.440 V at 27 C, so VBE of Q1 is 0.582 V and not the
0.63 V that the first sizing assumed. The base voltage of 1.022 V is the first
sizing's.

Before the leakage dummies the same sweep gave 31.2, 41.6 and 25.3 ppm/C at
24 units, because the base rose by 5 mV from 27 to 125 C. That rise was the
collector-substrate leakage of the 192 Q2 units against the 24 of Q1 (see the
tempco note). These figures cover the base voltage only. The tempco row is
judged on vref, which also carries the base current through Ra.

Run time (DR12)
---------------

``make directed-timing`` times ``signoff sim signoff/cuarzo_ref.toml powerup
--corner slow_cold``, once with ``--samples 0 -j 1`` (the nominal deck alone)
and once with ``-j 2`` (the nominal deck and the 30 mismatch samples). The
figures are from make directed-timing of 2026-12-26 at commit 20b2c07, on the
extracted core. The machine has 8 cores and was shared with other work (load
average 6.8 at the start and 4.8 at the end), so the wall times are upper
bounds.

==================================================  =========  ========
Run                                                 Wall (s)   CPU (s)
==================================================  =========  ========
signoff sim powerup, slow_cold, 1 deck, 1 core      20.5       20.8
signoff sim powerup, slow_cold, 31 decks, 2 cores   332.5      647
==================================================  =========  ========

A power-up run costs about 21 CPU seconds, against the 45 s that DR12
allows. The earlier 12.6 s was on the schematic core and a less loaded
machine, and these two differences are not separated here. The whole CI run is timed in the README.

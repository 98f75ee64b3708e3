Directed runs
=============

These runs answer the findings DR1, DR3, DR7 and DR12 of the design review
that need a run outside the sign-off benches. Each is a make target that
writes its run folders and a summary under build/directed. Every figure
below comes from the schematic, at the three sign-off corners.

Each batch copies the cells and the power-up bench into its own inputs
folder first and points ngspice's sourcepath at the copy. Every run of a
batch therefore sees the same circuit, even while the cells are being
edited. The summary prints a fingerprint of those inputs.

Start-up with amplifier offset (DR3)
------------------------------------

``make directed-offset`` runs the power-up bench with a copy of bgr_amp in
which the width of XM1 (the input on ld1) is scaled by 1 + s. The copy is
written into the run folder, and the product cell is not changed. The deck is
the power-up bench itself, with the cells included and three figures added:
ld1 - ld2, the base voltage and vref, each averaged over 380 to 400 us.

We call the offset positive when the loop holds ld1 above ld2. A wider XM1
gives a negative offset.

The skew is calibrated at each corner by benches/directed/amp_offset.sp. It
runs bgr_amp open loop with bgr_bias, a typed-in bench load current and
a slow servo that holds the output at 1.2 V. An operating point at 15 skews
from -30% to +30% gives the input offset at balance, less the value at zero
skew. The skew for each target offset is interpolated from that curve.

==========  ==========  ==========  ==============
Corner      s for +5    s for -5    Systematic
                                    offset (uV)
==========  ==========  ==========  ==============
typical     -10.9%      +12.7%      -27
slow_cold   -13.6%      +16.5%      -13
fast_hot    -7.7%       +8.7%       -83
==========  ==========  ==========  ==============

The closed loop confirms the calibration. The ld1 - ld2 measured at the end
of each power-up is within 0.06 mV of its target plus the systematic offset.

make directed-offset of 2026-12-25, schematic, on the circuit with the pin
filter and the pull-up limit (inputs a47a92ed3fe5):

==========  ==========  =========  ==========  ==========  =======
Corner      ld1 - ld2   Vref       Settling    Injector    Core
            (mV)        (V)        (us)        (nA)        started
==========  ==========  =========  ==========  ==========  =======
typical     -0.03       1.19946    103.3       1.5e-7      yes
typical     +4.96       1.18581    103.1       1.5e-7      yes
typical     -5.07       1.21326    103.4       1.5e-7      yes
slow_cold   -0.01       1.20120    162.2       1.4e-11     yes
slow_cold   +4.93       1.18551    162.1       1.4e-11     yes
slow_cold   -5.01       1.21711    162.4       1.4e-11     yes
fast_hot    -0.09       1.20176    58.4        4.4e-4      yes
fast_hot    +4.87       1.19117    58.1        4.4e-4      yes
fast_hot    -5.11       1.21247    58.9        4.4e-4      yes
==========  ==========  =========  ==========  ==========  =======

Both signs start at every corner, settle within 1% well inside the 200 us
allowed, and leave the injector far below the 1 nA goal. DR3 passes on the
schematic. Most of the settling time is now the pin filter's, and the
offset changes it by under 0.5 us. Mismatch is not part of these runs, and
the 30 seeds of the powerup bench cover it.

Earlier batches ran on the previous start-up cells. Both signs started
there too.

Step control
~~~~~~~~~~~~

The runs use the power-up bench's own step control. With the bench's earlier
setting (gear, trtol=1, a 0.1 us ceiling) some of them stopped in the supply
ramp with a timestep too small at the npn array, and the script then retried
each stopped run with other gear settings. Once the bench moved to
trapezoidal integration with 1 nF at the supply pin and the new start-up
(see the operating-point note), the retries were taken out. No run of the
batch above stopped, and its zero-offset runs give the same vref as the
powerup bench of the sign-off run.

Offset gain to vref (DR7)
-------------------------

The same target runs at +1 and -1 mV as well, and the gain is the fall of
vref per volt that ld1 is held above ld2, taken between the two runs of
each pair. As a check, ``make directed-ratio`` also drives the core's base
through an ideal closure with an ideal 1 mV offset in DC (see the next
section). Its base shift, times the divider ratio vref/Vb of the nominal
power-up (1.174), gives the last column but one.

make directed-offset of 2026-12-25 and make directed-ratio, schematic:

==========  ==========  ==========  ==========  ==========
Corner      +5/-5 mV    +1/-1 mV    Core in DC  Plan
==========  ==========  ==========  ==========  ==========
typical     2.74        2.74        2.73        5.4
slow_cold   3.18        3.17        3.17        6.5
fast_hot    2.13        2.13        2.12        4.1
==========  ==========  ==========  ==========  ==========

The offset columns are from the batch above, and the core column from the
ratio sweep of the circuit before the leakage dummies. The repairs at the pin
left the offset gain where it was.

The three methods agree within 0.3%, and the gain is linear over 5 mV. It is
about half of the gain in the architecture plan (Error budget before trim),
at every corner. The load nodes move by 0.43 V per volt of base voltage at
typical, not the 0.2 that the plan assumed, so the core's transconductance
is about twice as large against the diode loads as the plan expected.

The run therefore does not confirm the plan's 5.4. The budget lines for
amplifier offset and PMOS load mismatch stay on the safe side: at typical
they come to about 0.16% and 0.10% of vref instead of 0.32% and 0.20%, and
the fast_hot total falls accordingly. The error model should take these
gains per corner.

Core ratio sweep (DR1)
----------------------

``make directed-ratio`` sweeps the core alone from -40 to 125 C in steps
of 1 C (benches/directed/core_ratio.sp). bgr_bias sets the cascode gate,
and a behavioural source drives the base to 1.02 V plus 1e5 times
(ld1 - ld2), so the load nodes stay within about 1 uV of each other over
the sweep. R1 stays at 6 units and R2 is stepped over whole units. The core
generator types out each ratio into the run folder, and bgr_core.spice is
left as it is. The box temperature coefficient of the base voltage comes
from cuarzo.boxtc, with the value at 27 C as reference. At each corner the
process, supply and passives are those of the corner, and the temperature
is swept over the full range.

make directed-ratio, schematic, box TC of the base voltage in ppm/C, on the
core with the leakage dummies (inputs ccc1de86d517):

========  =======  =======  =========  ========  ============
R2        R2/R1    typical  slow_cold  fast_hot  Vb at 27 C,
(units)                                          typical (V)
========  =======  =======  =========  ========  ============
20        3.333    276.8    268.7      271.1     0.9482
21        3.500    204.8    197.1      199.3     0.9665
22        3.667    135.5    128.1      130.2     0.9849
23        3.833    68.8     61.6       63.7      1.0032
24        4.000    4.4      2.4        1.4       1.0215
25        4.167    57.6     64.3       62.4      1.0399
26        4.333    117.6    123.9      122.2     1.0582
27        4.500    175.5    181.5      179.9     1.0765
28        4.667    231.4    237.2      235.7     1.0948
========  =======  =======  =========  ========  ============

The chosen 24:6 is the best whole count at every corner, and the failing case
of DR1 (212 to 248 ppm/C) is gone. One unit of R2 (about 8.2 kohm) moves the
base voltage by 18.4 mV and the coefficient by about 60 ppm/C, close to the
7 ppm/C per kohm of the plan.

The ratio is 4.00 and not the 3.58 of the plan, because the emitter node of
the sweep sits at 0.440 V at 27 C, so VBE of Q1 is 0.582 V and not the
0.63 V that the plan assumed. The base voltage of 1.022 V is the plan's.

Before the dummies the same sweep gave 31.2, 41.6 and 25.3 ppm/C at 24 units,
because the base rose by 5 mV from 27 to 125 C. That rise was the
collector-substrate leakage of the 192 Q2 units against the 24 of Q1 (see the
tempco note). These figures cover the base voltage only. The tempco row is
judged on vref, which also carries the base current through Ra.

Run time (DR12)
---------------

``make directed-timing`` times one slow_cold power-up of the bench as it
stands, on one ngspice thread, and then one
``signoff sim signoff/cuarzo_ref.toml powerup --corner slow_cold -j 3``,
which runs the nominal deck and the 30 mismatch samples. The figures are from
make directed-timing of 2026-12-25 on the circuit with the pin filter (inputs
a47a92ed3fe5). The machine has 8 cores and was shared with other work (load
average 2.8 at the start and 2.7 at the end), so the wall times are upper
bounds.

==============================================  =========  ========
Run                                             Wall (s)   CPU (s)
==============================================  =========  ========
one powerup, slow_cold, one thread              12.6       12.6
signoff sim powerup, slow_cold, 31 decks, 3     159.6      456
cores
==============================================  =========  ========

A power-up run costs about 12 to 15 CPU seconds, against the 45 s that DR12
allows. The whole CI run is timed in the README.

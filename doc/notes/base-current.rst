Base-current replica
====================

Both arrays draw their base current from the divider tap through Ra, so
Vref = Vb (1 + Ra/Rb) + Ib Ra. The current rises with temperature faster
than the core current, and before the replica it was the largest term of the
temperature coefficient. bgr_replica cancels it: a 1:24 copy of the arrays,
run at their current densities, whose base current is mirrored 24 times into
the tap.

Circuit
-------

Two NMOS sinks on nbias force the emitter currents. nbias copies the ld2
current, so each sink carries about I/24 and follows the core current over
temperature and corner. One sink feeds one npn13G2 unit (Q1's density), the
other feeds eight units in parallel (Q2's density). The bases of all nine
units hang on the diode of a PMOS mirror, whose 24 output fingers return the
current into the tap. The collectors share a wide PMOS diode that holds them
about 45 mV above the bases, as the core's cascodes hold the arrays' collectors
60 to 85 mV above theirs.

Because the emitters are forced, the replica has no loop of its own, and no
state that the core does not set. VCE is VBE plus VCB, 0.45 to 0.8 V at
every supply, well under BVCEO.

=======  =====  ==================================================
Port     Net    Use
=======  =====  ==================================================
vdd      vdd    supply of the mirror and the collector diode
vss      vss    sinks and substrate
base     base   mirror output into the divider tap
ld2      ld2    start-up coupling of the mirror node
nbias    nbias  gate of the emitter sinks
=======  =====  ==================================================

The cell adds four nodes to the operating-point start (benches/op_state.inc)
and to the zero-current state, which now starts the mirror and collector
diodes near vdd and the emitters below them, as a solution with nbias at
0.33 V gives.

Start-up of the mirror node
^^^^^^^^^^^^^^^^^^^^^^^^^^^

The mirror diode carries only the replica's base current, 0.08 to 0.4 nA. Its
gate node is coupled to vdd by the mirror's own gate capacitance, so after a
supply ramp it sits near vdd and slews down at that current alone: with 1u/16u
fingers the injected current was still under 1 pA 400 us after the ramp. The fingers are
therefore short (1u/4u), and a 0.38 pF MIM capacitor from the node to ld2 pulls
it down by about half a volt when the core starts and ld2 falls. The
injection then settles within about 50 us of the start at typical.

Results
-------

All figures are on the extracted core with the other blocks as schematics,
code 16, from ``signoff sim`` at commit b929ecb (the cell at the state of
that commit), unless stated otherwise.

Temperature coefficient, box method over -40 to 125 C,
``signoff sim signoff/cuarzo_ref.toml tempco --corner typical,slow_cold,fast_hot -j 2``:

=========  ==================  =================
Corner     Before (ppm/C)      With the replica
=========  ==================  =================
typical    17.0                2.35
slow_cold  38.6                5.70
fast_hot   13.3                2.29
=========  ==================  =================

The figures before are from the same command on 989923c. Vref at 27 C,
typical, falls from 1.1995 to 1.1964 V, the 3.1 mV that the replica returns.

Base-current term of the model, share of Vref at code 16 in mV, with the
replica in (the net term) and the replica's own share. The model ran as
``signoff sim signoff/cuarzo_ref.toml model --corner typical,slow_cold,fast_hot -j 2 --out build/signoff/cuarzo_ref``,
and the table is budget.terms() on those folders:

=========  ===========================  ==========================  ========
Corner     Net term at -40, 27, 125 C   Replica at -40, 27, 125 C   Net span
=========  ===========================  ==========================  ========
typical    -0.057, 0.002, 0.099         -1.620, -3.049, -5.371      0.185
slow_cold  -0.077, 0.037, 0.260         -2.650, -5.118, -9.186      0.370
fast_hot   -0.037, -0.009, -0.005       -0.968, -1.773, -3.088      0.073
=========  ===========================  ==========================  ========

The span is the largest minus the smallest net term over the 35
temperatures. Before the replica the term was 1.56, 3.05 and 5.47 mV at
typical (slow_cold 2.57, 5.16, 9.45, fast_hot 0.93, 1.76, 3.08), from the
model's term table on 989923c.

Model agreement and the replica's figures, from the same model run:

=========  ==============  ===========  ==================  ==================
Corner     vref_error_mv   Replica at   Sink sigma (%)      Mirror sigma (%)
                           corner (nA)
=========  ==============  ===========  ==================  ==================
typical    0.083           4.33         3.8                 5.6
slow_cold  0.048           2.59         5.1                 7.4
fast_hot   0.126           7.34         2.5                 3.9
=========  ==============  ===========  ==================  ==================

The coefficient after trim at mean plus 3 sigma, from the same runs, is
63.1, 64.6 and 61.0 ppm/C (69.2, 98.9 and 63.9 before, design review). The
mismatch of the arrays and of R1:R2 is what remains.

Power-up over the mismatch seeds, from
``signoff sim signoff/cuarzo_ref.toml powerup --corner fast_hot,typical,slow_cold --samples 30 -j 2``
at 4ad1c7b. Every one of the 90 seeds printed its figures.

=========  =================  ==============  ================  ==============
Corner     Vref before        Start-up (us)   Overshoot (%)     Supply (uA)
           trim (V)
=========  =================  ==============  ================  ==============
typical    1.1796 to 1.2093   60.08 to 62.98  0.0001 to 0.037   3.387 to 3.614
slow_cold  1.1865 to 1.2108   84.63 to 86.01  0.043 to 0.064    1.874 to 2.009
fast_hot   1.1763 to 1.2175   46.69 to 49.39  0.0007 to 0.0010  7.288 to 7.745
=========  =================  ==============  ================  ==============

The supply current stays under the 8 uA limit, at most 7.75 uA at
fast_hot against at most 7.59 uA before the replica (design review). By the
model, the replica's two sinks carry 41 nA each at typical and it returns
4.3 nA, about 0.09 uA in all.

Power-up rows without mismatch, from the same run (4ad1c7b, trapezoidal rule
with xmu 0.45), and before it (b929ecb for typical and slow_cold, 1a46b51 for
fast_hot, both with the plain trapezoidal rule):

=========  ===============  ===============  ================  ================  ==========
Corner     Startup (us)     Startup with     Overshoot, 10 us  Overshoot, 1 ms   Supply
                            10 pF (us)       ramp (%)          ramp (%)          (uA)
=========  ===============  ===============  ================  ================  ==========
typical    60.1, 60.2       83.6, 83.7       0.0038, 0.0023    0.0001, 0.0002    3.58, 3.58
slow_cold  84.9, 85.0       119.4, 119.4     0.054, 0.054      0.018, 0.018      1.98, 1.98
fast_hot   47.2, 47.3       57.9, 57.9       0.0008, 0.0008    0, 0.0001         7.69, 7.69
=========  ===============  ===============  ================  ================  ==========

Each pair is before and after the change of integration. Vref without
mismatch is 1.1964, 1.1995 and 1.1985 V at typical, slow_cold and fast_hot,
as before at typical and fast_hot.

At fast_hot Vref still rises by 3.2 mV between 100 and 400 us, after it has
entered the 1% band at 47 us. The ld2 coupling pulls the mirror node past its
operating point there (67 mV below its final value at 50 us), and the node
recovers at its own sub-nanoampere current. In a copy of the deck of
fast_hot seed 6 with the mirror saved (Gear integration, e16476c), the
mirror returned 24.7 nA at 50 us, 13.4 nA at 94 us and 7.37 nA at 400 us,
against 7.34 nA from the model.
At typical Vref moves by under 0.2 mV after 100 us.

The other rows without mismatch, from
``signoff sim signoff/cuarzo_ref.toml deadstart loop psrr linestep noise --corner typical,slow_cold,fast_hot --samples 0 -j 2``:

=========  ========  ==========  ==========  ===========  ========
Corner     Dead      Phase       PSRR at     Line step    Noise
           start     margin      1 kHz       (mV)         (uVrms)
           (V)       (deg)       (dB)
=========  ========  ==========  ==========  ===========  ========
typical    1.1962    95.2        63.1        14.4         56.9
slow_cold  1.1993    102.7       60.6        22.0         50.0
fast_hot   1.1985    75.1        62.6        6.1          65.7
=========  ========  ==========  ==========  ===========  ========

PSRR is the lower of 2.4 and 3.6 V, and the line step the larger of the two
steps with the bare pin. Every phase margin with 10 pF of routing and with
the bypass closed stays at 75.1 degrees or more, and the lowest rejection
from 10 Hz to 10 MHz is 48.8 dB (fast_hot, 2.4 V). The loop bench's probe now
reads a net base current of -0.002 nA at typical and -0.23 nA at fast_hot.

Model
-----

The model (cuarzo/model.py) carries the replica in its equations::

    IER1 = IER2 = sink IL2
    IR   = 24 mirror (IBR1 + IBR2)
    Vref = Vb + (Vb / Rb + IB1 + IB2 - IR) Ra

IBR1 is the base current of one unit at IER1, and IBR2 that of eight units
sharing IER2, both from the Gummel table. The unit counts (1 and 8) and the
mirror ratio (24) are design constants. The model bench characterises one
sink against the ld2 current and the mirror's gain per output finger at
every temperature, with bgr_bias at the model's own branch current and
inline copies of the sink and the mirror at the cell's sizes (a test holds
the copies to the cell). Its mismatch run puts ten such copies into a deck
and runs ten decks at seeds 111 to 120. Each part then draws the replica's
unit areas with the arrays' spread, one sink factor for both sinks, and a
mirror factor. make budget lists the sinks and the mirror as sources and the
replica's share as a term.

Planted fault
-------------

replica_mirror_half gives the mirror output 12 fingers, so half of the base
current comes back while the model still counts 24. signoff plants every
[[fault]] in one check and has no option for a single one, so we applied the
patch with ``patch -p1`` to a copy of the project at e16476c (with its
extracted core) and ran
``signoff sim signoff/cuarzo_ref.toml model --corner typical,slow_cold,fast_hot -j 2``
in the copy:

=========  ======================  ======================
Corner     vref_error_mv, clean    vref_error_mv, fault
=========  ======================  ======================
typical    0.083                   2.621
slow_cold  0.048                   4.555
fast_hot   0.126                   1.454
=========  ======================  ======================

model_agreement (2 mV) is missed at typical and slow_cold, so the fault is
caught. The clean figures are those of the model run above.

Failures met
------------

- Follower loop. The first cell fed each replica collector from a PMOS copy
  of ld1 or ld2 and drove its base through an NMOS follower. The follower runs
  at the base current, so the loop needed a collector-to-base capacitor, and
  then slewed at Ib/Cc, about 1 V/ms. The tempco bench's operating point
  failed, because the power-up left the replica unsettled. Its VCB of about
  0.5 V also brings in the card's avalanche term, which by hand from AVC1,
  AVC2 and TAVC takes a few percent off the base current at 125 C. Fix: emitters
  forced by sinks, no loop.
- Mirror node from vdd. With 1u/16u mirror fingers the injected current was
  still zero 400 us after the ramp, and the tempco bench's operating point
  failed at slow_cold. Fix: 1u/4u fingers and the coupling to ld2.
- Collectors below the bases. With a smaller collector diode (16u/0.5u) VCB
  was -12 mV at 27 C and -25 mV at 125 C. In a standalone deck at typical
  the replica then drew 7% more base current at 125 C than units biased as in
  the Gummel sweep, and the model disagreed by 0.33 mV at typical. Fix: the 64u/0.5u diode, VCB +42 to +47 mV, 0.083 mV.
- Power-up at the bypass edge. At fast_hot, seeds 6 and 28 of 30 stopped
  with a time step too small at about 94.7 us, as the filter bypass opened,
  and ngspice named the first Q2 unit of the core. In a copy of seed 6's deck
  with the nodes saved, the replica was quiet at that edge: in the last
  0.4 us the mirror node moved by 0.2 mV, the collector node not at all, and
  the current into base by under 0.01 nA. The base current of every core Q2
  unit, however, alternated by about 0.15 nA from one time step to the next
  from 10 us onward, which is the trapezoidal rule's undamped ringing of the
  units' picosecond internal modes. The stop stayed with 100 Newton
  iterations a time point. Without the replica the same seed rang at about a
  third of that amplitude and ran through, and the dead-start run that
  stopped in the same way at fast_hot (Start-up note) predates the replica.
  We found no floating or fast node in the circuit, so we changed the
  integration.

  * Gear removed the ringing and ran seeds 6 and 28, but stopped seeds 17
    and 22 at 96.0 and 94.7 us, at the same edge, without ringing and with
    nothing moving but the bypass's own nodes. We have no cause for those two.
  * xmu 0.4 ran all four seeds but stopped the 1 ms ramp at slow_cold at
    948 us, during the ramp, in the replica's Q1 unit.
  * xmu 0.45 ran all five cases. Fix: the powerup bench integrates with the
    trapezoidal rule at xmu 0.45. Its figures are above.

  The stops move from seed to seed with the integration method, so another
  seed or corner may still stop at one of these edges.

- Dead start at the bypass edge. The signoff run of commit 75e22e0 gave no
  value for 2 of the 90 dead-start runs (typical seed 16 at 158 us and
  fast_hot seed 1), both stopped with a time step too small in the first Q2
  unit, under Gear. The same stop then moved to other seeds with each
  setting we tried: xmu 0.45 at reltol 1e-4 stopped fast_hot seeds 5 and
  26, and xmu 0.3 at reltol 1e-4 fast_hot seed 7 (signoff sim of deadstart
  over 30 seeds at the three corners). A second tran with Gear inside the
  deck, after a stop, ran seed 7 through, but ngspice has already reported
  the stop, and signoff rightly counts that run as failed, so the repeat
  was dropped. xmu 0.45 at the default reltol (1e-3) ran all five of those
  seeds, but stopped fast_hot seed 4 (signoff sim over the 90 seeds). Every
  stop so far fell on the bypass's latch edge, where the keeper (1u/1u) took
  the timer's 2.3 pF to vss in nanoseconds and the edge reached vdd through
  the timer capacitor. With the keeper at 1u/10u, which slows that edge
  about tenfold, the six seeds that had stopped under one setting or another
  all ran through (copies of their decks, xmu 0.45, default reltol), and
  the cell keeps it. The signoff run of commit 35db7b9 then stopped two
  other fast_hot seeds, 20 at 98 ns and 21 at its initial time point, long
  before the bypass acts. Seed 21 stops there under Gear and under xmu 0.3
  and 0.45 at reltol 1e-4 as well. This is not fixed: dead_start stays in
  signoff/pending, and the other 88 runs give 1.176 to 1.218 V against the
  row's 1.104 to 1.296 V. The deadstart bench keeps xmu 0.45 at the default
  reltol, which moves its mean over the last 20 us by well under 1 mV.

What was run and what was not
-----------------------------

Run at b929ecb: tempco, model, deadstart, loop, psrr, linestep and noise at
the three corners without mismatch, powerup at the three corners, and
``python3 -m pytest -q tests``. Run at 1a46b51 to 4ad1c7b: powerup at the
three corners over 30 seeds with Gear, xmu 0.4 and xmu 0.45, powerup at
fast_hot over 30 seeds with the plain trapezoidal rule, the model at the
three corners on a copy with the planted fault, and ``python3 -m pytest -q tests``.
Not run: deadstart over the 30 seeds at any corner since the replica, the
faults check of signoff (which plants all four faults), tempco, loop, psrr,
linestep and noise after the change of integration (their benches did not
change), the crossings and make tempco-seeds.

Supply rejection by block supply
================================

The supply split runs the reference with a series source of 0 V between the
supply and each block's supply pin, so every block sits at the same DC point
as in the psrr bench. One source at a time carries the AC drive, and the
other blocks stay on a quiet supply. The trim gate tied high at code 16
(trim4) has its own source. Since the circuit is linear about its operating
point, the block paths add up, as complex numbers, to the rejection of the
whole reference, which the same deck also prints.

We run it with ``make supply-split`` at slow_cold and typical. For each block
it prints the rejection (the ratio of supply to vref, in dB) and the phase of
vref against that block's supply, at 1 kHz and at the frequency where the
whole reference rejects least (the dip). The target fails when a corner's run
leaves out any block's figure.

The deck keeps its own copy of the top level, block for block. A new cell
needs its line in that copy with its supply pin on a split node, a series
source from vdd, and its name in the deck's list of blocks. Before it runs,
the target checks that the copy's instance lines equal those of the top level
once the split nodes are renamed to vdd and trim4, that no block of the copy
sits on the unsplit vdd, and that the sources and the list name the same
blocks. It then checks every listed block's figures.

The psrr bench also prints the lowest rejection from 10 Hz to 10 MHz
(psrr_min_db) and its frequency (psrr_min_khz), at 2.4 and 3.6 V.

Every figure below comes from ``signoff sim`` on 2026-12-26, with the blocks
as schematics and the core extracted, at code 16 and without mismatch unless
seeds are named. The split runs are ``make supply-split``, the psrr runs
``signoff sim signoff/cuarzo_ref.toml psrr --corner CORNER``, and the crossing
runs ``signoff sim benches/crossings.toml BENCH --corner CORNER --samples 0``.

Split before the change
-----------------------

=========  ==================  ==================  ==================  ==================
Block      slow_cold, 1 kHz    slow_cold, dip      typical, 1 kHz      typical, dip
           dB / deg            8.9 kHz, dB / deg   dB / deg            14.1 kHz, dB / deg
=========  ==================  ==================  ==================  ==================
core       35.1 / 74           23.3 / -12          38.3 / 81           22.6 / -13
amp        36.4 / -106         24.6 / 168          39.1 / -100         23.4 / 167
start-up   51.8 / 74           40.0 / -10          54.5 / 80           38.8 / -9
bias       58.6 / 71           46.7 / -6           64.7 / 66           49.0 / -5
trim       89.9 / -107         78.3 / 162          92.6 / -100         77.1 / 163
all        44.2                32.4                49.0                33.3
=========  ==================  ==================  ==================  ==================

The psrr bench gave the same picture at both supplies:

=========  ===============  ===================  ===============
Corner     1 kHz (dB)       Lowest (dB, kHz)     100 kHz (dB)
           2.4 / 3.6 V      2.4 / 3.6 V          2.4 / 3.6 V
=========  ===============  ===================  ===============
typical    49.0 / 49.0      33.3 / 33.3 at 14.1  45.9 / 45.8
slow_cold  44.2 / 44.3      32.4 / 32.6 at 8.9   50.9 / 50.8
fast_hot   56.9 / 55.6      36.0 / 34.6 at 25.1  42.4 / 41.2
=========  ===============  ===================  ===============

What the split shows
--------------------

The core and amplifier paths are both near 35 dB and within a few degrees of
opposite phase, and the core, start-up and bias paths all share one phase.
Each of the large paths is mostly one effect seen from two sides. The core's
loads and the start-up tap set ld1 and ld2, so their supply moves the
amplifier's input common mode while the amplifier's own supply stays still,
and the amplifier's pin does the reverse. What the two leave between them is
what the reference does when the whole supply moves, and it is that residual
which sets the rejection. A change judged on one path alone can therefore
mislead, and the sum is the figure to watch.

With the whole supply moving, the input common mode follows vdd, and the
tail, ncas and the cascode sources a1 and a2 follow it. The Miller capacitor
runs from out, which the loop holds still, to a1. The supply therefore drives
a current of about 2 pi f Cc times the ripple through it into one side of
the first stage. The loop treats that current as an input signal, so the error at vref
rises with frequency at 20 dB a decade until the filter takes over, which is
the slope the psrr curve shows from 10 Hz to the dip. A capacitor equal to
Cc from a2 to vss takes the same current on the mirror side and cancels it
(see the amplifier note).

Attempts
--------

The attempts ran ngspice on copies of the run decks that ``make
supply-split`` (slow_cold) and ``signoff sim benches/crossings.toml loop
--corner slow_hot_low --samples 0`` left on 2026-12-26, with only bgr_amp
changed. The committed cell was then run through signoff sim as above.
Margins are at slow_hot_low, which had the least margin of the corners and
crossings (60.7 degrees) before the change.

=====  ==========================================  ===========  ========  ===========
Try    Balance on a2                               1 kHz, sc    Dip, sc   Margin, shl
                                                   (dB)         (dB)      (deg)
=====  ==========================================  ===========  ========  ===========
1      1.2 pF to vss                               84.3         69.0      49.2
2      0.44, 0.60, 0.80 pF to vss                  48.2, 50.5,  36.5,     55.8, 54.2,
                                                   54.1         38.7,     52.4
                                                                42.4
3a     1.2 pF behind 1.04 Mohm                     65.4         46.1      64.5
3b     0.8 pF behind 1.04 Mohm                     56.5         44.3      62.8
3c     1.2 pF behind 2.08 Mohm                     59.9         41.4      63.0
=====  ==========================================  ===========  ========  ===========

- Try 1 cancels nearly all of the injection, but its capacitor on a2 puts a
  pole in the mirror path at a few times the crossover. The margin fell to
  49.2 degrees at slow_hot_low and 59.5 at fast_hot.
- Try 2 trades the two against each other, and no size met 50 dB at 1 kHz at
  slow_cold together with 55 degrees at slow_hot_low.
- Try 3 puts the capacitor behind a resistor. Below about 130 kHz the branch
  is the capacitor, so the balance holds at 1 kHz and at the dip. At the
  crossover a2 sees mostly the resistor, which is several times 1/gm of XM4,
  so the mirror path keeps its phase. The margin rose. 3a is the committed
  cell (seven 1u x 100u rhigh units and a 28u x 28u MIM, like XCC). A larger
  resistor (3c) moves the branch's corner towards the dip, and a smaller
  capacitor (3b) leaves part of the injection.

In the same copies, 3a gave 76.9 degrees at fast_hot (70.5 before) and
75.3 dB at 1 kHz there.

Split after the change
----------------------

=========  ==================  ==================  ==================  ==================
Block      slow_cold, 1 kHz    slow_cold, dip      typical, 1 kHz      typical, dip
           dB / deg            28.2 kHz, dB / deg  dB / deg            44.7 kHz, dB / deg
=========  ==================  ==================  ==================  ==================
core       38.3 / 75           30.9 / -76          40.9 / 81           29.7 / -79
amp        36.4 / -106         29.3 / 98           39.1 / -100         28.0 / 97
start-up   51.8 / 74           44.8 / -75          54.5 / 80           43.5 / -75
bias       85.6 / -16          57.2 / -12          76.2 / -37          58.9 / -2
trim       89.9 / -107         84.5 / 80           92.6 / -100         83.2 / 84
all        64.9                46.0                69.1                46.7
=========  ==================  ==================  ==================  ==================

The core path lost 3.2 dB at slow_cold and the amplifier path did not move,
yet the sum rose by 20.7 dB. The core and start-up paths together now match
the amplifier's within a few tenths of a dB at opposite phase. The bias path
fell by 27 dB at slow_cold, because ncas and the tail, which it drives,
reached out through the same Miller capacitor.

Results after the change
------------------------

=========  ===============  ===================  ===============
Corner     1 kHz (dB)       Lowest (dB, kHz)     100 kHz (dB)
           2.4 / 3.6 V      2.4 / 3.6 V          2.4 / 3.6 V
=========  ===============  ===================  ===============
typical    68.8 / 69.1      46.7 at 44.7 / 46.7  48.9 / 48.8
                            at 44.7
slow_cold  64.9 / 65.1      46.0 / 46.1 at 28.2  52.2 / 52.0
fast_hot   66.3 / 74.8      45.4 at 31.6 / 47.8  47.6 / 47.9
                            at 79.4
=========  ===============  ===================  ===============

At the crossings the psrr bench gave 59.2 / 75.0 dB at 1 kHz at slow_hot_low
(lowest 40.4 dB at 25.1 kHz, 2.4 V) and 64.8 / 64.9 dB at fast_cold_high
(lowest 45.8 dB at 28.2 kHz). The bench sets the supply itself, so
fast_hot_low and slow_cold_high repeat fast_hot and slow_cold exactly.

At slow_hot_low and 2.4 V the change gained only 0.8 dB (58.4 dB before, from
the same copies of the run deck of ``signoff sim benches/supply_split.toml
supply_split --corner slow_hot_low --samples 0``). There the split gives the
core path 44.3 dB before and 46.6 dB after, and the amplifier path 43.7 dB
both times, so once the Miller capacitor's share is gone the core path no
longer matches the amplifier's. This is the crossing where the core's
cascodes keep the least VDS (see the crossings note). We did not pursue it,
since the figure keeps 9 dB over the 50 dB aim.

Over four mismatch seeds (``signoff sim benches/supply_split.toml psrr
--corner CORNER --samples 4``) the rejection at 1 kHz was 63.7 to 66.1 dB at
slow_cold and 67.9 to 69.7 dB at typical, over both supplies, and the lowest
rejection 45.5 to 45.9 dB and 46.3 to 46.5 dB. At fast_hot only
one of the eight runs found an operating point for its AC analysis (74.9 dB,
seed 3 at 3.6 V). Seed 1 at 2.4 V fails the same way with the amplifier
before the change, so this is the Newton failure with mismatched arrays at
125 C that the tempco runs over the seeds also meet, and not the new branch.
The bench now prints no figure in that case.

The other figures of the reference, before and after, at the three corners
(``signoff sim signoff/cuarzo_ref.toml BENCH --corner CORNER --samples 0``):

======================================  =====================  =====================
Figure                                  Before                 After
                                        ty / sc / fh           ty / sc / fh
======================================  =====================  =====================
Phase margin (deg)                      93.5 / 105.5 / 70.5    96.9 / 103.2 / 77.2
Phase margin with 10 pF at vref (deg)   93.5 / 105.5 / 70.5    96.9 / 103.2 / 77.2
Crossover (kHz)                         354 / 178 / 700        277 / 138 / 588
Loop gain at 1 kHz (dB)                 47.2 / 42.0 / 54.0     47.2 / 42.0 / 54.0
Settling after the 10 us ramp (us)      103.2 / 162.1 / 58.6   103.8 / 163.2 / 58.1
Overshoot at power-up (%)               0 / 0.0002 / 0         0 / 0.0002 / 0
Supply current (uA)                     3.45 / 1.91 / 7.44     3.45 / 1.91 / 7.44
Line step up / down (mV)                24.4 / 45.6,           6.8 / 19.5,
                                        28.7 / 27.8,           9.5 / 25.3,
                                        18.7 / 25.9            4.7 / 9.4
Noise, 10 Hz to 100 kHz (uVrms)         69.0 / 60.7 / 79.4     69.1 / 60.8 / 79.5
Vref after a dead start (V)             1.1995 / 1.2012 /      1.1995 / 1.2012 /
                                        1.2018                 1.2018
======================================  =====================  =====================

- The margin at slow_hot_low went from 60.7 to 64.8 degrees, and the other
  crossings gave 71.4 (fast_hot_low), 103.8 (fast_cold_high) and 104.1
  degrees (slow_cold_high).
- The crossover fell by about a fifth, because at the crossover the branch
  takes part of the mirror side's signal current. The loop gain at 1 kHz is
  set on the integrator slope below it and did not move. The plan held the
  crossover at slow_cold at 160 kHz or more for the sake of the rejection at
  1 kHz, which no longer rests on it.
- The line steps fell because a supply step moves a1 through the Miller
  capacitor in the same way.
- The settling after the 10 us ramp grew by 1.1 us at slow_cold and by 2.6
  and 2.2 us at fast_cold_high and slow_cold_high (157.6 and 158.2 us before,
  160.2 and 160.4 us after, ``signoff sim benches/crossings.toml powerup``
  and the same run deck with the earlier amplifier), most likely because of the
  lower crossover. At the hot crossings it was 62.9 and 63.5 us after.
- Over the 30 seeds (``signoff sim signoff/cuarzo_ref.toml BENCH --corner
  CORNER --samples 30``) the supply current at fast_hot was 7.08 to 7.53 uA.
  The overshoot stayed at 0% at typical and fast_hot and under 0.0003% at
  slow_cold, and the dead start ended at 1.1778 to 1.2130 V at typical, 1.1825
  to 1.2124 V at slow_cold and 1.1755 to 1.2215 V at fast_hot.

Failures on the way
-------------------

- Tries 1 and 2 above. A balance capacitor straight on a2 costs the margin
  at the hot corners, and the series resistor of try 3 fixes it.
- At fast_hot with mismatch, one psrr run printed a lowest rejection of
  -1.7 dB. Its AC analysis had found no operating point of its own, and
  ngspice had stayed on the plot of the op before it. Both decks now check
  that vref is a sweep before they print, and stop with an error otherwise.

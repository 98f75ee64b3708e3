Loop stability
==============

The loop bench breaks the loop at the base node with Tian's probe: a series
source between the divider tap and the core's bases, and a shunt current
source on the tap side, driven in turn. Both sides keep their real
impedances, so the base-node pole stays in the loop. The loop gain is
T = (Tv Ti - 1) / (Tv + Ti + 2), with Tv = -v(tap) / v(base) from the voltage
run and Ti = (1 - i) / i from the current through the series source in the
current run. We checked the formula on a behavioural two-pole loop, where it
matched the closed form to 2e-9.

Phase margin at fast_hot
------------------------

The first amplifier (0.66 pF Miller capacitor, 0.60 pF on ld2) gave 55.9,
65.2 and 42.8 degrees at typical, slow_cold and fast_hot, with crossovers of
313, 196 and 545 kHz, so the row missed at fast_hot. We stepped the two
capacitors at the three corners (schematic, loop bench):

==============================  =========  ===========  =========  ==============
Miller / ld2 capacitor          typical    slow_cold    fast_hot   fc at slow_cold
==============================  =========  ===========  =========  ==============
0.66 pF / 0.60 pF (first cut)   55.9       65.2         42.8       196 kHz
0.86 pF / 1.35 pF (now)          73.4       80.4         62.2       166 kHz
1.09 pF / 1.35 pF                79.5       85.7         68.9       138 kHz
1.35 pF / 0.60 pF               79.4       85.9         68.2       113 kHz
==============================  =========  ===========  =========  ==============

We kept 0.86 pF and 1.35 pF, which holds the crossover at slow_cold above the
160 kHz the plan sets for supply rejection. PSRR at 1 kHz is now 46.7 dB at
slow_cold and 2.4 V (signoff sim psrr).

The leakage dummies added later put the collector capacitance of 168 more
units on c1. With them the phase margin is 90.1, 98.3 and 73.9 degrees and the
crossover 358, 203 and 681 kHz at typical, slow_cold and fast_hot (signoff
run). PSRR at 1 kHz is 46.7 dB at slow_cold and 2.4 V.

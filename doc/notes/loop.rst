Loop stability
==============

The loop bench breaks the loop at the base node with Tian's probe: a series
source between the divider tap and the core's bases, and a shunt current
source on the tap side, driven in turn. Both sides keep their real
impedances, so the base-node pole stays in the loop. The loop gain is
T = (Tv Ti - 1) / (Tv + Ti + 2), with Tv = -v(tap) / v(base) from the voltage
run and Ti = (1 - i) / i from the current through the series source in the
current run.

Phase margin at fast_hot
------------------------

The first amplifier (0.66 pF Miller capacitor, 0.60 pF on ld2) missed the row
at fast_hot, and more Miller and ld2 capacitance (0.86 pF and 1.35 pF) brought
it back while holding the crossover at slow_cold above 160 kHz, which the
supply rejection needs.

The repairs at the pin changed the loop in three ways (see the output-stage
note). The pull-up limit XM11 puts its gate area on ld2, which replaces the
1.35 pF lead capacitor, and it adds a path from ld2 to out that moves the
crossover up at fast_hot. The Miller capacitor is now 1.2 pF, which also holds
the margin at the slow_hot_low crossing. The pin filter sits outside the loop,
so capacitance at vref no longer reaches it.

==============  ==========  ===========  ===========  ================
Corner          Margin      Margin with  Crossover    Loop gain at
                (deg)       10 pF (deg)  (kHz)        1 kHz (dB)
==============  ==========  ===========  ===========  ================
typical         93.5        93.5         354          47.2
slow_cold       105.5       105.5        178          42.0
fast_hot        70.5        70.5         700          54.0
==============  ==========  ===========  ===========  ================

Figures are from the signoff run of signoff/cuarzo_ref.toml with --release of
2026-12-26, extracted core. The schematic gave 92.2, 105.1 and 69.5 degrees
in the signoff run of 2026-12-25.

Amplifier and bias headroom
===========================

The amplifier's input pair sits on ld1 and ld2, which follow the supply at
about one VSG below vdd. Its cascodes therefore cannot share vcas with the
core: vcas is one VGS above the base voltage, near 2 V, and at 3.6 V it would
hold the pair's drains about 1.7 V below their gates, deep in triode. The
amplifier's cascodes have their own gate, ncas, which a long diode (XM5,
0.5 um by 16 um) holds one VGS above the tail. The pair keeps the difference
between that diode and the cascodes' VGS as its VDS, at every supply.

Headroom
--------

The psrr bench prints these voltages at its operating point (signoff run of
signoff/cuarzo_ref.toml with --release of 2026-12-26, extracted core, code
16). All are in volts. The second-stage VSD counts from vdd to out, across
the pull-up limit XM11 and XM8 together.

==========  ======  =========  ===========  ======  ============  ========  ==========  ========
Corner      vdd     Pair VDS   Amp casc.    Tail    Core casc.    vcas tap  2nd stage   Limiter
                               VDS          VDS     VDS           VSD       VSD         VSD
==========  ======  =========  ===========  ======  ============  ========  ==========  ========
typical     2.4     0.189      0.535        0.631   0.270         0.364     1.200       0.013
typical     3.6     0.205      0.740        1.606   1.460         1.560     2.401       0.013
slow_cold   2.4     0.157      0.636        0.575   0.286         0.309     1.199       0.010
slow_cold   3.6     0.173      0.845        1.547   1.478         1.505     2.399       0.010
fast_hot    2.4     0.262      0.360        0.614   0.147         0.401     1.198       0.018
fast_hot    3.6     0.279      0.566        1.585   1.322         1.590     2.398       0.018
==========  ======  =========  ===========  ======  ============  ========  ==========  ========

- The pair keeps 0.16 to 0.28 V of VDS at both supplies, about eight thermal
  voltages at -40 C, so it stays out of triode at 3.6 V.
- The pull-up limit drops 10 to 18 mV in regulation. It sits deep in triode
  and limits only while the core current is low.
- The core's cascodes have only 0.15 V at fast_hot process and 2.4 V, and
  0.082 V at the slow_hot_low crossing (see the crossings note).
- The vcas tap keeps 0.31 V at slow_cold and 2.4 V.

The base current into the core, read through the loop bench's probe source,
is 4.33 nA at typical, 2.52 nA at slow_cold and 7.29 nA at fast_hot (signoff
run, loop).

Common-mode balance
-------------------

The input common mode sits one VSG of the core loads below vdd, so it follows
the supply, and the cascode gate ncas, the tail and the cascode sources a1
and a2 follow it. The Miller capacitor XCC runs from out to a1, so a supply
ripple moves charge through XCC into the first stage while out stays still.
That current reaches x1 on one side of the mirror only, and the loop reads
it as an input signal that rises with frequency. It set the supply rejection
at 1 kHz (see the supply-split note).

XCB, a MIM capacitor equal to XCC, takes the same current from a2 to vss, and
the mirror cancels the two at x1. A capacitor on a2 alone would put a pole
in the mirror path near the crossover, so it sits behind 1.04 Mohm of rhigh.
Above about 130 kHz a2 then sees the resistor, several times 1/gm of XM4,
and the phase margin rises instead of falling. Both capacitors are MIM of the
same size, so the balance holds at every cap corner. The branch carries no DC
current, and the output noise moved by 0.1 uVrms at most. The supply-split
note has the figures.

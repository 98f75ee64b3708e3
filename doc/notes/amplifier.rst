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

The psrr bench prints these voltages at its operating point (signoff run,
schematic, code 16). All are in volts.

==========  ======  =========  ===========  ======  ============  ========  ==========
Corner      vdd     Pair VDS   Amp casc.    Tail    Core casc.    vcas tap  2nd stage
                               VDS          VDS     VDS           VSD       VSD
==========  ======  =========  ===========  ======  ============  ========  ==========
typical     2.4     0.190      0.534        0.629   0.267         0.363     1.200
typical     3.6     0.206      0.739        1.604   1.458         1.559     2.401
slow_cold   2.4     0.158      0.636        0.573   0.284         0.308     1.199
slow_cold   3.6     0.174      0.844        1.545   1.476         1.504     2.399
fast_hot    2.4     0.262      0.359        0.612   0.145         0.400     1.198
fast_hot    3.6     0.280      0.565        1.582   1.318         1.589     2.398
==========  ======  =========  ===========  ======  ============  ========  ==========

- The pair keeps 0.16 to 0.28 V of VDS at both supplies, about eight thermal
  voltages at -40 C, so it stays out of triode at 3.6 V.
- The core's cascodes have only 0.14 V at fast_hot process and 2.4 V, a
  crossing that the sign-off corners do not reach. That is about four thermal
  voltages at 125 C, at the edge of saturation, and goes on the list of
  crossing runs.
- The vcas tap keeps 0.31 V at slow_cold and 2.4 V.

The base current into the core, read through the loop bench's probe source,
is 4.33 nA at typical, 2.52 nA at slow_cold and 7.29 nA at fast_hot (signoff
run, loop).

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

The psrr bench prints these voltages at its operating point (signoff sim
psrr, schematic, code 16). All are in volts.

==========  ======  =========  ===========  ======  ============  ========  ==========
Corner      vdd     Pair VDS   Amp casc.    Tail    Core casc.    vcas tap  2nd stage
                               VDS          VDS     VDS           VSD       VSD
==========  ======  =========  ===========  ======  ============  ========  ==========
typical     2.4     0.190      0.534        0.629   0.267         0.363     1.200
typical     3.6     0.206      0.739        1.604   1.458         1.559     2.400
slow_cold   2.4     0.158      0.636        0.573   0.284         0.308     1.198
slow_cold   3.6     0.174      0.844        1.545   1.475         1.504     2.398
fast_hot    2.4     0.263      0.358        0.611   0.141         0.396     1.193
fast_hot    3.6     0.280      0.565        1.581   1.313         1.583     2.393
==========  ======  =========  ===========  ======  ============  ========  ==========

- The pair keeps 0.16 to 0.28 V of VDS at both supplies, about eight thermal
  voltages at -40 C, so it stays out of triode at 3.6 V.
- The core's cascodes have only 0.14 V at fast_hot process and 2.4 V, a
  crossing that the sign-off corners do not reach. That is about four thermal
  voltages at 125 C, at the edge of saturation, and goes on the list of
  crossing runs.
- The vcas tap keeps 0.31 V at slow_cold and 2.4 V.

The base current into the core, read through the loop bench's probe source,
is 4.33 nA at typical, 2.52 nA at slow_cold and 7.33 nA at fast_hot (signoff
sim loop).

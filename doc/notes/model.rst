Error model
===========

The error model (cuarzo/model.py) writes Vref the way the circuit makes it.
Q2's emitter current through R1 sets dVBE, both emitter currents through R2
lift the emitters, and the amplifier holds the two load currents in the ratio
that its offset and the load pair allow::

    VBE1 = VBE2 + IE2 R1
    Vb   = VBE1 + (IE1 + IE2) R2
    IL1  = IC1 + 168 Idummy,   IL2 = IC2
    IL1  = (1 + load_ratio) Iload(VSG2 - Vos),   IL2 = Iload(VSG2)
    IER1 = IER2 = sink IL2,   IR = 24 mirror (IBR1 + IBR2)
    Vref = Vb + (Vb / Rb + IB1 + IB2 - IR) Ra(code)

The last two lines are the base-current replica (bgr_replica). Each of its
two emitter sinks runs from nbias, which copies IL2, and feeds one Q1 unit or
eight Q2 units, whose base current comes through the mirror diode and returns
24 times into the tap. The sink's ratio to IL2 and the mirror's gain for one
output finger come from a run of the cell's own devices at each temperature,
and their spreads from ten mismatch decks at seeds 111 to 120. Each part also
draws the nine replica units' areas.

The unit counts (24, 192 and 168 npn13G2, 6 and 24 units of R1 and R2, 123
units of Rb, 5 of Ra0 and the 1, 2, 4, 8 and 16 unit segments) are the
design's constants in the model. A shorted segment counts as the segment in
parallel with its switch. For one part and one temperature the model solves
the single unknown VBE2 by bisection, between 0.2 nA and 200 nA in a Q2 unit,
so the zero-current state below that range is never taken.

Device behaviour
----------------

Every figure of device behaviour comes from simulations that the model bench
runs at the same corner, through signoff's header and netlist:

- benches/model/devices.sp sweeps one npn13G2 unit from 0.1 to 1.0 V of VBE
  in 1 mV steps at 35 temperatures (-40 to 125 C in 5 C steps, and 27 C).
  The collector sits 70 mV above the base and 1.1 V above the substrate, as
  in the core. It records the emitter, collector and base currents and the
  substrate current. A dummy unit's collector leakage, the two rhigh unit
  sizes, a trim switch's on-resistance and one core load's current against
  VSG come from the same deck.
- benches/model/amplifier.sp runs bgr_amp with bgr_bias at the branch current
  and base voltage that the model solved, with a servo that holds the output at
  1.2 V. v(inp) - v(ld) is the amplifier's systematic offset at each
  temperature.
- The mismatch run puts ten copies of the amplifier with its bias, ten core
  load pairs, twenty npn13G2 units and twenty units of each rhigh size into
  one deck, with the kit's mismatch sections, and runs ten such decks at seeds
  101 to 110. It gives the spread of each block.
- The whole circuit is the tempco bench as it stands (code 16, extracted core)
  over -40 to 125 C.

The model uses the Gummel table directly, so the temperature behaviour of
VBE (TNF) is whatever the kit's VBIC card gives. Interpolation is in the log
of the emitter current, and the collector and base currents are taken as ratios
to it.

Agreement with the transistors
------------------------------

signoff run of cuarzo_ref with --release of 2026-12-26, model bench,
extracted core with the other blocks as schematics (signoff sim of the model
bench the same day gave the same figures):

=========  ==============  ============  ===================
Corner     Largest error   Vref at the   Systematic offset
           over -40 to     corner's      at the corner's
           125 C (mV)      temp. (V)     temp. (uV)
=========  ==============  ============  ===================
typical    0.045           1.1995        -28.7
slow_cold  0.047           1.2013        -13.1
fast_hot   0.054           1.2018        -89.0
=========  ==============  ============  ===================

The model and the transistors agree to about a fortieth of the 2 mV that the
specification allows. The error grows slowly towards 125 C at each corner.

The four terms that the first budget left outside the equation are inside it
here. ``make budget`` prints their share of Vref at code 16 as the difference
between the model with and without each term. On the same runs at typical:

===================================  =======  =======  =======
Term (mV)                            -40 C    27 C     125 C
===================================  =======  =======  =======
Base current through Ra              1.56     3.05     5.47
Collector leakage after the dummies  -0.23    -0.21    -0.35
Trim switch on-resistance            0.36     0.44     0.61
Amplifier systematic offset          0.05     0.08     0.17
===================================  =======  =======  =======

The planted fault ra0_unit_dropped leaves one unit of Ra0 out of bgr_trim.
In the same release run the model bench on the patched copy disagreed with
the transistors by 8.51 to 8.81 mV over the three corners, so the fault was
caught on model_agreement.

Failures met while building it
------------------------------

- **Noise in dVBE.** With the default tolerances the Gummel points are solved
  to 0.1% of their current, which puts up to 26 uV of noise on VBE. The noise
  showed as steps of 0.2 to 0.4 mV in the model's Vref between neighbouring
  temperatures at the cold end. The devices deck now runs with reltol=1e-6,
  abstol=1e-15 and vntol=1e-9. An abstol of 1e-18 was tried first. It made the
  -40 C sweep useless, with every second point repeated, so it was dropped.
- **Base current read as a difference.** The first deck took the base current
  as the base source's current less the collector current. Gmin left behind by
  a failed gmin stepping moved that difference by several percent between
  temperatures. The collector is now fed from its own source through a
  controlled source that follows the base, so the base source carries the base
  current alone.
- **One large mismatch deck.** A single deck with a hundred amplifiers ran for
  over 11 minutes without finishing, where ten copies take 3 s. The mismatch
  run is now ten decks of ten copies, each at its own seed.

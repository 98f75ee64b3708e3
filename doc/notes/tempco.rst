Temperature coefficient at slow_cold
====================================

The first circuit met the tempco row at typical (48.4 ppm/C) and fast_hot
(37.0 ppm/C) and missed it at slow_cold, where the box method gave 77.8 ppm/C
against 60 (signoff run, schematic, code 16). With the leakage dummies of the
fourth attempt below the row is met. On the circuit with the pin filter the
bench gives 17.0, 38.6 and 13.3 ppm/C at typical, slow_cold and fast_hot
(signoff run with --release of 2026-12-26, extracted core). The attempts below ran on the first
circuit.

What we know
------------

- The core alone with ideal closure gave 41.6 ppm/C of base voltage at
  slow_cold with R2:R1 = 24:6 (make directed-ratio, before the dummies). 24 units is the best
  whole count at every corner, and one unit moves the coefficient by about
  60 ppm/C, so the ratio cannot be tuned further with these units.
- In the whole circuit, vref at slow_cold rises by 37 uV/C up to 80 C and then
  turns up, by about 5 mV from 95 to 125 C. The base voltage of the core
  alone rises by 5 mV from 27 to 125 C as well (make directed-ratio, before
  the dummies).
- The cause is the collector-substrate leakage of the arrays, which scales
  with the unit count, so the 192 units of Q2 leak about eight times as much
  as the 24 of Q1. The loads carry equal currents, so the difference comes
  out of Q2's collector and unbalances the branches.

Attempts
--------

1. Narrowing the trim switches to rule out their junction leakage: the upturn
   stayed, so the switches are not the cause.
2. 168 off npn13G2 units with their collectors on c1 and base and emitter on
   c1 as well, so that c1 carries the same collector-substrate leakage as c2:
   signoff sim tempco gave 38.5 ppm/C at slow_cold and 16.9 ppm/C at
   typical. The operating point of the psrr bench then failed at typical,
   because ngspice starts every npn from a forward base-emitter voltage,
   which these shorted units are far from.
3. The same 168 units with base and emitter on vss: the psrr bench at
   typical then ran (51.6 dB), but the operating point failed again at
   fast_hot and at typical with a nodeset that also held the core's internal
   nodes, while the same decks without the units converged directly.

4. The same 168 units with base and emitter on vss, and the operating-point
   benches set the units' off flag (alter @q...[off]) after every reset, so
   Newton starts their junctions at 0 V. Every bench then ran at every
   corner, the 30 seeds of powerup included, and the row is met. The units'
   collector capacitance on c1 also raised the phase margin (see the loop
   note).

With the dummies the core alone gives 4.4, 2.4 and 1.4 ppm/C of base
voltage (make directed-ratio), so most of the remaining 38.5 ppm/C of vref at
slow_cold comes from outside the core, such as the base current through Ra,
which rises with temperature.

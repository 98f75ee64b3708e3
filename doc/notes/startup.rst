Start-up
========

The start-up injector pulls current from the ld2 diode only, as the plan
asks, and its gate is taken to its source by an inverter once the core runs.
Two things differ from the plan.

Sense from the ld1 load
-----------------------

The plan compares a sink mirrored from the core current with a weak pull-up.
The only place where the core current is available as a gate voltage at
start-up is a load diode, and ld2 also carries the injected current, so a
mirror of ld2 would switch the injector off on its own injection. We take the
sense current from a PMOS tap on ld1 (a 1:1 copy of I1) and compare it with a
pull-down. Sense is low while the core is off, the inverter holds the
injector gate high, and once I1 wins the gate goes to vss.

Pull-down
---------

- First cut: eight 0.3 um by 200 um NMOS in series with their gates on vdd,
  about 50 nA at typical. During the supply ramp the model pushed the floating
  nodes inside the stack to 5 to 7 V, which stopped the power-up transient on
  several seeds. The tap's leakage also beat this pull-down near 1.2 V of
  supply, so the injector was switched off early in the ramp and the core
  only started later, settling in 43 to 50 us.
- Now: one NMOS (1 um by 8 um) on nbias, a copy of the 0.1 uA bias diode.
  nbias follows the ld2 current, so while the injector pulls on ld2 the
  pull-down is on as well. Once the core runs, the tap carries I1 and the
  pull-down a tenth of I2 by the ratio of the mirrors, so the margin is set by
  geometry and not by the corner. The crossings have not been simulated yet.
- A 0.15 pF MIM capacitor holds sense low through the ramp.

With these changes the power-up settles in 13.7 us at typical, 13.1 us at
slow_cold and 18.1 us at fast_hot (signoff run, powerup, schematic), and the
injector current at 400 us is 1.5e-7 nA, 1.4e-11 nA and 4.3e-4 nA.

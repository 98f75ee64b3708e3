Temperature coefficient at slow_cold
====================================

The tempco row is met at typical (48.4 ppm/C) and fast_hot (37.0 ppm/C) and
missed at slow_cold, where the box method gives 77.8 ppm/C against 60
(signoff run, schematic, code 16).

What we know
------------

- The core alone with ideal closure gives 41.6 ppm/C of base voltage at
  slow_cold with R2:R1 = 24:6 (make directed-ratio), so the core's own
  curvature uses most of the limit there. 24 units is the best whole count
  at every corner, and one unit moves the coefficient by about 60 ppm/C, so
  the ratio cannot be tuned further with these units.
- In the whole circuit, vref at slow_cold rises by 37 uV/C up to 80 C and then
  turns up steeply, by about 5 mV from 95 to 125 C. The base node follows it,
  so the rise is in the core's balance and not in the divider.
- fast_hot shows the same upturn on a smaller scale (1.2019 V at 100 C,
  1.2049 V at 120 C).

Attempts
--------

1. Narrowing the trim switches to rule out their junction leakage: the upturn
   stayed the same, so the switches are not the cause.
2. Balancing the collector-substrate leakage of the 192-unit Q2 array with
   168 off npn13G2 units on c1, which the plan estimates at about 2 mV at
   125 C: both hook-ups tried (base and emitter on vss, and on the emitter
   node) stopped the power-up transient at the new units, so no figure came
   out. Not concluded.

Next
----

- Find the current that makes the emitter node rise faster than PTAT above
  95 C, with the array split into its leakage and base-current parts.
- The curvature correction the specification names as later work would also
  take most of the core's own 41.6 ppm/C.

Supply events
=============

``make ramps`` runs the power-up bench with supply ramps of 1 us, 100 us,
1 ms and 10 ms, and with a return from a 20 us brown-out to 1.0 V (1 us
edges), at the three sign-off corners and the four crossings, without
mismatch. Each case is one ``signoff sim benches/ramps.toml powerup`` with
``--at``. Overshoot is the highest vref after the event against the settled
value. Settling counts from the start of the ramp or of the return edge, so
it includes the ramp itself. The startup row is written for the 10 us ramp
and does not apply to these runs.

Figures are from make ramps of 2026-12-26 at commit acdb0ea (JOBS=2, 35 runs
in 454 s), benches/ramps.toml, code 16, on the extracted core with the other
blocks as schematics.

Overshoot at the pin, in percent:

==============  ========  ========  ========  ========  =========
Corner          1 us      100 us    1 ms      10 ms     Brown-out
==============  ========  ========  ========  ========  =========
typical         0         0         0.14      0.03      0
slow_cold       0.0002    0.0001    18.3      18.0      0.0001
fast_hot        0         0.38      0.08      0.02      0
fast_cold_high  0.0002    0         0.30      1.22      0
slow_cold_high  0.0002    0.0001    13.0      19.2      0.0001
fast_hot_low    0         0         0.04      0.01      0
slow_hot_low    0         0         0.03      0.01      0
==============  ========  ========  ========  ========  =========

Settling within 1%, in us:

==============  ========  ========  ========  ========  =========
Corner          1 us      100 us    1 ms      10 ms     Brown-out
==============  ========  ========  ========  ========  =========
typical         97        138       570       5378      73
slow_cold       155       215       726       6514      101
fast_hot        53        87        559       5439      43
fast_cold_high  149       187       485       3843      92
slow_cold_high  150       191       503       4395      94
fast_hot_low    58        111       830       8152      40
slow_hot_low    61        117       883       8687      39
==============  ========  ========  ========  ========  =========

Every run ends with the injector off (under 5e-4 nA) and vref within 0.1 mV
of its value after the 10 us ramp.

The figures on the extracted core are within 0.3 points of overshoot and 10
us of settling of the earlier run on the schematic, before the core was
drawn. The largest moves are at the 1 ms and 10 ms ramps, and none of them
changes a finding.

Before the repairs at the pin the 1 us ramps reached 2.0 to 3.6 V at the
pin, and the brown-out returns 1.3 to 2.9 V (make ramps on the first
circuit, 2026-12-25).

Slow ramps at the cold corners
------------------------------

With a 1 ms or 10 ms ramp at slow_cold and slow_cold_high, vref rises to
1.36 to 1.43 V (13.0 to 19.2%) before it settles. The worst case is the
10 ms ramp at slow_cold_high (1.432 V). The runs on the schematic showed the
same (13 to 19%), and so did the circuit before the repairs (19 to 28%).

On a ramp this slow the filter does nothing, and vref follows the circuit's
DC state while the supply is still below the 2.4 V minimum. There the cold,
slow core has too little headroom, and the loop holds out high. The fix
would be a supply monitor that holds vref low below the operating range. It
is not built, and the case is open in signoff/pending.

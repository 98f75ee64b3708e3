Supply events
=============

Below about 1.8 V of supply the cold, slow core has no headroom. Its
branches stop following the base, and the loop drives the base and out
high, so a slow supply ramp used to take vref 13 to 19% above its final
value at slow_cold and slow_cold_high (DR23). A clamp on out cannot serve,
because the final value spans 1.065 to 1.328 V over the codes and nothing
stable exists to clamp against while the reference starts (DR31). The
under-voltage hold (bgr_hold) therefore keeps out at vss until the supply
has passed a release level, and lets the loop start from there.

Under-voltage hold
------------------

The hold compares two currents that both come from the supply through long
PMOS devices with their gates on vss:

- the sensing string has a diode (XPD) on top, so it starts one VSG later
  and then rises faster with the supply, and an NMOS diode (XSD) at its foot;
- the reference string feeds det directly, and XGN, twelve times XSD, pulls
  det down against it.

Below the release level the reference string wins and det is high, so ready
is low and XHOLD holds out within tens of mV of vss. Above it XGN wins, det
falls, ready rises and out is released. While the reference starts with out
held, the amplifier's second stage pulls against XHOLD through its limiter,
and the start-up injector stays on. These currents flow only while the hold
is on.

The long devices need tens of us to form their channels at a few nA, and
while they do they draw charge out of the node below them. While the hold
is on, PMOS switches bypass the long devices and a wide diode (XPDF) joins
XPD, so both strings run fast and set the release level. Once ready is
high, the long devices are in series again. They cut the current to about
60 nA at fast_hot and set the falling level, which gives the hysteresis. A
50 fF MIM from det to vdd makes the hold start on at a fast ramp, and a
short, wide NMOS from sense to vss leaks only when hot, which lifts the
levels at the fast hot corners.

======  ==========  ======================================================
Port    Direction   Function
======  ==========  ======================================================
vdd     supply      the reference's supply
vss     ground      return
out     output      amplifier output (top of the trim divider), held at
                    vss while ready is low
ready   output      rail-to-rail logic, low while the hold is on, high once
                    released
======  ==========  ======================================================

The devices take about 650 um2 of gate area and a 36 um2 MIM. There is no
resistor.

Levels
------

The levels are read on a slow triangle of the supply (10 ms up to the
corner's supply, 10 ms down), with the hold alone and out pulled towards
1.2 V through 200 kohm, by ``signoff sim benches/hold.toml hold_levels
--corner CORNERS --samples 30`` at the three sign-off corners and the four
crossings (schematic, 2026-12-26). The table gives the range over the 30
seeds. The current is that of the hold at the corner's supply once
released.

==============  ================  ================  =================
Corner          Release (V)       Falling (V)       Released hold (nA)
==============  ================  ================  =================
typical         1.83 to 1.92      1.55 to 1.63      45.2 to 46.7
slow_cold       2.21 to 2.30      1.93 to 2.01      25.5 to 26.4
fast_hot        1.27 to 1.38      1.21 to 1.30      60.1 to 61.9
fast_cold_high  1.88 to 1.95      1.61 to 1.69      96.1 to 98.8
slow_cold_high  2.21 to 2.29      1.91 to 2.00      80.6 to 82.9
fast_hot_low    1.26 to 1.37      1.23 to 1.32      22.3 to 23.1
slow_hot_low    1.57 to 1.64      1.23 to 1.31      17.6 to 18.2
==============  ================  ================  =================

The release comes before the supply reaches 2.4 V at every corner and seed,
and the falling level stays below 2.1 V, so a step from 3.6 V to 2.4 V does
not trip the hold. The line_step row reads 45.6 mV at typical against
45.7 mV before the hold (signoff sim on the crossings, 2026-12-26, schematic
blocks with the extracted core).

The release level falls with temperature, as the headroom the core needs
does. It meets the plan's range of 1.9 V to 2.4 V at slow_cold and
slow_cold_high, and at fast_cold_high within 0.02 V. It lies up to 0.07 V
below 1.9 V at typical and at 1.26 to 1.64 V at the hot corners, where no
ramp overshot even without the hold (0.4% at most). Every MOS threshold in
the kit falls by about 1.5 mV/K, so a level built from them spreads by a
factor of about 1.7 between slow_cold and fast_hot. A flat level would need
a reference that the hold does not have while the core is off.

Ramps and brown-outs
--------------------

``make ramps`` runs the power-up bench with supply ramps of 1 us, 100 us,
1 ms and 10 ms, and with a return from a 20 us brown-out to 1.0 V (1 us
edges), at codes 0, 16 and 31 on the bare pin and at code 16 with 10 pF at
the pin, at the three sign-off corners and the four crossings, without
mismatch. Each case is one ``signoff sim benches/ramps.toml powerup`` with
``--at``. Overshoot is the highest vref after the event against its value
390 us after the ramp or the return. Settling counts from the start of the
ramp or of the return edge, so it includes the ramp itself. The startup row
is written for the 10 us ramp at a bare pin and does not apply to these
runs.

The figures are from ``python3 -m cuarzo.ramps --jobs 3`` of 2026-12-26 on
commit 1ecde31, the circuit with the hold (its weak second inverter
included), the bypass and the balanced amplifier (140 runs in 3791 s, beside
other runs), schematic blocks with the extracted core. Every one of the 140
runs printed its figures.

Overshoot at the pin in percent, the highest of codes 0, 16 and 31 at a
bare pin:

================  =========  =========  =========  =========  =========
Corner            1 us       100 us     1 ms       10 ms      Brown-out
================  =========  =========  =========  =========  =========
typical           0.00       0.00       0.00       0.00       0.00
slow_cold         0.00       0.00       0.00       0.00       0.00
fast_hot          0.00       0.00       0.00       0.05       0.00
fast_cold_high    0.00       0.01       0.00       0.00       0.00
slow_cold_high    0.01       0.01       0.00       0.00       0.00
fast_hot_low      0.00       0.00       0.00       0.05       0.00
slow_hot_low      0.00       0.00       0.00       0.04       0.00
================  =========  =========  =========  =========  =========

Overshoot with 10 pF at the pin, code 16:

================  =========  =========  =========  =========  =========
Corner            1 us       100 us     1 ms       10 ms      Brown-out
================  =========  =========  =========  =========  =========
typical           0.00       0.00       0.00       0.00       0.02
slow_cold         0.00       0.00       0.00       0.00       0.03
fast_hot          0.00       0.00       0.00       0.01       0.00
fast_cold_high    0.00       0.01       0.00       0.00       0.02
slow_cold_high    0.00       0.01       0.00       0.00       0.02
fast_hot_low      0.00       0.00       0.00       0.01       0.00
slow_hot_low      0.00       0.00       0.00       0.00       0.00
================  =========  =========  =========  =========  =========

Settling within 1% in us, code 16, bare pin:

================  =========  =========  =========  =========  =========
Corner            1 us       100 us     1 ms       10 ms      Brown-out
================  =========  =========  =========  =========  =========
typical           52         115        676        6324       106
slow_cold         79         163        1007       9474       155
fast_hot          26         109        621        5450       73
fast_cold_high    68         125        603        5401       136
slow_cold_high    69         132        695        6346       140
fast_hot_low      44         138        893        8161       57
slow_hot_low      55         149        963        8709       59
================  =========  =========  =========  =========  =========

Settling within 1% in us, code 16, 10 pF at the pin:

================  =========  =========  =========  =========  =========
Corner            1 us       100 us     1 ms       10 ms      Brown-out
================  =========  =========  =========  =========  =========
typical           76         139        700        6404       186
slow_cold         114        198        1042       9510       207
fast_hot          41         122        635        5532       167
fast_cold_high    103        159        638        5438       174
slow_cold_high    104        167        730        6372       181
fast_hot_low      59         152        908        8232       122
slow_hot_low      69         164        978        8813       128
================  =========  =========  =========  =========  =========


No run rises more than 0.05% above its value 390 us after the ramp or the
return, against the 5% allowed, and every run ends with the injector off
(under 5e-4 nA). Codes 0 and 31 settle within a few us of code 16. The
brown-out does not trip the hold (see below), so the bypass is not
re-armed, and with 10 pF the pin returns through R2 with the route. At
slow_cold that takes 207 us, and the end value there is still 0.4% low at
the end of the run, so against its final value the settling is longer than
207 us.

The hold costs start-up time on fast ramps, because the loop starts from a
held out once the supply has passed the release level. The bypass more than
makes up for it: the 10 us ramp of the startup row settles in 82.7 us at
slow_cold against 163 us before both.

The first make ramps with the hold, of the same day (140 runs in 1415 s, on
the hold alone without the bypass), gave at most 0.31% of overshoot and
left the two runs below without a figure.

Failures in the table
~~~~~~~~~~~~~~~~~~~~~

Two runs printed no figure. The 10 ms ramp at code 31 stopped at
fast_cold_high (5.3 ms) and slow_cold_high (6.3 ms) with a time step too
small in the first Q2 unit, and the linestep bench stopped the same way at
fast_cold_high, 5 us after its 10 us power-up ramp. These runs were made
on the circuit of the tables above.

On the integrated circuit (commit 86423b9) the fast_cold_high ramp and the
fast_cold_high line step run through, and so does the slow_cold_high ramp
at the bare pin. The slow_cold_high ramp with 10 pF at the pin still stopped
at 6.26 ms (``signoff sim benches/ramps.toml powerup --corner
slow_cold_high --samples 0 --at ramp=10m --at code=31``, 2026-12-26). The
waveforms of that run show the cause:

- At -40 C the release chatters. ready rises to about 1.3 V, turns back
  within about 0.6 us and rises for good about 10 us later, because the long
  devices draw charge from the strings as they go back into series.
- The second inverter switched at about 1 V of ready, so the glitch released
  out. The core started, and out reached 1.44 V in 0.5 us.
- XHOLD then took out back to vss within about 50 ns. The base fell to
  -0.07 V and the Q2 emitter to -0.33 V, and the solver stalled at the next
  release.

The pull-down of the second inverter (XI2N) is now a weak 0.3 um by 100 um
device, so the inverter switches close to vdd. A glitch of ready no longer
releases out, and out is released once, at the release that holds. The
chatter of ready itself remains, while the bypass is still closed and its
timer is held. The solver settings were not changed. The second inverter
carries no static current and lies after ready, so the levels and the
hold's current stay as in the levels table (``signoff sim benches/hold.toml
hold_levels --samples 0``: release 1.356 V, falling 1.254 V and 61.0 nA at
fast_hot, 2.261 V, 1.975 V and 26.0 nA at slow_cold, 2026-12-26).

With this change the three cases run through (signoff sim, 2026-12-26,
schematic blocks with the extracted core):

==================================  ==========================================
Run                                 Result
==================================  ==========================================
ramps powerup, ramp=10m, code=31,   runs through at the bare pin and with
fast_cold_high                      10 pF
ramps powerup, ramp=10m, code=31,   runs through at the bare pin and with
slow_cold_high                      10 pF
crossings linestep, fast_cold_high  22.94 mV (9.10 mV with 10 pF), bypass
                                    gate 0.11 mV
==================================  ==========================================

The brown-out to 1.0 V for 20 us does not trip the hold. In a copy of the
power-up bench that saves ready, ready stays at the supply through the
brown-out at all seven corners (brownout_v=1.0, 2026-12-26). Once released,
the hold decides with its slow, long strings, which carry well under 1 nA at
1.0 V, and the 50 fF MIM from det to vdd pulls det down on the falling
edge, so det cannot rise within 20 us. With 15 fF it tripped at slow_cold
only. An earlier version without the fast mode and the MIM tripped at every
corner and released on the return, but took 174 us to release after a
10 us ramp. A trip path that does not rely on the slow strings, for example
a short device that pulls det up once the supply has fallen below about
1.2 V, is still needed, and this requirement stays open. On the integrated
circuit the fault is unchanged. In a copy of the typical brown-out run of
``signoff sim signoff/cuarzo_ref.toml powerup --at brownout_v=1.0`` that
saves ready and det, ready stays at 1.0 V and det rises to 66 mV at most
during the dip (2026-12-26, schematic blocks with the extracted core). One
try was made on that copy. The MIM was joined to det through an NMOS diode,
so it still lifts det on a rising supply but no longer pulls it down on the
fall. The hold then tripped at slow_cold and the bypass closed again, but at
typical det still rose to 89 mV at most and ready stayed at 1.0 V, because
the slow strings alone remain too weak at 1.0 V. It was not kept. Note that a path that reacts to the size of
the supply edge alone cannot serve, because the line step from 3.6 V to
2.4 V (1.2 V) must not trip the hold while a brown-out from 2.4 V to 1.0 V
(1.4 V) must. The edge can only start a
decision that the strings then make against a level.

Rows with the hold
------------------

The rows that the hold can move were run again on the integrated circuit
with the weak XI2N, at the three sign-off corners (signoff sim on
signoff/cuarzo_ref.toml, 2026-12-26, schematic blocks with the extracted
core). Power-up and its rows ran with ``--samples 30`` at each corner, dead
start with ``--samples 30`` at slow_cold, and the line step, loop and PSRR
benches with ``--samples 0``.

===================  ========================================================
Row                  Result
===================  ========================================================
startup              82.7 us at slow_cold, 56.7 us at typical, 32.1 us at
                     fast_hot (at most 200 us)
startup_route        117.8 us at slow_cold, 80.9 us at typical, 46.5 us at
                     fast_hot
slow_ramp_overshoot  at most 0.0009% on the 1 ms ramp
overshoot            at most 0.0025% over 30 seeds at each corner
supply_current       7.50 uA at fast_hot, 7.14 to 7.59 uA over its 30 seeds
vref_untrimmed       1.1755 to 1.2215 V over the 90 runs
injector_off         at most 4.3e-4 nA
line_step            22.6 mV at most (slow_cold), 8.9 mV with 10 pF, bypass
                     gate at most 0.21 mV
psrr                 65.2 dB at slow_cold, lowest rejection 49.4 to 51.6 dB
                     over the six runs
phase_margin         at least 75.6 degrees (fast_hot), also with the bypass
                     closed and with 10 pF
dead_start           1.1825 to 1.2124 V over 30 seeds at slow_cold
===================  ========================================================

The highest supply current over the seeds (7.592 uA, fast_hot sample 5) is
the same with the earlier XI2N. It was read from the run logs of the sample
runs, and it lies 12 nA above the 7.58 uA of the earlier run of this
table, which was made before the hold was integrated.

Design failures
---------------

- A stack of NMOS diodes from vdd against a sink mirrored from a long PMOS
  gave release levels from 1.4 V (fast, 125 C) to 2.6 V (slow, -40 C), and
  the hot fast corner released near 1.0 V. The offset string with the diode
  on top spreads less, and the leakage NMOS on sense lifts the hot fast end.
- A detector whose comparator gate was pulled up by a diode from vdd and down
  by a bias current released near 1 V while the bias was still starting.
  Comparing two currents that both come from the supply makes a lagging
  string keep the hold on.
- Strings of several 400 um PMOS in series left floating nodes between them.
  As the channels formed on a 10 us ramp those nodes were driven to -10 V in
  the transient, and the hold released, came back on at 40 to 60 us and
  released again. Single long devices replaced the series strings.
- With the long strings alone, the hold released 64 us (typical) and 174 us
  (slow_cold) after the start of a 10 us ramp, and the start-up row read
  321 us at slow_cold. The switches that bypass the long devices while the
  hold is on fixed this.
- After the switches were added, det started low on a fast ramp, ready rose
  at once and put the slow strings in place, and the hold released at about
  1 V. The MIM from det to vdd makes it start on.
- A wider reference device (0.6 um by 400 um) at det drew so much channel
  charge that the hold released early and then dropped out for about 10 us,
  pulling out back to 0.3 V. It was returned to a shorter device.
- With a 0.3 um by 4 um diode and a 4 um by 4 um mirror, the release level
  at slow_cold spread from 2.07 V to 2.40 V over 30 seeds. The present
  1 um by 8 um and 12 um by 8 um pair gives about 0.1 V of spread.
- Three of 90 level runs stopped with a time step too small at the moment
  of release. Wire loads on ready and on the switch nodes removed it.
- The time step stall on the 10 ms ramp at slow_cold_high with 10 pF came
  from a release glitch that freed out and re-clamped it. Tries on a copy
  of that run's deck (2026-12-26, schematic blocks with the extracted core)
  were:

  - Both devices of the second inverter at 0.3 um by 40 um, for slow edges
    on the gate of XHOLD both ways. The run went through, but the glitch
    still released out and the re-clamp took the emitter to -0.33 V.
  - XGH twice as wide, for more hysteresis during the glitch. ready chattered
    five times instead of three, and out was still released and re-clamped.
  - XI2N alone at 0.3 um by 40 um. The glitch still released part of out,
    and the emitter fell to -0.15 V.
  - XI2N at 0.3 um by 100 um. The glitch no longer reached out, the emitter
    stayed above -1 mV, and this size was kept.

Before the hold
---------------

Without the hold, 1 ms and 10 ms ramps at slow_cold and slow_cold_high took
vref to 1.36 to 1.43 V (13.0 to 19.2%), with the worst case at 10 ms at
slow_cold_high (make ramps of 2026-12-26 at commit acdb0ea, code 16). The
other corners stayed within 1.3%. Before the repairs at the pin the 1 us
ramps reached 2.0 to 3.6 V at the pin, and the brown-out returns 1.3 to
2.9 V (make ramps on the first circuit, 2026-12-25).

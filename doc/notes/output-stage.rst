Output stage and pin filter
===========================

The amplifier's second stage drives an internal node, out, which feeds the
trim divider and closes the loop. A two-section RC filter (bgr_filter) runs
from out to the vref pin. The first section is 0.52 Mohm of rhigh with 12 pF
of MIM (6.2 us), the second 6.21 Mohm with 4.8 pF (30 us). The pin drives MOS
gates only, so the filter carries no DC current. A DC load of 1 nA at the pin
would move vref by 6.7 mV. The sections were 1.04 Mohm with 12 pF and
4.14 Mohm with 2.4 pF until the filter bypass came in, and the figures of
this note that name an earlier run are from that filter. The start-up note
gives the reason for the change and the figures after it.

The second stage is XM8 with a 0.3 uA sink. XM11, a PMOS whose gate is on ld2,
sits in XM8's source and passes at most six times the ld2 current. The cascode
Miller capacitor is 1.2 pF.

What was wrong
--------------

The first circuit had no filter, and XM8's source was on vdd.

- Power-up and brown-out (DR17). The second-stage gate x1 has its
  capacitance to vss and to the cascode, so it lags a rising supply. XM8 then
  conducts hard and out follows vdd, and the 0.5 uA class-A sink pulls it
  down slowly against Cff and Cc. The start-up pulse does the same: the
  injector pulls ld2 down and the amplifier drives out to the rail before the
  core takes over.
- Line steps (DR18). On a falling edge x1 stays at vdd, so XM8 is off. The
  input common mode falls with the supply, and the cascode node a1 follows
  it and carries out down through the Miller capacitor. The base node then
  falls far enough to switch the core off, and every bias with it.
- Capacitance at the pin (DR19). The pin was the output of the weak class-A
  stage inside the loop.

Fix
---

- The pull-up limit keeps out from running ahead of the core. While the
  core is off or starting, ld2 carries little current and XM8 can only lift
  out as fast as the core follows. In regulation XM11 sits in triode and
  only adds to XM8's source resistance. Its gate area also gives ld2 the lead
  capacitance that the separate 1.35 pF MIM gave before, so that capacitor
  is gone.
- The filter isolates the pin from the loop. A disturbance of out that lasts
  a few microseconds reaches the pin divided by the filter time, and added
  capacitance at the pin only moves the filter pole.
- The Miller capacitor went from 0.86 to 1.2 pF. XM11's gate on ld2 is a path
  from ld2 to out that bypasses the first stage, and it moves the crossover up
  at fast_hot and at the hot crossings.
- The sink went from 0.5 to 0.3 uA, which pays for the start-up's always-on
  pull-down (see the start-up note). The divider still pulls out down.

Failures on the way
-------------------

- A capacitor from x1 to vdd, instead of the limit, made x1 follow the
  supply. The loop then lost too much margin at fast_hot, because a larger
  x1 capacitance lowers the output pole of a cascode-compensated stage. The
  amplifier also answered the start-up more slowly, and the core then failed
  to start with a weaker injector. The limit replaced it.
- A limit of twice the ld2 current was too tight. At slow_cold, after the
  injector let go, the limit fell below the divider's current, so the core
  slid back and the start-up had to fire a second time. Six times
  the ld2 current gives one clean start.
- One RC section that settled within the 200 us row at slow_cold left the
  falling line step above 60 mV at typical. For the same 1% settling, two
  sections of equal time constant halve the pin's response to a short
  disturbance of out, and R2 at four times R1 keeps the second section from
  loading the first.
- Without the start-up's nbias pull-down, x1 stayed at vdd for several
  microseconds after a falling line step at slow_cold. The mirror and the
  cascode then carry equal currents, so the first stage's differential current
  charges the Miller capacitor instead of pulling x1 down. The pull-down re-
  arms the injector briefly, which shortens the recovery, so it stays.
- With a 1.0 pF Miller capacitor the margin was met at the three corners but
  not at the slow_hot_low crossing (ss, 2.4 V, 125 C), found by make
  crossings. 1.2 pF restores it. The larger capacitor carries more of a1's
  fall into out, so the first filter capacitor went from 9.6 to 12 pF to
  keep the line step well inside its row, which costs some settling at
  slow_cold.
- Once the filter and limiter were in, the power-up transient at fast_hot
  stopped at 2 ns with a timestep too small in the npn arrays. A shunt of
  1e14 ohm on every node (rshunt in the configuration's spice options,
  36 fA at 3.6 V) lets it start.
- The operating-point benches (loop, psrr, noise, tempco) found no operating
  point at slow_cold, and ngspice silently kept the end of its 10 us
  transient fallback, where the filter had not settled. The core check
  caught it. The operating-point start now hands the nodes of the filter, the
  limiter and the always-on reference to Newton as well, and the transient
  fallback is switched off, so a run without an operating point stops with
  an error.

Results
-------

From the signoff run of signoff/cuarzo_ref.toml with --release of 2026-12-26,
extracted core, code 16. The rows with seeds give the range over 30 mismatch
seeds.

=======================================  ===============  ===============  ===============
Figure                                   typical          slow_cold        fast_hot
=======================================  ===============  ===============  ===============
Overshoot at power-up, 30 seeds (%)      0                under 0.001      0
Settling, 30 seeds (us)                  103.3 to 103.8   162.2 to 163.2   58.5 to 59.0
Line step up / down (mV)                 24.4 / 45.6      28.7 / 27.8      18.7 / 25.9
Phase margin (deg)                       93.5             105.5            70.5
Phase margin with 10 pF at vref (deg)    93.5             105.5            70.5
Crossover (kHz)                          354              178              700
PSRR at 1 kHz, 2.4 / 3.6 V (dB)          49.0 / 49.0      44.2 / 44.3      56.9 / 55.6
PSRR at 100 kHz, 2.4 / 3.6 V (dB)        45.9 / 45.8      50.9 / 50.8      42.4 / 41.2
Noise, 10 Hz to 100 kHz (uVrms)          69.0             60.7             79.4
Supply current, 30 seeds (uA)            3.28 to 3.50     1.82 to 1.95     7.09 to 7.52
=======================================  ===============  ===============  ===============

- The settling at slow_cold is mostly the filter's.
- The route capacitance moves the margin by under 0.01 degree, because the
  loop no longer sees the pin.
- The noise stretch row is now met at every corner, since the filter cuts the
  white noise of the core and the amplifier above about 10 kHz.

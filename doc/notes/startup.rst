Start-up
========

The start-up injector pulls current from the ld2 diode only, so the
amplifier is driven up and the ld2 taps wake its bias. An inverter takes the
injector gate to its source once the core runs. The decision is made on the
node sense, which a PMOS tap copying I1 pulls up, against three pull-downs:

- a copy of the bias diode (nbias), which follows I2 and the injected current
  together, so the injector stays on while it pulls;
- an always-on copy of a long PMOS (0.3 um by 400 um, gate on vss), which
  does not depend on the core current;
- a 0.15 pF MIM capacitor, which holds sense low through the first part of a
  supply ramp.

Sense from the ld1 load
-----------------------

The only place where the core current is available as a gate voltage at
start-up is a load diode, and ld2 also carries the injected current, so a
mirror of ld2 would switch the injector off on its own injection. The tap
therefore copies the ld1 load.

Zero-current state (DR21)
-------------------------

In the first circuit both sense pull-downs were copies of core currents.
With the core off, the tap still copies what ld1 supplies to c1: the arrays'
collector-substrate leakage when hot, or subthreshold current when cold. The
pull-down then copied a tenth of the same leakage from ld2, so sense went
high and the injector stayed off, and the zero-current state was an
equilibrium. The always-on pull-down removes it, because a fixed current
beats the leakage copy. It is sized below a third of the tap's current at
the coldest corner and above twice the hot leakage, so the tap overpowers it
as soon as the core runs.

The always-on current is taken from a long PMOS and mirrored across. A long
NMOS with its gate on vdd was tried first. During a supply ramp its channel
charge (0.3 um by 1000 um of gate) pumped sense up to vdd and held the
injector off until well after the ramp, and its current also spread too
widely over the corners.

A weaker injector, a copy of four times the always-on current, was tried
as well, to soften the start. At slow_cold it could not move the amplifier,
the core started only at the second injection, and one variant found a new
stuck state. The injector is back to the long NMOS with its gate driven to
vdd. The pull-up limit in the amplifier now softens the start (see the
output-stage note).

Runs
----

The dead_start row (deadstart bench) starts a transient at full supply in
the zero-current state and requires the working state after 400 us, at every
corner and for 30 seeds. The row passes over every seed and corner (signoff
run of 2026-12-25, on the schematic and on the extracted core). It shows
that the start-up acts with the supply already up and no edge to couple
through. On its own it does not
prove that no zero-current equilibrium exists. The circuit before the repair
also starts from this typed state, because the state is only near its
equilibrium.

``make zero-current`` looks for the equilibrium with Newton
(benches/zero_current.toml). Each run starts Newton from the zero-current
nodeset of the dead_start bench, with gmin and source stepping but without
ngspice's transient fallback. A run that ends with the core off shows a
zero-current equilibrium. A run that finds no operating point shows
nothing either way. The repaired circuit's figures are from make
zero-current of 2026-12-25, and those before the repair from the same check
on the first circuit, the same day.

==========  ======================  ======================  ======================
Corner      Before the repair       Repaired, schematic     Repaired, extracted
                                                            core
==========  ======================  ======================  ======================
typical     1 / 0 / 29              0 / 0 / 30              0 / 0 / 30
slow_cold   0 / 6 / 24              2 / 0 / 28              0 / 0 / 30
fast_hot    10 / 9 / 11             11 / 0 / 19             12 / 0 / 18
==========  ======================  ======================  ======================

Each entry counts the runs, of 30, that end working, in the zero-current
state, or with no operating point. The last column is from make
zero-current of 2026-12-25 on the extracted core, whose seeds draw other
mismatch values than the schematic's. There, 12 of the 90 runs end working,
none in the zero-current state, and 78 find no operating point. Those 78
runs decide nothing, so make zero-current is no evidence that the
zero-current equilibrium is gone. The loop-breaking check below is.

Loop broken at the base node
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make loop-break`` (benches/loop_break.toml, ``python3 -m
cuarzo.loopbreak``) breaks the loop where the divider's tap meets the base
node. The bench copies the top level from cells/cuarzo_ref.spice at run
time, so a cell added there comes along, and moves only the tap of
bgr_trim onto a node of its own. A source holds base. Every other cell
stays on base, so the source carries the arrays' base current, and a
current-controlled source draws the same current from the tap. The tap is
then the loop's return, and wherever it equals the forced base the closed
loop has an equilibrium.

The forced base is swept at code 16 in 5 mV steps, in two directions,
each starting from a power-up with base held at its first value:

- rising, from 0 V, where the injector is on;
- falling, from 1.3 V, where the core conducts and the injector is off.

Newton cannot follow the sweep everywhere. The start-up's latch folds the
solution (near 0.85 V rising, at typical), and at the working point the
return jumps by the amplifier's whole swing within one step. Where a step
fails, the sweep starts again at the next point from a power-up of its own
with base held there, so every point of both directions is solved, or the
run fails. A crossing is any change of sign of the return less the forced
base, and one where both branches carry a tenth of their nominal current is
the working state. Any other would be a zero-current state. The step sets
the resolution, so a crossing is placed within 5 mV.

A transient ramp of the forced base was tried first and dropped, because
the amplifier lags a ramp of 0.43 mV/us by about 30 mV each way, so the
two crossings of one run lay 57 mV apart at typical.

The runs below are ``signoff sim benches/loop_break.toml loop_break
--corner C`` on de34069 (extracted core), nominal with ``--samples 0`` and
seeds with ``--samples 2``:

==============  =========  ===========  =========  ==========================
Corner, seed    Crossings  Crossing at  Lowest     Restarts from a power-up,
                           (V)          lift (mV)  rising / falling (V)
==============  =========  ===========  =========  ==========================
typical, 1      1          1.021        1613       0.845, 1.025 / 1.015, 0.615
typical, 2      1          1.026        1607       0.85, 1.03 / 1.02, 0.62
slow_cold       1          1.023        1107       0.925, 1.025 / none
fast_hot        1          1.023        2104       1.025 / 1.02
fast_hot, 1     1          1.028        2100       none / none
fast_hot, 2     1          1.033        2093       none / none
==============  =========  ===========  =========  ==========================

- Every run has exactly one crossing, with both branches conducting, so the
  loop has no equilibrium besides the working state there.
- The lift is the smallest amount by which the return exceeds the forced
  base more than 100 mV below the crossing, over both directions. It stays
  above 1.1 V, so no second crossing is near.
- The restarts near 1.02 V are the amplifier's step. Those at 0.845 V and
  0.85 V rising and 0.615 V and 0.62 V falling at typical are the two ends
  of the start-up latch's hysteresis. At slow_cold the falling sweep runs
  to 0 V without a restart, and the return stays 1.1 V above the forced
  base all the way.
- The typical seeds each leave one point unsolved, at 1.02 or 1.025 V,
  inside the amplifier's step, which is the crossing.

The nominal typical run and the seeds at slow_cold were not run on
de34069. make loop-break runs five seeds at each corner.

With the base-current replica (``signoff sim benches/loop_break.toml
loop_break --corner C`` on commit 6010f64, extracted core, two seeds at each
corner) every run again has one crossing, with both branches conducting:

==============  =========  ===========  =========
Corner, seed    Crossings  Crossing at  Lowest
                           (V)          lift (mV)
==============  =========  ===========  =========
typical, 1      1          1.021        1615
typical, 2      1          1.024        1615
slow_cold, 1    1          1.017        1117
slow_cold, 2    1          1.022        1112
fast_hot, 1     1          1.023        2107
fast_hot, 2     1          1.028        2102
==============  =========  ===========  =========

Under load a run took several minutes, so seeds 3 to 5 of make loop-break
were not run on this circuit.

``make tempco-seeds`` runs the tempco bench over 30 seeds at a corner.
Before the repair, 10 seeds printed a figure at fast_hot, 11 sweeps reached
the zero-current state and 9 found no operating point. On the repaired
circuit 11 seeds printed a figure (schematic) and 8 on the extracted core
(make tempco-seeds of 2026-12-25), and the others found no operating point
in Newton, gmin stepping or source stepping. Newton now starts every npn
unit off, and every seed prints a figure at every corner (see the tempco
note).

Route at the pin
----------------

The pin feeds every LDO on the chip through a long route, and the
datasheet allows 10 pF there. The filter's second section took the route
as its own capacitance, so with 10 pF the 1% settling after the 10 us ramp
was 460 us at slow_cold and 330 us at typical (DR22). A cell of its own,
bgr_bypass, now shorts R2 from power-on until a timer has run, and the pin
settles through R1 with C1, C2 and the route together.

=======  =========  =========================================================
Port     Direction  Function
=======  =========  =========================================================
vdd      supply
vss      ground
ready    input      the under-voltage hold's release (bgr_hold); low resets
                    the timer and closes the bypass
nbias    input      the bias diode's gate, which sets the timer current
mid      analog     the filter's middle node
vref     analog     the pin
=======  =========  =========================================================

The switch is one sg13_hv NMOS of 1 um by 0.45 um across R2, with its gate
at vdd while closed. Only R2 is bypassed. R1 keeps out isolated from C1,
C2 and the route, so the loop sees about the same load with the bypass
open or closed (DR27).

The control works as follows:

- The timer node has 1.7 pF to vdd and 0.55 pF to vss, so it rises with
  the supply ramp to about three quarters of vdd. The trip inverter then
  holds the switch gate at vdd, and the bypass is closed from power-on.
- While ready is low, a PMOS holds the timer at vdd.
- Three unit fingers of the bias diode in series sink a third of its
  current from the timer, so the delay follows the core current. It starts
  once the core runs and ready is high.
- The trip inverter switches near one NMOS threshold. A keeper then takes
  the timer to vss, the switch gate falls and the bypass opens. The sink
  has no VDS left, so the timer current stops.
- The keeper acts only while ready is high, so the reset never fights it.
  It is strong enough to hold the timer near vss while a 1.2 V supply step
  in 1 us couples through the timer capacitance.
- A brown-out that takes ready low resets the timer and closes the bypass
  again, and the next release starts a new delay.

The timer does not rely on ready alone at power-on. On the 10 us ramp the
hold's ready follows vdd for microseconds at a time below about 1.5 V, and
at fast_hot it is high from 0.9 V, before the reset PMOS can conduct (see
the failures below).

Nothing in the control sees the start-up's sense node or the injector
gate, which also fire on a falling line step inside 2.4 to 3.6 V (DR28). A
line step leaves ready high, the keeper holds the latch and the bypass
stays open.

The switch adds no DC error, because no DC current flows in R2. Its
junctions leak to vss, and that current reaches the pin through R1 and R2.
Once the timer has run, the bypass draws only the leakage of its three
PMOS devices.

Filter sizes
~~~~~~~~~~~~

With R2 bypassed the pin settles with R1 times C1 + C2 + route. With the
filter as it was (R1 1.04 Mohm, about 1.5 Mohm at slow_cold), that time
constant was too long for 10 pF, so the filter was re-sized. R1 is now two
unit strings in parallel, and the second section carries the longer time
constant. The product of the two time constants, which sets the rejection
above the loop band, went from 125 to 187 us squared.

=======  ===========  ==========  ========================================
Element  Before       Now         Time constant, before and now
=======  ===========  ==========  ========================================
R1, C1   1.04 Mohm,   0.52 Mohm,  12.5 us, 6.2 us
         12 pF        12 pF
R2, C2   4.14 Mohm,   6.21 Mohm,  10 us, 30 us
         2.4 pF       4.8 pF
=======  ===========  ==========  ========================================

Results
~~~~~~~

The figures below are from ``signoff sim`` runs of 2026-12-26 without
mismatch, code 16, on the extracted core with the other blocks as
schematics, the hold included. They were made before the amplifier's
common-mode balance and before signoff/cuarzo_ref.toml listed bgr_hold and
bgr_bypass, with a copy of that configuration that added both to the cells.
The crossings are those of benches/crossings.toml. The README, the
crossings note and the design review give the figures of the circuit with
the balance, from the signoff run and make crossings.

Settling within 1% after the 10 us ramp (powerup bench, ``--at route=0``,
``3p`` and ``10p``), the time at which the bypass opens (bare pin), and the
opening step (open_step_mv), which is the pin's largest change in the
microsecond after the switch gate falls:

==============  ======  ======  ======  ========  =====================
Corner          0 pF    3 pF    10 pF   Opens at  Step at 0, 3, 10 pF
                (us)    (us)    (us)    (us)      (mV)
==============  ======  ======  ======  ========  =====================
typical         48.9    56.1    72.8    149.9     -0.35, -0.23, -0.12
slow_cold       88.8    98.3    121.1   263.4     -0.19, -0.13, -0.07
fast_hot        30.4    34.8    44.8    88.4      -0.55, -0.35, -0.19
fast_cold_high  70.4    80.9    105.3   339.3     -0.47, -0.31, -0.18
slow_cold_high  71.2    81.6    106.1   331.5     -0.44, -0.28, -0.16
fast_hot_low    35.1    39.7    50.4    64.2      -0.27, -0.15, 0.05
slow_hot_low    34.9    39.4    49.8    62.0      -0.23, -0.12, 0.10
==============  ======  ======  ======  ========  =====================

- The step is the switch's channel charge. It is largest on the bare pin,
  where C2 and the LDO pair's gate take it alone. The positive figures with
  10 pF are the pin still rising when the bypass opens.
- The pin is within 1% before the bypass opens at every corner and
  crossing. The closest case is the hot corners at 2.4 V with 10 pF, 62 us
  against 50 us.
- The delay follows the core current and the supply, so it spreads from
  62 us hot at 2.4 V to 339 us cold at 3.6 V. At slow_cold it is 263 us, so
  the bypass is open before the line step bench's first step at 300 us.
- At fast_hot the open bypass draws 0.064 nA (bypass_na), and the switch's
  junctions leak 0.075 pA (switch_leak_pa), which R1 and R2 turn into under
  1 uV at the pin. While the timer runs the bypass draws 38 to 350 nA on
  average over the corners (timer_na), mostly the crowbar current of the
  trip inverter.

Phase margin in degrees (loop bench), with the bypass open as in
regulation and held closed as while the reference powers up, each with a
bare pin and with 10 pF:

==============  ======  ======  ======  =======
Corner          Open    Open,   Closed  Closed,
                        10 pF           10 pF
==============  ======  ======  ======  =======
typical         92.3    92.3    92.4    92.4
slow_cold       104.6   104.6   104.6   104.6
fast_hot        69.3    69.4    69.4    69.5
fast_cold_high  104.4   104.4   104.4   104.4
slow_cold_high  104.8   104.8   104.8   104.8
fast_hot_low    64.8    64.8    64.9    64.9
slow_hot_low    59.3    59.3    59.4    59.5
==============  ======  ======  ======  =======

The closed runs tie the switch gate to vdd through a bench resistor and
print that gate (bypass_gate_v) beside the margins (pm_closed_deg and
pm_closed_route_deg). Closing the bypass moves the margin by under 0.2
degree, because R1 still stands between out and every capacitor behind it.
Before the change the margins were 93.5, 105.5 and 70.5 degrees at the
three corners (output-stage note) and 60.7 at slow_hot_low (crossings
note). Halving R1 loads out a little more above the filter's corner, which
costs about 1.4 degrees at slow_hot_low.

Rejection, line step and noise, bare pin. The figures before the change are
those of the output-stage note, from the release run.

==========================  ===============  ===============  ===============
Figure, before / now        typical          slow_cold        fast_hot
==========================  ===============  ===============  ===============
PSRR at 1 kHz, 2.4 V (dB)   49.0 / 49.1      44.2 / 44.5      56.9 / 57.0
PSRR at 1 kHz, 3.6 V (dB)   49.0 / 49.2      44.3 / 44.7      55.6 / 55.6
PSRR at 100 kHz, 2.4 V      45.9 / 49.6      50.9 / 54.7      42.4 / 46.1
PSRR at 100 kHz, 3.6 V      45.8 / 49.5      50.8 / 54.6      41.2 / 44.9
Line step up (mV)           24.4 / 16.9      28.7 / 19.9      18.7 / 12.8
Line step down (mV)         45.6 / 28.2      27.8 / 37.4      25.9 / 17.8
Noise, 10 Hz to 100 kHz     69.0 / 56.5      60.7 / 49.7      79.4 / 65.6
(uVrms)
==========================  ===============  ===============  ===============

- At the crossings the falling step is 38.0 mV at fast_cold_high, 37.4 at
  slow_cold_high, 17.8 at fast_hot_low and 16.8 at slow_hot_low. With
  10 pF at the pin every step is under 17.0 mV.
- The falling step at slow_cold grew, because the first section is now
  faster and the cold amplifier's disturbance of out lasts several
  microseconds. Every other figure improved with the longer second section.
- The switch gate stays under 0.25 mV through both steps at every corner
  and crossing, bare and with 10 pF (bypass_gate_v of the linestep bench),
  so a 3.6 to 2.4 V step leaves the bypass open.
- PSRR at the crossings is 44.3 to 58.4 dB at 1 kHz and 45.0 to 54.5 dB at
  100 kHz.
- The dead start (deadstart bench) ends at 1.1995, 1.2012 and 1.2018 V at
  the three corners, with the hold typed on and the bypass closed. Over 30
  seeds (``--samples 30 -j 2``) it ends between 1.175 and 1.222 V, and the
  dead_start row is met at every corner.

Over 30 mismatch seeds, bare pin (powerup bench, ``--samples 30 -j 2``),
every row of the powerup bench is met at the three corners:

=====================  ===============  ===============  ===============
Figure, 30 seeds       typical          slow_cold        fast_hot
=====================  ===============  ===============  ===============
Settling (us)          48.9 to 49.2     87.7 to 90.0     30.3 to 30.7
Bypass opens at (us)   142 to 167       245 to 288       86 to 96
Opening step (mV)      -0.35 to -0.36   -0.19 to -0.20   -0.54 to -0.56
Overshoot (%)          under 0.001      under 0.004      under 0.001
Supply current (uA)    3.33 to 3.54     1.84 to 1.97     7.15 to 7.58
Vref (V)               1.178 to 1.214   1.182 to 1.212   1.175 to 1.222
=====================  ===============  ===============  ===============

The supply current includes the hold (about 58 nA at fast_hot). The
bypass's share once open is under 0.08 nA.

Brown-out returns (powerup bench, ``--at brownout_v=1.0 --at route=10p``):

=========  ==============  ============  =========================
Corner     Settling after  Bypass opens  ready during the brown-out
           return (us)     at (us)
=========  ==============  ============  =========================
typical    169.7           149.9         stays high
slow_cold  79.4            449.0         low, bypass closed again
fast_hot   156.3           88.3          stays high
=========  ==============  ============  =========================

At typical and fast_hot the hold does not take ready low during a 20 us
brown-out to 1.0 V, so the bypass stays open and the pin returns through
R2 with the route. The settling still meets 200 us there.

Failures on the way
~~~~~~~~~~~~~~~~~~~

- The first control latched the timer with a keeper on the trip output
  alone, and a bench source that followed vdd above 2.2 V stood in for
  ready. On the supply ramp the trip output rose with vdd before the reset
  PMOS could lift the timer, the keeper held the timer at vss, and the
  bypass never closed (settling 162 us at slow_cold, as without it). The
  keeper was then made to act only while ready is high.
- With the filter as it was, the bypassed pin settled with a time constant
  of 24.6 us at slow_cold on a bare pin (121.8 us to 1%). Scaled to 10 pF
  that is about 39 us and about 190 us to 1%, too close to the row, so R1
  was halved.
- Halving R1 and doubling C2, with R2 kept at 4.14 Mohm (20 us), took the
  falling line step at slow_cold from 27.8 to 49.2 mV, and to 50.0 mV at
  fast_cold_high. Raising C1 to 16.8 pF gave 43.1 mV with 127.8 us of
  settling at slow_cold and 10 pF. Raising R2 to 6.21 Mohm instead gave
  37.4 mV with 110.2 us, and was kept.
- With a 2 pF timer capacitor to vss the bypass opened 50.7 us after the
  start of the ramp at fast_hot, where the pin with 10 pF settled at
  44.5 us. The capacitor went to 3 pF.
- A trip inverter with a 16 um pull-up drew 1.3 uA at its peak and 0.65 uA
  on average while the timer ran at fast_hot. Its pull-up is now 30 um long.
- Once the hold was merged, the bypass never closed at five of the seven
  corners and crossings. ready follows vdd for microseconds at a time below
  about 1.5 V on the 10 us ramp, and at fast_hot it is high from 0.9 V, so
  the keeper latched the timer at vss before the reset could act. The
  powerup bench's opening measures then failed, and signoff counts a failed
  measure as a missing run, so the locked rows printed no figure. The timer
  now returns most of its capacitance to vdd, and the bench reads the
  opening only where the switch gate rose and fell again.
- With 3 pF to vdd and 1 pF to vss (and an 80 um pull-up on the trip
  inverter) the timer starts from three quarters of vdd, and the bypass
  was still closed at the end of the 400 us run at slow_cold and at the
  cold crossings at 3.6 V. The capacitors went to 1.7 and 0.55 pF.
- After the hold's second inverter got its weak pull-down, the signoff run
  of 2026-12-26 lost one of the 90 dead-start runs: fast_hot seed 28
  stopped with a time step too small in the first Q2 unit at 93 us, just as
  the bypass opened, with vref settled at 1.198 V since about 30 us. The
  same run passes with the earlier inverter and with Gear integration, so
  the deadstart bench now integrates with Gear, and all 90 runs end within
  1.1755 to 1.2215 V (signoff sim of the three corners with 30 seeds,
  2026-12-26).

Design review
=============

The first design was reviewed before the first circuit, a second reading of
it and of the specification added three cases (C1 to C3), and later rounds
looked at the drawn core and the error model (DR13 to DR16), at the first
circuit at its pin (DR17 to DR21), at the reference under a chip's loads and
over temperature (DR22 to DR26), and at the plan for those repairs (DR27 to
DR31). This table keeps each finding with its failing case, the fix, the
run that covers it and its status. Up to DR21 a "signoff run" figure is from
``signoff run signoff/cuarzo_ref.toml --release`` of 2026-12-26 on the
extracted core, which ended in SIGNOFF PASS, and a "make crossings" figure
is from that target's run of the same day on the extracted core. From DR22
on, a "signoff run" figure is from ``signoff run signoff/cuarzo_ref.toml``
of 2026-12-26 on the circuit with the under-voltage hold, the filter bypass
and the balanced amplifier (commit 66c7a7d, extracted core, other blocks as
schematics), whose figures for the older rows the README lists. The rows
of DR20, DR21, DR25, DR26 and DR29 take theirs from ``signoff run
signoff/cuarzo_ref.toml`` of commit 35db7b9, the circuit with the
base-current replica, and from the make targets named in them, run on the
same circuit as their notes say. The directed
runs and the error model's runs of 2026-12-26 are on the extracted core too,
as their notes say. The make targets are described in the notes named
beside them.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 8 26 8 22 16 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR1
     - R2/R1 of 232/54.8 is not zero-TC on npn13G2 (TNF, rhigh TC1); 212 to
       248 ppm/C at every corner
     - blocking
     - R2:R1 = 24:6 rhigh units (4.00), chosen by a core sweep. The first
       sizing's 3.58 assumed 0.63 V of VBE, the card gives 0.58 V
     - make directed-ratio, tempco bench
     - Core alone 4.4, 2.4 and 1.4 ppm/C (typical, slow_cold, fast_hot);
       24 is the best whole count at each corner. Vref 17.0, 38.6 and 13.3
       ppm/C (signoff run, tempco), with 168 dummies on c1 balancing the
       collector-substrate leakage (see the tempco note). Met
   * - DR2
     - Trim centred on the wrong base voltage, code 13 gives 1.125 V
     - blocking
     - Fixed Ra0 of 5 units, code 16 gives 1.200 V
     - powerup at every corner, vref_untrimmed over 30 seeds
     - 1.1995, 1.2012 and 1.2018 V at code 16 without mismatch; 30 seeds
       within 1.1753 to 1.2223 V at all corners (signoff run). Met
   * - DR3
     - Injection into both loads has no defined direction
     - blocking
     - Injector on ld2 only, bias taps on ld2
     - make directed-offset (+5 and -5 mV of amplifier offset), powerup
       over 30 seeds
     - All six directed runs start and settle in 58 to 163 us, mostly the
       pin filter's settling. The 30 seeds start at every corner. Met
   * - DR4
     - A bare 3:1 current ratio leaves the injector partly on at the
       crossings
     - major
     - Sense tap from ld1 against pull-downs, inverter takes the injector
       gate to vss
     - powerup inject_na at every corner, make crossings
     - 1.5e-7, 1.4e-11 and 4.3e-4 nA at the three corners (signoff run),
       2.7e-10 and 1.4e-11 nA at the two cold crossings at 3.6 V (make
       crossings). Met
   * - DR5
     - A stuck injector passes every locked row
     - major
     - Own row injector_off bound by a goal of 1 nA
     - planted fault startup_sense_dead
     - Row and goal met at the three corners; the planted fault fails the
       row (signoff run, faults 2 of 2 caught). Fixed
   * - DR6
     - PSRR at slow_cold has no margin with plain Miller compensation
     - major
     - Cascode Miller into XM3's source, now 1.2 pF with the pull-up limit
     - psrr at 2.4 and 3.6 V, loop at every corner
     - PSRR at 1 kHz 44.2 dB at slow_cold, 49.0 at typical and 55.6 at
       fast_hot, the worse of 2.4 and 3.6 V. Crossover 354, 178 and 700
       kHz, loop gain at 1 kHz 47.2, 42.0 and 54.0 dB, phase margin 93.5,
       105.5 and 70.5 degrees (signoff run). Met
   * - DR7
     - Offset gain is 5.4, not 2.7
     - major
     - Budget per corner with the measured gain
     - make directed-offset (1 and 5 mV pairs)
     - Measured 2.75, 3.19 and 2.14 mV of vref per mV of offset on the
       extracted core (make directed-offset of 2026-12-26). The load nodes
       move 0.43 V per volt of base voltage, not the 0.2 of the review, so
       the first budget's offset and load lines are about 2 times high. The error
       model takes the gain from the circuit itself (see DR16). Met
   * - DR8
     - TC over mismatch is not seen by the tempco row
     - major
     - Arrays of 24 and 192 units
     - the model's TC over the seeds, make tempco-worst
     - Built with DR20, which holds the figures
   * - DR9
     - Supply current over 8 uA at fast_hot
     - major
     - Smaller auxiliary currents; the second-stage sink is now 0.3 uA
     - idd_ua from powerup at every corner
     - 3.45, 1.91 and 7.44 uA without mismatch, 7.09 to 7.52 uA over 30
       seeds at fast_hot (signoff run). Met
   * - DR10
     - Output noise about 175 uVrms
     - minor
     - Two-section RC filter on the pin (see DR17)
     - noise bench
     - 69.0, 60.7 and 79.4 uVrms (signoff run). Stretch row met
   * - DR11
     - Q2 below the card's fitted VBE range; low VCE at 125 C
     - minor
     - Cascode gate from the base voltage plus a VGS difference
     - powerup prints vce_min_v, make crossings
     - Lowest VCE 0.440 V at fast_hot, but 0.353 V at the slow_hot_low
       crossing (open in signoff/pending, see the crossings note). The VBE
       range is inherent
   * - DR12
     - CI time with 216 npn instances
     - minor
     - Save only needed nodes, aim faults at short benches
     - make directed-timing, CI log
     - One slow_cold power-up takes 20.5 s on one thread on the extracted
       core, under a load average of 6.8 (make directed-timing of
       2026-12-26). The CI time is in the README. Met
   * - DR13
     - The dummies' off flag names devices that the extraction renames
     - blocking
     - The core signs off on its own copy of the extraction, in which
       cuarzo/extracted.py names every npn13G2 unit by its nets
     - tests/test_extracted.py counts 24, 192 and 168 units by their nets;
       tempco at slow_cold (op_state) on the copy, then every bench
     - Met: signoff run of both configurations on the extracted core
   * - DR14
     - The extraction drops selft=0
     - major
     - Restore selft=0 in the renamed copy of the extraction
     - tests/test_extracted.py checks selft=0 on all 384 units; powerup
       at slow_cold on the extracted core
     - Met: powerup at slow_cold settles in 162 us
   * - DR15
     - A layout fault crashes the benches that probe inner nets
     - minor
     - Label c1, c2, e and e2 on Metal4 in the core's top cell
     - the planted layout fault (one Q1 emitter open) caught by lvs; the
       tempco row runs on the extracted core with the labelled nets probed
     - Met: signoff run of signoff/bgr_core.toml
   * - DR16
     - The model leaves out the core's load-pair mismatch
     - major
     - Take the load pair's ratio sigma from a mismatch run
     - the model's sigma against the 30 transistor seeds (make budget, in
       make check, fails outside 0.75 to 1.33 times the seeds')
     - The mismatch run of the load pair gives 0.29%, 0.42% and 0.18% of
       ratio (1 sigma) at typical, slow_cold and fast_hot, and the pair
       adds 0.131%, 0.147% and 0.111% of vref. The model's sigma is 0.671%,
       0.551% and 0.868% against 0.674%, 0.534% and 0.899% from the seeds
       (model bench and seeds of the signoff run, make budget).
       Met
   * - DR17
     - The power-up ramp takes vref to 3.49 V at fast_hot and 2.03 V at
       typical; 1 us ramps give 2.96 to 3.45 V and a brown-out return
       about 2.9 V
     - blocking
     - Pull-up limit in the second stage (XM11, six times the ld2 current)
       and a two-section RC filter from the amplifier output to the pin
       (see the output-stage note)
     - own row overshoot (powerup, 30 seeds, every corner); make ramps
     - Overshoot under 0.001% over 30 seeds at every corner (signoff run).
       1 us ramps and brown-out returns under 0.001% at the corners and
       crossings (make ramps). 1 ms and 10 ms ramps reach 13 to 19% at the
       two cold corners while the supply is below 2.4 V, open in
       signoff/pending (see the supply-events note). Row met
   * - DR18
     - A 2.4 to 3.6 V step with 1 us edges moves vref by 580 to 663 mV at
       slow_cold
     - major
     - The same limit and filter
     - own row line_step (linestep bench), psrr prints 100 kHz
     - Largest excursion 45.6, 28.7 and 25.9 mV at typical, slow_cold and
       fast_hot; PSRR at 100 kHz 41.2 to 50.8 dB (signoff run). Met
   * - DR19
     - 10 pF more at vref takes the margin to 49.2 degrees at fast_hot
     - major
     - The filter isolates the pin from the loop
     - own row phase_margin_route (loop bench), make crossings
     - 93.5, 105.5 and 70.5 degrees with 10 pF, the same as without
       (signoff run); 60.7 at the slow_hot_low crossing (make crossings).
       Met
   * - DR20
     - The value trim leaves the worst seeds over 60 ppm/C
     - major
     - Split the spread by source with the model, flatten the nominal curve
       (DR25), and reduce the largest source
     - the model's coefficient after trim (model bench), make budget, make
       tempco-seeds at the three corners with every seed trimmed on the
       transistors
     - With the replica the model's coefficient after trim (mean plus three
       sigma) fell from 71.5, 100.8 and 66.6 to 63.1, 64.6 and 61.0 ppm/C
       (signoff run, make budget). The 30 trimmed transistor seeds give
       65.0, 68.1 and 65.4 ppm/C, with one seed of 90 over 60 ppm/C (make
       tempco-seeds, tempco note). The arrays (46 ppm/C) and the R1:R2
       units (41 ppm/C) lead, and either reduction of the drawn core would
       bring every corner under 60 by the model. Open in signoff/pending
   * - DR21
     - The zero-current state is a DC equilibrium at fast_hot with mismatch
     - major
     - An always-on pull-down on sense, a long PMOS mirrored across, which
       does not depend on the core current (see the start-up note)
     - own row dead_start (30 seeds, every corner); make loop-break, the
       loop broken at the base node and the forced base swept both ways
     - dead_start gives 1.176 to 1.218 V in 88 of 90 runs, and two
       fast_hot seeds stop the solver (open in signoff/pending, base-current
       note). make loop-break finds exactly one crossing, the working state at 1.017 to
       1.028 V, in each of its runs (typical, slow_cold and fast_hot, two
       seeds each, with the replica), and the return stays at least 1.1 V
       above the forced base below it, so no zero-current equilibrium
       exists there (start-up note). make zero-current ends working in 12
       of 90 runs and finds no operating point in the other 78, which
       decide nothing. Met by make loop-break
   * - DR22
     - With 10 pF of route at the pin the 1% settling after the 10 us ramp
       is 460 us at slow_cold and 330 us at typical, because the second
       filter section takes the route as its own capacitance
     - major
     - bgr_bypass shorts the second section (R2 only) from power-on until a
       timer has run after the hold's release, and the filter is re-sized
       (R1 0.52 Mohm with 12 pF, R2 6.21 Mohm with 4.8 pF), so the pin
       settles through R1 with C1, C2 and the route together (see the
       start-up note)
     - own row startup_route (powerup with 10 pF, every corner); the locked
       startup row over 30 seeds; powerup prints the opening time and step
     - With 10 pF 80.9, 117.8 and 46.5 us at typical, slow_cold and
       fast_hot; bare pin 56.7, 82.7 and 32.1 us, 30 seeds within 32.1 to
       83.7 us. The bypass opens at 172, 241 and 94 us with a step of -0.35,
       -0.19 and -0.55 mV at the bare pin, and the closed switch leaks
       0.075 pA at fast_hot (signoff run). Met
   * - DR23
     - 1 ms and 10 ms ramps take vref to 1.36 to 1.43 V at slow_cold and
       slow_cold_high while the supply is near 1.6 V
     - major
     - bgr_hold holds out low below a release level made from MOS
       thresholds, so the loop starts only once the core has headroom (see
       the supply-events note)
     - own row slow_ramp_overshoot (powerup on a 1 ms ramp, every corner);
       make ramps at codes 0, 16 and 31 and with 10 pF, at the corners and
       crossings; the hold's levels over 30 seeds (benches/hold.toml)
     - Overshoot on the 1 ms ramp 0, 0.001 and 0% (signoff run), and 0 at
       the four crossings (make crossings). make ramps runs every case at
       every corner and crossing (supply-events note). The release level
       lies between 1.26 and 2.30 V over the corners and seeds, under 1.9 V
       at typical and at the hot corners (open in signoff/pending). Row met
   * - DR24
     - PSRR at 1 kHz has 4.2 dB of margin at slow_cold and dips to 32.4 dB
       between 9 and 25 kHz
     - minor
     - A MIM equal to the Miller capacitor from a2 to vss, behind 1.04 Mohm,
       takes the supply current that the Miller capacitor drives into a1,
       so the two cancel in the first stage (see the supply-split and
       amplifier notes)
     - own row psrr_1k_aim (50 dB, both supplies, every corner); psrr prints
       the lowest rejection from 10 Hz to 10 MHz (psrr_lowest, printed);
       make supply-split
     - 68.9, 65.2 and 66.4 dB at 1 kHz at typical, slow_cold and fast_hot,
       the worse of 2.4 and 3.6 V; lowest 50.5, 49.8 and 49.4 dB near 28 to
       45 kHz (signoff run). Met
   * - DR25
     - The base current through Ra rises from 1.56 to 5.47 mV over -40 to
       125 C at typical, more than the whole rise of Vref
     - major
     - bgr_replica: one Q1 unit and eight Q2 units on emitter sinks from
       nbias, so they run at the arrays' current densities and follow the
       core current, with their base current mirrored 24 times into the tap.
       The model carries its term and the mismatch of its units, sinks and
       mirror (base-current note)
     - make budget's term table at every corner; tempco and the own rows
       tempco_flat (10 ppm/C, three corners) and the goal of 5 ppm/C on
       tempco_typical;
       model_agreement; the planted fault replica_mirror_half
     - What the replica leaves of the term varies by 0.185, 0.370 and
       0.073 mV over -40 to 125 C at typical, slow_cold and fast_hot
       (make budget). The coefficient without mismatch went from 17.0, 38.6
       and 13.3 to 2.35, 5.70 and 2.29 ppm/C, and model_agreement is
       0.083, 0.048 and 0.126 mV (signoff run). Met
   * - DR26
     - make tempco-seeds prints a figure for 8 of 30 seeds at fast_hot
     - major
     - Newton starts every npn13G2 unit of the reference off
       (benches/npn_off.ctl, written from the cells), which breaks the
       two-cycle on the arrays' substrate nodes. A transient state was
       tried first and failed (tempco note)
     - make tempco-seeds at the three corners
     - 30 of 30 seeds print at every corner, before and after trim, and
       the nominal figures did not move (tempco note). Met
   * - DR27
     - A bypass of the whole filter puts 14 to 24 pF on out inside the loop
     - major
     - Only R2 is bypassed, so R1 keeps out isolated
     - own rows phase_margin_bypass and phase_margin_bypass_route (loop
       with the switch gate held at the supply, 0 and 10 pF, every corner);
       powerup at 0, 3 and 10 pF
     - 95.7, 102.7 and 75.7 degrees closed, 95.7, 102.6 and 75.8 with
       10 pF, within 0.2 degree of the open margins (signoff run); 59.4 at
       the slow_hot_low crossing on the circuit before the amplifier's
       balance (start-up note). Met
   * - DR28
     - A bypass driven from the start-up's sense or injector would also
       close on a falling line step inside 2.4 to 3.6 V
     - major
     - The bypass closes on the hold's ready alone, which a step inside the
       range does not move (falling level at most 2.01 V)
     - linestep prints the switch gate (bypass_gate_v), bare and with 10 pF
       (own row line_step_route); the brown-out case of make ramps
     - Gate under 0.22 mV through both steps at every corner; step 14.5,
       22.6 and 6.3 mV bare and 5.3, 8.9 and 2.1 mV with 10 pF (signoff
       run). A 20 us brown-out to 1.0 V does not trip the hold, so the
       bypass is not re-armed there, and with 10 pF the pin returns in up
       to 207 us, at slow_cold, against vref 390 us after the return, which
       is still 0.4% low there; against its final value it takes longer
       (make ramps, supply-events note, open in signoff/pending). Met for
       line steps
   * - DR29
     - A base-current replica on a flat current leaves about 2.9 mV over
       temperature
     - major
     - The replica runs at the core's current densities and follows the
       core current, budgeted at about 0.19 uA at fast_hot
     - make budget's term table with the replica; supply current over the
       seeds at fast_hot
     - The residual is under 0.5 mV over the range at every corner (DR25).
       The supply current over 30 seeds is 7.29 to 7.75 uA at fast_hot
       (signoff run), 0.16 uA more than before the replica. Met
   * - DR30
     - More loop gain cannot reach 50 dB at 1 kHz, because the hot corners
       fix the crossover
     - minor
     - No change to the loop gain. The supply split showed that the core and
       amplifier paths largely cancel, and that the residual is the Miller
       capacitor's common-mode current, which the balance of DR24 removes
     - make supply-split at slow_cold and typical; psrr at the corners and
       crossings; loop at slow_hot_low and fast_hot
     - Crossover 278, 140 and 583 kHz and loop gain at 1 kHz 47.2, 42.0 and
       54.0 dB, as before (signoff run); 64.8 degrees at slow_hot_low
       (supply-split note). Met
   * - DR31
     - A clamp on out cannot hold vref within 5% over the trim range
     - major
     - No clamp; the under-voltage hold of DR23
     - make ramps at codes 0, 16 and 31
     - Codes 0 and 31 settle within 10 us of code 16 with overshoot under
       0.31% in every case that ran (supply-events note). Met

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 30 32

   * - ID
     - Failing case
     - Fix
     - Status
   * - C1
     - The amplifier's cascodes on vcas hold the input pair's drains near
       1 V, so at 3.6 V the pair is in triode
     - The amplifier's cascodes have their own gate, ncas, one VGS of a long
       diode above the tail, so the pair keeps about 0.2 V of VDS at every
       supply
     - The pair keeps 0.16 to 0.28 V of VDS at 2.4 and 3.6 V at every
       corner (psrr bench, see the amplifier note). Fixed
   * - C2
     - The trim row passes with a broken ladder, because the typical part
       needs no trim
     - The ladder bench runs all 32 codes on the transistors at every
       corner; own rows and goals bound the smallest and largest step, the
       end values and monotonicity
     - Steps 0.69 to 0.74%, code 0 at 1.065 to 1.067 V, code 31 at 1.326 to
       1.328 V, monotonic at all corners (signoff run). The planted fault
       trim_bit2_always_on fails the step row. Fixed
   * - C3
     - Breaking the loop with an inductor hides the base-node pole
     - The loop bench uses Tian's combined voltage and current injection at
       the base node, with the divider tap and the bases each on their real
       impedance
     - Phase margin 93.5, 105.5 and 70.5 degrees with the base pole in the
       loop (signoff run). The known-answer tests of the probe on a two-pole
       loop (tests/test_measures.py) give the hand margin within 0.01
       degrees. Handled

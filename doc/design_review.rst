Design review
=============

The plan was reviewed before the first circuit, and a second reading of the
plan and the specification added three cases (C1 to C3). This table keeps
each finding with its failing case, the fix, the run that covers it and the
status on the first transistor circuit. Figures come from the schematic. A
"signoff run" figure is from the run whose log is in build/signoff/cuarzo_ref
and a "signoff sim" figure from one bench at one corner; the directed runs
are make targets described in the directed-runs note.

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
     - R2:R1 = 24:6 rhigh units (4.00), chosen by a core sweep. The plan's
       3.58 assumed 0.63 V of VBE, the card gives 0.58 V
     - make directed-ratio, tempco bench
     - Core alone 4.4, 2.4 and 1.4 ppm/C (typical, slow_cold, fast_hot);
       24 is the best whole count at each corner. Vref 16.9, 38.5 and 13.3
       ppm/C (signoff run, tempco) once 168 dummies on c1 balance the
       collector-substrate leakage (see the tempco note). Met
   * - DR2
     - Trim centred on the wrong base voltage, code 13 gives 1.125 V
     - blocking
     - Fixed Ra0 of 5 units, code 16 gives 1.200 V
     - powerup at every corner, vref_untrimmed over 30 seeds
     - 1.1995, 1.2012 and 1.2017 V at code 16 without mismatch; 30 seeds
       within 1.1805 to 1.2366 V at all corners (signoff run). Met
   * - DR3
     - Injection into both loads has no defined direction
     - blocking
     - Injector on ld2 only, bias taps on ld2
     - make directed-offset (+5 and -5 mV of amplifier offset), powerup
       over 30 seeds
     - All six directed runs start, settling in 12.8 to 22.8 us, and the
       30 seeds start at every corner. Met
   * - DR4
     - A bare 3:1 current ratio leaves the injector partly on at the
       crossings
     - major
     - Sense tap from ld1 against a pull-down mirrored from the bias diode
       (1:10 by geometry), inverter takes the injector gate to vss
     - powerup inject_na at every corner, crossing runs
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
     - Cascode Miller into XM3's source; Cc 0.86 pF and 1.3 pF on ld2 set
       the crossover at 166 kHz at slow_cold
     - psrr at 2.4 and 3.6 V, loop at every corner
     - PSRR 46.7 dB at slow_cold, 51.6 at typical, 58.2 at fast_hot.
       fc 358, 203 and 681 kHz, gain at 1 kHz 49.9, 44.8 and 56.7 dB,
       phase margin 90, 98 and 74 degrees (signoff run). Met
   * - DR7
     - Offset gain is 5.4, not 2.7
     - major
     - Budget per corner with the corrected gain
     - make directed-offset (1 and 5 mV pairs)
     - Measured 2.74, 3.18 and 2.13 mV of vref per mV of offset. The load
       nodes move 0.43 V per volt of base voltage, not the 0.2 of the
       review, so the plan's offset and load lines are about 2 times high
   * - DR8
     - TC over mismatch is not seen by the tempco row
     - major
     - Arrays of 24 and 192 units
     - the model's TC over the seeds, one tempco run at the worst seed
     - Not built: the model is pending
   * - DR9
     - Supply current over 8 uA at fast_hot
     - major
     - Smaller auxiliary currents
     - idd_ua from powerup at every corner
     - 3.54, 1.95 and 7.74 uA (signoff run, powerup). Met, 0.26 uA left at
       fast_hot
   * - DR10
     - Output noise about 175 uVrms
     - minor
     - None for the binding rows; RC filter on vref planned
     - noise bench
     - 156, 163 and 138 uVrms (signoff run). Stretch row missed (pending)
   * - DR11
     - Q2 below the card's fitted VBE range; low VCE at 125 C
     - minor
     - Cascode gate from the base voltage plus a VGS difference
     - powerup prints vce_min_v
     - Lowest VCE 0.441 V at fast_hot, but 0.352 V at the slow_hot_low
       crossing (open, see the crossings note). The VBE range is inherent
   * - DR12
     - CI time with 216 npn instances
     - minor
     - Save only needed nodes, aim faults at short benches
     - CI log
     - One slow_cold power-up takes 10.8 s on one thread (make
       directed-timing). The whole CI run took 356 s on 8 cores. Met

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
     - Steps 0.69 to 0.75%, code 0 at 1.065 to 1.067 V, code 31 at 1.326 to
       1.328 V, monotonic at all corners (signoff run). The planted fault
       trim_bit2_always_on fails the step row. Fixed
   * - C3
     - Breaking the loop with an inductor hides the base-node pole
     - The loop bench uses Tian's combined voltage and current injection at
       the base node, with the divider tap and the bases each on their real
       impedance
     - Phase margin 90, 98 and 74 degrees with the base pole in the loop.
       Handled

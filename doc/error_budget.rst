Error budget
============

Vref = Vb (1 + Ra(code) / Rb) + Ib Ra. Before trim every random and process
term below adds to the error, and the trim removes the value part of it.
The trim does not touch the temperature coefficient.

The plan's column holds the hand numbers of the architecture plan (1 sigma at
27 C). The simulated column is refilled from this circuit on the schematic,
and each figure names its run.

Before trim
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 22 48

   * - Source
     - Plan
     - Simulated
   * - VBE spread, 24 and 192 units at 10% area each
     - 0.44% (0.58% at 125 C)
     - Not separated yet. It is inside the 30-seed spread below; the error
       model will split it
   * - Amplifier offset times its gain to vref
     - 0.7 mV x 5.4 = 0.32%
     - Gain 2.74, 3.18 and 2.13 at typical, slow_cold and fast_hot (make
       directed-offset), so 0.7 mV gives 0.16%, 0.19% and 0.12%. The offset
       sigma is still the hand number
   * - PMOS load mismatch, same gain
     - 0.20%
     - About 0.10% with the measured gain, hand number for the mismatch
   * - R2/R1 and Ra/Rb ratio mismatch
     - 0.10%
     - Not separated yet
   * - Base current through Ra
     - 0.3% systematic
     - 4.33 nA at typical (signoff sim loop, through the probe source)
       through 0.70 Mohm at code 16, 0.25%, absorbed by Ra0. 2.52 nA at
       slow_cold and 7.29 nA at fast_hot
   * - Process shift of VBE and rhigh
     - 1.5% systematic
     - Code 16 without mismatch gives 1.1995, 1.2012 and 1.2017 V
       (signoff run, powerup), at most +0.15%
   * - All random terms together
     - 0.59% (1 sigma)
     - 30 seeds of powerup (signoff run, vref_untrimmed): 0.78% at
       typical, 0.64% at slow_cold and 1.01% at fast_hot
   * - Total against 8%
     - 3.5 sigma of 0.59% plus 1.8% = 3.9%
     - 3.5 sigma of 1.01% plus the seeds' mean shift of 0.3% = 3.8% at
       fast_hot. The 30 seeds lie
       within 1.181 to 1.237 V

The 30-seed spread at typical (0.78%) is larger than the plan's 0.59%. The
offset gain is half the plan's, so the difference sits in the VBE and
resistor terms, which the error model will separate.

After trim
----------

.. list-table::
   :header-rows: 1
   :widths: 30 22 48

   * - Source
     - Plan
     - Simulated
   * - Trim step
     - 8.5 mV, at most 4.3 mV after trim
     - 0.69% to 0.74% a code over all corners (signoff run, ladder), so
       at most 4.5 mV after trim
   * - Range
     - -11.4% to +10.7%
     - Code 0 at 1.065 to 1.067 V and code 31 at 1.326 to 1.328 V
       (signoff run, ladder), about -11% to +10.5% of the code-16 value
   * - Switch resistance and ladder error
     - absorbed by the search
     - The trim search on the transistors picks code 16 and gives
       1.1995 V at typical (signoff run, trim)

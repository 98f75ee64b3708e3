Curvature correction
====================

The reference has no curvature correction. We built and ran five versions
of one, a cell named bgr_curv, and with the base-current replica in place
every version raised the largest coefficient over the three corners. We
took the cell out of the top level (the commit after the merge of these
trials), and the correction stays open in signoff/pending.

The reason is that the core's bow is small against its tilt, and the tilt
differs between the HBT corners. The replica alone gives 2.35, 5.70 and
2.29 ppm/C at typical, slow_cold and fast_hot. A correction of the same
weight at every corner removes about 1 ppm/C of bow and adds a tilt that
helps one corner and hurts another. The lever for the worst corner is the
tilt spread between HBT corners, which the value trim cannot reach.

What the core leaves
--------------------

The base voltage of the reference before this cell, fitted over -40 to 125 C
as a + b (T - 300 K) + m (k/q) T ln(T / 300 K), has nearly the same bow at
every corner but not the same tilt:

==========  ===============  ==========  =========================
Corner      b (uV/K)         m           box coefficient (ppm/C)
==========  ===============  ==========  =========================
typical     -23.2            0.210       3.93
slow_cold   -16.4            0.212       3.02
fast_hot    -19.4            0.224       1.82
==========  ===============  ==========  =========================

The curve is convex at every corner (falling at typical, rising at
slow_cold, U-shaped at fast_hot), so the correction must be concave. The m
term has a slope of m k/q, about 18 uV/K, at 300 K, so the net slope there is
-5.1, +1.9 and -0.1 uV/K at typical, slow_cold and fast_hot. That 7 uV/K
spread between typical and slow_cold comes from the VBE shift of the HBT
corners with R2:R1 fixed, and no term with the same weight at every corner can
remove it. A correction that removes the bow therefore leaves about 5 ppm/C
at typical or at slow_cold, and the sink's size trades one corner against
the other.

First cut, a sink on ld2
------------------------

The first cut was one long sg13_hv NMOS (0.3u x 300u) from ld2 to vss with
its gate on the base node. The base node holds about 1.02 V at every
temperature, so the sink's current rises far slower than the core's, which
follows about T^1.69. The amplifier holds ld1 at ld2, so the sink shifts the
arrays' collector-current ratio, and the base voltage moves by about 0.49 V
per unit of that ratio, a sensitivity that is itself proportional to T. The
gate draws no current, so the correction is the same at every trim code.
The sink had no npn unit of its own, and its weight followed the MOS
threshold and mobility, so it was not the planned CTAT-current correction.

The private bench ``base_tc`` of benches/directed/curvature.toml runs the
tempco bench's sweep and prints the box coefficient of the base node beside
that of vref. With the arrays' base current cancelled, vref would show the
base node's figure, because the divider ratio does not move with
temperature. vref itself still carries the uncancelled base current. Every
figure below is from the schematic blocks with the extracted core, at code 16,
without mismatch.

==========  =====================  =====================  ====================
Corner      base node (ppm/C)      vref (ppm/C)           vref (ppm/C)
            with bgr_curv          with bgr_curv          before bgr_curv
==========  =====================  =====================  ====================
typical     1.80                   19.05                  16.98
slow_cold   6.89                   42.48                  38.58
fast_hot    1.49                   13.63                  13.34
==========  =====================  =====================  ====================

The aims were 5 ppm/C at typical and 10 ppm/C at every corner for vref with
the base current cancelled. Both are met on the base node, with 3.2 ppm/C to
spare at typical and 3.1 ppm/C at slow_cold. The vref figures rise by 2 to
4 ppm/C, because the sink adds a positive tilt to the rising base-current
term. That term goes once the base current is cancelled.

The error model carries the sink as a current out of the ld2 load, taken from
a sweep of the cell itself against its gate at each temperature (curvature.txt of
the model bench), at the solved base voltage:

==========  ==============  ==============  ==========================
Corner      vref_error_mv   model vref (V)  sink at -40 / 27 / 125 C
==========  ==============  ==============  ==========================
typical     0.048           1.2032          5.3 / 6.8 / 8.6 nA
slow_cold   0.051           1.2043          3.8 / 5.2 / 7.0 nA
fast_hot    0.058           1.2053          7.2 / 8.8 / 10.6 nA
==========  ==============  ==============  ==========================

The supply pays the sink's current twice, since the ld1 load follows ld2, so
bgr_curv costs about 21 nA at fast_hot and 125 C. The sink also lifts the
untrimmed vref by about 4 mV at code 16.

Commands, at commit 71fb1fe:

- ``signoff sim benches/directed/curvature.toml base_tc --corner typical,slow_cold,fast_hot -j 2``
- ``signoff sim signoff/cuarzo_ref.toml tempco --corner typical,slow_cold,fast_hot -j 2``
- ``signoff sim signoff/cuarzo_ref.toml model --corner typical,slow_cold,fast_hot -j 2``

The figures before the cell are from the same commands on commit 989923c with
only the base_tc bench added.

With the base-current replica
-----------------------------

The replica cancels most of the arrays' base current, so vref now shows
nearly the base node's figure. The runs below are ``signoff sim
benches/directed/curvature.toml base_tc --corner typical,slow_cold,fast_hot -j
2`` on the schematic blocks with the extracted core, at code 16, without
mismatch. The first column is commit 7baeedc (main merged into this branch)
with bgr_curv emptied for the run, the second is commit 7baeedc as it stands.

==========  ======================  ======================
Corner      vref (ppm/C),           vref (ppm/C),
            replica only            replica and bgr_curv
==========  ======================  ======================
typical     2.35                    0.40
slow_cold   5.70                    9.51
fast_hot    2.29                    2.57
==========  ======================  ======================

With the replica in, the sink no longer improves the worst corner. Taking
the vref curves as linear in the sink's size (our estimate from these two
runs, not a run at each size), slow_cold rises from 5.70 to 9.51 ppm/C as the
sink goes from nothing to its built size, and typical falls from 2.35 to
0.40 ppm/C. No size of this sink lowers the largest figure below the 5.70
ppm/C of the replica alone. The built size keeps every corner under
10 ppm/C and typical under 5 ppm/C, with 0.49 ppm/C to spare at slow_cold.

The error model carries both terms after the merge. ``signoff sim
signoff/cuarzo_ref.toml model --corner typical,slow_cold,fast_hot -j 2`` at
commit 7baeedc gives a vref_error_mv of 0.086, 0.050 and 0.129, and a
coefficient after trim at 3 sigma of 62.7, 67.1 and 61.3 ppm/C at typical,
slow_cold and fast_hot.

Other benches
-------------

The cell's gate adds about 0.1 pF to the base node and its drain a few fF to
ld2. Every row below is met. The runs are ``signoff sim
signoff/cuarzo_ref.toml BENCH --corner typical,slow_cold,fast_hot -j 2`` at
commit 71fb1fe, with the rows' own 30 seeds for powerup (overshoot and
vref_untrimmed at all three corners) and ``--samples 0`` for deadstart. The
column before the cell is the datasheet's characteristics table (signoff run of
66c7a7d).

=====================  ==========================  =========================
Figure                 with bgr_curv               before
                       typical / slow_cold /
                       fast_hot
=====================  ==========================  =========================
settle_us              56.5 / 82.4 / 32.2          56.7 / 82.7 / 32.1
settle_us, 10 pF       80.9 / 117.5 / 46.6         80.9 / 117.8 / 46.5
idd_ua                 3.53 / 1.96 / 7.55          3.50 at typical
idd_ua, 30 seeds       3.36 to 3.59 / 1.86 to      not recorded
                       2.00 / 7.19 to 7.64
overshoot_pct, seeds   at most 0.0024              at most 0.0025
slow ramp overshoot    at most 0.00091             at most 0.00092
vref_untrimmed, seeds  1.1789 to 1.2254 V          1.1755 to 1.2215 V
deadstart vref_v       1.2031 / 1.2042 / 1.2053,   1.1755 to 1.2215 V,
                       no seeds                    30 seeds
pm_deg                 95.7 / 102.7 / 75.8         95.7 / 102.7 / 75.7
pm_closed_route_deg    95.7 / 102.7 / 75.9         95.7 / 102.7 / 75.8
psrr_db, 2.4 / 3.6 V   68.8 / 69.2, 65.2 / 65.4,   65.2 to 74.9
                       66.0 / 74.9
psrr_min_db            49.0 at fast_hot, 2.4 V     49.4
step_mv                12.8 / 20.3 / 6.2           14.5 / 22.6 / 6.3
step_mv, 10 pF         4.6 / 8.0 / 2.1             5.3 / 8.9 / 2.1
vn_uvrms               57.1 / 50.3 / 66.1          56.6 / 49.7 / 65.6
=====================  ==========================  =========================

The largest supply current over the seeds at fast_hot is 7.64 uA, 0.36 uA
under the 8 uA limit, and the sink accounts for about 21 nA of it.

Attempts
--------

1. A sink of the same kind on ld1 (0.4u x 100u, 25 nA at 27 C) with a long
   PMOS diode beside the ld2 load (0.3u x 110u) to take back its tilt. The
   base node's coefficient rose to 11.0, 10.8 and 3.6 ppm/C. A sink on ld1
   lowers the base voltage, and the product of its share and T is concave,
   so the shift was convex and added to the bow (m went from 0.21 to 0.67).
   The PMOS was meant to raise the tilt but lowered it by about 1.3 uV/K,
   because the share of a narrow long PMOS falls with temperature. Fix: the
   sink on ld2, without the PMOS.
2. The sink on ld2 at 0.3u x 180u: 1.12, 9.37 and 1.50 ppm/C. The bow went
   (m of -0.08, -0.09 and -0.03) but slow_cold kept a +16.8 uV/K tilt and
   missed the 10 ppm/C aim by only 0.6 ppm/C. From the two runs we took the
   corner figures as linear in the sink's size and in an added uniform tilt.
   The best balance of the two aims is 0.6 of this size with no added tilt.
3. The sink on ld2 at 0.3u x 300u, as built: 1.80, 6.89 and 1.49 ppm/C.

4. An npn pair in place of the sink (Widlar form). A flat current from the
   sink's NMOS (0.3u x 300u, gate on the base node) through a 1:1 PMOS
   mirror biases one diode-connected npn13G2 unit at node B. Six units with
   their bases on B and their emitters through about 3.6 Mohm of rhigh
   (w=1u, l=50u, 48 segments) to vss sink Ip from ld2 through an NMOS cascode on
   vcas (0.3u x 20u). Vref came out at 9.12, 18.15 and 12.16 ppm/C. The
   correction was nearly linear, 4.50, 5.48 and 6.74 mV at -40, 27 and 125 C
   at typical, so it added about +13 uV/K and took m only from 0.25 to 0.15.
   The cause is that Ip sets its own emitter voltage. With
   L = ln(Ic Ap / (Ip Ac)) and Ip = VT L / Rc, L falls with temperature only
   as (gc - 1.69) L / (1 + L) per unit of ln T, where gc is the exponent of
   Ic in T. The NMOS on the base node gives gc of about 0.9, so L fell only
   from 1.51 to 1.28 over the range (emitter node 30 to 44 mV at typical),
   and the added tilt always exceeds the bow it removes. A concave term with
   no net tilt needs 1 + L = 1.69 - gc, which is only possible for a current
   that is flat or falls with temperature.
5. The same pair with Ic falling with temperature. The NMOS gate moved to
   vcas (2.05 V, flat within 15 mV at typical), where a 0.3u x 3000u device
   carries 108, 95 and 78 nA at -40, 27 and 125 C on its own (gc about
   -0.6), and the PMOS mirror divides it by two. Rc was about 2.8 Mohm
   (w=1u, l=50u, 38 segments) and Qp eight units. The correction now peaked inside
   the range (6.00, 6.02 and 5.90 mV at 0, 27 and 125 C at typical) and m
   fell from 0.25 to 0.07, but vref gave 2.31 ppm/C at typical and 6.60 ppm/C
   at slow_cold, against 2.35 and 5.70 for the replica alone. The Newton
   solution at fast_hot failed from the power-up state, also with the cell's
   nodes added to the starting guess, so no fast_hot figure exists. The
   3000 um gate also puts about 4.5 pF on vcas, which its 0.05 uA tap charges
   in about 90 us. Not kept.

Neither npn variant reached the model, the full set of benches or the
mismatch run. Both were sized by hand and judged only by the base_tc bench
(commands as above, cell edited on top of commit 7baeedc, runs not
committed).

Open
----

- The CTAT-current correction with its own npn units is not built. Attempt
  5 shows that it needs a bias current that falls with temperature from a
  small device that does not load vcas.
- A correction only pays once the tilt spread between the HBT corners is
  removed. That needs a term that follows the HBT corner, such as a trim of
  the PTAT weight, which the present value trim does not have.
- The benches of these trials (the base_tc deck and its configuration) left
  the tree with the cell. They are in the history at commit 7baeedc.

Trim ladder
===========

bgr_trim divides vref down to the base node of the core. Rb runs from the tap
to vss, and above the tap a fixed Ra0 sits in series with a 5-bit ladder of 1,
2, 4, 8 and 16 units. Each segment is shorted by an sg13_hv PMOS, so a high bit
turns its switch off and adds its segment. Code 16 is the untrimmed code.

Every resistor is one rhigh unit of 1 um by 22.5 um (33.4 kohm at 27 C, tt).
Ra0 is 5 units and Rb is 123 units, strung in series. Because the units are
identical, the divider ratio carries neither the process shift nor the +1 sigma
mismatch mean that the kit draws for each rhigh instance. With Vb = 1.022 V and
4.5 nA of base current, 21 units above the tap give 1.200 V at code 16, and the
divider draws 0.25 uA.

Ports
-----

=====================  ==========  ==========================================
Pin                    Direction   Level
=====================  ==========  ==========================================
vref                   input       1.065 V (code 0) to 1.327 V (code 31)
base                   output      tap, about 1.022 V, to the core's bases
vss                    ground      0 V
trim0 to trim4         input       vss or vdd, static, trim0 is the LSB
=====================  ==========  ==========================================

Devices
-------

==================  =====  ===========================  ============================
Device              Count  Size                         Use
==================  =====  ===========================  ============================
rhigh               159    w 1 um, l 22.5 um            Ra0 (5), ladder (31), Rb (123)
sg13_hv_pmos        5      w 40 um, l 0.45 um, ng 8     segment switches
cap_cmim            1      48 um by 48 um (3.45 pF)     Cff from vref to the tap
cparasitic          6      30 fF tap, 20 fF a node      estimated wire loads
==================  =====  ===========================  ============================

Rb and the larger segments use a local subcircuit of eight units in series,
whose instances each draw their own mismatch.

We first tried a unit of 2 um by 47 um. It matches better (0.52% against 0.85%
per unit for 1 um by 23.5 um, over 20 seeds at typical), but its own
capacitance to the substrate is 11.1 fF against 3.5 fF, and in trim_ac at typical it raised the
tap capacitance from 0.79 pF to 1.2 pF. The ratio error reaches vref scaled by
Ra/(Ra + Rb), about 0.15, so the narrow unit leaves about 0.04% (1 sigma) on
vref before trim. We kept the narrow unit.

Switches
--------

Each switch has its source and n-well on the upper end of its segment, so the
on-resistance has no body effect and does not follow vdd. With the gate at vss
the switch has only the ladder voltage as gate drive, 1.06 V at code 0.

The segments are stacked with the MSB next to Ra0 and the LSB next to vref.
At the 15 to 16 carry the four switches that turn on then sit near vref, while
the switch that turns off sits near 1.06 V, so their on-resistances partly
cancel in the step. The worst on-resistance in trim_codes is 646 ohm
(slow_cold) and 643 ohm at slow_hot_low, where the unit falls to 19.95 kohm.

Feed-forward capacitor
----------------------

trim_ac measures the tap admittance with the real core and splits it into the
core's part and the rest. The core puts 0.57 pF on the tap at typical (0.53 to
0.62 pF over the corners), including its own 0.12 pF of base wiring, against
the first guess of 0.7 pF. With our 30 fF of tap wiring, Cbase is 0.60 pF, and
Ra Cff = Rb Cbase at code 16 asks for 3.5 pF. We placed 48 um by 48 um
(2304 um2). At typical Ra Cff is 2.42 us and Rb Cbase is 2.47 us.

The rhigh strings also carry distributed capacitance, 0.19 pF more at the tap,
so the transfer is not perfectly flat. At code 16 the gain sags by up to 4.2%
near 300 kHz at typical and rises 1.8% above its DC value at 10 MHz, with at
most 2.0 degrees of phase at any corner. Cff is fixed while Ra changes with the
code, so codes 0 and 31 move the pole and zero apart.

Results
-------

trim_codes runs all 32 codes in two copies of the cell. One has vref forced at
1.2 V and gives the ratio. In the other an ideal error amplifier holds the tap
at 1.022 V, so vref and the switch gate drive are those of the closed loop. A
bench current sink stands in for the core's bases at 2.6 nA below 0 C, 4.5 nA
at 27 C and 9.4 nA at 125 C. Steps are in percent of the code-16 vref and are
compared with the mean step of that corner.

trim_codes, by corner:

==============  =====  =====  =====  =====  =======  =======  =======  =====  =====
Corner          LSB    Min    Max    Dev    Code 0   Code 16  Code 31  Ron    Leak
                (%)    (%)    (%)    (LSB)  (V)      (V)      (V)      (ohm)  (uV)
==============  =====  =====  =====  =====  =======  =======  =======  =====  =====
typical         0.703  0.694  0.728  0.035  1.06496  1.20005  1.32654  525    0.002
slow_cold       0.702  0.694  0.720  0.026  1.06473  1.19945  1.32567  646    0.000
fast_hot        0.705  0.691  0.744  0.056  1.06546  1.20106  1.32786  464    13.4
fast_cold_high  0.702  0.697  0.716  0.019  1.06453  1.19936  1.32567  411    0.2
slow_cold_high  0.702  0.694  0.720  0.026  1.06473  1.19945  1.32567  646    0.000
fast_hot_low    0.705  0.691  0.745  0.056  1.06546  1.20107  1.32786  464    10.7
slow_hot_low    0.704  0.685  0.756  0.075  1.06584  1.20128  1.32786  643    9.2
==============  =====  =====  =====  =====  =======  =======  =======  =====  =====

The ratio at code 16 is 0.8516 at typical (0.8508 to 0.8521 over the corners,
mostly from the base current). Every step stays within 0.075 LSB of the mean,
against our own aim of 0.2 LSB. Leak is the vref shift at code 31 from the drain
and gate currents of the off switches. It stays under 14 uV.

trim_ac drives vref from 1 kHz to 10 MHz with the tap on bgr_core. A behavioural
error amplifier and cascode gate hold the core at its operating point and act
at DC only. Zero and pole are the low-frequency values of the coupling and
total tap admittances.

trim_ac, by corner, at code 16:

==============  ========  =========  =====  ======  ======  ======  =====  =====
Corner          Core      Tap total  Cff    Zero    Pole    10 MHz  Phase  Ib
                (pF)      (pF)       (pF)   (kHz)   (kHz)   (%)     (deg)  (nA)
==============  ========  =========  =====  ======  ======  ======  =====  =====
typical         0.572     0.794      3.45   65.6    62.7    +1.8    1.8    4.38
slow_cold       0.618     0.844      3.79   41.1    39.5    +2.7    1.7    2.58
fast_hot        0.534     0.752      3.10   122.1   115.7   +0.5    2.0    7.59
fast_cold_high  0.611     0.837      3.79   41.1    39.6    +2.7    1.7    2.54
slow_cold_high  0.617     0.843      3.79   41.1    39.5    +2.7    1.7    2.58
fast_hot_low    0.543     0.761      3.10   122.1   115.4   +0.5    1.9    7.65
slow_hot_low    0.564     0.781      3.10   122.0   115.6   +1.2    1.9    8.96
==============  ========  =========  =====  ======  ======  ======  =====  =====

At code 0 the zero and pole are 272 and 233 kHz at typical, and at code 31
they are 39 and 40 kHz. The 10 MHz gain there is 8 to 10% under and 11 to 14%
over the DC ratio, with at most 4.5 degrees of phase at any corner. The divider loads vref
with 1.2 pF at 1 MHz (1.15 to 1.26 pF).

Checks outside the decks
------------------------

- We ran trim_codes at typical with the kit's mismatch libraries for seeds 1 to
  8. The largest step deviation was 0.089 LSB, and the code-16 vref stayed
  between 1.19948 and 1.20100 V.
- The n-well to substrate junction of the switches is not in the MOS model.
  As an estimate we used the kit's deep n-well to substrate diode at 7 um by
  13 um for each well. At 1.33 V and 125 C it leaks 0.21 nA, which moves vref
  at code 31 by about 0.11 mV. At code 16 the upper wells sit at vref and
  the effect is negligible.

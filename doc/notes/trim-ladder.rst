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

A wider unit matches better, but it carries more capacitance to the
substrate, which Cff must cover. The ratio error reaches vref scaled by
Ra/(Ra + Rb), about 0.15, so the narrow unit's poorer matching costs little,
and we kept it.

Switches
--------

Each switch has its source and n-well on the upper end of its segment, so the
on-resistance has no body effect and does not follow vdd. With the gate at vss
the switch has only the ladder voltage as gate drive, 1.06 V at code 0.

The segments are stacked with the MSB next to Ra0 and the LSB next to vref.
At the 15 to 16 carry the four switches that turn on then sit near vref, while
the switch that turns off sits near 1.06 V, so their on-resistances partly
cancel in the step.

Feed-forward capacitor
----------------------

Cff is sized so that Ra Cff = Rb Cbase at code 16, where Cbase is the core's
capacitance on the tap with its base wiring and our 30 fF of tap wiring. We
placed 48 um by 48 um (2304 um2).

The rhigh strings also carry distributed capacitance, so the transfer is not
perfectly flat. Cff is fixed while Ra changes with the code, so codes 0 and 31
move the pole and zero apart.

Not in the models
-----------------

The n-well to substrate junction of the switches is not in the MOS model, so
its leakage is in no bench's figures.

Core layout
===========

bgr_core is drawn by layout/bgr_core.py with klayout.db, and `make gds` writes
build/gds/bgr_core.gds. The script places cells and draws wires. The npn units
are copies of the kit's fixed npn13G2 cell from sg13g2_pr.gds, and the rhigh,
sg13_hv_pmos and sg13_hv_nmos devices are the kit's PCells from SG13_dev. The
script loads that library itself, so it runs under the plain python3.

Array
-----

The 384 npn13G2 units form 16 rows of 24 at a pitch of 6.70 um by 7.11 um,
which abuts their bounding boxes. The two outer rings are dummies. The inner
block of 12 by 20 holds the 24 Q1, the 192 Q2 and 24 more dummies. Every inner
row holds two Q1, half the block's width apart, and every inner column holds
at least one. The Q1 pattern, and with it the inner dummies and Q2, is
unchanged by a half turn about the array's middle, so the centroids of Q1, Q2
and the dummies coincide and linear gradients cancel in both directions. A
test (tests/test_layout.py) checks the counts, the half turn and the
centroids on the placement alone.

A contacted ptap row (Activ, pSD, Cont and Metal1 on vss) runs across the
array under row 0, above row 15 and between every four rows. No N+ area of
the array is more than two rows (14.2 um) from one. The npn13G2 cell's own
Activ ring satisfies the kit's LU.b, but it has no contact, so without these
rows the extraction does not join the substrate to vss.

Odd rows are mirrored, so each pair of rows faces one routing channel. The
collector side of a pair carries c1, c2 and e, and the base side carries base,
vss and e2, on Metal3 tracks 0.3 um wide. Each pin reaches its track on a
Metal2 stub. The stubs of the two rows of a channel sit at different x, so no
stub crosses another net's stub. Tracks run from their last stub to a Metal4
vertical at the side of the array: base, e2 and e on the left, c1, c2 and vss
on the right.

Resistors, loads and cascodes
-----------------------------

The 30 rhigh units (w 1 um, l 6 um) stand in one row under the array in the
order R2 R2 R1 R2 R2, six times, with a shorted dummy unit on vss at each end.
The unit pitch is 2 um, because at 1.6 um the units' EXTBlock (0.31 um) and
SalBlock (0.42 um) spacings fail. R2 runs in series from e to vss on Metal1
and steps over each R1 unit under the row. R1 runs in series from e to e2 on
Metal3. A contacted ptap rail under the row carries vss.

The loads are four sg13_hv_pmos units of 4 um by 16 um in the order
XMP1A XMP2A XMP2B XMP1B, between two dummy units with every terminal on vdd,
in one n-well with a contacted ntap rail on vdd. The two cascodes stand side
by side at the right end of the same strip with their own contacted ptap.

Labels
------

Every label is on metal in the top cell.

=====  =======  =======================================
Net    Layer    Kind
=====  =======  =======================================
vdd    Metal1   port, on the ntap rail
vss    Metal1   port, on the lowest ptap row
base   Metal4   port, on its vertical
vcas   Metal1   port, on the cascode gates
ld1    Metal3   port, on its bus
ld2    Metal3   port, on its bus
c1     Metal4   text, on its vertical
c2     Metal4   text, on its vertical
e      Metal4   text, on its vertical
e2     Metal4   text, on its vertical
=====  =======  =======================================

Results
-------

From `signoff run signoff/bgr_core.toml` and `make extracted` of
2026-12-25, on the drawn layout. The run ended in SIGNOFF PASS.

=============================  ==========================================
Item                           Result
=============================  ==========================================
Cell                           168.85 um by 138.72 um, 23423 um2
DRC, kit deck                  no violation
LVS                            420 devices and 6 ports match
Temperature coefficient        16.97, 38.57 and 13.34 ppm/C at typical,
                               slow_cold and fast_hot, extracted core
Planted layout fault           caught by lvs
Wiring capacitance             base 304 fF, c1 232 fF, c2 205 fF, e 112 fF,
                               e2 375 fF, ld1 35 fF, ld2 35 fF
=============================  ==========================================

The capacitances are the sums of Magic's capacitors on each net, couplings
included. Much of base and e2 is inside the npn13G2 cell, between its B bar
and its emitter box.

Findings
--------

- With one set of six tracks per row at a 0.7 um pitch, the first drawing
  had 225 fF between c1 and c2 and 204 fF between c2 and e, and 616 fF on e2
  in all. We mirrored the odd rows so that a pair of rows shares its
  channels, which halves the tracks and spreads them to a 1.0 and 1.2 um
  pitch, and cut every track at its last stub. c1 to c2 fell to 60 fF and c2
  to e to 12 fF.
- A Q1 unit whose emitter stub is left out (tests/faults/q1_emitter_open.patch)
  fails lvs. signoff reports the emitter island as an unmatched net and one
  more npn13g2 class in the layout than in the schematic, although it mends
  the emitter that Magic alone leaves open on every unit.
- The extraction numbers every device (the npn13g2 units are X40 to X423)
  and gives the units nx=1 only, so selft falls back to the kit's default of
  1, and the schematic's instance names (XQD_0 and so on) do not reach the
  drawn units. The net names c1, c2, e and e2 come through from the labels.
  The core therefore signs off on a copy made by cuarzo/extracted.py (`make
  extracted`), which names each unit by its nets (XQ1_k, XQ2_k, XQD_k) and
  sets selft=0 on all 384. It writes nothing when a unit sits on other nets
  or a count differs from 24, 192 and 168.
- Magic extracts the body of each rhigh unit as a floating net with about
  1 fF to vss, which signoff ties to ground through 1e15 ohm. The dummy
  PMOS unit next to the ntap rail takes the rail's area as its source area
  (as=48.52p). Both are harmless.
- The kit's deck checks the spacing beside a wide line with shielding, so a
  wide line's own edge hides it from a wide neighbour. The project's own
  rule script (layout/rules.py, `make rules`) measures without shielding,
  and its tests hold two wide lines side by side. On the
  core (make rules of 2026-12-25) it finds no line closer than 0.44 um to a
  wide Metal1 line and 0.48 um to a wide Metal2 or Metal4 line, and no N+
  area further than 10.16 um from a contacted tie.
- `signoff extract` reads the whole configuration and stops when the file
  that `extracted` names does not exist, which is the case on a clean clone
  before the named copy is made. signoff/bgr_core.toml therefore takes the
  path from the variable named, and `make extracted` clears it (`-D
  named=`) for the extraction only, so that run writes signoff's own
  netlist and every later run signs off on the named copy.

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

``make zero-current`` looks for the equilibrium itself
(benches/zero_current.toml). Each run starts Newton from the zero-current
nodeset of the dead_start bench, with gmin and source stepping but without
ngspice's transient fallback. A run that finds no operating point prints
nothing, and one that ends with the core off shows a zero-current
equilibrium. The repaired circuit's figures are from make zero-current of
2026-12-25, and those before the repair from the same check on the first
circuit, the same day.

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
mismatch values than the schematic's.

``make tempco-seeds`` runs the tempco bench over 30 seeds at fast_hot. Before
the repair, 10 seeds printed a figure, 11 sweeps reached the zero-current
state and 9 found no operating point. On the repaired circuit 11 seeds print a
figure (1.3 to 80.9 ppm/C), no sweep reaches the zero-current state, and 19
find no operating point (make tempco-seeds of 2026-12-25, schematic). On the
extracted core 8 seeds print a figure (2.7 to 38.9 ppm/C) and 22 find no
operating point in Newton, gmin stepping or source stepping (make
tempco-seeds of 2026-12-25, extracted core). The seeds draw other mismatch
values there, because the drawn core lists its devices in another order. We
did not read the substrate nodes of those 22 runs again.

None of the 19 failures on the schematic reaches the zero-current state.
Before the repair the same non-convergence sent gmin and source stepping into
the zero-current state, which is how DR21 first showed. The tempco-over-seeds
check stays open in signoff/pending with these figures.

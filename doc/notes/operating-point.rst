Operating point
===============

The first tempco, psrr and noise decks printed no figure at any corner,
because ngspice found no operating point for the whole circuit.

What we saw
-----------

- Newton from the default start diverged, and gmin stepping, source stepping
  and the transient operating point all failed, often with NaN on every node
  and "singular matrix" in the trim string.
- Up to the start-up threshold the zero-current state is a solution as
  well (see the start-up note), so source stepping from 0 V meets a fold.
- The LDO load's ideal tail current source drove its tail far below vss while
  the gates were low, which was enough on its own to stop the solver.

Fix
---

- benches/op_state.inc runs the power-up transient first, hands its end state
  to Newton as .nodeset values through alterparam and reset, and the deck then
  solves the operating point in DC. Every operating-point bench (tempco, psrr,
  loop, noise, trim, ladder) includes it, and its supply source carries the
  pwl ramp next to its dc value.
- The LDO load's tail is a mirrored NMOS sink fed from the bench supply.
- The tempco sweeps start at the corner's own temperature and follow the
  solution outward in 1 C steps.

Power-up step collapse
----------------------

With gear integration, trtol=1 or the default, some mismatch samples stopped
with "timestep too small" near 1.2 to 1.3 V of the ramp, blaming xq1_0, the
supply node or the start-up sense node. Three causes were found and removed:

- The start-up pull-down was a stack of eight 0.3 um by 200 um NMOS with their
  gates on vdd. During the ramp the channel charge of those large gates pushed
  the floating nodes between them to 5 to 7 V, far above the supply, which is
  a charge-partition artefact of the model on floating nodes. The stack was
  replaced (see the start-up note).
- The supply pin had no capacitance, so the 10 ohm source fed a node with
  almost none. The benches now put 1 nF at the pin, 10 ns with the source
  resistance, well inside the 10 us ramp.
- Trapezoidal integration with reltol=1e-4 and a 0.1 us step ceiling ran every
  seed that gear had stopped on.

After these changes the 30 seeds of powerup ran at all three corners
(signoff sim powerup, each corner). Gear, the usual advice for stiff circuits,
did not hold for this one.

Transient fallback and shunt
----------------------------

- When Newton, gmin and source stepping all fail, ngspice keeps the end of a
  10 us transient as the operating point and says nothing more. With the pin
  filter that state is far from settled. The loop bench at slow_cold printed
  no figure that way, because its core check failed. benches/op_state.inc
  now hands the filter, limiter and always-on nodes to Newton too, and
  switches the fallback off, so a run without an operating point stops with
  an error.
- A shunt of 1e14 ohm on every node (the configuration's spice options) lets
  the power-up transient take its first steps at fast_hot, where it stopped
  at 2 ns on the circuit with the filter.
- At fast_hot with mismatch, Newton finds no operating point for many seeds
  (make tempco-seeds, see the start-up note). The sign-off benches run their
  operating points without mismatch, so CI is not affected. The tempco run
  over the seeds is.

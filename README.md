# cuarzo-ref

cuarzo-ref is a 1.2 V Brokaw bandgap reference for the LDOs of a
battery-powered power-management chip in IHP SG13G2. It runs from a 2.4 to
3.6 V rail over -40 to 125 C, draws under 8 uA, and has a 5-bit value trim
on static pins and its own start-up. Every block is hand-written SPICE on the
kit's devices, simulated in ngspice 45.

## Block diagram

```
 vdd ──────┬──────────────────┬──────────────────┬───────────────────┐
        bgr_core           bgr_bias           bgr_amp            bgr_startup
  PMOS diode loads ─ld2 taps─▶ nbias, ncas ─▶ tail, 2nd-stage sink    │
   ld1, ld2 ───────────────────────────────▶ in+ (ld1), in- (ld2)    │ injector on ld2,
   vcas ◀── cascode gate from the base        out, pull-up limit     │ sense tap on ld1,
   NMOS cascodes                                 │   bgr_filter      │ pull-downs from nbias
   Q1 (24), Q2 (192), 168 dummies, R1, R2        ├──▶ R1 ─ mid ─ R2 ──▶ vref (pin)
                                    bgr_hold ────┤         bgr_bypass
                               (holds out low,   │      (shorts R2 until
                                drives ready) ───┼────▶ a timer after ready)
   base ◀──────────────────────────────── bgr_trim: Rb, Ra0, 5-bit ladder, Cff
   base ◀── bgr_replica: one Q1 and eight Q2 units on sinks from nbias, base current x 24
 vss ──────┴──────────────────┴──────────────────┴───────────────────┘
```

The amplifier holds ld1 and ld2 equal, which sets equal collector currents
in Q1 and Q2, and drives the internal node out. bgr_trim divides out down to
the common base node, so out = Vb (1 + Ra(code) / Rb) + (Ib - Ir) Ra. Code 16
is the untrimmed code. bgr_replica runs one Q1 unit and eight Q2 units at the
arrays' current densities from sinks that follow the core current, and
mirrors their base current 24 times into the base node, so Ir cancels the
arrays' base current Ib at every code and temperature. bgr_filter, two RC sections of 6.2 us and 30 us, carries out
to the vref pin, so supply edges and capacitance at the pin stay outside the
loop. A capacitor equal to the Miller capacitor, behind 1.04 Mohm on the
amplifier's mirror side, cancels the supply current that the Miller
capacitor drives into the first stage, which sets the supply rejection.

While the supply comes up, bgr_hold keeps out low until the supply has
passed a release level, so a slow ramp cannot drive vref high while the
core has no headroom, and then raises ready. bgr_bypass shorts the filter's
second section from power-on until a timer started by ready has run, so the
pin settles within the start-up time with a long route on it.

## Ports

| Pin | Direction | Level |
|---|---|---|
| vdd | supply | 2.4 to 3.6 V |
| vss | ground | 0 V |
| vref | output | 1.200 V after trim; drives MOS gates only (an LDO error amplifier's input pair), since the pin sits behind 6.7 Mohm of filter and 1 nA of DC load moves it by 6.7 mV; up to 10 pF of route is allowed beside the LDO pair |
| trim0 to trim4 | input | static, tied to vdd or vss; trim0 is the LSB, code 16 untrimmed |

## Core layout

The core, bgr_core, is drawn by layout/bgr_core.py with klayout.db (`make
gds`, build/gds/bgr_core.gds, never committed). It is 168.85 um by 138.72 um.
The 384 npn13G2 units stand in a 16 by 24 array of the kit's fixed cell, with
two outer rings of dummies and Q1 placed in a pattern that a half turn about
the array's middle leaves unchanged, so the centroids of Q1 and Q2 coincide.
Contacted ptap rows on vss run between every four array rows. R1 and R2 share
one row of 30 rhigh units (R2 R2 R1 R2 R2, six times) with a dummy at each
end, and the PMOS loads stand in ABBA order between dummies. The layout note
in doc/notes gives the routing, the labels and the findings.

![bgr_core layout](doc/bgr_core_layout.png)

The picture is made by layout/png.py (`make layout-png`).

signoff/bgr_core.toml signs off the core alone: the kit's DRC deck, LVS, the
extraction, the temperature coefficient row on the extracted core, and a
planted layout fault (one Q1 emitter left open), which lvs must catch. The
project's own rule script, layout/rules.py (`make rules`), measures LU.b with
contacted ties only and the spacing beside wide metal on the same GDS.

## Error model

cuarzo/model.py computes Vref(T, code) from the design's equations, with the
unit counts, the resistor ratios and the ladder as constants and the device
behaviour from simulations at each corner: the Gummel table of one npn13G2
unit, the leakage of a dummy, both rhigh unit sizes, a trim switch, a core
load, the amplifier's systematic offset, the replica's sink and mirror, and
a mismatch run of the amplifier, the load pair, the npn units, the rhigh
units and the replica's sink and mirror. The model bench of
signoff/cuarzo_ref.toml runs all of it on the extracted core, runs the whole
circuit over temperature at code 16, and prints the largest difference
(model_agreement), the trimmed yield and the coefficient after trim over the
model's 1000 parts. `make budget` splits the spread by source and holds the
model's sigma against the 30 transistor seeds. The error model note and the
error budget in doc give the method and the figures, and doc/datasheet.rst
gives every figure of the reference with its source.

## Results

Every figure below is from `signoff run signoff/cuarzo_ref.toml` of
2026-12-26 on the circuit with the base-current replica (commit 35db7b9),
at code 16 unless it is the trimmed value. That run ended in SIGNOFF FAIL
on one own row alone, dead_start, because two of its 90 runs stopped the
solver (signoff/pending, base-current note); every other row passed. The
seed ranges of settling, supply current and dead start are read from the
same run's powerup and deadstart logs, and the model's sigma and its
coefficient after trim from its model logs and `make budget`. Every bench
simulated the extracted core (the named copy of `make extracted`) with the
other eight blocks as schematics and their estimated wire loads. Corners are
typical (tt, 3.0 V, 27 C), slow_cold (ss, 2.4 V, -40 C, passives and HBT at
wcs) and fast_hot (ff, 3.6 V, 125 C, at bcs).

| Row | Limit | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| Vref at code 16 | 1.104 to 1.296 V | 1.1964 | 1.1995 | 1.1985 | powerup |
| Vref at code 16, 30 mismatch seeds | 1.104 to 1.296 V | 1.180 to 1.209 | 1.186 to 1.211 | 1.176 to 1.218 | powerup |
| Vref after trim (code) | 1.194 to 1.206 V at typical | 1.1964 (16) | | | trim |
| Temperature coefficient, -40 to 125 C | at most 60 ppm/C | 2.35 | 5.70 | 2.29 | tempco |
| Temperature coefficient without mismatch (own row) | at most 10 ppm/C | 2.35 | 5.70 | 2.29 | tempco |
| Temperature coefficient at typical (stretch, goal 5) | at most 30 ppm/C | 2.35 | | | tempco |
| Supply current, 30 seeds | at most 8 uA at typical | 3.39 to 3.61 | 1.87 to 2.01 | 7.29 to 7.75 | powerup |
| PSRR at 1 kHz, worse of 2.4 and 3.6 V | at least 40 dB | 63.1 | 60.6 | 62.6 | psrr |
| PSRR at 1 kHz, 50 dB aim (own row) | at least 50 dB | 63.1 | 60.6 | 62.6 | psrr |
| Lowest PSRR, 10 Hz to 10 MHz, worse supply (stretch) | at least 40 dB | 50.4 at 45 kHz | 49.7 at 28 kHz | 48.8 at 25 kHz | psrr |
| PSRR at 100 kHz, worse of 2.4 and 3.6 V | unjudged | 52.5 | 55.9 | 51.2 | psrr |
| Settling after a 10 us ramp, within 1%, 30 seeds | at most 200 us | 60.1 to 63.0 | 84.6 to 86.0 | 46.7 to 49.4 | powerup |
| Settling with 10 pF at vref (own row) | at most 200 us | 83.7 | 119.4 | 57.9 | powerup |
| Phase margin | at least 55 deg | 95.2 | 102.7 | 75.1 | loop |
| Phase margin, bypass closed, 0 and 10 pF (own rows) | at least 55 deg | 95.2, 95.3 | 102.7, 102.7 | 75.2, 75.2 | loop |
| Crossover, loop gain at 1 kHz | unjudged | 282 kHz, 47.2 dB | 142 kHz, 42.1 dB | 585 kHz, 54.0 dB | loop |
| Noise, 10 Hz to 100 kHz (stretch) | at most 100 uVrms | 56.9 | 50.0 | 65.7 | noise |
| Overshoot at power-up against vref 390 us after the ramp, 30 seeds (own row) | at most 5% | under 0.04 | under 0.07 | under 0.002 | powerup |
| Overshoot on a 1 ms ramp against vref 390 us after the ramp (own row) | at most 5% | 0.0002 | 0.018 | 0.0001 | powerup |
| Line step 2.4 to 3.6 V and back, 1 us edges (own row) | at most 60 mV | 14.2 | 22.0 | 6.2 | linestep |
| Line step with 10 pF at vref (own row) | at most 60 mV | 5.0 | 8.8 | 2.0 | linestep |
| Phase margin with 10 pF at vref (own row) | at least 55 deg | 95.2 | 102.7 | 75.1 | loop |
| Start from the zero-current state, 30 seeds (own row) | 1.104 to 1.296 V | 1.179 to 1.209 | 1.186 to 1.211 | 1.176 to 1.218 in 28 runs, 2 stopped (pending) | deadstart |
| Injector current at 400 us (own row) | at most 1 nA | 1.5e-7 | 1.4e-11 | 4.3e-4 | powerup |
| Bypass opens at, and its step at the bare pin | unjudged | 175 us, -0.33 mV | 243 us, -0.19 mV | 94 us, -0.48 mV | powerup |
| Trim step, smallest to largest (own rows) | 0.5 to 0.9% | 0.681 to 0.715 | 0.684 to 0.710 | 0.677 to 0.729 | ladder |
| Vref at code 0 and code 31 (own rows) | at most 1.111, at least 1.304 V | 1.064, 1.321 | 1.066, 1.323 | 1.066, 1.323 | ladder |
| Model against transistors, -40 to 125 C | at most 2 mV | 0.083 | 0.048 | 0.126 | model |
| Trimmed yield of the model's 1000 parts (stretch) | unjudged | 100% | 100% | 100% | model |
| Coefficient after trim, model, mean plus 3 sigma | unjudged | 63.1 | 64.6 | 61.0 | model |
| Sigma of Vref at code 16, model and 30 seeds | unjudged | 0.702%, 0.665% | 0.568%, 0.531% | 0.917%, 0.891% | model, powerup |

The settled value of the power-up rows is vref over the last 20 us of a run
that ends 390 us after the last supply edge. At slow_cold vref is still
moving then, so against its final value the overshoot is larger than the
overshoot and slow_ramp_overshoot rows give, and the settling after a
brown-out is longer.

The supply current and trim rows are judged at typical only, and the supply
current at the other corners is printed by the same powerup runs. The
specification judges the trim, temperature coefficient and supply rejection
rows on the extracted core, and they are judged there. The drawn core has its
PMOS loads as four units and the extraction lists the devices in another
order, so each seed draws other mismatch values than in the earlier runs on
the schematic. The seed ranges moved, while the nominal figures stayed within
1.3 degrees and 0.2 dB of the schematic's.

Runs outside CI, each recorded in its note, all on the extracted core: make
tempco-seeds at the three corners, before and after trim, and make budget
(tempco note, error budget), make loop-break and make zero-current (start-up
note; the 78 runs of make zero-current that find no operating point decide
nothing), make crossings with the tempco bench (crossings note), make ramps
(supply-events note), make supply-split (supply-split note), the hold's
levels over 30 seeds (benches/hold.toml, supply-events note), and make
directed-offset, make directed-ratio and make directed-timing
(directed-runs note). The spread of the coefficient after trim, the
curvature correction, the hold's level at the hot corners and its response
to a short brown-out stay open.

Open items are listed in signoff/pending, which CI prints.

Release runs, once each on commit 9970480 on 2026-12-26 on 8 cores, before
the hold, the bypass and the amplifier's balance:

| Command | Last line | Time | Checks |
|---|---|---|---|
| `signoff run signoff/bgr_core.toml --release` | SIGNOFF PASS | 77 s | lock, drc, lvs, pex, spec 2 of 2, faults 1 of 1 |
| `signoff run signoff/cuarzo_ref.toml --release` | SIGNOFF PASS | 868 s | lock, spec 20 of 20, goals 11 of 11, faults 3 of 3 |

On commit 66c7a7d `signoff run signoff/cuarzo_ref.toml` (without
--release) ended in SIGNOFF PASS with spec 26 of 26, goals 17 of 17 and
faults 3 of 3. It notes that the loop bench's first operating point, at a
supply of 0 V before its power-up transient, converged only by ngspice's
transient fallback at slow_cold. That point only starts the power-up, whose
end state then seeds the operating point that the loop is measured at.
The release bars judge signoff's own checks, and no pending row names one of
them. The project's own open items in signoff/pending stay open beside the
release, and the datasheet lists them with their best figures.

## Set-up and use

Two commands do the whole set-up on a fresh machine with the kit under
$PDK_ROOT, ngspice 45 and `signoff` installed. The first runs the main job,
every bench at the typical corner. The second runs the tests: pytest, then
`signoff run` whole on each configuration in signoff/, then it prints
signoff/pending.

```
make setup typical
make setup check
```

`make setup` installs numpy, scipy, matplotlib, pytest and klayout from PyPI and
checks for ngspice, signoff and the kit. `.ci/run` calls `make setup check`
with an empty HOME. On a clean clone of commit 4c46879 on 2026-12-26, CI
took 1354 s on 8 cores, with pytest (354 passed, 1 expected failure), the
drawn core, its extraction, both sign-off runs and `make budget`. bgr_core
ended in SIGNOFF PASS and cuarzo_ref in SIGNOFF OPEN, with dead_start as its
only open row (signoff/pending).

`signoff` is the project's sign-off tool and must be installed. Only a last
line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed is on the pending list.

The benches simulate the drawn core through its extraction. `make extracted`
runs `signoff extract` on bgr_core and then cuarzo/extracted.py, which writes
build/extracted/bgr_core_named.spice. In that copy every npn13G2 unit is named
by its nets (XQ1_k on c1, base and e, XQ2_k on c2, base and e2, XQD_k with the
collector on c1 and base and emitter on vss) and has selft=0, so the leakage
dummies are marked off by name as in the schematic. The script writes nothing
when it meets another connection or a unit count other than the schematic's.
Every target that simulates makes the copy first, and so does `make test`. The
test of the copy carries the pytest marker extracted, and
`python3 -m pytest -q -m "not extracted" tests` runs the others without a
layout.

Other targets:

- `make bench BENCH=loop CORNER=fast_hot` runs one bench at one corner.
- `make directed-offset`, `make directed-ratio` and `make directed-timing`
  are the design review's directed runs, too long for CI. Their results are
  in the directed-runs note.
- `make crossings` runs powerup, loop, psrr and linestep at the four
  crossings of benches/crossings.toml. The results are in the crossings
  note.
- `make ramps JOBS=2` runs powerup at ramps of 1 us, 100 us, 1 ms and 10 ms and
  after a 20 us brown-out to 1.0 V, at codes 0, 16 and 31 on the bare pin
  and at code 16 with 10 pF at the pin, at the three corners and the four
  crossings, and prints vref, its peak and overshoot, the settling time and
  the injector current as one table. It fails when a run prints no figure.
  The results are in the supply-events note.
- `make supply-split` drives each block's supply pin alone at slow_cold and
  typical and prints each path's rejection and phase at 1 kHz and at the
  frequency of the lowest rejection. It fails when a block's figure is
  missing or when the deck's copy of the top level no longer follows
  cells/cuarzo_ref.spice. The results are in the supply-split note.
- `make tempco-seeds` runs tempco over the 30 mismatch seeds of
  benches/seeds.toml at fast_hot, outside CI. `SEEDS_CORNER=typical` or
  `SEEDS_CORNER=slow_cold` runs the other corners. The fast_hot results
  are in the start-up note.
- `make zero-current` starts Newton from the zero-current state over the 30
  seeds at the three corners and prints the state each run ends in. The
  results are in the start-up note.
- `make budget` prints the spread of Vref split by source, the terms inside
  the model's equation and the model's sigma against the 30 transistor seeds,
  from the last signoff run of cuarzo_ref. `make check` runs it, and it fails
  when the model's sigma leaves 0.75 to 1.33 times the seeds'.
- `make tempco-worst SEEDS_CORNER=typical` trims the three seeds of the last
  `make tempco-seeds` at that corner with the largest coefficient and sweeps
  them again at their code. The results are in the error budget.
- `make datasheet VALUES=build/signoff/cuarzo_ref/spec/values.csv` runs the
  curve benches at the three corners, writes the PNGs and the
  characteristics table into doc/datasheet (generated, committed with the
  script), and reads the table from the values of a signoff run.
- `make rules` measures LU.b and the spacing beside wide metal on
  build/gds/bgr_core.gds with layout/rules.py, a second reading beside the
  kit's DRC deck. It prints the worst case and the violations of each rule and
  fails on any violation or when a rule finds nothing to measure.

## Layout of the project

- cells/: one leaf subcircuit a file and the top level cuarzo_ref.spice.
  The npn and R1/R2 lines of bgr_core are typed out by cells/gen_bgr_core.py,
  which also writes cells/bgr_core_dummies.ctl, the control lines with which
  every operating-point bench marks the leakage dummies off.
- benches/: one ngspice deck a bench; benches/op_state.inc gives every
  operating-point deck its starting state from a power-up.
- cuarzo/: the error model and its bench (model.py), the error budget
  (budget.py), the worst-seed runs (seeds.py), the noise integral
  (noise.py), the datasheet curves (datasheet.py), box-method, trim search,
  the directed runs and their bench commands, the ramps table and the named
  copy of the core's extraction.
- tests/: pytest cases, test inputs in tests/cases, planted faults in
  tests/faults.
- doc/: datasheet.rst with its generated curves and table in doc/datasheet,
  design_review.rst, error_budget.rst and design notes.

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from cuarzo.header import ROOT, spiceinit
from cuarzo.model import ModelError, environment

TOP = ROOT / "cells" / "cuarzo_ref.spice"
TRIM_CELL = "bgr_trim"
PEAK = 1.3  # V, above the working base voltage at every corner
STEP = 0.005  # V
SAME = 0.02  # V, crossings of the two directions closer than this are one state
SKIP = 2  # points that may stay unsolved, only where the return changes sign across them
CLEAR = 0.1  # V, the lift is read this far below the working crossing
BRANCH_TOTAL = 0.044  # V across R2 at a tenth of the nominal current
BRANCH_TWO = 0.0055  # V across R1 at a tenth of the nominal current
DIRECTIONS = ("rising", "falling")

# A continuation that reaches a fold stops with these messages, and ngspice then exits with 1 in
# batch mode. The record is read as far as it got. Any other message fails the run.
FOLD_MESSAGES = re.compile(
    r"operating point could not be simulated|Any of the following steps may fail|dc simulation\(s\) aborted"
    r"|Too many iterations without convergence|gmin step|source step|Timestep too small"
    r"|incomplete or empty netlist|no simulations run",
    re.IGNORECASE,
)


class LoopError(RuntimeError):
    pass


# BROKEN LOOP
# The top level as it stands, with the divider's tap taken off the base node. Every other cell
# stays on base, which a zero-volt source ties to the port force. That source carries the
# arrays' base current and whatever else the node draws, and a copy of that current is drawn
# from the tap, so the tap settles where it would with the loop closed.

def instances(text, name="cuarzo_ref"):
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(rf"^\.subckt\s+{name}\s+(.+?)$(.*?)^\.ends\b", joined, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise LoopError(f"no subcircuit {name} in the top level")
    lines = [line.split(";")[0].split() for line in found[2].splitlines()]
    return found[1].split(), [line for line in lines if line and not line[0].startswith("*")]


def cell_of(line):
    return [token for token in line[1:] if "=" not in token][-1].lower()


def open_top(text):
    ports, lines = instances(text)
    if {"base", "tap", "force"} & set(ports):
        raise LoopError("the top level already has a port named base, tap or force")
    if "vss" not in ports:
        raise LoopError("the top level has no port vss")
    trims = [index for index, line in enumerate(lines) if cell_of(line) == TRIM_CELL]
    if len(trims) != 1:
        raise LoopError(f"the top level holds {len(trims)} instances of {TRIM_CELL}, expected one")
    trim = trims[0]
    if lines[trim][1:].count("base") != 1:
        raise LoopError(f"{lines[trim][0]} does not reach the base node exactly once")
    if not any("base" in line[1:] for index, line in enumerate(lines) if index != trim):
        raise LoopError("no cell but the divider is on the base node")

    body = []
    for index, line in enumerate(lines):
        if index == trim:
            line = ["tap" if token == "base" else token for token in line]
        body.append(" ".join(line))
    bench = ["Vforce force base 0", "Ftap tap vss Vforce 1"]
    return "\n".join([f".subckt cuarzo_ref_open {' '.join(ports)} force", *body, *bench, ".ends cuarzo_ref_open"])


def deck_body(top_text, start, stop, record, step=STEP):
    signed = step if stop > start else -step
    return f"""{open_top(top_text)}
.include benches/ldo_load.spice

* SUPPLY
Vsup src 0 dc {{supply_dc}} pwl(0 0 10u {{vdd}})
Rsup src vdd 10
Csup vdd 0 1n
Vldo vldo 0 {{vdd}}
Vfb fb 0 1.2

* FORCED BASE
* Held at the start of the sweep while the reference powers up, so Newton starts from the state
* that the circuit reaches there.
Vramp force 0 dc {start:g}

* REFERENCE AT CODE 16
XDUT vdd 0 vref 0 0 0 0 vdd force cuarzo_ref_open
XLDO vref 0 vldo fb ldo_load

.include benches/op_state.inc

.control
set dut = xdut
.include benches/npn_off.ctl
dc Vramp {start:g} {stop:g} {signed:g}
wrdata {record} v(xdut.base) v(xdut.tap) v(xdut.xcore.e) v(xdut.xcore.e2) v(xdut.out)
echo "sweep written"
.endc
"""


def run(header, netlist, folder, name, start, stop, top_text):
    """One continuation from a power-up at start, as far as it gets towards stop."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    record = folder / f"{name}.txt"
    record.unlink(missing_ok=True)
    deck = folder / f"{name}.sp"
    lines = [f"* loop broken at the base node, {name}", f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}"]
    deck.write_text("\n".join([*lines, deck_body(top_text, start, stop, record.name), ".end"]) + "\n")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise LoopError(f"{name}: cannot start ngspice: {error}") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode not in (0, 1):
        raise LoopError(f"{name}: ngspice exited with {result.returncode}")
    others = [line.strip() for line in log.splitlines() if re.search(r"\b(error|ignored)\b", line, re.IGNORECASE) and not FOLD_MESSAGES.search(line)]
    aborted = "dc simulation(s) aborted" in log

    # A continuation that fails at its first point has nothing to write, and wrdata says so.
    if aborted and (not record.is_file() or not record.read_text().strip()):
        return np.empty((0, 5))
    if others:
        raise LoopError(f"{name}: {others[0]}")
    if "sweep written" not in log:
        raise LoopError(f"{name}: the control section did not finish")
    return read_record(record)


def continuation(header, netlist, folder, direction, top_text, peak=PEAK, step=STEP):
    """The points of one direction. Where Newton cannot follow, at a fold of the start-up's latch
    or across the amplifier's step, the next point starts from its own power-up. Inside the
    amplifier's step even that can fail, so up to SKIP points in a row are passed over, and judge
    accepts the hole only where the return changes sign across it."""
    grid = np.round(np.linspace(0, peak, int(round(peak / step)) + 1), 9)
    if direction == "falling":
        grid = grid[::-1]
    tables = []
    index = 0
    skipped = 0
    runs = 0
    while index < grid.size:
        runs += 1
        table = run(header, netlist, folder, f"{direction}_{runs}", grid[index], grid[-1], top_text)
        if len(table) == 0:
            skipped += 1
            if skipped > SKIP or index in (0, grid.size - 1):
                raise LoopError(f"{direction}: no solution at {grid[index]:g} V, even from a power-up there")
            index += 1
            continue
        solved = table[:, 0]
        if solved.size > grid.size - index or not np.allclose(solved, grid[index : index + solved.size], atol=step / 100):
            raise LoopError(f"{direction}_{runs}: the sweep does not follow the grid from {grid[index]:g} V")
        tables.append(table)
        index += solved.size
        skipped = 0
    return np.vstack(tables), runs


# CROSSINGS

def read_record(path, columns=5):
    """wrdata columns, the forced value before every vector: one row of it and the vectors a point."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path.name}: no such record")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise LoopError(f"{path.name}:{number}: not a number in {line.strip()!r}") from None
        if len(values) != 2 * columns:
            raise LoopError(f"{path.name}:{number}: {len(values)} numbers, expected {2 * columns}")
        rows.append(values[1::2])
    if not rows:
        raise LoopError(f"{path.name}: no data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise LoopError(f"{path.name}: the record holds a non-finite value")
    return table


def crossings(forced, returned):
    """Forced values at which the return meets the forced value, in the order of the sweep."""
    forced = np.asarray(forced, dtype=float)
    gap = np.asarray(returned, dtype=float) - forced
    if forced.shape != gap.shape or forced.size < 2:
        raise LoopError("a sweep needs at least two points of forced and returned values")
    found = []
    for index in range(forced.size):
        if gap[index] == 0:
            found.append(float(forced[index]))
        elif index + 1 < forced.size and gap[index + 1] != 0 and np.sign(gap[index]) != np.sign(gap[index + 1]):
            share = gap[index] / (gap[index] - gap[index + 1])
            found.append(float(forced[index] + share * (forced[index + 1] - forced[index])))
    return found


def distinct(values, same=SAME):
    merged = []
    for value in sorted(values):
        if not merged or value - merged[-1] > same:
            merged.append(value)
    return merged


def judge(rising, falling, peak=PEAK, step=STEP):
    """Crossings of the loop's return over both directions, each a complete sweep of the grid."""
    for name, table, start, stop in (("rising", rising, 0.0, peak), ("falling", falling, peak, 0.0)):
        forced = table[:, 0]
        if abs(forced[0] - start) > step / 10 or abs(forced[-1] - stop) > step / 10:
            raise LoopError(f"the {name} sweep runs from {forced[0]:g} V to {forced[-1]:g} V, not {start:g} V to {stop:g} V")
        steps = np.diff(forced) * (1 if name == "rising" else -1) / step
        if np.any(steps < 0.99):
            raise LoopError(f"the {name} sweep does not run one way")

        # A hole in the grid is accepted only where the return changes sign across it.
        gap = table[:, 1] - forced
        for index in np.flatnonzero(steps > 1.01):
            if steps[index] > SKIP + 1.01 or np.sign(gap[index]) == np.sign(gap[index + 1]):
                raise LoopError(f"the {name} sweep leaves {forced[index]:g} V to {forced[index + 1]:g} V unsolved")

    states = []
    found = {}
    for name, table in (("rising", rising), ("falling", falling)):
        forced, returned, emitter, emitter_two, _ = table.T
        conducting = (emitter / BRANCH_TOTAL > 1) & ((emitter_two - emitter) / BRANCH_TWO > 1)
        values = crossings(forced, returned)
        for value in values:
            nearest = np.argsort(np.abs(forced - value))[:2]
            states.append((value, bool(np.all(conducting[nearest]))))
        found[name] = len(values)

    merged = []
    for value, conducts in sorted(states):
        if merged and value - merged[-1][0] <= SAME:
            continue
        merged.append((value, conducts))
    figures = {
        "crossings": len(merged),
        "working_crossings": sum(1 for state in merged if state[1]),
        "crossings_rising": found["rising"],
        "crossings_falling": found["falling"],
        "unsolved_points": int(sum(np.sum(np.round(np.abs(np.diff(table[:, 0])) / step) - 1) for table in (rising, falling))),
    }
    for number, (value, _) in enumerate(merged, 1):
        figures[f"crossing{number}_v"] = value
    working = [state[0] for state in merged if state[1]]
    if working:
        lifts = [table[table[:, 0] < working[0] - CLEAR] for table in (rising, falling)]
        values = np.concatenate([table[:, 1] - table[:, 0] for table in lifts])
        if values.size:
            figures["lift_min_mv"] = 1e3 * float(values.min())
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cuarzo.loopbreak", description="Base node forced from 0 V up and from the peak down, loop return against the forced value, as a signoff command bench.")
    parser.parse_args(argv)

    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
        top_text = TOP.read_text()
        sweeps = {direction: continuation(header, netlist, folder, direction, top_text) for direction in DIRECTIONS}
        figures = judge(sweeps["rising"][0], sweeps["falling"][0])
        figures.update({f"segments_{direction}": sweeps[direction][1] for direction in DIRECTIONS})
    except (OSError, ModelError, LoopError) as error:
        sys.exit(f"loopbreak: {error}")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()

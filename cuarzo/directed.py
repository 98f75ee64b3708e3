import argparse
import csv
import datetime
import importlib.util
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from cuarzo import boxtc
from cuarzo.header import ROOT

CONFIG = "benches/directed/directed.toml"
BUILD = ROOT / "build" / "directed"
BODIES = ROOT / "benches" / "directed"
CORNERS = ["typical", "slow_cold", "fast_hot"]
FIGURE = re.compile(r"^([A-Za-z_]\w*) *= *([-+0-9.eE]+)\s*$")
FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|undefined parameter|unable to open|no such vector", re.IGNORECASE)

# OFFSET RUNS
OFFSET_TARGETS_MV = [0.0, 5.0, -5.0, 1.0, -1.0]
FIRST_BUDGET_GAIN = {"typical": 5.4, "slow_cold": 6.5, "fast_hot": 4.1}  # vref per volt of offset
SKEWED_DEVICE = "XM1"

# RATIO SWEEP
R2_SPAN = 4  # units each side of the cell's own R2


class RunError(RuntimeError):
    pass


# NETLIST COPIES
# The bench commands change a copy of signoff's netlist in their run folder, never a cell.

def subcircuit(lines, name):
    """Indices of the .subckt and .ends lines of one cell."""
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise RunError(f"the netlist defines {name} {len(starts)} times")
    for index in range(starts[0] + 1, len(lines)):
        if lines[index].lower().startswith(".ends"):
            return starts[0], index
    raise RunError(f"{name} has no .ends")


def skewed_amplifier(text):
    """The netlist with the width of XM1 in bgr_amp scaled by 1 + amp_skew."""
    lines = text.splitlines()
    start, stop = subcircuit(lines, "bgr_amp")
    pattern = re.compile(rf"^({SKEWED_DEVICE} .*?\bw=)(\d+(?:\.\d+)?)u\b")
    found = [index for index in range(start, stop) if pattern.match(lines[index])]
    if len(found) != 1:
        raise RunError(f"bgr_amp: expected one {SKEWED_DEVICE} line with a width in um, found {len(found)}")
    lines[found[0]] = pattern.sub(lambda match: f"{match.group(1)}{{{match.group(2)}e-6*(1+amp_skew)}}", lines[found[0]])
    return "\n".join(lines) + "\n"


def core_generator():
    spec = importlib.util.spec_from_file_location("gen_bgr_core", ROOT / "cells" / "gen_bgr_core.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    return generator


def ratio_core(text, generator, r1_units, r2_units):
    """The netlist with the R1 and R2 chains of bgr_core typed out again for other unit counts."""
    lines = text.splitlines()
    start, stop = subcircuit(lines, "bgr_core")
    chains = [index for index in range(start, stop) if re.match(r"(?i)xr[12]_\d+ ", lines[index])]
    if len(chains) != generator.R1_UNITS + generator.R2_UNITS:
        raise RunError(f"the netlist's bgr_core has {len(chains)} units named XR1_ or XR2_, not the schematic's "
                       f"{generator.R1_UNITS + generator.R2_UNITS}, so R2 can be stepped only with --schematic")
    typed = generator.chain("R1", r1_units, "e2", "e") + generator.chain("R2", r2_units, "e", "vss")
    kept = [line for index, line in enumerate(lines) if index not in chains]
    return "\n".join(kept[:chains[0]] + typed + kept[chains[0]:]) + "\n"


# NGSPICE RUNS

def need(name):
    value = os.environ.get(name)
    if not value:
        raise RunError(f"{name} is not set; the bench runs under signoff sim")
    return value


def whole(name, value):
    number = float(value)
    if not number.is_integer():
        raise RunError(f"{name} = {value} is not a whole number")
    return int(number)


def write_deck(folder, name, title, netlist, body):
    lines = [f"* {title}", f".include {need('SIGNOFF_HEADER')}", f".include {netlist}", body.rstrip()]
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")


def ngspice(folder, name):
    """Runs name.sp in the folder and returns its log. Any error line fails the run."""
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        try:
            run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
        except OSError as error:
            raise RunError(f"cannot start ngspice: {error}") from None
    text = log.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
    if run.returncode != 0 or errors:
        raise RunError(f"{name}: {errors[0] if errors else f'ngspice exited with {run.returncode}'}; see {log}")
    return text


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def show(found):
    for name, value in found.items():
        print(f"{name} = {value:.10g}")


# OFFSET CALIBRATION
# Open-loop op points over a grid of XM1 skews, interpolated for the offset wanted.

def calibration(text, folder="calibration"):
    points = re.findall(r"^skew (\S+) offset_uv (\S+) out_error_mv (\S+)", text, re.MULTILINE)
    if len(points) < 5:
        raise RunError(f"{folder}: {len(points)} calibration points")
    skews, offsets, errors = (np.array(column, dtype=float) for column in zip(*points))
    if np.max(np.abs(errors)) > 0.1:
        raise RunError(f"{folder}: servo let the output move by {np.max(np.abs(errors)):.3g} mV")
    order = np.argsort(offsets)
    if np.any(np.diff(skews[order]) >= 0):
        raise RunError(f"{folder}: offset is not monotonic in the skew")
    systematic_mv = float(np.interp(0.0, skews, offsets)) / 1e3
    return skews[order], offsets[order] / 1e3 - systematic_mv, systematic_mv


def skew_for(calibrated, target_mv):
    skews, offsets_mv, _ = calibrated
    if not offsets_mv[0] <= target_mv <= offsets_mv[-1]:
        raise RunError(f"{target_mv} mV lies outside the calibrated {offsets_mv[0]:.2f} to {offsets_mv[-1]:.2f} mV")
    return float(np.interp(target_mv, offsets_mv, skews))


# OFFSET BENCH

def powerup_body(skew):
    """The power-up bench after its title, with the skew and the load-node figures added."""
    text = (ROOT / "benches" / "powerup.sp").read_text().split("\n", 1)[1]
    if text.count("\n.control") != 1 or text.count("\n.endc") != 1:
        raise RunError("powerup.sp: its control section was not found")
    saves = f".param amp_skew={skew:.6f}\n.save v(xdut.ld1) v(xdut.ld2) v(xdut.base)\n.control"
    measures = "\n".join([
        "",
        "* LOAD NODES AND BASE",
        "meas tran ld1_end avg v(xdut.ld1) from=$&window to=$&run_end",
        "meas tran ld2_end avg v(xdut.ld2) from=$&window to=$&run_end",
        "meas tran base_end avg v(xdut.base) from=$&window to=$&run_end",
        "let ld_offset_mv = 1e3 * (ld1_end - ld2_end)",
        "let base_v = base_end",
        'echo "ld_offset_mv = $&ld_offset_mv"',
        'echo "base_v = $&base_v"',
        ".endc",
    ])
    return text.replace("\n.control", "\n" + saves).replace("\n.endc", measures)


def offset_bench():
    folder, netlist = Path(need("SIGNOFF_DIR")), Path(need("SIGNOFF_NETLIST"))
    target_mv = float(need("SIGNOFF_TARGET_MV"))
    corner = os.environ.get("SIGNOFF_CORNER", "no corner")
    cells = folder / "cells_skewed.spice"
    cells.write_text(skewed_amplifier(netlist.read_text()))

    body = (BODIES / "amp_offset_body.sp").read_text()
    write_deck(folder, "calibration", f"bgr_amp offset against the skew of {SKEWED_DEVICE} at {corner}", cells, body)
    calibrated = calibration(ngspice(folder, "calibration"))
    skew = skew_for(calibrated, target_mv) if target_mv else 0.0
    show({"skew": skew, "systematic_mv": calibrated[2]})

    write_deck(folder, "powerup", f"power-up at {corner} with {target_mv:g} mV held at the amplifier input", cells, powerup_body(skew))
    found = figures(ngspice(folder, "powerup"))

    # A run in which the core did not start prints no figure of the power-up.
    if "vref_v" not in found:
        print("core not conducting or vref not settled at the end of the power-up", file=sys.stderr)
        return 0
    names = ["ld_offset_mv", "base_v", "vref_v", "settle_us", "inject_na", "overshoot_pct"]
    if missing := [name for name in names if name not in found]:
        raise RunError(f"powerup: no {', '.join(missing)} beside vref_v")
    show({name: found[name] for name in names})
    return 0


# RATIO BENCH

def ratio_bench():
    folder, netlist = Path(need("SIGNOFF_DIR")), Path(need("SIGNOFF_NETLIST"))
    corner = os.environ.get("SIGNOFF_CORNER", "no corner")
    title = f"bgr_core over temperature at {corner} with an ideal loop, its own R1 and R2"
    if os.environ.get("SIGNOFF_R2_UNITS"):
        generator = core_generator()
        r1_units = whole("r1_units", os.environ.get("SIGNOFF_R1_UNITS") or generator.R1_UNITS)
        r2_units = whole("r2_units", os.environ["SIGNOFF_R2_UNITS"])
        copy = folder / "cells_ratio.spice"
        copy.write_text(ratio_core(netlist.read_text(), generator, r1_units, r2_units))
        netlist = copy
        title = f"bgr_core over temperature at {corner} with an ideal loop, R2:R1 = {r2_units}:{r1_units}"

    record = folder / "base.txt"
    record.unlink(missing_ok=True)
    write_deck(folder, "core_ratio", title, netlist, (BODIES / "core_ratio_body.sp").read_text())
    found = figures(ngspice(folder, "core_ratio"))
    if "base_room_v" not in found:
        print("core not conducting over the sweep", file=sys.stderr)
        return 0
    try:
        found["tc_ppm"], _ = boxtc.box_tc(*boxtc.read_record(record))
    except (OSError, boxtc.RecordError) as error:
        raise RunError(f"base record: {error}") from None
    show(found)
    return 0


# SIGNOFF SIM
# Each batch is one signoff sim of a bench of the directed configuration. Its stretch rows put
# every figure into spec/values.csv, whose values are read at full precision, while the lines
# that signoff prints round to five digits.

class Batch:
    def __init__(self, bench, out, corners, jobs, at=(), schematic=False):
        self.bench, self.out = bench, out
        self.command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "-j", str(jobs), "--out", os.path.relpath(out, ROOT)]
        self.command += [word for item in at for word in ("--at", item)]
        self.command += ["--schematic"] * schematic
        self.text, self.status, self.wall = "", None, math.nan

    def run(self):
        # signoff leaves the folder as it was when it cannot read the configuration.
        (self.out / "spec" / "values.csv").unlink(missing_ok=True)
        start = time.perf_counter()
        try:
            done = subprocess.run(self.command, cwd=ROOT, capture_output=True, text=True)
            self.text, self.status = done.stdout + done.stderr, done.returncode
        except OSError as error:
            self.text = f"cannot start signoff: {error}\n"
        self.wall = time.perf_counter() - start
        BUILD.mkdir(parents=True, exist_ok=True)
        self.out.with_suffix(".log").write_text(f"$ {' '.join(self.command)}\n{self.text}exit {self.status}\n")
        return self

    def values(self):
        """{(corner, conditions): {figure: value}} from the stretch rows of the bench."""
        path = self.out / "spec" / "values.csv"
        if not path.exists():
            return {}
        return read_values(path.read_text(), self.bench)

    def messages(self):
        """{(corner, conditions): what signoff printed for that run}."""
        found = {}
        for line in self.text.splitlines():
            match = re.match(rf"^{re.escape(self.bench)} (\S+(?: [A-Za-z]\w*=\S+)*): (.*)$", line)
            if match:
                found[point(match.group(1))] = match.group(2)
        return found

    def netlists(self):
        """signoff's closing line on which cells were schematics."""
        line = next((line for line in self.text.splitlines() if line.startswith("Not a sign-off.")), "")
        return line.removeprefix("Not a sign-off. ").split("; runs in")[0] or "no closing line from signoff"


def point(where):
    corner, *changes = where.split()
    conditions = []
    for change in changes:
        name, _, value = change.partition("=")
        try:
            conditions.append((name, float(value)))
        except ValueError:
            conditions.append((name, value))
    return corner, tuple(sorted(conditions))


def read_values(text, bench):
    found = {}
    for row in csv.DictReader(text.splitlines()):
        if not row["row"].startswith(bench + "_"):
            continue
        try:
            value = float(row["value"])
        except ValueError:
            continue
        found.setdefault(point(row["where"]), {})[row["row"][len(bench) + 1:]] = value
    return found


def stamp():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "cells", "benches", "cuarzo"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return f"{datetime.date.today()}, commit {commit or 'unknown'}" + ", with uncommitted changes" * bool(changed)


def report(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


def number(values, name, form):
    value = values.get(name, math.nan)
    return format(value, form) if math.isfinite(value) else "none"


# OFFSET RUNS

def label(target_mv):
    if target_mv == 0:
        return "nominal"
    return f"{'plus' if target_mv > 0 else 'minus'}_{abs(target_mv):g}mv"


def offset_gain(first, second):
    """Vref fall per volt that ld1 is held above ld2, from two runs in either order."""
    spread_mv = first["ld_offset_mv"] - second["ld_offset_mv"]
    if not abs(spread_mv) > 0.1:
        raise RunError(f"offsets {first['ld_offset_mv']} and {second['ld_offset_mv']} mV are too close for a gain")
    return -1e3 * (first["vref_v"] - second["vref_v"]) / spread_mv


def offset_main(args):
    targets = ",".join(f"{target:g}" for target in OFFSET_TARGETS_MV)
    batch = Batch("offset", BUILD / "offset", args.corners, args.jobs, [f"target_mv={targets}"]).run()
    values, messages = batch.values(), batch.messages()

    # START-UP TABLE
    lines = [f"make directed-offset, {stamp()}, {CONFIG}", batch.netlists(), ""]
    lines.append("corner     target_mv  skew     ld1-ld2_mv  vref_v     settle_us  inject_na  started")
    failures = []
    for corner in args.corners:
        for target in OFFSET_TARGETS_MV:
            key = (corner, (("target_mv", target),))
            run = values.get(key, {})
            started = "vref_v" in run
            lines.append(
                f"{corner:<10} {target:+6.1f}     {number(run, 'skew', '+.4f'):>7}  {number(run, 'ld_offset_mv', '+8.3f'):>8}    "
                f"{number(run, 'vref_v', '.6f'):>8}   {number(run, 'settle_us', '7.2f'):>7}    {number(run, 'inject_na', '9.3g'):>9}  "
                f"{'yes' if started else 'no'}"
            )
            if not started:
                failures.append(f"{corner} {label(target)}: {messages.get(key, 'signoff printed nothing for this run')}")

    # GAIN TO VREF
    lines += ["", "corner     systematic_mv  gain_5mv  gain_1mv  first_budget"]
    for corner in args.corners:
        runs = {target: values.get((corner, (("target_mv", target),)), {}) for target in OFFSET_TARGETS_MV}
        gains = []
        for size in (5.0, 1.0):
            plus, minus = runs[size], runs[-size]
            ran = all("vref_v" in run and "ld_offset_mv" in run for run in (plus, minus))
            gains.append(f"{offset_gain(plus, minus):6.3f}" if ran else "  none")
        lines.append(f"{corner:<10} {number(runs[0.0], 'systematic_mv', '+10.4f'):>10}     {gains[0]}    {gains[1]}    {FIRST_BUDGET_GAIN[corner]:.1f}")

    lines += ["", f"{len(args.corners) * len(OFFSET_TARGETS_MV)} runs in {batch.wall:.0f} s with -j {args.jobs}, signoff exit {batch.status}"]
    report(BUILD / "offset" / "summary.txt", lines + [""] + failures if failures else lines)
    return 1 if failures or batch.status != 0 else 0


# RATIO SWEEP

def ratio_main(args):
    generator = core_generator()
    r1_units = args.r1 or generator.R1_UNITS
    if args.r2:
        first, _, last = args.r2.partition("-")
        r2_range = range(int(first), int(last or first) + 1)
    else:
        r2_range = range(generator.R2_UNITS - R2_SPAN, generator.R2_UNITS + R2_SPAN + 1)

    drawn = Batch("core_ratio", BUILD / "ratio" / "drawn", args.corners, args.jobs).run()
    steps = [f"r2_units={','.join(map(str, r2_range))}"] + [f"r1_units={r1_units}"] * bool(args.r1)
    typed = Batch("core_ratio", BUILD / "ratio" / "typed", args.corners, args.jobs, steps, schematic=True).run()
    drawn_values, typed_values = drawn.values(), typed.values()

    def conditions(units):
        return tuple(sorted([("r2_units", float(units))] + [("r1_units", float(r1_units))] * bool(args.r1)))

    lines = [f"make directed-ratio, {stamp()}, {CONFIG}", "box TC of the base voltage in ppm/C (base voltage at 27 C in V)", ""]
    lines.append("R2 units  R2/R1  " + "  ".join(f"{corner:>17}" for corner in args.corners))
    failures = []

    def cell(run):
        if "tc_ppm" not in run:
            return f"{'no figure':>17}"
        return f"{run['tc_ppm']:7.1f} ({run['base_room_v']:.4f})"

    for units in r2_range:
        runs = [typed_values.get((corner, conditions(units)), {}) for corner in args.corners]
        lines.append(f"{units:>8}  {units / r1_units:5.3f}  " + "  ".join(map(cell, runs)))
    runs = [drawn_values.get((corner, ()), {}) for corner in args.corners]
    lines.append(f"{'drawn':>8}  {generator.R2_UNITS / generator.R1_UNITS:5.3f}  " + "  ".join(map(cell, runs)))
    lines += ["", f"R2 stepped on the typed-out core ({typed.netlists()})", f"drawn: the extracted core ({drawn.netlists()})"]

    lines += ["", f"base shift per volt of load-node offset, R2:R1 = {generator.R2_UNITS}:{generator.R1_UNITS}"]
    lines.append("corner     typed   drawn")
    for corner in args.corners:
        typed_run = typed_values.get((corner, conditions(generator.R2_UNITS)), {}) if generator.R2_UNITS in r2_range else {}
        drawn_run = drawn_values.get((corner, ()), {})
        lines.append(f"{corner:<10} {number(typed_run, 'base_per_offset', '.4f'):>6}  {number(drawn_run, 'base_per_offset', '.4f'):>6}")

    for batch, values, keys in ((typed, typed_values, [(corner, conditions(units)) for corner in args.corners for units in r2_range]),
                                (drawn, drawn_values, [(corner, ()) for corner in args.corners])):
        messages = batch.messages()
        for key in keys:
            if "tc_ppm" not in values.get(key, {}):
                where = " ".join([key[0], *(f"{name}={value:g}" for name, value in key[1])])
                failures.append(f"{batch.out.name} {where}: {messages.get(key, 'signoff printed nothing for this run')}")
    lines += ["", f"{len(args.corners) * (len(r2_range) + 1)} runs in {drawn.wall + typed.wall:.0f} s with -j {args.jobs}, "
              f"signoff exit {drawn.status} and {typed.status}"]
    report(BUILD / "ratio" / "summary.txt", lines + [""] + failures if failures else lines)
    return 1 if failures or drawn.status != 0 or typed.status != 0 else 0


# RUN TIME

def timed(command):
    before = os.times()
    start = time.perf_counter()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    wall = time.perf_counter() - start
    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    return done, wall, cpu


def timing_main(args):
    lines = [f"make directed-timing, {stamp()}", f"{os.cpu_count()} cores, load average {os.getloadavg()[0]:.2f} at the start"]
    cases = [("one", 1, ["--samples", "0"])] + [("seeds", args.jobs, [])] * (not args.skip_seeds)
    status = 0
    for name, jobs, extra in cases:
        out = BUILD / "timing" / name
        command = ["signoff", "sim", "signoff/cuarzo_ref.toml", "powerup", "--corner", args.corner, "-j", str(jobs), "--out", os.path.relpath(out, ROOT), *extra]
        done, wall, cpu = timed(command)
        out.with_suffix(".log").write_text(f"$ {' '.join(command)}\n{done.stdout}{done.stderr}exit {done.returncode}\n")
        decks = len(list(out.rglob("run.sp")))
        what = " ".join(["signoff sim powerup --corner", args.corner, "-j", str(jobs), *extra])
        lines.append(f"{what}: {wall:.1f} s wall, {cpu:.1f} s CPU, {decks} decks, exit {done.returncode}")
        status |= done.returncode != 0
    lines.append(f"load average {os.getloadavg()[0]:.2f} at the end")
    report(BUILD / "timing" / "summary.txt", lines)
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cuarzo.directed", description="Directed runs of cuarzo-ref outside sign-off.")
    parser.add_argument("--jobs", type=int, default=2, help="cores for each signoff sim")
    parser.add_argument("--corners", default=",".join(CORNERS))
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("offset", help="power-up with a skewed amplifier input pair, through signoff sim")
    ratio = commands.add_parser("ratio", help="core temperature sweep with R2 stepped, through signoff sim")
    ratio.add_argument("--r1", type=int, help="R1 units (default the cell's)")
    ratio.add_argument("--r2", help="R2 units as first-last (default the cell's, four either side)")
    timing = commands.add_parser("timing", help="time signoff sim of one powerup and of powerup over the seeds")
    timing.add_argument("--corner", default="slow_cold")
    timing.add_argument("--skip-seeds", action="store_true")
    commands.add_parser("offset-bench", help="the command of the offset bench, run by signoff")
    commands.add_parser("ratio-bench", help="the command of the core_ratio bench, run by signoff")
    args = parser.parse_args(argv)
    args.corners = args.corners.split(",")

    run = {"offset": offset_main, "ratio": ratio_main, "timing": timing_main,
           "offset-bench": lambda _: offset_bench(), "ratio-bench": lambda _: ratio_bench()}[args.command]
    try:
        status = run(args)
    except (RunError, OSError, ValueError) as error:
        sys.exit(f"directed: {error}")
    sys.exit(status)


if __name__ == "__main__":
    main()

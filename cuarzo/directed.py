import argparse
import hashlib
import importlib.util
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from cuarzo import boxtc, header

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "directed"
DECKS = ROOT / "benches" / "directed"
CORNERS = ["typical", "slow_cold", "fast_hot"]
LEAF_CELLS = ["bgr_core", "bgr_bias", "bgr_amp", "bgr_trim", "bgr_startup", "bgr_filter"]
INPUTS = ["cells/*.spice", "cells/*.ctl", "cells/gen_bgr_core.py", "benches/powerup.sp", "benches/ldo_load.spice"]
FIGURE = re.compile(r"^([A-Za-z_]\w*) *= *([-+0-9.eE]+)\s*$")

# OFFSET RUNS
OFFSET_TARGETS_MV = [0.0, 5.0, -5.0, 1.0, -1.0]
PLAN_GAIN = {"typical": 5.4, "slow_cold": 6.5, "fast_hot": 4.1}  # vref per volt of offset
SKEWED_DEVICE = "XM1"

# RATIO SWEEP
R2_SPAN = 4  # units each side of the cell's own R2

class RunError(RuntimeError):
    pass


# INPUT SNAPSHOT
# The cells and benches can change while a batch runs. Each batch copies them once and points
# ngspice's sourcepath at the copy, so every run of the batch sees the same circuit.

def input_files():
    return sorted(path for pattern in INPUTS for path in ROOT.glob(pattern))


def fingerprint():
    digest = hashlib.sha256()
    for path in input_files():
        digest.update(str(path.relative_to(ROOT)).encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()[:12]


def snapshot(batch):
    inputs = BUILD / batch / "inputs"
    shutil.rmtree(inputs, ignore_errors=True)
    for path in input_files():
        target = inputs / path.relative_to(ROOT)
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(path, target)
    return inputs, fingerprint()


# RUN FOLDERS AND NGSPICE

def prepare(folder, corner, inputs):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.inc").write_text(header.header(header.corners()[corner]))
    init = header.spiceinit().replace(f"( $sourcepath {ROOT} )", f"( $sourcepath {inputs} )")
    if str(inputs) not in init:
        raise RunError("the header's .spiceinit no longer sets the sourcepath to the project")
    (folder / ".spiceinit").write_text(init)


def ngspice(folder, deck):
    """Runs one deck in its folder and returns the log, wall seconds and CPU seconds."""
    start = time.perf_counter()
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    wall = time.perf_counter() - start
    text = (folder / "run.log").read_text(errors="replace")
    if process.returncode != 0:
        stop = re.search(r"Timestep too small; time = (\S+),", text)
        cause = f"timestep too small at {float(stop.group(1)) * 1e6:.2f} us" if stop else f"ngspice exited with {process.returncode}"
        raise RunError(f"{os.path.relpath(folder, ROOT)}: {cause}")
    return text, wall, usage.ru_utime + usage.ru_stime


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def run_all(jobs, tasks):
    """Runs the callables on at most jobs threads, one ngspice each, and keeps their order."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(task) for task in tasks]
        return [future.result() for future in futures]


def report(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


# DECKS

def skewed_amplifier(folder, inputs):
    text = (inputs / "cells" / "bgr_amp.spice").read_text()
    pattern = re.compile(rf"^({SKEWED_DEVICE} .*?\bw=)(\d+(?:\.\d+)?)u\b", re.MULTILINE)
    if len(pattern.findall(text)) != 1:
        raise RunError(f"bgr_amp: expected one {SKEWED_DEVICE} line with a width in um")
    text = pattern.sub(lambda match: f"{match.group(1)}{{{match.group(2)}e-6*(1+amp_skew)}}", text)
    (folder / "amp_skewed.spice").write_text(text)


def powerup_deck(folder, inputs, amplifier, parameters=""):
    """Writes run.sp, the power-up bench with its cells included, our parameters and our
    figures added."""
    text = (inputs / "benches" / "powerup.sp").read_text()
    top = ".include cells/cuarzo_ref.spice"
    if text.count(top) != 1 or text.count("\n.control") != 1 or text.count("\n.endc") != 1:
        raise RunError("powerup.sp: include of the top cell or its control section not found")

    includes = [".include corner.inc"]
    includes += [f".include {amplifier}" if cell == "bgr_amp" else f".include cells/{cell}.spice" for cell in LEAF_CELLS]
    includes += [top]
    text = text.replace(top, "\n".join(includes))

    saves = f"{parameters}\n.save v(xdut.ld1) v(xdut.ld2) v(xdut.base)\n.control"
    measures = "\n".join([
        "",
        "* DIRECTED FIGURES",
        "meas tran ld1_end avg v(xdut.ld1) from=$&window to=$&run_end",
        "meas tran ld2_end avg v(xdut.ld2) from=$&window to=$&run_end",
        "meas tran base_end avg v(xdut.base) from=$&window to=$&run_end",
        "let offset_mv = 1e3 * (ld1_end - ld2_end)",
        "let base_v = base_end",
        "let vref_end_v = vref_end",
        'echo "offset_mv = $&offset_mv"',
        'echo "base_v = $&base_v"',
        'echo "vref_end_v = $&vref_end_v"',
        ".endc",
    ])
    text = text.replace("\n.control", "\n" + saves).replace("\n.endc", measures)
    (folder / "run.sp").write_text(text)
    return folder / "run.sp"


def core_generator(inputs):
    spec = importlib.util.spec_from_file_location("gen_bgr_core", inputs / "cells" / "gen_bgr_core.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    return generator


def ratio_core(folder, inputs, r1_units, r2_units):
    """Writes bgr_core_ratio.spice, bgr_core with other R1 and R2 unit counts."""
    generator = core_generator(inputs)
    generator.R1_UNITS = r1_units
    generator.R2_UNITS = r2_units
    lines = (inputs / "cells" / "bgr_core.spice").read_text().splitlines()
    start, stop = lines.index(generator.BEGIN), lines.index(generator.END)
    lines = lines[:start] + generator.generated_lines() + lines[stop + 1:]
    (folder / "bgr_core_ratio.spice").write_text("\n".join(lines) + "\n")


# OFFSET CALIBRATION
# Open-loop op points over a grid of XM1 skews, interpolated for the offset wanted.

def calibrate(folder, corner, inputs):
    prepare(folder, corner, inputs)
    skewed_amplifier(folder, inputs)
    text, _, _ = ngspice(folder, DECKS / "amp_offset.sp")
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


def skew_for(calibration, target_mv):
    skews, offsets_mv, _ = calibration
    if not offsets_mv[0] <= target_mv <= offsets_mv[-1]:
        raise RunError(f"{target_mv} mV lies outside the calibrated {offsets_mv[0]:.2f} to {offsets_mv[-1]:.2f} mV")
    return float(np.interp(target_mv, offsets_mv, skews))


def label(target_mv):
    if target_mv == 0:
        return "nominal"
    return f"{'plus' if target_mv > 0 else 'minus'}_{abs(target_mv):g}mv"


# OFFSET POWER-UP

def offset_powerup(corner, target_mv, skew, inputs):
    folder = BUILD / "offset" / corner / label(target_mv)
    prepare(folder, corner, inputs)
    skewed_amplifier(folder, inputs)
    result = {"corner": corner, "target_mv": target_mv, "skew": skew}
    deck = powerup_deck(folder, inputs, "amp_skewed.spice", f".param amp_skew={skew:.6f}")
    try:
        text, result["wall_s"], result["cpu_s"] = ngspice(folder, deck)
    except RunError as error:
        result["failure"] = str(error)
        return result
    result.update(figures(text))
    result["started"] = "vref_v" in result
    if not result["started"]:
        result["failure"] = "core not conducting or vref not settled"
    return result


def offset_gain(first, second):
    """Vref fall per volt that ld1 is held above ld2, from two runs in either order."""
    spread_mv = first["offset_mv"] - second["offset_mv"]
    if not abs(spread_mv) > 0.1:
        raise RunError(f"offsets {first['offset_mv']} and {second['offset_mv']} mV are too close for a gain")
    return -1e3 * (first["vref_end_v"] - second["vref_end_v"]) / spread_mv


def offset_main(args):
    inputs, stamp = snapshot("offset")
    calibrations = run_all(args.jobs, [
        lambda corner=corner: calibrate(BUILD / "offset" / corner / "calibration", corner, inputs) for corner in args.corners
    ])
    tasks = []
    for corner, calibration in zip(args.corners, calibrations):
        for target in OFFSET_TARGETS_MV:
            skew = skew_for(calibration, target) if target else 0.0
            tasks.append(lambda corner=corner, target=target, skew=skew: offset_powerup(corner, target, skew, inputs))
    results = run_all(args.jobs, tasks)

    # START-UP TABLE
    lines = [f"inputs {stamp}", "", "corner     target_mv  skew     offset_mv  vref_v     settle_us  inject_na  cpu_s  started"]
    for result in results:
        line = (
            f"{result['corner']:<10} {result['target_mv']:+6.1f}     {result['skew']:+.4f}  "
            f"{result.get('offset_mv', float('nan')):+8.3f}   {result.get('vref_end_v', float('nan')):.6f}   "
            f"{result.get('settle_us', float('nan')):7.2f}    {result.get('inject_na', float('nan')):9.3g}  "
            f"{result.get('cpu_s', float('nan')):5.1f}  "
            f"{'yes' if result.get('started') else 'no (' + result.get('failure', '') + ')'}"
        )
        lines.append(line)

    # GAIN TO VREF
    lines += ["", "corner     systematic_mv  gain_5mv  gain_1mv  plan   nominal_vref_v  nominal_base_v"]
    for corner, calibration in zip(args.corners, calibrations):
        runs = {result["target_mv"]: result for result in results if result["corner"] == corner}
        gains = []
        for size in (5.0, 1.0):
            plus, minus = runs[size], runs[-size]
            ran = "failure" not in plus and "failure" not in minus
            gains.append(offset_gain(plus, minus) if ran else float("nan"))
        nominal = runs[0.0]
        lines.append(
            f"{corner:<10} {calibration[2]:+10.4f}     {gains[0]:6.3f}    {gains[1]:6.3f}    {PLAN_GAIN[corner]:.1f}    "
            f"{nominal.get('vref_end_v', float('nan')):.6f}        {nominal.get('base_v', float('nan')):.6f}"
        )

    if fingerprint() != stamp:
        lines += ["", "the cells or benches changed during the batch, the runs used the copy in inputs/"]
    report(BUILD / "offset" / "summary.txt", lines)
    return 1 if any("failure" in result for result in results) else 0


# RATIO SWEEP

def ratio_run(corner, r1_units, r2_units, inputs):
    folder = BUILD / "ratio" / corner / f"r2_{r2_units}"
    prepare(folder, corner, inputs)
    ratio_core(folder, inputs, r1_units, r2_units)
    record = folder / "base.txt"
    record.unlink(missing_ok=True)
    result = {"corner": corner, "r2_units": r2_units}
    try:
        text, _, _ = ngspice(folder, DECKS / "core_ratio.sp")
        result.update(figures(text))
        temps, volts = boxtc.read_record(record)
        result["tc_ppm"], _ = boxtc.box_tc(temps, volts)
    except (RunError, OSError, boxtc.RecordError) as error:
        result["failure"] = str(error)
    return result


def ratio_main(args):
    inputs, stamp = snapshot("ratio")
    generator = core_generator(inputs)
    r1_units = args.r1 or generator.R1_UNITS
    if args.r2:
        first, _, last = args.r2.partition("-")
        r2_range = range(int(first), int(last or first) + 1)
    else:
        r2_range = range(generator.R2_UNITS - R2_SPAN, generator.R2_UNITS + R2_SPAN + 1)

    tasks = [lambda corner=corner, units=units: ratio_run(corner, r1_units, units, inputs) for corner in args.corners for units in r2_range]
    results = run_all(args.jobs, tasks)
    lines = [f"inputs {stamp}", f"R1 = {r1_units} units, box TC of the base voltage in ppm/C (base voltage at 27 C in V)", ""]
    lines.append("R2 units  R2/R1  " + "  ".join(f"{corner:>17}" for corner in args.corners))
    for units in r2_range:
        cells = []
        for corner in args.corners:
            result = next(result for result in results if result["corner"] == corner and result["r2_units"] == units)
            cells.append(f"{'failed':>17}" if "failure" in result else f"{result['tc_ppm']:7.1f} ({result['base_room_v']:.4f})")
        lines.append(f"{units:>8}  {units / r1_units:5.3f}  " + "  ".join(cells))

    lines += ["", f"base shift per volt of load-node offset at R2 = {generator.R2_UNITS} units"]
    for result in results:
        if result["r2_units"] == generator.R2_UNITS and "base_per_offset" in result:
            lines.append(f"{result['corner']:<10} {result['base_per_offset']:.4f}")
    failures = [f"{result['corner']} R2 = {result['r2_units']}: {result['failure']}" for result in results if "failure" in result]
    report(BUILD / "ratio" / "summary.txt", lines + [""] + failures)
    return 1 if failures else 0


# RUN TIME

def timing_main(args):
    inputs, stamp = snapshot("timing")
    lines = [f"inputs {stamp}", f"{os.cpu_count()} cores, load average {os.getloadavg()[0]:.2f} at the start"]
    folder = BUILD / "timing" / "powerup"
    prepare(folder, args.corner, inputs)
    deck = powerup_deck(folder, inputs, "cells/bgr_amp.spice")
    try:
        text, wall, cpu = ngspice(folder, deck)
        found = figures(text)
        lines.append(f"one powerup at {args.corner}: {wall:.1f} s wall, {cpu:.1f} s CPU, vref_v {found.get('vref_v', 'none')}, settle_us {found.get('settle_us', 'none')}")
    except RunError as error:
        lines.append(f"one powerup at {args.corner} failed: {error}")

    if not args.skip_signoff:
        out = BUILD / "timing" / "signoff"
        before = os.times()
        start = time.perf_counter()
        command = ["signoff", "sim", "signoff/cuarzo_ref.toml", "powerup", "--corner", args.corner, "-j", str(args.jobs), "--out", str(out)]
        completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        wall = time.perf_counter() - start
        after = os.times()
        (BUILD / "timing" / "signoff.log").write_text(completed.stdout + completed.stderr)
        cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
        decks = list(out.rglob("run.sp"))
        lines.append(
            f"signoff sim powerup --corner {args.corner} -j {args.jobs}: {wall:.1f} s wall, {cpu:.1f} s CPU, "
            f"{len(decks)} decks, exit {completed.returncode}"
        )
        if fingerprint() != stamp:
            lines.append("the cells or benches changed during the signoff run")
    lines.append(f"load average {os.getloadavg()[0]:.2f} at the end")
    report(BUILD / "timing" / "summary.txt", lines)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cuarzo.directed", description="Directed runs of cuarzo-ref outside sign-off.")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice processes at once")
    parser.add_argument("--corners", default=",".join(CORNERS))
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("offset", help="power-up with a skewed amplifier input pair")
    ratio = commands.add_parser("ratio", help="core temperature sweep with R2 stepped")
    ratio.add_argument("--r1", type=int, help="R1 units (default the cell's)")
    ratio.add_argument("--r2", help="R2 units as first-last (default the cell's, four either side)")
    timing = commands.add_parser("timing", help="time one powerup run and one signoff sim of powerup")
    timing.add_argument("--corner", default="slow_cold")
    timing.add_argument("--skip-signoff", action="store_true")
    args = parser.parse_args(argv)

    args.corners = args.corners.split(",")
    unknown = set(args.corners) - set(header.corners())
    if unknown:
        sys.exit(f"unknown corner(s): {', '.join(sorted(unknown))}")
    try:
        status = {"offset": offset_main, "ratio": ratio_main, "timing": timing_main}[args.command](args)
    except RunError as error:
        sys.exit(f"directed: {error}")
    sys.exit(status)


if __name__ == "__main__":
    main()

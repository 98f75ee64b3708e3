import argparse
import math
import re
import subprocess
import sys
import time
from pathlib import Path

from cuarzo.header import ROOT, corners

CONFIG = "benches/ramps.toml"
BUILD = ROOT / "build" / "ramps"
EVENTS = ["ramp=1u", "ramp=100u", "ramp=1m", "ramp=10m", "brownout_v=1.0"]
LOADS = ["code=0", "code=16", "code=31", "code=16 route=10p"]
CASES = [f"{event} {load}" for event in EVENTS for load in LOADS]
FIGURES = ["vref_v", "peak_v", "overshoot_pct", "settle_us", "inject_na"]
OVERSHOOT_MAX = 5.0  # percent above the settled value, for every ramp and brown-out
LINE = re.compile(r"^powerup (\S+) ((?:\S+=\S+ ?)+): (.*)$")
PAIR = re.compile(r"([A-Za-z_]\w*)=(\S+)")


def folder(case):
    return case.replace("=", "_").replace(" ", "_")


SUFFIX = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt]?)$", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def value(text):
    """A setting's value as a number where it reads as one (signoff prints code=0 as code=0.0)."""
    match = SUFFIX.match(text)
    return float(match.group(1)) * SCALE[match.group(2).lower()] if match else text


def label(case):
    """The case's settings by name, for comparison with signoff's line."""
    settings = dict(setting.split("=", 1) for setting in case.split())
    return sorted((name, value(text)) for name, text in settings.items())


# SIGNOFF OUTPUT

def parse(text, case):
    """Figures by corner for one case, and the message of each corner that printed none."""
    found, failures = {}, {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match or label(match.group(2)) != label(case):
            continue
        corner, rest = match.group(1), match.group(3)
        pairs = [PAIR.fullmatch(item.strip()) for item in rest.split(",")]
        if not all(pairs):
            failures[corner] = rest
            continue
        values = {}
        for pair in pairs:
            try:
                values[pair.group(1)] = float(pair.group(2))
            except ValueError:
                pass
        found[corner] = values
    return found, failures


def missing(values):
    return [name for name in FIGURES if not math.isfinite(values.get(name, math.nan))]


# RUNS

def simulate(case, corner_names, jobs):
    """Runs powerup for one case at every corner, leaves the output in build/ramps and returns it."""
    out = BUILD / folder(case)
    command = ["signoff", "sim", CONFIG, "powerup", "--corner", ",".join(corner_names), "--samples", "0"]
    for setting in case.split():
        command += ["--at", setting]
    command += ["-j", str(jobs), "--out", str(out.relative_to(ROOT))]
    try:
        run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        text = run.stdout + run.stderr
        status = run.returncode
    except OSError as error:
        text, status = f"cannot start signoff: {error}\n", None
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / f"{folder(case)}.log").write_text(f"$ {' '.join(command)}\n{text}exit {status}\n")
    return text


# TABLE

def table(results, cases, corner_names):
    """The table lines and the failures, from {case: (found, failures)}."""
    width = max(len(case) for case in cases) + 2
    lines = [f"{'case':<{width}}{'corner':<16}" + "".join(f"{name:>15}" for name in FIGURES)]
    problems = []
    for case in cases:
        found, failures = results[case]
        for corner in corner_names:
            values = found.get(corner, {})
            cells = [f"{values[name]:>15.6g}" if name not in missing(values) else f"{'FAIL':>15}" for name in FIGURES]
            lines.append(f"{case:<{width}}{corner:<16}" + "".join(cells))
            if corner in failures:
                problems.append(f"{case} {corner}: {failures[corner]}")
            elif missing(values):
                problems.append(f"{case} {corner}: no {', '.join(missing(values))}")
            elif values["overshoot_pct"] > OVERSHOOT_MAX:
                problems.append(f"{case} {corner}: overshoot {values['overshoot_pct']:.3g}% over {OVERSHOOT_MAX:g}%")
    return lines, problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cuarzo.ramps", description="Power-up at other ramp times, trim codes and pin loads, and after a brown-out.")
    parser.add_argument("--jobs", type=int, default=2, help="cores for each signoff sim")
    parser.add_argument("--cases", default=",".join(CASES), help="--at settings, spaces within a case and commas between cases")
    parser.add_argument("--corners", default=",".join(corners()))
    parser.add_argument("--table", action="store_true", help="print the table from the logs of the last runs")
    args = parser.parse_args(argv)
    cases = args.cases.split(",")
    corner_names = args.corners.split(",")

    start = time.perf_counter()
    results = {}
    for case in cases:
        if args.table:
            log = BUILD / f"{folder(case)}.log"
            text = log.read_text() if log.exists() else ""
        else:
            text = simulate(case, corner_names, args.jobs)
        results[case] = parse(text, case)
        if not args.table:
            print(f"{case}: {len(results[case][0])} of {len(corner_names)} corners printed figures", flush=True)

    lines, problems = table(results, cases, corner_names)
    print("\n".join([""] + lines))
    if not args.table:
        print(f"\n{len(cases) * len(corner_names)} runs in {time.perf_counter() - start:.0f} s with -j {args.jobs}")
    if problems:
        print("\n" + "\n".join(problems))
        sys.exit(1)


if __name__ == "__main__":
    main()

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from cuarzo.header import ROOT, spiceinit

TARGET = 1.200  # V
BITS = 5
CODES = range(2**BITS)
UNTRIMMED = 16
LSB = 0.0085  # V per code, nominal
ROUNDS = 6  # windows before the search gives up
ATTEMPTS = 2  # ngspice starts for one code
BODY = ROOT / "benches" / "trim_body.sp"


class TrimError(RuntimeError):
    pass


# SEARCH

def window(center):
    return [code for code in (center - 1, center, center + 1) if code in CODES]


def nearest(values, target=TARGET):
    return min(values, key=lambda code: (abs(values[code] - target), code))


def estimate(values, target=TARGET, step=LSB):
    codes = sorted(values)
    if len(codes) > 1:
        slope = np.polyfit(codes, [values[code] for code in codes], 1)[0]
        if np.isfinite(slope) and slope != 0:
            step = slope
    anchor = nearest(values, target)
    guess = anchor + (target - values[anchor]) / step
    return min(max(math.floor(guess + 0.5), CODES[0]), CODES[-1])


def search(simulate, target=TARGET, step=LSB, rounds=ROUNDS):
    values = {}

    def measure(code):
        if code not in values:
            vref = simulate(code)
            if not isinstance(vref, (int, float)) or not math.isfinite(vref):
                raise TrimError(f"code {code} gave no number ({vref!r})")
            values[code] = float(vref)

    measure(UNTRIMMED)
    center = estimate(values, target, step)
    for _ in range(rounds):
        for code in window(center):
            measure(code)
        best = nearest(values, target)
        if all(code in values for code in window(best)):
            return best, values[best], values

        # Center on the best code when the slope points back at simulated codes.
        center = estimate(values, target, step)
        if all(code in values for code in window(center)):
            center = best
    raise TrimError(f"no code settled within {rounds} windows, simulated {sorted(values)}")


def ladder(values, target=TARGET):
    values = np.asarray(values, dtype=float)
    if values.shape != (len(CODES),):
        raise TrimError(f"{values.size} values, the ladder has {len(CODES)} codes")
    if not np.all(np.isfinite(values)):
        raise TrimError("the ladder holds a non-finite value")
    steps = np.diff(values) / target * 100
    return {
        "step_min_pct": float(steps.min()),
        "step_max_pct": float(steps.max()),
        "vref_code0_v": float(values[0]),
        "vref_code31_v": float(values[-1]),
        "monotonic": int(np.all(steps > 0)),  # rising with the code, as designed
    }


def read_record(text, label="record"):
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        found = re.fullmatch(r"\s*vref_code(\d+)\s*=\s*(\S+)\s*", line)
        if not found:
            raise TrimError(f"{label} line {number} is not 'vref_codeN = number': {line.strip()!r}")
        code = int(found[1])
        try:
            vref = float(found[2])
        except ValueError:
            raise TrimError(f"{label} line {number}: {found[2]!r} is not a number") from None
        if code not in CODES:
            raise TrimError(f"{label} line {number}: code {code} is outside the ladder")
        if code in values:
            raise TrimError(f"{label} line {number}: code {code} appears twice")
        if not math.isfinite(vref):
            raise TrimError(f"{label} line {number}: code {code} is {vref}")
        values[code] = vref
    if not values:
        raise TrimError(f"{label} holds no code")
    missing = [code for code in CODES if code not in values]
    if missing:
        raise TrimError(f"{label} lacks codes {', '.join(map(str, missing))}")
    return [values[code] for code in CODES]


# COMMAND BENCH

class Bench:
    def __init__(self, header, netlist, folder, body=BODY, title="trim"):
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.folder = Path(folder).resolve()
        self.body = Path(body).read_text()
        self.title = title
        for bit in range(BITS):
            if f"{{trim{bit}}}" not in self.body:
                raise TrimError(f"{body} has no {{trim{bit}}} placeholder")

    def deck(self, code):
        text = self.body
        for bit in range(BITS):
            text = text.replace(f"{{trim{bit}}}", "{vdd}" if code >> bit & 1 else "0")
        lines = [f"* {self.title}, code {code}", f".include {self.header}", f".include {self.netlist}", text.rstrip()]
        if not any(line.strip().lower() == ".end" for line in text.splitlines()):
            lines.append(".end")
        return "\n".join(lines) + "\n"

    def simulate(self, code):
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(spiceinit())
        deck = self.folder / f"trim_code{code}.sp"
        deck.write_text(self.deck(code))

        # Only a run killed by a signal is started again, because an ngspice error repeats.
        for _ in range(ATTEMPTS):
            try:
                run = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
            except OSError as error:
                raise TrimError(f"code {code}: cannot start ngspice: {error}") from None
            if run.returncode >= 0:
                break
        log = run.stdout + run.stderr
        (self.folder / f"trim_code{code}.log").write_text(log)
        return parse(log, run.returncode, f"code {code}")


def parse(log, returncode, label):
    if returncode != 0:
        raise TrimError(f"{label}: ngspice exited with {returncode}")

    # ngspice drops a malformed element line with a warning and runs on, so that fails the run too.
    errors = [line for line in log.splitlines() if re.search(r"\b(error|ignored)\b", line, re.IGNORECASE)]
    if errors:
        raise TrimError(f"{label}: {errors[0].strip()}")
    found = re.findall(r"^\s*vref_v\s*=(.*)$", log, re.MULTILINE)
    if len(found) != 1:
        raise TrimError(f"{label}: {len(found)} vref_v lines, expected exactly one")
    try:
        vref = float(found[0])
    except ValueError:
        raise TrimError(f"{label}: vref_v is not a number: {found[0].strip()!r}") from None
    if not math.isfinite(vref):
        raise TrimError(f"{label}: vref_v is {vref}")
    return vref


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise TrimError(f"{name} is not set")
    return value


def show(report):
    for name, value in report.items():
        print(f"{name} = {value:.6f}" if isinstance(value, float) else f"{name} = {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cuarzo.trim", description="Trim search on the transistors.")
    parser.add_argument("--all", action="store_true", help="simulate every code and report the ladder")
    parser.add_argument("--body", type=Path, default=BODY, help="bench body with {trim0} to {trim4}")
    parser.add_argument("--record", type=Path, help="report the ladder from this file of a deck run, under SIGNOFF_DIR")
    args = parser.parse_args(argv)

    if args.record:
        try:
            path = Path(environment("SIGNOFF_DIR")) / args.record
            report = ladder(read_record(path.read_text(), str(path)))
        except (OSError, TrimError) as error:
            sys.exit(f"trim: {error}")
        show(report)
        return

    try:
        corner = os.environ.get("SIGNOFF_CORNER", "no corner")
        seed = os.environ.get("SIGNOFF_SEED") or "none"
        bench = Bench(
            environment("SIGNOFF_HEADER"),
            environment("SIGNOFF_NETLIST"),
            environment("SIGNOFF_DIR"),
            args.body,
            title=f"trim bench at {corner}, seed {seed}",
        )
        if args.all:
            report = ladder([bench.simulate(code) for code in CODES])
        else:
            code, vref, _ = search(bench.simulate)
    except (OSError, TrimError) as error:
        sys.exit(f"trim: {error}")

    if args.all:
        show(report)
    else:
        print(f"vref_v = {vref:.6f}")
        print(f"code = {code}")


if __name__ == "__main__":
    main()

import argparse
import csv
import datetime
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from cuarzo.boxtc import RecordError
from cuarzo.boxtc import read_record as read_tempco_record
from cuarzo.header import ROOT
from cuarzo.noise import SpectrumError, read_spectrum
from cuarzo.trim import TrimError
from cuarzo.trim import read_record as read_ladder_record

CONFIG = Path("signoff/cuarzo_ref.toml")
CORNERS = ("typical", "slow_cold", "fast_hot")
COLORS = {"typical": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
RUNS = Path("build/datasheet/curves")
FIGURES = Path("doc/datasheet")
VALUES = Path("build/signoff/cuarzo_ref/spec/values.csv")
TRANSISTORS = "extracted core, other blocks schematic"
MODEL = "model"
SIZE = (6.0, 4.0)  # inches, at 100 dpi
LARGEST_PNG = 100_000  # bytes


class DatasheetError(RuntimeError):
    pass


# READING

def read_columns(path, count=None, comments=False):
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text or comments and text.startswith("#"):
                continue
            try:
                values = [float(field) for field in text.split()]
            except ValueError:
                raise DatasheetError(f"{path}:{number}: not a row of numbers: {text!r}") from None
            expected = count if count is not None else len(rows[0]) if rows else len(values)
            if len(values) != expected:
                raise DatasheetError(f"{path}:{number}: {len(values)} columns, expected {expected}")
            rows.append(values)
    if not rows:
        raise DatasheetError(f"{path}: no data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise DatasheetError(f"{path}: holds a non-finite value")
    return table


def sorted_by_first(table, path):
    table = table[np.argsort(table[:, 0], kind="stable")]
    if np.any(np.diff(table[:, 0]) == 0):
        raise DatasheetError(f"{path}: repeats a value of its first column")
    return table


def read_tempco(path):
    try:
        temps, volts = read_tempco_record(path)
    except RecordError as error:
        raise DatasheetError(str(error)) from None
    table = np.column_stack((temps, volts))
    if not np.all(np.isfinite(table)):
        raise DatasheetError(f"{path}: holds a non-finite value")
    table = sorted_by_first(table, path)
    return table[:, 0], table[:, 1]


def read_ladder(path):
    try:
        return np.array(read_ladder_record(Path(path).read_text(), str(path)))
    except TrimError as error:
        raise DatasheetError(str(error)) from None


def read_psrr(path):
    table = sorted_by_first(read_columns(path, 2), path)
    return table[:, 0], table[:, 1]


def read_noise(path):
    try:
        freqs, densities = read_spectrum(path)
    except SpectrumError as error:
        raise DatasheetError(str(error)) from None
    table = np.column_stack((freqs, densities))
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise DatasheetError(f"{path}: holds a value that a log plot cannot show")
    table = sorted_by_first(table, path)
    return table[:, 0], table[:, 1]


def read_wave(path):
    # wrdata writes the time scale before each vector, so the file holds time, vdd, time, vref.
    table = read_columns(path, 4)
    if not np.array_equal(table[:, 0], table[:, 2]):
        raise DatasheetError(f"{path}: the two time columns differ")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise DatasheetError(f"{path}: time does not rise on every line")
    return table[:, 0], table[:, 1], table[:, 3]


def read_model_trimmed(path):
    table = sorted_by_first(read_columns(path, comments=True), path)
    if table.shape[1] < 2:
        raise DatasheetError(f"{path}: a temperature column and no part")
    return table[:, 0], table[:, 1:]


def read_model_vref(path):
    table = sorted_by_first(read_columns(path, 3, comments=True), path)
    return table[:, 0], table[:, 1], table[:, 2]


# SIGNOFF ROWS

def read_specs(config=CONFIG):
    # The included limits come first, so the specification's rows lead the table.
    files = []
    path = Path(config)
    while path is not None:
        with open(ROOT / path, "rb") as handle:
            data = tomllib.load(handle)
        files.insert(0, data)
        path = Path(data["include"]) if "include" in data else None
    specs = {}
    for data in files:
        for spec in data.get("spec", []):
            if spec["name"] in specs:
                raise DatasheetError(f"row {spec['name']} is defined twice")
            specs[spec["name"]] = spec
    return specs


def read_values(path):
    rows = []
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: header is {header}, expected row,where,value,unit,netlist")
        for number, fields in enumerate(reader, 2):
            if not fields:
                continue
            if len(fields) != 5:
                raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected 5")
            name, where, value, unit, netlist = fields
            try:
                value = float(value)
            except ValueError:
                raise DatasheetError(f"{path}:{number}: value {value!r} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{number}: value is {value}")
            rows.append({"row": name, "where": where, "value": value, "unit": unit, "netlist": netlist})
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return rows


def source(spec):
    return MODEL if spec["figure"].startswith("model.") else TRANSISTORS


def typical_value(spec, values):
    # Over mismatch seeds the typical column shows their mean. Over supplies it shows the value
    # that the row judges, the worst against its bound.
    at_typical = [(where, value) for where, value in values if where.split()[0] == "typical"]
    if not at_typical:
        return None
    if len(at_typical) == 1:
        return at_typical[0][1]
    seeds = [value for where, value in at_typical if re.fullmatch(r"typical sample \d+", where)]
    if len(seeds) == len(at_typical):
        return float(np.mean(seeds))
    if seeds:
        raise DatasheetError(f"row {spec['name']} mixes seeds and other values at typical")
    numbers = [value for _, value in at_typical]
    if "min" in spec and "max" in spec:
        middle = (spec["min"] + spec["max"]) / 2
        return max(numbers, key=lambda value: abs(value - middle))
    if "min" in spec:
        return min(numbers)
    if "max" in spec:
        return max(numbers)
    raise DatasheetError(f"row {spec['name']} has several values at typical and no bound to choose by")


def characteristics(rows, specs):
    found = {}
    for entry in rows:
        spec = specs.get(entry["row"])
        if spec is None:
            raise DatasheetError(f"row {entry['row']} is not in the configuration")
        if spec.get("unit", "") != entry["unit"]:
            raise DatasheetError(f"row {entry['row']} is in {entry['unit']!r}, the configuration says {spec.get('unit', '')!r}")
        found.setdefault(entry["row"], []).append((entry["where"], entry["value"]))
    table = []
    for name, spec in specs.items():
        values = found.get(name)
        line = {"row": name, "about": spec.get("about", ""), "unit": spec.get("unit", ""), "source": source(spec)}
        if values:
            numbers = [value for _, value in values]
            line.update(min=min(numbers), typ=typical_value(spec, values), max=max(numbers), count=len(numbers))
        else:
            line.update(min=None, typ=None, max=None, count=0)
        table.append(line)
    return table


def number(value):
    return "" if value is None else f"{value:.5g}"


def characteristics_rst(table, folder, date):
    lines = [
        f".. Generated by cuarzo/datasheet.py from the run folder {folder}; rerun the script, do not edit.",
        "",
        f".. list-table:: Electrical characteristics, run folder {folder}, spec/values.csv of {date}",
        "   :header-rows: 1",
        "   :widths: 16 34 9 9 9 7 16",
        "",
    ]
    header = ["Row", "Parameter", "Min", "Typ", "Max", "Unit", "Source"]
    cells = [header]
    for line in table:
        if line["count"]:
            values = [number(line["min"]), number(line["typ"]), number(line["max"])]
        else:
            values = ["", "not in this run", ""]
        cells.append([line["row"], line["about"], *values, line["unit"], line["source"]])
    for row in cells:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in row[1:]]
    return "\n".join(lines) + "\n"


# SIMULATION

class Run:
    def __init__(self, bench, corners, command, date, folder):
        self.bench = bench
        self.corners = corners
        self.command = command
        self.date = date
        self.folder = folder

    def folders(self, corner):
        pattern = rf"{re.escape(corner)}(_vdd_[0-9.]+)?"
        found = sorted(path for path in self.folder.iterdir() if path.is_dir() and re.fullmatch(pattern, path.name))
        if not found:
            raise DatasheetError(f"{self.folder}: no run at {corner}")
        return found

    def caption(self):
        return f"``{self.command}`` of {self.date}, configuration {CONFIG}, corners {', '.join(self.corners)}"


def simulate(bench, corners=CORNERS, jobs=2, samples=None):
    out = RUNS / bench
    command = ["signoff", "sim", str(CONFIG), bench, "--corner", ",".join(corners), "--out", str(out), "-j", str(jobs)]
    if samples is not None:
        command += ["--samples", str(samples)]
    text = " ".join(command)
    print(text, flush=True)
    date = datetime.datetime.now(datetime.timezone.utc).date().isoformat()
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = ROOT / RUNS / f"{bench}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        tail = (run.stdout + run.stderr).strip().splitlines()[-2:]
        raise DatasheetError(f"{text} exited with {run.returncode}: {' / '.join(tail)} (log in {log.relative_to(ROOT)})")
    folder = ROOT / out / "spec" / bench
    if not folder.is_dir():
        raise DatasheetError(f"{text} left no {folder.relative_to(ROOT)}")
    return Run(bench, corners, text, date, folder)


def supply_label(path):
    found = re.search(r"_vdd_([0-9.]+)$", path.name)
    return f", {found[1]} V" if found else ""


# PLOTS

def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def titled(axes, title, bench, netlist=TRANSISTORS):
    axes.set_title(f"{title}\n{bench} bench, {netlist}", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)


def save(figure, path):
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100, metadata={"Software": None})
    pyplot().close(figure)
    size = path.stat().st_size
    if size > LARGEST_PNG:
        raise DatasheetError(f"{path}: {size} bytes, over {LARGEST_PNG}")
    return path


def finish(figure, axes, xlabel, ylabel, title, bench, path, fontsize=8, ncol=1, netlist=TRANSISTORS):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.legend(fontsize=fontsize, ncol=ncol)
    titled(axes, title, bench, netlist)
    return save(figure, path)


def plot_tempco(curves, path):
    figure, axes = pyplot().subplots(figsize=SIZE)
    for corner, (temps, volts) in curves.items():
        axes.plot(temps, volts, color=COLORS.get(corner), label=corner)
    return finish(figure, axes, "temperature (C)", "Vref (V)", "Vref over temperature at code 16", "tempco", path)


def plot_ladder(curves, path):
    figure, axes = pyplot().subplots(figsize=SIZE)
    for (corner, values), marker in zip(curves.items(), "os^"):
        axes.plot(range(len(values)), values, marker=marker, markersize=3, linewidth=0.8, color=COLORS.get(corner), label=corner)
    return finish(figure, axes, "trim code", "Vref (V)", "Vref over the trim code", "ladder", path)


def plot_psrr(curves, path):
    figure, axes = pyplot().subplots(figsize=SIZE)
    for (corner, label), (freqs, rejection) in curves.items():
        style = "--" if label.endswith("3.6 V") else "-"
        axes.semilogx(freqs, rejection, style, color=COLORS.get(corner), label=f"{corner}{label}")
    return finish(figure, axes, "frequency (Hz)", "PSRR (dB)", "Supply rejection at code 16", "psrr", path)


def plot_noise(curves, path):
    figure, axes = pyplot().subplots(figsize=SIZE)
    for corner, (freqs, densities) in curves.items():
        axes.loglog(freqs, densities * 1e9, color=COLORS.get(corner), label=corner)
    return finish(figure, axes, "frequency (Hz)", "output noise (nV/sqrt(Hz))", "Output noise density at vref", "noise", path)


def plot_powerup(curves, path):
    figure, axes = pyplot().subplots(figsize=SIZE)
    for corner, (times, vdd, vref) in curves.items():
        axes.plot(times * 1e6, vdd, ":", color=COLORS.get(corner), label=f"{corner} vdd")
        axes.plot(times * 1e6, vref, color=COLORS.get(corner), label=f"{corner} vref")
    return finish(figure, axes, "time (us)", "voltage (V)", "Power-up from a 10 us supply ramp", "powerup", path, fontsize=7, ncol=3)


def plot_model_trimmed(temps, parts, path):
    figure, axes = pyplot().subplots(figsize=SIZE)
    # The band of all saved parts and ten of them drawn solid: fifty blended lines make a PNG
    # over the size limit.
    axes.fill_between(temps, parts.min(axis=1), parts.max(axis=1), color="lightsteelblue", linewidth=0)
    axes.plot(temps, parts[:, :10], color="tab:blue", linewidth=0.6)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("Vref after trim (V)")
    titled(axes, f"Vref after trim, {parts.shape[1]} parts of the error model", "model", "error model")
    return save(figure, path)


def plot_model_vref(temps, transistors, model, path):
    figure, axes = pyplot().subplots(figsize=SIZE)
    axes.plot(temps, transistors, color="tab:blue", label=f"transistors ({TRANSISTORS})")
    axes.plot(temps, model, "--", color="tab:orange", label="error model")
    return finish(figure, axes, "temperature (C)", "Vref (V)", "Error model against the transistors", "model", path, netlist="model and transistors")


def plot_blocks(path):
    plt = pyplot()
    from matplotlib.patches import Rectangle

    figure, axes = plt.subplots(figsize=SIZE)
    axes.set_xlim(0, 12)
    axes.set_ylim(0, 8)
    axes.axis("off")

    # BLOCKS
    blocks = {
        "bgr_startup": (0.3, 5.8),
        "bgr_bias": (4.3, 5.8),
        "bgr_core": (0.3, 3.2),
        "bgr_amp": (4.3, 3.2),
        "bgr_filter": (8.3, 3.2),
        "bgr_trim": (4.3, 0.6),
        "bgr_hold": (8.3, 5.8),
        "bgr_bypass": (8.3, 0.6),
        "bgr_replica": (2.0, 1.85),
    }
    width, height = 2.6, 1.2
    for name, (x, y) in blocks.items():
        axes.add_patch(Rectangle((x, y), width, height, facecolor="#e8eef7", edgecolor="black"))
        axes.text(x + width / 2, y + height / 2, name, ha="center", va="center", fontsize=9, family="monospace")

    # NETS
    def arrow(points, label, where, both=False, align="center"):
        for start, stop in zip(points[:-2], points[1:-1]):
            axes.plot(*zip(start, stop), color="black", linewidth=1)
        style = "<->" if both else "->"
        axes.annotate("", xy=points[-1], xytext=points[-2], arrowprops={"arrowstyle": style, "linewidth": 1})
        axes.text(*where, label, fontsize=7, family="monospace", ha=align, va="bottom")

    arrow([(2.9, 3.8), (4.3, 3.8)], "ld1, ld2", (3.6, 3.85))
    arrow([(6.9, 3.8), (8.3, 3.8)], "out", (7.6, 3.85))
    arrow([(10.9, 3.8), (11.9, 3.8)], "vref", (11.4, 3.85))
    arrow([(7.6, 3.8), (7.6, 1.2), (6.9, 1.2)], "", (7.6, 1.2))
    arrow([(4.3, 1.2), (1.6, 1.2), (1.6, 3.2)], "base", (3.0, 1.25))
    arrow([(2.4, 1.85), (2.4, 1.2)], "", (2.4, 1.2))
    arrow([(5.6, 0.0), (5.6, 0.6)], "trim0..trim4", (5.8, 0.1), align="left")
    arrow([(2.5, 4.4), (2.5, 4.9), (4.8, 4.9), (4.8, 5.8)], "ld2, base", (3.6, 4.95))
    arrow([(4.3, 6.2), (3.6, 6.2), (3.6, 5.3), (1.8, 5.3), (1.8, 4.4)], "vcas", (2.7, 5.35))
    arrow([(6.6, 5.8), (6.6, 4.4)], "nbias, ncas", (6.7, 5.0), align="left")
    arrow([(4.3, 6.6), (2.9, 6.6)], "nbias", (3.6, 6.65))
    arrow([(0.9, 5.8), (0.9, 4.4)], "ld1, ld2", (1.0, 4.95), both=True, align="left")
    arrow([(7.9, 5.8), (7.9, 3.8)], "out", (8.0, 4.5), align="left")
    arrow([(10.9, 6.4), (11.5, 6.4), (11.5, 1.2), (10.9, 1.2)], "ready", (11.55, 5.0), align="left")
    arrow([(9.6, 1.8), (9.6, 3.2)], "mid, vref", (9.7, 2.4), both=True, align="left")
    arrow([(6.9, 6.2), (7.25, 6.2), (7.25, 1.5), (8.3, 1.5)], "nbias", (7.2, 2.4), align="right")
    axes.text(0.3, 7.5, "vdd and vss reach every block", fontsize=7)
    axes.set_title("cuarzo_ref blocks and their nets (cells/cuarzo_ref.spice)", fontsize=9)
    return save(figure, path)


# STEPS

def step_blocks(args, notes):
    plot_blocks(ROOT / FIGURES / "blocks.png")


def corner_curves(args, notes, bench, record, reader, plotter, png, caption, samples=None):
    run = simulate(bench, jobs=args.jobs, samples=samples)
    curves = {corner: reader(run.folders(corner)[0] / record) for corner in CORNERS}
    plotter(curves, ROOT / FIGURES / png)
    notes.append(figure_rst(png, caption, run, TRANSISTORS))


def step_tempco(args, notes):
    corner_curves(args, notes, "tempco", "tempco.txt", read_tempco, plot_tempco, "tempco.png", "Vref over temperature at code 16")


def step_ladder(args, notes):
    corner_curves(args, notes, "ladder", "ladder.txt", read_ladder, plot_ladder, "ladder.png", "Vref over the trim code")


def step_noise(args, notes):
    corner_curves(args, notes, "noise", "noise_spectrum.txt", read_noise, plot_noise, "noise.png", "Output noise density")


def step_powerup(args, notes):
    # Without mismatch: the seeds of the sampled rows would add 90 runs and no curve.
    corner_curves(args, notes, "powerup", "powerup_wave.txt", read_wave, plot_powerup, "powerup.png", "Power-up from a 10 us supply ramp, vdd dotted", samples=0)


def step_model(args, notes):
    run = simulate("model", corners=("typical",), jobs=args.jobs)
    folder = run.folders("typical")[0]
    temps, parts = read_model_trimmed(folder / "model_trimmed.txt")
    plot_model_trimmed(temps, parts, ROOT / FIGURES / "model_trimmed.png")
    notes.append(figure_rst("model_trimmed.png", f"Vref after trim over {parts.shape[1]} parts of the error model", run, MODEL))
    temps, transistors, model = read_model_vref(folder / "model_vref.txt")
    plot_model_vref(temps, transistors, model, ROOT / FIGURES / "model_vref.png")
    notes.append(figure_rst("model_vref.png", "Error model against the transistors at code 16", run, f"{MODEL} and transistors ({TRANSISTORS})"))


def step_psrr(args, notes):
    run = simulate("psrr", jobs=args.jobs)
    curves = {}
    for corner in CORNERS:
        for folder in run.folders(corner):
            curves[corner, supply_label(folder)] = read_psrr(folder / "psrr_curve.txt")
    plot_psrr(curves, ROOT / FIGURES / "psrr.png")
    notes.append(figure_rst("psrr.png", "Supply rejection at 2.4 V (solid) and 3.6 V (dashed)", run, TRANSISTORS))


def step_characteristics(args, notes):
    path = Path(args.values)
    if not path.is_absolute():
        path = ROOT / path
    table = characteristics(read_values(path), read_specs())
    folder = path.parent.parent.relative_to(ROOT) if path.is_relative_to(ROOT) else path.parent.parent
    date = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc).date().isoformat()
    (ROOT / FIGURES / "characteristics.rst").write_text(characteristics_rst(table, folder, date))


STEPS = {
    "blocks": step_blocks,
    "tempco": step_tempco,
    "model": step_model,
    "ladder": step_ladder,
    "psrr": step_psrr,
    "noise": step_noise,
    "powerup": step_powerup,
    "characteristics": step_characteristics,
}


# CURVES PAGE

def figure_rst(name, title, run, netlist):
    return "\n".join([
        f".. figure:: datasheet/{name}",
        f"   :alt: {title}",
        "",
        f"   {title}. {netlist.capitalize()}, {run.bench} bench, {run.caption()}.",
        "",
    ])


def curves_rst(notes, failures):
    lines = [".. Generated by cuarzo/datasheet.py with the curves below; rerun the script, do not edit.", ""]
    lines += notes
    if failures:
        lines.append("The following curves were not made in the last run of the script:")
        lines.append("")
        lines += [f"- {name}: {reason}" for name, reason in failures]
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cuarzo.datasheet", description="Datasheet curves from fresh runs and the characteristics table from a signoff run.")
    parser.add_argument("--values", default=str(VALUES), help=f"a run's spec/values.csv (default {VALUES})")
    parser.add_argument("--jobs", type=int, default=2, help="cores for each signoff sim")
    parser.add_argument("--only", nargs="+", choices=list(STEPS), help="these parts alone; curves.rst is then left as it is")
    args = parser.parse_args(argv)

    (ROOT / FIGURES).mkdir(parents=True, exist_ok=True)
    notes = []
    failures = []
    for name in args.only or STEPS:
        try:
            STEPS[name](args, notes)
        except (OSError, DatasheetError) as error:
            failures.append((name, str(error)))
            print(f"datasheet: {name} failed: {error}", file=sys.stderr, flush=True)

    if not args.only:
        (ROOT / FIGURES / "curves.rst").write_text(curves_rst(notes, [failure for failure in failures if failure[0] != "characteristics"]))
    if failures:
        sys.exit(f"datasheet: {len(failures)} part(s) failed: {', '.join(name for name, _ in failures)}")


if __name__ == "__main__":
    main()

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from cuarzo import boxtc, trim
from cuarzo.header import ROOT
from cuarzo.model import Bench, ModelError, environment, mismatch_header, tempco_body

WORST = 3
TRIM_TEMP = 27  # C, where every part is trimmed
FIGURE = re.compile(r"^tc_ppm\s*=\s*(\S+)\s*$", re.MULTILINE)
TRIMMED_FIGURES = ("code", "vref_trimmed_v", "tc_trimmed_ppm")
OP_LINE = "\n.control\nop\n"


class SeedError(RuntimeError):
    pass


# RECORDS OF A MAKE TEMPCO-SEEDS RUN
# Each sample folder of the tempco bench holds the box coefficient at code 16 in post.log, and
# each sample folder of the tempco_trimmed bench the code and coefficient after trim in
# command.log.

def sample_of(folder):
    found = re.fullmatch(r".+_sample_(\d+)", folder.name)
    return int(found[1]) if found else None


def figures(path, names):
    if not path.is_file():
        return None
    found = {}
    for name in names:
        match = re.search(rf"^{name}\s*=\s*(\S+)\s*$", path.read_text(), re.MULTILINE)
        if not match:
            return None
        try:
            found[name] = float(match[1])
        except ValueError:
            raise SeedError(f"{path}: {name} is not a number: {match[1]!r}") from None
        if not np.isfinite(found[name]):
            raise SeedError(f"{path}: {name} is {match[1]}")
    return found


def recorded(folder):
    found = {}
    for run in sorted(Path(folder).glob("spec/tempco/*_sample_*")):
        figure = figures(run / "post.log", ("tc_ppm",))
        if figure:
            found[sample_of(run)] = figure["tc_ppm"]
    if not found:
        raise SeedError(f"{folder} holds no tempco figure of any seed (run make tempco-seeds first)")
    return found


def table(folder):
    """One row a sample: code-16 coefficient, and code, Vref and coefficient after trim, or None."""
    folder = Path(folder)
    samples = sorted({sample_of(run) for run in folder.glob("spec/*/*_sample_*") if sample_of(run) is not None})
    if not samples:
        raise SeedError(f"{folder} holds no sample run (run make tempco-seeds first)")
    rows = {}
    for sample in samples:
        untrimmed = [figures(run / "post.log", ("tc_ppm",)) for run in folder.glob(f"spec/tempco/*_sample_{sample}")]
        trimmed = [figures(run / "command.log", TRIMMED_FIGURES) for run in folder.glob(f"spec/tempco_trimmed/*_sample_{sample}")]
        rows[sample] = (
            untrimmed[0]["tc_ppm"] if len(untrimmed) == 1 and untrimmed[0] else None,
            trimmed[0] if len(trimmed) == 1 and trimmed[0] else None,
        )
    return rows


def spread(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise SeedError(f"{values.size} figure(s), a spread needs two")
    mean = float(values.mean())
    sigma = float(values.std(ddof=1))
    return mean, sigma, mean + 3 * sigma


def report(rows, expected):
    lines = []
    for sample, (untrimmed, trimmed) in sorted(rows.items()):
        before = f"{untrimmed:.2f} ppm/C" if untrimmed is not None else "no figure"
        after = (
            f"code {trimmed['code']:.0f}, {trimmed['vref_trimmed_v']:.4f} V, {trimmed['tc_trimmed_ppm']:.2f} ppm/C"
            if trimmed
            else "no figure"
        )
        lines.append(f"seed {sample}: code 16 {before}; trimmed {after}")
    before = [row[0] for row in rows.values() if row[0] is not None]
    after = [row[1]["tc_trimmed_ppm"] for row in rows.values() if row[1]]
    for label, values in (("code 16", before), ("trimmed", after)):
        if len(values) >= 2:
            mean, sigma, top = spread(values)
            lines.append(f"{label}: {len(values)} of {expected} seeds, mean {mean:.2f}, sigma {sigma:.2f}, mean plus 3 sigma {top:.2f} ppm/C")
        else:
            lines.append(f"{label}: {len(values)} of {expected} seeds")
    complete = len(before) == len(after) == expected == len(rows)
    return lines, complete


# TEMPCO AT A CODE

def box(bench, name, code):
    bench.run(name, tempco_body(code), outputs=("tempco.txt",))
    record = bench.folder / f"{name}.txt"
    (bench.folder / "tempco.txt").replace(record)
    try:
        return boxtc.box_tc(*boxtc.read_record(record))[0]
    except boxtc.RecordError as error:
        raise SeedError(f"{name}: {error}") from None


# TRIM AT 27 C
# The trim bench as it stands, at 27 C whatever the corner, with every npn13G2 unit starting
# Newton off as in the tempco bench.

def at_temperature(header, temp):
    swapped, count = re.subn(r"^\.temp\s+\S+\s*$", f".temp {temp:g}", header, flags=re.MULTILINE | re.IGNORECASE)
    if count != 1:
        raise SeedError(f"the header sets the temperature {count} times, expected once")
    return swapped


def trim_body():
    text = (ROOT / "benches" / "trim_body.sp").read_text()
    if text.count(OP_LINE) != 1:
        raise SeedError("benches/trim_body.sp does not open its control section with a bare op once")
    return text.replace(OP_LINE, "\n.control\nset dut = xdut\n.include benches/npn_off.ctl\nop\n")


def trimmed(header, netlist, folder, vdd, temp, title):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header_27 = folder / "header_27c.spice"
    header_27.write_text(at_temperature(Path(header).read_text(), TRIM_TEMP))
    body = folder / "trim_body.sp"
    body.write_text(trim_body())
    searcher = trim.Bench(header_27, netlist, folder / "trim", body, title=title)
    code, vref, _ = trim.search(searcher.simulate)
    tc = box(Bench(header, netlist, folder, vdd, temp), f"tempco_code{code}", code)
    return {"code": code, "vref_trimmed_v": vref, "tc_trimmed_ppm": tc}


# WORST SEEDS

def worst(found, count=WORST):
    return sorted(found, key=lambda seed: (-found[seed], seed))[:count]


def worst_seeds(runs):
    corner = environment("SIGNOFF_CORNER")
    found = recorded(ROOT / runs / corner)
    folder = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER")).read_text()
    netlist = environment("SIGNOFF_NETLIST")
    lines = []
    for rank, seed in enumerate(worst(found), 1):
        seeded = folder / f"seed{seed}"
        seeded.mkdir(parents=True, exist_ok=True)
        seeded_header = seeded / "header.spice"
        seeded_header.write_text(mismatch_header(header, seed))
        bench = Bench(seeded_header, netlist, seeded, environment("SIGNOFF_VDD"), environment("SIGNOFF_TEMP"))

        # The same seed must give the same part here as in the run that ranked it.
        untrimmed = box(bench, "tempco_code16", trim.UNTRIMMED)
        if abs(untrimmed - found[seed]) > 0.01:
            raise SeedError(f"seed {seed}: {untrimmed:.3f} ppm/C at code 16 here, {found[seed]:.3f} in the ranking run")

        after = trimmed(seeded_header, netlist, seeded, environment("SIGNOFF_VDD"), environment("SIGNOFF_TEMP"), f"trim at {corner}, seed {seed}")
        lines += [
            (f"seed_worst{rank}", seed),
            (f"tc_code16_worst{rank}_ppm", untrimmed),
            (f"code_worst{rank}", after["code"]),
            (f"vref_trimmed_worst{rank}_v", after["vref_trimmed_v"]),
            (f"tc_trimmed_worst{rank}_ppm", after["tc_trimmed_ppm"]),
        ]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cuarzo.seeds", description="Tempco after trim over the mismatch seeds.")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--each", action="store_true", help="trim this run's part at 27 C and sweep it at its code (a signoff command bench)")
    mode.add_argument("--report", type=Path, metavar="FOLDER", help="list every seed of a make tempco-seeds run and its spread")
    parser.add_argument("--runs", default="build/seeds", help="the make tempco-seeds folder, one subfolder a corner, for the worst seeds")
    parser.add_argument("--samples", type=int, default=30, help="seeds the report expects")
    args = parser.parse_args(argv)

    if args.report:
        try:
            lines, complete = report(table(args.report), args.samples)
        except SeedError as error:
            sys.exit(f"seeds: {error}")
        print("\n".join(lines))
        if not complete:
            sys.exit("seeds: a seed has no figure")
        return

    try:
        if args.each:
            corner = environment("SIGNOFF_CORNER")
            seed = os.environ.get("SIGNOFF_SEED") or "none"
            after = trimmed(
                environment("SIGNOFF_HEADER"),
                environment("SIGNOFF_NETLIST"),
                environment("SIGNOFF_DIR"),
                environment("SIGNOFF_VDD"),
                environment("SIGNOFF_TEMP"),
                f"trim at {corner}, seed {seed}",
            )
            lines = list(after.items())
        else:
            lines = worst_seeds(args.runs)
    except (OSError, ModelError, SeedError, trim.TrimError) as error:
        sys.exit(f"seeds: {error}")

    for name, value in lines:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()

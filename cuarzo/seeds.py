import argparse
import re
import sys
from pathlib import Path

from cuarzo import boxtc, trim
from cuarzo.header import ROOT
from cuarzo.model import Bench, ModelError, environment, mismatch_header, tempco_body

WORST = 3
FIGURE = re.compile(r"^tc_ppm\s*=\s*(\S+)\s*$", re.MULTILINE)


class SeedError(RuntimeError):
    pass


# WORST SEEDS
# Read from a make tempco-seeds run at the same corner: each sample folder's post.log holds
# the box coefficient at code 16.

def recorded(folder):
    found = {}
    for run in sorted(Path(folder).glob("spec/tempco/*_sample_*")):
        seed = int(run.name.rsplit("_", 1)[1])
        log = run / "post.log"
        figure = FIGURE.search(log.read_text()) if log.is_file() else None
        if figure:
            found[seed] = float(figure[1])
    if not found:
        raise SeedError(f"{folder} holds no tempco figure of any seed (run make tempco-seeds first)")
    return found


def worst(found, count=WORST):
    return sorted(found, key=lambda seed: (-found[seed], seed))[:count]


# TEMPCO AT A CODE

def box(bench, name, code):
    bench.run(name, tempco_body(code), outputs=("tempco.txt",))
    record = bench.folder / f"{name}.txt"
    (bench.folder / "tempco.txt").replace(record)
    try:
        return boxtc.box_tc(*boxtc.read_record(record))[0]
    except boxtc.RecordError as error:
        raise SeedError(f"{name}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cuarzo.seeds", description="Trim and tempco of the worst mismatch seeds of a make tempco-seeds run.")
    parser.add_argument("--runs", default="build/seeds", help="the make tempco-seeds folder, one subfolder a corner")
    args = parser.parse_args(argv)

    try:
        corner = environment("SIGNOFF_CORNER")
        found = recorded(ROOT / args.runs / corner)
        folder = Path(environment("SIGNOFF_DIR"))
        header = Path(environment("SIGNOFF_HEADER")).read_text()
        netlist = environment("SIGNOFF_NETLIST")
        report = []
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

            searcher = trim.Bench(seeded_header, netlist, seeded / "trim", title=f"trim at {corner}, seed {seed}")
            code, vref, _ = trim.search(searcher.simulate)
            trimmed = box(bench, f"tempco_code{code}", code)
            report += [
                (f"seed_worst{rank}", seed),
                (f"tc_code16_worst{rank}_ppm", untrimmed),
                (f"code_worst{rank}", code),
                (f"vref_trimmed_worst{rank}_v", vref),
                (f"tc_trimmed_worst{rank}_ppm", trimmed),
            ]
    except (OSError, ModelError, SeedError, trim.TrimError) as error:
        sys.exit(f"seeds: {error}")

    for name, value in report:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()

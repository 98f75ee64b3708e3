import argparse
import csv
import re
import sys
import tomllib
from dataclasses import replace
from pathlib import Path

import numpy as np

from cuarzo import header, model
from cuarzo.model import ModelError

SOURCES = [
    ("HBT arrays", "area_sigma"),
    ("R1:R2 units", "r6_sigma"),
    ("Ra:Rb units", "r22_sigma"),
    ("amplifier offset", "offset_sigma"),
    ("core load pair", "load_sigma"),
    ("replica emitter sinks", "sink_sigma"),
    ("replica mirror", "mirror_sigma"),
]
# Reductions inside the architecture, as changes of the drawn spreads: twice as many npn units
# in both arrays, and R1 and R2 units of four times the area (Pelgrom).
REDUCTIONS = [
    ("arrays of 48 and 384 units", "area_sigma", 0.5**0.5),
    ("R1:R2 units of 2u x 12u", "r6_sigma", 0.5),
]
SEED_ROW = "vref_untrimmed"
SEEDS = 30
# The sigma of 30 seeds is itself uncertain by 13% (one sigma), so the model must land within
# about two and a half of those of it.
RATIO_BOUNDS = (0.75, 1.33)


class BudgetError(RuntimeError):
    pass


def tempco_limit():
    with open(header.LIMITS, "rb") as handle:
        rows = [row for row in tomllib.load(handle)["spec"] if row["name"] == "tempco"]
    if len(rows) != 1:
        raise BudgetError("the limits hold no single tempco row")
    return float(rows[0]["max"])


# SPLIT BY SOURCE
# The model's parts drawn again with one source's spread alone, at the same numpy seed.

def load(folder):
    folder = Path(folder)
    devices = model.Devices.from_records(folder / "npn.txt", folder / "load.txt")
    devices.offset = model.read_offsets(folder / "amplifier.log", devices.temps)
    devices.sink, devices.mirror = model.read_replica(folder / "replica.log", devices.temps)
    return devices, model.read_spreads(folder / "spreads.txt")


def split(devices, spreads, temp, parts=model.PARTS):
    silent = {name: 0.0 for _, name in SOURCES}
    rows = [("all", spreads)]
    rows += [(label, replace(spreads, **{key: value for key, value in silent.items() if key != name})) for label, name in SOURCES]
    rows += [(f"all, {label}", replace(spreads, **{name: factor * getattr(spreads, name)})) for label, name, factor in REDUCTIONS]
    table = []
    for label, chosen in rows:
        found = model.statistics(devices, model.draw_parts(chosen, parts), temp)
        table.append({
            "source": label,
            "sigma_pct": found["sigma_pct"],
            "tc_code16_3sigma_ppm": found["tc_untrimmed_3sigma_ppm"],
            "tc_trimmed_3sigma_ppm": found["tc_after_trim_3sigma_ppm"],
            "tc_trimmed_max_ppm": found["tc_after_trim_max_ppm"],
            "tc_trimmed": found["tc_after"],
        })
    return table


# TERMS INSIDE THE EQUATION
# Each term's share of Vref at code 16 on the nominal part: the model with the term and
# without it. The replica copies the arrays' base current, so without any base current it
# returns nothing either, and the first term is what the replica leaves.

def terms(devices):
    nominal = model.vref(devices, model.nominal_parts())[:, 0, 0]
    without = {
        "base current less the replica": replace(devices, ib=0 * devices.ib),
        "replica into the tap": replace(devices, mirror=0 * devices.mirror),
        "collector leakage after the dummies": replace(devices, ic=devices.ic - devices.isub, idummy=0 * devices.idummy),
        "trim switch on-resistance": replace(devices, ron=1e-9 + 0 * devices.ron),
        "amplifier systematic offset": replace(devices, offset=0 * devices.offset),
    }
    shares = {}
    for label, changed in without.items():
        shares[label] = nominal - model.vref(changed, model.nominal_parts())[:, 0, 0]
    return shares


# TRANSISTOR SEEDS

def seed_sigma(values, corner):
    pattern = re.compile(rf"{re.escape(corner)} sample (\d+)")
    found = {}
    with open(values, newline="") as handle:
        for row in csv.DictReader(handle):
            matched = pattern.fullmatch(row.get("where", ""))
            if row.get("row") == SEED_ROW and matched:
                try:
                    found[int(matched[1])] = float(row["value"])
                except ValueError:
                    raise BudgetError(f"{values}: {SEED_ROW} at {row['where']} is {row['value']!r}") from None
    if len(found) != SEEDS:
        raise BudgetError(f"{values}: {len(found)} seeds of {SEED_ROW} at {corner}, expected {SEEDS}")
    volts = np.array(list(found.values()))
    return float(100 * volts.std(ddof=1) / volts.mean())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cuarzo.budget", description="Spread of Vref split by source, and the model's sigma against the transistor seeds.")
    parser.add_argument("run", type=Path, nargs="?", default=Path("build/signoff/cuarzo_ref"), help="a signoff run folder of cuarzo_ref")
    args = parser.parse_args(argv)

    corners = header.corners()
    status = 0
    try:
        folders = sorted(path for path in (args.run / "spec" / "model").glob("*") if path.is_dir())
        if not folders:
            raise BudgetError(f"{args.run} holds no model bench run")
        for folder in folders:
            if folder.name not in corners:
                raise BudgetError(f"unknown corner {folder.name}")
            temp = float(corners[folder.name]["temp"])
            devices, spreads = load(folder)
            print(f"SPLIT AT {folder.name} ({temp:g} C), sigma of Vref at code 16 and box coefficients in ppm/C")
            print(f"{'source':36s} {'sigma %':>8s} {'code 16':>8s} {'trimmed':>8s} {'worst':>8s}")
            table = split(devices, spreads, temp)
            for row in table:
                print(f"{row['source']:36s} {row['sigma_pct']:8.3f} {row['tc_code16_3sigma_ppm']:8.1f} {row['tc_trimmed_3sigma_ppm']:8.1f} {row['tc_trimmed_max_ppm']:8.1f}")
            limit = tempco_limit()
            over = 100 * float(np.mean(table[0]["tc_trimmed"] > limit))
            print(f"after trim {over:.1f}% of the model's {model.PARTS} parts exceed {limit:g} ppm/C")

            print(f"TERMS AT {folder.name}, share of Vref at code 16 in mV")
            print(f"{'term':38s} {'-40 C':>7s} {'27 C':>7s} {'125 C':>7s} {'range':>7s}")
            for label, share in terms(devices).items():
                values = [1e3 * share[devices.at(temp)] for temp in (-40.0, 27.0, 125.0)] + [1e3 * float(np.ptp(share))]
                print(f"{label:38s} " + " ".join(f"{value:7.3f}" for value in values))

            seeds = seed_sigma(args.run / "spec" / "values.csv", folder.name)
            ratio = table[0]["sigma_pct"] / seeds
            verdict = "agrees" if RATIO_BOUNDS[0] <= ratio <= RATIO_BOUNDS[1] else "DISAGREES"
            print(f"sigma at {folder.name}: model {table[0]['sigma_pct']:.3f}%, {SEEDS} transistor seeds {seeds:.3f}%, ratio {ratio:.3f}, {verdict}")
            print()
            if verdict != "agrees":
                status = 1
    except (OSError, ModelError, BudgetError) as error:
        sys.exit(f"budget: {error}")
    sys.exit(status)


if __name__ == "__main__":
    main()

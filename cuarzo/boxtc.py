import argparse
import os
import sys
from pathlib import Path

import numpy as np

SPAN = (-40.0, 125.0)  # C, the range the record must cover
REFERENCE_TEMP = 27.0  # C


class RecordError(ValueError):
    pass


def read_pairs(path, labels=("a temperature", "a voltage"), error=RecordError):
    """Two numbers a line, blank lines skipped."""
    first = []
    second = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                left, right = (float(field) for field in fields)
            except ValueError:
                raise error(f"{path}:{number}: expected {labels[0]} and {labels[1]}, got {line.strip()!r}") from None
            first.append(left)
            second.append(right)
    if not first:
        raise error(f"{path}: no data")
    return np.array(first), np.array(second)


def read_record(path):
    return read_pairs(path)


def box_tc(temps, volts, reference=None, span=SPAN):
    temps = np.asarray(temps, dtype=float)
    volts = np.asarray(volts, dtype=float)

    # RECORD CHECKS
    if temps.shape != volts.shape or temps.ndim != 1:
        raise RecordError("temperature and voltage columns differ in shape")
    if temps.size < 2:
        raise RecordError(f"{temps.size} point(s), a box needs at least two")
    if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(volts))):
        raise RecordError("the record holds a non-finite value")
    if np.unique(temps).size != temps.size:
        raise RecordError("the record repeats a temperature")
    if temps.min() > span[0] or temps.max() < span[1]:
        raise RecordError(f"the record spans {temps.min():g} to {temps.max():g} C, not {span[0]:g} to {span[1]:g} C")

    # REFERENCE VOLTAGE
    # Equal distances from 27 C go to the colder point, so the file order never decides.
    if reference is None:
        index = min(range(temps.size), key=lambda i: (abs(temps[i] - REFERENCE_TEMP), temps[i]))
        reference = volts[index]
    if not np.isfinite(reference) or reference <= 0:
        raise RecordError(f"reference voltage {float(reference):g} V is not positive")

    tc_ppm = (volts.max() - volts.min()) / (reference * (temps.max() - temps.min())) * 1e6
    return float(tc_ppm), float(reference)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cuarzo.boxtc", description="Box-method temperature coefficient of a Vref(T) record.")
    parser.add_argument("record", nargs="?", type=Path, help="two columns, C and V (default $SIGNOFF_DIR/tempco.txt)")
    parser.add_argument("--reference", type=float, help="reference voltage in V (default: the value nearest 27 C)")
    args = parser.parse_args(argv)

    path = args.record
    if path is None:
        if not os.environ.get("SIGNOFF_DIR"):
            sys.exit("boxtc: no record given and SIGNOFF_DIR is not set")
        path = Path(os.environ["SIGNOFF_DIR"]) / "tempco.txt"

    try:
        temps, volts = read_record(path)
        tc_ppm, reference = box_tc(temps, volts, args.reference)
    except (OSError, RecordError) as error:
        sys.exit(f"boxtc: {error}")

    print(f"tc_ppm = {tc_ppm:.6g}")
    print(f"vref_at_ref_v = {reference:.9g}")
    print(f"temp_min_c = {temps.min():g}")
    print(f"temp_max_c = {temps.max():g}")


if __name__ == "__main__":
    main()

import argparse
import re
import sys
from pathlib import Path

from cuarzo.header import ROOT

CELLS = ROOT / "cells"
TOP = "cuarzo_ref"
OUTPUT = ROOT / "benches" / "npn_off.ctl"
DEVICE = "npn13g2"


class NetlistError(RuntimeError):
    pass


# HIERARCHY
# Every subcircuit of cells/*.spice by name, as its lines of instances. A name that is neither
# a subcircuit of ours nor the kit's npn13G2 is a kit device, and holds no npn13G2.

def subcircuits(folder=CELLS):
    found = {}
    for path in sorted(Path(folder).glob("*.spice")):
        text = re.sub(r"\n\+", " ", path.read_text())
        for match in re.finditer(r"^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends\b", text, re.MULTILINE | re.DOTALL | re.IGNORECASE):
            name = match[1].lower()
            if name in found:
                raise NetlistError(f"subcircuit {match[1]} is defined twice under {folder}")
            lines = [line.split(";")[0].split() for line in match[2].splitlines()]
            found[name] = [line for line in lines if line and line[0][0].lower() == "x"]
    return found


def cell_of(line):
    return [token for token in line[1:] if "=" not in token][-1].lower()


def npn_paths(found, name=TOP, prefix=""):
    if name not in found:
        raise NetlistError(f"no subcircuit {name} under cells/")
    paths = []
    for line in found[name]:
        cell = cell_of(line)
        path = f"{prefix}.{line[0].lower()}" if prefix else line[0].lower()
        if cell == DEVICE:
            paths.append(path)
        elif cell in found:
            paths += npn_paths(found, cell, path)
    return paths


def text(paths):
    # A reset rebuilds the devices with the flag cleared, so decks include this again after each one.
    lines = [
        "* Written by python3 -m cuarzo.npnoff from cells/cuarzo_ref.spice and the cells below it.",
        "* Control lines for .include inside .control, with the variable dut set to the path of",
        "* cuarzo_ref (xdut in the benches). Newton then starts every npn13G2 unit of the reference",
        "* with its junctions at 0 V.",
        "",
        "if $?dut = 0",
        '  echo "dut is not set, so the npn units keep their default start"',
        "  quit 1",
        "end",
    ]
    lines += [f"alter @q.{{$dut}}.{path}.q{DEVICE}[off] = 1" for path in paths]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cuarzo.npnoff", description="Write benches/npn_off.ctl from the cells.")
    parser.add_argument("--check", action="store_true", help="fail if the file differs from what the cells give")
    args = parser.parse_args(argv)
    try:
        wanted = text(npn_paths(subcircuits()))
    except NetlistError as error:
        sys.exit(f"npnoff: {error}")
    if args.check:
        if not OUTPUT.is_file() or OUTPUT.read_text() != wanted:
            sys.exit("npnoff: benches/npn_off.ctl is stale, run python3 -m cuarzo.npnoff")
        return
    OUTPUT.write_text(wanted)


if __name__ == "__main__":
    main()

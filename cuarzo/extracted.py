import argparse
import os
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "bgr_core.spice"
NAMED = ROOT / "build" / "extracted" / "bgr_core_named.spice"
MODEL = "npn13g2"

# ROLES BY NETS
# Collector, base, emitter and substrate of each kind of unit, with its name prefix.
ROLES = {
    ("c1", "base", "e", "vss"): "XQ1",
    ("c2", "base", "e2", "vss"): "XQ2",
    ("c1", "vss", "vss", "vss"): "XQD",
}
COUNTS = {"XQ1": 24, "XQ2": 192, "XQD": 168}
FIGURES = {"XQ1": "q1_units", "XQ2": "q2_units", "XQD": "dummy_units"}
KINDS = {"XQ1": "Q1 units", "XQ2": "Q2 units", "XQD": "leakage dummies"}


class NetlistError(ValueError):
    pass


def logical_lines(text):
    lines = []
    for physical in text.splitlines():
        if physical.startswith("+") and lines:
            lines[-1].append(physical)
        else:
            lines.append([physical])
    return lines


def is_comment(line):
    stripped = line.lstrip()
    return not stripped or stripped.startswith("*")


def joined(physical):
    return " ".join(line.lstrip("+") for line in physical).split()


def unit(number, tokens):
    models = [index for index, token in enumerate(tokens) if token.lower() == MODEL]
    if models != [5] or not tokens[0][:1].lower() == "x":
        raise NetlistError(f"line {number}: cannot read npn13G2 unit {' '.join(tokens)!r}")
    parameters = tokens[6:]
    if not all(token.count("=") == 1 and token.split("=")[0] and token.split("=")[1] for token in parameters):
        raise NetlistError(f"line {number}: cannot read the parameters of {' '.join(tokens)!r}")
    return tokens[0], tokens[1:5], tokens[5], parameters


def rename(text, counts=COUNTS):
    if not text.strip():
        raise NetlistError("the netlist is empty")

    # FIND THE UNITS
    lines = logical_lines(text)
    found = dict.fromkeys(COUNTS, 0)
    others = set()
    output = []
    number = 0
    for physical in lines:
        first = number + 1
        number += len(physical)
        tokens = joined(physical)
        if is_comment(physical[0]) or not any(token.lower().startswith(MODEL) for token in tokens):
            output += physical
            if not is_comment(physical[0]):
                others.add(physical[0].split()[0].lower())
            continue
        name, nets, model, parameters = unit(first, tokens)
        prefix = ROLES.get(tuple(net.lower() for net in nets))
        if prefix is None:
            raise NetlistError(f"line {first}: {name} has collector, base, emitter and substrate on {' '.join(nets)}, which is no Q1, Q2 or dummy unit")

        # SELF-HEATING OFF
        # The kit's cell defaults to selft=1, and its thermal node stalls Newton at zero current and in the cold.
        parameters = [token for token in parameters if token.split("=")[0].lower() != "selft"] + ["selft=0"]
        output.append(" ".join([f"{prefix}_{found[prefix]}", *nets, model, *parameters]))
        found[prefix] += 1

    # CHECKS
    wrong = [f"{found[prefix]} {KINDS[prefix]} where {counts[prefix]} are drawn" for prefix in COUNTS if found[prefix] != counts[prefix]]
    if wrong:
        raise NetlistError("found " + ", ".join(wrong))
    names = {f"{prefix}_{index}".lower() for prefix in found for index in range(found[prefix])}
    clashes = sorted(names & others)
    if clashes:
        raise NetlistError(f"another device already has the name {clashes[0]}")
    if not any(line.split()[:1] and line.split()[0].lower() == ".subckt" for line in output):
        raise NetlistError("the netlist has no .subckt line")
    return "\n".join(output) + "\n", found


def write_named(source, target, counts=COUNTS):
    # A failed run removes the old copy too, so no stale netlist of an earlier layout is signed off.
    try:
        text, found = rename(Path(source).read_text(), counts)
    except (OSError, UnicodeDecodeError, NetlistError):
        Path(target).unlink(missing_ok=True)
        raise
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)

    # WHOLE FILE OR NOTHING
    handle, temporary = tempfile.mkstemp(dir=target.parent, prefix=target.name, suffix=".part")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.chmod(temporary, 0o644)
        os.replace(temporary, target)
    except OSError:
        Path(temporary).unlink(missing_ok=True)
        raise
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cuarzo.extracted", description="Names the npn13G2 units of the extracted core by their nets and switches their self-heating off.")
    parser.add_argument("source", nargs="?", type=Path, default=EXTRACTED, help=f"netlist from signoff extract (default {EXTRACTED.relative_to(ROOT)})")
    parser.add_argument("target", nargs="?", type=Path, default=NAMED, help=f"named copy (default {NAMED.relative_to(ROOT)})")
    args = parser.parse_args(argv)
    if args.source.resolve() == args.target.resolve():
        sys.exit("extracted: the named copy must not overwrite the extraction")

    try:
        found = write_named(args.source, args.target)
    except OSError as error:
        sys.exit(f"extracted: {error.filename}: {error.strerror}")
    except (UnicodeDecodeError, NetlistError) as error:
        sys.exit(f"extracted: {args.source}: {error}")

    for prefix, count in found.items():
        print(f"{FIGURES[prefix]} = {count}")


if __name__ == "__main__":
    main()

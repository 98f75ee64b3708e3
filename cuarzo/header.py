import argparse
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "cuarzo_ref.limits.toml"
CROSSINGS = ROOT / "benches" / "crossings.toml"


def corners():
    found = []
    for path in (LIMITS, CROSSINGS):
        with open(path, "rb") as handle:
            found += tomllib.load(handle)["corner"]
    return {corner["name"]: corner for corner in found}


def header(corner, mismatch=False, seed=1):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    suffix = "_mismatch" if mismatch else ""
    process = corner["process"]
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    hbt = corner.get("hbt", "typ")
    lines = [
        f"* {corner['name']}: {process}, {corner['vdd']} V, {corner['temp']} C, res {res}, cap {cap}, hbt {hbt}",
        f".lib {models}/cornerMOShv.lib mos_{process}{suffix}",
        f".lib {models}/cornerRES.lib res_{res}{suffix}",
        f".lib {models}/cornerCAP.lib cap_{cap}{suffix}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}{suffix}",
        f".option seed={seed}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    lines.append(f"setcs sourcepath = ( $sourcepath {ROOT} )")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cuarzo.header", description="Kit header at a corner or a crossing, for decks run outside signoff.")
    parser.add_argument("corner")
    parser.add_argument("--mismatch", action="store_true")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--into", type=Path, help="write corner.inc and .spiceinit into this folder")
    args = parser.parse_args(argv)
    table = corners()
    if args.corner not in table:
        sys.exit(f"unknown corner {args.corner!r}, known: {', '.join(table)}")
    text = header(table[args.corner], args.mismatch, args.seed)
    if args.into is None:
        sys.stdout.write(text)
        return
    args.into.mkdir(parents=True, exist_ok=True)
    (args.into / "corner.inc").write_text(text)
    (args.into / ".spiceinit").write_text(spiceinit())


if __name__ == "__main__":
    main()

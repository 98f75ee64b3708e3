import os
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


def spiceinit():
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    lines.append(f"setcs sourcepath = ( $sourcepath {ROOT} )")
    return "\n".join(lines) + "\n"

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# LAYERS (GDS layer, datatype)
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LATCHUP_REACH = 20.0  # um
DISK_SIDES = 256


@dataclass(frozen=True)
class WideSpacing:
    name: str
    metal: str
    space: float  # um
    width: float  # um, the line must be wider
    run: float  # um, the parallel run must be longer


WIDE_RULES = [
    WideSpacing("M1.e", "Metal1", 0.22, 0.3, 1.0),
    WideSpacing("M1.f", "Metal1", 0.6, 10.0, 10.0),
    *(rule for level in range(2, 6) for rule in (
        WideSpacing(f"M{level}.e", f"Metal{level}", 0.24, 0.39, 1.0),
        WideSpacing(f"M{level}.f", f"Metal{level}", 0.6, 10.0, 10.0),
    )),
    WideSpacing("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]


@dataclass
class Result:
    name: str
    rule: str
    reading: str
    violations: int = 0
    ran: bool = True
    absent: bool = False  # the layer is not drawn, which is no failure of this line alone

    @property
    def failed(self):
        return self.violations > 0 or not (self.ran or self.absent)

    def line(self):
        tail = f", {self.violations} violations" if self.ran else ""
        return f"{self.name:<7} {self.rule}: {self.reading}{tail}"


class LayoutError(Exception):
    pass


# READING

def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    if path.stat().st_size == 0:
        raise LayoutError(f"{path}: empty file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: KLayout cannot read it ({error})") from None

    if cell_name is not None:
        if not layout.has_cell(cell_name):
            raise LayoutError(f"{path}: no cell {cell_name}")
        return layout, layout.cell(cell_name)
    tops = list(layout.top_cells())
    if not tops:
        raise LayoutError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise LayoutError(f"{path}: several top cells ({names}), give --cell")
    return layout, tops[0]


def region(top, layer):
    index = top.layout().find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def to_dbu(top, microns):
    return round(microns / top.layout().dbu)


def where(top, box):
    dbu = top.layout().dbu
    centre = box.center()
    return f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f})"


# LU.B

def disk(radius):
    # Vertices are cut toward the centre, so the polygon lies inside the circle and a
    # point passes only when it is truly within reach. Off the axes that costs up to
    # 2 nm at 20 um.
    points = []
    for step in range(DISK_SIDES):
        angle = 2 * math.pi * step / DISK_SIDES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def reach(ties, radius):
    return ties.minkowski_sum(disk(radius)).merged()


def latchup(top):
    rule = f"N+ outside NWell within {LATCHUP_REACH:g} um of a contacted substrate tie"
    activ = region(top, ACTIV)
    if activ.is_empty():
        return Result("LU.b", rule, "not run, no Activ shapes", ran=False)

    # N+ area as the kit's deck takes it, Activ under neither pSD nor nSD block, in PWell.
    # The npn13G2 collector contact is such an area and is checked like any other.
    wells = region(top, NWELL) + region(top, PWELL_BLOCK)
    nplus = activ - region(top, PSD) - region(top, NSD_BLOCK) - wells
    if nplus.is_empty():
        return Result("LU.b", rule, "not run, no N+ area outside NWell", ran=False)

    # Only a tie with a Cont counts, although the kit's deck also takes the npn13G2 cell's
    # uncontacted Activ ring. The extraction joins the substrate to vss through contacted
    # ties alone.
    ptap = (activ & region(top, PSD)) - wells
    ties = ptap.overlapping(region(top, CONT))
    if ties.is_empty():
        return Result("LU.b", rule, "no contacted substrate tie", nplus.count())

    # Every part of an N+ area must be in reach, where the kit's deck passes the whole area
    # once any part of it is.
    limit = to_dbu(top, LATCHUP_REACH)
    far = nplus - reach(ties, limit)
    covered = far.is_empty()
    if covered:
        low, high = 0, limit
    else:
        span = (nplus + ties).bbox()
        low, high = limit, int(1.01 * math.hypot(span.width(), span.height())) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    worst = nplus - (reach(ties, high - 1) if high > 1 else ties)
    reading = f"worst {high * top.layout().dbu:.3f} um at {where(top, worst.bbox())}"
    if not covered:
        reading += f", first beyond reach at {where(top, next(far.each()).bbox())}"
    return Result("LU.b", rule, reading, far.count())


# WIDE-METAL SPACING

def wide_spacing(top, rule):
    text = f"{rule.space:g} um beside {rule.metal} wider than {rule.width:g} um, run above {rule.run:g} um"
    metal = region(top, METALS[rule.metal])
    if metal.is_empty():
        return Result(rule.name, text, f"no {rule.metal} shapes", ran=False, absent=True)

    # A line is wide where it survives shrinking by half the width and growing back, so a
    # line of exactly the width is not wide. The run is the projection of a metal edge onto
    # the facing edge of the wide part, and must reach the length plus one database unit.
    # This is how the kit's deck measures Mx.e, Mx.f and TM2.bR.
    half = to_dbu(top, rule.width / 2)
    lines = metal - region(top, IND) if rule.metal == "TopMetal2" else metal
    wide = lines.sized(-half).sized(half)
    if wide.is_empty():
        return Result(rule.name, text, f"no line wider than {rule.width:g} um")

    # The check runs unshielded. Shielded, a wide line's metal edge lies on the edge of its
    # own wide part and screens it, so two wide lines facing each other go unflagged (the
    # kit's deck misses them this way).
    def pairs(distance):
        return metal.separation_check(wide, distance, False, db.Metrics.Projection, None, to_dbu(top, rule.run) + 1, None, False)

    window = 2 * rule.space
    near = list(pairs(to_dbu(top, window)).each())
    if not near:
        return Result(rule.name, text, f"no neighbour closer than {window:g} um")
    closest = min(near, key=lambda pair: pair.distance())
    reading = f"worst {closest.distance() * top.layout().dbu:.3f} um at {where(top, closest.bbox())}"

    # Two wide lines give each violation twice, once from each side, so merge the markers.
    markers = pairs(to_dbu(top, rule.space)).polygons().merged()
    if not markers.is_empty():
        reading += f", first at {where(top, next(markers.each()).bbox())}"
    return Result(rule.name, text, reading, markers.count())


# MAIN

def check(top):
    metal = [wide_spacing(top, rule) for rule in WIDE_RULES]
    results = [latchup(top), *metal]
    if not any(result.ran for result in metal):
        results.append(Result("metal", "spacing beside wide lines", "not run, no metal shapes", ran=False))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m layout.rules", description="LU.b and wide-metal spacing on a drawn cell.")
    parser.add_argument("gds", help="layout file")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    args = parser.parse_args(argv)

    try:
        layout, top = load(args.gds, args.cell)
    except LayoutError as error:
        sys.exit(f"rules: {error}")

    results = check(top)
    for result in results:
        print(result.line())
    if any(result.failed for result in results):
        sys.exit(1)


if __name__ == "__main__":
    main()

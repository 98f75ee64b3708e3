import os
import shutil
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "bgr_core.gds"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

# NPN ARRAY
ROWS, COLUMNS = 16, 24
RING = 2                             # dummy rings around the inner block
PITCH_X, PITCH_Y = 6.70, 7.11        # npn13G2 bounding boxes abutted
BELOW, ABOVE = 3.33, 3.78            # cell origin to the bottom and top of its bounding box
TIE = 1.0                            # substrate tie row
ROWS_PER_TIE = 4
Q1_COLUMNS = (0, 3, 1, 4, 2, 5)      # inner rows 0 to 5, and the same plus half the width

# Odd rows are mirrored, so each pair of rows faces one routing channel. Collectors and Q1 emitters
# run in the channel on the collector side, bases, Q2 emitters and vss in the one on the base side.
NETS = {"Q1": ("c1", "base", "e"), "Q2": ("c2", "base", "e2"), "D": ("c1", "vss", "vss")}
COLLECTOR_SIDE = ("c1", "c2", "e")
TRACK = {"c1": 0.0, "c2": -1.2, "e": 1.2, "vss": 0.0, "base": -1.0, "e2": 1.0}  # from the channel middle
STUB = {False: {"C": 0.765, "E": -0.255, "B": -0.765}, True: {"C": -0.765, "E": 0.255, "B": 0.765}}
WIDTH = COLUMNS * PITCH_X
HEIGHT = ROWS * PITCH_Y + (ROWS // ROWS_PER_TIE + 1) * TIE
VERTICAL = {"base": -1.0, "e2": -2.0, "e": -3.0, "c1": WIDTH + 1.0, "c2": WIDTH + 2.0, "vss": WIDTH + 3.0}

# RESISTORS
UNIT_PITCH = 2.0
UNITS = ["D"] + ["R2", "R2", "R1", "R2", "R2"] * 6 + ["D"]
RESISTOR_X, RESISTOR_Y = -4.0, -7.41

# MIRROR AND CASCODES
MIRROR = ("D", "A", "B", "B", "A", "D")  # A is XMP1, B is XMP2
MIRROR_PITCH = 18.0
MIRROR_X = 20.0
DEVICE_Y = HEIGHT + 2.6
CASCODE_X = WIDTH - 12.0
CASCODE_PITCH = 4.0
BUS = {"ld1": 5.5, "ld2": 6.2, "c1": 6.9, "c2": 7.6}


# PLACEMENT

def placement():
    inner_rows, inner_columns = ROWS - 2 * RING, COLUMNS - 2 * RING
    q1 = set()
    for row, column in enumerate(Q1_COLUMNS):
        for col in (column, column + inner_columns // 2):
            q1 |= {(row, col), (inner_rows - 1 - row, inner_columns - 1 - col)}

    # The inner dummies take the Q1 places of the row mirrored about the middle, so they keep the half turn too.
    dummies = {(inner_rows - 1 - row, col) for row, col in q1}
    roles = {}
    for row in range(ROWS):
        for col in range(COLUMNS):
            inner = (row - RING, col - RING)
            if not (0 <= inner[0] < inner_rows and 0 <= inner[1] < inner_columns) or inner in dummies:
                roles[row, col] = "D"
            else:
                roles[row, col] = "Q1" if inner in q1 else "Q2"
    return roles


def bottom(row):
    return row * PITCH_Y + (row // ROWS_PER_TIE + 1) * TIE


def mirrored(row):
    return row % 2 == 1


def origin(row, col):
    return col * PITCH_X + PITCH_X / 2, bottom(row) + (ABOVE if mirrored(row) else BELOW)


def channel(row, net):
    """Middle of the routing channel that carries net for this row."""
    if net in COLLECTOR_SIDE:
        return bottom(row) if mirrored(row) else bottom(row) + PITCH_Y
    boundary = row + 1 if mirrored(row) else row
    return bottom(boundary) - (TIE / 2 if boundary % ROWS_PER_TIE == 0 else 0)


def tie_bottom(index):
    return index * (ROWS_PER_TIE * PITCH_Y + TIE)


def centroids(roles):
    result = {}
    for role in ("Q1", "Q2", "D"):
        places = [origin(*place) for place, name in roles.items() if name == role]
        result[role] = (len(places), sum(x for x, _ in places) / len(places), sum(y for _, y in places) / len(places))
    return result


# DRAWING

def draw(roles):
    import klayout.db as db

    # The kit's library writes preprocessed modules under fixed names in the temporary folder,
    # so it gets a folder of its own to keep parallel runs apart.
    if db.Library.library_by_name("SG13_dev") is None:
        python = KIT / "libs.tech" / "klayout" / "python"
        sys.path += [str(python), str(python / "pycell4klayout-api" / "source" / "python")]
        shared, tempfile.tempdir = tempfile.tempdir, tempfile.mkdtemp()
        try:
            import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        finally:
            shutil.rmtree(tempfile.tempdir)
            tempfile.tempdir = shared

    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("bgr_core")
    layer = {name: layout.layer(number, datatype) for name, (number, datatype) in {
        "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
        "tgo": (44, 0), "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
        "m4": (50, 0), "m1.pin": (8, 2), "m3.pin": (30, 2), "m4.pin": (50, 2), "m4.text": (50, 25)}.items()}
    metal = ["m1", "m2", "m3", "m4"]

    def box(name, x1, y1, x2, y2):
        top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(name, x, y, size):
        box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def stack(x, y, low, high):
        for level in range(low, high):
            square(f"v{level}", x, y, 0.19)
        for level in range(low, high + 1):
            square(metal[level - 1], x, y, 0.38)

    def horizontal(name, x1, x2, y, width=0.3):
        box(name, x1, y - width / 2, x2, y + width / 2)

    def vertical(name, x, y1, y2, width=0.3):
        box(name, x - width / 2, y1, x + width / 2, y2)

    def contacts(start, stop, y, pitch):
        x = start
        while x < stop:
            square("cont", x, y, 0.16)
            x += pitch

    def label(name, net, x, y, port):
        if port:
            square(f"{name}.pin", x, y, 0.2)
            top.shapes(layer[f"{name}.pin"]).insert(db.DText(net, x, y))
        else:
            top.shapes(layer[f"{name}.text"]).insert(db.DText(net, x, y))

    def place(cell, x, y, mirror=False):
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, x, y)))

    # NPN UNITS
    library = db.Layout()
    library.read(str(KIT / "libs.ref" / "sg13g2_pr" / "gds" / "sg13g2_pr.gds"))
    npn = layout.create_cell("npn13G2")
    npn.copy_tree(library.cell("npn13G2"))

    tracks = {}
    for (row, col), role in roles.items():
        x, y = origin(row, col)
        flip = mirrored(row)
        sign = -1 if flip else 1
        place(npn, x, y, flip)

        # Pins in the cell's own frame: C bar at 1.13, B bar at -1.14, E on the Metal2 box at 0.
        for pin, net in zip("CBE", NETS[role]):
            stub_x = x + STUB[flip][pin]
            start = {"C": 1.03, "B": -1.03, "E": 0.5 if net in COLLECTOR_SIDE else -0.5}[pin]
            if pin != "E":
                square("v1", stub_x, y + sign * (1.13 if pin == "C" else -1.14), 0.19)
            track_y = channel(row, net) + TRACK[net]
            end = track_y + 0.15 * (1 if track_y > y + sign * start else -1)
            vertical("m2", stub_x, y + sign * start, end)
            square("v2", stub_x, track_y, 0.19)
            tracks.setdefault((track_y, net), []).append(stub_x)

    # CHANNEL TRACKS
    # Each track runs on Metal3 from its last stub to the net's Metal4 vertical at one side.
    reach = {net: [] for net in VERTICAL}
    for (track_y, net), stubs in tracks.items():
        if VERTICAL[net] < 0:
            horizontal("m3", VERTICAL[net] - 0.25, max(stubs) + 0.15, track_y)
        else:
            horizontal("m3", min(stubs) - 0.15, VERTICAL[net] + 0.25, track_y)
        square("v3", VERTICAL[net], track_y, 0.19)
        reach[net].append(track_y)

    # SUBSTRATE TIES
    for index in range(ROWS // ROWS_PER_TIE + 1):
        low = tie_bottom(index)
        middle = low + TIE / 2
        box("psd", 0, low, WIDTH, low + TIE)
        box("activ", 0.2, middle - 0.25, WIDTH - 0.2, middle + 0.25)
        horizontal("m1", 0.2, VERTICAL["vss"] + 0.19, middle, 0.28)
        contacts(0.6, WIDTH - 0.4, middle, 2.0)
        stack(VERTICAL["vss"], middle, 1, 4)
        reach["vss"].append(middle)

    # RESISTOR UNITS
    # Heads are 0.26 um high at -0.28 and 6.28 um from the unit origin.
    rhigh = layout.create_cell("rhigh", "SG13_dev", {"w": "1u", "l": "6u"})
    low, high = RESISTOR_Y - 0.28, RESISTOR_Y + 6.28

    def centre(index):
        return RESISTOR_X + index * UNIT_PITCH + 0.5

    for index in range(len(UNITS)):
        place(rhigh, RESISTOR_X + index * UNIT_PITCH, RESISTOR_Y)

    def link(first, second, y):
        box("m1", centre(first) - 0.48, y - 0.13, centre(second) + 0.48, y + 0.13)

    def jump(first, second):
        for index in (first, second):
            vertical("m1", centre(index), low, low - 0.85)
        horizontal("m1", centre(first) - 0.15, centre(second) + 0.15, low - 0.85 + 0.14, 0.28)

    def up(index, y):
        stack(centre(index), y, 1, 3)

    # R2 runs from e at the bottom of its first unit to vss, turning at the top and bottom in turn.
    r2 = [index for index, name in enumerate(UNITS) if name == "R2"]
    r1 = [index for index, name in enumerate(UNITS) if name == "R1"]
    for step, (first, second) in enumerate(zip(r2, r2[1:])):
        y = high if step % 2 == 0 else low
        if second == first + 1:
            link(first, second, y)
        else:
            jump(first, second)

    # R1 runs on Metal3 from e at the bottom of its first unit to e2.
    for step, (first, second) in enumerate(zip(r1, r1[1:])):
        y = high if step % 2 == 0 else low
        up(first, y)
        up(second, y)
        horizontal("m3", centre(first), centre(second), y)
    up(r2[0], low)
    up(r1[0], low)
    horizontal("m3", VERTICAL["e"] - 0.25, centre(r1[0]), low)
    square("v3", VERTICAL["e"], low, 0.19)
    reach["e"].append(low)
    stack(centre(r1[-1]), low, 1, 4)
    horizontal("m4", VERTICAL["e2"] - 0.25, centre(r1[-1]) + 0.19, low, 0.5)
    reach["e2"].append(low)

    # Shorted end units and R2 tail on a tie rail
    rail = RESISTOR_Y - 1.7
    left, right = RESISTOR_X - 0.6, centre(len(UNITS) - 1) + 1.0
    box("psd", left - 0.2, rail - 0.4, right + 0.2, rail + 0.4)
    box("activ", left, rail - 0.2, right, rail + 0.2)
    horizontal("m1", left, right, rail, 0.28)
    contacts(left + 0.3, right - 0.2, rail, 2.0)
    vertical("m1", left + 0.15, rail, high + 0.13)
    for y in (low, high):
        horizontal("m1", left, centre(0) + 0.48, y, 0.26)
        horizontal("m1", centre(len(UNITS) - 1) - 0.48, right, y, 0.26)
    vertical("m1", right - 0.15, rail, tie_bottom(0) + TIE / 2)
    vertical("m1", centre(r2[-1]), rail, low)

    # MIRROR
    pmos = layout.create_cell("pmosHV", "SG13_dev", {"w": "4u", "l": "16u", "ng": "1"})
    mirror_right = MIRROR_X + (len(MIRROR) - 1) * MIRROR_PITCH + 16.68
    box("nwell", MIRROR_X - 0.62, DEVICE_Y - 1.95, mirror_right + 0.62, DEVICE_Y + 5.0)
    box("tgo", MIRROR_X - 0.62, DEVICE_Y - 1.95, mirror_right + 0.62, DEVICE_Y + 5.0)
    box("activ", MIRROR_X, DEVICE_Y - 1.3, mirror_right, DEVICE_Y - 0.9)
    horizontal("m1", MIRROR_X, mirror_right, DEVICE_Y - 1.1)
    contacts(MIRROR_X + 0.3, mirror_right - 0.2, DEVICE_Y - 1.1, 1.0)
    for index, role in enumerate(MIRROR):
        x = MIRROR_X + index * MIRROR_PITCH
        place(pmos, x, DEVICE_Y)

        # Gate contacts on top, drain on the right tied to them
        box("gatpoly", x + 0.34, DEVICE_Y + 4.18, x + 16.34, DEVICE_Y + 4.8)
        contacts(x + 0.8, x + 16.0, DEVICE_Y + 4.55, 1.0)
        box("m1", x + (0.07 if role == "D" else 0.41), DEVICE_Y + 4.4, x + 16.61, DEVICE_Y + 4.7)
        box("m1", x + 16.45, DEVICE_Y + 4.0, x + 16.61, DEVICE_Y + 4.7)
        box("m1", x + 0.07, DEVICE_Y - 1.1, x + 0.23, DEVICE_Y)
        if role == "D":
            box("m1", x + 0.07, DEVICE_Y + 4.0, x + 0.23, DEVICE_Y + 4.7)
            box("m1", x + 16.45, DEVICE_Y - 1.1, x + 16.61, DEVICE_Y)
            continue
        net = "ld1" if role == "A" else "ld2"
        square("v1", x + 8.34, DEVICE_Y + 4.55, 0.19)
        vertical("m2", x + 8.34, DEVICE_Y + 4.4, DEVICE_Y + BUS[net] + 0.15)
        square("v2", x + 8.34, DEVICE_Y + BUS[net], 0.19)
    label("m1", "vdd", MIRROR_X + 1.0, DEVICE_Y - 1.1, True)

    # CASCODES
    nmos = layout.create_cell("nmosHV", "SG13_dev", {"w": "4u", "l": "2u", "ng": "1"})
    strip_x = {}
    for index, (source, drain) in enumerate((("c1", "ld1"), ("c2", "ld2"))):
        x = CASCODE_X + index * CASCODE_PITCH
        place(nmos, x, DEVICE_Y)
        box("gatpoly", x + 0.34, DEVICE_Y - 0.8, x + 2.34, DEVICE_Y - 0.18)
        for contact in (0.68, 1.34, 2.0):
            square("cont", x + contact, DEVICE_Y - 0.55, 0.16)
        for strip, net in ((0.15, source), (2.53, drain)):
            box("m1", x + strip - 0.08, DEVICE_Y + 4.0, x + strip + 0.08, DEVICE_Y + 4.5)
            square("m1", x + strip, DEVICE_Y + 4.35, 0.38)
            square("v1", x + strip, DEVICE_Y + 4.35, 0.19)
            vertical("m2", x + strip, DEVICE_Y + 4.2, DEVICE_Y + BUS[net] + 0.15)
            square("v2", x + strip, DEVICE_Y + BUS[net], 0.19)
            strip_x[net] = x + strip
    box("m1", CASCODE_X + 0.41, DEVICE_Y - 0.7, CASCODE_X + CASCODE_PITCH + 2.27, DEVICE_Y - 0.4)
    box("tgo", CASCODE_X - 0.27, DEVICE_Y - 1.1, CASCODE_X + CASCODE_PITCH + 2.95, DEVICE_Y + 4.52)
    label("m1", "vcas", CASCODE_X + 1.34, DEVICE_Y - 0.55, True)

    # Cascode tie, joined to the top tie row
    tie_x = CASCODE_X + CASCODE_PITCH + 3.8
    box("psd", tie_x - 0.1, DEVICE_Y - 0.1, tie_x + 0.9, DEVICE_Y + 4.1)
    box("activ", tie_x, DEVICE_Y, tie_x + 0.8, DEVICE_Y + 4.0)
    box("m1", tie_x + 0.25, tie_bottom(ROWS // ROWS_PER_TIE) + TIE / 2, tie_x + 0.55, DEVICE_Y + 3.9)
    for step in range(8):
        square("cont", tie_x + 0.4, DEVICE_Y + 0.4 + step * 0.46, 0.16)

    # Load buses and cascode sources
    for net in ("ld1", "ld2"):
        start = MIRROR_X + MIRROR.index("A" if net == "ld1" else "B") * MIRROR_PITCH + 8.34
        horizontal("m3", start - 0.15, strip_x[net] + 0.15, DEVICE_Y + BUS[net])
        label("m3", net, start, DEVICE_Y + BUS[net], True)
    for net in ("c1", "c2"):
        horizontal("m3", strip_x[net] - 0.15, VERTICAL[net] + 0.25, DEVICE_Y + BUS[net])
        square("v3", VERTICAL[net], DEVICE_Y + BUS[net], 0.19)
        reach[net].append(DEVICE_Y + BUS[net])

    # VERTICALS
    for net, x in VERTICAL.items():
        vertical("m4", x, min(reach[net]) - 0.25, max(reach[net]) + 0.25, 0.5)
        if net != "vss":
            label("m4", net, x, (min(reach[net]) + max(reach[net])) / 2, net == "base")

    label("m1", "vss", 1.0, tie_bottom(0) + TIE / 2, True)
    return layout


def main():
    roles = placement()
    for role, (count, x, y) in centroids(roles).items():
        print(f"{role}: {count} units, centroid ({x:.3f}, {y:.3f}) um")
    layout = draw(roles)
    GDS.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(GDS))
    box = layout.top_cell().dbbox()
    print(f"bgr_core: {box.width():.2f} x {box.height():.2f} um, {box.area():.0f} um2, written to {GDS.relative_to(ROOT)}")


if __name__ == "__main__":
    main()

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cuarzo import boxtc
from cuarzo.header import ROOT, spiceinit

# DESIGN CONSTANTS
Q1_UNITS = 24
Q2_UNITS = 192
DUMMY_UNITS = 168  # collectors on c1
R1_UNITS = 6  # rhigh 1u x 6u
R2_UNITS = 24
RB_UNITS = 123  # rhigh 1u x 22.5u
RA0_UNITS = 5
SEGMENT_UNITS = (1, 2, 4, 8, 16)  # trim0 to trim4, a set bit keeps its segment in Ra
CODES = np.arange(32)
UNTRIMMED = 16
TARGET = 1.200  # V
WINDOW = 0.006  # V, the trimmed window
TRIM_TEMP = 27.0  # C
REPLICA_UNITS = (1, 8)  # npn13G2 units on the Q1 and Q2 sinks of bgr_replica
MIRROR_RATIO = 24  # output fingers of the replica mirror for its one diode finger
SINK = (1.0, 19.0)  # um, W and L of one emitter sink of bgr_replica
MIRROR_FINGER = (1.0, 4.0)  # um, W and L of the replica mirror's diode and of each output finger

# CHARACTERISATION GRID
TEMPS = np.array(sorted(set(range(-40, 126, 5)) | {27}), dtype=float)
CURRENT_FLOOR = 1e-15  # A

# MONTE CARLO
PARTS = 1000
NUMPY_SEED = 20261226
SAVED_PARTS = 50
COPIES = 10  # instances of a block in one mismatch deck
BATCHES = 10  # mismatch decks, each with its own seed
FIRST_SEED = 101

DECKS = ROOT / "benches" / "model"
TEMPCO_PINS = "XDUT vdd 0 vref 0 0 0 0 vdd cuarzo_ref"  # code 16 in the tempco bench


class ModelError(RuntimeError):
    pass


# RECORDS
# wrdata writes the sweep variable before every vector, so a record of n vectors has 2n
# columns and the vectors are the odd ones.

def read_record(path, names, scale=None):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path.name}: no such record")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * len(names):
            raise ModelError(f"{path.name}:{number}: {len(fields)} columns, expected {2 * len(names)} for {', '.join(names)}")
        try:
            values = [float(text) for text in fields[1::2]]
        except ValueError:
            raise ModelError(f"{path.name}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ModelError(f"{path.name}:{number}: a value is not finite")
        if scale:
            values.append(float(fields[0]))
        rows.append(values)
    if not rows:
        raise ModelError(f"{path.name}: empty record")
    table = np.array(rows)
    return {name: table[:, index] for index, name in enumerate(names + ([scale] if scale else []))}


def by_temperature(record, key):
    temps = np.unique(record["temp_c"])
    blocks = []
    for temp in temps:
        rows = record["temp_c"] == temp
        order = np.argsort(record[key][rows])
        blocks.append({name: values[rows][order] for name, values in record.items()})
    lengths = {block[key].size for block in blocks}
    if len(lengths) != 1:
        raise ModelError(f"the {key} sweep has {sorted(lengths)} points at different temperatures")
    for block in blocks[1:]:
        if not np.allclose(block[key], blocks[0][key]):
            raise ModelError(f"the {key} sweep differs between temperatures")
    return temps, blocks


# DEVICES

@dataclass
class Devices:
    """Per-unit device behaviour at one corner, on the temperature grid."""

    temps: np.ndarray
    vbe: np.ndarray  # V, the Gummel sweep
    start: np.ndarray  # first usable Gummel point, [temp]
    ic: np.ndarray  # A, collector terminal current of one npn13G2 unit, [temp, vbe]
    ie: np.ndarray  # A, emitter current
    ib: np.ndarray  # A, base current
    isub: np.ndarray  # A, collector-substrate leakage, part of ic
    idummy: np.ndarray  # A, collector leakage of one dummy, [temp]
    r6: np.ndarray  # ohm, rhigh 1u x 6u, [temp]
    r22: np.ndarray  # ohm, rhigh 1u x 22.5u
    ron: np.ndarray  # ohm, trim switch on
    vsg: np.ndarray  # V, the load sweep
    iload: np.ndarray  # A, one core load (two 4u/16u units), [temp, vsg]
    offset: np.ndarray = None  # V, amplifier systematic offset v(ld1) - v(ld2), [temp]
    sink: np.ndarray = None  # one replica emitter sink's current per unit of the ld2 current, [temp]
    mirror: np.ndarray = None  # replica mirror output per unit of input, per output finger, [temp]

    @classmethod
    def from_records(cls, npn_path, load_path):
        npn = read_record(npn_path, ["temp_c", "ic", "ie", "ib", "isub", "idummy", "r6", "r22", "ron"], scale="vbe")
        load = read_record(load_path, ["temp_c", "vsg", "iload"])
        temps, blocks = by_temperature(npn, "vbe")
        load_temps, load_blocks = by_temperature(load, "vsg")
        if not np.array_equal(temps, load_temps):
            raise ModelError("the npn and load records cover different temperatures")
        for block in blocks:
            if np.median(block["ie"]) <= 0:
                raise ModelError(f"the emitter current is not positive at {block['temp_c'][0]:g} C, a swapped sign")
            if block["idummy"][0] < 0:
                raise ModelError(f"the dummy leakage is negative at {block['temp_c'][0]:g} C, a swapped sign")
        for block in load_blocks:
            if np.median(block["iload"]) <= 0:
                raise ModelError(f"the load current is not positive at {block['temp_c'][0]:g} C, a swapped sign")

        # Only the part of the sweep above the solver's current floor is used.
        starts = []
        for block in blocks:
            bad = np.flatnonzero((block["ie"][1:] <= block["ie"][:-1]) | (block["ie"][1:] <= CURRENT_FLOOR))
            starts.append(0 if bad.size == 0 else int(bad[-1]) + 2)
            if starts[-1] > block["ie"].size - 10:
                raise ModelError(f"the emitter current does not rise with VBE at {block['temp_c'][0]:g} C")
        for block in load_blocks:
            if np.any(block["iload"] <= 0) or np.any(np.diff(block["iload"]) <= 0):
                raise ModelError(f"the load current does not rise with VSG at {block['temp_c'][0]:g} C")
        first = lambda name: np.array([block[name][0] for block in blocks])  # noqa: E731
        for name in ("r6", "r22", "ron"):
            if np.any(first(name) <= 0):
                raise ModelError(f"{name} is not positive")
        return cls(
            temps=temps,
            vbe=blocks[0]["vbe"],
            start=np.array(starts),
            ic=np.array([block["ic"] for block in blocks]),
            ie=np.array([block["ie"] for block in blocks]),
            ib=np.array([block["ib"] for block in blocks]),
            isub=np.array([block["isub"] for block in blocks]),
            idummy=first("idummy"),
            r6=first("r6"),
            r22=first("r22"),
            ron=first("ron"),
            vsg=load_blocks[0]["vsg"],
            iload=np.array([block["iload"] for block in load_blocks]),
        )

    def at(self, temp):
        matches = np.flatnonzero(np.isclose(self.temps, temp))
        if matches.size != 1:
            raise ModelError(f"no characterisation at {temp:g} C")
        return int(matches[0])


# PARTS
# A part is the set of values that mismatch moves. Sums of unit areas and of unit
# resistances, so a nominal part has a1 = 24 and r1 = 6 r6(T).

@dataclass
class Parts:
    a1: np.ndarray  # Q1 area in units
    a2: np.ndarray  # Q2 area in units
    r6_units: np.ndarray  # [part, unit] factor on r6(T): R1 units first, then R2
    r22_units: np.ndarray  # [part, unit] factor on r22(T): Rb, Ra0, then segments 1, 2, 4, 8, 16
    offset: np.ndarray  # V, random amplifier offset added to the systematic one
    load_ratio: np.ndarray  # I(ld1) / I(ld2) - 1 at equal VSG
    replica_a1: np.ndarray  # replica units in Q1's density, in units
    replica_a2: np.ndarray
    sink: np.ndarray  # factor on the replica's emitter sinks
    mirror: np.ndarray  # factor on the replica mirror's gain

    @property
    def count(self):
        return self.a1.size


def nominal_parts(count=1):
    ones = np.ones(count)
    return Parts(
        a1=Q1_UNITS * ones,
        a2=Q2_UNITS * ones,
        r6_units=np.ones((count, R1_UNITS + R2_UNITS)),
        r22_units=np.ones((count, RB_UNITS + RA0_UNITS + sum(SEGMENT_UNITS))),
        offset=0 * ones,
        load_ratio=0 * ones,
        replica_a1=REPLICA_UNITS[0] * ones,
        replica_a2=REPLICA_UNITS[1] * ones,
        sink=ones,
        mirror=ones,
    )


def resistors(devices, index, parts):
    r6 = devices.r6[index] * parts.r6_units
    r22 = devices.r22[index] * parts.r22_units
    r1 = r6[:, :R1_UNITS].sum(axis=1)
    r2 = r6[:, R1_UNITS:].sum(axis=1)
    rb = r22[:, :RB_UNITS].sum(axis=1)
    ra0 = r22[:, RB_UNITS:RB_UNITS + RA0_UNITS].sum(axis=1)
    segments = []
    start = RB_UNITS + RA0_UNITS
    for units in SEGMENT_UNITS:
        segments.append(r22[:, start:start + units].sum(axis=1))
        start += units
    return r1, r2, rb, ra0, segments


def ladder(ra0, segments, ron, code):
    """Ra at a trim code: Ra0, every kept segment, and each shorted one in parallel with its switch."""
    ra = ra0.copy()
    for bit, segment in enumerate(segments):
        if code >> bit & 1:
            ra = ra + segment
        else:
            ra = ra + segment * ron / (segment + ron)
    return ra


# CORE
# Q2's emitter current through R1 sets dVBE, both emitter currents through R2 lift the
# emitters, and the amplifier holds the load currents in the ratio that its offset and the
# load pair's mismatch allow. The dummies' leakage adds to Q1's collector.
#
#     VBE1 = VBE2 + IE2 R1
#     Vb   = VBE1 + (IE1 + IE2) R2
#     IL1  = IC1 + 168 Idummy,  IL2 = IC2
#     IL1  = (1 + load_ratio) Iload(VSG2 - Vos),  IL2 = Iload(VSG2)
#     IER1 = IER2 = sink IL2,  IR = 24 mirror (IBR1 + IBR2)
#     Vref = Vb + (Vb / Rb + IB1 + IB2 - IR) Ra
#
# Each replica emitter sink runs from nbias, which copies IL2, and feeds one Q1 unit or eight
# Q2 units. Their base current comes through the mirror diode and returns 24 times into the tap.

def gummel(devices, index, name):
    start = devices.start[index]
    return devices.vbe[start:], getattr(devices, name)[index][start:]


def unit_current(devices, index, name, vbe):
    vbe_axis, emitter = gummel(devices, index, "ie")
    if name == "ie":
        return np.exp(np.interp(vbe, vbe_axis, np.log(emitter)))
    ratio = gummel(devices, index, name)[1] / emitter
    return unit_current(devices, index, "ie", vbe) * np.interp(vbe, vbe_axis, ratio)


def unit_vbe(devices, index, current):
    vbe_axis, emitter = gummel(devices, index, "ie")
    if np.any(current < emitter[0]) or np.any(current > emitter[-1]):
        raise ModelError(f"{float(np.min(current)):.3g} to {float(np.max(current)):.3g} A lies outside the Gummel sweep at {devices.temps[index]:g} C")
    return np.interp(np.log(current), np.log(emitter), vbe_axis)


def load_current(devices, index, vsg):
    return np.exp(np.interp(vsg, devices.vsg, np.log(devices.iload[index])))


def load_vsg(devices, index, current):
    return np.interp(np.log(current), np.log(devices.iload[index]), devices.vsg)


@dataclass
class Core:
    vbe1: np.ndarray
    vbe2: np.ndarray
    ie1: np.ndarray
    ie2: np.ndarray
    ib: np.ndarray  # both arrays' base current, drawn from the divider tap
    vb: np.ndarray
    il2: np.ndarray
    replica: np.ndarray  # the replica's current into the tap


def solve_core(devices, index, parts, r1, r2, offset):
    def residual(vbe2):
        ie2 = parts.a2 * unit_current(devices, index, "ie", vbe2)
        vbe1 = vbe2 + ie2 * r1
        il1 = parts.a1 * unit_current(devices, index, "ic", vbe1) + DUMMY_UNITS * devices.idummy[index]
        il2 = parts.a2 * unit_current(devices, index, "ic", vbe2)
        vsg2 = load_vsg(devices, index, il2)
        return il1 - (1 + parts.load_ratio) * load_current(devices, index, vsg2 - offset)

    # Bracket the working state between 0.2 nA and 200 nA of emitter current in a Q2
    # unit. The zero-current state, where the dummies' leakage alone feeds c1, lies below.
    low = unit_vbe(devices, index, 0.2e-9) * np.ones(parts.count)
    high = unit_vbe(devices, index, 200e-9) * np.ones(parts.count)
    low_sign = np.sign(residual(low))
    if np.any(low_sign >= 0) or np.any(np.sign(residual(high)) <= 0):
        raise ModelError(f"the core has no working state in the bracket at {devices.temps[index]:g} C")
    for _ in range(60):
        middle = 0.5 * (low + high)
        below = np.sign(residual(middle)) == low_sign
        low = np.where(below, middle, low)
        high = np.where(below, high, middle)
    vbe2 = 0.5 * (low + high)

    ie2 = parts.a2 * unit_current(devices, index, "ie", vbe2)
    vbe1 = vbe2 + ie2 * r1
    ie1 = parts.a1 * unit_current(devices, index, "ie", vbe1)
    ib = parts.a1 * unit_current(devices, index, "ib", vbe1) + parts.a2 * unit_current(devices, index, "ib", vbe2)
    il2 = parts.a2 * unit_current(devices, index, "ic", vbe2)
    return Core(vbe1, vbe2, ie1, ie2, ib, vbe1 + (ie1 + ie2) * r2, il2, replica_current(devices, index, parts, il2))


def replica_current(devices, index, parts, il2):
    if devices.sink is None or devices.mirror is None:
        return 0 * il2
    emitter = parts.sink * devices.sink[index] * il2
    base = 0 * il2
    for area in (parts.replica_a1, parts.replica_a2):
        vbe = unit_vbe(devices, index, emitter / area)
        base = base + area * unit_current(devices, index, "ib", vbe)
    return MIRROR_RATIO * parts.mirror * devices.mirror[index] * base


def solved(devices, index, parts):
    """The core at one temperature, with the resistors that the divider needs."""
    r1, r2, rb, ra0, segments = resistors(devices, index, parts)
    systematic = 0.0 if devices.offset is None else devices.offset[index]
    return solve_core(devices, index, parts, r1, r2, systematic + parts.offset), rb, ra0, segments


def vref(devices, parts, codes=(UNTRIMMED,), temps=None):
    """Vref in V as [temp, part, code]."""
    temps = devices.temps if temps is None else np.atleast_1d(temps)
    result = np.empty((len(temps), parts.count, len(codes)))
    for row, temp in enumerate(temps):
        index = devices.at(temp)
        core, rb, ra0, segments = solved(devices, index, parts)
        for column, code in enumerate(codes):
            ra = ladder(ra0, segments, devices.ron[index], int(code))
            result[row, :, column] = core.vb + (core.vb / rb + core.ib - core.replica) * ra
    return result


def branch(devices, temp):
    """Nominal core state at one temperature, for the amplifier and load runs."""
    core = solved(devices, devices.at(temp), nominal_parts())[0]
    return float(core.il2[0]), float(core.vb[0])


# MISMATCH
# Each part draws every npn13G2 unit's area, every rhigh unit's value, the amplifier's offset
# and the load pair's ratio from the spreads that the mismatch run of those blocks gives.

@dataclass
class Spreads:
    area_mean: float  # npn13G2 unit area against nominal
    area_sigma: float
    r6_mean: float  # rhigh 1u x 6u against nominal
    r6_sigma: float
    r22_mean: float
    r22_sigma: float
    offset_mean: float  # V, amplifier offset under mismatch less the systematic one
    offset_sigma: float
    load_mean: float  # load pair current ratio less one
    load_sigma: float
    sink_mean: float  # replica emitter sink against nominal
    sink_sigma: float
    mirror_mean: float  # replica mirror gain against nominal
    mirror_sigma: float


def draw_parts(spreads, count=PARTS, seed=NUMPY_SEED):
    generator = np.random.default_rng(seed)

    def units(mean, sigma, shape):
        return mean + sigma * generator.standard_normal(shape)

    nominal = nominal_parts(count)
    return Parts(
        a1=units(spreads.area_mean, spreads.area_sigma, (count, Q1_UNITS)).sum(axis=1),
        a2=units(spreads.area_mean, spreads.area_sigma, (count, Q2_UNITS)).sum(axis=1),
        r6_units=units(spreads.r6_mean, spreads.r6_sigma, nominal.r6_units.shape),
        r22_units=units(spreads.r22_mean, spreads.r22_sigma, nominal.r22_units.shape),
        offset=units(spreads.offset_mean, spreads.offset_sigma, count),
        load_ratio=units(spreads.load_mean, spreads.load_sigma, count),
        replica_a1=units(spreads.area_mean, spreads.area_sigma, (count, REPLICA_UNITS[0])).sum(axis=1),
        replica_a2=units(spreads.area_mean, spreads.area_sigma, (count, REPLICA_UNITS[1])).sum(axis=1),
        sink=units(spreads.sink_mean, spreads.sink_sigma, count),
        mirror=units(spreads.mirror_mean, spreads.mirror_sigma, count),
    )


def trim(devices, parts, table=None):
    """The code each part picks at 27 C, and its Vref over temperature at that code."""
    if table is None:
        table = vref(devices, parts, codes=CODES)
    at_trim = table[devices.at(TRIM_TEMP)]
    codes = np.argmin(np.abs(at_trim - TARGET), axis=1)
    trimmed = table[:, np.arange(parts.count), codes]
    return codes, trimmed


def box_tcs(temps, curves):
    return np.array([boxtc.box_tc(temps, curve)[0] for curve in curves.T])


def statistics(devices, parts, corner_temp):
    # One table of every code serves the trim and the untrimmed code.
    table = vref(devices, parts, codes=CODES)
    codes, trimmed = trim(devices, parts, table)
    untrimmed = table[:, :, UNTRIMMED]
    at_corner = untrimmed[devices.at(corner_temp)]
    before = box_tcs(devices.temps, untrimmed)
    after = box_tcs(devices.temps, trimmed)
    error = trimmed[devices.at(TRIM_TEMP)] - TARGET
    return {
        "trimmed_yield_pct": 100 * float(np.mean(np.abs(error) <= WINDOW)),
        "tc_after_trim_3sigma_ppm": float(after.mean() + 3 * after.std()),
        "tc_after_trim_max_ppm": float(after.max()),
        "tc_untrimmed_3sigma_ppm": float(before.mean() + 3 * before.std()),
        "sigma_pct": float(100 * at_corner.std() / at_corner.mean()),
        "codes": codes,
        "trimmed": trimmed,
        "tc_after": after,
        "tc_before": before,
    }


# COMMAND BENCH

MISMATCH_LIBRARIES = re.compile(r"^(\.lib\s+\S*/(?:cornerMOShv|cornerMOSlv|cornerRES|cornerCAP|cornerHBT)\.lib\s+)(\w+?)(_mismatch)?\s*$", re.IGNORECASE | re.MULTILINE)
ECHO = re.compile(r"^(\w+) (-?\d+(?:\.\d+)?) (\S+)\s*$", re.MULTILINE)


def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch sections in place of the plain ones, at a seed."""
    swapped, count = MISMATCH_LIBRARIES.subn(lambda found: f"{found[1]}{found[2]}_mismatch", text)
    if count < 3:
        raise ModelError(f"the header names {count} of the MOS, resistor, capacitor and HBT libraries, expected three to five")
    swapped, seeds = re.subn(r"\bseed=\d+", f"seed={seed}", swapped)
    if seeds == 0:
        swapped += f".option seed={seed}\n"
    return swapped


def echoed(log, name):
    values = {}
    for found in ECHO.finditer(log):
        if found[1] == name:
            try:
                values[float(found[2])] = float(found[3])
            except ValueError:
                raise ModelError(f"{name} {found[2]}: {found[3]!r} is not a number") from None
    return values


def tempco_body(code):
    """The tempco bench at a trim code, without its own copies of the cells."""
    text = (ROOT / "benches" / "tempco.sp").read_text()
    if text.count(TEMPCO_PINS) != 1:
        raise ModelError(f"benches/tempco.sp does not hold the line {TEMPCO_PINS!r} once")
    pins = " ".join("vdd" if code >> bit & 1 else "0" for bit in range(len(SEGMENT_UNITS)))
    lines = text.replace(TEMPCO_PINS, f"XDUT vdd 0 vref {pins} cuarzo_ref").splitlines()[1:]
    return "\n".join(line for line in lines if not re.match(r"\s*\.include\s+cells/bgr_", line, re.IGNORECASE))


def mismatch_body(gate, vbe, current, base):
    """Copies of the amplifier with its bias, of the core load pair, and of the npn and rhigh units."""
    lines = [
        "Vdd vdd 0 {vdd}",
        f"Vbase base 0 {base:.6f}",
        "Vset set 0 1.2",
        f"Vgate gate 0 {gate:.6f}",
        f"Vbe unit_base 0 {vbe:.6f}",
        "Vcoll unit_coll 0 1.1",
        "Vr6 r6top 0 0.505",
        "Vr22 r22top 0 0.505",
        "Vbottom rbottom 0 0.495",
    ]
    nodesets = []
    for copy in range(COPIES):
        lines += [
            f"Ibench{copy} ld{copy} 0 {current:.6e}",
            f"XMPD{copy} ld{copy} ld{copy} vdd vdd sg13_hv_pmos w=8u l=16u ng=1",
            f"Xbias{copy} vdd 0 ld{copy} base vcas{copy} nbias{copy} ncas{copy} bgr_bias",
            f"Xamp{copy} vdd 0 inp{copy} ld{copy} out{copy} nbias{copy} ncas{copy} bgr_amp",
            f"Xtrim{copy} out{copy} tap{copy} 0 0 0 0 0 vdd bgr_trim",
            f"Eservo{copy} servo{copy} 0 set out{copy} 1e3",
            f"Eoffset{copy} inp{copy} ld{copy} servo{copy} 0 1",
            f"Vload1_{copy} gate load1_{copy} 0",
            f"Vload2_{copy} gate load2_{copy} 0",
        ]
        for unit in ("1A", "1B", "2A", "2B"):
            lines.append(f"XMP{unit}_{copy} load{unit[0]}_{copy} load{unit[0]}_{copy} vdd vdd sg13_hv_pmos w=4u l=16u ng=1")
        nodesets.append(
            f"+ v(out{copy})=1.2 v(servo{copy})=0 v(xamp{copy}.x1)={{vdd-0.8}} v(xamp{copy}.x2)={{vdd-1.1}} v(xamp{copy}.tail)={{vdd-1.9}}"
            f" v(xamp{copy}.a1)={{vdd-1.7}} v(xamp{copy}.a2)={{vdd-1.7}} v(ncas{copy})={{vdd-0.8}} v(nbias{copy})=0.7 v(vcas{copy})=2.0"
        )
    for unit in range(2 * COPIES):
        lines += [
            f"Vemit{unit} emit{unit} 0 0",
            f"XQ{unit} unit_coll unit_base emit{unit} 0 npn13G2 Nx=1 selft=0",
            f"XR6_{unit} r6top r6_{unit} 0 rhigh w=1u l=6u",
            f"Vr6_{unit} r6_{unit} rbottom 0",
            f"XR22_{unit} r22top r22_{unit} 0 rhigh w=1u l=22.5u",
            f"Vr22_{unit} r22_{unit} rbottom 0",
        ]
    readings = []
    for copy in range(COPIES):
        readings += [("offset", copy, f"v(inp{copy}) - v(ld{copy})"), ("load", copy, f"i(Vload1_{copy}) / i(Vload2_{copy}) - 1")]
    for unit in range(2 * COPIES):
        readings += [("emitter", unit, f"i(Vemit{unit})"), ("r6", unit, f"i(Vr6_{unit})"), ("r22", unit, f"i(Vr22_{unit})")]
    control = [".control", "option method=gear rshunt=1e13", "op"]
    for name, number, expression in readings:
        control += [f"let x = {expression}", f'echo "{name} {number} $&x"']
    control.append(".endc")
    return "\n".join(lines + [".nodeset"] + nodesets + control)


def replica_body(copies):
    """Copies of the bias with one replica emitter sink and one replica mirror each."""
    width, length = MIRROR_FINGER
    lines = [
        "Vdd vdd 0 {vdd}",
        "Vgate gate 0 2",
        "Vbase base 0 1",
        "Vemit emit 0 2",
    ]
    for copy in range(copies):
        lines += [
            f"Xbias{copy} vdd 0 gate base vcas{copy} nbias{copy} ncas{copy} bgr_bias",
            f"XMS{copy} sink{copy} nbias{copy} 0 0 sg13_hv_nmos w={SINK[0]:g}u l={SINK[1]:g}u ng=1",
            f"Vsink{copy} emit sink{copy} 0",
            f"Idrive{copy} diode{copy} 0 1e-10",
            f"XMD{copy} diode{copy} diode{copy} vdd vdd sg13_hv_pmos w={width:g}u l={length:g}u ng=1",
            f"XMO{copy} out{copy} diode{copy} vdd vdd sg13_hv_pmos w={MIRROR_RATIO * width:g}u l={length:g}u ng={MIRROR_RATIO}",
            f"Vout{copy} out{copy} 0 1",
        ]
    return "\n".join(lines)


def replica_settings(devices, index, vdd, copies):
    """Gate, base, emitter and mirror drive of the replica run at the model's nominal state."""
    current, base = branch(devices, devices.temps[index])
    gate = vdd - float(load_vsg(devices, index, current))
    drive, vbe = 0.0, 0.0
    for units in REPLICA_UNITS:
        vbe = float(unit_vbe(devices, index, current / Q1_UNITS / units))
        drive += units * float(unit_current(devices, index, "ib", np.array([vbe]))[0])
    emitter = vdd - 0.5 - vbe  # the mirror diode's VSG and the replica's VBE below vdd
    lines = [f"alter Vgate dc={gate:.6f}", f"alter Vbase dc={base:.6f}", f"alter Vemit dc={emitter:.6f}"]
    for copy in range(copies):
        lines += [f"alter Idrive{copy} dc={drive:.6e}", f"alter Vout{copy} dc={base:.6f}"]
    return lines, current, drive


class Bench:
    def __init__(self, header, netlist, folder, vdd, temp):
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.folder = Path(folder).resolve()
        self.vdd = float(vdd)
        self.temp = float(temp)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(spiceinit())

    def run(self, name, body, header=None, outputs=()):
        for output in outputs:
            (self.folder / output).unlink(missing_ok=True)
        lines = [f"* model bench, {name}", f".include {header or self.header}", f".include {self.netlist}", body.rstrip(), ".end"]
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(lines) + "\n")
        try:
            run = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        except OSError as error:
            raise ModelError(f"{name}: cannot start ngspice: {error}") from None
        log = run.stdout + run.stderr
        (self.folder / f"{name}.log").write_text(log)
        if run.returncode != 0:
            raise ModelError(f"{name}: ngspice exited with {run.returncode}")

        # ngspice drops a malformed line with a warning and runs on, so that fails the run too.
        errors = [line for line in log.splitlines() if re.search(r"\b(error|ignored)\b", line, re.IGNORECASE)]
        if errors:
            raise ModelError(f"{name}: {errors[0].strip()}")
        for output in outputs:
            if not (self.folder / output).is_file():
                raise ModelError(f"{name}: wrote no {output}")
        return log

    # DEVICES
    def devices(self):
        body = (DECKS / "devices.sp").read_text()
        body = body.replace("@TEMPS@", " ".join(f"{temp:g}" for temp in TEMPS))
        body = body.replace("@GATE_HIGH@", f"{self.vdd - 0.8:g}").replace("@GATE_LOW@", f"{self.vdd - 2.2:g}")
        self.run("devices", body, outputs=("npn.txt", "load.txt"))
        return Devices.from_records(self.folder / "npn.txt", self.folder / "load.txt")

    # AMPLIFIER
    def amplifier(self, devices):
        steps = []
        for temp in devices.temps:
            current, base = branch(devices, temp)
            steps += [
                f"option temp={temp:g}",
                f"alter Ibench dc={current:.6e}",
                f"alter Vbase dc={base:.6f}",
                "op",
                "let offset = v(inp) - v(ld)",
                "let out_error = v(out) - 1.2",
                f'echo "offset {temp:g} $&offset"',
                f'echo "out_error {temp:g} $&out_error"',
                "destroy all",
            ]
        body = (DECKS / "amplifier.sp").read_text().replace("@STEPS@", "\n".join(steps))
        log = self.run("amplifier", body)
        offsets = read_offsets(self.folder / "amplifier.log", devices.temps)
        out_errors = echoed(log, "out_error")
        worst = max(abs(value) for value in out_errors.values())
        if worst > 1e-3:
            raise ModelError(f"amplifier: the servo left out {worst * 1e3:.2f} mV from 1.2 V")
        return offsets

    # REPLICA
    # One emitter sink against the ld2 current, and the mirror's gain for one output finger, at
    # each temperature. The mirror runs at the base current that the model gives the replica.
    def replica(self, devices):
        steps = []
        for index, temp in enumerate(devices.temps):
            settings, current, drive = replica_settings(devices, index, self.vdd, 1)
            steps += [f"option temp={temp:g}"] + settings + [
                "op",
                f"let sink = i(Vsink0) / {current:.6e}",
                f"let mirror = i(Vout0) / {MIRROR_RATIO * drive:.6e}",
                f'echo "sink {temp:g} $&sink"',
                f'echo "mirror {temp:g} $&mirror"',
                "destroy all",
            ]
        body = "\n".join([replica_body(1), ".control", "option method=gear reltol=1e-6 rshunt=1e13"] + steps + [".endc"])
        self.run("replica", body)
        return read_replica(self.folder / "replica.log", devices.temps)

    def replica_mismatch(self, devices):
        index = devices.at(self.temp)
        settings, current, drive = replica_settings(devices, index, self.vdd, COPIES)
        control = [".control", "option method=gear rshunt=1e13"] + settings + ["op"]
        for copy in range(COPIES):
            control += [
                f"let x = i(Vsink{copy}) / {current:.6e} / {devices.sink[index]:.6e}",
                f'echo "sink {copy} $&x"',
                f"let x = i(Vout{copy}) / {MIRROR_RATIO * drive:.6e} / {devices.mirror[index]:.6e}",
                f'echo "mirror {copy} $&x"',
            ]
        body = "\n".join([replica_body(COPIES)] + control + [".endc"])
        found = {"sink": [], "mirror": []}
        for batch in range(BATCHES):
            header = self.folder / f"replica{batch}_header.spice"
            header.write_text(mismatch_header(self.header.read_text(), FIRST_SEED + BATCHES + batch))
            log = self.run(f"replica{batch}", body, header=header)
            for name, values in found.items():
                sample = echoed(log, name)
                if len(sample) != COPIES:
                    raise ModelError(f"replica{batch}: {len(sample)} {name} values, expected {COPIES}")
                values += [sample[key] for key in sorted(sample)]
        sinks, mirrors = np.array(found["sink"]), np.array(found["mirror"])
        return {
            "sink_mean": float(sinks.mean()), "sink_sigma": float(sinks.std(ddof=1)),
            "mirror_mean": float(mirrors.mean()), "mirror_sigma": float(mirrors.std(ddof=1)),
        }

    # MISMATCH RUN
    # Ten decks of ten copies at their own seeds, because one deck of a hundred copies takes
    # Newton minutes where ten small ones take seconds.
    def mismatch(self, devices):
        index = devices.at(self.temp)
        current, base = branch(devices, self.temp)
        vsg = float(load_vsg(devices, index, current))
        vbe = float(unit_vbe(devices, index, current / Q2_UNITS))
        body = mismatch_body(self.vdd - vsg, vbe, current, base)
        found = {name: [] for name in ("offset", "load", "emitter", "r6", "r22")}
        for batch in range(BATCHES):
            header = self.folder / f"mismatch{batch}_header.spice"
            header.write_text(mismatch_header(self.header.read_text(), FIRST_SEED + batch))
            log = self.run(f"mismatch{batch}", body, header=header)
            for name, values in found.items():
                sample = echoed(log, name)
                expected = COPIES if name in ("offset", "load") else 2 * COPIES
                if len(sample) != expected:
                    raise ModelError(f"mismatch{batch}: {len(sample)} {name} values, expected {expected}")
                values += [sample[key] for key in sorted(sample)]
        offsets = np.array(found["offset"])
        loads = np.array(found["load"])
        emitters = np.array(found["emitter"]) / unit_current(devices, index, "ie", np.array([vbe]))[0]
        r6 = 0.01 / np.abs(found["r6"]) / devices.r6[index]
        r22 = 0.01 / np.abs(found["r22"]) / devices.r22[index]
        systematic = 0.0 if devices.offset is None else devices.offset[index]
        return Spreads(
            area_mean=float(emitters.mean()), area_sigma=float(emitters.std(ddof=1)),
            r6_mean=float(r6.mean()), r6_sigma=float(r6.std(ddof=1)),
            r22_mean=float(r22.mean()), r22_sigma=float(r22.std(ddof=1)),
            offset_mean=float(offsets.mean() - systematic), offset_sigma=float(offsets.std(ddof=1)),
            load_mean=float(loads.mean()), load_sigma=float(loads.std(ddof=1)),
            **self.replica_mismatch(devices),
        )

    # WHOLE CIRCUIT
    # The tempco bench as it stands, at code 16, with the bench's own copies of the cells left
    # out in favour of the netlist, which holds the extracted core.
    def circuit(self):
        self.run("circuit", tempco_body(UNTRIMMED), outputs=("tempco.txt",))
        try:
            temps, volts = boxtc.read_record(self.folder / "tempco.txt")
        except boxtc.RecordError as error:
            raise ModelError(f"circuit: {error}") from None
        table = dict(zip(temps, volts))
        missing = [temp for temp in TEMPS if temp not in table]
        if missing:
            raise ModelError(f"circuit: no Vref at {', '.join(f'{temp:g}' for temp in missing)} C")
        return np.array([table[temp] for temp in TEMPS])


# REPORT

def write_curves(folder, temps, circuit, model, trimmed):
    with open(folder / "model_vref.txt", "w") as handle:
        handle.write("# temp_c vref_transistors_v vref_model_v, code 16\n")
        for row in zip(temps, circuit, model):
            handle.write("%g %.7f %.7f\n" % row)
    with open(folder / "model_trimmed.txt", "w") as handle:
        handle.write(f"# temp_c then Vref in V of the first {trimmed.shape[1]} model parts after trim\n")
        for temp, values in zip(temps, trimmed):
            handle.write(f"{temp:g} " + " ".join(f"{value:.7f}" for value in values) + "\n")


def write_spreads(folder, spreads):
    text = "".join(f"{name} = {value!r}\n" for name, value in vars(spreads).items())
    (folder / "spreads.txt").write_text(text)


def read_spreads(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such record")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        found = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not found:
            raise ModelError(f"{path.name}:{number}: not 'name = number': {line.strip()!r}")
        try:
            values[found[1]] = float(found[2])
        except ValueError:
            raise ModelError(f"{path.name}:{number}: {found[2]!r} is not a number") from None
    names = [name for name in Spreads.__dataclass_fields__]
    if sorted(values) != sorted(names):
        raise ModelError(f"{path.name} holds {', '.join(sorted(values))}, expected {', '.join(names)}")
    return Spreads(**values)


def read_replica(path, temps):
    log = Path(path).read_text() if Path(path).is_file() else ""
    found = []
    for name in ("sink", "mirror"):
        values = echoed(log, name)
        missing = [temp for temp in temps if temp not in values]
        if missing:
            raise ModelError(f"{Path(path).name}: no replica {name} at {', '.join(f'{temp:g}' for temp in missing[:3])} C")
        found.append(np.array([values[temp] for temp in temps]))
    if np.any(found[0] <= 0) or np.any(found[1] <= 0):
        raise ModelError(f"{Path(path).name}: a replica sink or mirror gain is not positive")
    return found


def read_offsets(path, temps):
    offsets = echoed(Path(path).read_text(), "offset")
    missing = [temp for temp in temps if temp not in offsets]
    if missing:
        raise ModelError(f"{Path(path).name}: no offset at {', '.join(f'{temp:g}' for temp in missing)} C")
    return np.array([offsets[temp] for temp in temps])


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cuarzo.model", description="Error model of cuarzo-ref against the transistors, as signoff's model bench.")
    parser.add_argument("--parts", type=int, default=PARTS, help="model parts drawn for mismatch")
    args = parser.parse_args(argv)

    try:
        folder = Path(environment("SIGNOFF_DIR"))
        bench = Bench(environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), folder, environment("SIGNOFF_VDD"), environment("SIGNOFF_TEMP"))
        devices = bench.devices()
        devices.offset = bench.amplifier(devices)
        devices.sink, devices.mirror = bench.replica(devices)
        spreads = bench.mismatch(devices)
        circuit = bench.circuit()
        model = vref(devices, nominal_parts())[:, 0, 0]
        nominal_code = int(trim(devices, nominal_parts())[0][0])
        found = statistics(devices, draw_parts(spreads, args.parts), bench.temp)
    except ModelError as error:
        sys.exit(f"model: {error}")

    write_curves(folder, devices.temps, circuit, model, found["trimmed"][:, :SAVED_PARTS])
    write_spreads(folder, spreads)
    report = {
        "vref_error_mv": 1e3 * float(np.max(np.abs(model - circuit))),
        "vref_model_v": float(model[devices.at(bench.temp)]),
        "code": nominal_code,
        "trimmed_yield_pct": found["trimmed_yield_pct"],
        "tc_after_trim_3sigma_ppm": found["tc_after_trim_3sigma_ppm"],
        "tc_after_trim_max_ppm": found["tc_after_trim_max_ppm"],
        "tc_untrimmed_3sigma_ppm": found["tc_untrimmed_3sigma_ppm"],
        "sigma_pct": found["sigma_pct"],
        "offset_systematic_uv": 1e6 * float(devices.offset[devices.at(bench.temp)]),
        "offset_sigma_mv": 1e3 * spreads.offset_sigma,
        "load_sigma_pct": 100 * spreads.load_sigma,
        "replica_na": 1e9 * float(solved(devices, devices.at(bench.temp), nominal_parts())[0].replica[0]),
        "sink_sigma_pct": 100 * spreads.sink_sigma,
        "mirror_sigma_pct": 100 * spreads.mirror_sigma,
        "area_sigma_pct": 100 * spreads.area_sigma,
        "r6_sigma_pct": 100 * spreads.r6_sigma,
        "r22_sigma_pct": 100 * spreads.r22_sigma,
    }
    for name, value in report.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()

import math
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from cuarzo import model
from cuarzo.model import Devices, ModelError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

# IDEAL JUNCTION
# IE = C T^XTI exp(-EG / kT) exp(VBE / VT), with no base current, no leakage and temperature-free
# resistors. Then IE1 = IE2 = I, I = VT ln 8 / R1, and Vb = VBE1(I / 24) + 8 VT ln 8, whose
# maximum lies where d/dT of VT [ln(I / (24 C T^XTI)) + 8 ln 8] vanishes, at a value of
# EG + (XTI - 1) k T* / q.
K_Q = 1.380649e-23 / 1.602176634e-19  # V/K
EG = 0.97  # V, which puts Vb near the design's 1.02 V, so the trim codes land inside the ladder
XTI = 3.0
R6 = 9000.0  # ohm
R22 = 33400.0
T_ZERO = 300.0  # K, where the synthetic Vb is flat
VBE = np.arange(0.1, 1.0005, 0.001)
VSG = np.arange(0.8, 2.2005, 0.001)


def saturation(kelvin, scale):
    return scale * kelvin**XTI * np.exp(-EG / (K_Q * kelvin))


def flat_scale():
    # C such that dVb/dT = 0 at T_ZERO: ln(I / (24 C T)) + 8 ln 8 - (XTI - 1)(ln T + 1) + ... solved
    # directly from VBE1 = EG + VT [ln(k ln8 / (24 R1 C)) - (XTI - 1) ln T].
    r1 = 6 * R6
    ratio = K_Q * math.log(8) / (24 * r1)
    return ratio * math.exp(-(XTI - 1) * (math.log(T_ZERO) + 1) + 8 * math.log(8))


def hand_vb(celsius, scale):
    kelvin = celsius + 273.15
    vt = K_Q * kelvin
    current = vt * math.log(8) / (6 * R6)
    vbe1 = vt * np.log(current / 24 / saturation(kelvin, scale))
    return vbe1 + 2 * (24 / 6) * vt * math.log(8)


def records(folder, scale, temps=model.TEMPS, emitter_factor=1.0, sign=1.0, beta=None):
    folder.mkdir(parents=True, exist_ok=True)
    npn_lines, load_lines = [], []
    for celsius in temps:
        kelvin = celsius + 273.15
        emitter = sign * emitter_factor * saturation(kelvin, scale) * np.exp(VBE / (K_Q * kelvin))
        base = 0 * emitter if beta is None else emitter / (beta + 1)
        for vbe, current, base_current in zip(VBE, emitter, base):
            values = [celsius, current - base_current, current, base_current, 0.0, 0.0, R6, R22, 1e-6]
            npn_lines.append(" ".join(f"{vbe:.4f} {value:.12e}" for value in values))
        load = 1e-7 * np.exp((VSG - 1.5) / 0.05)
        for vsg, current in zip(VSG, load):
            load_lines.append(" ".join(f"{vsg:.4f} {value:.12e}" for value in (celsius, vsg, current)))
    (folder / "npn.txt").write_text("\n".join(npn_lines) + "\n")
    (folder / "load.txt").write_text("\n".join(load_lines) + "\n")
    return folder / "npn.txt", folder / "load.txt"


@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    return Devices.from_records(*records(tmp_path_factory.mktemp("ideal"), flat_scale()))


def vb_of(devices, **changes):
    parts = model.nominal_parts()
    for name, value in changes.items():
        setattr(parts, name, np.atleast_1d(value))
    values = model.vref(devices, parts)[:, 0, 0]
    return values / (1 + 21 / 123)  # Ra at code 16 is 21 units with the switches near 0 ohm


# KNOWN ANSWER

def test_ideal_vb_matches_hand(ideal):
    expected = hand_vb(ideal.temps, flat_scale())
    assert np.max(np.abs(vb_of(ideal) - expected)) < 5e-6


def test_ideal_vb_is_flat_where_expected(ideal):
    vb = vb_of(ideal)
    top = int(np.argmax(vb))
    fit = np.polyfit(ideal.temps[top - 2:top + 3], vb[top - 2:top + 3], 2)
    peak_celsius = -fit[1] / (2 * fit[0])
    assert peak_celsius + 273.15 == pytest.approx(T_ZERO, abs=0.5)
    assert np.polyval(fit, peak_celsius) == pytest.approx(EG + (XTI - 1) * K_Q * T_ZERO, abs=1e-4)


def test_code_scales_the_divider(ideal):
    parts = model.nominal_parts()
    values = model.vref(ideal, parts, codes=(0, 16, 31), temps=[27])[0, 0]
    vb = hand_vb(np.array([27.0]), flat_scale())[0]
    assert values == pytest.approx([vb * (1 + 5 / 123), vb * (1 + 21 / 123), vb * (1 + 36 / 123)], abs=2e-5)


def test_orders_agree(tmp_path):
    up = Devices.from_records(*records(tmp_path / "up", flat_scale()))
    down = Devices.from_records(*records(tmp_path / "down", flat_scale(), temps=model.TEMPS[::-1]))
    assert np.array_equal(up.temps, down.temps)
    assert np.array_equal(model.vref(up, model.nominal_parts()), model.vref(down, model.nominal_parts()))


def test_factor_of_two_is_seen(tmp_path):
    # Twice the unit current moves VBE1 by VT ln 2, far beyond any tolerance above.
    doubled = Devices.from_records(*records(tmp_path, flat_scale(), emitter_factor=2.0))
    shift = vb_of(doubled) - hand_vb(doubled.temps, flat_scale())
    kelvin = doubled.temps + 273.15
    assert shift == pytest.approx(-K_Q * kelvin * math.log(2), abs=5e-6)


def test_swapped_sign_fails(tmp_path):
    with pytest.raises(ModelError, match="swapped sign"):
        Devices.from_records(*records(tmp_path, flat_scale(), sign=-1.0))


# OFFSET AND LOAD RATIO SIGNS
# The loop holds ld1 above ld2 by a positive offset, so the load on ld1 carries less than ld2
# and Q1 runs below Q2's current: Vb falls. A load pair that passes more on ld1 does the opposite.

def test_offset_sign(ideal):
    assert np.all(vb_of(ideal, offset=1e-3) < vb_of(ideal) - 1e-3)
    assert np.all(vb_of(ideal, offset=-1e-3) > vb_of(ideal) + 1e-3)


def test_load_ratio_sign(ideal):
    assert np.all(vb_of(ideal, load_ratio=0.01) > vb_of(ideal) + 1e-3)


def test_area_moves_vb_as_worked_by_hand(ideal):
    # Q1 at 25 units in place of 24: dVBE becomes VT ln(192/25), the current follows it, and
    # VBE1 sees 25 units. Vb moves by VT [ln(ln(7.68) / ln(8)) - 9 ln(25/24)].
    kelvin = ideal.temps + 273.15
    shift = vb_of(ideal, a1=25.0) - vb_of(ideal)
    expected = K_Q * kelvin * (math.log(math.log(192 / 25) / math.log(8)) - 9 * math.log(25 / 24))
    assert shift == pytest.approx(expected, abs=5e-6)


# MISMATCH DRAWS

def test_draws_are_fixed():
    spreads = model.Spreads(1.0, 0.1, 1.0, 0.02, 1.0, 0.01, 0.0, 1e-3, 0.0, 3e-3, 1.0, 0.04, 1.0, 0.06)
    first = model.draw_parts(spreads, count=20)
    second = model.draw_parts(spreads, count=20)
    assert np.array_equal(first.a1, second.a1)
    assert first.a1.std() == pytest.approx(0.1 * math.sqrt(24), rel=0.5)


def test_replica_draws_follow_the_spreads():
    spreads = model.Spreads(1.0, 0.1, 1.0, 0.02, 1.0, 0.01, 0.0, 1e-3, 0.0, 3e-3, 1.02, 0.04, 0.97, 0.06)
    parts = model.draw_parts(spreads, count=4000)
    assert parts.replica_a1.mean() == pytest.approx(1.0, abs=0.01)
    assert parts.replica_a2.std() == pytest.approx(0.1 * math.sqrt(8), rel=0.1)
    assert parts.sink.mean() == pytest.approx(1.02, abs=0.005)
    assert parts.mirror.std() == pytest.approx(0.06, rel=0.1)


def test_trim_picks_the_nearest_code(ideal):
    parts = model.nominal_parts(3)
    parts.a1 = np.array([24.0, 26.0, 22.0])  # a larger Q1 lowers Vb by about 19 mV, so a higher code
    codes, trimmed = model.trim(ideal, parts)
    table = model.vref(ideal, parts, codes=model.CODES, temps=[27])[0]
    for part in range(3):
        assert codes[part] == int(np.argmin(np.abs(table[part] - 1.2)))
    assert codes[1] > codes[0] > codes[2]


# BASE-CURRENT REPLICA
# With a constant beta the base current of every unit is IE / (beta + 1), whatever its density.
# The core's two arrays then draw 2 I / (beta + 1) from the tap, and the replica, on sinks of
# IL2 / 24 = I beta / (beta + 1) / 24, returns 24 times its own share of that, which falls
# short by the factor beta / (beta + 1).

BETA = 100.0


@pytest.fixture(scope="module")
def leaky(tmp_path_factory):
    devices = Devices.from_records(*records(tmp_path_factory.mktemp("leaky"), flat_scale(), beta=BETA))
    devices.sink = np.full(devices.temps.size, 1 / model.Q1_UNITS)
    devices.mirror = np.ones(devices.temps.size)
    return devices


def without_replica(devices):
    return replace(devices, sink=None, mirror=None)


def test_replica_cancels_the_base_current(leaky):
    bare = model.vref(without_replica(leaky), model.nominal_parts())[:, 0, 0]
    cancelled = model.vref(leaky, model.nominal_parts())[:, 0, 0]
    term = bare - model.vref(replace(leaky, ib=0 * leaky.ib), model.nominal_parts())[:, 0, 0]
    assert np.all(term > 1e-4)
    assert cancelled - (bare - term) == pytest.approx(term / (BETA + 1), rel=0.02)


def test_replica_mirror_of_twice_the_gain_overshoots(leaky):
    parts = model.nominal_parts()
    parts.mirror = np.array([2.0])
    bare = model.vref(without_replica(leaky), model.nominal_parts())[:, 0, 0]
    term = bare - model.vref(replace(leaky, ib=0 * leaky.ib), model.nominal_parts())[:, 0, 0]
    doubled = model.vref(leaky, parts)[:, 0, 0]
    assert doubled - bare == pytest.approx(-2 * term * BETA / (BETA + 1), rel=0.02)


def test_replica_current_of_one_part(leaky):
    index = leaky.at(27.0)
    core = model.solved(leaky, index, model.nominal_parts())[0]
    emitter = core.il2[0] / model.Q1_UNITS
    expected = model.MIRROR_RATIO * 2 * emitter / (BETA + 1)
    assert core.replica[0] == pytest.approx(expected, rel=1e-3)


def test_replica_sizes_match_the_cell():
    text = (ROOT / "cells" / "bgr_replica.spice").read_text()

    def sizes(name):
        found = re.search(rf"^{name} .*? w=([\d.]+)u l=([\d.]+)u ng=(\d+)", text, re.MULTILINE)
        assert found, name
        return float(found[1]), float(found[2]), int(found[3])

    assert sizes("XMS1") == sizes("XMS2") == (*model.SINK, 1)
    assert sizes("XMD") == (*model.MIRROR_FINGER, 1)
    assert sizes("XMO") == (model.MIRROR_RATIO * model.MIRROR_FINGER[0], model.MIRROR_FINGER[1], model.MIRROR_RATIO)
    units = re.findall(r"^XQR\S* coll bias (e1|e2) vss npn13G2 Nx=1 selft=0$", text, re.MULTILINE)
    assert (units.count("e1"), units.count("e2")) == model.REPLICA_UNITS
    assert len(re.findall(r"npn13G2", text)) == sum(model.REPLICA_UNITS)


def replica_log(path, temps, sink="0.0417", mirror="1.01"):
    lines = [f"sink {temp:g} {sink}" for temp in temps] + [f"mirror {temp:g} {mirror}" for temp in temps]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_replica_record_is_read(tmp_path):
    sink, mirror = model.read_replica(replica_log(tmp_path / "replica.log", [-40.0, 27.0]), np.array([-40.0, 27.0]))
    assert list(sink) == [0.0417, 0.0417] and list(mirror) == [1.01, 1.01]


@pytest.mark.parametrize("temps, sink, message", [
    ([27.0], "0.0417", "no replica sink at -40"),
    ([-40.0, 27.0], "-0.0417", "not positive"),
])
def test_bad_replica_record(tmp_path, temps, sink, message):
    path = replica_log(tmp_path / "replica.log", temps, sink=sink)
    with pytest.raises(ModelError, match=message):
        model.read_replica(path, np.array([-40.0, 27.0]))


def test_missing_replica_record(tmp_path):
    with pytest.raises(ModelError, match="no replica sink"):
        model.read_replica(tmp_path / "absent.log", np.array([27.0]))


# FAILING RECORDS

@pytest.mark.parametrize("name, message", [
    ("model_empty.txt", "empty record"),
    ("model_garbled.txt", "not a number"),
    ("model_short_row.txt", "columns"),
    ("model_nan.txt", "not finite"),
])
def test_bad_npn_record(tmp_path, name, message):
    _, load = records(tmp_path, flat_scale(), temps=[27.0])
    with pytest.raises(ModelError, match=message):
        Devices.from_records(CASES / name, load)


def test_missing_record(tmp_path):
    npn, _ = records(tmp_path, flat_scale(), temps=[27.0])
    with pytest.raises(ModelError, match="no such record"):
        Devices.from_records(npn, tmp_path / "absent.txt")


def test_temperatures_must_match(tmp_path):
    npn, _ = records(tmp_path / "a", flat_scale(), temps=[27.0, 30.0])
    _, load = records(tmp_path / "b", flat_scale(), temps=[27.0])
    with pytest.raises(ModelError, match="different temperatures"):
        Devices.from_records(npn, load)


def test_uncharacterised_temperature(ideal):
    with pytest.raises(ModelError, match="no characterisation"):
        ideal.at(26.0)


# BENCH PLUMBING

def test_mismatch_header_swaps_sections():
    text = "\n".join([
        ".lib /kit/models/cornerMOSlv.lib mos_tt",
        ".lib /kit/models/cornerMOShv.lib mos_ss",
        ".lib /kit/models/cornerRES.lib res_wcs",
        ".lib /kit/models/cornerCAP.lib cap_wcs",
        ".lib /kit/models/cornerHBT.lib hbt_wcs",
        ".option seed=1 rshunt=1e14",
    ])
    swapped = model.mismatch_header(text, 105)
    assert "cornerMOShv.lib mos_ss_mismatch" in swapped
    assert "cornerRES.lib res_wcs_mismatch" in swapped
    assert "cornerHBT.lib hbt_wcs_mismatch" in swapped
    assert "cornerCAP.lib cap_wcs_mismatch" in swapped
    assert "cornerDIO" not in swapped
    assert "seed=105 rshunt=1e14" in swapped


def test_mismatch_header_needs_the_libraries():
    with pytest.raises(ModelError, match="libraries"):
        model.mismatch_header(".lib /kit/models/cornerCAP.lib cap_typ\n", 1)


def test_bench_needs_its_environment(tmp_path):
    env = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)}
    run = subprocess.run([sys.executable, "-m", "cuarzo.model"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert run.returncode != 0
    assert "SIGNOFF_HEADER is not set" in run.stderr

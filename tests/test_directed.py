import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from cuarzo import directed
from cuarzo.header import spiceinit

CELLS = ["bgr_core", "bgr_replica", "bgr_bias", "bgr_amp", "bgr_trim", "bgr_startup", "bgr_filter", "bgr_hold", "bgr_bypass"]


def schematic_netlist():
    return "\n".join((directed.ROOT / "cells" / f"{cell}.spice").read_text() for cell in CELLS)


def lines_of(text, cell):
    lines = text.splitlines()
    start, stop = directed.subcircuit(lines, cell)
    return lines[start:stop + 1]


# NETLIST COPIES

def test_skewed_amplifier_scales_one_width_of_bgr_amp_only():
    other = ".subckt probe a b\nXM1 a b b b sg13_hv_nmos w=24u l=10u ng=1\n.ends probe\n"
    text = other + schematic_netlist()
    copy = directed.skewed_amplifier(text)
    changed = [(before, after) for before, after in zip(text.splitlines(), copy.splitlines()) if before != after]
    assert len(text.splitlines()) == len(copy.splitlines()) and len(changed) == 1
    assert changed[0][1].startswith("XM1 a1 inp tail ") and "w={24e-6*(1+amp_skew)}" in changed[0][1]
    assert lines_of(copy, "probe") == lines_of(text, "probe")


def test_skewed_amplifier_needs_bgr_amp():
    with pytest.raises(directed.RunError, match="defines bgr_amp 0 times"):
        directed.skewed_amplifier((directed.ROOT / "cells" / "bgr_bias.spice").read_text())


def test_ratio_core_steps_r2_and_leaves_the_rest():
    text = schematic_netlist()
    copy = directed.ratio_core(text, directed.core_generator(), 6, 21)
    core = lines_of(copy, "bgr_core")
    r2 = [line.split() for line in core if line.startswith("XR2_")]
    assert len(r2) == 21 and r2[0][1] == "e" and r2[-1][2] == "vss"
    assert all(after[1] == before[2] for before, after in zip(r2, r2[1:]))
    assert len([line for line in core if line.startswith("XR1_")]) == 6
    assert len([line for line in core if line.startswith("XQ")]) == len([line for line in lines_of(text, "bgr_core") if line.startswith("XQ")])
    for cell in CELLS[1:]:
        assert lines_of(copy, cell) == lines_of(text, cell)


def test_ratio_core_refuses_the_extracted_core():
    text = (directed.ROOT / "tests" / "cases" / "extracted_core.spice").read_text()
    with pytest.raises(directed.RunError, match="--schematic"):
        directed.ratio_core(text, directed.core_generator(), 6, 24)


# OFFSET CALIBRATION

def test_skew_for_inverts_a_known_curve():
    skews = np.linspace(-0.3, 0.3, 13)
    offsets_mv = np.sort(-42.0 * np.log1p(skews))
    calibrated = (skews[::-1], offsets_mv, 0.0)
    for target in (5.0, -5.0, 1.0):
        skew = directed.skew_for(calibrated, target)
        assert -42.0 * math.log1p(skew) == pytest.approx(target, rel=0.02)
    assert directed.skew_for(calibrated, 5.0) < 0 < directed.skew_for(calibrated, -5.0)


def test_skew_for_refuses_an_offset_outside_the_grid():
    calibrated = (np.array([0.1, 0.0, -0.1]), np.array([-4.0, 0.0, 4.4]), 0.0)
    with pytest.raises(directed.RunError):
        directed.skew_for(calibrated, 5.0)


def test_calibration_removes_the_systematic_offset():
    log = "\n".join(f"skew {skew} offset_uv {-40000 * skew - 27} out_error_mv 0.001" for skew in (-0.2, -0.1, 0, 0.1, 0.2))
    skews, offsets_mv, systematic_mv = directed.calibration(log)
    assert systematic_mv == pytest.approx(-0.027)
    assert list(skews) == [0.2, 0.1, 0.0, -0.1, -0.2]
    assert offsets_mv == pytest.approx([-8, -4, 0, 4, 8])


@pytest.mark.parametrize("log, message", [
    ("skew 0 offset_uv 1 out_error_mv 0\n", "1 calibration points"),
    ("\n".join(f"skew {skew} offset_uv {-4e4 * skew} out_error_mv 0.5" for skew in (-0.2, -0.1, 0, 0.1, 0.2)), "servo"),
    ("\n".join(f"skew {skew} offset_uv {4e4 * skew * skew} out_error_mv 0" for skew in (-0.2, -0.1, 0, 0.1, 0.2)), "not monotonic"),
])
def test_calibration_refuses_a_bad_sweep(log, message):
    with pytest.raises(directed.RunError, match=message):
        directed.calibration(log)


def test_offset_gain_sign_and_order():
    plus = {"ld_offset_mv": 4.9, "vref_v": 1.1862}
    minus = {"ld_offset_mv": -5.1, "vref_v": 1.2136}
    assert directed.offset_gain(plus, minus) == pytest.approx(2.74)
    assert directed.offset_gain(minus, plus) == pytest.approx(2.74)


def test_offset_gain_needs_two_offsets():
    run = {"ld_offset_mv": 1.0, "vref_v": 1.2}
    with pytest.raises(directed.RunError):
        directed.offset_gain(run, dict(run))


# SIGNOFF OUTPUT

VALUES = """\
row,where,value,unit,netlist
offset_vref_v,typical target_mv=-5.0,1.213261234,V,schematic
offset_ld_offset_mv,typical target_mv=-5.0,-5.07,mV,schematic
offset_vref_v,slow_cold target_mv=0.0,1.2012,V,schematic
core_ratio_tc_ppm,typical r2_units=24.0,4.4,ppm/C,schematic
"""

OUTPUT = """\
offset typical target_mv=-5.0: skew=0.127, systematic_mv=-0.027, vref_v=1.2133
offset fast_hot target_mv=5.0: the command of bench offset exited with 1: directed: powerup: Timestep too small; see build/x/command.log
row offset_vref_v, measured: 1.2133 V (no limit) at typical target_mv=-5.0
Not a sign-off. Schematic of bgr_bias, bgr_amp; runs in build/x/spec
"""


def test_read_values_keys_by_corner_and_conditions():
    found = directed.read_values(VALUES, "offset")
    assert found[("typical", (("target_mv", -5.0),))] == {"vref_v": 1.213261234, "ld_offset_mv": -5.07}
    assert found[("slow_cold", (("target_mv", 0.0),))] == {"vref_v": 1.2012}
    assert len(found) == 2


def test_messages_and_netlists_from_the_printed_lines(tmp_path):
    batch = directed.Batch("offset", tmp_path / "offset", ["typical"], 1)
    batch.text = OUTPUT
    messages = batch.messages()
    assert set(messages) == {("typical", (("target_mv", -5.0),)), ("fast_hot", (("target_mv", 5.0),))}
    assert "Timestep too small" in messages[("fast_hot", (("target_mv", 5.0),))]
    assert batch.netlists() == "Schematic of bgr_bias, bgr_amp"
    assert batch.values() == {}


# BENCH COMMANDS

@pytest.fixture
def folder(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (tmp_path / ".spiceinit").write_text(spiceinit())
    return tmp_path


def test_ngspice_reads_figures(folder):
    (folder / "divider.sp").write_text("* divider\nV1 a 0 3\nR1 a b 2k\nR2 b 0 1k\n.control\nop\nlet vb = v(b)\necho \"vb = $&vb\"\n.endc\n.end\n")
    assert directed.figures(directed.ngspice(folder, "divider")) == {"vb": pytest.approx(1.0)}


@pytest.mark.parametrize("body, message", [
    (".include nothing.spice\nV1 a 0 3\nR1 a 0 1k\n.control\nop\n.endc\n.end\n", "nothing.spice"),
    ("V1 a 0 3\nR1 a 0 {missing}\n.control\nop\n.endc\n.end\n", "missing"),
])
def test_ngspice_fails_on_an_error_line(folder, body, message):
    (folder / "broken.sp").write_text("* broken\n" + body)
    with pytest.raises(directed.RunError, match=message):
        directed.ngspice(folder, "broken")


@pytest.mark.parametrize("command", ["offset-bench", "ratio-bench"])
def test_bench_command_outside_signoff_fails(command):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "cuarzo.directed", command], cwd=directed.ROOT, env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "is not set" in result.stderr and result.stdout == ""

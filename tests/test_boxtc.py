import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cuarzo.boxtc import RecordError, box_tc, read_record
from cuarzo.header import spiceinit

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def run(*args, env=None):
    return subprocess.run([sys.executable, "-m", "cuarzo.boxtc", *map(str, args)], cwd=ROOT, env=env, capture_output=True, text=True)


def figures(stdout):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in stdout.splitlines())}


# PARABOLA, BOTH ORDERS

@pytest.mark.parametrize("name", ["boxtc_parabola.txt", "boxtc_parabola_down.txt"])
def test_parabola(name):
    tc_ppm, reference = box_tc(*read_record(CASES / name))
    assert reference == pytest.approx(1.200225, abs=1e-12)
    assert tc_ppm == pytest.approx((1.207225 - 1.2) / (1.200225 * 165) * 1e6, rel=1e-9)


def test_orders_agree():
    up = read_record(CASES / "boxtc_parabola.txt")
    down = read_record(CASES / "boxtc_parabola_down.txt")
    assert np.array_equal(up[0], down[0][::-1])
    assert box_tc(*up) == box_tc(*down)


def test_falling_record_is_positive():
    tc_ppm, reference = box_tc(*read_record(CASES / "boxtc_falling.txt"))
    assert reference == pytest.approx(1.2002, abs=1e-12)
    assert tc_ppm == pytest.approx(0.0165 / (1.2002 * 165) * 1e6, rel=1e-9)


def test_given_reference():
    tc_ppm, reference = box_tc(*read_record(CASES / "boxtc_parabola.txt"), reference=0.6)
    assert reference == 0.6
    assert tc_ppm == pytest.approx(0.007225 / (0.6 * 165) * 1e6, rel=1e-9)


# NEAREST TO 27 C

@pytest.mark.parametrize("order", [1, -1])
def test_reference_unequal_distances(order):
    temps = np.array([-40.0, 24.0, 29.0, 125.0])[::order]
    volts = np.array([1.19, 1.21, 1.20, 1.195])[::order]
    assert box_tc(temps, volts) == pytest.approx((0.02 / (1.20 * 165) * 1e6, 1.20), rel=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_reference_tie_takes_colder(order):
    temps = np.array([-40.0, 26.0, 28.0, 125.0])[::order]
    volts = np.array([1.19, 1.21, 1.20, 1.195])[::order]
    assert box_tc(temps, volts)[1] == 1.21


# BAD RECORDS

@pytest.mark.parametrize(
    "name, message",
    [
        ("boxtc_empty.txt", "no data"),
        ("boxtc_garbled.txt", ":11: expected a temperature and a voltage"),
        ("boxtc_single.txt", "1 point"),
        ("boxtc_narrow.txt", "not -40 to 125 C"),
        ("boxtc_nan.txt", "non-finite"),
        ("boxtc_negative.txt", "not positive"),
    ],
)
def test_bad_record(name, message):
    with pytest.raises(RecordError, match=message):
        box_tc(*read_record(CASES / name))
    result = run(CASES / name)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


@pytest.mark.parametrize("line", ["25 1.2 3.4", "25", "25 1,2", "temp v(vref)"])
def test_garbled_lines(tmp_path, line):
    record = tmp_path / "tempco.txt"
    record.write_text(f"-40 1.2\n{line}\n125 1.2\n")
    with pytest.raises(RecordError, match=":2: expected"):
        read_record(record)


def test_repeated_temperature():
    with pytest.raises(RecordError, match="repeats"):
        box_tc([-40, 27, 27, 125], [1.2, 1.2, 1.21, 1.2])


def test_zero_reference():
    with pytest.raises(RecordError, match="not positive"):
        box_tc(*read_record(CASES / "boxtc_parabola.txt"), reference=0.0)


def test_missing_file(tmp_path):
    result = run(tmp_path / "tempco.txt")
    assert result.returncode != 0
    assert "No such file" in result.stderr


# COMMAND LINE

def test_command_prints_figures():
    result = run(CASES / "boxtc_parabola_down.txt")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[:2] == ["tc_ppm = 36.4831", "vref_at_ref_v = 1.200225"]
    assert figures(result.stdout) == {"tc_ppm": 36.4831, "vref_at_ref_v": 1.200225, "temp_min_c": -40, "temp_max_c": 125}


def test_command_reads_signoff_dir(tmp_path):
    shutil.copy(CASES / "boxtc_parabola.txt", tmp_path / "tempco.txt")
    result = run(env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["tc_ppm"] == 36.4831


def test_command_without_record():
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = run(env=env)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_command_reference_option():
    result = run(CASES / "boxtc_parabola.txt", "--reference", "0.6")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["tc_ppm"] == pytest.approx(0.007225 / (0.6 * 165) * 1e6, rel=1e-5)


# NGSPICE RECORD

def test_ngspice_record(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (tmp_path / ".spiceinit").write_text(spiceinit())
    result = subprocess.run(["ngspice", "-b", str(CASES / "boxtc_divider.sp")], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    temps = np.arange(-40, 126, 5.0)
    volts = 3 * 5e3 / (10e3 * (1 - 2.3e-3 * (temps - 27)) + 5e3)
    expected = (volts.max() - volts.min()) / (volts[temps == 25][0] * 165) * 1e6
    for name in ("tempco_up.txt", "tempco_down.txt"):
        record = read_record(tmp_path / name)
        assert sorted(record[0]) == list(temps)
        assert box_tc(*record) == pytest.approx((expected, volts[temps == 25][0]), rel=1e-6)

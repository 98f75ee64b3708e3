import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cuarzo.noise import SpectrumError, band_rms, read_spectrum

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FLICKER = 1e-11  # V^2, the squared density of the 1/f cases is FLICKER / f
STEP = math.log(10) / 20  # natural log of the point ratio at 20 points a decade


def run(*args, env=None):
    return subprocess.run([sys.executable, "-m", "cuarzo.noise", *map(str, args)], cwd=ROOT, env=env, capture_output=True, text=True)


# WHITE DENSITY
# 100 nV/sqrt(Hz) over 99 990 Hz: sqrt(1e-14 * 99990) = 31.62120 uVrms, exact for a trapezoid.

def test_white():
    assert band_rms(*read_spectrum(CASES / "noise_white.txt")) == pytest.approx(31.62120e-6, rel=1e-6)


def test_white_wider_sweep_is_cut_at_the_band():
    freqs = np.unique(np.concatenate(([1.0, 2.0, 5e5, 1e6], np.geomspace(10, 1e5, 41))))
    assert band_rms(freqs, np.full(freqs.size, 100e-9)) == pytest.approx(31.62120e-6, rel=1e-6)


# 1/F DENSITY
# The integral of FLICKER / f from 10 Hz to 100 kHz is FLICKER ln(1e4), 9.597 uVrms. On points
# spaced by a ratio e^h the trapezoid gives sinh(h) / h times that power.

@pytest.mark.parametrize("name", ["noise_flicker.txt", "noise_flicker_down.txt"])
def test_flicker(name):
    vn = band_rms(*read_spectrum(CASES / name))
    exact = math.sqrt(FLICKER * math.log(1e4))
    assert exact == pytest.approx(9.597e-6, rel=1e-4)
    assert vn == pytest.approx(exact * math.sqrt(math.sinh(STEP) / STEP), rel=1e-8)
    assert vn == pytest.approx(exact, rel=STEP**2 / 12 * 1.01)


def test_orders_agree():
    up = read_spectrum(CASES / "noise_flicker.txt")
    down = read_spectrum(CASES / "noise_flicker_down.txt")
    assert np.array_equal(up[0], down[0][::-1])
    assert band_rms(*up) == band_rms(*down)


def test_band_edges_between_points():
    # A squared density linear in f has an exact trapezoid, also on the interpolated edges:
    # 1e-14 (f + f^2 / 2e5) from 10 Hz to 100 kHz is 1e-14 (99990 + 49999.9995) V^2.
    freqs = np.geomspace(7, 1.3e5, 200)
    power = 1e-14 * (1 + freqs / 1e5)
    assert band_rms(freqs, np.sqrt(power)) == pytest.approx(math.sqrt(1e-14 * 149989.9995), rel=1e-9)


def test_edge_rounded_by_wrdata():
    freqs = np.geomspace(10, 1e5, 81)
    freqs[-1] = 9.9999999999e4
    assert band_rms(freqs, np.full(freqs.size, 100e-9)) == pytest.approx(31.62120e-6, rel=1e-6)


# COMMAND

def test_command_reads_the_run_folder(tmp_path):
    (tmp_path / "noise_spectrum.txt").write_text((CASES / "noise_white.txt").read_text())
    result = run(env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.split("=")
    assert name.strip() == "vn_model_uvrms"
    assert float(value) == pytest.approx(31.6212, rel=1e-5)


def test_command_missing_file(tmp_path):
    result = run(env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "noise_spectrum.txt" in result.stderr
    assert result.stdout == ""


def test_command_without_folder():
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = run(env=env)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr


# BAD SPECTRA

@pytest.mark.parametrize(
    "name, message",
    [
        ("noise_empty.txt", "no data"),
        ("noise_garbled.txt", ":31: expected a frequency and a noise density"),
        ("noise_short.txt", "1 point(s)"),
        ("noise_sparse.txt", "fewer than 10 a decade"),
        ("noise_nan.txt", "non-finite"),
        ("noise_negative.txt", "negative density"),
        ("noise_narrow.txt", "not 10 to 100000 Hz"),
    ],
)
def test_bad_spectrum(name, message):
    with pytest.raises(SpectrumError, match=message.replace("(", r"\(").replace(")", r"\)")):
        band_rms(*read_spectrum(CASES / name))
    result = run(CASES / name)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize(
    "freqs, message",
    [
        ([20.0, 1e3, 1e5], "not 10 to 100000 Hz"),
        ([10.0, 1e3, 1e3, 1e5], "repeats a frequency"),
        ([0.0, 10.0, 1e5], "at or below 0 Hz"),
        ([10.0, np.inf, 1e5], "non-finite"),
    ],
)
def test_bad_frequencies(freqs, message):
    with pytest.raises(SpectrumError, match=message):
        band_rms(freqs, np.full(len(freqs), 1e-7))

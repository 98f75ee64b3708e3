import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from cuarzo.header import spiceinit

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
ERROR = re.compile(r"^\s*error\b|failed!$", re.MULTILINE | re.IGNORECASE)


def run_case(tmp_path, name):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (tmp_path / ".spiceinit").write_text(spiceinit())
    result = subprocess.run(["ngspice", "-b", str(CASES / name)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert not ERROR.search(result.stdout + result.stderr), result.stdout + result.stderr

    # A stray > in a let line is a redirection and leaves a file behind.
    assert [path.name for path in tmp_path.iterdir()] == [".spiceinit"]
    return result.stdout, {name: float(value) for name, value in FIGURE.findall(result.stdout)}


# TWO-POLE LOOP

def two_pole(gain, f1, f2):
    # |T| = 1 is a quadratic in the square of the frequency.
    a = 1 / (f1 * f2) ** 2
    b = 1 / f1**2 + 1 / f2**2
    square = (-b + math.sqrt(b * b - 4 * a * (1 - gain**2))) / (2 * a)
    crossover = math.sqrt(square)
    margin = 180 - math.degrees(math.atan(crossover / f1) + math.atan(crossover / f2))
    gain_1k = 20 * math.log10(gain / math.hypot(1, 1e3 / f1) / math.hypot(1, 1e3 / f2))
    return crossover, margin, gain_1k


# The measure interpolates linearly between AC points 12% apart (20 a decade), which can put
# the crossover up to 0.2% high and the phase there up to 0.05 degree off.
@pytest.mark.parametrize("deck, f2", [("tian_wide.sp", 400e3), ("tian_narrow.sp", 100e3)])
def test_tian_two_pole_margin(tmp_path, deck, f2):
    _, figures = run_case(tmp_path, deck)
    crossover, margin, gain_1k = two_pole(1000, 100, f2)
    assert figures["fc_khz"] == pytest.approx(crossover / 1e3, rel=5e-3)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.2)
    assert figures["gain_1k_db"] == pytest.approx(gain_1k, abs=0.01)


def test_tian_without_crossing_prints_no_figure(tmp_path):
    stdout, figures = run_case(tmp_path, "tian_no_crossing.sp")
    assert figures == {}
    assert "no figure" in stdout


# RC SETTLING

# The band crossing is interpolated between time points at most 0.1 us apart, so the figure
# can be off by up to one step. The 1 ns edge delays the response by 0.5 ns.
def test_settling_rc_step(tmp_path):
    _, figures = run_case(tmp_path, "settling_rc.sp")
    assert figures["settle_us"] == pytest.approx(10 * math.log(100) + 0.0005, abs=0.1)


def test_settling_inside_band_is_at_once(tmp_path):
    _, figures = run_case(tmp_path, "settling_small.sp")
    assert figures["settle_us"] == 0


def test_settling_still_moving_prints_no_figure(tmp_path):
    stdout, figures = run_case(tmp_path, "settling_slow.sp")
    assert "settle_us" not in figures
    assert "no figure" in stdout


# RC RECOVERY

# The figure is the last time point outside the band, and points are at most 0.5 us apart, so
# it lies up to one step before the crossing.
def test_recovery_rc_step(tmp_path):
    _, figures = run_case(tmp_path, "recovery_rc.sp")
    crossing = 10 * math.log(100) + 0.0005
    assert crossing - 0.5 < figures["recover_us"] <= crossing


def test_recovery_inside_band_is_zero(tmp_path):
    _, figures = run_case(tmp_path, "recovery_small.sp")
    assert figures["recover_us"] == 0


# BENCHES USE THE INCLUDES

@pytest.mark.parametrize("deck, includes", [
    ("loop.sp", ["benches/tian.inc"]),
    ("powerup.sp", ["benches/settling.inc"]),
    ("linestep.sp", ["benches/recovery.inc", "benches/recovery.inc"]),
])
def test_benches_include_the_measures(deck, includes):
    text = (ROOT / "benches" / deck).read_text()
    control = text[text.index(".control"):text.index(".endc")]
    assert re.findall(r"^\s*\.include (\S+)$", control, re.MULTILINE) == includes

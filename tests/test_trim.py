import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from cuarzo.trim import Bench, TrimError, estimate, ladder, nearest, parse, read_record, search

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
BODY = CASES / "trim_divider.sp"
NETLIST = CASES / "trim_cells.spice"


class Ladder:
    def __init__(self, vref):
        self.vref = vref
        self.order = []

    def __call__(self, code):
        self.order.append(code)
        return self.vref(code)


def rising(code):
    return 1.17 + 0.0085 * (code - 16)


def bowed(code):
    return 1.17 + 0.0085 * (code - 16) + 1e-4 * (code - 16) ** 2


def divider(code):
    lower = 5180 + code * 76 + 1e-3 * (5 - bin(code).count("1"))
    return 3 * lower / (10e3 + lower)


# ESTIMATE

def test_estimate_from_nominal_step():
    assert estimate({16: 1.2 - 3 * 0.0085}) == 19
    assert estimate({16: 1.2 + 3 * 0.0085}) == 13


def test_estimate_from_measured_slope():
    assert estimate({16: 1.17, 18: 1.17 + 2 * 0.017}) == 18
    assert estimate({16: 1.17, 18: 1.17 - 2 * 0.0085}) == 12


def test_estimate_clamps_to_ladder():
    assert estimate({16: 0.9}) == 31
    assert estimate({16: 1.5}) == 0


# NEAREST, BOTH ORDERS

def test_nearest_unequal_distances():
    assert nearest({19: 1.1955, 20: 1.2040}) == 20
    assert nearest({20: 1.2040, 19: 1.1955}) == 20
    assert nearest({12: 1.1960, 13: 1.2045}) == 12
    assert nearest({13: 1.2045, 12: 1.1960}) == 12


def test_nearest_tie_takes_lower_code():
    assert nearest({4: 0.75, 5: 1.25}, target=1.0) == 4
    assert nearest({5: 1.25, 4: 0.75}, target=1.0) == 4


# SEARCH ON SYNTHETIC LADDERS

def test_search_rising_ladder():
    simulate = Ladder(rising)
    code, vref, values = search(simulate)
    assert (code, vref) == (20, pytest.approx(1.17 + 0.0085 * 4))
    assert sorted(simulate.order) == [16, 19, 20, 21]


@pytest.mark.parametrize("step, order", [(0.0095, [16, 18, 19, 20, 21]), (0.006, [16, 20, 21, 22, 19])])
def test_search_candidates_in_both_orders(step, order):
    simulate = Ladder(rising)
    code, vref, _ = search(simulate, step=step)
    assert code == 20
    assert simulate.order == order


def test_search_from_above():
    simulate = Ladder(lambda code: 1.23 + 0.0085 * (code - 16))
    code, vref, _ = search(simulate)
    assert (code, vref) == (12, pytest.approx(1.23 - 0.0085 * 4))
    assert sorted(simulate.order) == [11, 12, 13, 16]


def test_search_bowed_ladder():
    code, vref, _ = search(Ladder(bowed))
    assert code == 19
    assert vref == pytest.approx(1.17 + 0.0085 * 3 + 1e-4 * 9)


def test_search_falling_ladder():
    simulate = Ladder(lambda code: 1.23 - 0.0085 * (code - 16))
    code, vref, _ = search(simulate)
    assert (code, vref) == (20, pytest.approx(1.23 - 0.0085 * 4))
    assert len(simulate.order) <= 10


def test_search_stops_at_ends():
    assert search(Ladder(lambda code: 1.0 + 0.001 * code))[0] == 31
    assert search(Ladder(lambda code: 1.3 + 0.001 * code))[0] == 0


def test_search_is_bounded():
    with pytest.raises(TrimError, match="within 1 windows"):
        search(Ladder(lambda code: 1.17 + 0.001 * (code - 16)), rounds=1)


@pytest.mark.parametrize("result", [float("nan"), None, "1.2"])
def test_search_rejects_no_number(result):
    with pytest.raises(TrimError, match="code 16 gave no number"):
        search(lambda code: result)


# LADDER SUMMARY

def test_ladder_bowed_up():
    report = ladder([bowed(code) for code in range(32)])
    assert report["step_min_pct"] == pytest.approx((0.0085 - 31e-4) / 1.2 * 100)
    assert report["step_max_pct"] == pytest.approx((0.0085 + 29e-4) / 1.2 * 100)
    assert report["vref_code0_v"] == pytest.approx(1.17 - 16 * 0.0085 + 256e-4)
    assert report["vref_code31_v"] == pytest.approx(1.17 + 15 * 0.0085 + 225e-4)
    assert report["monotonic"] == 1


def test_ladder_bowed_down():
    report = ladder([1.17 + 0.0085 * (code - 16) - 1e-4 * (code - 16) ** 2 for code in range(32)])
    assert report["step_min_pct"] == pytest.approx((0.0085 - 29e-4) / 1.2 * 100)
    assert report["step_max_pct"] == pytest.approx((0.0085 + 31e-4) / 1.2 * 100)
    assert report["monotonic"] == 1


def test_ladder_falling():
    report = ladder([1.23 - 0.0085 * (code - 16) for code in range(32)])
    assert report["step_min_pct"] == pytest.approx(-0.0085 / 1.2 * 100)
    assert report["step_max_pct"] == pytest.approx(-0.0085 / 1.2 * 100)
    assert report["vref_code0_v"] == pytest.approx(1.23 + 16 * 0.0085)
    assert report["monotonic"] == 0


def test_ladder_flat_step():
    values = [rising(code) for code in range(32)]
    values[8] = values[7]
    assert ladder(values)["monotonic"] == 0


@pytest.mark.parametrize("values", [[], [1.2] * 31, [1.2] * 31 + [math.nan]])
def test_ladder_rejects_bad_list(values):
    with pytest.raises(TrimError):
        ladder(values)


# LADDER RECORD
# ladder_rising.txt steps 8.5 mV everywhere but 8.9 mV at the 15 to 16 carry.

RISING = {
    "step_min_pct": 0.0085 / 1.2 * 100,
    "step_max_pct": 0.0089 / 1.2 * 100,
    "vref_code0_v": 1.065,
    "vref_code31_v": 1.065 + 31 * 0.0085 + 0.0004,
    "monotonic": 1,
}


@pytest.mark.parametrize("name", ["ladder_rising.txt", "ladder_reversed.txt"])
def test_record_either_order(name):
    values = read_record((CASES / name).read_text())
    assert values[15] == pytest.approx(1.065 + 15 * 0.0085)
    assert values[16] == pytest.approx(1.065 + 16 * 0.0085 + 0.0004)
    assert ladder(values) == pytest.approx(RISING, rel=1e-9)


def test_record_swapped_codes():
    report = ladder(read_record((CASES / "ladder_swapped.txt").read_text()))
    assert report["monotonic"] == 0
    assert report["step_min_pct"] == pytest.approx(-0.0085 / 1.2 * 100)
    assert report["step_max_pct"] == pytest.approx(2 * 0.0085 / 1.2 * 100)


def test_record_shorted_segment():
    report = ladder(read_record((CASES / "ladder_short4.txt").read_text()))
    assert report["monotonic"] == 0
    assert report["step_min_pct"] == pytest.approx(-3 * 0.0085 / 1.2 * 100)
    assert report["step_max_pct"] == pytest.approx(5 * 0.0085 / 1.2 * 100)
    assert report["vref_code31_v"] == pytest.approx(1.065 + 27 * 0.0085)


@pytest.mark.parametrize(
    "name, message",
    [
        ("ladder_empty.txt", "holds no code"),
        ("ladder_garbled.txt", "line 13: '1.1670000000e\\+' is not a number"),
        ("ladder_missing.txt", "lacks codes 30$"),
    ],
)
def test_record_bad_file(name, message):
    with pytest.raises(TrimError, match=message):
        read_record((CASES / name).read_text(), name)


@pytest.mark.parametrize(
    "text, message",
    [
        ("\n\n", "holds no code"),
        ("code 3 1.09\n", "line 1 is not 'vref_codeN = number'"),
        ("vref_code3 = 1.09 V\n", "line 1 is not"),
        ("vref_code32 = 1.33\n", "code 32 is outside the ladder"),
        ("vref_code3 = 1.09\nvref_code3 = 1.10\n", "line 2: code 3 appears twice"),
        ("vref_code3 = nan\n", "code 3 is nan"),
    ],
)
def test_record_bad_text(text, message):
    with pytest.raises(TrimError, match=message):
        read_record(text)


def test_command_record():
    env = {**os.environ, "SIGNOFF_DIR": str(CASES)}
    result = command(env, "--record", "ladder_reversed.txt")
    assert result.returncode == 0, result.stderr
    report = {name.strip(): float(value) for name, value in (line.split("=") for line in result.stdout.splitlines())}
    assert report == pytest.approx(RISING, abs=1e-6)


@pytest.mark.parametrize("name, message", [("ladder_garbled.txt", "not a number"), ("nothing.txt", "No such file")])
def test_command_record_fails(name, message):
    result = command({**os.environ, "SIGNOFF_DIR": str(CASES)}, "--record", name)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_command_record_without_folder():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = command(env, "--record", "ladder_rising.txt")
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr


# LOG PARSING

def test_parse_one_line():
    assert parse("No. of Data Rows : 1\nvref_v = 1.2035928144e+00\n", 0, "code 20") == 1.2035928144


@pytest.mark.parametrize(
    "log, returncode, message",
    [
        ("", 0, "0 vref_v lines"),
        ("vref_v = 1.2\nvref_v = 1.21\n", 0, "2 vref_v lines"),
        ("vref_v = none\n", 0, "not a number"),
        ("vref_v = nan\n", 0, "vref_v is nan"),
        ("Error: measure  vref_v  when(WHEN) : out of interval\nvref_v = 1.2\n", 0, "Error: measure"),
        ("vref_v = 1.2\n", 1, "exited with 1"),
    ],
)
def test_parse_failures(log, returncode, message):
    with pytest.raises(TrimError, match=message):
        parse(log, returncode, "code 16")


# DECK

def test_deck_pin_levels(tmp_path):
    header = tmp_path / "header.inc"
    bench = Bench(header, NETLIST, tmp_path, BODY)
    deck = bench.deck(0b10110)
    assert f".include {header}" in deck
    assert "segment level=0 unit=76\n" in deck
    assert "segment level={vdd} unit=152\n" in deck
    assert "segment level={vdd} unit=304\n" in deck
    assert "segment level=0 unit=608\n" in deck
    assert "segment level={vdd} unit=1216\n" in deck
    assert "{trim" not in deck


def test_deck_needs_every_pin(tmp_path):
    body = tmp_path / "body.sp"
    body.write_text(BODY.read_text().replace("{trim4}", "0"))
    with pytest.raises(TrimError, match="no {trim4} placeholder"):
        Bench(tmp_path / "header.inc", NETLIST, tmp_path, body)


# NGSPICE DRIVER

@pytest.fixture
def signoff(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    header = tmp_path / "header.inc"
    header.write_text(".temp 27\n.param vdd=3.0\n.option seed=1\n")
    run = tmp_path / "run"
    return {
        **os.environ,
        "SIGNOFF_HEADER": str(header),
        "SIGNOFF_NETLIST": str(NETLIST),
        "SIGNOFF_DIR": str(run),
        "SIGNOFF_CORNER": "typical",
        "SIGNOFF_VDD": "3.0",
        "SIGNOFF_TEMP": "27",
        "SIGNOFF_SEED": "1",
    }


def command(env, *args):
    return subprocess.run([sys.executable, "-m", "cuarzo.trim", *map(str, args)], cwd=ROOT, env=env, capture_output=True, text=True)


def test_bench_simulates_divider(signoff):
    bench = Bench(signoff["SIGNOFF_HEADER"], NETLIST, signoff["SIGNOFF_DIR"], BODY)
    for code in (0, 1, 16, 31):
        assert bench.simulate(code) == pytest.approx(divider(code), abs=1e-9)
    spiceinit = Path(signoff["SIGNOFF_DIR"], ".spiceinit").read_text()
    assert spiceinit.startswith("set num_threads=1\n")


def test_command_search(signoff):
    result = command(signoff, "--body", BODY)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [f"vref_v = {3 * (5180 + 20 * 76) / (10e3 + 5180 + 20 * 76):.6f}", "code = 20"]
    simulated = sorted(int(path.stem.removeprefix("trim_code")) for path in Path(signoff["SIGNOFF_DIR"]).glob("trim_code*.sp"))
    assert simulated == [16, 18, 19, 20, 21]


def test_command_all(signoff):
    result = command(signoff, "--all", "--body", BODY)
    assert result.returncode == 0, result.stderr
    report = {name.strip(): float(value) for name, value in (line.split("=") for line in result.stdout.splitlines())}
    steps = [(divider(code + 1) - divider(code)) / 1.2 * 100 for code in range(31)]
    assert report == pytest.approx(
        {
            "step_min_pct": min(steps),
            "step_max_pct": max(steps),
            "vref_code0_v": divider(0),
            "vref_code31_v": divider(31),
            "monotonic": 1,
        },
        abs=1e-6,
    )
    assert min(steps) == pytest.approx(steps[-1]) and max(steps) == pytest.approx(steps[0])


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("print vref_v", "print vref_v\nprint vref_v", "2 vref_v lines"),
        ("print vref_v", "echo vref_v = none", "not a number"),
        ("print vref_v", "echo done", "0 vref_v lines"),
        ("print vref_v", "meas op vref_v find v(nosuch)\nprint vref_v", "rror"),
        ("rtop vdd vref 10k", "rtop vdd vref", "not a valid resistor instance line"),
        pytest.param(
            "unit=608",
            "unit=608 nosuch=1",
            "nosuch",
            marks=pytest.mark.xfail(strict=True, reason="ngspice 45 accepts an unknown subcircuit parameter without a word, so the driver cannot see it"),
        ),
    ],
)
def test_command_fails(signoff, tmp_path, old, new, message):
    body = tmp_path / "body.sp"
    body.write_text(BODY.read_text().replace(old, new))
    result = command(signoff, "--body", body)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_command_without_ngspice(signoff, tmp_path):
    result = command({**signoff, "PATH": str(tmp_path)}, "--body", BODY)
    assert result.returncode != 0
    assert "cannot start ngspice" in result.stderr


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"])
def test_command_without_environment(signoff, name):
    env = {key: value for key, value in signoff.items() if key != name}
    result = command(env, "--body", BODY)
    assert result.returncode != 0
    assert f"{name} is not set" in result.stderr


def test_command_with_missing_header(signoff, tmp_path):
    result = command({**signoff, "SIGNOFF_HEADER": str(tmp_path / "nothing.inc")}, "--body", BODY)
    assert result.returncode != 0

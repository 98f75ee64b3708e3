from pathlib import Path

import numpy as np
import pytest

from cuarzo import datasheet
from cuarzo.datasheet import (
    MODEL,
    TRANSISTORS,
    DatasheetError,
    Run,
    characteristics,
    characteristics_rst,
    read_ladder,
    read_model_trimmed,
    read_model_vref,
    read_psrr,
    read_specs,
    read_values,
    read_wave,
    supply_label,
    typical_value,
)

CASES = Path(__file__).resolve().parent / "cases"


# MODEL BENCH FILES

def test_model_trimmed():
    temps, parts = read_model_trimmed(CASES / "datasheet_model_trimmed.txt")
    assert temps.tolist() == [-40, 27, 125]
    assert parts.shape == (3, 4)
    assert parts[:, 0].tolist() == [1.1990, 1.2001, 1.2011]
    assert parts[:, 3].tolist() == [1.2012, 1.2002, 1.1989]


def test_model_vref():
    temps, transistors, model = read_model_vref(CASES / "datasheet_model_vref.txt")
    assert temps.tolist() == [-40, 27, 125]
    assert transistors.tolist() == [1.19800, 1.19950, 1.20100]
    assert model.tolist() == [1.19850, 1.19940, 1.20020]


@pytest.mark.parametrize(
    "reader, name, message",
    [
        (read_model_trimmed, "datasheet_model_trimmed_ragged.txt", ":3: 3 columns, expected 4"),
        (read_model_trimmed, "datasheet_model_trimmed_temps.txt", "a temperature column and no part"),
        (read_model_trimmed, "datasheet_missing.txt", "No such file"),
        (read_model_vref, "datasheet_model_vref_garbled.txt", ":3: not a row of numbers"),
        (read_model_vref, "datasheet_model_vref_nan.txt", "non-finite"),
        (read_model_vref, "datasheet_model_vref_repeated.txt", "repeats a value of its first column"),
        (read_model_vref, "datasheet_model_vref_empty.txt", "no data"),
        (read_model_vref, "datasheet_model_trimmed.txt", ":2: 5 columns, expected 3"),
    ],
)
def test_model_files_refused(reader, name, message):
    with pytest.raises((DatasheetError, OSError), match=message):
        reader(CASES / name)


# BENCH CURVES

def test_wave():
    times, vdd, vref = read_wave(CASES / "datasheet_wave.txt")
    assert times.tolist() == [0, 5e-6, 10e-6, 20e-6]
    assert vdd[-1] == 3.0
    assert vref[-1] == 1.1995


def test_wave_with_skewed_time():
    with pytest.raises(DatasheetError, match="two time columns differ"):
        read_wave(CASES / "datasheet_wave_skewed.txt")


def test_psrr_curve_sorted():
    freqs, values = read_psrr(CASES / "noise_flicker_down.txt")
    assert np.all(np.diff(freqs) > 0)
    assert freqs[0] == 10 and freqs[-1] == 1e5


def test_ladder_reuses_the_trim_reader():
    assert read_ladder(CASES / "ladder_rising.txt").shape == (32,)
    with pytest.raises(DatasheetError, match="lacks codes"):
        read_ladder(CASES / "ladder_missing.txt")


def test_run_folders(tmp_path):
    for name in ["typical", "typical_vdd_2.4", "typical_vdd_3.6", "typical_sample_1", "fast_hot"]:
        (tmp_path / name).mkdir()
    run = Run("psrr", ("typical", "slow_cold"), "signoff sim", "2026-01-01", tmp_path)
    assert [path.name for path in run.folders("typical")] == ["typical", "typical_vdd_2.4", "typical_vdd_3.6"]
    assert [supply_label(path) for path in run.folders("typical")] == ["", ", 2.4 V", ", 3.6 V"]
    with pytest.raises(DatasheetError, match="no run at slow_cold"):
        run.folders("slow_cold")


# CHARACTERISTICS

def test_specs_follow_the_include():
    specs = read_specs()
    assert specs["tempco"]["figure"] == "tempco.tc_ppm"  # locked limits
    assert specs["ladder_code0"]["figure"] == "ladder.vref_code0_v"  # own rows
    assert specs["model_agreement"]["figure"].startswith("model.")


def test_characteristics():
    table = {line["row"]: line for line in characteristics(read_values(CASES / "datasheet_values.csv"), read_specs())}

    function = table["function"]
    assert (function["min"], function["typ"], function["max"], function["count"]) == (1.1995, 1.1995, 1.2018, 3)
    assert function["source"] == TRANSISTORS

    # two supplies at typical, and the lower rejection is the one judged
    assert table["psrr"]["typ"] == 48.96378
    assert (table["psrr"]["min"], table["psrr"]["max"]) == (44.2, 55.6)

    # seeds at typical give their mean
    assert table["vref_untrimmed"]["typ"] == pytest.approx((1.2016 + 1.2064 + 1.1776) / 3, rel=1e-12)
    assert (table["vref_untrimmed"]["min"], table["vref_untrimmed"]["max"], table["vref_untrimmed"]["count"]) == (1.1776, 1.2223, 4)

    assert table["supply_current"]["typ"] == 3.5
    assert table["tempco"]["typ"] is None  # no value at typical
    assert table["tempco"]["max"] == 38.6

    assert table["model_agreement"]["source"] == MODEL
    assert table["model_agreement"]["typ"] == 0.8
    assert table["trimmed_yield"]["source"] == MODEL
    assert table["trimmed_yield"]["count"] == 0
    assert table["trimmed_yield"]["typ"] is None


@pytest.mark.parametrize(
    "bounds, values, expected",
    [
        ({"min": 40}, [48.0, 52.0], 48.0),
        ({"max": 60}, [48.0, 52.0], 52.0),
        ({"min": 1.0, "max": 1.4}, [1.25, 1.12], 1.12),
        ({"min": 1.0, "max": 1.4}, [1.25, 1.18], 1.25),
    ],
)
def test_typical_over_supplies(bounds, values, expected):
    where = ["typical vdd=2.4", "typical vdd=3.6"]
    assert typical_value({"name": "row", **bounds}, [*zip(where, values), ("fast_hot vdd=2.4", 0.0)]) == expected


def test_typical_refused():
    with pytest.raises(DatasheetError, match="mixes seeds"):
        typical_value({"name": "row", "min": 1}, [("typical sample 1", 1.0), ("typical vdd=2.4", 2.0)])
    with pytest.raises(DatasheetError, match="no bound"):
        typical_value({"name": "row"}, [("typical vdd=2.4", 1.0), ("typical vdd=3.6", 2.0)])


def test_characteristics_rst():
    table = characteristics(read_values(CASES / "datasheet_values.csv"), read_specs())
    text = characteristics_rst(table, Path("build/signoff/cuarzo_ref"), "2026-01-01")
    lines = text.splitlines()
    assert lines[0].startswith(".. Generated by cuarzo/datasheet.py")
    assert "build/signoff/cuarzo_ref" in lines[0]
    assert "   * - model_agreement" in lines
    block = lines[lines.index("   * - function") : lines.index("   * - function") + 7]
    assert block[2:] == ["     - 1.1995", "     - 1.1995", "     - 1.2018", "     - V", f"     - {TRANSISTORS}"]
    block = lines[lines.index("   * - trimmed_yield") : lines.index("   * - trimmed_yield") + 7]
    assert block[2:] == ["     -", "     - not in this run", "     -", "     - %", f"     - {MODEL}"]


@pytest.mark.parametrize(
    "name, message",
    [
        ("datasheet_values_unknown.csv", "row ldo_gain is not in the configuration"),
        ("datasheet_values_unit.csv", "row tempco is in 'ppm', the configuration says 'ppm/C'"),
    ],
)
def test_characteristics_refused(name, message):
    with pytest.raises(DatasheetError, match=message):
        characteristics(read_values(CASES / name), read_specs())


@pytest.mark.parametrize(
    "name, message",
    [
        ("datasheet_values_header.csv", "expected row,where,value,unit,netlist"),
        ("datasheet_values_garbled.csv", ":3: value 'n/a' is not a number"),
        ("datasheet_values_nan.csv", ":2: value is nan"),
        ("datasheet_values_empty.csv", "no rows"),
        ("datasheet_missing.csv", "No such file"),
    ],
)
def test_values_refused(name, message):
    with pytest.raises((DatasheetError, OSError), match=message):
        read_values(CASES / name)


# A MISSING BENCH

def test_missing_model_bench_fails_alone(monkeypatch, tmp_path):
    (tmp_path / "typical").mkdir()
    (tmp_path / "slow_cold").mkdir()
    (tmp_path / "fast_hot").mkdir()
    for corner in datasheet.CORNERS:
        (tmp_path / corner / "tempco.txt").write_text("-40 1.199\n27 1.2\n125 1.199\n")

    def simulate(bench, corners=datasheet.CORNERS, jobs=2, samples=None):
        if bench == "model":
            raise DatasheetError("signoff sim model exited with 2: SIGNOFF ERROR: there is no bench model")
        return Run(bench, corners, f"signoff sim {bench}", "2026-01-01", tmp_path)

    plotted = []
    monkeypatch.setattr(datasheet, "simulate", simulate)
    monkeypatch.setattr(datasheet, "plot_tempco", lambda curves, path: plotted.append(sorted(curves)))
    with pytest.raises(SystemExit) as stop:
        datasheet.main(["--only", "model", "tempco"])
    assert "model" in str(stop.value)
    assert "tempco" not in str(stop.value)
    assert plotted == [sorted(datasheet.CORNERS)]

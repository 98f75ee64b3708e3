import math

import pytest

from cuarzo import ramps

OUTPUT = """\
powerup typical ramp=1m: vref_end=1.1995, settle_time=0.00053576, peak=1.2079, vref_v=1.1995, settle_us=535.76, idd_ua=3.5379, inject_na=1.4725e-07, vce_min_v=0.59816, peak_v=1.2079, overshoot_pct=0.70598
powerup slow_cold ramp=1m: ngspice: Error: argument out of range for divide; see build/ramps/ramp_1m/spec/powerup/slow_cold_ramp_1m/run.log
powerup fast_hot ramp=1m: vref_end=1.2017, vref_v=1.2017, settle_us=nan, inject_na=0.00043479, peak_v=1.2, overshoot_pct=0.1
powerup typical ramp=10m: vref_end=1.1995, vref_v=1.1995, settle_us=5356.4, inject_na=1.4725e-07, peak_v=1.1998, overshoot_pct=0.025345
row startup, missed on the schematic: 868.197 us (at most 200) at slow_hot_low ramp=1m; 2 values from 535.76 to 868.2, 2 outside
"""

CODES = """\
powerup typical code=31.0 ramp=1m: vref_v=1.3281, settle_us=612.5, inject_na=1.4e-07, peak_v=1.3301, overshoot_pct=0.15
powerup slow_cold code=31.0 ramp=1m: vref_v=1.3295, settle_us=955.1, inject_na=1.4e-11, peak_v=1.4625, overshoot_pct=10.0
powerup typical code=0.0 ramp=1m: vref_v=1.0652, settle_us=604.2, inject_na=1.4e-07, peak_v=1.0660, overshoot_pct=0.075
powerup slow_cold code=0.0 ramp=1m: vref_v=1.0660, settle_us=970.3, inject_na=1.4e-11, peak_v=1.0670, overshoot_pct=0.094
powerup typical code=16.0 ramp=1m route=10p: vref_v=1.1995, settle_us=650.0, inject_na=1.4e-07, peak_v=1.2011, overshoot_pct=0.13
"""


def test_parse_reads_one_case():
    found, failures = ramps.parse(OUTPUT, "ramp=1m")
    assert found["typical"]["peak_v"] == 1.2079
    assert found["typical"]["inject_na"] == 1.4725e-07
    assert "10m" not in str(found)
    assert list(failures) == ["slow_cold"] and "argument out of range" in failures["slow_cold"]


def test_parse_matches_every_setting_in_any_order():
    found, _ = ramps.parse(CODES, "ramp=1m code=31")
    assert found["typical"]["vref_v"] == 1.3281
    assert found["slow_cold"]["peak_v"] == 1.4625
    found, _ = ramps.parse(CODES, "ramp=1m code=0")
    assert found["typical"]["vref_v"] == 1.0652
    assert ramps.parse(CODES, "ramp=1m code=16") == ({}, {})
    found, _ = ramps.parse(CODES, "ramp=1m code=16 route=10p")
    assert found["typical"]["overshoot_pct"] == 0.13
    assert ramps.parse(CODES, "ramp=1m code=16 route=1p") == ({}, {})
    assert ramps.parse(CODES, "ramp=10m code=31") == ({}, {})


def test_values_read_with_spice_suffixes():
    assert ramps.value("10p") == pytest.approx(1e-11)
    assert ramps.value("1meg") == pytest.approx(1e6)
    assert ramps.value("1m") == pytest.approx(1e-3)
    assert ramps.value("0.0") == ramps.value("0") == 0
    assert ramps.value("1.0") != ramps.value("1m")
    assert ramps.value("fast") == "fast"


def test_nan_and_absent_figures_are_missing():
    found, _ = ramps.parse(OUTPUT, "ramp=1m")
    assert ramps.missing(found["typical"]) == []
    assert ramps.missing(found["fast_hot"]) == ["settle_us"]
    assert ramps.missing({}) == ramps.FIGURES
    assert math.isnan(found["fast_hot"]["settle_us"])


def test_table_marks_every_gap():
    results = {"ramp=1m": ramps.parse(OUTPUT, "ramp=1m"), "ramp=10m": ramps.parse(OUTPUT, "ramp=10m")}
    lines, problems = ramps.table(results, ["ramp=1m", "ramp=10m"], ["typical", "slow_cold", "fast_hot"])
    assert len(lines) == 1 + 6
    rows = {tuple(line.split()[:2]): line.split()[2:] for line in lines[1:]}
    assert rows[("ramp=1m", "typical")] == ["1.1995", "1.2079", "0.70598", "535.76", "1.4725e-07"]
    assert rows[("ramp=1m", "slow_cold")] == ["FAIL"] * 5
    assert rows[("ramp=1m", "fast_hot")][3] == "FAIL"
    assert rows[("ramp=10m", "slow_cold")] == ["FAIL"] * 5
    assert [problem.split(":")[0] for problem in problems] == [
        "ramp=1m slow_cold", "ramp=1m fast_hot", "ramp=10m slow_cold", "ramp=10m fast_hot",
    ]


def test_overshoot_over_five_percent_is_a_failure_and_stays_in_the_table():
    cases = ["ramp=1m code=31", "ramp=1m code=0"]
    results = {case: ramps.parse(CODES, case) for case in cases}
    lines, problems = ramps.table(results, cases, ["typical", "slow_cold"])
    assert len(lines) == 1 + 4
    assert "1.4625" in lines[2] and "10" in lines[2].split()
    assert problems == ["ramp=1m code=31 slow_cold: overshoot 10% over 5%"]
    _, problems = ramps.table(results, cases[::-1], ["slow_cold", "typical"])
    assert problems == ["ramp=1m code=31 slow_cold: overshoot 10% over 5%"]


def test_cases_cover_every_event_at_three_codes_and_the_routed_pin():
    assert len(ramps.CASES) == len(ramps.EVENTS) * 4
    for event in ramps.EVENTS:
        for load in ["code=0", "code=16", "code=31", "code=16 route=10p"]:
            assert f"{event} {load}" in ramps.CASES
    assert ramps.folder("ramp=1m code=16 route=10p") == "ramp_1m_code_16_route_10p"


def test_table_mode_without_logs_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(ramps, "BUILD", tmp_path)
    with pytest.raises(SystemExit) as stop:
        ramps.main(["--table", "--cases", "ramp=1u code=0", "--corners", "typical"])
    assert stop.value.code == 1
    assert "FAIL" in capsys.readouterr().out

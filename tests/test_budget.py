import numpy as np
import pytest

from cuarzo.budget import SEEDS, BudgetError, seed_sigma


def values(path, rows):
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},V,schematic" for row, where, value in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def seeds(corner, volts):
    return [("vref_untrimmed", f"{corner} sample {number}", value) for number, value in enumerate(volts, 1)]


def test_sigma_of_the_seeds(tmp_path):
    volts = 1.2 + 0.006 * np.linspace(-1, 1, SEEDS)
    rows = seeds("typical", volts) + seeds("fast_hot", volts * 2) + [("vref_untrimmed", "typical", 1.19), ("function", "typical sample 1", 9.0)]
    expected = 100 * volts.std(ddof=1) / volts.mean()
    assert seed_sigma(values(tmp_path / "values.csv", rows), "typical") == pytest.approx(expected, rel=1e-9)


def test_too_few_seeds(tmp_path):
    rows = seeds("typical", [1.2] * (SEEDS - 1))
    with pytest.raises(BudgetError, match="29 seeds"):
        seed_sigma(values(tmp_path / "values.csv", rows), "typical")


def test_garbled_value(tmp_path):
    rows = seeds("typical", [1.2] * (SEEDS - 1)) + [("vref_untrimmed", f"typical sample {SEEDS}", "1.2x")]
    with pytest.raises(BudgetError, match="1.2x"):
        seed_sigma(values(tmp_path / "values.csv", rows), "typical")

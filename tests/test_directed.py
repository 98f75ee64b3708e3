import math

import numpy as np
import pytest

from cuarzo import directed


def test_figures_reads_only_named_values():
    text = "vref_v = 1.19984\nsettle_us=43.4\nError: measure failed\nnoise = n/a\n  offset_mv = -0.027  \n"
    assert directed.figures(text) == {"vref_v": 1.19984, "settle_us": 43.4, "offset_mv": -0.027}


def test_skew_for_inverts_a_known_curve():
    skews = np.linspace(-0.3, 0.3, 13)
    offsets_mv = np.sort(-42.0 * np.log1p(skews))
    calibration = (skews[::-1], offsets_mv, 0.0)
    for target in (5.0, -5.0, 1.0):
        skew = directed.skew_for(calibration, target)
        assert -42.0 * math.log1p(skew) == pytest.approx(target, rel=0.02)
    assert directed.skew_for(calibration, 5.0) < 0 < directed.skew_for(calibration, -5.0)


def test_skew_for_refuses_an_offset_outside_the_grid():
    calibration = (np.array([0.1, 0.0, -0.1]), np.array([-4.0, 0.0, 4.4]), 0.0)
    with pytest.raises(directed.RunError):
        directed.skew_for(calibration, 5.0)


def test_offset_gain_sign_and_order():
    plus = {"offset_mv": 4.9, "vref_end_v": 1.1862}
    minus = {"offset_mv": -5.1, "vref_end_v": 1.2136}
    assert directed.offset_gain(plus, minus) == pytest.approx(2.74)
    assert directed.offset_gain(minus, plus) == pytest.approx(2.74)


def test_offset_gain_needs_two_offsets():
    run = {"offset_mv": 1.0, "vref_end_v": 1.2}
    with pytest.raises(directed.RunError):
        directed.offset_gain(run, dict(run))


def test_skewed_amplifier_scales_one_width(tmp_path):
    directed.skewed_amplifier(tmp_path, directed.ROOT)
    original = (directed.ROOT / "cells" / "bgr_amp.spice").read_text().splitlines()
    copy = (tmp_path / "amp_skewed.spice").read_text().splitlines()
    changed = [(before, after) for before, after in zip(original, copy) if before != after]
    assert len(original) == len(copy) and len(changed) == 1
    assert changed[0][1].startswith("XM1 ") and "w={24e-6*(1+amp_skew)}" in changed[0][1]

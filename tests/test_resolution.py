import math

import numpy as np
import pytest
from scipy.stats import chi2

from tsensor.model import decimator as dec
from tsensor.model.decimator import FAST, HIGH_RESOLUTION
from tsensor.product import resolution

MODES = [FAST, HIGH_RESOLUTION]
TEMPS = np.arange(-40.0, 125.1, 5.0)
SENSITIVITY = 915.0  # C per unit of mu
COUNT = 200


def noise_gain(mode):
    """rms of the sinc2 output for unit white noise a cycle, from the triangle's closed form."""
    h = dec.CYCLES[mode] // 2
    squares = (h - 1) * h * (2 * h - 1) / 3 + h * h
    return math.sqrt(squares) / (h * h)


def decimated(mode, mu, sigma, count=COUNT, seed=7):
    """mu of each conversion of an ideal decimator fed mu plus white noise of sigma a cycle."""
    rng = np.random.default_rng(seed)
    weights = dec.weights(dec.CYCLES[mode])
    inputs = mu + sigma * rng.standard_normal((count, weights.size))
    return inputs @ weights / weights.sum()


def codes_of(mode, ratios):
    step = 1 << dec.SHIFT[mode]
    return np.round(np.asarray(ratios) * dec.FULL_SCALE / step).astype(np.int64) * step


# COUNT OF CONVERSIONS
def test_minimum_count_holds_the_rms_to_ten_percent():
    count = resolution.MINIMUM_CONVERSIONS
    assert count == 193
    dof = count - 1
    assert math.sqrt(chi2.ppf(0.025, dof) / dof) >= 0.9
    assert math.sqrt(chi2.ppf(0.975, dof) / dof) <= 1.1
    low, high = resolution.spread_bounds(count - 1)
    assert low < 0.9 or high > 1.1


def test_bench_count_is_enough():
    assert COUNT >= resolution.MINIMUM_CONVERSIONS


# KNOWN ANSWERS
@pytest.mark.parametrize("mode", MODES)
def test_white_noise_through_the_decimator(mode):
    # 0.05 C at 915 C per unit of mu is 5.5e-5 of output rms.
    target = 5.5e-5
    sigma = target / noise_gain(mode)
    ratios = decimated(mode, 0.36, sigma)
    assert resolution.rms_c(ratios, SENSITIVITY) == pytest.approx(SENSITIVITY * target, rel=0.1)


@pytest.mark.parametrize("mode", MODES)
def test_codes_give_the_same_answer(mode):
    # 0.3 C of output rms, five fast code steps, so the codes' rounding adds under 1 %.
    target = 0.3 / SENSITIVITY
    ratios = decimated(mode, 0.36, target / noise_gain(mode))
    codes = codes_of(mode, ratios)
    from_codes = resolution.rms_c(resolution.ratios_from_codes(codes, mode), SENSITIVITY)
    assert from_codes == pytest.approx(0.3, rel=0.1)
    assert from_codes == pytest.approx(resolution.rms_c(ratios, SENSITIVITY), rel=0.01)


def test_noise_gains_of_the_two_modes():
    # sqrt(2 / (3 h)) to within the 1 / h of the triangle's corner
    assert noise_gain(FAST) == pytest.approx(math.sqrt(2 / (3 * 128)), rel=0.01)
    assert noise_gain(HIGH_RESOLUTION) == pytest.approx(math.sqrt(2 / (3 * 512)), rel=0.01)
    for mode in MODES:
        assert resolution.noise_gain(mode) == pytest.approx(noise_gain(mode), rel=1e-12)
    assert resolution.noise_gain(HIGH_RESOLUTION) == pytest.approx(noise_gain(FAST) / 2, rel=0.01)


def test_doubled_noise_doubles_the_answer():
    sigma = 1e-3
    single = resolution.rms_c(decimated(FAST, 0.3, sigma), SENSITIVITY)
    double = resolution.rms_c(decimated(FAST, 0.3, 2 * sigma), SENSITIVITY)
    assert double == pytest.approx(2 * single, rel=1e-9)
    assert single == pytest.approx(SENSITIVITY * sigma * noise_gain(FAST), rel=0.1)


def test_answer_scales_with_the_sensitivity():
    ratios = decimated(HIGH_RESOLUTION, 0.3, 1e-3)
    assert resolution.rms_c(ratios, 2 * SENSITIVITY) == pytest.approx(
        2 * resolution.rms_c(ratios, SENSITIVITY), rel=1e-12)


def test_offset_does_not_count():
    ratios = decimated(FAST, 0.3, 1e-3)
    assert resolution.rms_c(ratios + 0.1, SENSITIVITY) == pytest.approx(
        resolution.rms_c(ratios, SENSITIVITY), rel=1e-9)


# CODES
def test_codes_are_mu_times_two_to_the_eighteen():
    assert resolution.ratios_from_codes([2 ** 17, 2 ** 16], HIGH_RESOLUTION) == pytest.approx([0.5, 0.25])
    assert resolution.ratios_from_codes([2 ** 17, 96 * 16], FAST) == pytest.approx([0.5, 96 * 16 / 2 ** 18])


@pytest.mark.parametrize("codes, words", [
    ([2 ** 17, 2 ** 17 + 8], "multiple of 16"),
    ([-16, 32], "whole numbers"),
    ([2 ** 19, 32], "whole numbers"),
    ([16.5, 32], "whole numbers"),
])
def test_garbled_fast_codes_fail(codes, words):
    with pytest.raises(resolution.ResolutionError, match=words):
        resolution.ratios_from_codes(codes, FAST)


def test_unknown_mode_fails():
    with pytest.raises(ValueError, match="unknown mode"):
        resolution.ratios_from_codes([16, 32], 2)


# SENSITIVITY
def test_sensitivity_of_a_linear_front_end():
    mu = 0.26 + (TEMPS + 40) / SENSITIVITY
    assert resolution.sensitivity(TEMPS, mu) == pytest.approx(SENSITIVITY, rel=1e-12)


def test_sensitivity_is_the_trim_line_of_a_curved_front_end():
    # The curvature vanishes at 25 C and 105 C, so the line through them keeps the linear slope.
    mu = 0.26 + (TEMPS + 40) / SENSITIVITY + 1e-7 * (TEMPS - 25) * (TEMPS - 105)
    assert resolution.sensitivity(TEMPS, mu) == pytest.approx(SENSITIVITY, rel=1e-12)


def test_swapped_sign_is_caught():
    falling = 0.44 - (TEMPS + 40) / SENSITIVITY
    with pytest.raises(resolution.ResolutionError, match="not positive"):
        resolution.sensitivity(TEMPS, falling)
    with pytest.raises(resolution.ResolutionError, match="not positive"):
        resolution.rms_c(decimated(FAST, 0.3, 1e-3), -SENSITIVITY)


def test_sensitivity_without_a_trim_point_fails():
    keep = TEMPS != 105.0
    with pytest.raises(resolution.ResolutionError, match="105"):
        resolution.sensitivity(TEMPS[keep], 0.26 + (TEMPS[keep] + 40) / SENSITIVITY)


# GARBLED INPUT
@pytest.mark.parametrize("value", [0.0, -1.0, math.nan, math.inf, "fast", None])
def test_bad_sensitivity_fails(value):
    with pytest.raises(resolution.ResolutionError, match="sensitivity"):
        resolution.rms_c(decimated(FAST, 0.3, 1e-3), value)


def test_nan_in_the_record_fails():
    ratios = decimated(FAST, 0.3, 1e-3)
    ratios[17] = math.nan
    with pytest.raises(resolution.ResolutionError, match="conversion 17 is nan"):
        resolution.rms_c(ratios, SENSITIVITY)


def test_too_few_conversions_fail():
    ratios = decimated(FAST, 0.3, 1e-3, count=resolution.MINIMUM_CONVERSIONS - 1)
    with pytest.raises(resolution.ResolutionError, match="too few"):
        resolution.rms_c(ratios, SENSITIVITY)
    enough = decimated(FAST, 0.3, 1e-3, count=resolution.MINIMUM_CONVERSIONS)
    assert resolution.rms_c(enough, SENSITIVITY) > 0


def test_empty_record_fails():
    with pytest.raises(resolution.ResolutionError, match="empty"):
        resolution.rms_c([], SENSITIVITY)


@pytest.mark.parametrize("record", [["0.3", "x"] * 100, [[0.3, 0.31]] * 100, None])
def test_unreadable_record_fails(record):
    with pytest.raises(resolution.ResolutionError):
        resolution.rms_c(record, SENSITIVITY)


def test_record_without_noise_fails():
    with pytest.raises(resolution.ResolutionError, match="no noise"):
        resolution.rms_c(np.full(COUNT, 0.3), SENSITIVITY)

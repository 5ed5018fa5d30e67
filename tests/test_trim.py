import numpy as np
import pytest

from tsensor.product import trim

TEMPS = np.arange(-40.0, 125.1, 5.0)


def linear_mu(temps, mu0=0.2, gain=1.1e-3):
    return mu0 + gain * (np.asarray(temps) + 40.0)


def test_line_of_a_linear_record():
    mu = linear_mu(TEMPS)
    line = trim.fit(TEMPS, mu)
    # T = (mu - 0.2) / 1.1e-3 - 40
    assert line.slope == pytest.approx(1 / 1.1e-3, rel=1e-12)
    assert line.offset == pytest.approx(-0.2 / 1.1e-3 - 40, rel=1e-12)
    assert np.max(np.abs(trim.errors(line, TEMPS, mu))) < 1e-9
    assert trim.worst_error(line, TEMPS, mu) < 1e-9


def test_points_are_paired_with_their_own_mu():
    # The slope is positive: a fit that swapped the trim points would give
    # (25 - 105) / (mu105 - mu25) and a negative slope.
    mu = linear_mu(TEMPS)
    line = trim.fit(TEMPS, mu)
    assert line.slope > 0
    assert line.temperature(mu[TEMPS == 25.0])[0] == pytest.approx(25.0, abs=1e-9)
    assert line.temperature(mu[TEMPS == 105.0])[0] == pytest.approx(105.0, abs=1e-9)


def test_order_of_the_trim_points_does_not_matter():
    mu = linear_mu(TEMPS)
    forward = trim.fit(TEMPS, mu, (25.0, 105.0))
    backward = trim.fit(TEMPS, mu, (105.0, 25.0))
    assert backward.slope == pytest.approx(forward.slope, rel=1e-12)
    assert backward.offset == pytest.approx(forward.offset, rel=1e-12)


def test_curved_record_leaves_its_known_residual():
    # mu = a + b T + c (T - 25)(T - 105) meets the line a + b T at both trim points,
    # so the trimmed error is c (T - 25)(T - 105) / b: at -40 C that is
    # 1e-7 * (-65) * (-145) / 1e-3 = 0.9425 C, at 65 C 1e-7 * 40 * (-40) / 1e-3 = -0.16 C,
    # at 125 C 1e-7 * 100 * 20 / 1e-3 = 0.2 C.
    a, b, c = 0.3, 1e-3, 1e-7
    mu = a + b * TEMPS + c * (TEMPS - 25) * (TEMPS - 105)
    line = trim.fit(TEMPS, mu)
    error = trim.errors(line, TEMPS, mu)
    assert error[TEMPS == -40.0][0] == pytest.approx(0.9425, abs=1e-6)
    assert error[TEMPS == 65.0][0] == pytest.approx(-0.16, abs=1e-6)
    assert error[TEMPS == 125.0][0] == pytest.approx(0.2, abs=1e-6)
    assert trim.worst_error(line, TEMPS, mu) == pytest.approx(0.9425, abs=1e-6)


def test_doubled_slope_is_caught():
    # A line fitted on a record whose mu moves half as fast must be twice as steep.
    mu = linear_mu(TEMPS)
    half = linear_mu(TEMPS, gain=0.55e-3)
    assert trim.fit(TEMPS, half).slope == pytest.approx(2 * trim.fit(TEMPS, mu).slope, rel=1e-12)
    # Judged against the flatter record's line, the steeper record reads 2 (T + 40) - 40,
    # an error of T + 40.
    error = trim.errors(trim.fit(TEMPS, half), TEMPS, mu)
    assert error[TEMPS == 125.0][0] == pytest.approx(165.0, abs=1e-9)
    assert error[TEMPS == -40.0][0] == pytest.approx(0.0, abs=1e-9)


def test_worst_error_takes_the_largest_magnitude_in_either_order():
    temps = np.array([25.0, 60.0, 105.0, 125.0])
    line = trim.Line(1000.0, 0.0)
    large_negative = np.array([0.025, 0.0595, 0.105, 0.1253])  # errors 0, -0.5, 0, +0.3
    large_positive = np.array([0.025, 0.0603, 0.105, 0.1245])  # errors 0, +0.3, 0, -0.5
    assert trim.worst_error(line, temps, large_negative) == pytest.approx(0.5, abs=1e-9)
    assert trim.worst_error(line, temps, large_positive) == pytest.approx(0.5, abs=1e-9)


def test_not_a_number_is_refused():
    mu = linear_mu(TEMPS)
    mu[3] = np.nan
    with pytest.raises(trim.TrimError, match="not a finite number"):
        trim.fit(TEMPS, mu)
    temps = TEMPS.copy()
    temps[0] = np.nan
    with pytest.raises(trim.TrimError, match="not a finite number"):
        trim.fit(temps, linear_mu(TEMPS))
    line = trim.fit(TEMPS, linear_mu(TEMPS))
    with pytest.raises(trim.TrimError, match="not a finite number"):
        trim.errors(line, TEMPS, mu)


def test_missing_trim_point_is_refused():
    keep = TEMPS != 105.0
    with pytest.raises(trim.TrimError, match="no point at the trim temperature 105 C"):
        trim.fit(TEMPS[keep], linear_mu(TEMPS[keep]))


def test_equal_trim_temperatures_are_refused():
    with pytest.raises(trim.TrimError, match="trim temperatures are equal"):
        trim.fit(TEMPS, linear_mu(TEMPS), (25.0, 25.0))


def test_repeated_trim_point_is_refused():
    temps = np.append(TEMPS, 25.0)
    with pytest.raises(trim.TrimError, match="2 points at the trim temperature 25 C"):
        trim.fit(temps, linear_mu(temps))


def test_flat_record_is_refused():
    with pytest.raises(trim.TrimError, match="no slope"):
        trim.fit(TEMPS, np.full(TEMPS.size, 0.3))


def test_empty_and_truncated_records_are_refused():
    with pytest.raises(trim.TrimError, match="empty"):
        trim.fit([], [])
    with pytest.raises(trim.TrimError, match="truncated"):
        trim.fit(TEMPS, linear_mu(TEMPS)[:-4])
    line = trim.fit(TEMPS, linear_mu(TEMPS))
    with pytest.raises(trim.TrimError, match="truncated"):
        trim.errors(line, TEMPS[:-1], linear_mu(TEMPS))

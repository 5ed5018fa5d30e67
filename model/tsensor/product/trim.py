"""Two-point trim of the bitstream density into temperature."""

from dataclasses import dataclass

import numpy as np

TRIM_POINTS = (25.0, 105.0)

# A trim temperature is found in a record within this distance, so that a
# temperature written by wrdata (25.0000000001) still counts as 25 C.
MATCH_C = 1e-6


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class Line:
    slope: float  # C per unit of mu
    offset: float  # C

    def temperature(self, mu):
        return self.slope * np.asarray(mu, float) + self.offset


def record(temps, mu):
    """Temperatures and mu as two checked float arrays of equal length."""
    temps = np.asarray(temps, float)
    mu = np.asarray(mu, float)
    if temps.ndim != 1 or mu.ndim != 1:
        raise TrimError("a record is two one-dimensional sequences, temperature and mu")
    if temps.size == 0 or mu.size == 0:
        raise TrimError("the record is empty")
    if temps.size != mu.size:
        raise TrimError(f"the record is truncated: {temps.size} temperatures against {mu.size} values of mu")
    if not np.all(np.isfinite(temps)):
        raise TrimError("a temperature in the record is not a finite number")
    if not np.all(np.isfinite(mu)):
        raise TrimError("a value of mu in the record is not a finite number")
    return temps, mu


def point(temps, mu, temp):
    """mu at exactly one temperature of the record."""
    found = np.nonzero(np.abs(temps - temp) <= MATCH_C)[0]
    if len(found) == 0:
        raise TrimError(f"the record has no point at the trim temperature {temp:g} C")
    if len(found) > 1:
        raise TrimError(f"the record has {len(found)} points at the trim temperature {temp:g} C")
    return float(mu[found[0]])


def fit(temps, mu, points=TRIM_POINTS):
    """Straight line T = A mu + B through the record's two trim points."""
    temps, mu = record(temps, mu)
    if len(points) != 2:
        raise TrimError(f"a two-point trim takes two temperatures, not {len(points)}")
    low, high = (float(p) for p in points)
    if not (np.isfinite(low) and np.isfinite(high)):
        raise TrimError("a trim temperature is not a finite number")
    if abs(high - low) <= MATCH_C:
        raise TrimError(f"the two trim temperatures are equal ({low:g} C)")
    mu_low = point(temps, mu, low)
    mu_high = point(temps, mu, high)
    if mu_high == mu_low:
        raise TrimError(f"mu is {mu_low:.6g} at both trim temperatures, so no slope can be formed")
    slope = (high - low) / (mu_high - mu_low)
    return Line(slope, low - slope * mu_low)


def errors(line, temps, mu):
    """Trimmed temperature less the true one, for every point of a record."""
    temps, mu = record(temps, mu)
    if not (np.isfinite(line.slope) and np.isfinite(line.offset)):
        raise TrimError("the trim line is not finite")
    return line.temperature(mu) - temps


def worst_error(line, temps, mu):
    """Largest absolute error of a record against a trim line."""
    return float(np.max(np.abs(errors(line, temps, mu))))

import math

import numpy as np
from scipy.stats import chi2

from ..model import decimator
from . import trim

# The sample rms of n conversions lies within PRECISION of the true rms with probability
# CONFIDENCE, from the chi-square law of (n - 1) s^2 / sigma^2 for normal noise.
PRECISION = 0.10
CONFIDENCE = 0.95


class ResolutionError(ValueError):
    pass


def spread_bounds(count, confidence=CONFIDENCE):
    """Lower and upper bound of s / sigma that n conversions hold with the given probability."""
    if count < 2:
        raise ResolutionError(f"a spread needs at least two conversions, not {count}")
    dof = count - 1
    tail = (1 - confidence) / 2
    return math.sqrt(chi2.ppf(tail, dof) / dof), math.sqrt(chi2.ppf(1 - tail, dof) / dof)


def minimum_count(precision=PRECISION, confidence=CONFIDENCE, limit=100000):
    """Fewest conversions whose sample rms lies within precision of the true rms."""
    if not (0 < precision < 1 and 0 < confidence < 1):
        raise ResolutionError("precision and confidence must lie between 0 and 1")
    for count in range(2, limit + 1):
        low, high = spread_bounds(count, confidence)
        if low >= 1 - precision and high <= 1 + precision:
            return count
    raise ResolutionError(f"no count up to {limit} gives the rms to {precision:.0%}")


MINIMUM_CONVERSIONS = minimum_count()


def _numbers(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ResolutionError(f"{name} cannot be read as numbers: {exc}") from exc
    if array.ndim != 1:
        raise ResolutionError(f"{name} must be one value a conversion, got shape {array.shape}")
    if array.size == 0:
        raise ResolutionError(f"{name}: the record is empty")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise ResolutionError(f"{name}: conversion {bad[0]} is {array[bad[0]]} ({bad.size} such values)")
    return array


def noise_gain(mode):
    """rms of the decimated mu for white noise of unit rms a cycle at the loop's input."""
    weights = decimator.weights(decimator.CYCLES[decimator.check_mode(mode)]).astype(float)
    return math.sqrt(weights @ weights) / weights.sum()


def ratios_from_codes(codes, mode):
    """mu of each conversion from its DOUT code, which holds mu times 2^18 in either mode."""
    decimator.check_mode(mode)
    array = _numbers("codes", codes)
    if np.any(array != np.round(array)) or np.any(array < 0) or np.any(array >= 2 ** decimator.DOUT_BITS):
        raise ResolutionError(f"codes must be whole numbers from 0 to 2^{decimator.DOUT_BITS} - 1")
    step = 1 << decimator.SHIFT[mode]
    if np.any(array % step):
        raise ResolutionError(f"every {decimator.MODE_NAMES[mode]} code must be a multiple of {step}")
    return array / decimator.FULL_SCALE


def sensitivity(temps, mu, points=trim.TRIM_POINTS):
    """C per unit of mu of the two-point trim line through a front end's record."""
    try:
        line = trim.fit(temps, mu, points)
    except trim.TrimError as exc:
        raise ResolutionError(f"sensitivity: {exc}") from exc
    return check_sensitivity(line.slope)


def check_sensitivity(value):
    try:
        value = float(value)
    except (TypeError, ValueError) as exc:
        raise ResolutionError(f"sensitivity {value!r} is not a number") from exc
    if not math.isfinite(value):
        raise ResolutionError(f"sensitivity {value} is not a finite number")
    if value <= 0:
        raise ResolutionError(f"sensitivity {value:.4g} C per unit of mu is not positive; mu must rise with temperature")
    return value


def rms_c(ratios, sensitivity_c, minimum=MINIMUM_CONVERSIONS):
    """rms resolution in C of one mode at one operating point.

    ratios holds mu of every seeded conversion, each started from the state that
    int_reset leaves, so that their spread is the noise's.
    """
    ratios = _numbers("ratios", ratios)
    slope = check_sensitivity(sensitivity_c)
    if ratios.size < minimum:
        raise ResolutionError(f"{ratios.size} conversions are too few; the rms to {PRECISION:.0%} needs {minimum}")
    if np.ptp(ratios) == 0:
        raise ResolutionError(f"all {ratios.size} conversions gave {ratios[0]:.9g}, so the record holds no noise")
    return slope * float(np.std(ratios, ddof=1))

"""Loop gain from a Tian probe, and its gain and phase margins.

The probe is a series voltage source Vi from the driving node y to the
loop node x, and a current source Ii into x. Run 1 drives Vi, run 2 drives
Ii. With Tv = -(v1 + 1)/v1 and Ti = -i2/(1 + i2), where v1 is v(x) in
run 1 and i2 the current of Vi (from y to x) in run 2, the loop gain
follows from 1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti).
"""

import math
import sys

import numpy as np

from . import wrdata

COLUMNS = ["v1", "i1", "v2", "i2", "gain"]


class ProbeError(ValueError):
    pass


def read_probe(path):
    """Frequency and complex probe vectors written by wrdata."""
    try:
        data = wrdata.read(path, COLUMNS, minimum_rows=10, complex_values=True)
    except wrdata.WrdataError as exc:
        raise ProbeError(str(exc)) from exc
    freq = data["scale"]
    if np.any(np.diff(freq) <= 0):
        raise ProbeError(f"{path}: frequencies must rise")
    return {"freq": freq, **{name: data[name] for name in COLUMNS}}


def loop_gain(v1, i1, v2, i2):
    v1, i2 = np.asarray(v1, complex), np.asarray(i2, complex)
    tv = -(v1 + 1) / v1
    ti = -i2 / (1 + i2)
    return 1 / (1 / (1 + tv) + 1 / (1 + ti)) - 1


def margins(freq, loop):
    """Low-frequency gain, unity-gain frequency and phase margin of a loop gain.

    The phase is unwrapped from the lowest frequency, where a loop with
    negative feedback has a phase near zero. The first fall of |T| through
    one is taken, interpolated on a logarithmic frequency axis.
    """
    freq = np.asarray(freq, float)
    loop = np.asarray(loop, complex)
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 45:
        raise ProbeError(f"phase at {freq[0]:g} Hz is {phase[0]:.0f} degrees: the loop is not negative feedback")
    if magnitude[0] <= 1:
        raise ProbeError("loop gain is below one at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise ProbeError("loop gain never falls below one")
    k = below[0]
    fraction = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    log_f = math.log(freq[k - 1]) + fraction * (math.log(freq[k]) - math.log(freq[k - 1]))
    crossing_phase = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return {
        "dc_gain_db": 20 * math.log10(magnitude[0]),
        "unity_hz": math.exp(log_f),
        "pm_deg": 180.0 + crossing_phase,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: loopgain PROBE_FILE", file=sys.stderr)
        return 2
    try:
        probe = read_probe(argv[0])
        result = margins(probe["freq"], loop_gain(probe["v1"], probe["i1"], probe["v2"], probe["i2"]))
        gain = 20 * math.log10(abs(probe["gain"][0]))
    except ProbeError as exc:
        print(f"loopgain: {exc}", file=sys.stderr)
        return 1
    print(f"gain_db = {gain:.3f}")
    print(f"loop_gain_db = {result['dc_gain_db']:.3f}")
    print(f"ugf_mhz = {result['unity_hz'] / 1e6:.4f}")
    print(f"pm_deg = {result['pm_deg']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

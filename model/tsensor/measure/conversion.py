"""Figures of a transistor-level conversion, read from its transient record."""

import numpy as np

from . import waveform

FULL_SCALE = 2 ** 18
CODE_BITS = 19


class ConversionError(ValueError):
    pass


def decode(t, valid, bits, delay=5e-9):
    """Time of the first valid strobe and the code on dout just after it.

    bits holds dout18 down to dout0 as waveforms of logic levels 0 and 1.
    """
    if len(bits) != CODE_BITS:
        raise ConversionError(f"expected {CODE_BITS} dout bits, found {len(bits)}")
    rises = waveform.crossings(t, valid, 0.5, 1)
    if len(rises) == 0:
        raise ConversionError("valid never rose: the conversion did not finish")
    when = rises[0] + delay
    code = 0
    for bit in bits:
        level = waveform.sample(t, bit, [when])[0]
        if 0.1 < level < 0.9:
            raise ConversionError(f"a dout bit sits at {level:.2f} when it is read")
        code = 2 * code + int(level > 0.5)
    return rises[0], code


def cycle_ends(t, p1e, p2e, level):
    """End times of every phase 1 and of the phase 2 before it, cycle by cycle."""
    _, fall1 = waveform.phases(t, p1e, level)
    _, fall2 = waveform.phases(t, p2e, level)
    ends1, ends2 = [], []
    for end in fall1:
        before = fall2[fall2 < end]
        if len(before):
            ends1.append(end)
            ends2.append(before[-1])
    if not ends1:
        raise ConversionError("no phase 1 follows a phase 2")
    return np.array(ends1), np.array(ends2)


def frontend_ratio(vbe1_1, vbe2_1, vbe1_2, vbe2_2, bs, alpha):
    """mu = alpha dVBE / (VBE + alpha dVBE) of the charges the front end delivered.

    The arguments are the diode voltages at the end of each cycle's phase 1
    (suffix 1) and of the phase 2 before it (suffix 2), and bs in that cycle.
    A cycle with bs = 1 moves VBE2 into each half, averaged over the two
    halves' sampling instants; a cycle with bs = 0 moves dVBE, the p half from
    vbe2 in phase 2 to vbe1 in phase 1 and the n half the other way.
    """
    bs = np.asarray(bs, bool)
    arrays = [np.asarray(a, float) for a in (vbe1_1, vbe2_1, vbe1_2, vbe2_2)]
    if any(a.shape != bs.shape for a in arrays):
        raise ConversionError("front-end samples and bs must be equally long")
    vbe1_1, vbe2_1, vbe1_2, vbe2_2 = arrays
    if bs.all() or not bs.any():
        raise ConversionError("bs never changed, so no ratio can be formed")
    vbe = np.mean((vbe2_1[bs] + vbe2_2[bs]) / 2)
    dvbe = np.mean(((vbe2_2 - vbe1_1) + (vbe2_1 - vbe1_2))[~bs] / 2)
    if vbe <= 0 or dvbe <= 0:
        raise ConversionError(f"front end gave VBE {vbe:.4f} V and dVBE {dvbe:.4f} V")
    return alpha * dvbe / (vbe + alpha * dvbe)


def settle_cycles(times, values, start, period, tolerance, tail):
    """Cycles after start until values stay within tolerance of their final level.

    The final level is the mean of the last tail samples.
    """
    times = np.asarray(times, float)
    values = np.asarray(values, float)
    if len(values) < tail + 1:
        raise ConversionError("too few samples to judge settling")
    final = np.mean(values[-tail:])
    outside = np.nonzero(np.abs(values - final) > tolerance)[0]
    if len(outside) and outside[-1] >= len(values) - tail:
        raise ConversionError("the level never settles within the record")
    settled = times[outside[-1] + 1] if len(outside) else times[0]
    return max(0, int(np.ceil((settled - start) / period - 1e-9)))


def plate_margin(t, plate, node, starts, ends, settle=0.1):
    """Lowest plate voltage less its summing node's, in each window after settle of it."""
    starts = np.asarray(starts, float)
    ends = np.asarray(ends, float)
    return waveform.window_min(t, np.asarray(plate) - np.asarray(node), starts + settle * (ends - starts), ends)

"""Difference equations of the sensor's second-order modulator, with its circuit errors."""

import dataclasses
import math
from dataclasses import dataclass

import numpy as np

from . import decimator

BOLTZMANN = 1.380649e-23


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Parameters:
    mode: int                  # decimator.FAST or decimator.HIGH_RESOLUTION
    vdd: float                 # V, swing of the second integrator's feedback plates
    temperature: float         # K
    c_vbe: float               # F, VBE sampling capacitor of a half (C)
    alpha: float               # delta-VBE over VBE sampling capacitance
    c_int1: float              # F, first integrator's integrating capacitor as the differential state sees it
    c_x1: float                # F, first summing node in phase 1, C2 left out
    c_level1: float            # F, first integrator's level shift (CLS)
    gain1: float               # V/V, first opamp at low frequency, output at its integrating level
    settle1: float             # share of a delta-VBE step (bs = 0) left at the end of phase 1
    c_in2: float               # F, second integrator's input capacitor (C1')
    c_int2: float              # F, second integrator's integrating capacitor (C2')
    c_fb2: float               # F, second integrator's feedback capacitor (Cf)
    c_x2: float                # F, second summing node in phase 2, C2' left out
    c_level2: float            # F, second integrator's level shift in reset (CLS + CLB)
    gain2: float               # V/V, second opamp at low frequency, output at its integrating level
    settle2: float             # share of a step left at the end of phase 2
    settle1_vbe: float = 0.0       # share of a VBE step (bs = 1) left at the end of phase 1
    settle1_move: float = 0.0      # share of the first integrator's phase-1 move from its reset level left at the end
    frontend_left: float = 0.0     # share of the delta-VBE kick left on the diodes at the end of phase 1
    charge_p: float = 0.0          # C, charge leaving the p half's floating plate a cycle
    charge_n: float = 0.0          # C, charge leaving the n half's floating plate a cycle
    noise_vbe1: float = 0.0        # V rms, Q1's node as sampled (estimate from .noise)
    noise_vbe2: float = 0.0        # V rms, Q2's node as sampled (estimate from .noise)
    noise_x1: float = 0.0          # V rms, first summing node as sampled (estimate from .noise)
    noise_x2: float = 0.0          # V rms, second summing node as sampled (estimate from .noise)

    def __post_init__(self):
        decimator.check_mode(self.mode)
        for field in dataclasses.fields(self):
            if field.name == "mode":
                continue
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
                raise ModelError(f"{field.name} must be a number, got {value!r}")
            if math.isnan(value):
                raise ModelError(f"{field.name} is not a number")
            if field.name.startswith("charge_"):
                if not math.isfinite(value):
                    raise ModelError(f"{field.name} must be finite")
            elif field.name.startswith("settle"):
                if not math.isfinite(value) or abs(value) >= 1:
                    raise ModelError(f"{field.name} must be between -1 and 1, got {value}")
            elif field.name.startswith("gain"):
                if value <= 0:
                    raise ModelError(f"{field.name} must be positive, got {value}")
            elif not math.isfinite(value) or value < 0:
                raise ModelError(f"{field.name} must be finite and not negative, got {value}")
        for name in ("vdd", "temperature", "c_vbe", "alpha", "c_int1", "c_level1", "c_in2", "c_int2",
                     "c_fb2", "c_level2"):
            if getattr(self, name) <= 0:
                raise ModelError(f"{name} must be positive")
        for name in ("frontend_left",):
            if getattr(self, name) >= 1:
                raise ModelError(f"{name} must be below one, got {getattr(self, name)}")


def ideal(params):
    """The same circuit with infinite gain, full settling, no plate loss and no noise."""
    return dataclasses.replace(params, gain1=math.inf, gain2=math.inf, settle1=0.0, settle1_vbe=0.0, settle2=0.0,
                               settle1_move=0.0, frontend_left=0.0, charge_p=0.0, charge_n=0.0, noise_vbe1=0.0,
                               noise_vbe2=0.0, noise_x1=0.0, noise_x2=0.0)


@dataclass(frozen=True)
class Conversion:
    bits: np.ndarray           # bit of each cycle
    y1: np.ndarray             # V, first integrator's differential output at the end of each phase 1
    y2: np.ndarray             # V, second integrator's differential output at the end of each phase 2
    code: int | None           # sinc2 code as DOUT holds it, None for a run of another length
    ratio: float | None        # code / FULL_SCALE


# COEFFICIENTS
def coefficients(params):
    """Loop coefficients of the difference equations, from the capacitors."""
    p = params
    denominator1 = 1 + (1 + p.c_x1 / p.c_int1) / p.gain1
    denominator2 = 1 + (1 + p.c_x2 / p.c_int2) / p.gain2
    return {
        "eps1": (p.c_x1 / p.c_int1) / p.gain1 / denominator1,
        "eps2": (p.c_x2 / p.c_int2) / p.gain2 / denominator2,
        # indexed by the bit: a delta-VBE step settles apart from a VBE step
        "g1": ((1 - p.settle1) / denominator1, (1 - p.settle1_vbe) / denominator1),
        "g2": (1 - p.settle2) / denominator2,
        "r": p.c_int1 / p.c_level1,
        "a2": p.c_in2 / p.c_int2,
        "b2": 2 * p.vdd * p.c_fb2 / p.c_int2,
        "q": p.c_in2 / p.c_level2,
        "qf": 2 * p.vdd * p.c_fb2 / p.c_level2,
        "loss": (p.charge_p - p.charge_n) / p.c_int1 / denominator1,
        "move1": p.settle1_move,
    }


def a1(params, vbe, dvbe):
    """First integrator's step per unit of (mu - bs), in V."""
    return 2 * params.c_vbe * (vbe + params.alpha * dvbe) / params.c_int1


# INPUTS
def _per_cycle(name, value, cycles):
    array = np.asarray(value, float)
    if array.ndim == 0:
        array = np.full(cycles, float(array))
    if array.ndim != 1 or array.size != cycles:
        raise ModelError(f"{name} must be a scalar or hold one value for each of {cycles} cycles, "
                         f"got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name} holds a value that is not finite")
    return array


def _frontend(params, vbe, dvbe, cycles):
    vbe = _per_cycle("vbe", vbe, cycles)
    dvbe = _per_cycle("dvbe", dvbe, cycles)
    if np.any(vbe <= 0) or np.any(dvbe <= 0):
        raise ModelError("VBE and delta-VBE must be positive")
    return vbe, dvbe


def _state(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError) as exc:
        raise ModelError(f"{name} must be a number") from exc
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite")
    return value


def _bit(name, value):
    if value not in (0, 1):
        raise ModelError(f"{name} must be 0 or 1, got {value!r}")
    return int(value)


def input_step(params, vbe, dvbe, bit, rest1=0.0, rest2=0.0):
    """Differential charge of the front-end plates in phase 1, over C2, in V of y1.

    A bs = 1 cycle brings +C VBE into x_p and -C VBE into x_n, which lowers y1;
    a bs = 0 cycle brings -alpha C dVBE into x_p and the opposite into x_n.
    rest1 and rest2 are the moves of Q1's and Q2's nodes from the end of phase 2
    to the end of phase 1. The plates that rest on a diode carry them in: in a
    bs = 1 cycle the delta-VBE plates (p on Q2, n on Q1), in a bs = 0 cycle the
    n half's VBE plate on Q2.
    """
    p = params
    dvbe_seen = dvbe * (1 - p.frontend_left)
    step = (p.alpha * dvbe_seen * (1 - bit) - vbe * bit) * 2 * p.c_vbe
    step -= bit * p.alpha * p.c_vbe * (rest2 - rest1) - (1 - bit) * p.c_vbe * rest2
    return step / p.c_int1


# NOISE (ESTIMATES FROM .NOISE)
def noise_y1(params, bit):
    """Rms noise added to y1 in a cycle, in V.

    Each half samples kT/C of its summing node's capacitors and its opamp's noise
    at both phase ends, and the front-end plates carry their diodes' sampled noise.
    """
    p = params
    kt = BOLTZMANN * p.temperature
    variance = 4 * kt * p.c_x1 + 4 * (p.c_x1 * p.noise_x1) ** 2
    if bit:
        variance += 2 * (p.c_vbe * p.noise_vbe2) ** 2
    else:
        variance += 2 * (p.alpha * p.c_vbe) ** 2 * (p.noise_vbe1 ** 2 + p.noise_vbe2 ** 2)
    return math.sqrt(variance) / p.c_int1


def noise_y2(params):
    p = params
    variance = 4 * BOLTZMANN * p.temperature * p.c_x2 + 4 * (p.c_x2 * p.noise_x2) ** 2
    return math.sqrt(variance) / p.c_int2


# ONE CYCLE
def integrate1(k, step1, y1, reset1, noise=0.0):
    """First integrator at the end of phase 1, from its state and the reset level before it.

    The output starts phase 1 at its reset level, so a share move1 of its whole move
    from there, not only of the step, is still left when the phase ends.
    """
    settled = (1 - k["eps1"]) * y1 + k["eps1"] * reset1 + step1 + k["loss"]
    return settled - k["move1"] * (settled - reset1) + noise


def reset_level1(k, step1):
    """First integrator's differential reset level in phase 2.

    The front-end plates return their charge through the level-shift capacitor,
    which moves the reset level by r = C2 / CLS of the phase-1 step.
    """
    return -k["r"] * step1


def reset_level2(k, y1, reset1, previous_bit):
    """Second integrator's differential reset level in phase 1, which the comparator takes as its zero.

    The first integrator's move from its reset level to y1 comes through C1' / (CLS + CLB),
    and the fall of the feedback plate of the cycle before through Cf / (CLS + CLB).
    """
    return -k["q"] * (y1 - reset1) + k["qf"] * (previous_bit - 0.5)


def integrate2(k, y1, reset1, y2, reset2, bit, noise=0.0):
    """Second integrator at the end of phase 2, fed by the first one's fall to its reset level."""
    step2 = k["g2"] * (k["a2"] * (y1 - reset1) - k["b2"] * (bit - 0.5))
    return (1 - k["eps2"]) * y2 + k["eps2"] * reset2 + step2 + noise


def _cycle(k, params, vbe, dvbe, rest1, rest2, bit, y1, y2, reset1, previous_bit, noise1, noise2):
    """Phase 1 and phase 2 of one cycle; returns the new states, reset level and decision level."""
    step1 = input_step(params, vbe, dvbe, bit, rest1, rest2) * k["g1"][bit]

    # PHASE 1: first integrator integrates, second resets
    y1_new = integrate1(k, step1, y1, reset1, noise1)
    reset2 = reset_level2(k, y1_new, reset1, previous_bit)

    # PHASE 2: first integrator resets, second integrates
    reset1_new = reset_level1(k, step1)
    y2_new = integrate2(k, y1_new, reset1_new, y2, reset2, bit, noise2)

    # comparator against the second integrator's own reset level
    return y1_new, y2_new, reset1_new, y2_new - reset2


def _run(params, bits, vbe, dvbe, rest1, rest2, y1, y2, rng, previous_bit, reset1, decide):
    k = coefficients(params)
    cycles = len(vbe)
    out_bits = np.zeros(cycles, np.int64)
    out_y1 = np.zeros(cycles)
    out_y2 = np.zeros(cycles)
    sigma2 = noise_y2(params) if rng is not None else 0.0
    sigmas1 = (noise_y1(params, 0), noise_y1(params, 1)) if rng is not None else (0.0, 0.0)
    bit = bits[0]
    for n in range(cycles):
        noise1 = rng.normal(0.0, sigmas1[bit]) if rng is not None else 0.0
        noise2 = rng.normal(0.0, sigma2) if rng is not None else 0.0
        y1, y2, reset1, level = _cycle(k, params, vbe[n], dvbe[n], rest1[n], rest2[n], bit, y1, y2,
                                       reset1, previous_bit, noise1, noise2)
        out_bits[n], out_y1[n], out_y2[n] = bit, y1, y2
        previous_bit = bit
        if n + 1 < cycles:
            bit = int(level > 0) if decide else int(bits[n + 1])
    return out_bits, out_y1, out_y2


def _code(bits, mode):
    if bits.size != decimator.CYCLES[mode]:
        return None, None
    code = decimator.dout(decimator.sinc2_weights(bits, mode), mode)
    return code, code / decimator.FULL_SCALE


def simulate(params, vbe, dvbe, cycles=None, rng=None, y1=0.0, y2=0.0, first_bit=None, previous_bit=0,
             reset1=0.0, rest1=0.0, rest2=0.0):
    """One run of the loop from the given states.

    vbe and dvbe are the front end's values in V, scalars or one a cycle. first_bit
    is the bit of the first cycle, decided by the comparator from y2 when None;
    previous_bit is the bit of the cycle before and reset1 the first integrator's
    differential reset level before the first cycle. rest1 and rest2 are the moves
    of the diodes' nodes between phase ends (see input_step). Noise is added only
    with rng.
    """
    if not isinstance(params, Parameters):
        raise ModelError("params must be Parameters")
    if cycles is None:
        cycles = decimator.CYCLES[params.mode]
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise ModelError(f"cycles must be a positive whole number, got {cycles!r}")
    if rng is not None and not isinstance(rng, np.random.Generator):
        raise ModelError("rng must be a numpy Generator")
    vbe, dvbe = _frontend(params, vbe, dvbe, int(cycles))
    rest1, rest2 = _per_cycle("rest1", rest1, int(cycles)), _per_cycle("rest2", rest2, int(cycles))
    y1, y2, reset1 = _state("y1", y1), _state("y2", y2), _state("reset1", reset1)
    previous_bit = _bit("previous_bit", previous_bit)
    first = int(y2 > 0) if first_bit is None else _bit("first_bit", first_bit)
    bits = np.zeros(int(cycles), np.int64)
    bits[0] = first
    bits, out_y1, out_y2 = _run(params, bits, vbe, dvbe, rest1, rest2, y1, y2, rng, previous_bit, reset1,
                                decide=True)
    code, ratio = _code(bits, params.mode)
    return Conversion(bits, out_y1, out_y2, code, ratio)


def replay(params, bits, vbe, dvbe, y1, y2, previous_bit=0, reset1=0.0, rest1=0.0, rest2=0.0):
    """The integrators driven by a given bitstream, with no comparator and no noise.

    Returns y1 at the end of each phase 1 and y2 at the end of each phase 2.
    """
    if not isinstance(params, Parameters):
        raise ModelError("params must be Parameters")
    try:
        bits = np.asarray(bits)
    except (TypeError, ValueError) as exc:
        raise ModelError(f"bits cannot be read as an array: {exc}") from exc
    if bits.ndim != 1 or bits.size == 0:
        raise ModelError(f"bits must be a non-empty one-dimensional array, got shape {bits.shape}")
    if bits.dtype.kind not in "biuf" or np.any((bits != 0) & (bits != 1)):
        raise ModelError("every bit must be 0 or 1")
    bits = bits.astype(np.int64)
    vbe, dvbe = _frontend(params, vbe, dvbe, bits.size)
    rest1, rest2 = _per_cycle("rest1", rest1, bits.size), _per_cycle("rest2", rest2, bits.size)
    y1, y2, reset1 = _state("y1", y1), _state("y2", y2), _state("reset1", reset1)
    previous_bit = _bit("previous_bit", previous_bit)
    _, out_y1, out_y2 = _run(params, bits, vbe, dvbe, rest1, rest2, y1, y2, None, previous_bit, reset1,
                             decide=False)
    return out_y1, out_y2


# STATIC DENSITY
def transfer(params, vbe, dvbe):
    """Mean density of the loop for front-end values, in closed form.

    Each step reaches C2 short of its settling share, so the charge balance is
    mu0 = A0 / (A0 + A1) with A0 = g1(bs = 0) alpha dVBE' and A1 = g1(bs = 1) VBE,
    dVBE' being the delta-VBE that the front end has settled to. The plate losses
    move it by (q_p - q_n) / (C2 D1) over S = 2 C (A0 + A1) / C2, and the leak of the
    first integrator by lk (1/2 - mu): the second integrator holds the mean of y1 at
    (b2 / a2) (mu - 1/2), and the leak takes eps1 of it a cycle, so lk = eps1 b2 / (a2 S).
    The share m of the phase-1 move left unsettled scales every step by 1 - m and makes
    the leak 1 - (1 - m) (1 - eps1).
    The second integrator's own leak moves that mean of y1 by a share that the
    comparator sets; it is left out (below 1e-6 with both leaks near 1e-3).
    """
    if not isinstance(params, Parameters):
        raise ModelError("params must be Parameters")
    vbe = np.asarray(vbe, float)
    dvbe = np.asarray(dvbe, float)
    if vbe.shape != dvbe.shape:
        raise ModelError(f"vbe has shape {vbe.shape} and dvbe {dvbe.shape}")
    if vbe.size == 0:
        raise ModelError("no front-end values")
    if not (np.all(np.isfinite(vbe)) and np.all(np.isfinite(dvbe))):
        raise ModelError("a front-end value is not finite")
    if np.any(vbe <= 0) or np.any(dvbe <= 0):
        raise ModelError("VBE and delta-VBE must be positive")
    k = coefficients(params)
    kept = 1 - k["move1"]
    delta = kept * k["g1"][0] * params.alpha * dvbe * (1 - params.frontend_left)
    base = kept * k["g1"][1] * vbe
    step = 2 * params.c_vbe * (delta + base) / params.c_int1
    plates = kept * k["loss"] / step
    leak = (1 - kept * (1 - k["eps1"])) * k["b2"] / (step * k["a2"])
    return (delta / (delta + base) + plates + leak / 2) / (1 + leak)

from dataclasses import dataclass

import numpy as np

FAST = 0
HIGH_RESOLUTION = 1
MODE_NAMES = {FAST: "fast", HIGH_RESOLUTION: "high-resolution"}

# SEQUENCER
RESET_CYCLES = 32
CYCLES = {FAST: 256, HIGH_RESOLUTION: 1024}
CLOCKS_PER_CYCLE = {FAST: 2, HIGH_RESOLUTION: 8}
CLOCK_HZ = 4e6

# RESULT
DOUT_BITS = 19
FULL_SCALE = 2 ** 18
SHIFT = {FAST: 4, HIGH_RESOLUTION: 0}
FAULT_LOW = 2 ** 15
FAULT_HIGH = 3 * 2 ** 16
HYSTERESIS_BITS = 12


class BitstreamError(ValueError):
    pass


def check_mode(mode):
    if mode not in CYCLES:
        raise ValueError(f"unknown mode {mode!r}, expected {FAST} (fast) or {HIGH_RESOLUTION} (high resolution)")
    return mode


def conversion_clocks(mode):
    return (RESET_CYCLES + CYCLES[check_mode(mode)]) * CLOCKS_PER_CYCLE[mode]


def conversion_time_s(mode):
    return conversion_clocks(mode) / CLOCK_HZ


# BITSTREAM
def bitstream(bits, mode):
    """The bits of one conversion as an integer array, or BitstreamError."""
    length = CYCLES[check_mode(mode)]
    try:
        array = np.asarray(bits)
    except (TypeError, ValueError) as exc:
        raise BitstreamError(f"bitstream cannot be read as an array: {exc}") from exc
    if array.ndim != 1:
        raise BitstreamError(f"bitstream must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise BitstreamError("bitstream is empty")
    if array.dtype.kind not in "biuf":
        raise BitstreamError(f"bitstream must hold numbers, got {array.dtype}")
    if array.size != length:
        raise BitstreamError(f"a {MODE_NAMES[mode]} conversion has {length} bits, got {array.size}")
    bad = np.flatnonzero((array != 0) & (array != 1))
    if bad.size:
        raise BitstreamError(f"bit {bad[0]} is {array[bad[0]].item()}, not 0 or 1 ({bad.size} such bits)")
    return array.astype(np.int64)


# SINC2 DECIMATOR
def weights(n):
    """Triangle of the sinc2 filter, w[j] = j below h = n/2 and 2h - j from h on."""
    h = n // 2
    j = np.arange(n)
    return np.where(j < h, j, 2 * h - j)


def sinc2_weights(bits, mode):
    bits = bitstream(bits, mode)
    return int(weights(bits.size) @ bits)


def sinc2_cic(bits, mode, width=None):
    """The same code from two cascaded accumulators and a comb at n/2 and n.

    After k bits the second accumulator holds I2(k) = sum over j < k of (k - j) b[j].
    I2(2h) - 2 I2(h) then weighs b[j] by (2h - j) - 2(h - j) = j below h and by
    2h - j from h on, which is the triangle of sinc2_weights. With width set, both
    accumulators wrap as registers of that many bits do. The difference is still
    exact while the code fits in width bits.
    """
    bits = bitstream(bits, mode)
    half = bits.size // 2
    mask = (1 << width) - 1 if width else -1
    first = second = midpoint = 0
    for j, bit in enumerate(bits):
        first = (first + bit) & mask
        second = (second + first) & mask
        if j == half - 1:
            midpoint = second
    return (second - 2 * midpoint) & mask if width else second - 2 * midpoint


def dout(code, mode):
    return int(code) << SHIFT[check_mode(mode)]


# RANGE CHECK AND OVER-TEMPERATURE
def out_of_range(value):
    return value < FAULT_LOW or value > FAULT_HIGH


def over_temperature(ot, value, threshold, hysteresis):
    """Next OT flag after one result: set at the threshold, cleared below it less the hysteresis."""
    if out_of_range(value) or value >= threshold:
        return 1
    if value < threshold - hysteresis:
        return 0
    return ot


@dataclass(frozen=True)
class Result:
    dout: int
    mode: int
    fault: int
    ot: int


def convert(bits, mode, ot=0, threshold=FULL_SCALE, hysteresis=0):
    value = dout(sinc2_weights(bits, mode), mode)
    return Result(value, mode, int(out_of_range(value)), over_temperature(ot, value, threshold, hysteresis))


# CLOCK-ACCURATE MODEL OF tsensor_logic
class Logic:
    """One state update a clk edge, with the port names of the RTL."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.running = False
        self.clock_in_cycle = 0
        self.cycle = 0  # modulator cycle of the conversion, reset cycles first
        self.bits = []
        self.mod_clk = 0
        self.int_reset = 1
        self.mode_q = FAST
        self.dout = 0
        self.dout_mode = FAST
        self.valid = 0
        self.ot = 0
        self.fault = 0

    def outputs(self):
        return {
            "mod_clk": self.mod_clk,
            "int_reset": self.int_reset,
            "mode_q": self.mode_q,
            "valid": self.valid,
            "dout": self.dout,
            "dout_mode": self.dout_mode,
            "fault": self.fault,
            "ot": self.ot,
        }

    def bit_index(self):
        """Index j of the conversion bit while phase 1 of its cycle runs, else None."""
        if self.running and not self.int_reset and self.mod_clk:
            return self.cycle - RESET_CYCLES
        return None

    def clock(self, en, mode, bs, ot_threshold, ot_threshold_hr, ot_hysteresis):
        self.valid = 0
        period = CLOCKS_PER_CYCLE[self.mode_q]

        # within a modulator cycle
        if self.running and self.clock_in_cycle < period - 1:
            self.clock_in_cycle += 1
            if self.clock_in_cycle == period // 2:
                self.mod_clk = 0
                if not self.int_reset:
                    self.bits.append(int(bs))
            return

        # end of a conversion
        finished = self.running and self.cycle == RESET_CYCLES + CYCLES[self.mode_q] - 1
        if finished:
            threshold = ot_threshold_hr if self.mode_q == HIGH_RESOLUTION else ot_threshold
            result = convert(self.bits, self.mode_q, self.ot, threshold, ot_hysteresis)
            self.dout, self.dout_mode, self.fault, self.ot = result.dout, result.mode, result.fault, result.ot
            self.valid = 1

        # idle only once int_reset is high, so that it rises with mod_clk
        if not en and self.int_reset:
            self.running = False
            return

        # next modulator cycle
        if not self.running or finished or not en:
            self.cycle = 0
            self.int_reset = 1
            self.mode_q = int(mode)
            self.bits = []
        else:
            self.cycle += 1
            self.int_reset = int(self.cycle < RESET_CYCLES)
        self.running = True
        self.clock_in_cycle = 0
        self.mod_clk = 1

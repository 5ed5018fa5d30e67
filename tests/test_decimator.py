import numpy as np
import pytest

from tsensor.model import decimator as dec
from tsensor.model.decimator import FAST, HIGH_RESOLUTION

MODES = [FAST, HIGH_RESOLUTION]


def stream(mode, fill):
    return np.full(dec.CYCLES[mode], fill, dtype=int)


# KNOWN ANSWERS
@pytest.mark.parametrize("mode", MODES)
def test_all_ones_is_full_scale_without_wrap(mode):
    code = dec.sinc2_cic(stream(mode, 1), mode, width=dec.DOUT_BITS)
    assert dec.dout(code, mode) == 2 ** 18
    assert dec.dout(dec.sinc2_weights(stream(mode, 1), mode), mode) == 2 ** 18


@pytest.mark.parametrize("mode", MODES)
def test_all_zeros_is_zero(mode):
    assert dec.sinc2_weights(stream(mode, 0), mode) == 0
    assert dec.sinc2_cic(stream(mode, 0), mode, width=dec.DOUT_BITS) == 0


@pytest.mark.parametrize("mode", MODES)
@pytest.mark.parametrize("phase", range(4))
def test_one_in_four_is_quarter_scale(mode, phase):
    # Each half of the triangle holds h/4 whole periods, so the ones sum to
    # (h/4)(p + h - p) = h^2/4 at every phase p and the ripple is zero.
    half = dec.CYCLES[mode] // 2
    assert half % 4 == 0
    ripple = 0
    bits = stream(mode, 0)
    bits[phase::4] = 1
    assert abs(dec.dout(dec.sinc2_weights(bits, mode), mode) - 2 ** 16) <= ripple


def test_fast_codes_are_shifted_by_four():
    bits = stream(FAST, 0)
    bits[128] = 1
    assert dec.sinc2_weights(bits, FAST) == 128
    assert dec.dout(128, FAST) == 2048
    assert dec.dout(128, HIGH_RESOLUTION) == 128


@pytest.mark.parametrize("mode", MODES)
def test_weights_are_a_triangle_of_area_h_squared(mode):
    n = dec.CYCLES[mode]
    h = n // 2
    w = dec.weights(n)
    assert w[0] == 0 and w[1] == 1 and w[h - 1] == h - 1
    assert w[h] == h and w[n - 1] == 1
    assert w.sum() == h * h


@pytest.mark.parametrize("mode", MODES)
def test_cic_equals_weights_for_every_unit_impulse(mode):
    # Both forms are linear in the bits, so equal impulse responses prove them equal on every stream.
    n = dec.CYCLES[mode]
    response = []
    for j in range(n):
        bits = np.zeros(n, dtype=int)
        bits[j] = 1
        response.append(dec.sinc2_cic(bits, mode))
    assert np.array_equal(response, dec.weights(n))


@pytest.mark.parametrize("mode", MODES)
def test_cic_equals_weights_on_random_streams(mode):
    rng = np.random.default_rng(7)
    for density in (0.02, 0.3, 0.5, 0.8, 0.98):
        for _ in range(5):
            bits = (rng.random(dec.CYCLES[mode]) < density).astype(int)
            expected = dec.sinc2_weights(bits, mode)
            assert dec.sinc2_cic(bits, mode) == expected
            assert dec.sinc2_cic(bits, mode, width=dec.DOUT_BITS) == expected


def test_timing_of_a_conversion():
    assert dec.conversion_clocks(FAST) == 576
    assert dec.conversion_time_s(FAST) == pytest.approx(144e-6)
    assert dec.conversion_clocks(HIGH_RESOLUTION) == 8448


# RANGE CHECK AND OVER-TEMPERATURE
def test_fault_window_edges():
    assert dec.out_of_range(2 ** 15 - 1)
    assert not dec.out_of_range(2 ** 15)
    assert not dec.out_of_range(3 * 2 ** 16)
    assert dec.out_of_range(3 * 2 ** 16 + 1)


def test_ot_rising_then_falling():
    threshold, hysteresis = 100000, 2000
    ot = 0
    seen = []
    for value in (90000, 99000, 100000, 98500, 97999):
        ot = dec.over_temperature(ot, value, threshold, hysteresis)
        seen.append(ot)
    assert seen == [0, 0, 1, 1, 0]


def test_ot_falling_then_rising():
    threshold, hysteresis = 100000, 2000
    ot = 1
    seen = []
    for value in (99999, 98000, 97999, 99000, 100001):
        ot = dec.over_temperature(ot, value, threshold, hysteresis)
        seen.append(ot)
    assert seen == [1, 1, 0, 0, 1]


@pytest.mark.parametrize("mode", MODES)
def test_stuck_streams_set_fault_and_ot(mode):
    for fill in (0, 1):
        result = dec.convert(stream(mode, fill), mode, ot=0, threshold=2 ** 18, hysteresis=0)
        assert result.fault == 1 and result.ot == 1


# CLOCK-ACCURATE MODEL
def run(logic, clocks, en=1, mode=FAST, bs=0):
    trace = []
    for _ in range(clocks):
        logic.clock(en, mode, bs, 2 ** 18, 2 ** 18, 0)
        trace.append(logic.outputs())
    return trace


@pytest.mark.parametrize("mode", MODES)
def test_divider_and_reset_length(mode):
    period = dec.CLOCKS_PER_CYCLE[mode]
    trace = run(dec.Logic(), dec.conversion_clocks(mode) + 1, mode=mode)
    mod_clk = [t["mod_clk"] for t in trace]
    assert mod_clk[:2 * period] == ([1] * (period // 2) + [0] * (period // 2)) * 2
    int_reset = [t["int_reset"] for t in trace]
    assert int_reset.index(0) == dec.RESET_CYCLES * period
    valid = [k for k, t in enumerate(trace) if t["valid"]]
    assert valid == [dec.conversion_clocks(mode)]


def test_mode_change_waits_for_the_next_conversion():
    logic = dec.Logic()
    run(logic, 400, mode=FAST)
    trace = run(logic, 300, mode=HIGH_RESOLUTION)
    first = next(t for t in trace if t["valid"])
    assert first["dout_mode"] == FAST
    assert trace[-1]["mode_q"] == HIGH_RESOLUTION


def test_en_low_idles_with_int_reset_high():
    logic = dec.Logic()
    run(logic, 200)
    trace = run(logic, 20, en=0)
    assert trace[-1]["mod_clk"] == 0 and trace[-1]["int_reset"] == 1
    assert not any(t["valid"] for t in trace)
    rises = [k for k in range(1, 20) if trace[k]["int_reset"] and not trace[k - 1]["int_reset"]]
    assert all(trace[k]["mod_clk"] for k in rises)


# GARBLED INPUT
@pytest.mark.parametrize("bits, message", [
    ([0, 1, 2] + [0] * 253, "bit 2 is 2"),
    ([0, -1] + [0] * 254, "bit 1 is -1"),
    ([0.5] * 256, "not 0 or 1"),
    ([float("nan")] * 256, "not 0 or 1"),
    ([1] * 255, "has 256 bits, got 255"),
    ([1] * 1024, "has 256 bits, got 1024"),
    ([], "empty"),
    ([[0, 1]] * 128, "one-dimensional"),
    (["1"] * 256, "must hold numbers"),
])
def test_garbled_bitstream_is_refused(bits, message):
    with pytest.raises(dec.BitstreamError, match=message):
        dec.sinc2_weights(bits, FAST)
    with pytest.raises(dec.BitstreamError, match=message):
        dec.sinc2_cic(bits, FAST)


def test_unknown_mode_is_refused():
    with pytest.raises(ValueError, match="unknown mode"):
        dec.sinc2_weights(stream(FAST, 0), 2)

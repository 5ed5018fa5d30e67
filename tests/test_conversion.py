import numpy as np
import pytest

from tsensor.measure import conversion


def bit_waves(code, t, start):
    bits = []
    for position in range(18, -1, -1):
        level = (code >> position) & 1
        bits.append(np.where(t >= start, float(level), 0.0))
    return bits


def test_decode_reads_the_code_after_valid():
    t = np.linspace(0, 10e-6, 10001)
    valid = np.where((t > 5e-6) & (t < 5.25e-6), 1.0, 0.0)
    when, code = conversion.decode(t, valid, bit_waves(93321, t, 4.99e-6))
    assert when == pytest.approx(5e-6, abs=2e-9)
    assert code == 93321


def test_decode_bit_order_is_msb_first():
    t = np.linspace(0, 10e-6, 10001)
    valid = np.where(t > 5e-6, 1.0, 0.0)
    assert conversion.decode(t, valid, bit_waves(1, t, 0))[1] == 1
    assert conversion.decode(t, valid, bit_waves(2 ** 18, t, 0))[1] == 2 ** 18


def test_decode_without_valid_fails():
    t = np.linspace(0, 10e-6, 101)
    with pytest.raises(conversion.ConversionError, match="never rose"):
        conversion.decode(t, np.zeros_like(t), bit_waves(5, t, 0))
    with pytest.raises(conversion.ConversionError, match="19 dout bits"):
        conversion.decode(t, np.ones_like(t), bit_waves(5, t, 0)[:18])


def test_frontend_ratio_known_answer():
    count = 100
    bs = np.arange(count) % 3 == 0
    vbe1 = np.full(count, 0.70)
    vbe2 = np.full(count, 0.76)
    mu = conversion.frontend_ratio(vbe1, vbe2, vbe1, vbe2, bs, 7)
    assert mu == pytest.approx(7 * 0.06 / (0.76 + 7 * 0.06))


def test_frontend_ratio_uses_the_cycles_that_move_each_charge():
    count = 100
    bs = np.arange(count) % 2 == 0
    vbe2 = np.where(bs, 0.76, 0.70)
    vbe1 = np.where(bs, 0.60, 0.64)
    mu = conversion.frontend_ratio(vbe1, vbe2, vbe1, vbe2, bs, 7)
    assert mu == pytest.approx(7 * 0.06 / (0.76 + 7 * 0.06))


def test_frontend_ratio_phase_ends_not_swapped():
    count = 100
    bs = np.arange(count) % 2 == 0
    # vbe1 settles lower at the end of phase 1 than of phase 2: the p half sees
    # vbe2(2) - vbe1(1), the n half vbe2(1) - vbe1(2)
    mu = conversion.frontend_ratio(np.full(count, 0.69), np.full(count, 0.76),
                                   np.full(count, 0.70), np.full(count, 0.76), bs, 7)
    dvbe = ((0.76 - 0.69) + (0.76 - 0.70)) / 2
    assert mu == pytest.approx(7 * dvbe / (0.76 + 7 * dvbe))


def test_frontend_ratio_refuses_a_stuck_bitstream():
    ones = np.ones(10, bool)
    with pytest.raises(conversion.ConversionError, match="never changed"):
        conversion.frontend_ratio(np.zeros(10), np.ones(10), np.zeros(10), np.ones(10), ones, 7)
    with pytest.raises(conversion.ConversionError, match="equally long"):
        conversion.frontend_ratio(np.zeros(9), np.ones(10), np.zeros(10), np.ones(10), ones, 7)


def test_settle_cycles_counts_from_start():
    period = 500e-9
    times = 1e-6 + period * np.arange(60)
    values = 0.6 + 0.3 * 0.7 ** np.arange(60)
    cycles = conversion.settle_cycles(times, values, 0.0, period, 0.01, 8)
    last_outside = np.nonzero(np.abs(values - values[-8:].mean()) > 0.01)[0][-1]
    assert cycles == int(np.ceil(times[last_outside + 1] / period))


def test_settle_cycles_never_settling_fails():
    times = np.arange(40) * 1.0
    values = np.where(np.arange(40) % 2 == 0, 0.0, 1.0)
    with pytest.raises(conversion.ConversionError, match="never settles"):
        conversion.settle_cycles(times, values, 0.0, 1.0, 0.01, 4)


def test_plate_margin_skips_the_first_tenth():
    t = np.linspace(0, 10, 10001)
    plate = np.where(t % 5 < 0.3, -1.0, 0.5)
    node = np.zeros_like(t)
    margin = conversion.plate_margin(t, plate, node, [0.0, 5.0], [4.9, 9.9])
    assert margin == pytest.approx([0.5, 0.5])
    late = conversion.plate_margin(t, np.where(t % 5 > 2, -0.2, 0.5), node, [0.0, 5.0], [5.0, 10.0])
    assert late == pytest.approx([-0.2, -0.2])

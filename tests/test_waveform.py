import numpy as np
import pytest

from tsensor.measure import waveform


def square(period=10.0, high=4.0, cycles=5, step=0.01):
    t = np.arange(0, period * cycles, step)
    v = np.where((t % period) < high, 1.0, 0.0)
    return t, v


def test_rising_and_falling_edges_are_not_swapped():
    t, v = square()
    rise = waveform.crossings(t, v, 0.5, 1)
    fall = waveform.crossings(t, v, 0.5, -1)
    assert np.allclose(rise, [10, 20, 30, 40], atol=0.011)
    assert np.allclose(fall, [4, 14, 24, 34, 44], atol=0.011)


def test_crossing_is_interpolated():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 0.0, 2.0])
    assert waveform.crossings(t, v, 0.5, 1)[0] == pytest.approx(1.25)


def test_phase_windows_pair_rise_with_next_fall():
    t, v = square()
    rise, fall = waveform.phases(t, v, 0.5)
    assert np.allclose(fall - rise, 4.0, atol=0.02)


def test_sample_and_window_minimum():
    t = np.linspace(0, 10, 1001)
    v = (t - 3) ** 2
    assert waveform.sample(t, v, [3.0, 5.0]) == pytest.approx([0.0, 4.0], abs=1e-3)
    assert waveform.window_min(t, v, [4.0, 0.0], [6.0, 10.0]) == pytest.approx([1.0, 0.0], abs=1e-3)


def test_sample_outside_record_fails():
    t, v = square()
    with pytest.raises(waveform.WaveformError, match="outside"):
        waveform.sample(t, v, [60.0])


def test_garbled_input_fails():
    with pytest.raises(waveform.WaveformError):
        waveform.crossings([0, 1, 2], [0, 1], 0.5, 1)
    with pytest.raises(waveform.WaveformError, match="fall"):
        waveform.crossings([0, 2, 1], [0, 1, 0], 0.5, 1)
    with pytest.raises(waveform.WaveformError, match="direction"):
        waveform.crossings([0, 1, 2], [0, 1, 0], 0.5, 0)
    with pytest.raises(waveform.WaveformError, match="never switches"):
        waveform.phases([0, 1, 2], [0, 0, 0], 0.5)
    with pytest.raises(waveform.WaveformError, match="end after"):
        waveform.window_min([0, 1, 2], [0, 1, 0], [1.0], [0.5])

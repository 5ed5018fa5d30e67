import numpy as np
import pytest

from tsensor.measure import hold, waveform

C2 = 5e-12
PERIOD = 500e-9
RESET_LEVEL = 1.0
COMMON = 0.5


def record(drop=1e-4, offset=0.0, leak_p=0.0, leak_n=0.0, zero_cycles=8, cycles=30, settle_tau=20e-9):
    """A hold record: int_reset for 4 cycles, a zero state, four input cycles, then the held state.

    Each cycle is phase 2 (reset) then phase 1 (integrating). The held state vd
    falls by drop times itself a cycle, the zero state drifts by offset volts a
    cycle, and each floating plate loses leak coulombs a second while it floats.
    """
    step = 0.5e-9
    t = np.arange(0, cycles * PERIOD, step)
    cycle = np.floor(t / PERIOD).astype(int)
    phase = (t % PERIOD) / PERIOD
    p2e = ((phase > 0.01) & (phase < 0.49)).astype(float)
    p1e = ((phase > 0.51) & (phase < 0.99)).astype(float)
    int_reset = (t < 4 * PERIOD).astype(float)
    start_in = 4 + zero_cycles
    dp_src = np.where((cycle >= start_in) & (cycle < start_in + 4) & (phase > 0.55), 0.76, 0.70)

    vd = np.zeros_like(t)
    for k in range(cycles):
        if k < 4:
            value = 0.0
        elif k < start_in:
            value = offset * (k - 4)
        elif k < start_in + 4:
            value = 0.04 * (k - start_in + 1)
        else:
            value = 0.16 * (1 - drop) ** (k - start_in - 3)
        vd[cycle == k] = value
    integrating = phase >= 0.5
    into = (phase - 0.0) * PERIOD
    settling = RESET_LEVEL + (COMMON - RESET_LEVEL) * np.exp(-into / settle_tau)
    out = {}
    for half, sign in (("p", 1), ("n", -1)):
        out[half] = np.where(integrating, COMMON + sign * vd / 2, settling)
    plates = {}
    for half, sign, leak in (("p", 1, leak_p), ("n", -1, leak_n)):
        held = COMMON + sign * vd / 2
        # the plate follows the output through C2, less 0.2 % of its movement, and leaks
        floating = 0.2 + (out[half] - held) * 0.998 - leak * into / C2
        plates[half] = np.where(integrating, 0.2, floating)
    return {
        "scale": t, "p1e": p1e, "p2e": p2e, "b_p": plates["p"], "x_p": np.full_like(t, 0.2),
        "b_n": plates["n"], "x_n": np.full_like(t, 0.2), "out_p": out["p"], "out_n": out["n"],
        "int_reset": int_reset, "dp_src": dp_src,
    }


def test_held_loss_is_half_the_drop_times_c2():
    result = hold.figures(record(drop=1e-3), C2)
    assert result["charge_lost_fc"] == pytest.approx(C2 * 0.16 * 1e-3 / 2 * 1e15, rel=0.05)


def test_doubled_drop_doubles_the_loss():
    once = hold.figures(record(drop=1e-3), C2)["charge_lost_fc"]
    twice = hold.figures(record(drop=2e-3), C2)["charge_lost_fc"]
    assert twice == pytest.approx(2 * once, rel=0.05)


def test_zero_state_drift_gives_the_offset_in_either_sign():
    for sign in (1, -1):
        result = hold.figures(record(offset=sign * 2e-4), C2)
        assert result["offset_lost_fc"] == pytest.approx(C2 * 2e-4 / 2 * 1e15, rel=0.01)


def test_plate_leak_is_separated_from_the_settling_output():
    result = hold.figures(record(leak_p=1e-10, leak_n=3e-10), C2)
    reset_phase = 0.48 * PERIOD
    assert result["plate_leak_p_fc"] == pytest.approx(1e-10 * reset_phase * 1e15, rel=0.05)
    assert result["plate_leak_n_fc"] == pytest.approx(3e-10 * reset_phase * 1e15, rel=0.05)


def test_plate_that_gains_charge_reads_negative():
    result = hold.figures(record(leak_p=-1e-10), C2)
    assert result["plate_leak_p_fc"] < 0


def test_plate_margin_comes_from_the_higher_output():
    result = hold.figures(record(settle_tau=2e-9), C2)
    # the higher output's plate sits lowest above its summing node in reset
    assert result["plate_margin_v"] == pytest.approx(RESET_LEVEL - (COMMON + 0.08), abs=0.01)


def test_missing_vector_fails():
    data = record()
    del data["int_reset"]
    with pytest.raises(hold.HoldError, match="int_reset"):
        hold.figures(data, C2)


def test_plates_that_never_move_fail():
    data = record()
    data["dp_src"] = np.full_like(data["scale"], 0.7)
    with pytest.raises(hold.HoldError):
        hold.figures(data, C2)


def test_too_short_a_hold_fails():
    data = {name: values[: len(values) // 2] for name, values in record().items()}
    with pytest.raises((hold.HoldError, waveform.WaveformError)):
        hold.figures(data, C2)


def test_nonpositive_capacitor_fails():
    with pytest.raises(hold.HoldError):
        hold.figures(record(), 0.0)

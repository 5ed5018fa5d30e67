import dataclasses

import numpy as np
import pytest

from tsensor.model import agreement, decimator, loop

VDD = 1.2
PERIOD = 500e-9
RESET = 4
CYCLES = decimator.CYCLES[decimator.FAST]


def circuit():
    return loop.Parameters(mode=decimator.FAST, vdd=VDD, temperature=300.0, c_vbe=0.26e-12, alpha=6.8,
                           c_int1=5e-12, c_x1=4e-12, c_level1=3e-12, gain1=900.0, settle1=0.0,
                           c_in2=0.5e-12, c_int2=1e-12, c_fb2=30e-15, c_x2=1.2e-12, c_level2=3.5e-12,
                           gain2=900.0, settle2=0.0, charge_p=1e-16)


def transient(params, vbe1=0.67, vbe2=0.733, flip=None):
    """A record shaped like the conversion bench's, with the loop's own states at the phase ends.

    Each cycle is phase 1 then phase 2; levels change in the gaps between them, so the
    samples 2 ns before each phase ends see the states of that phase.
    """
    total = RESET + CYCLES + 2
    dvbe = vbe2 - vbe1
    start_y1, start_y2 = 0.004, -0.01
    result = loop.simulate(params, vbe2, dvbe, y1=start_y1, y2=start_y2, first_bit=1, previous_bit=0)
    bits = result.bits.copy()
    if flip is not None:
        bits[flip] ^= 1
    k = loop.coefficients(params)
    steps = np.array([loop.input_step(params, vbe2, dvbe, b) * k["g1"][b] for b in bits])

    # states by cycle: reset cycles hold the start, the conversion follows, two cycles after
    y1 = np.r_[np.full(RESET, start_y1), result.y1, result.y1[-1], result.y1[-1]]
    y2_end = np.r_[np.full(RESET - 1, start_y2), start_y2, result.y2, result.y2[-1], result.y2[-1]]
    reset1 = np.r_[np.zeros(RESET), -k["r"] * steps, 0.0, 0.0]
    bs = np.r_[np.tile([1, 0], RESET)[:RESET], bits, 0, 0]
    bs[RESET - 1] = 0

    t = []
    names = {name: [] for name in ["p1e", "p2e", "bs", "int_reset", "vbe1", "vbe2", "out1_p", "out1_n",
                                   "out2_p", "out2_n"]}

    def point(time, p1e, p2e, n, first, second):
        t.append(time)
        values = {"p1e": p1e, "p2e": p2e, "bs": bs[n] * VDD, "int_reset": VDD if n < RESET else 0.0,
                  "vbe1": vbe1, "vbe2": vbe2, "out1_p": 0.5 + first / 2, "out1_n": 0.5 - first / 2,
                  "out2_p": 0.45 + second / 2, "out2_n": 0.45 - second / 2}
        for name, value in values.items():
            names[name].append(value)

    for n in range(total):
        begin = n * PERIOD
        # phase 1: y1 of this cycle, second integrator at its reset level
        point(begin + 5e-9, VDD, 0.0, n, y1[n], 0.0)
        point(begin + 245e-9, VDD, 0.0, n, y1[n], 0.0)
        point(begin + 247e-9, 0.0, 0.0, n, y1[n], 0.0)
        # phase 2: first integrator at its reset level, y2 of this cycle
        point(begin + 255e-9, 0.0, VDD, n, reset1[n], y2_end[n])
        point(begin + 495e-9, 0.0, VDD, n, reset1[n], y2_end[n])
        point(begin + 497e-9, 0.0, 0.0, n, reset1[n], y2_end[n])
    data = {name: np.array(values) for name, values in names.items()}
    data["scale"] = np.array(t)
    return data, result


def test_record_holds_the_phase_end_states():
    params = circuit()
    data, result = transient(params)
    rec = agreement.record(data, VDD)
    np.testing.assert_array_equal(rec.bits, result.bits)
    np.testing.assert_allclose(rec.y1, result.y1, atol=1e-12)
    np.testing.assert_allclose(rec.y2, result.y2, atol=1e-12)
    assert rec.y1_start == pytest.approx(0.004) and rec.y2_start == pytest.approx(-0.01)
    assert rec.previous_bit == 0
    assert rec.vbe == pytest.approx(np.full(CYCLES, 0.733))
    assert rec.dvbe == pytest.approx(np.full(CYCLES, 0.063))
    assert np.all(rec.rest1 == 0) and np.all(rec.rest2 == 0)


def test_the_model_agrees_with_its_own_record():
    params = circuit()
    data, result = transient(params)
    rec = agreement.record(data, VDD)
    ratios = agreement.ratios(params, rec)
    assert ratios["ratio_transistors"] == result.ratio
    assert ratios["ratio_difference"] == 0.0
    errors = agreement.replay_errors(params, rec)
    assert errors["y1_rms_model"] < 1e-12 and errors["y2_worst_model"] < 1e-12
    # the ideal charge balance leaves out the leak and the plate loss, which the record holds
    assert errors["y1_rms_ideal"] > 1e-4
    steps = agreement.step_errors(params, rec)
    assert steps["y1_step_rms_model"] < 1e-12 and steps["y2_step_rms_model"] < 1e-12


def test_step_errors_hold_the_missing_share_of_the_move():
    overshooting = dataclasses.replace(circuit(), settle1_move=-2e-3)
    data, _ = transient(overshooting)
    rec = agreement.record(data, VDD)
    assert agreement.step_errors(overshooting, rec)["y1_step_rms_model"] < 1e-12
    # without the term each cycle is off by m (Y - R1[n-1]), the move from the reset level
    k = loop.coefficients(circuit())
    reset1 = np.r_[rec.reset1_start, -k["r"] * np.array(
        [loop.input_step(circuit(), rec.vbe[n], rec.dvbe[n], b) * k["g1"][b] for n, b in enumerate(rec.bits[:-1])])]
    # y1 = (1 - m) Y + m R1 with m = -2e-3
    settled = (rec.y1 + 2e-3 * reset1) / (1 + 2e-3)
    expected = -2e-3 * (settled - reset1)
    error = agreement.step_errors(circuit(), rec)
    assert error["y1_step_mean_model"] == pytest.approx(np.mean(expected), rel=1e-6)
    assert error["y1_step_rms_model"] == pytest.approx(np.sqrt(np.mean(expected ** 2)), rel=1e-6)


def test_a_flipped_bit_shows_in_the_replay_from_its_cycle_on():
    params = circuit()
    data, _ = transient(params, flip=100)
    rec = agreement.record(data, VDD)
    y1, _ = loop.replay(params, rec.bits, rec.vbe, rec.dvbe, rec.y1_start, rec.y2_start,
                        previous_bit=rec.previous_bit, reset1=rec.reset1_start)
    error = np.abs(y1 - rec.y1)
    assert error[:100].max() < 1e-12
    assert error[100] > 0.05


def test_ratio_difference_is_the_model_less_the_transistors():
    params = circuit()
    data, _ = transient(params)
    rec = agreement.record(data, VDD)
    low = agreement.ratios(params, rec, transistors=0.3)
    high = agreement.ratios(params, rec, transistors=0.4)
    assert low["ratio_difference"] == pytest.approx(low["ratio_model"] - 0.3)
    assert high["ratio_difference"] == pytest.approx(high["ratio_model"] - 0.4)
    assert low["ratio_difference"] > 0 > high["ratio_difference"]


def test_garbled_records_are_refused():
    params = circuit()
    data, _ = transient(params)
    with pytest.raises(agreement.AgreementError, match="has no out2_n"):
        agreement.record({k: v for k, v in data.items() if k != "out2_n"}, VDD)
    with pytest.raises(agreement.AgreementError, match="empty"):
        agreement.record({k: v[:1] for k, v in data.items()}, VDD)
    broken = dict(data)
    broken["vbe1"] = data["vbe1"].copy()
    broken["vbe1"][10] = np.nan
    with pytest.raises(agreement.AgreementError, match="vbe1 holds a value that is not finite"):
        agreement.record(broken, VDD)
    short = {k: v[: len(v) // 2] for k, v in data.items()}
    with pytest.raises(agreement.AgreementError, match="cycles after int_reset fell"):
        agreement.record(short, VDD)
    with pytest.raises(agreement.AgreementError, match="supply"):
        agreement.record(data, 0.0)
    rec = agreement.record(data, VDD)
    with pytest.raises(agreement.AgreementError, match="1024"):
        agreement.ratios(dataclasses.replace(params, mode=decimator.HIGH_RESOLUTION), rec)


def test_command_fails_on_a_missing_run(tmp_path, capsys):
    assert agreement.main([str(tmp_path / "nothing"), "1.2", str(tmp_path / "out")]) == 1
    assert "file not found" in capsys.readouterr().err
    assert agreement.main([str(tmp_path / "nothing"), "1.2", str(tmp_path / "out"), "--loop-settling"]) == 1
    assert "file not found" in capsys.readouterr().err


def test_evaluate_gathers_every_figure():
    params = circuit()
    data, _ = transient(params)
    result = agreement.evaluate(params, data, VDD)
    for name in ("ratio_difference", "ideal_difference", "y1_rms_model", "y2_worst_ideal", "y1_step_rms_model"):
        assert name in result

import math

import numpy as np
import pytest

from tsensor.measure import loopgain


# SYNTHETIC PROBE
def probe(amplifier, output_impedance, feedback_impedance, beta):
    """Tian probe readings of an amplifier behind an output impedance driving a divider."""
    loop_term = 1 + amplifier * beta
    v1 = -1 / (output_impedance / feedback_impedance + loop_term)
    i1 = v1 / feedback_impedance
    v2 = 1 / (1 / feedback_impedance + loop_term / output_impedance)
    i2 = -loop_term * v2 / output_impedance
    true = amplifier * beta * feedback_impedance / (feedback_impedance + output_impedance)
    return v1, i1, v2, i2, true


def two_pole(freq, gain, pole1, pole2):
    s = 2j * np.pi * freq
    return gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


FREQ = np.logspace(1, 9, 161)


def write_probe(path, freq, vectors):
    with open(path, "w") as handle:
        for k in range(len(freq)):
            fields = []
            for vector in vectors:
                fields += [freq[k], vector[k].real, vector[k].imag]
            handle.write(" ".join(f"{x:.12e}" for x in fields) + "\n")


# LOOP GAIN
@pytest.mark.parametrize("output_impedance", [1e2, 1e4, 1e6])
def test_tian_recovers_loop_gain_with_loaded_output(output_impedance):
    amplifier = two_pole(FREQ, 1000, 1e4, 5e7)
    feedback = 1 / (2j * np.pi * FREQ * 1e-12) + 1e5
    v1, i1, v2, i2, true = probe(amplifier, output_impedance, feedback, 0.5)
    assert np.allclose(loopgain.loop_gain(v1, i1, v2, i2), true, rtol=1e-9)


def test_tian_is_not_the_voltage_return_ratio_alone():
    amplifier = two_pole(FREQ, 1000, 1e4, 5e7)
    feedback = 1 / (2j * np.pi * FREQ * 1e-12)
    v1, i1, v2, i2, true = probe(amplifier, 1e5, feedback, 0.5)
    voltage_only = -(v1 + 1) / v1
    assert not np.allclose(voltage_only, true, rtol=1e-2)
    assert np.allclose(loopgain.loop_gain(v1, i1, v2, i2), true, rtol=1e-9)


# MARGINS
def test_two_pole_phase_margin_known_answer():
    loop = two_pole(FREQ, 1000, 1e4, 2e7)
    result = loopgain.margins(FREQ, loop)
    crossing = result["unity_hz"]
    expected_pm = 180 - math.degrees(math.atan(crossing / 1e4)) - math.degrees(math.atan(crossing / 2e7))
    assert abs(np.abs(two_pole(np.array([crossing]), 1000, 1e4, 2e7))[0] - 1) < 0.01
    assert result["pm_deg"] == pytest.approx(expected_pm, abs=0.3)
    assert result["dc_gain_db"] == pytest.approx(60, abs=0.01)


def test_margin_orders_poles_either_way():
    first = loopgain.margins(FREQ, two_pole(FREQ, 1000, 1e4, 2e7))
    second = loopgain.margins(FREQ, two_pole(FREQ, 1000, 2e7, 1e4))
    assert first["pm_deg"] == pytest.approx(second["pm_deg"], abs=1e-9)


def test_lower_second_pole_gives_lower_margin():
    high = loopgain.margins(FREQ, two_pole(FREQ, 1000, 1e4, 5e7))["pm_deg"]
    low = loopgain.margins(FREQ, two_pole(FREQ, 1000, 1e4, 5e6))["pm_deg"]
    assert low < high - 20


def test_positive_feedback_is_refused():
    with pytest.raises(loopgain.ProbeError, match="not negative feedback"):
        loopgain.margins(FREQ, -two_pole(FREQ, 1000, 1e4, 2e7))


def test_loop_that_never_crosses_is_refused():
    with pytest.raises(loopgain.ProbeError, match="never falls"):
        loopgain.margins(FREQ, two_pole(FREQ, 1e9, 1e9, 1e10))


# FILES
def test_probe_file_round_trip(tmp_path, capsys):
    amplifier = two_pole(FREQ, 1000, 1e4, 5e7)
    feedback = 1 / (2j * np.pi * FREQ * 1e-12) + 1e9
    v1, i1, v2, i2, true = probe(amplifier, 1e3, feedback, 0.5)
    path = tmp_path / "loop.txt"
    write_probe(path, FREQ, [v1, i1, v2, i2, amplifier])
    assert loopgain.main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_db"]) == pytest.approx(60, abs=0.01)
    expected = loopgain.margins(FREQ, true)
    assert float(printed["pm_deg"]) == pytest.approx(expected["pm_deg"], abs=1e-3)


def test_garbled_probe_files_fail(tmp_path):
    amplifier = two_pole(FREQ, 1000, 1e4, 5e7)
    v1, i1, v2, i2, _ = probe(amplifier, 1e3, 1e9 + 0j * FREQ, 0.5)
    good = tmp_path / "good.txt"
    write_probe(good, FREQ, [v1, i1, v2, i2, amplifier])
    lines = good.read_text().splitlines()

    truncated = tmp_path / "truncated.txt"
    truncated.write_text("\n".join(lines[:40] + [" ".join(lines[40].split()[:7])]) + "\n")
    with pytest.raises(loopgain.ProbeError, match="expected 15 fields"):
        loopgain.read_probe(truncated)

    nan = tmp_path / "nan.txt"
    fields = lines[50].split()
    fields[4] = "nan"
    nan.write_text("\n".join(lines[:50] + [" ".join(fields)] + lines[51:]) + "\n")
    with pytest.raises(loopgain.ProbeError, match="not finite"):
        loopgain.read_probe(nan)

    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(loopgain.ProbeError, match="too few"):
        loopgain.read_probe(empty)

    with pytest.raises(loopgain.ProbeError, match="not found"):
        loopgain.read_probe(tmp_path / "absent.txt")
    assert loopgain.main([str(tmp_path / "absent.txt")]) == 1

import math

import numpy as np
import pytest

from tsensor.measure import accuracy


def test_capacitance_from_an_ideal_capacitor():
    c, f = 0.25e-12, 1e6
    v_plate, v_node = 1.0 + 0.0j, 0.2 - 0.1j
    current = 2j * math.pi * f * c * (v_plate - v_node)
    assert accuracy.capacitance(current, v_plate, v_node, f) == pytest.approx(c, rel=1e-12)


def test_capacitance_uses_the_voltage_across_it():
    # A node that follows the plate halfway halves the current, not the capacitance.
    c, f = 1.75e-12, 1e6
    current = 2j * math.pi * f * c * 0.5
    assert accuracy.capacitance(current, 1.0, 0.5, f) == pytest.approx(c, rel=1e-12)
    assert accuracy.capacitance(current, 1.0, 0.0, f) == pytest.approx(c / 2, rel=1e-12)


def test_capacitance_ignores_a_resistive_part():
    c, f = 0.25e-12, 1e6
    current = (1e-6 + 2j * math.pi * f * c) * 0.8
    assert accuracy.capacitance(current, 0.8, 0.0, f) == pytest.approx(c, rel=1e-12)


def test_capacitance_refuses_garbled_input():
    with pytest.raises(accuracy.AccuracyError, match="not a finite number"):
        accuracy.capacitance(complex(np.nan, 1), 1.0, 0.0, 1e6)
    with pytest.raises(accuracy.AccuracyError, match="no voltage"):
        accuracy.capacitance(1j, 0.5, 0.5, 1e6)
    with pytest.raises(accuracy.AccuracyError, match="positive number"):
        accuracy.capacitance(1j, 1.0, 0.0, 0.0)
    with pytest.raises(accuracy.AccuracyError, match="not positive"):
        accuracy.capacitance(-1j, 1.0, 0.0, 1e6)


def test_alpha_eff_is_delta_vbe_over_vbe():
    unit = 0.25e-12
    assert accuracy.alpha_eff(7 * unit, 7 * unit, unit, unit) == pytest.approx(7.0, rel=1e-12)
    # (1.76 + 1.74) / (0.25 + 0.26), not inverted and not one half alone
    value = accuracy.alpha_eff(1.76e-12, 1.74e-12, 0.25e-12, 0.26e-12)
    assert value == pytest.approx(3.5 / 0.51, rel=1e-12)


def test_alpha_eff_refuses_garbled_input():
    with pytest.raises(accuracy.AccuracyError, match="positive"):
        accuracy.alpha_eff(1.75e-12, 1.75e-12, 0.0, 0.25e-12)
    with pytest.raises(accuracy.AccuracyError, match="not a finite number"):
        accuracy.alpha_eff(np.nan, 1.75e-12, 0.25e-12, 0.25e-12)


def test_ratio_known_answer():
    assert accuracy.ratio(7, 0.765, 0.05636) == pytest.approx(7 * 0.05636 / (0.765 + 7 * 0.05636))
    values = accuracy.ratio(7, [0.8, 0.6], [0.04, 0.08])
    assert values == pytest.approx([0.28 / 1.08, 0.56 / 1.16])


def test_ratio_refuses_garbled_input():
    with pytest.raises(accuracy.AccuracyError, match="positive"):
        accuracy.ratio(7, [0.7, -0.1], [0.05, 0.05])
    with pytest.raises(accuracy.AccuracyError, match="not a finite number"):
        accuracy.ratio(7, [0.7, np.nan], [0.05, 0.05])
    with pytest.raises(accuracy.AccuracyError, match="2 values of VBE against 1"):
        accuracy.ratio(7, [0.7, 0.7], [0.05])


def test_leakage_shift_sign_and_factor():
    # q_p - q_n = 4 pA * 1 us = 4 aC, and 2 C (VBE + alpha dVBE) = 0.5 pF * 1.2 V = 0.6 pC
    shift = accuracy.leakage_shift([14e-12], [10e-12], 1e-6, [0.8], [0.4 / 7], 7)
    assert shift[0] == pytest.approx(4e-18 / 0.6e-12, rel=1e-9)
    # the other half losing more moves mu the other way
    assert accuracy.leakage_shift([10e-12], [14e-12], 1e-6, [0.8], [0.4 / 7], 7)[0] == pytest.approx(-shift[0])
    # equal losses leave mu alone
    assert accuracy.leakage_shift([10e-12], [10e-12], 1e-6, [0.8], [0.4 / 7], 7)[0] == 0.0


def test_leakage_shift_scales_with_the_reset_phase():
    fast = accuracy.leakage_shift([2e-12], [1e-12], accuracy.RESET_S["fast"], [0.8], [0.05], 7)
    hires = accuracy.leakage_shift([2e-12], [1e-12], accuracy.RESET_S["hires"], [0.8], [0.05], 7)
    assert hires[0] == pytest.approx(4 * fast[0], rel=1e-12)


def test_leakage_shift_refuses_garbled_input():
    with pytest.raises(accuracy.AccuracyError, match="differ in length"):
        accuracy.leakage_shift([1e-12, 2e-12], [1e-12], 1e-6, [0.8, 0.7], [0.05, 0.06], 7)
    with pytest.raises(accuracy.AccuracyError, match="not a finite number"):
        accuracy.leakage_shift([np.nan], [1e-12], 1e-6, [0.8], [0.05], 7)
    with pytest.raises(accuracy.AccuracyError, match="must be positive"):
        accuracy.leakage_shift([1e-12], [1e-12], 0.0, [0.8], [0.05], 7)


def test_mode_errors_trims_on_one_record_and_judges_another():
    temps = np.arange(-40.0, 125.1, 5.0)
    trimmed = 0.3 + 1e-3 * temps
    judged = trimmed + 1e-4  # a supply that adds 1e-4 to mu reads 0.1 C high everywhere
    error = accuracy.mode_errors(temps, trimmed, temps, judged)
    assert error == pytest.approx(np.full(temps.size, 0.1), abs=1e-9)
    assert accuracy.mode_errors(temps, judged, temps, trimmed) == pytest.approx(np.full(temps.size, -0.1), abs=1e-9)

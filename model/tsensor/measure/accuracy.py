"""Bitstream density of the sensor from DC front-end points, and its error after the trim."""

import math

import numpy as np

from ..product import trim

C_UNIT = 0.25e-12
RESET_S = {"fast": 250e-9, "hires": 1e-6}


class AccuracyError(ValueError):
    pass


def _finite(name, *arrays):
    for values in arrays:
        if not np.all(np.isfinite(values)):
            raise AccuracyError(f"{name}: a value is not a finite number")


def capacitance(current, v_plate, v_node, frequency):
    """Capacitance between a plate and a node from the AC current into the plate.

    current, v_plate and v_node are complex phasors at one frequency in Hz.
    """
    current, v_plate, v_node = (complex(x) for x in (current, v_plate, v_node))
    _finite("capacitance", np.array([current, v_plate, v_node]))
    if not (math.isfinite(frequency) and frequency > 0):
        raise AccuracyError(f"capacitance: frequency {frequency} is not a positive number")
    across = v_plate - v_node
    if abs(across) == 0:
        raise AccuracyError("capacitance: no voltage across the capacitor")
    value = (current / across).imag / (2 * math.pi * frequency)
    if value <= 0:
        raise AccuracyError(f"capacitance: {value:.4g} F is not positive")
    return value


def alpha_eff(c_dvbe_p, c_dvbe_n, c_vbe_p, c_vbe_n):
    """Drawn ratio of the delta-VBE capacitors to the VBE capacitors over both halves."""
    values = np.array([c_dvbe_p, c_dvbe_n, c_vbe_p, c_vbe_n], float)
    _finite("alpha_eff", values)
    if np.any(values <= 0):
        raise AccuracyError("alpha_eff: every capacitance must be positive")
    return float((c_dvbe_p + c_dvbe_n) / (c_vbe_p + c_vbe_n))


def ratio(alpha, vbe, dvbe):
    """mu = alpha dVBE / (VBE + alpha dVBE) of the ideal charge balance."""
    vbe = np.asarray(vbe, float)
    dvbe = np.asarray(dvbe, float)
    if vbe.shape != dvbe.shape:
        raise AccuracyError(f"ratio: {vbe.size} values of VBE against {dvbe.size} of delta-VBE")
    _finite("ratio", vbe, dvbe, np.array([alpha], float))
    if alpha <= 0 or np.any(vbe <= 0) or np.any(dvbe <= 0):
        raise AccuracyError("ratio: alpha, VBE and delta-VBE must be positive")
    return alpha * dvbe / (vbe + alpha * dvbe)


def leakage_shift(leak_p, leak_n, reset_s, vbe, dvbe, alpha, c_unit=C_UNIT):
    """Shift of the bitstream density by the charge each floating plate loses in reset.

    leak_p and leak_n are the currents leaving the plates of the two halves in A.
    A charge q leaving a floating plate raises that half's output by q / C2, so the
    first integrator gains (q_p - q_n) / C2 a cycle against a1 (mu - bs) with
    a1 = 2 C (VBE + alpha dVBE) / C2, and the loop settles at
    mean(bs) = mu + (q_p - q_n) / (2 C (VBE + alpha dVBE)).
    """
    leak_p = np.asarray(leak_p, float)
    leak_n = np.asarray(leak_n, float)
    vbe = np.asarray(vbe, float)
    dvbe = np.asarray(dvbe, float)
    if not (leak_p.shape == leak_n.shape == vbe.shape == dvbe.shape):
        raise AccuracyError("leakage_shift: leakage and front-end records differ in length")
    _finite("leakage_shift", leak_p, leak_n, vbe, dvbe, np.array([reset_s, alpha, c_unit], float))
    if reset_s <= 0 or c_unit <= 0 or alpha <= 0:
        raise AccuracyError("leakage_shift: reset time, unit capacitor and alpha must be positive")
    reference = vbe + alpha * dvbe
    if np.any(reference <= 0):
        raise AccuracyError("leakage_shift: VBE + alpha dVBE must be positive")
    return (leak_p - leak_n) * reset_s / (2 * c_unit * reference)


def mode_errors(temps_trim, mu_trim, temps, mu, points=trim.TRIM_POINTS):
    """Errors of one mode: trimmed on one record (1.2 V), judged on another (the corner's supply)."""
    line = trim.fit(temps_trim, mu_trim, points)
    return trim.errors(line, temps, mu)

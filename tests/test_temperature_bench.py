import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from tsensor.measure import wrdata
from tsensor.model import loop

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("temperature_bench", ROOT / "benches" / "temperature.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

TEMPS = bench.TEMPS
REFERENCE = 1.2  # VBE + 7 dVBE, flat, so that mu = 7 dVBE / 1.2 is linear in T


def linear_front_end(extra_mu=0.0):
    dvbe = 0.04 + 2e-4 * (TEMPS + 40) + extra_mu * REFERENCE / 7
    return REFERENCE - 7 * dvbe, dvbe


def write_sweep(folder, mode, supply, volts, vbe, dvbe, leak_p=0.0, leak_n=0.0, temps=TEMPS):
    level = volts if bench.MODES[mode] else 0.0
    columns = [np.full(temps.size, volts), np.full(temps.size, level), vbe - dvbe, vbe,
               -np.broadcast_to(leak_p, temps.shape), -np.broadcast_to(leak_n, temps.shape)]
    rows = []
    for k, temp in enumerate(temps):
        rows.append(" ".join(f"{temp:.6e} {column[k]:.12e}" for column in columns))
    (Path(folder) / bench.sweep_file(mode, supply)).write_text("\n".join(rows) + "\n")


def write_ac(folder, units=(1.0, 1.0, 7.0, 7.0), frequency=bench.FREQUENCY):
    """Two AC records, one pair of plates driven in each; units are vbe_p, vbe_n, dvbe_p, dvbe_n."""
    omega = 2 * math.pi * frequency
    x = {"p": 1e-6 + 2e-7j, "n": 1e-6 - 1e-7j}
    unit = dict(zip(bench.PLATES, units))
    for pair in ("vbe", "dvbe"):
        plate = {"p": 1.0 + 0.0j, "n": 1.0 + 0.0j}
        current = {half: 1j * omega * 0.25e-12 * unit[f"{pair}_{half}"] * (plate[half] - x[half])
                   for half in ("p", "n")}
        values = [x["p"], x["n"], current["p"], current["n"], plate["p"], plate["n"]]
        line = " ".join(f"{frequency:.6e} {v.real:.12e} {v.imag:.12e}" for v in values)
        (Path(folder) / f"ac_{pair}.txt").write_text(line + "\n")


def write_all(folder, corner_vdd=1.08, extra_mu=0.0, leak=(0.0, 0.0)):
    write_ac(folder)
    for mode in bench.MODES:
        vbe, dvbe = linear_front_end()
        write_sweep(folder, mode, "trim", bench.TRIM_VDD, vbe, dvbe)
        vbe, dvbe = linear_front_end(extra_mu)
        write_sweep(folder, mode, "corner", corner_vdd, vbe, dvbe, *leak)


def parameters(mode, gain=1000.0):
    return loop.Parameters(mode=mode, vdd=1.2, temperature=300.0, c_vbe=0.25e-12, alpha=7.0, c_int1=5e-12,
                           c_x1=4e-12, c_level1=3e-12, gain1=gain, settle1=0.0, c_in2=0.5e-12, c_int2=1e-12,
                           c_fb2=30e-15, c_x2=1e-12, c_level2=3.5e-12, gain2=gain, settle2=0.0)


IDEAL = {mode: loop.ideal(parameters(index)) for mode, index in bench.MODES.items()}


def run_figures(folder, corner_vdd=1.08, params=IDEAL):
    capacitors = bench.read_ac(folder)
    sweeps = {(mode, supply): bench.read_sweep(folder, mode, supply, volts)
              for mode in bench.MODES
              for supply, volts in (("trim", bench.TRIM_VDD), ("corner", corner_vdd))}
    return bench.figures(capacitors, sweeps, params)


def test_linear_front_end_gives_no_error(tmp_path):
    write_all(tmp_path)
    result = run_figures(tmp_path)
    assert result["alpha_eff"] == pytest.approx(7.0, rel=1e-9)
    assert result["error_c"] < 1e-6
    assert result["curvature_c"] < 1e-6
    assert result["mu_cold"] == pytest.approx(7 * 0.04 / REFERENCE, rel=1e-9)
    assert result["mu_hot"] == pytest.approx(7 * (0.04 + 2e-4 * 165) / REFERENCE, rel=1e-9)


def test_supply_shift_is_judged_at_the_corner(tmp_path):
    # 1e-4 of mu at the corner's supply reads 1e-4 / (7 * 2e-4 / 1.2) = 0.0857 C high.
    write_all(tmp_path, extra_mu=1e-4)
    result = run_figures(tmp_path)
    expected = 1e-4 / (7 * 2e-4 / REFERENCE)
    assert result["error_fast_c"] == pytest.approx(expected, rel=1e-6)
    assert result["error_hires_c"] == pytest.approx(expected, rel=1e-6)
    assert result["curvature_c"] < 1e-6


def test_leakage_shift_sign_and_mode(tmp_path):
    # 1 pA more off the p plate: 1e-12 * t_reset / (2 * 0.25 pF * 1.2 V)
    write_all(tmp_path, leak=(11e-12, 10e-12))
    result = run_figures(tmp_path)
    assert result["model_shift_hot_fast"] == pytest.approx(1e-12 * 250e-9 / 0.6e-12, rel=1e-6)
    assert result["model_shift_hot_hires"] == pytest.approx(1e-12 * 1e-6 / 0.6e-12, rel=1e-6)
    assert result["leak_p_hot_pa"] == pytest.approx(11.0, rel=1e-9)
    assert result["leak_n_hot_pa"] == pytest.approx(10.0, rel=1e-9)
    slope = REFERENCE / (7 * 2e-4)
    assert result["error_hires_c"] == pytest.approx(slope * 1e-12 * 1e-6 / 0.6e-12, rel=1e-6)
    assert result["error_c"] == pytest.approx(result["error_hires_c"])


def test_worst_mode_is_taken_in_either_order(tmp_path):
    write_all(tmp_path, leak=(11e-12, 10e-12))
    first = run_figures(tmp_path)
    write_all(tmp_path, leak=(10e-12, 11e-12))
    second = run_figures(tmp_path)
    assert first["error_c"] == pytest.approx(second["error_c"], rel=1e-6)
    assert first["error_c"] > first["error_fast_c"]


def test_capacitor_ratio_comes_from_the_plates(tmp_path):
    write_all(tmp_path)
    write_ac(tmp_path, units=(1.0, 1.02, 7.0, 7.07))
    assert run_figures(tmp_path)["alpha_eff"] == pytest.approx(14.07 / 2.02, rel=1e-9)


def test_missing_sweep_fails(tmp_path):
    write_all(tmp_path)
    (tmp_path / bench.sweep_file("hires", "corner")).unlink()
    with pytest.raises(wrdata.WrdataError, match="not found"):
        run_figures(tmp_path)


def test_sweep_at_the_wrong_supply_fails(tmp_path):
    write_all(tmp_path, corner_vdd=1.2)
    with pytest.raises(bench.BenchError, match="supply is not 1.08 V"):
        run_figures(tmp_path, corner_vdd=1.08)


def test_sweep_in_the_wrong_mode_fails(tmp_path):
    write_all(tmp_path)
    vbe, dvbe = linear_front_end()
    write_sweep(tmp_path, "fast", "trim", bench.TRIM_VDD, vbe, dvbe)
    path = tmp_path / bench.sweep_file("hires", "trim")
    path.write_text((tmp_path / bench.sweep_file("fast", "trim")).read_text())
    with pytest.raises(bench.BenchError, match="hires mode"):
        run_figures(tmp_path)


def test_short_sweep_fails(tmp_path):
    write_all(tmp_path)
    vbe, dvbe = linear_front_end()
    keep = TEMPS <= 100
    write_sweep(tmp_path, "fast", "trim", bench.TRIM_VDD, vbe[keep], dvbe[keep], temps=TEMPS[keep])
    with pytest.raises(bench.BenchError, match="temperatures"):
        run_figures(tmp_path)


def test_deck_sweeps_each_mode_at_both_supplies():
    deck = bench.build_deck("header.spice", "cells.spice", 1.08)
    lines = deck.splitlines()
    assert lines[1:3] == [".include header.spice", ".include cells.spice"]
    assert deck.count("dc temp -40 125 5") == 4
    alters = [line for line in lines if line.startswith("alter") and "acmag" not in line]
    assert alters == ["alter vdda dc = 1.2", "alter vmode dc = 0", "alter vdda dc = 1.08", "alter vmode dc = 0",
                      "alter vdda dc = 1.2", "alter vmode dc = 1.2", "alter vdda dc = 1.08",
                      "alter vmode dc = 1.08"]
    assert lines.index(".param vdd=1.08") < lines.index(".control")
    drives = [line for line in lines if "acmag = 1" in line]
    assert drives == ["alter vvbe_p acmag = 1", "alter vvbe_n acmag = 1",
                      "alter vdvbe_p acmag = 1", "alter vdvbe_n acmag = 1"]
    assert deck.count("ac lin 1 1e+06 1e+06") == 2
    assert lines[-1] == ".end" and deck.count(".end\n") == 1


def test_missing_ac_record_fails(tmp_path):
    write_all(tmp_path)
    (tmp_path / "ac_dvbe.txt").unlink()
    with pytest.raises(wrdata.WrdataError, match="not found"):
        run_figures(tmp_path)


def test_current_leaving_the_summing_node_fails(tmp_path):
    write_all(tmp_path)
    write_ac(tmp_path, units=(1.0, 1.0, -7.0, 7.0))
    with pytest.raises(bench.accuracy.AccuracyError, match="not positive"):
        run_figures(tmp_path)


def test_curves_hold_each_mode_and_its_worst_error(tmp_path):
    write_all(tmp_path, extra_mu=2e-4)
    capacitors = bench.read_ac(tmp_path)
    sweeps = {(mode, supply): bench.read_sweep(tmp_path, mode, supply, volts)
              for mode in bench.MODES
              for supply, volts in (("trim", bench.TRIM_VDD), ("corner", 1.08))}
    curves = {}
    result = bench.figures(capacitors, sweeps, IDEAL, curves)
    bench.write_curves(tmp_path / bench.CURVES, curves)
    table = np.loadtxt(tmp_path / bench.CURVES)
    assert table.shape == (TEMPS.size, 5)
    assert np.allclose(table[:, 0], TEMPS)
    assert np.max(np.abs(table[:, 2])) == pytest.approx(result["error_fast_c"], rel=1e-6)
    assert np.max(np.abs(table[:, 4])) == pytest.approx(result["error_hires_c"], rel=1e-6)
    assert result["error_fast_c"] > 0.1


def test_finite_gain_moves_mu_by_the_leak_of_the_first_integrator(tmp_path):
    # eps1 b2 / (a2 S) (1/2 - mu) / (1 + lk), with the test's capacitors and a gain of 100
    write_all(tmp_path)
    params = {mode: parameters(index, gain=100.0) for mode, index in bench.MODES.items()}
    result = run_figures(tmp_path, params=params)
    k = loop.coefficients(params["fast"])
    mu = 7 * (0.04 + 2e-4 * 165) / REFERENCE
    step = 2 * 0.25e-12 * REFERENCE * k["g1"][0] / 5e-12
    leak = k["eps1"] * k["b2"] / (k["a2"] * step)
    assert result["model_shift_hot_fast"] == pytest.approx(leak * (0.5 - mu) / (1 + leak), rel=1e-6)
    assert result["model_shift_hot_fast"] > 0


def test_each_mode_takes_its_own_parameters(tmp_path):
    write_all(tmp_path)
    params = {"fast": IDEAL["fast"], "hires": parameters(bench.MODES["hires"], gain=100.0)}
    result = run_figures(tmp_path, params=params)
    assert result["model_shift_hot_fast"] == pytest.approx(0.0, abs=1e-12)
    assert result["model_shift_hot_hires"] > 1e-5

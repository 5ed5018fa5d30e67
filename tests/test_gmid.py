import math
from pathlib import Path

import numpy as np
import pytest

from tsensor.product import gmid

CASES = Path(__file__).parent / "cases" / "gmid"
UT = 0.025852
N = 1.3


# SYNTHETIC DEVICES
def exponential(vgs, lam=0.0, dv=0.0):
    return 1e-9 * np.exp(vgs / (N * UT)) * (1 + lam * dv)


def square_law(vgs, vt=0.4, k=2e-4, lam=0.0, dv=0.0):
    over = np.maximum(vgs - vt, 0.0)
    return k * over ** 2 * (1 + lam * dv) + 1e-15


def test_weak_inversion_gm_id_is_one_over_n_ut():
    vgs = np.arange(0.0, 0.3, 0.005)
    out = gmid.derive(vgs, exponential(vgs), exponential(vgs, 0.1, 0.05), 0.05)
    inner = out["gm_id"][2:-2]
    assert np.allclose(inner, 1 / (N * UT), rtol=5e-3)


def test_square_law_gm_id_is_two_over_overdrive():
    vgs = np.arange(0.5, 1.2, 0.001)
    out = gmid.derive(vgs, square_law(vgs), square_law(vgs, dv=0.05, lam=0.2), 0.05)
    inner = slice(5, -5)
    expected = 2 / (out["vgs"][inner] - 0.4)
    assert np.allclose(out["gm_id"][inner], expected, rtol=1e-2)


def test_intrinsic_gain_uses_drain_step():
    vgs = np.arange(0.5, 1.0, 0.001)
    lam = 0.2
    out = gmid.derive(vgs, square_law(vgs), square_law(vgs, lam=lam, dv=0.05), 0.05)
    inner = slice(5, -5)
    expected = out["gm_id"][inner] / lam
    assert np.allclose(out["gm_gds"][inner], expected, rtol=1e-2)


def test_transit_frequency_from_gate_capacitance():
    vgs = np.arange(0.5, 1.0, 0.001)
    ids = square_law(vgs)
    out = gmid.derive(vgs, ids, ids * 1.01, 0.05, [0.0, 1.2], [10e-15, 10e-15])
    gm = out["gm_id"] * out["id"]
    assert np.allclose(out["ft_hz"][5:-5], gm[5:-5] / (2 * math.pi * 10e-15), rtol=1e-6)


def test_swapped_current_sign_is_refused():
    vgs = np.arange(0.5, 1.0, 0.01)
    with pytest.raises(gmid.TableError, match="positive"):
        gmid.derive(vgs, -square_law(vgs), -square_law(vgs) * 1.01, 0.05)


def test_falling_sweep_is_refused():
    vgs = np.arange(1.0, 0.5, -0.01)
    with pytest.raises(gmid.TableError, match="rise"):
        gmid.derive(vgs, square_law(vgs), square_law(vgs), 0.05)


def test_nan_in_sweep_is_refused():
    vgs = np.arange(0.5, 1.0, 0.01)
    ids = square_law(vgs)
    ids[3] = np.nan
    with pytest.raises(gmid.TableError, match="finite"):
        gmid.derive(vgs, ids, ids, 0.05)


# SIZING
def test_lookup_known_point():
    table = gmid.read_table(CASES / "good.csv")
    point = gmid.lookup(table, 0.5, 10.0)
    assert point["id_w"] == pytest.approx(4e-6)
    assert point["gm_gds"] == pytest.approx(20)
    assert gmid.width_for(table, 0.5, 10.0, 8e-6) == pytest.approx(2.0)


def test_lookup_interpolates_between_points():
    table = gmid.read_table(CASES / "good.csv")
    assert gmid.lookup(table, 1.0, 8.5)["id_w"] == pytest.approx(3.5e-6)


def test_lookup_picks_the_length_asked_for():
    table = gmid.read_table(CASES / "good.csv")
    short = gmid.width_for(table, 0.5, 15.0, 1e-6)
    long = gmid.width_for(table, 1.0, 16.0, 1e-6)
    assert short == pytest.approx(1.0)
    assert long == pytest.approx(2.0)


def test_lookup_outside_range_fails():
    table = gmid.read_table(CASES / "good.csv")
    with pytest.raises(gmid.TableError, match="outside"):
        gmid.lookup(table, 0.5, 40.0)
    with pytest.raises(gmid.TableError, match="not in the table"):
        gmid.lookup(table, 0.25, 10.0)


def test_negative_current_fails():
    table = gmid.read_table(CASES / "good.csv")
    with pytest.raises(gmid.TableError):
        gmid.width_for(table, 0.5, 10.0, -1e-6)


# GARBLED FILES
@pytest.mark.parametrize("name, message", [
    ("missing_column.csv", "missing column gm_gds"),
    ("nan_value.csv", "not finite"),
    ("empty.csv", "empty"),
    ("truncated.csv", "no value"),
    ("header_only.csv", "no rows"),
    ("absent.csv", "not found"),
])
def test_garbled_table_fails(name, message):
    with pytest.raises(gmid.TableError, match=message):
        gmid.read_table(CASES / name)


def test_wrdata_pairs_are_read():
    data = gmid.read_columns(CASES / "wrdata_good.txt", ["vgs", "id"])
    assert data["vgs"][-1] == pytest.approx(0.015)
    assert data["id"][1] == pytest.approx(1.1e-9)


@pytest.mark.parametrize("name, message", [
    ("wrdata_truncated.txt", "expected 4 fields"),
    ("wrdata_nan.txt", "not finite"),
    ("empty.csv", "too few"),
])
def test_garbled_wrdata_fails(name, message):
    with pytest.raises(gmid.TableError, match=message):
        gmid.read_columns(CASES / name, ["vgs", "id"])


def test_garbled_capacitance_line_fails():
    with pytest.raises(gmid.TableError, match="garbled"):
        gmid.parse_caps("cgg 0.1 1e-15\ncgg 0.2\ncgg 0.3 3e-15\n")
    with pytest.raises(gmid.TableError, match="positive"):
        gmid.parse_caps("cgg 0.1 1e-15\ncgg 0.2 -2e-15\ncgg 0.3 3e-15\n")

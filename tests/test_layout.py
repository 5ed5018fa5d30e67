import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "integrator1.py"
spec = importlib.util.spec_from_file_location("integrator1_layout", SCRIPT)
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)


def units(symbol):
    return [(row, column) for row, line in enumerate(layout.ARRAY)
            for column, unit in enumerate(line) if unit == symbol]


def centroid_offset(symbol):
    places = units(symbol)
    middle = (len(layout.ARRAY) - 1) / 2
    return (sum(r for r, _ in places) / len(places) - middle,
            sum(c for _, c in places) / len(places) - middle)


# CAPACITOR ARRAY
@pytest.mark.parametrize("symbol, count", [("A", 1), ("a", 1), ("D", 7), ("d", 7), ("I", 10), ("i", 10)])
def test_array_holds_the_schematic_units(symbol, count):
    assert len(units(symbol)) == count


def test_array_ring_is_dummies():
    rows = layout.ARRAY
    ring = rows[0] + rows[-1] + "".join(line[0] + line[-1] for line in rows)
    assert set(ring) == {"."}
    assert layout.UNIT["."] == ("vssa", "vssa")


@pytest.mark.parametrize("symbol", ["I", "i"])
def test_integrating_units_share_the_centre(symbol):
    assert centroid_offset(symbol) == pytest.approx((0.0, 0.0))


@pytest.mark.parametrize("symbol", ["D", "d"])
def test_delta_vbe_units_lie_within_a_tenth_of_a_unit(symbol):
    assert all(abs(offset) <= 0.1 for offset in centroid_offset(symbol))


def test_unit_plates_stay_in_their_half():
    for symbol, (top, bottom) in layout.UNIT.items():
        if symbol != ".":
            half = "_p" if symbol.isupper() else "_n"
            assert top.endswith(half) and bottom.endswith(half)


# NET NAMES
@pytest.mark.parametrize("net, other", [("x_p", "x_n"), ("out_n", "out_p"), ("cma", "cmd"),
                                        ("cmc", "cmb"), ("vdda", None), ("p1e", None)])
def test_twin(net, other):
    assert layout.twin(net) == other


def test_half_n_renames_half_p_only():
    assert [layout.half_n(n) for n in ("lsl_p", "vcmi", "p2e_b")] == ["lsl_n", "vcmi", "p2e_b"]


# TRACKS
def band(pins, trunks=None):
    plan = layout.Plan({})
    plan.trunks = trunks or {}
    result = layout.Band(plan, "test", 2, 1, 0.0)
    for net, x in pins:
        result.pin(net, x, 10.0)
    result.assign()
    return result


@pytest.mark.parametrize("order", [1, -1])
def test_spans_apart_share_a_track(order):
    result = band([("a", 0.0), ("a", 2.0), ("b", 5.0), ("b", 8.0)][::order])
    assert result.plan.needed["test"] == 1


@pytest.mark.parametrize("order", [1, -1])
def test_overlapping_spans_take_two_tracks(order):
    result = band([("a", 0.0), ("a", 6.0), ("b", 5.0), ("b", 8.0)][::order])
    assert result.plan.needed["test"] == 2
    assert result.y("a") != result.y("b")


def test_gap_below_the_spacing_takes_two_tracks():
    result = band([("a", 0.0), ("a", 2.0), ("b", 2.0 + layout.GAP / 2)])
    assert result.plan.needed["test"] == 2


def test_span_reaches_its_trunk():
    result = band([("a", 0.0), ("b", 5.0)], trunks={"a": 7.0})
    assert result.spans()["a"] == (0.0, 7.0)
    assert result.plan.needed["test"] == 2


def test_capacitor_count_check_fails_on_a_short_table(monkeypatch):
    monkeypatch.setattr(layout, "ARRAY", layout.ARRAY[:-1])
    with pytest.raises(ValueError, match="array"):
        layout.capacitors(None, layout.Plan({}), None, 0.0)

import importlib.util
from pathlib import Path

import gdstk
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "integrator1.py"
spec = importlib.util.spec_from_file_location("integrator1_layout", SCRIPT)
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)

OTHER_HALF = {"A": "a", "a": "A", "D": "d", "d": "D", "I": "I", "i": "i", ".": "."}


def units(symbol):
    return [(row, column) for row, line in enumerate(layout.ARRAY)
            for column, unit in enumerate(line) if unit == symbol]


def centroid_offset(symbol):
    places = units(symbol)
    return (sum(r for r, _ in places) / len(places) - (len(layout.ARRAY) - 1) / 2,
            sum(c for _, c in places) / len(places) - (len(layout.ARRAY[0]) - 1) / 2)


def neighbours(step):
    """(unit, neighbour) symbol pairs at the given (row, column) step."""
    rows = layout.ARRAY
    return [(rows[r][c], rows[r + step[0]][c + step[1]])
            for r in range(len(rows)) for c in range(len(rows[0]))
            if 0 <= r + step[0] < len(rows) and 0 <= c + step[1] < len(rows[0])]


# CAPACITOR ARRAY
@pytest.mark.parametrize("symbol, count", [("A", 1), ("a", 1), ("D", 7), ("d", 7), ("I", 20), ("i", 20)])
def test_array_holds_the_schematic_units(symbol, count):
    assert len(units(symbol)) == count


def test_array_ring_is_dummies():
    rows = layout.ARRAY
    ring = rows[0] + rows[-1] + "".join(line[0] + line[-1] for line in rows)
    assert set(ring) == {"."}
    assert layout.UNIT["."] == ("vssa", "vssa")


def test_vbe_units_carry_alpha():
    assert layout.SIZE["A"] == layout.SIZE["a"] == 13.07
    assert {layout.SIZE[symbol] for symbol in "DdIi."} == {12.88}
    assert (13.07 / 12.88) ** 2 == pytest.approx(1.03, abs=0.001)


@pytest.mark.parametrize("symbol", ["I", "i"])
def test_integrating_units_share_the_centre(symbol):
    assert centroid_offset(symbol) == pytest.approx((0.0, 0.0))


@pytest.mark.parametrize("symbol", ["D", "d"])
def test_delta_vbe_units_lie_within_a_tenth_of_a_unit(symbol):
    assert all(abs(offset) <= 0.1 for offset in centroid_offset(symbol))


def test_point_image_of_a_unit_belongs_to_the_other_half():
    rows = layout.ARRAY
    for r, line in enumerate(rows):
        for c, symbol in enumerate(line):
            assert rows[len(rows) - 1 - r][len(line) - 1 - c] == OTHER_HALF[symbol]


def test_no_two_units_of_one_kind_touch_on_a_side():
    touching = [pair for step in ((0, 1), (1, 0)) for pair in neighbours(step)
                if pair[0] == pair[1] and pair[0] != "."]
    assert touching == []


@pytest.mark.parametrize("step, opposite", [((1, 0), (-1, 0)), ((1, 1), (-1, -1)), ((1, -1), (-1, 1))])
def test_sampling_units_above_and_below_own_half_balance(step, opposite):
    def own(pairs):
        return sum(1 for unit, other in pairs
                   if unit in "Ii" and other in "AaDd" and unit.isupper() == other.isupper())
    assert own(neighbours(step)) == own(neighbours(opposite))


def test_unit_plates_stay_in_their_half():
    for symbol, (top, bottom) in layout.UNIT.items():
        if symbol != ".":
            half = "_p" if symbol.isupper() else "_n"
            assert top.endswith(half) and bottom.endswith(half)


def test_capacitor_count_check_fails_on_a_short_table(monkeypatch):
    monkeypatch.setattr(layout, "ARRAY", layout.ARRAY[:-1])
    with pytest.raises(ValueError, match="array"):
        layout.capacitors(None, layout.Plan({}), None, 0.0)


class FakeKit:
    def cell(self, pcell, **params):
        return gdstk.Cell(pcell)


@pytest.mark.parametrize("x0, top_x, bottom_x", [(-30.0, -27.0, -23.0), (20.0, 27.0, 23.0)])
def test_capacitor_pads_mirror_about_the_axis(x0, top_x, bottom_x):
    plan = layout.Plan({})
    band = layout.Band(plan, "test", 4, 5, 0.0)
    layout.capacitor(FakeKit(), gdstk.Cell("top"), band, x0, 20.0, 10.0, "x_p", "out_p")
    assert [(net, x) for net, x, _ in band.pins] == [("x_p", pytest.approx(top_x)),
                                                     ("out_p", pytest.approx(bottom_x))]


# NET NAMES
@pytest.mark.parametrize("net, other", [("x_p", "x_n"), ("out_n", "out_p"), ("cma", "cmd"),
                                        ("cmc", "cmb"), ("vdda", None), ("p1e", None)])
def test_twin(net, other):
    assert layout.twin(net) == other


def test_half_n_renames_half_p_only():
    assert [layout.half_n(n) for n in ("lsl_p", "vcmi", "p2e_b")] == ["lsl_n", "vcmi", "p2e_b"]


# DEVICE PLACEMENT
@pytest.mark.parametrize("flip, local, expected", [(False, 1.5, 11.5), (True, 1.5, 8.5), (True, -2.0, 12.0)])
def test_place_reflects_about_its_origin(flip, local, expected):
    assert layout.Place(10.0, flip).x(local) == pytest.approx(expected)


def test_reflected_reference_matches_place():
    cell = gdstk.Cell("box")
    cell.add(gdstk.rectangle((1.0, 0.0), (2.0, 3.0)))
    place = layout.Place(-5.0, True)
    (x0, y0), (x1, y1) = place.reference(cell, 4.0).bounding_box()
    assert (x0, x1) == pytest.approx(sorted((place.x(1.0), place.x(2.0))))
    assert (y0, y1) == pytest.approx((4.0, 7.0))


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


def test_span_reaches_its_trunks():
    result = band([("a", 0.0), ("b", 5.0)], trunks={"a": [7.0]})
    assert result.spans()["a"] == (0.0, 7.0)
    assert result.plan.needed["test"] == 2


def test_clock_span_is_even_about_the_axis():
    result = band([("p1e", 3.0), ("p1e", 9.0)], trunks={"p1e": [-1.2, 1.2]})
    assert result.spans()["p1e"] == (-9.0, 9.0)


@pytest.mark.parametrize("order", [1, -1])
def test_overlapping_twins_sit_between_shields(order):
    pins = [("x_p", -6.0), ("x_p", 2.0), ("x_n", -2.0), ("x_n", 6.0), ("out_p", -4.0), ("out_p", 4.0)]
    result = band(pins[::order], trunks={"vssa": [0.0]})
    shields = {index for net, index in result.track.items() if net.startswith("vssa:")}
    low, high = sorted((result.track["x_p"], result.track["x_n"]))
    assert high == low + 1
    assert {low - 1, high + 1} <= shields
    assert result.track["out_p"] > high + 1


def test_twins_apart_share_a_track_between_shields():
    result = band([("x_p", -6.0), ("x_n", 6.0), ("b_p", -3.0)], trunks={"vssa": [0.0]})
    assert result.track["x_p"] == result.track["x_n"] == 1
    assert result.track["vssa:0"] == 0 and result.track["vssa:2"] == 2


def test_floating_plates_go_last():
    result = band([("b_p", -3.0), ("out_p", -5.0), ("out_p", 5.0), ("p1e", 1.0)])
    assert result.track["b_p"] == max(result.track.values())
    assert result.track["b_p"] - max(result.track[n] for n in ("out_p", "p1e")) == layout.GUARD_TRACKS + 1


def test_band_without_quiet_nets_has_no_shields():
    result = band([("out_p", -5.0), ("out_p", 5.0), ("p1e", 1.0)])
    assert not any(net.startswith("vssa") for net in result.track)


# TRUNKS
def planned(pins_by_band):
    plan = layout.Plan({})
    for index, pins in enumerate(pins_by_band):
        result = layout.Band(plan, f"band{index}", 4, 5, 20.0 * index)
        for net, x in pins:
            result.pin(net, x, 20.0 * index + 15.0)
    plan.place_trunks()
    return plan


def test_clock_gets_two_mirrored_trunks():
    plan = planned([[("p1e", 10.0)], [("p1e", 12.0)]])
    left, right = plan.trunks["p1e"]
    assert left == pytest.approx(-right) and right > 0


def test_twins_get_mirrored_trunks():
    plan = planned([[("out_p", -10.0), ("out_n", 10.0)], [("out_p", -12.0), ("out_n", 12.0)]])
    assert plan.trunks["out_p"] == [pytest.approx(-plan.trunks["out_n"][0])]


def test_shielded_trunk_has_vssa_trunks_on_both_sides():
    plan = planned([[("x_p", -10.0), ("x_n", 10.0), ("vssa", 0.0)],
                    [("x_p", -12.0), ("x_n", 12.0), ("vssa", 0.0)]])
    for net in ("x_p", "x_n"):
        x = plan.trunks[net][0]
        for side in (-1, 1):
            shield = min(plan.shields, key=lambda key: abs(key - x - side * layout.TRUNK_PITCH))
            assert shield == pytest.approx(x + side * layout.TRUNK_PITCH)
            assert plan.shields[shield] == (0, 1)
            assert net in plan.guarded[shield]

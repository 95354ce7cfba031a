# ============================================================================
# test_routes.py  --  routes between external parts' pins, and the deck
# ============================================================================

import math
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import routes  # noqa: E402
from clevra.waveform import MeasurementError  # noqa: E402

OUTLINE = (0.0, 0.0, 100.0, 50.0)
CARRIED = "carried in spice/clevra_pa.sp"


def strip(length, width=5.0, thickness=3.0):
    """Grover's strip by hand, H, for lengths in um longer than w + t."""
    l, wt = length * 1e-6, (width + thickness) * 1e-6
    return 2e-7 * l * (math.log(2 * l / wt) + 0.5 + wt / (3 * l))


def drawn(tmp_path, shapes):
    """A clevra_core of TopMetal2 pins (name, x0, y0, x1, y1) in a 100 by 50 um outline."""
    library = gdstk.Library()
    cell = library.new_cell("clevra_core")
    for name, x0, y0, x1, y1 in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=134, datatype=0))
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=134, datatype=2))
        cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=134, texttype=25))
    cell.add(gdstk.rectangle(OUTLINE[:2], OUTLINE[2:], layer=189, datatype=4))
    path = tmp_path / "clevra_core.gds"
    library.write_gds(str(path))
    return path


def one_route(tmp_path, shapes, parts, inductance=100e-12):
    pins, outline = routes.drawn_pins(drawn(tmp_path, shapes))
    return routes.routes(pins, outline, parts, {part: inductance for part in parts}, {})


# ----------------------------------------------------------------------------
# Routes from drawn pins
# ----------------------------------------------------------------------------

def test_span_along_one_edge(tmp_path):
    # two top-edge pins with 10 um between their facing sides
    found = one_route(tmp_path, [("C1", 20, 46, 28, 50), ("M1", 38, 44, 44, 50)], {"Xls1": ("C1", "M1")})
    _, _, _, width, length, inductance, resistance, problem = found[0]
    assert (width, length, problem) == (5.0, pytest.approx(10.0), "")
    assert inductance == pytest.approx(strip(10.0), rel=1e-9, abs=0.0)
    assert resistance == pytest.approx(0.011 * 10.0 / 5.0, rel=1e-9, abs=0.0)


def test_span_twice_as_long_is_not_the_same(tmp_path):
    found = one_route(tmp_path, [("C1", 20, 46, 28, 50), ("M1", 48, 44, 54, 50)], {"Xls1": ("C1", "M1")})
    assert found[0][4] == pytest.approx(20.0)
    assert found[0][5] == pytest.approx(strip(20.0), rel=1e-9, abs=0.0)
    assert found[0][5] > 2 * strip(10.0)


def test_route_round_the_corner_adds_its_segments(tmp_path):
    # RFIN on the left edge, 26 um below the top; INL on the top edge, 30 um from the corner
    found = one_route(tmp_path, [("RFIN", 0, 20, 6, 24), ("INL", 30, 44, 35, 50)], {"Xtlin": ("RFIN", "INL")})
    assert found[0][4] == pytest.approx(56.0)
    assert found[0][5] == pytest.approx(strip(26.0) + strip(30.0), rel=1e-9, abs=0.0)


def test_route_takes_the_nearer_way_round(tmp_path):
    # a top pin near the right corner and a bottom pin near the right corner
    found = one_route(tmp_path, [("C3", 90, 46, 96, 50), ("VO", 88, 0, 94, 4)], {"Xlc3": ("C3", "VO")})
    assert found[0][4] == pytest.approx(4.0 + 50.0 + 6.0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_nearest_shape_of_a_pin_is_taken_in_either_order(tmp_path, order):
    vd = [("VD2", 4, 46, 10, 50), ("VD2", 60, 46, 66, 50)]
    shapes = [vd[order[0]], vd[order[1]], ("C2", 70, 46, 78, 50)]
    found = one_route(tmp_path, shapes, {"Xlc2": ("C2", "VD2")})
    assert found[0][4] == pytest.approx(4.0)


def test_part_below_its_route_fails(tmp_path):
    found = one_route(tmp_path, [("C1", 20, 46, 28, 50), ("M1", 38, 44, 44, 50)], {"Xls1": ("C1", "M1")},
                      inductance=3e-12)
    assert found[0][7] == "below its route"
    assert routes.route_report(found, "title") == ["Xls1 (below its route)"]


def test_missing_pin_fails(tmp_path):
    found = one_route(tmp_path, [("C1", 20, 46, 28, 50)], {"Xls1": ("C1", "M1")})
    assert found[0][4] is None and "M1" in found[0][7]
    assert routes.route_report(found, "title") == ["Xls1 (no pin M1)"]


def test_pin_off_the_edge_fails(tmp_path):
    found = one_route(tmp_path, [("C1", 20, 46, 28, 50), ("M1", 38, 30, 44, 36)], {"Xls1": ("C1", "M1")})
    assert found[0][4] is None and "edge" in found[0][7]


# ----------------------------------------------------------------------------
# Pins that the tile joins
# ----------------------------------------------------------------------------

def tile_rows(tmp_path, shapes, parts, sizes=None, names=("E1",)):
    pins, outline = routes.drawn_pins(drawn(tmp_path, shapes))
    covered = routes.covers(pins, outline, parts, {}, sizes or {})
    return routes.tile_pins(pins, outline, covered, names)


PAIR = [("C1", 40, 46, 48, 50), ("VD1", 50, 46, 58, 50)]   # a coil's pins, 40 to 58 um along the top


def test_pin_inside_a_span_fails(tmp_path):
    shapes = [("C3", 20, 46, 28, 50), ("OUTL", 70, 44, 78, 50), ("E3", 40, 46, 50, 50)]
    (row,) = tile_rows(tmp_path, shapes, {"Xtlout": ("C3", "OUTL")}, names=("E3",))
    assert row[2] == ["Xtlout's route"] and "Xtlout" in row[4]
    assert routes.pin_report([row], "title") == ["E3 (covered by Xtlout's route)"]


@pytest.mark.parametrize("shape", [("E1", 30, 46, 39, 50), ("E1", 59, 46, 65, 50)])
def test_pin_inside_a_winding_fails_on_either_side(tmp_path, shape):
    # a 20 um winding may cover 58 - 20 = 38 to 40 + 20 = 60 um
    (row,) = tile_rows(tmp_path, PAIR + [shape], {"Xlc1": ("C1", "VD1")}, {"Xlc1": 20.0})
    assert row[2] == ["Xlc1's winding"]


def test_winding_half_as_wide_clears_the_same_pins(tmp_path):
    # 2 um from the pins, the kit's TopMetal2 minimum space
    for shape in (("E1", 30, 46, 38, 50), ("E1", 60, 46, 65, 50)):
        (row,) = tile_rows(tmp_path, PAIR + [shape], {"Xlc1": ("C1", "VD1")}, {"Xlc1": 10.0})
        assert row[4] == ""


def test_clear_pin_passes_with_its_link(tmp_path):
    # 10 um of TopMetal2 out at the pin's 5 um width, nothing along the edge
    shapes = PAIR + [("E1", 62, 46, 67, 50)]
    (row,) = tile_rows(tmp_path, shapes, {"Xlc1": ("C1", "VD1")}, {"Xlc1": 20.0})
    name, span, over, link, problem = row
    assert (name, span, over, problem) == ("E1", ("top", 62.0, 67.0), [], "")
    assert link[:2] == (pytest.approx(10.0), 5.0)
    assert link[2] == pytest.approx(strip(10.0, 5.0), rel=1e-9, abs=0.0)
    assert link[3] == pytest.approx(0.011 * 10.0 / 5.0, rel=1e-9, abs=0.0)
    assert routes.pin_report([row], "title") == []


def test_shapes_of_one_pin_are_in_parallel(tmp_path):
    shapes = [("E2", 10, 46, 15, 50), ("E2", 80, 46, 90, 50)]
    rows = tile_rows(tmp_path, shapes, {}, names=("E2",))
    length, widths, inductance, resistance = routes.pin_links(rows)["E2"]
    narrow, wide = strip(10.0, 5.0), routes.grover(10.0, 10.0, 3.0)
    assert widths == [5.0, 10.0]
    assert inductance == pytest.approx(narrow * wide / (narrow + wide), rel=1e-9, abs=0.0)
    assert resistance == pytest.approx(1.0 / (5.0 / 0.11 + 10.0 / 0.11), rel=1e-9, abs=0.0)


def mirrored(shapes):
    """The same pins mirrored about the outline's vertical centre line."""
    return [(name, OUTLINE[2] - x1, y0, OUTLINE[2] - x0, y1) for name, x0, y0, x1, y1 in shapes]


@pytest.mark.parametrize("flip", [False, True])
@pytest.mark.parametrize("gap, passes", [(0.7, False), (1.99, False), (2.0, True), (2.5, True)])
def test_minimum_space_from_a_winding_in_either_order(tmp_path, flip, gap, passes):
    # the winding covers 38 to 60 um, and the pin lies gap beyond its right end
    shapes = PAIR + [("E1", 60 + gap, 46, 66 + gap, 50)]
    (row,) = tile_rows(tmp_path, mirrored(shapes) if flip else shapes, {"Xlc1": ("C1", "VD1")}, {"Xlc1": 20.0})
    assert row[2] == []
    if passes:
        assert row[4] == "" and row[3] is not None
    else:
        assert row[4] == f"{gap:.2f} um from Xlc1's winding, under the 2.0 um minimum space"
        assert row[3] is None
        assert routes.pin_report([row], "title") == [f"E1 ({row[4]})"]


@pytest.mark.parametrize("flip", [False, True])
def test_minimum_space_from_a_route(tmp_path, flip):
    # TLout's route runs along the top edge from 28 to 70 um
    line = [("C3", 20, 46, 28, 50), ("OUTL", 70, 44, 78, 50)]
    near = tile_rows(tmp_path, (mirrored if flip else list)(line + [("E3", 79.3, 46, 86, 50)]),
                     {"Xtlout": ("C3", "OUTL")}, names=("E3",))
    clear = tile_rows(tmp_path, (mirrored if flip else list)(line + [("E3", 80, 46, 86, 50)]),
                      {"Xtlout": ("C3", "OUTL")}, names=("E3",))
    assert near[0][4] == "1.30 um from Xtlout's pin OUTL, under the 2.0 um minimum space"
    assert clear[0][4] == ""


@pytest.mark.parametrize("flip", [False, True])
def test_nearest_of_two_elements_is_named_in_either_order(tmp_path, flip):
    # a line's pin 1.5 um to one side, a winding 0.7 um to the other, the nearer named first
    shapes = [("RFIN", 0, 20, 6, 24), ("INL", 20, 44, 25, 50), ("C1", 55, 46, 60, 50), ("VD1", 62, 46, 67, 50),
              ("E1", 26.5, 46, 36.3, 50)]
    (row,) = tile_rows(tmp_path, mirrored(shapes) if flip else shapes,
                       {"Xtlin": ("RFIN", "INL"), "Xlc1": ("C1", "VD1")}, {"Xlc1": 30.0})
    assert row[4] == "0.70 um from Xlc1's winding, 1.50 um from Xtlin's pin INL, under the 2.0 um minimum space"


# A line's pin INL at 20 to 25 um and a coil's pins at 55 to 67 um, whose
# 30 um winding may cover 37 to 85 um, leave a channel 27 to 35 um along
# the top edge, 8 um wide and 32 um deep.
NARROW = [("RFIN", 0, 20, 6, 24), ("INL", 20, 44, 25, 50), ("C1", 55, 46, 60, 50), ("VD1", 62, 46, 67, 50),
          ("E1", 28, 46, 35, 50)]
NARROW_PARTS = {"Xtlin": ("RFIN", "INL"), "Xlc1": ("C1", "VD1")}


@pytest.mark.parametrize("flip", [False, True])
def test_narrow_channel_carries_the_link_past_the_winding(tmp_path, flip, capsys):
    (row,) = tile_rows(tmp_path, mirrored(NARROW) if flip else NARROW, NARROW_PARTS, {"Xlc1": 30.0})
    length, width, inductance, resistance, segments, channel = row[3]
    assert row[4] == ""
    assert (length, width) == (pytest.approx(32.0), pytest.approx(8.0))
    assert segments == [(pytest.approx(32.0), pytest.approx(8.0))]
    assert inductance == pytest.approx(strip(32.0, 8.0), rel=1e-9, abs=0.0)
    assert resistance == pytest.approx(0.011 * 32.0 / 8.0, rel=1e-9, abs=0.0)
    assert channel[1] - channel[0] == pytest.approx(8.0) and channel[2] == pytest.approx(32.0)
    assert channel[3] == "past Xlc1, 30.0 um out"
    routes.pin_report([row], "title")
    assert "32.0 x 8.0" in capsys.readouterr().out


def test_channel_as_wide_as_deep_takes_the_strap(tmp_path):
    # the same pins with a 10 um winding: 45 to 65 um, a channel 27 to 43 um, 16 wide and 12 deep
    (row,) = tile_rows(tmp_path, NARROW, NARROW_PARTS, {"Xlc1": 10.0})
    assert row[3][:2] == (pytest.approx(10.0), pytest.approx(7.0))
    assert row[3][2] == pytest.approx(strip(10.0, 7.0), rel=1e-9, abs=0.0)
    assert row[3][5][3] == "in the channel, 10 um out"


@pytest.mark.parametrize("flip", [False, True])
def test_link_clears_the_lower_side_in_either_order(tmp_path, flip):
    # a 20 um winding over 2 to 30 um and a 15 um one over 47 to 65 um leave
    # a channel 32 to 45 um, 13 wide, which the link leaves past the lower
    shapes = [("VD1", 10, 46, 15, 50), ("C1", 17, 46, 22, 50), ("C2", 50, 46, 55, 50), ("VD2", 57, 46, 62, 50),
              ("E2", 33, 46, 44, 50)]
    (row,) = tile_rows(tmp_path, mirrored(shapes) if flip else shapes,
                       {"Xlc1": ("C1", "VD1"), "Xlc2": ("C2", "VD2")}, {"Xlc1": 20.0, "Xlc2": 15.0}, names=("E2",))
    assert row[3][:2] == (pytest.approx(17.0), pytest.approx(13.0))
    assert row[3][2] == pytest.approx(strip(17.0, 13.0), rel=1e-9, abs=0.0)
    assert row[3][5][3] == "past Xlc2, 15.0 um out"


def test_channel_between_two_lines_fails(tmp_path):
    # TLin's pin INL and TLout's pin C3 on either side, 10 um apart, with no coil to pass
    shapes = [("RFIN", 0, 20, 6, 24), ("INL", 20, 44, 25, 50), ("C3", 37, 46, 42, 50), ("OUTL", 94, 20, 100, 24),
              ("E1", 28, 46, 34, 50)]
    (row,) = tile_rows(tmp_path, shapes, {"Xtlin": ("RFIN", "INL"), "Xtlout": ("C3", "OUTL")})
    assert (row[3], row[4]) == (None, "no ground past either side of its channel")
    assert routes.pin_report([row], "title") == ["E1 (no ground past either side of its channel)"]


def test_missing_pin_and_pin_off_the_edge_fail(tmp_path):
    rows = tile_rows(tmp_path, PAIR + [("E2", 62, 30, 67, 36)], {"Xlc1": ("C1", "VD1")}, {"Xlc1": 20.0},
                     names=("E1", "E2"))
    assert [row[4] for row in rows] == ["no pin", "a pin shape not on the outline's edge"]
    assert len(routes.pin_report(rows, "title")) == 2
    with pytest.raises(MeasurementError, match="E1: no pin"):
        routes.link_rows(rows)


def test_coil_without_its_size_fails(tmp_path):
    with pytest.raises(MeasurementError, match="Xlc1"):
        tile_rows(tmp_path, PAIR + [("E1", 62, 46, 67, 50)], {"Xlc1": ("C1", "VD1")}, {})


def test_datasheet_rows_give_each_link(tmp_path):
    rows = tile_rows(tmp_path, [("E3", 10, 46, 15, 50), ("E3", 80, 46, 85, 50)], {}, names=("E3",))
    (row,) = routes.link_rows(rows)
    assert row[:5] == ("E3 link", "E3, tile ground", "none", "5.0, 5.0", "10.0")
    assert float(row[5]) == pytest.approx(1e12 * strip(10.0, 5.0) / 2, abs=0.01)


# ----------------------------------------------------------------------------
# Mutual inductance of a link and a winding
# ----------------------------------------------------------------------------

def grover_parallel(length, distance):
    """Grover's two equal parallel filaments side by side, H, lengths in um."""
    l, d = length * 1e-6, distance * 1e-6
    return 2e-7 * l * (math.log(l / d + math.sqrt(1 + l * l / (d * d))) - math.sqrt(1 + d * d / (l * l)) + d / l)


def grover_offset(first, second, gap, distance):
    """Grover's parallel filaments of lengths first and second whose near ends
    lie gap apart along their axis, H, lengths in um."""
    d = distance * 1e-6
    alpha, beta, gamma, delta = (x * 1e-6 for x in (first + second + gap, first + gap, second + gap, gap))

    def term(x):
        return x * math.asinh(x / d) - math.hypot(x, d)

    return 1e-7 * (term(alpha) - term(beta) - term(gamma) + term(delta))


def test_equal_parallel_filaments_give_grovers_closed_form():
    found = routes.filament_mutual(((0.0, 0.0), (0.0, 40.0)), ((9.0, 0.0), (9.0, 40.0)))
    assert found == pytest.approx(grover_parallel(40.0, 9.0), rel=1e-9, abs=0.0)
    assert found == pytest.approx(11.18e-12, rel=1e-3, abs=0.0)
    assert routes.filament_mutual(((0.0, 0.0), (0.0, 80.0)), ((9.0, 0.0), (9.0, 80.0))) > 2 * found


@pytest.mark.parametrize("order", [False, True])
def test_offset_filaments_of_unequal_lengths_in_either_order(order):
    # 30 um from 0 to 30 and 12 um from 35 to 47 along the axis, 6 um apart
    pair = [((0.0, 0.0), (0.0, 30.0)), ((6.0, 35.0), (6.0, 47.0))]
    found = routes.filament_mutual(*(reversed(pair) if order else pair))
    assert found == pytest.approx(grover_offset(30.0, 12.0, 5.0, 6.0), rel=1e-9, abs=0.0)
    assert 0.0 < found < routes.filament_mutual(pair[0], ((6.0, 10.0), (6.0, 22.0)))


def test_collinear_filaments_give_grovers_form_without_distance():
    # 20 and 10 um on one line with 4 um between their ends
    found = routes.filament_mutual(((0.0, 0.0), (20.0, 0.0)), ((24.0, 0.0), (34.0, 0.0)))
    l, m, s = 20e-6, 10e-6, 4e-6
    assert found == pytest.approx(1e-7 * ((l + m + s) * math.log(l + m + s) - (l + s) * math.log(l + s)
                                          - (m + s) * math.log(m + s) + s * math.log(s)), rel=1e-9, abs=0.0)
    assert found == pytest.approx(routes.filament_mutual(((0.0, 0.0), (20.0, 0.0)), ((24.0, 1e-3), (34.0, 1e-3))),
                                  rel=1e-3, abs=0.0)


def test_reversed_segment_flips_the_sign():
    link = [((0.0, 0.0), (0.0, 40.0), 9.7)]
    side = [((12.0, 35.0), (12.0, 5.0), 5.0)]
    reversed_side = [((12.0, 5.0), (12.0, 35.0), 5.0)]
    down = routes.conductor_mutual(link, side)
    assert down < 0.0
    assert routes.conductor_mutual(link, reversed_side) == pytest.approx(-down, rel=1e-12, abs=0.0)
    assert routes.conductor_mutual(side, link) == pytest.approx(down, rel=1e-12, abs=0.0)


def test_perpendicular_segments_give_zero():
    assert routes.filament_mutual(((0.0, 0.0), (0.0, 40.0)), ((5.0, 10.0), (30.0, 10.0))) == 0.0
    assert routes.conductor_mutual([((0.0, 0.0), (0.0, 40.0), 9.7)], [((8.0, 38.0), (40.0, 38.0), 5.0)]) == 0.0


def test_wide_strips_approach_their_filaments_far_apart():
    near = routes.strip_mutual(((0.0, 0.0), (0.0, 40.0), 9.7), ((9.35, 0.0), (9.35, 40.0), 5.0))
    far = routes.strip_mutual(((0.0, 0.0), (0.0, 40.0), 9.7), ((200.0, 0.0), (200.0, 40.0), 5.0))
    assert far == pytest.approx(grover_parallel(40.0, 200.0), rel=1e-3, abs=0.0)
    assert near != pytest.approx(grover_parallel(40.0, 9.35), rel=0.01, abs=0.0)


@pytest.mark.parametrize("first, second, message", [
    (((0.0, 0.0), (0.0, 40.0)), ((5.0, 0.0), (25.0, 30.0)), "neither parallel nor perpendicular"),
    (((0.0, 0.0), (0.0, 0.0)), ((5.0, 0.0), (5.0, 30.0)), "no length"),
    (((0.0, 0.0), (0.0, math.nan)), ((5.0, 0.0), (5.0, 30.0)), "not two pairs of points"),
    (((0.0, 0.0), (0.0, 40.0, 1.0)), ((5.0, 0.0), (5.0, 30.0)), "not two pairs of points"),
    (((0.0, 0.0), (0.0, 40.0)), ((0.0, 30.0), (0.0, 50.0)), "overlap on one line"),
])
def test_garbled_filaments_fail(first, second, message):
    with pytest.raises(MeasurementError, match=message):
        routes.filament_mutual(first, second)


def test_garbled_strips_fail():
    with pytest.raises(MeasurementError, match="width"):
        routes.strip_mutual(((0.0, 0.0), (0.0, 40.0), 0.0), ((9.0, 0.0), (9.0, 40.0), 5.0))
    with pytest.raises(MeasurementError, match="no strips"):
        routes.conductor_mutual([], [((9.0, 0.0), (9.0, 40.0), 5.0)])


# A coil's pins C1 at 30 to 38 um and VD1 at 20 to 28 um, the first and
# second pins of Xlc1, with a link left of the pair
PINS_C1, PINS_VD1 = ("top", 30.0, 38.0), ("top", 20.0, 28.0)


def test_winding_leaves_its_outer_pin_away_from_the_edge_and_turns_toward_the_link():
    strips = routes.winding_strips(PINS_C1, PINS_VD1, 8.0, 30.0, 5.0, 2.0)
    # from C1's centre to the outer side at the corner, up it, and over the top toward the link
    assert [a for a, _, _ in strips][:3] == [(34.0, 0.0), (35.5, 0.0), (35.5, 27.5)]
    assert strips[2][1] == (pytest.approx(10.5), 27.5)
    # the inner end crosses to the edge and runs along it to VD1's centre
    assert strips[-2][1] == (pytest.approx(21.5), 0.0) and strips[-1][1] == (24.0, 0.0)
    # eight sides of two turns of 5 um at a 7 um pitch in a 30 um square, less the lead in at the edge
    sides = [math.dist(a, b) for a, b, _ in strips[1:-2]]
    assert sides == pytest.approx([27.5, 25.0, 25.0, 18.0, 18.0, 11.0, 11.0, 4.0], abs=1e-9)
    # the side nearest the link carries the current toward the edge
    near = min(strips[1:-2], key=lambda strip: strip[0][0] + strip[1][0])
    assert near[0][0] == near[1][0] == 10.5 and near[1][1] < near[0][1]


@pytest.mark.parametrize("flip", [False, True])
def test_link_beside_a_winding_couples_against_it_in_either_order(flip):
    def place(span):
        return (span[0], 60.0 - span[2], 60.0 - span[1]) if flip else span

    link = [((58.0 if flip else 2.0, 0.0), (58.0 if flip else 2.0, 32.0), 6.0)]
    unflipped = [((2.0, 0.0), (2.0, 32.0), 6.0)]
    winding = routes.winding_strips(place(PINS_C1), place(PINS_VD1), link[0][0][0], 30.0, 5.0, 2.0)
    found = routes.conductor_mutual(link, winding)
    assert found < 0.0
    assert found == pytest.approx(
        routes.conductor_mutual(unflipped, routes.winding_strips(PINS_C1, PINS_VD1, 2.0, 30.0, 5.0, 2.0)),
        rel=1e-9, abs=0.0)
    swapped = routes.winding_strips(place(PINS_VD1), place(PINS_C1), link[0][0][0], 30.0, 5.0, 2.0)
    assert routes.conductor_mutual(link, swapped) == pytest.approx(-found, rel=1e-9, abs=0.0)


@pytest.mark.parametrize("toward, size, turns, message", [
    (25.0, 30.0, 2.0, "lies within the pins"),
    (2.0, 30.0, 1.3, "turns"),
    (2.0, 25.0, 2.0, "do not fit"),
])
def test_garbled_winding_fails(toward, size, turns, message):
    with pytest.raises(MeasurementError, match=message):
        routes.winding_strips(PINS_C1, PINS_VD1, toward, size, 5.0, turns)


def test_link_without_its_winding_fails(tmp_path):
    rows = tile_rows(tmp_path, NARROW, NARROW_PARTS, {"Xlc1": 30.0})
    pins, outline = routes.drawn_pins(drawn(tmp_path, NARROW))
    found = routes.link_mutuals(pins, outline, rows, NARROW_PARTS, {"Xlc1": 30.0}, {"Xlc1": 5.0}, {"Xlc1": 2.0})
    ((name, part, link_mutual, return_mutual, conductors),) = found
    assert (name, part, return_mutual) == ("E1", "Xlc1", 0.0)
    assert [label for label, _, _ in conductors] == ["E1 link", "Xlc1 winding"]
    # C1 lies nearer the link here, so the winding starts from VD1's end and
    # its side nearest the link carries C1's current away from the edge
    assert link_mutual > 0.0
    with pytest.raises(MeasurementError, match="no winding of Xlc1"):
        routes.link_mutuals(pins, outline, rows, NARROW_PARTS, {"Xlc1": 30.0}, {"Xlc1": 5.0}, {})
    with pytest.raises(MeasurementError, match="no link of E1"):
        routes.link_mutuals(pins, outline, [], NARROW_PARTS, {"Xlc1": 30.0}, {"Xlc1": 5.0}, {"Xlc1": 2.0})


# ----------------------------------------------------------------------------
# Parts and widths from their files
# ----------------------------------------------------------------------------

def test_coil_and_line_inductance_from_a_deck():
    text = "Xls1    C1X  M1X   clevra_coil l=40p rdc=0.194\nXtl  A  B  GND  clevra_line z0=50 deg=90 $ q\n"
    assert routes.part_inductance(text, "Xls1", "deck") == pytest.approx(40e-12)
    assert routes.part_inductance(text, "Xtl", "deck") == pytest.approx(50 * 0.25 / 27e9)
    with pytest.raises(MeasurementError, match="Xlc1"):
        routes.part_inductance(text, "Xlc1", "deck")
    with pytest.raises(MeasurementError, match="neither"):
        routes.part_inductance("Xls1  A  B  clevra_coil l=4n\n", "Xls1", "deck")


def test_coil_widths_from_the_table(tmp_path):
    widths = routes.coil_widths(0)
    assert widths["Xls1"] == 5.0 and "Xlc3" in widths
    sizes = routes.coil_sizes(0)
    assert sizes["Xlc3"] > sizes["Xlc1"] > sizes["Xls2"] > widths["Xls2"]
    assert routes.coil_widths(1)["Xlc3a"] == 5.0
    garbled = tmp_path / "coils.md"
    garbled.write_text("# Coil windings\n\nno table\n")
    with pytest.raises(MeasurementError):
        routes.coil_widths(0, str(garbled))


# ----------------------------------------------------------------------------
# The script and the deck
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def printed():
    return subprocess.run([sys.executable, str(ROOT / "layout" / "clevra_core.py")], cwd=ROOT,
                          capture_output=True, text=True, timeout=900)


def test_script_passes_every_pin_that_the_tile_joins(printed):
    assert printed.returncode == 0, printed.stdout[-1500:] + printed.stderr[-1500:]
    rows = re.findall(r"^(E[123]|GND|VCC) +(top|right|bottom|left) +[0-9.]+ +[0-9.]+(?: +\S+){4}  (.+)$",
                      printed.stdout, re.MULTILINE)
    assert sorted({name for name, _, _ in rows}) == sorted(routes.TILE_PINS)
    assert all(check == "clear" for _, _, check in rows)
    for name in routes.LINKED:
        assert re.search(rf"^{name} link, \d shapes? in parallel: ", printed.stdout, re.MULTILINE), name


def test_script_passes_every_route(printed):
    assert printed.returncode == 0, printed.stdout[-1500:] + printed.stderr[-1500:]
    rows = re.findall(r"^(X\w+) +\S+ +[0-9.]+ +[0-9.]+ +[0-9.]+ +[0-9.]+ +[0-9.]+ +(\S.*)$", printed.stdout, re.MULTILINE)
    assert sorted(part for part, _ in rows) == sorted(routes.PA_PARTS)
    assert all(check == "ok" for _, check in rows)


def test_series_wiring_of_the_deck_is_the_printed_figures(printed):
    if CARRIED not in printed.stdout:
        pytest.fail("the script printed no carried figures")
    block = printed.stdout.split(CARRIED + "\n", 1)[1].split("\n\n", 1)[0]
    values = {}
    for line in block.splitlines():
        found = re.fullmatch(r"\s*\.param (\w+) = (\S+)", line)
        if found is None:
            pytest.fail(f"unparsed line {line!r}")
        values[found.group(1)] = found.group(2)
    text = (ROOT / "spice" / "clevra_pa.sp").read_text()
    wiring = text.split("Series wiring of the core", 1)[1].split("* emitter returns", 1)[0]
    deck = {}
    for line in wiring.splitlines():
        if line.startswith(".param"):
            deck.update(re.findall(r"\b(\w+)\s*=\s*(\S+)", line.split("$", 1)[0]))
    assert deck, "no .param lines in the series wiring of spice/clevra_pa.sp"
    assert deck == values
    for part in routes.PA_PARTS:
        carried = set(routes.route_names(part)) <= set(deck)
        assert carried == (part not in routes.LINES), part


def test_deck_couples_e1s_return_to_lc1s_winding_as_printed(printed):
    assert printed.returncode == 0, printed.stdout[-1500:] + printed.stderr[-1500:]
    found = re.search(r"^E1 return and Xlc1's winding: M ([-+][0-9.]+) pH of the link and ([-+][0-9.]+) pH inside "
                      r"the core, ([-+][0-9.]+) pH, k ([-+][0-9.]+) against ([0-9.]+) and ([0-9.]+) pH$",
                      printed.stdout, re.MULTILINE)
    assert found, "the script printed no coupling of E1's return"
    link, inside, total, k, own, coil = map(float, found.groups())
    assert total == pytest.approx(link + inside, abs=0.011)
    assert k == pytest.approx(total / math.sqrt(own * coil), abs=0.0011)
    assert total < 0.0 and abs(link) > abs(inside)

    # E1's side first, so that the sign of me1 holds from E1 out to the ground
    text = (ROOT / "spice" / "clevra_pa.sp").read_text()
    line = re.search(r"^Xlc1\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+clevra_coil_coupled\b(.*)$", text, re.MULTILINE)
    assert line, "Xlc1 is not a clevra_coil_coupled"
    assert line.group(1) == re.search(r"^Llc1\s+\S+\s+(\S+)", text, re.MULTILINE).group(1)
    assert line.group(3) == re.search(r"^Re1\s+E1\s+(\S+)", text, re.MULTILINE).group(1)
    assert line.group(4) == "GND"
    assert re.search(r"\blside=\{le1\}", line.group(5)) and re.search(r"\bm=\{me1\}", line.group(5))
    assert re.search(r"^Le1\s", text, re.MULTILINE) is None


# ----------------------------------------------------------------------------
# Datasheet block
# ----------------------------------------------------------------------------

def test_datasheet_rows_give_each_route(tmp_path):
    found = one_route(tmp_path, [("C1", 10, 45, 18, 50), ("M1", 58, 45, 66, 50)], {"Xls1": ("C1", "M1")})
    (row,) = routes.route_rows(found)
    assert row[:3] == ("Ls1", "C1, M1", "100.0")
    assert row[4] == "40.0"
    assert float(row[5]) == pytest.approx(1e12 * strip(40.0), abs=0.01)
    assert row[7] == "winding plus route"


def test_datasheet_rows_refuse_a_missing_pin(tmp_path):
    found = one_route(tmp_path, [("C1", 10, 45, 18, 50)], {"Xls1": ("C1", "M1")})
    with pytest.raises(MeasurementError, match="no pin M1"):
        routes.route_rows(found)


def test_datasheet_block_fails_on_a_missing_gds(tmp_path):
    sheet = tmp_path / "datasheet.rst"
    sheet.write_text(".. element routes begin\n\n.. element routes end\n")
    assert routes.main([str(tmp_path / "none.gds"), str(sheet)]) == 1
    assert sheet.read_text() == ".. element routes begin\n\n.. element routes end\n"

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
    assert inductance == pytest.approx(strip(10.0), rel=1e-9)
    assert resistance == pytest.approx(0.011 * 10.0 / 5.0, rel=1e-9)


def test_span_twice_as_long_is_not_the_same(tmp_path):
    found = one_route(tmp_path, [("C1", 20, 46, 28, 50), ("M1", 48, 44, 54, 50)], {"Xls1": ("C1", "M1")})
    assert found[0][4] == pytest.approx(20.0)
    assert found[0][5] == pytest.approx(strip(20.0), rel=1e-9)
    assert found[0][5] > 2 * strip(10.0)


def test_route_round_the_corner_adds_its_segments(tmp_path):
    # RFIN on the left edge, 26 um below the top; INL on the top edge, 30 um from the corner
    found = one_route(tmp_path, [("RFIN", 0, 20, 6, 24), ("INL", 30, 44, 35, 50)], {"Xtlin": ("RFIN", "INL")})
    assert found[0][4] == pytest.approx(56.0)
    assert found[0][5] == pytest.approx(strip(26.0) + strip(30.0), rel=1e-9)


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
    assert link[2] == pytest.approx(strip(10.0, 5.0), rel=1e-9)
    assert link[3] == pytest.approx(0.011 * 10.0 / 5.0, rel=1e-9)
    assert routes.pin_report([row], "title") == []


def test_shapes_of_one_pin_are_in_parallel(tmp_path):
    shapes = [("E2", 10, 46, 15, 50), ("E2", 80, 46, 90, 50)]
    rows = tile_rows(tmp_path, shapes, {}, names=("E2",))
    length, widths, inductance, resistance = routes.pin_links(rows)["E2"]
    narrow, wide = strip(10.0, 5.0), routes.grover(10.0, 10.0, 3.0)
    assert widths == [5.0, 10.0]
    assert inductance == pytest.approx(narrow * wide / (narrow + wide), rel=1e-9)
    assert resistance == pytest.approx(1.0 / (5.0 / 0.11 + 10.0 / 0.11), rel=1e-9)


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
    assert inductance == pytest.approx(strip(32.0, 8.0), rel=1e-9)
    assert resistance == pytest.approx(0.011 * 32.0 / 8.0, rel=1e-9)
    assert channel[1] - channel[0] == pytest.approx(8.0) and channel[2] == pytest.approx(32.0)
    assert channel[3] == "past Xlc1, 30.0 um out"
    routes.pin_report([row], "title")
    assert "32.0 x 8.0" in capsys.readouterr().out


def test_channel_as_wide_as_deep_takes_the_strap(tmp_path):
    # the same pins with a 10 um winding: 45 to 65 um, a channel 27 to 43 um, 16 wide and 12 deep
    (row,) = tile_rows(tmp_path, NARROW, NARROW_PARTS, {"Xlc1": 10.0})
    assert row[3][:2] == (pytest.approx(10.0), pytest.approx(7.0))
    assert row[3][2] == pytest.approx(strip(10.0, 7.0), rel=1e-9)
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
    assert row[3][2] == pytest.approx(strip(17.0, 13.0), rel=1e-9)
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

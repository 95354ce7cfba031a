# ============================================================================
# test_estimates.py  --  wiring estimates, supply straps and emitter offsets
# ============================================================================

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import estimates  # noqa: E402
from floorplan import BAND_Y  # noqa: E402


def strip(length, width, thickness=3.0):
    """Grover's strip by hand, H, for lengths in um longer than w + t."""
    l, wt = length * 1e-6, (width + thickness) * 1e-6
    return 2e-7 * l * (math.log(2 * l / wt) + 0.5 + wt / (3 * l))


def drawn(first_arm, second_arm):
    """A drawing with the VCC pin's label at x 206 and two driver straps."""
    return {"supply": {"arms": {2: (203.0, 228.0)}},
            "vd": {1: {"arm": first_arm, "vcc_y": (20.0, 24.0)},
                   2: {"arm": second_arm, "vcc_y": (40.0, 44.0)}}}


# ----------------------------------------------------------------------------
# VCC straps to the driver resistors
# ----------------------------------------------------------------------------

def test_strap_along_the_bar_and_up_its_arm():
    found = estimates.vcc_straps(drawn((63.0, 88.0), (327.0, 352.0)))
    along, rise = 206.0 - 75.5, BAND_Y + 22.0 - 4.0
    name, length, width, r, l, _ = found[0]
    assert (name, width) == ("VCC strap to Xrvd1", 25.0)
    assert length == pytest.approx(along + rise)
    assert r == pytest.approx(0.011 * along / 8.0 + 0.011 * rise / 25.0, rel=1e-9)
    assert l == pytest.approx(strip(along, 8.0) + strip(rise, 25.0), rel=1e-9)


def test_strap_right_of_the_pin_and_higher_is_longer():
    found = estimates.vcc_straps(drawn((63.0, 88.0), (327.0, 352.0)))
    along, rise = 339.5 - 206.0, BAND_Y + 42.0 - 4.0
    assert found[1][0] == "VCC strap to Xrvd2"
    assert found[1][1] == pytest.approx(along + rise)
    assert found[1][4] > found[0][4]


def test_narrower_arm_has_more_resistance():
    wide = estimates.vcc_straps(drawn((63.0, 88.0), (327.0, 352.0)))
    narrow = estimates.vcc_straps(drawn((63.0, 75.5), (327.0, 352.0)))
    assert narrow[0][3] > wide[0][3] and narrow[0][2] == 12.5


def test_drawing_without_the_filters_fails():
    with pytest.raises(KeyError):
        estimates.vcc_straps({"supply": {"arms": {2: (203.0, 228.0)}}})


# ----------------------------------------------------------------------------
# The script's report
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def printed():
    return subprocess.run([sys.executable, str(ROOT / "layout" / "clevra_core.py")], cwd=ROOT,
                          capture_output=True, text=True, timeout=900)


@pytest.mark.parametrize("stage", [1, 2])
def test_every_path_of_each_driver_supply_is_judged(printed, stage):
    assert printed.returncode == 0, printed.stdout[-1500:] + printed.stderr[-1500:]
    paths = [f"VCC strap to Xrvd{stage}", f"Xrvd{stage} VCC end stack", f"Xrvd{stage} Metal1 straps",
             f"VD{stage} resistor Xrvd{stage}, each end", f"VD{stage} resistor Xrvd{stage}",
             f"Xrvd{stage} VD end stack", f"Xrvd{stage} TopMetal1 strap to the plate",
             f"VD{stage} damped capacitor's plate", f"VD{stage} bridge to the bypass",
             f"VD{stage} capacitor's plate, bridge to pin", f"VD{stage} plate to its pin", f"VD{stage} pin strap"]
    for path in paths:
        row = re.search(rf"^{re.escape(path)} +([0-9.]+) +\S+ +\S+(?: cuts?| um) +([0-9.]+) +([0-9.]+)$",
                        printed.stdout, re.MULTILINE)
        assert row, path
        assert 0.0 < float(row.group(3)) <= 1.0, path


# ----------------------------------------------------------------------------
# Output stage return
# ----------------------------------------------------------------------------

def stage3(middle):
    """Two rows of 20 cells from x 0 to 134 um, bars centred 30 um apart, the
    upper one 28.4 um below the top edge, an end strap centred on x 0 and a
    centre strap centred on middle."""
    upper, bottom = 180.0, -12.4
    lower = upper - 30.0 + (bottom + estimates.BAR_TOP)
    return {"kinds": ["unit"] * 9 + ["reference"] * 2 + ["unit"] * 9, "x0": 0.0, "x1": 134.0,
            "upper": upper, "lower": lower, "bottom": bottom, "ends": ((-7.0, 7.0), (141.0, 155.0)),
            "middle": (middle - 7.0, middle + 7.0), "gaps": {lower: [(200.0, 200.0)]}, "crossing": (0.0, 0.0)}


def test_return_with_the_straps_at_both_ends_by_hand():
    array_ = stage3(134.0)
    rise, link = estimates.HEIGHT - (180.0 - 8.4), 30.0
    strap = 2 * 0.5 ** 2 * strip(rise, 14.0) + 2 * 0.25 ** 2 * strip(link, 14.0)
    bars = 4 * 0.25 ** 2 * strip(67.0, 8.0, 5.0) / 3
    name, _, width, _, inductance, note = estimates.return3(array_)
    assert name.startswith("E3 return") and width == 14.0
    assert inductance == pytest.approx(strap + bars, rel=1e-6)
    assert "0.50 of the current" in note


def test_centre_strap_farther_from_the_right_half_costs_more():
    near, far = stage3(100.0), stage3(60.0)
    near_l, far_l = estimates.return3(near)[4], estimates.return3(far)[4]
    assert far_l > near_l
    share = float(re.search(r"([0-9.]+) of the current", estimates.return3(far)[5]).group(1))
    assert 0.5 < share < 1.0


# ----------------------------------------------------------------------------
# Output stage emitter offsets
# ----------------------------------------------------------------------------

def rows(landing, gap=None):
    """Two rows of 20 cells at the kit's pitch from x 0, the references tenth
    and eleventh, a centre strap centred on cell landing, and a lead crossing
    both bars at gap if given."""
    centres = [estimates.PITCH * (k + 0.5) for k in range(20)]
    gaps = [gap] if gap else []
    return {"kinds": ["unit"] * 9 + ["reference"] * 2 + ["unit"] * 9, "centres": centres, "bottom": -12.4,
            "upper": 181.0, "lower": 134.0, "middle": (centres[landing] - 7.0, centres[landing] + 7.0),
            "gaps": {181.0: list(gaps), 134.0: list(gaps)}}


def units(offsets, row):
    return [v for found, _, kind, v in offsets if found == row and kind == "unit"]


def test_offsets_follow_the_unit_current(monkeypatch):
    monkeypatch.setattr(estimates, "I_UNIT", 0.5e-3)
    low = estimates.bar_offsets(rows(7))
    monkeypatch.setattr(estimates, "I_UNIT", 1.0e-3)
    high = estimates.bar_offsets(rows(7))
    for row in (0, 1):
        assert units(high, row) == pytest.approx([2 * v for v in units(low, row)], rel=1e-9)


def test_offsets_follow_the_slow_metals(monkeypatch):
    slow = estimates.bar_offsets(rows(7))
    monkeypatch.setattr(estimates, "SLOW", 2 * estimates.SLOW)
    slower = estimates.bar_offsets(rows(7))
    assert units(slower, 0) == pytest.approx([2 * v for v in units(slow, 0)], rel=1e-4, abs=1e-8)


def test_units_beside_the_left_pin_sit_below_the_references():
    offsets = estimates.bar_offsets(rows(7))
    upper, lower = units(offsets, 0), units(offsets, 1)
    assert sum(v for _, _, kind, v in offsets if kind == "reference") == pytest.approx(0.0, abs=1e-12)
    assert upper[0] < lower[0] < 0.0
    assert max(upper[9:]) > 0.0 and max(lower[9:]) > 0.0


def test_centre_strap_farther_from_the_references_deepens_the_first_unit():
    near, far = (units(estimates.bar_offsets(rows(landing)), 0)[0] for landing in (9, 5))
    assert far < near < 0.0


def test_topmetal1_alone_over_the_references_deepens_the_first_unit():
    crossing = (9 * estimates.PITCH, 11 * estimates.PITCH)
    plain, crossed = (units(estimates.bar_offsets(rows(7, gap)), 0)[0] for gap in (None, crossing))
    assert crossed < plain < 0.0


@pytest.mark.parametrize("key", ["middle", "gaps", "bottom"])
def test_drawing_without_a_strap_or_bar_fails(key):
    array_ = rows(7)
    del array_[key]
    with pytest.raises(KeyError):
        estimates.bar_offsets(array_)

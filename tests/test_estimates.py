# ============================================================================
# test_estimates.py  --  driver supply straps and their densities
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

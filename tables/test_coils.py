# ============================================================================
# test_coils.py  --  coil winding sizes against hand-worked values
# ============================================================================

import math
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import coils  # noqa: E402


def test_wheeler_by_hand():
    # 2 turns of 5 um in 95.1 um: inner 71.1 um, mean 83.1 um, fill 0.1444
    henry = 2.34 * 4e-7 * 3.141592653589793 * 4 * 83.1e-6 / (1 + 2.75 * 24 / 166.2)
    assert coils.inductance(95.1, 2, 5.0) == pytest.approx(henry, rel=1e-9)
    assert henry == pytest.approx(700e-12, rel=0.002)


def test_size_for_inductance():
    outer = coils.outer_for(700e-12, 2, 5.0)
    assert coils.inductance(outer, 2, 5.0) == pytest.approx(700e-12, rel=1e-6)
    assert coils.outer_for(1400e-12, 2, 5.0) > 1.5 * outer


def test_winding_resistance_and_current():
    found = coils.winding(700e-12, 2, 5.0, 43.2)
    assert found["length_um"] == pytest.approx(4 * 2 * 83.1, rel=0.002)
    assert found["rdc_ohm"] == pytest.approx(0.011 * found["length_um"] / 5.0, rel=1e-9)
    assert found["ratio"] == pytest.approx(43.2 / 80.0, rel=1e-9)


def test_temperature_coefficient_sign():
    assert coils.rdc_at(1.0, 85) == pytest.approx(1 + 3.8e-3 * 58, rel=1e-9)
    assert coils.rdc_at(1.0, -20) == pytest.approx(1 - 3.8e-3 * 47, rel=1e-9)


def test_narrow_winding_fails(monkeypatch):
    monkeypatch.setattr(coils, "COILS", [("Lx", "Xlx", 700e-12, 2.0, 2.0, 43.2, "output collector")])
    with pytest.raises(SystemExit, match="43.2 mA"):
        coils.table()


def test_winding_that_does_not_fit_fails():
    with pytest.raises(ValueError):
        coils.inductance(20.0, 2, 5.0)


def test_hole_narrower_than_spacing_fails():
    # one turn of 5 pH at 5 um leaves a 0.76 um hole
    with pytest.raises(ValueError, match="hole"):
        coils.winding(5e-12, 1, 5.0, 2.0)
    assert coils.winding(5e-12, 1, 2.0, 2.0)["outer_um"] > 2 * 2.0 + 2.0


def test_pc_inductance_from_the_deck():
    deck = "Xlc3a   C3AX    voaw    clevra_coil l=700p rdc=1.463 $ note\nXls2    C2X     M2X     clevra_coil l=5p rdc=0.089\n"
    assert coils.pc_inductance("Xlc3a", deck) == pytest.approx(700e-12, rel=1e-12)
    assert coils.pc_inductance("Xls2", deck) == pytest.approx(5e-12, rel=1e-12)
    with pytest.raises(SystemExit, match="Xlc1"):
        coils.pc_inductance("Xlc1", deck)
    with pytest.raises(SystemExit, match="Xls2"):
        coils.pc_inductance("Xls2", deck.replace("l=5p", "l=5n"))


def test_pc_deck_carries_each_winding():
    text = coils.PC_DECK.read_text()
    for name, instance, target, turns, width, current, _ in coils.pc_coils():
        rdc = re.search(rf"^{instance}\s.*\bclevra_coil\b.*\brdc=([0-9.]+)", text, re.MULTILINE)
        assert rdc is not None, instance
        assert float(rdc.group(1)) == round(coils.winding(target, turns, width, current)["rdc_ohm"], 3), name


def test_every_coil_has_its_winding_within_the_models_loss():
    # The coil model puts the loss beyond the winding's in a parallel resistor, which turns negative,
    # and a transient unstable, once the winding alone gives a Q below 15 at 27 GHz.
    found = []
    for deck in sorted((coils.TABLES.parent / "spice").glob("*.sp")):
        for instance, inductance, rdc in re.findall(r"^(X\w+)\s.*clevra_coil(?:_coupled)? l=([0-9.]+)p rdc=([0-9.]+)",
                                                     deck.read_text(), re.MULTILINE):
            reactance = 2 * math.pi * 27e9 * float(inductance) * 1e-12
            found.append(instance)
            assert float(rdc) < reactance / 15, f"{deck.name} {instance}: {rdc} ohm against {reactance:.3f} ohm"
    assert len(found) >= 10


# ============================================================================
# test_fingers.py  --  extracted MOS fingers merged into one device
# ============================================================================

import sys
from pathlib import Path

import pytest

from conftest import case_text

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

import fingers  # noqa: E402

CASE = case_text("fingers_extracted.spice").splitlines()


def devices(lines):
    """Merged MOS devices by name, with their nets and parameters."""
    found = {}
    for line in lines:
        device = line.split()
        if device and device[0].startswith("X") and device[5].startswith("sg13_lv_"):
            params = dict(field.split("=", 1) for field in device[6:])
            found[device[0]] = (device[1:5], {key: fingers.value(text) for key, text in params.items()})
    return found


# Merged devices
def test_switches_become_one_device_each():
    out, groups = fingers.merge(CASE)
    merged = devices(out)
    assert sorted(merged) == ["X0", "X3", "X4"]
    assert sorted(len(group) for group in groups) == [1, 2, 3]

    nets, params = merged["X0"]
    assert nets == ["VB1", "PD", "SW1", "VCC"]
    assert params["ng"] == 2
    assert params["w"] == pytest.approx(20e-6)
    assert params["l"] == pytest.approx(0.13e-6)

    nets, params = merged["X3"]
    assert nets == ["VB2", "PD", "SW2", "VCC"]
    assert params["ng"] == 3
    assert params["w"] == pytest.approx(36e-6)


def test_areas_follow_the_net_not_the_finger_order():
    # X2 is drawn SW1 to VB1, so its 3.4p drain area lies on VB1's side
    # only if it is read as the source of the merged device.
    _, params = devices(fingers.merge(CASE)[0])["X0"]
    assert params["ad"] == pytest.approx(1.9e-12 + 1.9e-12)
    assert params["as"] == pytest.approx(1.9e-12 + 3.4e-12)
    assert params["pd"] == pytest.approx(10.38e-6 + 10.38e-6)
    assert params["ps"] == pytest.approx(10.38e-6 + 20.68e-6)

    # X5 carries the larger source area on SW2 and X6 its plain one
    _, params = devices(fingers.merge(CASE)[0])["X3"]
    assert params["as"] == pytest.approx(2.28e-12 + 4.08e-12 + 2.28e-12)
    assert params["ad"] == pytest.approx(3 * 2.28e-12)


def test_other_lines_are_copied_in_place():
    out, _ = fingers.merge(CASE)
    assert out[0] == CASE[0]
    assert "X1 VB1 SW1 GND rppd l=3.62u w=0.5u b=0" in out
    assert "C0 VB1 GND 1.5f" in out
    assert out[-1] == ".ends core"
    assert len(out) == len(CASE) - 3


def test_a_lone_shunt_keeps_its_values():
    nets, params = devices(fingers.merge(CASE)[0])["X4"]
    assert nets == ["VB1", "PD", "GND", "GND"]
    assert params["ng"] == 1
    assert params["w"] == pytest.approx(2e-6)
    assert params["ad"] == pytest.approx(0.68e-12)


# Broken netlists
@pytest.mark.parametrize("line, message", [
    ("X9 A PD B VCC sg13_lv_pmos w=10u l=0.13u pre_layout=0", "no ad"),
    ("X9 A PD B VCC sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=10x l=0.13u", "unreadable value"),
    ("X9 A PD B VCC sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=10u l=0.13u ng=2", "already merged"),
    ("X9 A PD B VCC sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=10u l=0.13u junk", "unreadable parameter"),
])
def test_a_garbled_device_fails(line, message):
    with pytest.raises(fingers.NetlistError, match=message):
        fingers.merge(CASE[:-1] + [line, CASE[-1]])


def test_a_netlist_with_no_switch_fails():
    with pytest.raises(fingers.NetlistError, match="no MOS"):
        fingers.merge([".subckt core A B", "C0 A B 1f", ".ends core"])


def test_a_missing_netlist_fails(tmp_path):
    assert fingers.main([str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()

# ============================================================================
# test_overvoltage.py  --  IREF pin voltage above VCC at 1 uA
# ============================================================================

import itertools

import numpy as np
import pytest

from clevra import overvoltage
from clevra.waveform import MeasurementError, main
from conftest import write_table

# the deck's sweep, 0 to 0.2 V above VCC in 2 mV steps
OVER = np.linspace(0.0, 0.2, 101)


def leakage(at_vcc, slope):
    """A current that starts at at_vcc (A) and grows tenfold every slope (V)."""
    return at_vcc * 10 ** (OVER / slope)


def write_run(folder, currents=None, over=OVER):
    columns = {f"ipin{pin}": leakage(0.3e-6, 0.09)[:len(over)] for pin in (1, 2, 3)} | (currents or {})
    write_table(folder / "overvoltage.dat", {"over": over} | columns)
    return folder


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------


def test_exponential_crossing(tmp_path):
    # 0.3 uA tenfold every 90 mV reaches 1 uA at 90 mV x log10(1/0.3)
    figures = overvoltage.measure(write_run(tmp_path))
    expected = 0.09 * np.log10(1 / 0.3)
    for pin in (1, 2, 3):
        assert figures[f"iref{pin}_over_vcc_v"] == pytest.approx(expected, abs=1e-6)
        assert figures[f"iref{pin}_at_vcc_na"] == pytest.approx(300.0, rel=1e-9)
    assert figures["over_vcc_v"] == pytest.approx(expected, abs=1e-6)


def test_crossing_between_points_is_interpolated(tmp_path):
    # 1 uA falls at 47 mV, between the points at 46 and 48 mV
    figures = overvoltage.measure(write_run(tmp_path, {"ipin2": 1e-6 * 10 ** ((OVER - 0.047) / 0.05)}))
    assert figures["iref2_over_vcc_v"] == pytest.approx(0.047, abs=1e-6)


@pytest.mark.parametrize("order", list(itertools.permutations((0.02, 0.05, 0.12))))
def test_lowest_pin_sets_the_figure(tmp_path, order):
    currents = {f"ipin{pin}": 1e-6 * 10 ** ((OVER - at) / 0.06) for pin, at in zip((1, 2, 3), order)}
    figures = overvoltage.measure(write_run(tmp_path, currents))
    for pin, at in zip((1, 2, 3), order):
        assert figures[f"iref{pin}_over_vcc_v"] == pytest.approx(at, abs=1e-6)
    assert figures["over_vcc_v"] == pytest.approx(0.02, abs=1e-6)
    assert figures["over_vcc_pin"] == 1 + order.index(0.02)


def test_current_above_the_limit_at_vcc_gives_zero(tmp_path):
    figures = overvoltage.measure(write_run(tmp_path, {"ipin3": leakage(2e-6, 0.09)}))
    assert figures["iref3_over_vcc_v"] == 0.0
    assert figures["over_vcc_v"] == 0.0


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------


def test_pin_that_never_reaches_the_current_fails(tmp_path):
    with pytest.raises(MeasurementError, match="IREF1 takes only .* short of 1 uA"):
        overvoltage.measure(write_run(tmp_path, {"ipin1": leakage(1e-9, 0.1)}))


def test_sweep_that_does_not_start_at_vcc_fails(tmp_path):
    over = OVER + 0.01
    currents = {f"ipin{pin}": leakage(0.3e-6, 0.09) for pin in (1, 2, 3)}
    with pytest.raises(MeasurementError, match="starts 0.01 V above VCC"):
        overvoltage.measure(write_run(tmp_path, currents, over))


def test_falling_sweep_fails(tmp_path):
    over = OVER[::-1]
    with pytest.raises(MeasurementError, match="does not rise"):
        overvoltage.measure(write_run(tmp_path, over=over))


def test_missing_data_fails(tmp_path):
    with pytest.raises(MeasurementError, match="overvoltage.dat is missing"):
        overvoltage.measure(tmp_path)


def test_missing_pin_fails(tmp_path):
    write_table(tmp_path / "overvoltage.dat", {"over": OVER, "ipin1": OVER + 1e-6, "ipin2": OVER + 1e-6})
    with pytest.raises(MeasurementError, match="no vector ipin3"):
        overvoltage.measure(tmp_path)


def test_garbled_line_fails(tmp_path):
    write_run(tmp_path)
    lines = (tmp_path / "overvoltage.dat").read_text().splitlines()
    lines[40] = lines[40][:20] + "x" + lines[40][21:]
    (tmp_path / "overvoltage.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="line 41"):
        overvoltage.measure(tmp_path)


def test_command_prints_every_figure(tmp_path, capsys):
    assert main(overvoltage.measure, "clevra.overvoltage", [str(write_run(tmp_path))]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == [f"iref{pin}_{figure}" for pin in (1, 2, 3) for figure in ("at_vcc_na", "over_vcc_v")] + \
                    ["over_vcc_v", "over_vcc_pin"]

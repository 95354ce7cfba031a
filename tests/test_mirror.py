# ============================================================================
# test_mirror.py  --  IREF pin peaking on known impedances
# ============================================================================

import itertools

import numpy as np
import pytest

from clevra import mirror
from clevra.waveform import MeasurementError, main
from conftest import case_text, write_table

# the deck's sweep as ngspice spreads it, 172 equal ratios from 10 MHz to 200 GHz
FREQUENCY = np.geomspace(10e6, 200e9, 173)
LOW       = {1: 43.0, 2: 41.5, 3: 21.5}


def resonance(ratio, peak, low, frequency=FREQUENCY):
    """|Z| of low / (1 + s / (Q w0) + (s / w0)^2), with Q and w0 chosen for ratio at peak Hz."""
    q = np.sqrt((ratio ** 2 + np.sqrt(ratio ** 4 - ratio ** 2)) / 2)
    s = 1j * frequency / (peak / np.sqrt(1 - 1 / (2 * q ** 2)))
    return np.abs(low / (1 + s / q + s ** 2))


def write_run(folder, impedances=None, frequency=FREQUENCY, log="mirror_run.log"):
    columns = {f"z{pin}": np.full(len(frequency), LOW[pin]) for pin in LOW} | (impedances or {})
    write_table(folder / "mirror.dat", {"frequency": frequency} | columns)
    (folder / "run.log").write_text(case_text(log))
    return folder


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------


def test_flat_response(tmp_path):
    figures = mirror.measure(write_run(tmp_path))
    for pin, low in LOW.items():
        assert figures[f"z{pin}_low_ohm"] == pytest.approx(low, abs=1e-9)
        assert figures[f"z{pin}_peak_ratio"] == pytest.approx(1.0, abs=1e-12)
    assert figures["peak_ratio"] == pytest.approx(1.0, abs=1e-12)


def test_falling_response_peaks_at_the_first_point(tmp_path):
    pole = 1 / np.abs(1 + 1j * FREQUENCY / 3e9)
    figures = mirror.measure(write_run(tmp_path, {"z3": LOW[3] * pole}))
    assert figures["z3_peak_ratio"] == pytest.approx(1.0, abs=1e-12)
    assert figures["z3_peak_ghz"] == pytest.approx(0.01, abs=1e-12)


def test_resonance_formula():
    fine = np.geomspace(1e9, 4e9, 200001)
    magnitude = resonance(1.5, 2e9, 1.0, fine)
    assert magnitude.max() == pytest.approx(1.5, rel=1e-6)
    assert fine[np.argmax(magnitude)] == pytest.approx(2e9, rel=1e-4)


@pytest.mark.parametrize("pin", [1, 2, 3])
def test_peak_of_a_second_order_loop(tmp_path, pin):
    figures = mirror.measure(write_run(tmp_path, {f"z{pin}": resonance(1.5, 2e9, LOW[pin])}))
    assert figures[f"z{pin}_low_ohm"] == pytest.approx(LOW[pin], rel=1e-4)
    assert figures[f"z{pin}_peak_ratio"] == pytest.approx(1.5, abs=0.005)
    assert figures[f"z{pin}_peak_ghz"] == pytest.approx(2.0, rel=0.03)
    assert figures["peak_ratio"] == pytest.approx(1.5, abs=0.005)
    for other in set(LOW) - {pin}:
        assert figures[f"z{other}_peak_ratio"] == pytest.approx(1.0, abs=1e-12)


def test_sharp_peak_near_the_top(tmp_path):
    figures = mirror.measure(write_run(tmp_path, {"z1": resonance(4.0, 60e9, LOW[1])}))
    assert figures["z1_peak_ratio"] == pytest.approx(4.0, rel=0.02)
    assert figures["z1_peak_ghz"] == pytest.approx(60.0, rel=0.03)


# Stage 3 has the lowest impedance, so the largest |Z| and the largest ratio
# are on different pins in some of these orders.
@pytest.mark.parametrize("ratios", list(itertools.permutations((1.1, 1.2, 1.3))))
def test_worst_pin_is_the_largest_ratio(tmp_path, ratios):
    peaks = (1e9, 3e9, 9e9)
    curves = {f"z{pin}": resonance(ratio, peak, LOW[pin]) for pin, ratio, peak in zip(LOW, ratios, peaks)}
    figures = mirror.measure(write_run(tmp_path, curves))
    for pin, ratio, peak in zip(LOW, ratios, peaks):
        assert figures[f"z{pin}_peak_ratio"] == pytest.approx(ratio, abs=0.005)
        assert figures[f"z{pin}_peak_ghz"] == pytest.approx(peak / 1e9, rel=0.03)
    assert figures["peak_ratio"] == pytest.approx(1.3, abs=0.005)


def test_sweep_from_20_mhz_is_enough(tmp_path):
    frequency = np.append(2e7 * 10 ** (np.arange(160) / 40), 200e9)
    figures = mirror.measure(write_run(tmp_path, frequency=frequency))
    assert figures["z2_low_ohm"] == pytest.approx(LOW[2], abs=1e-9)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------


def test_missing_data_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "mirror.dat").unlink()
    with pytest.raises(MeasurementError, match="mirror.dat is missing"):
        mirror.measure(tmp_path)


def test_empty_data_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "mirror.dat").write_text("")
    with pytest.raises(MeasurementError, match="is empty"):
        mirror.measure(tmp_path)


def test_garbled_line_fails(tmp_path):
    write_run(tmp_path)
    lines = (tmp_path / "mirror.dat").read_text().splitlines()
    lines[90] = lines[90][:30] + "#" + lines[90][31:]
    (tmp_path / "mirror.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="line 91"):
        mirror.measure(tmp_path)


@pytest.mark.parametrize("value", [np.nan, np.inf])
def test_non_finite_value_fails(tmp_path, value):
    curve = np.full(len(FREQUENCY), LOW[2])
    curve[40] = value
    with pytest.raises(MeasurementError, match="NaN or infinity"):
        mirror.measure(write_run(tmp_path, {"z2": curve}))


@pytest.mark.parametrize("value", [0.0, -5.0])
def test_impedance_not_above_zero_fails(tmp_path, value):
    curve = np.full(len(FREQUENCY), LOW[1])
    curve[0] = value
    with pytest.raises(MeasurementError, match="IREF1 as .* not above zero"):
        mirror.measure(write_run(tmp_path, {"z1": curve}))


@pytest.mark.parametrize("stop", [2, 120, 172])
def test_short_sweep_fails(tmp_path, stop):
    with pytest.raises(MeasurementError, match="short of 200 GHz"):
        mirror.measure(write_run(tmp_path, frequency=FREQUENCY[:stop]))


def test_single_row_fails(tmp_path):
    with pytest.raises(MeasurementError, match="1 data rows"):
        mirror.measure(write_run(tmp_path, frequency=FREQUENCY[-1:]))


def test_sweep_from_above_20_mhz_fails(tmp_path):
    frequency = np.append(5e7 * 10 ** (np.arange(144) / 40), 200e9)
    with pytest.raises(MeasurementError, match="starts at 50 MHz"):
        mirror.measure(write_run(tmp_path, frequency=frequency))


def test_sweep_from_zero_fails(tmp_path):
    frequency = np.append(0.0, FREQUENCY)
    curves = {f"z{pin}": np.full(len(frequency), LOW[pin]) for pin in LOW}
    with pytest.raises(MeasurementError, match="starts at 0 Hz"):
        mirror.measure(write_run(tmp_path, curves, frequency))


@pytest.mark.parametrize("per_decade", [10, 20, 39])
def test_coarse_sweep_fails(tmp_path, per_decade):
    frequency = np.geomspace(10e6, 200e9, int(per_decade * np.log10(2e4)) + 1)
    with pytest.raises(MeasurementError, match="coarser than 40 points a decade"):
        mirror.measure(write_run(tmp_path, frequency=frequency))


def test_missing_pin_fails(tmp_path):
    write_table(tmp_path / "mirror.dat", {"frequency": FREQUENCY, "z1": FREQUENCY * 0 + 1, "z2": FREQUENCY * 0 + 1})
    (tmp_path / "run.log").write_text(case_text("mirror_run.log"))
    with pytest.raises(MeasurementError, match="no vector z3"):
        mirror.measure(tmp_path)


def test_complex_column_fails(tmp_path):
    with pytest.raises(MeasurementError, match="z2 as complex"):
        mirror.measure(write_run(tmp_path, {"z2": np.full(len(FREQUENCY), 40.0 + 1j)}))


def test_missing_run_log_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "run.log").unlink()
    with pytest.raises(MeasurementError, match="run.log is missing"):
        mirror.measure(tmp_path)


def test_failed_operating_point_fails(tmp_path):
    write_run(tmp_path, log="mirror_op_failed.log")
    (tmp_path / "mirror.dat").unlink()
    with pytest.raises(MeasurementError, match="the operating point failed"):
        mirror.measure(tmp_path)


def test_transient_fallback_fails(tmp_path):
    with pytest.raises(MeasurementError, match="transient fallback"):
        mirror.measure(write_run(tmp_path, log="fallback_run.log"))


def test_command_exits_non_zero_on_a_failed_operating_point(tmp_path, capsys):
    write_run(tmp_path, log="mirror_op_failed.log")
    assert main(mirror.measure, "clevra.mirror", [str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "the operating point failed" in captured.err


def test_command_prints_every_figure(tmp_path, capsys):
    assert main(mirror.measure, "clevra.mirror", [str(write_run(tmp_path))]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == [f"z{pin}_{figure}" for pin in (1, 2, 3) for figure in ("low_ohm", "peak_ratio", "peak_ghz")] + \
                    ["peak_ratio"]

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
LOW_PC    = {1: 21.0, 2: 20.5, 3: 21.5, 4: 21.2}   # clevra_pc, every pin at 3.0 mA
SOURCES   = ("fixture", "small")


def resonance(ratio, peak, low, frequency=FREQUENCY):
    """|Z| of low / (1 + s / (Q w0) + (s / w0)^2), with Q and w0 chosen for ratio at peak Hz."""
    q = np.sqrt((ratio ** 2 + np.sqrt(ratio ** 4 - ratio ** 2)) / 2)
    s = 1j * frequency / (peak / np.sqrt(1 - 1 / (2 * q ** 2)))
    return np.abs(low / (1 + s / q + s ** 2))


def shelf(step, corner, low, frequency=FREQUENCY):
    """|Z| that falls by the factor step from low about corner Hz, as self-heating does."""
    return np.abs(low * (1 + step * 1j * frequency / corner) / (1 + 1j * frequency / corner))


def write_run(folder, impedances=None, frequency=FREQUENCY, log="mirror_run.log", combined=0, low=None):
    low = low or (LOW_PC if combined else LOW)
    columns = {f"{source}_z{pin}": np.full(len(frequency), low[pin]) for source in SOURCES for pin in low}
    write_table(folder / "mirror.dat", {"frequency": frequency} | columns | (impedances or {}))
    (folder / "run.log").write_text(case_text(log) + f"fixture_combined = {combined}\n")
    return folder


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------


def test_flat_response(tmp_path):
    figures = mirror.measure(write_run(tmp_path))
    for source in SOURCES:
        for pin, low in LOW.items():
            assert figures[f"{source}_z{pin}_low_ohm"] == pytest.approx(low, abs=1e-9)
            assert figures[f"{source}_z{pin}_floor_ohm"] == pytest.approx(low, abs=1e-9)
            assert figures[f"{source}_z{pin}_peak_ratio"] == pytest.approx(1.0, abs=1e-12)
    assert figures["peak_ratio"] == pytest.approx(1.0, abs=1e-12)


def test_pole_is_read_against_the_band_minimum(tmp_path):
    # A pole at 3 GHz is down by about sqrt(1 + 1/9) at the band's top, the
    # last point of the sweep below 1 GHz.
    pole = 1 / np.abs(1 + 1j * FREQUENCY / 3e9)
    top = FREQUENCY[FREQUENCY <= 1e9][-1]
    down = np.sqrt(1 + (top / 3e9) ** 2)
    assert down == pytest.approx(np.sqrt(1 + 1 / 9), rel=0.01)
    figures = mirror.measure(write_run(tmp_path, {"fixture_z3": LOW[3] * pole}))
    assert figures["fixture_z3_floor_ohm"] == pytest.approx(LOW[3] / down, rel=1e-6)
    assert figures["fixture_z3_peak_ratio"] == pytest.approx(pole[0] * down, rel=1e-6)
    assert figures["fixture_z3_peak_ghz"] == pytest.approx(0.01, abs=1e-12)


def test_shelf_below_the_band_counts(tmp_path):
    # The 10 MHz value stands 10 % above the mid-band plateau.
    figures = mirror.measure(write_run(tmp_path, {"small_z1": shelf(1 / 1.1, 30e6, LOW[1] * 1.1)}))
    assert figures["small_z1_low_ohm"] == pytest.approx(LOW[1] * 1.1, rel=0.01)
    assert figures["small_z1_floor_ohm"] == pytest.approx(LOW[1], rel=0.002)
    assert figures["small_z1_peak_ratio"] == pytest.approx(1.1, rel=0.01)
    assert figures["small_peak_ratio"] == figures["small_z1_peak_ratio"]
    assert figures["fixture_peak_ratio"] == pytest.approx(1.0, abs=1e-12)


def test_dip_above_the_band_is_not_the_floor(tmp_path):
    curve = np.full(len(FREQUENCY), LOW[2])
    curve[(FREQUENCY > 1.2e9) & (FREQUENCY < 2e9)] = LOW[2] / 2
    figures = mirror.measure(write_run(tmp_path, {"fixture_z2": curve}))
    assert figures["fixture_z2_floor_ohm"] == pytest.approx(LOW[2], abs=1e-9)
    assert figures["fixture_z2_peak_ratio"] == pytest.approx(1.0, abs=1e-12)


def test_dip_inside_the_band_is_the_floor(tmp_path):
    curve = np.full(len(FREQUENCY), LOW[2])
    curve[(FREQUENCY > 0.5e9) & (FREQUENCY < 0.9e9)] = LOW[2] / 1.25
    figures = mirror.measure(write_run(tmp_path, {"fixture_z2": curve}))
    assert figures["fixture_z2_floor_ohm"] == pytest.approx(LOW[2] / 1.25, abs=1e-9)
    assert figures["fixture_z2_peak_ratio"] == pytest.approx(1.25, abs=1e-9)


def test_resonance_formula():
    fine = np.geomspace(1e9, 4e9, 200001)
    magnitude = resonance(1.5, 2e9, 1.0, fine)
    assert magnitude.max() == pytest.approx(1.5, rel=1e-6)
    assert fine[np.argmax(magnitude)] == pytest.approx(2e9, rel=1e-4)


@pytest.mark.parametrize("source, pin", list(itertools.product(SOURCES, (1, 2, 3))))
def test_peak_of_a_second_order_loop(tmp_path, source, pin):
    figures = mirror.measure(write_run(tmp_path, {f"{source}_z{pin}": resonance(1.5, 5e9, LOW[pin])}))
    assert figures[f"{source}_z{pin}_low_ohm"] == pytest.approx(LOW[pin], rel=1e-4)
    assert figures[f"{source}_z{pin}_peak_ratio"] == pytest.approx(1.5, abs=0.005)
    assert figures[f"{source}_z{pin}_peak_ghz"] == pytest.approx(5.0, rel=0.03)
    assert figures["peak_ratio"] == pytest.approx(1.5, abs=0.005)
    for other_source, other in itertools.product(SOURCES, LOW):
        if (other_source, other) != (source, pin):
            assert figures[f"{other_source}_z{other}_peak_ratio"] == pytest.approx(1.0, abs=1e-12)


def test_sharp_peak_near_the_top(tmp_path):
    figures = mirror.measure(write_run(tmp_path, {"small_z1": resonance(4.0, 60e9, LOW[1])}))
    assert figures["small_z1_peak_ratio"] == pytest.approx(4.0, rel=0.02)
    assert figures["small_z1_peak_ghz"] == pytest.approx(60.0, rel=0.03)


# Stage 3 has the lowest impedance, so the largest |Z| and the largest ratio
# are on different pins in some of these orders.
@pytest.mark.parametrize("ratios", list(itertools.permutations((1.1, 1.2, 1.3))))
def test_worst_pin_is_the_largest_ratio(tmp_path, ratios):
    peaks = (2e9, 4e9, 9e9)
    curves = {f"fixture_z{pin}": resonance(ratio, peak, LOW[pin]) for pin, ratio, peak in zip(LOW, ratios, peaks)}
    figures = mirror.measure(write_run(tmp_path, curves))
    for pin, ratio, peak in zip(LOW, ratios, peaks):
        assert figures[f"fixture_z{pin}_peak_ratio"] == pytest.approx(ratio, abs=0.005)
        assert figures[f"fixture_z{pin}_peak_ghz"] == pytest.approx(peak / 1e9, rel=0.03)
    assert figures["fixture_peak_ratio"] == pytest.approx(1.3, abs=0.005)
    assert figures["peak_ratio"] == pytest.approx(1.3, abs=0.005)


@pytest.mark.parametrize("ratios", [(1.15, 1.35), (1.35, 1.15)])
def test_worse_source_sets_the_figure(tmp_path, ratios):
    curves = {f"{source}_z2": resonance(ratio, 5e9, LOW[2]) for source, ratio in zip(SOURCES, ratios)}
    figures = mirror.measure(write_run(tmp_path, curves))
    for source, ratio in zip(SOURCES, ratios):
        assert figures[f"{source}_peak_ratio"] == pytest.approx(ratio, abs=0.005)
    assert figures["peak_ratio"] == pytest.approx(1.35, abs=0.005)


# ----------------------------------------------------------------------------
# clevra_pc, whose IREF3B is the fourth pin
# ----------------------------------------------------------------------------


def test_clevra_pc_reads_its_fourth_pin(tmp_path):
    figures = mirror.measure(write_run(tmp_path, combined=1))
    for source in SOURCES:
        for pin, low in LOW_PC.items():
            assert figures[f"{source}_z{pin}_floor_ohm"] == pytest.approx(low, abs=1e-9)
            assert figures[f"{source}_z{pin}_peak_ratio"] == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("ratios", list(itertools.permutations((1.1, 1.2, 1.3, 1.4))))
def test_worst_of_four_pins_is_the_largest_ratio(tmp_path, ratios):
    peaks = (2e9, 4e9, 9e9, 6e9)
    curves = {f"small_z{pin}": resonance(ratio, peak, LOW_PC[pin]) for pin, ratio, peak in zip(LOW_PC, ratios, peaks)}
    figures = mirror.measure(write_run(tmp_path, curves, combined=1))
    for pin, ratio, peak in zip(LOW_PC, ratios, peaks):
        assert figures[f"small_z{pin}_peak_ratio"] == pytest.approx(ratio, abs=0.005)
        assert figures[f"small_z{pin}_peak_ghz"] == pytest.approx(peak / 1e9, rel=0.03)
    assert figures["small_peak_ratio"] == pytest.approx(1.4, abs=0.005)
    assert figures["peak_ratio"] == pytest.approx(1.4, abs=0.005)
    assert figures["fixture_peak_ratio"] == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("source", SOURCES)
@pytest.mark.parametrize("ratios", [(1.15, 1.25), (1.25, 1.15)])
def test_fourth_pin_against_the_third_in_either_order(tmp_path, source, ratios):
    curves = {f"{source}_z{pin}": resonance(ratio, 5e9, LOW_PC[pin]) for pin, ratio in zip((3, 4), ratios)}
    figures = mirror.measure(write_run(tmp_path, curves, combined=1))
    assert figures[f"{source}_z3_peak_ratio"] == pytest.approx(ratios[0], abs=0.005)
    assert figures[f"{source}_z4_peak_ratio"] == pytest.approx(ratios[1], abs=0.005)
    assert figures["peak_ratio"] == pytest.approx(1.25, abs=0.005)


def test_clevra_pa_run_leaves_a_fourth_pin_out(tmp_path):
    # A clevra_pa record that also holds a sharply peaking fourth pin
    curves = {"fixture_z4": resonance(2.0, 5e9, 21.0), "small_z4": resonance(2.0, 5e9, 21.0)}
    figures = mirror.measure(write_run(tmp_path, curves))
    assert figures["peak_ratio"] == pytest.approx(1.0, abs=1e-12)
    assert not any(name.startswith(("fixture_z4", "small_z4")) for name in figures)


@pytest.mark.parametrize("missing", ["fixture_z4", "small_z4"])
def test_clevra_pc_run_without_its_fourth_pin_fails(tmp_path, missing):
    write_run(tmp_path, combined=1)
    columns = {f"{source}_z{pin}": np.full(len(FREQUENCY), LOW_PC[pin]) for source in SOURCES for pin in LOW_PC}
    del columns[missing]
    write_table(tmp_path / "mirror.dat", {"frequency": FREQUENCY} | columns)
    with pytest.raises(MeasurementError, match=f"no vector {missing}"):
        mirror.measure(tmp_path)


def test_clevra_pc_run_written_as_clevra_pa_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no vector fixture_z4"):
        mirror.measure(write_run(tmp_path, combined=1, low=LOW))


def test_log_without_its_macro_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "run.log").write_text(case_text("mirror_run.log"))
    with pytest.raises(MeasurementError, match="does not print fixture_combined"):
        mirror.measure(tmp_path)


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
        mirror.measure(write_run(tmp_path, {"small_z2": curve}))


@pytest.mark.parametrize("value", [0.0, -5.0])
def test_impedance_not_above_zero_fails(tmp_path, value):
    curve = np.full(len(FREQUENCY), LOW[1])
    curve[0] = value
    with pytest.raises(MeasurementError, match="IREF1 with the small sources as .* not above zero"):
        mirror.measure(write_run(tmp_path, {"small_z1": curve}))


@pytest.mark.parametrize("stop", [2, 120, 172])
def test_short_sweep_fails(tmp_path, stop):
    with pytest.raises(MeasurementError, match="short of 200 GHz"):
        mirror.measure(write_run(tmp_path, frequency=FREQUENCY[:stop]))


def test_single_row_fails(tmp_path):
    with pytest.raises(MeasurementError, match="1 data rows"):
        mirror.measure(write_run(tmp_path, frequency=FREQUENCY[-1:]))


def test_sweep_from_above_10_mhz_fails(tmp_path):
    frequency = np.append(2e7 * 10 ** (np.arange(160) / 40), 200e9)
    with pytest.raises(MeasurementError, match="starts at 20 MHz"):
        mirror.measure(write_run(tmp_path, frequency=frequency))


def test_sweep_from_zero_fails(tmp_path):
    frequency = np.append(0.0, FREQUENCY)
    curves = {f"{source}_z{pin}": np.full(len(frequency), LOW[pin]) for source in SOURCES for pin in LOW}
    with pytest.raises(MeasurementError, match="starts at 0 Hz"):
        mirror.measure(write_run(tmp_path, curves, frequency))


@pytest.mark.parametrize("per_decade", [10, 20, 39])
def test_coarse_sweep_fails(tmp_path, per_decade):
    frequency = np.geomspace(10e6, 200e9, int(per_decade * np.log10(2e4)) + 1)
    with pytest.raises(MeasurementError, match="coarser than 40 points a decade"):
        mirror.measure(write_run(tmp_path, frequency=frequency))


@pytest.mark.parametrize("missing", ["fixture_z3", "small_z1"])
def test_missing_vector_fails(tmp_path, missing):
    columns = {f"{source}_z{pin}": FREQUENCY * 0 + 1 for source in SOURCES for pin in LOW}
    del columns[missing]
    write_table(tmp_path / "mirror.dat", {"frequency": FREQUENCY} | columns)
    (tmp_path / "run.log").write_text(case_text("mirror_run.log") + "fixture_combined = 0\n")
    with pytest.raises(MeasurementError, match=f"no vector {missing}"):
        mirror.measure(tmp_path)


def test_complex_column_fails(tmp_path):
    with pytest.raises(MeasurementError, match="fixture_z2 as complex"):
        mirror.measure(write_run(tmp_path, {"fixture_z2": np.full(len(FREQUENCY), 40.0 + 1j)}))


def test_missing_run_log_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "run.log").unlink()
    with pytest.raises(MeasurementError, match="run.log is missing"):
        mirror.measure(tmp_path)


def test_failed_operating_point_fails(tmp_path):
    write_run(tmp_path, log="mirror_op_failed.log")
    (tmp_path / "mirror.dat").unlink()
    with pytest.raises(MeasurementError, match="the operating point with the small sources failed"):
        mirror.measure(tmp_path)


def test_transient_fallback_fails(tmp_path):
    with pytest.raises(MeasurementError, match="transient fallback"):
        mirror.measure(write_run(tmp_path, log="fallback_run.log"))


def test_command_exits_non_zero_on_a_failed_operating_point(tmp_path, capsys):
    write_run(tmp_path, log="mirror_op_failed.log")
    assert main(mirror.measure, "clevra.mirror", [str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "the operating point with the small sources failed" in captured.err


def test_command_prints_every_figure(tmp_path, capsys):
    assert main(mirror.measure, "clevra.mirror", [str(write_run(tmp_path))]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    per_source = [[f"{source}_z{pin}_{figure}" for pin in (1, 2, 3)
                   for figure in ("low_ohm", "floor_ohm", "peak_ratio", "peak_ghz")] + [f"{source}_peak_ratio"]
                  for source in SOURCES]
    assert names == per_source[0] + per_source[1] + ["peak_ratio"]

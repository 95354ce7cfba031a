# ============================================================================
# test_waveform.py  --  readers, Fourier sums and edges
# ============================================================================

import numpy as np
import pytest

from clevra import waveform
from clevra.waveform import MeasurementError, read_table
from conftest import PERIOD, case_text, jittered_time, pulse, tone, write_table

# ----------------------------------------------------------------------------
# Reader on files that ngspice wrote
# ----------------------------------------------------------------------------


def test_reads_complex_vectors_as_ngspice_writes_them(tmp_path):
    path = tmp_path / "sparam.dat"
    path.write_text(case_text("resistor_sparam.dat"))
    table = read_table(path)
    assert list(table.vectors) == ["frequency", "s_1_1", "s_2_1", "s_1_2", "s_2_2"]
    assert table.require_scale("frequency") == pytest.approx([1e9, 2e9, 3e9, 4e9, 5e9])

    # A 50 ohm series resistor between 50 ohm ports
    assert table.vector("S_1_1", complex) == pytest.approx(np.full(5, 1 / 3))
    assert table.vector("S_2_1", complex) == pytest.approx(np.full(5, 2 / 3))
    with pytest.raises(MeasurementError, match="complex"):
        table.vector("S_2_1")


def test_reads_real_vectors_as_ngspice_writes_them(tmp_path):
    path = tmp_path / "tran.dat"
    path.write_text(case_text("divider_tran.dat"))
    table = read_table(path)
    time = table.require_scale("time")
    source, output = table.vector("src"), table.vector("out")
    assert len(time) == 108
    assert np.abs(source).max() == pytest.approx(0.3, rel=1e-3)
    assert output == pytest.approx(source / 2)
    with pytest.raises(MeasurementError, match="real"):
        table.vector("src", complex)


def test_writer_matches_ngspice_header(tmp_path):
    columns = {"frequency": np.array([1e9]), **{name: np.array([0j]) for name in ("S_1_1", "S_2_1", "S_1_2", "S_2_2")}}
    write_table(tmp_path / "written.dat", columns)
    written = (tmp_path / "written.dat").read_text().splitlines()[0]
    assert written == case_text("resistor_sparam.dat").splitlines()[0]


# ----------------------------------------------------------------------------
# Reader failures
# ----------------------------------------------------------------------------

GOOD = (" time              src              \n"
        " 0.0000000000e+00  1.0000000000e+00 \n"
        " 1.0000000000e-12  2.0000000000e+00 \n")


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" 0.0  1.0 \n 1.0  2.0 \n", "vector names"),
    (GOOD + " 2.0000000000e-12  3.0e+00x \n", "not a number"),
    (GOOD + " 2.0000000000e-12 \n", "1 columns"),
    (GOOD + " 2.0000000000e-12  3.0 4.0 \n", "3 columns"),
    (GOOD + " 2.0000000000e-12  nan \n", "NaN"),
    (GOOD + " 1.0000000000e-12  3.0 \n", "does not rise"),
    (" time              src              \n 0.0  1.0 \n", "1 data rows"),
    (" a a a \n 0 1 2 \n 1 2 3 \n", "more than twice"),
])
def test_rejects_broken_files(tmp_path, text, message):
    path = tmp_path / "broken.dat"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_table(path)


def test_rejects_a_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        read_table(tmp_path / "absent.dat")


def test_rejects_a_missing_vector(tmp_path):
    path = tmp_path / "good.dat"
    path.write_text(GOOD)
    with pytest.raises(MeasurementError, match="no vector out"):
        read_table(path).vector("out")


# ----------------------------------------------------------------------------
# Fourier sums on a non-uniform grid
# ----------------------------------------------------------------------------


def test_fundamental_of_a_known_tone():
    time = jittered_time(2e-9)
    values = 0.7 + tone(time, 0.3, 0.4) + tone(2 * time, 0.1)
    phasor = waveform.fundamental(time, values, 0.1e-9, 40)
    assert abs(phasor) == pytest.approx(0.3, rel=1e-5)

    # Phase relative to the window start, sine reference
    expected = 0.4 + 2 * np.pi * waveform.FREQUENCY * 0.1e-9 - np.pi / 2
    assert np.angle(phasor * np.exp(-1j * expected)) == pytest.approx(0, abs=1e-4)


def test_fundamental_needs_a_whole_cycle():
    time = jittered_time(1e-9)
    with pytest.raises(MeasurementError, match="whole cycle"):
        waveform.fundamental(time, tone(time, 1), 0, 0)
    with pytest.raises(MeasurementError, match="outside"):
        waveform.fundamental(time, tone(time, 1), 0.5e-9, 20)


def test_whole_cycles_counts_exact_multiples():
    assert waveform.whole_cycles(0, 5e-9) == 135
    assert waveform.whole_cycles(0, 5e-9 - 0.01 * PERIOD) == 134
    assert waveform.whole_cycles(1e-9, 0) == 0


def test_cycle_amplitudes_follow_a_step():
    time = jittered_time(1e-9)
    amplitude = np.where(time < 10 * PERIOD, 0.1, 0.2)
    found = waveform.cycle_amplitudes(time, tone(time, amplitude), 0, 20)
    assert found[:9] == pytest.approx(np.full(9, 0.1), rel=1e-4)
    assert found[11:] == pytest.approx(np.full(9, 0.2), rel=1e-4)


def test_window_peak_and_mean():
    time = jittered_time(1e-9, step=1e-12)
    values = 1.2 + tone(time, 0.25)
    assert waveform.window_peak(time, values, 0.2e-9, 0.6e-9) == pytest.approx(1.45, abs=1e-5)
    assert waveform.window_mean(time, values, 0.2e-9, 0.2e-9 + 10 * PERIOD) == pytest.approx(1.2, abs=1e-5)


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------


def test_edges_of_a_pulse_in_order():
    time = jittered_time(10e-9, step=5e-12)
    values = pulse(time, 2e-9, 7e-9)
    low, high = waveform.logic_levels(time, values, "PD")
    assert (low, high) == (pytest.approx(0, abs=1e-3), pytest.approx(1.2, abs=1e-3))
    found = waveform.edges(time, values, low, high)
    assert [direction for direction, _ in found] == [1, -1]
    assert [moment for _, moment in found] == [pytest.approx(2e-9, abs=0.1e-12), pytest.approx(7e-9, abs=0.1e-12)]


def test_logic_levels_need_a_swing():
    time = jittered_time(1e-9)
    with pytest.raises(MeasurementError, match="never switches"):
        waveform.logic_levels(time, np.full(len(time), 1.2) + 1e-3 * tone(time, 1), "PD")


# ----------------------------------------------------------------------------
# Power, decibels and the post command
# ----------------------------------------------------------------------------


def test_power_helpers():
    assert waveform.available_power(2.0) == pytest.approx(0.01)
    assert waveform.load_power(1.0) == pytest.approx(0.01)
    assert waveform.dbm(1e-3) == pytest.approx(0)
    assert waveform.watts(10.0) == pytest.approx(0.01)
    assert waveform.db20(10.0) == pytest.approx(20)
    assert waveform.db10(10.0) == pytest.approx(10)


def test_main_prints_figures(tmp_path, capsys):
    assert waveform.main(lambda folder: {"gain_db": 12.25, "t_ns": 3.0}, "test", [str(tmp_path)]) == 0
    assert capsys.readouterr().out == "gain_db = 12.25\nt_ns = 3\n"


@pytest.mark.parametrize("measure, message", [
    (lambda folder: {"gain_db": float("nan")}, "gain_db came out as nan"),
    (lambda folder: {"gain_db": np.log10(0.0)}, "crashed"),
    (lambda folder: {"gain_db": 1 / 0}, "ZeroDivisionError"),
])
def test_main_fails_with_one_line(tmp_path, capsys, measure, message):
    assert waveform.main(measure, "test", [str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.splitlines()) == 1 and message in captured.err


def test_main_needs_a_folder(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert waveform.main(lambda folder: {}, "test", []) == 1
    assert waveform.main(lambda folder: {}, "test", [str(tmp_path / "absent")]) == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert waveform.main(lambda folder: {"x": 1.0}, "test", []) == 0

# ============================================================================
# test_startup.py  --  odd-mode ring and fitted Q on known waveforms
# ============================================================================

import math

import numpy as np
import pytest

from clevra import fixture, startup
from clevra.waveform import MeasurementError, main
from conftest import case_text, jittered_time, write_table

START = 20e-3


def ring(time, quality, frequency=60e9, amplitude=5e-3, slow=START - 5e-3, tail=0.0):
    """A damped cosine of the given Q from the held start, beside a choke mode of 3.6 GHz and a Q
    of 1 that makes up the rest of the start, on a slow tail that starts at zero."""
    def mode(frequency, quality):
        omega = 2 * np.pi * frequency
        return np.exp(-omega / (2 * quality) * time) * np.cos(omega * time)
    settling = tail * (1 - np.exp(-time / 20e-12)) * np.exp(-time / 20e-9)
    return amplitude * mode(frequency, quality) + slow * mode(3.6e9, 1.0) + settling


def write_run(folder, difference=None, time=None, combined=1, power_up=True, column="odd_difference"):
    time = jittered_time(2e-9, step=1e-12) if time is None else time
    difference = ring(time, 10.0) if difference is None else difference(time)
    write_table(folder / "odd.dat", {"time": time, column: difference})
    rated = fixture.RATED[combined]
    fixture_lines = "\n".join(["fixture_temp_c = 27", "fixture_vcc_v = 1.2", f"fixture_combined = {combined}"]
                               + [f"fixture_iref{pin}_ma = {current}" for pin, current in rated.items()]
                               + [f"fixture_iref{pin}_v = 0.87" for pin in rated])
    printed = "osc_vpp_mv = 7.9e-04\n" + ("odd_vpp_mv = 6.7e-07\n" if power_up else "")
    (folder / "run.log").write_text(case_text("clean_run.log") + fixture_lines + "\n" + printed)
    return folder


# ----------------------------------------------------------------------------
# Known rings
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("quality", [5.0, 10.0, 20.0])
def test_damped_cosine_gives_back_its_ring_and_q(tmp_path, quality):
    # 0.3 ns is 18 whole cycles at 60 GHz, so the ring is the envelope there
    figures = startup.measure(write_run(tmp_path, lambda time: ring(time, quality)))
    expected = 5e-3 * math.exp(-2 * math.pi * 60e9 * 0.3e-9 / (2 * quality))
    assert figures["odd_ring_mv"] == pytest.approx(expected * 1e3, rel=0.03)
    assert figures["odd_q"] == pytest.approx(quality, rel=0.03)
    assert figures["odd_ring_ghz"] == pytest.approx(60.0, rel=0.02)
    assert figures["odd_start_mv"] == pytest.approx(20.0, rel=1e-6)


def test_ring_of_another_frequency(tmp_path):
    figures = startup.measure(write_run(tmp_path, lambda time: ring(time, 8.0, frequency=35e9)))
    assert figures["odd_q"] == pytest.approx(8.0, rel=0.03)
    assert figures["odd_ring_ghz"] == pytest.approx(35.0, rel=0.01)


def test_choke_mode_and_tail_are_not_the_ring(tmp_path):
    # The slow parts alone, with a tail of about typical's
    figures = startup.measure(write_run(tmp_path, lambda time: ring(time, 10.0, amplitude=0.0, slow=START,
                                                                      tail=-0.5e-3)))
    assert figures["odd_ring_mv"] < 1e-4
    plain = startup.measure(write_run(tmp_path, lambda time: ring(time, 10.0)))
    tailed = startup.measure(write_run(tmp_path, lambda time: ring(time, 10.0, tail=-0.5e-3)))
    assert tailed["odd_ring_mv"] == pytest.approx(plain["odd_ring_mv"], rel=0.01)
    assert tailed["odd_q"] == pytest.approx(10.0, rel=0.03)


def test_halved_damping_doubles_q_and_raises_the_ring(tmp_path):
    weak = startup.measure(write_run(tmp_path, lambda time: ring(time, 20.0)))
    strong = startup.measure(write_run(tmp_path, lambda time: ring(time, 10.0)))
    assert weak["odd_q"] == pytest.approx(2 * strong["odd_q"], rel=0.05)
    assert weak["odd_ring_mv"] > 10 * strong["odd_ring_mv"]


def test_growing_ring_reads_as_growing(tmp_path):
    figures = startup.measure(write_run(tmp_path, lambda time: ring(time, -100.0, amplitude=0.1e-3,
                                                                      slow=START - 0.1e-3)))
    assert figures["odd_q"] == pytest.approx(-100.0, rel=0.03)
    assert figures["odd_ring_mv"] > 10 * 0.1


# ----------------------------------------------------------------------------
# Macros
# ----------------------------------------------------------------------------

def test_single_array_macro_has_no_odd_mode(tmp_path):
    folder = write_run(tmp_path, combined=0, power_up=False)
    (folder / "odd.dat").unlink()
    assert startup.measure(folder) == {}


def test_single_array_figures_are_the_fixtures_alone(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    folder = write_run(tmp_path, combined=0, power_up=False)
    (folder / "odd.dat").unlink()
    assert main(fixture.checked(startup.measure), "clevra.startup", [str(folder)]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert not any(name.startswith("odd_") for name in names)


def test_combined_macro_prints_every_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert main(fixture.checked(startup.measure), "clevra.startup", [str(write_run(tmp_path))]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names[-4:] == ["odd_start_mv", "odd_ring_mv", "odd_q", "odd_ring_ghz"]


# ----------------------------------------------------------------------------
# Broken runs
# ----------------------------------------------------------------------------

def test_combined_run_without_its_record_fails(tmp_path):
    folder = write_run(tmp_path)
    (folder / "odd.dat").unlink()
    with pytest.raises(MeasurementError, match="odd.dat is missing"):
        startup.measure(folder)


def test_combined_run_without_its_power_up_figure_fails(tmp_path):
    with pytest.raises(MeasurementError, match="odd_vpp_mv"):
        startup.measure(write_run(tmp_path, power_up=False))


def test_garbled_power_up_figure_fails(tmp_path):
    folder = write_run(tmp_path)
    log = folder / "run.log"
    log.write_text(log.read_text().replace("odd_vpp_mv = 6.7e-07", "odd_vpp_mv = 6.7e-0x"))
    with pytest.raises(MeasurementError, match="'6.7e-0x', not a number"):
        startup.measure(folder)


def test_missing_column_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no vector odd_difference"):
        startup.measure(write_run(tmp_path, column="odd_diff"))


def test_garbled_line_fails(tmp_path):
    folder = write_run(tmp_path)
    lines = (folder / "odd.dat").read_text().splitlines()
    lines[400] = lines[400].replace("e-", "x-", 1)
    (folder / "odd.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="line 401"):
        startup.measure(folder)


def test_swapped_difference_fails(tmp_path):
    with pytest.raises(MeasurementError, match="-20.000 mV above C3B"):
        startup.measure(write_run(tmp_path, lambda time: -ring(time, 10.0)))


def test_start_that_did_not_take_fails(tmp_path):
    with pytest.raises(MeasurementError, match="0.000 mV above C3B"):
        startup.measure(write_run(tmp_path, lambda time: 0 * time))


def test_short_record_fails(tmp_path):
    time = jittered_time(0.8e-9, step=1e-12)
    with pytest.raises(MeasurementError, match="ends at 0.800 ns"):
        startup.measure(write_run(tmp_path, time=time))


def test_record_that_misses_the_release_fails(tmp_path):
    time = jittered_time(2e-9, step=1e-12) + 5e-12
    with pytest.raises(MeasurementError, match="starts at 0.0050 ns"):
        startup.measure(write_run(tmp_path, time=time))

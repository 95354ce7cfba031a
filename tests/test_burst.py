# ============================================================================
# test_burst.py  --  burst gain between its settling and power-down
# ============================================================================

import numpy as np
import pytest

from clevra import burst
from clevra.waveform import MeasurementError
from conftest import jittered_time, pulse, tone, write_table

GAIN   = 4.0        # voltage gain from the amplifier input, 12.04 dB of power gain
SOURCE = 0.063      # V, about -20 dBm available
ENABLE = 3e-9       # s, PD falls
SLEEP  = 14e-9      # s, PD rises
BEGIN  = 5e-9       # s, burst starts


def record(folder, end=17e-9, begin=BEGIN, pd=None, source=None, stop=18e-9):
    """Gain GAIN while enabled, 3 dB more in the first 1.5 ns of the burst, none after PD rises."""
    time = jittered_time(stop)
    if source is None:
        source = np.where((time >= begin) & (time < end), tone(time - begin, SOURCE), 0.0)
    else:
        source = source(time)
    gain = np.where(time < begin + 1.5e-9, GAIN * np.sqrt(2), GAIN)
    gain = np.where((time > ENABLE) & (time < SLEEP), gain, 0.0)
    pd = pulse(time, 1e-9, ENABLE) + pulse(time, SLEEP, 40e-9) if pd is None else pd(time)
    write_table(folder / "burst.dat", {"time": time, "pd": pd, "src": source, "out": gain * source / 2})
    return folder


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_burst_cut_by_power_down(tmp_path):
    assert burst.measure(record(tmp_path))["gain_db"] == pytest.approx(20 * np.log10(GAIN), abs=1e-4)


def test_burst_that_ends_before_power_down(tmp_path):
    assert burst.measure(record(tmp_path, end=11e-9))["gain_db"] == pytest.approx(20 * np.log10(GAIN), abs=1e-4)


def test_later_burst(tmp_path):
    figures = burst.measure(record(tmp_path, begin=6.4e-9))
    assert figures["gain_db"] == pytest.approx(20 * np.log10(GAIN), abs=1e-4)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_no_burst_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no burst"):
        burst.measure(record(tmp_path, source=lambda time: np.zeros(len(time))))


def test_tone_from_the_start_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no start"):
        burst.measure(record(tmp_path, source=lambda time: tone(time, SOURCE)))


def test_two_bursts_fail(tmp_path):
    def twice(time):
        return np.where((time > 5e-9) & (time < 8e-9) | (time > 10e-9) & (time < 13e-9), tone(time, SOURCE), 0.0)

    with pytest.raises(MeasurementError, match="2 bursts"):
        burst.measure(record(tmp_path, source=twice))


def test_burst_before_the_enable_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no falling edge"):
        burst.measure(record(tmp_path, pd=lambda time: pulse(time, SLEEP, 40e-9)))


def test_power_down_inside_the_settling_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no whole cycle"):
        burst.measure(record(tmp_path, pd=lambda time: pulse(time, 1e-9, ENABLE) + pulse(time, BEGIN + 1e-9, 40e-9)))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        burst.measure(tmp_path)


def test_garbled_line_fails(tmp_path):
    record(tmp_path)
    path = tmp_path / "burst.dat"
    lines = path.read_text().splitlines()
    lines[2000] = lines[2000] + " 1.0"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="line 2001 has 5 columns"):
        burst.measure(tmp_path)


def test_truncated_record_fails(tmp_path):
    record(tmp_path)
    path = tmp_path / "burst.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 3]) + "\n")
    with pytest.raises(MeasurementError):
        burst.measure(tmp_path)

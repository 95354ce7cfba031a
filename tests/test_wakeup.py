# ============================================================================
# test_wakeup.py  --  wake-up time on known settling envelopes
# ============================================================================

import numpy as np
import pytest

from clevra import wakeup
from clevra.waveform import MeasurementError
from conftest import PERIOD, jittered_time, pulse, tone, write_table

GAIN     = 4.0              # voltage gain from the amplifier input, 12.04 dB of power gain
SOURCE   = 0.02             # V, about -30 dBm available
DOWN     = 1e-9             # s, PD rises
ENABLE   = 5e-9             # s, PD falls
DELAY    = 0.5e-9           # s before the envelope moves
TAU      = 1e-9             # s
BAND     = 10 ** (-1 / 20)  # 1 dB, as a voltage ratio


def record(folder, envelope, stop=25e-9, pd=None):
    time = jittered_time(stop)
    source = tone(time, SOURCE)
    output = GAIN * envelope(time) * source / 2
    pd = pulse(time, DOWN, ENABLE) if pd is None else pd(time)
    write_table(folder / "wakeup.dat", {"time": time, "pd": pd, "src": source, "out": output})
    return folder


def first_order(time):
    """On until PD rises, off while it is high, then a first-order rise after DELAY."""
    rising = 1 - np.exp(-np.clip(time - ENABLE - DELAY, 0, None) / TAU)
    return np.where(time < DOWN, 1.0, np.where(time < ENABLE + DELAY, 0.0, rising))


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_first_order_settling(tmp_path):
    figures = wakeup.measure(record(tmp_path, first_order))
    expected = DELAY + TAU * np.log(1 / (1 - BAND))
    assert figures["gain_settled_db"] == pytest.approx(20 * np.log10(GAIN), abs=1e-4)
    assert figures["t_wake_ns"] * 1e-9 == pytest.approx(expected, abs=PERIOD)


def test_overshoot_counts_as_outside(tmp_path):
    def overshoot(time):
        return np.where(time < ENABLE, 0.0, 1 + 0.5 * np.exp(-np.clip(time - ENABLE, 0, None) / TAU))

    figures = wakeup.measure(record(tmp_path, overshoot))
    expected = TAU * np.log(0.5 / (1 / BAND - 1))
    assert figures["t_wake_ns"] * 1e-9 == pytest.approx(expected, abs=PERIOD)


def test_wake_up_is_timed_from_the_50_percent_point(tmp_path):
    figures = wakeup.measure(record(tmp_path, first_order, pd=lambda time: pulse(time, DOWN, ENABLE, edge=1e-9)))
    expected = DELAY + TAU * np.log(1 / (1 - BAND))
    assert figures["t_wake_ns"] * 1e-9 == pytest.approx(expected, abs=PERIOD)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("pd, message", [
    (lambda time: np.zeros(len(time)), "never switches"),
    (lambda time: pulse(time, DOWN, 30e-9), "no falling edge"),
    (lambda time: pulse(time, DOWN, ENABLE) + pulse(time, 8e-9, 9e-9), "falls 2 times"),
])
def test_pd_without_one_enable_fails(tmp_path, pd, message):
    with pytest.raises(MeasurementError, match=message):
        wakeup.measure(record(tmp_path, first_order, pd=pd))


def test_short_tail_fails(tmp_path):
    with pytest.raises(MeasurementError, match="short of"):
        wakeup.measure(record(tmp_path, first_order, stop=9e-9))


def test_slow_settling_fails(tmp_path):
    def slow(time):
        return np.where(time < ENABLE, 0.0, 1 - np.exp(-np.clip(time - ENABLE, 0, None) / 30e-9))

    with pytest.raises(MeasurementError, match="still more than 1 dB"):
        wakeup.measure(record(tmp_path, slow))


def test_amplifier_that_never_sleeps_fails(tmp_path):
    with pytest.raises(MeasurementError, match="did not power the amplifier down"):
        wakeup.measure(record(tmp_path, lambda time: np.ones(len(time))))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        wakeup.measure(tmp_path)


def test_garbled_line_fails(tmp_path):
    record(tmp_path, first_order, stop=11e-9)
    path = tmp_path / "wakeup.dat"
    lines = path.read_text().splitlines()
    lines[1000] = lines[1000][:20] + "?" + lines[1000][21:]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="line 1001"):
        wakeup.measure(tmp_path)


def test_truncated_record_fails(tmp_path):
    record(tmp_path, first_order)
    path = tmp_path / "wakeup.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 4]) + "\n")
    with pytest.raises(MeasurementError):
        wakeup.measure(tmp_path)

# ============================================================================
# test_wakeup.py  --  wake-up and turn-off times on known envelopes
# ============================================================================

import numpy as np
import pytest

from clevra import wakeup
from clevra.waveform import MeasurementError
from conftest import PERIOD, asserted_until, jittered_time, pulse, tone, write_table

GAIN          = 4.0              # voltage gain from the amplifier input, 12.04 dB of power gain
SOURCE        = 0.02             # V, about -30 dBm available
REFERENCE_END = 4e-9             # s, end of the enabled run
ENABLE        = 5e-9             # s, pdin falls
STOP          = 85e-9            # s, end of the wake-up run
LAG           = 3e-9             # s from pdin to the PD pin, and the pin's edge
DELAY         = 0.5e-9           # s before the envelope moves
TAU           = 1e-9             # s
SLOW          = 30e-9            # s, slow tail
BAND          = 10 ** (-1 / 20)  # 1 dB, as a voltage ratio


def lagging(time):
    return asserted_until(time, ENABLE + LAG, edge=LAG)


def gated(time, off=0.0, on=0.0, level=1.0):
    """The tone's envelope, off between off and on, and at level after on."""
    return np.where(time < off, 1.0, np.where(time < on, 0.0, level))


def settled(time):
    return np.ones(len(time))


# The lines of run.sp that tell the two wake-up benches apart
GATED_DECK    = "wrdata reference.dat src out\nwrdata wakeup.dat pdin pd src out\n"
TURN_OFF_DECK = GATED_DECK + "wrdata turnoff.dat pdin pd src out\n"


def record(folder, envelope, stop=STOP, pdin=None, pd=lagging, source=gated, reference=settled,
           reference_end=REFERENCE_END, deck=GATED_DECK):
    (folder / "run.sp").write_text(deck)

    # Enabled run
    time = jittered_time(reference_end, seed=2)
    drive = tone(time, SOURCE)
    write_table(folder / "reference.dat", {"time": time, "src": drive, "out": GAIN * reference(time) * drive / 2})

    # Run from the powered-down operating point
    time = jittered_time(stop)
    drive = tone(time, SOURCE) * source(time)
    output = GAIN * envelope(time) * drive / 2
    pdin = asserted_until(time, ENABLE) if pdin is None else pdin(time)
    columns = {"time": time, "pdin": pdin, "pd": pd(time), "src": drive, "out": output}
    write_table(folder / "wakeup.dat", columns)
    return folder


def first_order(time):
    """Off until DELAY after the enable, then a first-order rise."""
    rising = 1 - np.exp(-np.clip(time - ENABLE - DELAY, 0, None) / TAU)
    return np.where(time < ENABLE + DELAY, 0.0, rising)


def slow_tail(time):
    """Off until the enable, then short of the reference by 6 dB x exp(-t/SLOW)."""
    short_db = 6 * np.exp(-np.clip(time - ENABLE, 0, None) / SLOW)
    return np.where(time < ENABLE, 0.0, 10 ** (-short_db / 20))


FIRST_ORDER = DELAY + TAU * np.log(1 / (1 - BAND))


# ----------------------------------------------------------------------------
# Turn-off run
# ----------------------------------------------------------------------------

COMMAND  = 3e-9              # s, pdin rises
OFF_STOP = 10e-9             # s, end of the turn-off run
OFF_LAG  = 0.3e-9            # s before the envelope falls
OFF_TAU  = 0.6e-9            # s, amplitude time constant
OFF      = OFF_LAG + OFF_TAU * np.log(10)   # s to an amplitude ratio of 0.1, 20 dB


def released_until(time, rise, edge=100e-12):
    """A command low from the start of the record that rises once, its 50 % point at rise."""
    return pulse(time, rise, time[-1] + 10 * edge, edge)


def decaying(time):
    """Settled until OFF_LAG after the command, then an exponential fall of the amplitude."""
    return np.exp(-np.clip(time - COMMAND - OFF_LAG, 0, None) / OFF_TAU)


def turn_off_record(folder, envelope=decaying, stop=OFF_STOP, pdin=None, pd=None, source=None, deck=TURN_OFF_DECK):
    record(folder, first_order, deck=deck)
    time = jittered_time(stop, seed=3)
    drive = tone(time, SOURCE) * (1.0 if source is None else source(time))
    pdin = released_until(time, COMMAND) if pdin is None else pdin(time)
    pd = released_until(time, COMMAND + 0.3e-9) if pd is None else pd(time)
    columns = {"time": time, "pdin": pdin, "pd": pd, "src": drive, "out": GAIN * envelope(time) * drive / 2}
    write_table(folder / "turnoff.dat", columns)
    return folder


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_first_order_settling(tmp_path):
    figures = wakeup.measure(record(tmp_path, first_order))
    assert figures["gain_settled_db"] == pytest.approx(20 * np.log10(GAIN), abs=1e-4)
    assert figures["t_wake_ns"] * 1e-9 == pytest.approx(FIRST_ORDER, abs=PERIOD)


def test_slow_tail_is_timed_against_the_enabled_run(tmp_path):
    figures = wakeup.measure(record(tmp_path, slow_tail))
    assert figures["gain_settled_db"] == pytest.approx(20 * np.log10(GAIN), abs=1e-4)
    assert figures["t_wake_ns"] * 1e-9 == pytest.approx(SLOW * np.log(6), abs=2 * PERIOD)


def test_settled_gain_comes_from_the_enabled_run(tmp_path):
    def halved(time):
        return 0.5 * first_order(time)

    figures = wakeup.measure(record(tmp_path, halved, reference=lambda time: np.full(len(time), 0.5)))
    assert figures["gain_settled_db"] == pytest.approx(20 * np.log10(GAIN / 2), abs=1e-4)
    assert figures["t_wake_ns"] * 1e-9 == pytest.approx(FIRST_ORDER, abs=PERIOD)


def test_overshoot_counts_as_outside(tmp_path):
    def overshoot(time):
        settling = 1 + 0.5 * np.exp(-np.clip(time - ENABLE, 0, None) / TAU)
        return np.where(time < ENABLE, 0.0, settling)

    figures = wakeup.measure(record(tmp_path, overshoot))
    expected = TAU * np.log(0.5 / (1 / BAND - 1))
    assert figures["t_wake_ns"] * 1e-9 == pytest.approx(expected, abs=PERIOD)


def test_wake_up_is_timed_from_the_50_percent_point(tmp_path):
    figures = wakeup.measure(record(tmp_path, first_order, pdin=lambda time: asserted_until(time, ENABLE, edge=1e-9)))
    assert figures["t_wake_ns"] * 1e-9 == pytest.approx(FIRST_ORDER, abs=PERIOD)


@pytest.mark.parametrize("lag", [0.0, 2e-9, 5e-9])
def test_wake_up_is_timed_from_pdin_not_pd(tmp_path, lag):
    def pd(time):
        return asserted_until(time, ENABLE + lag, edge=max(lag, 100e-12))

    figures = wakeup.measure(record(tmp_path, first_order, pd=pd))
    assert figures["t_wake_ns"] * 1e-9 == pytest.approx(FIRST_ORDER, abs=PERIOD)


@pytest.mark.parametrize("off, on", [(0.0, 2.5e-9), (1e-9, 2.9e-9)])
def test_tone_on_in_time_is_accepted(tmp_path, off, on):
    figures = wakeup.measure(record(tmp_path, first_order, source=lambda time: gated(time, off, on)))
    assert figures["t_wake_ns"] * 1e-9 == pytest.approx(FIRST_ORDER, abs=PERIOD)


# ----------------------------------------------------------------------------
# Turn-off, known answers
# ----------------------------------------------------------------------------

def test_exponential_turn_off(tmp_path):
    figures = wakeup.measure(turn_off_record(tmp_path))
    assert list(figures) == ["t_wake_ns", "t_off_ns", "gain_settled_db"]
    assert figures["t_off_ns"] * 1e-9 == pytest.approx(OFF, abs=PERIOD)
    assert figures["t_wake_ns"] * 1e-9 == pytest.approx(FIRST_ORDER, abs=PERIOD)


def test_turn_off_is_20_db_of_amplitude(tmp_path):
    def slower(time):
        return decaying(time) ** 0.5

    figures = wakeup.measure(turn_off_record(tmp_path, slower))
    assert figures["t_off_ns"] * 1e-9 == pytest.approx(OFF_LAG + 2 * OFF_TAU * np.log(10), abs=PERIOD)


@pytest.mark.parametrize("lag", [0.0, 1e-9, 3e-9])
def test_turn_off_is_timed_from_pdin_not_pd(tmp_path, lag):
    def pd(time):
        return released_until(time, COMMAND + lag, edge=max(lag, 100e-12))

    figures = wakeup.measure(turn_off_record(tmp_path, pd=pd))
    assert figures["t_off_ns"] * 1e-9 == pytest.approx(OFF, abs=PERIOD)


def test_turn_off_is_timed_from_the_50_percent_point(tmp_path):
    figures = wakeup.measure(turn_off_record(tmp_path, pdin=lambda time: released_until(time, COMMAND, edge=1e-9)))
    assert figures["t_off_ns"] * 1e-9 == pytest.approx(OFF, abs=PERIOD)


def test_turn_off_is_the_last_fall(tmp_path):
    def bouncing(time):
        """Down past 20 dB, back to -14 dB for 1 ns from COMMAND + 2.5 ns, then down for good."""
        bump = np.abs(time - COMMAND - 3e-9) < 0.5e-9
        return np.where(bump, 0.2, decaying(time))

    figures = wakeup.measure(turn_off_record(tmp_path, bouncing))
    assert figures["t_off_ns"] * 1e-9 == pytest.approx(3.5e-9, abs=PERIOD)


def test_gated_bench_has_no_turn_off(tmp_path):
    figures = wakeup.measure(turn_off_record(tmp_path, deck=GATED_DECK))
    assert list(figures) == ["t_wake_ns", "gain_settled_db"]


# ----------------------------------------------------------------------------
# Turn-off, inputs that must fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("pdin, message", [
    (lambda time: np.zeros(len(time)), "pdin never switches"),
    (lambda time: asserted_until(time, COMMAND),
     "pdin is asserted at the start of the record, so the run does not begin enabled"),
    (lambda time: released_until(time, COMMAND) - released_until(time, 6e-9),
     r"pdin falls at 6\.000 ns, so PD is released again during the run"),
    (lambda time: pulse(time, 1e-9, 2e-9) + released_until(time, COMMAND), r"pdin rises 2 times, at 1\.000, 3\.000 ns"),
])
def test_pd_without_one_assertion_fails(tmp_path, pdin, message):
    with pytest.raises(MeasurementError, match=message):
        wakeup.measure(turn_off_record(tmp_path, pdin=pdin))


def test_output_that_never_falls_20_db_fails(tmp_path):
    def shallow(time):
        return 0.2 + 0.8 * decaying(time)

    with pytest.raises(MeasurementError, match=r"never falls 20 dB below settled after PD is asserted, and is "
                                               r"13\.98 dB below settled when the record ends"):
        wakeup.measure(turn_off_record(tmp_path, shallow))


def test_output_that_rises_again_fails(tmp_path):
    def recovering(time):
        return np.where(time < 8e-9, decaying(time), 0.5)

    with pytest.raises(MeasurementError, match=r"rises above 20 dB below settled again at 8\.0\d+ ns and is "
                                               r"above it when the record ends"):
        wakeup.measure(turn_off_record(tmp_path, recovering))


def test_turn_off_run_that_starts_off_fails(tmp_path):
    def halved(time):
        return 0.5 * decaying(time)

    with pytest.raises(MeasurementError, match=r"gain before PD is asserted is 6\.02 dB below settled, so the "
                                               r"turn-off run does not start enabled and settled"):
        wakeup.measure(turn_off_record(tmp_path, halved))


def test_command_too_early_fails(tmp_path):
    with pytest.raises(MeasurementError, match="the turn-off run holds 10 whole cycles between its first 2 ns "
                                               "and the command, short of 0.5 ns"):
        wakeup.measure(turn_off_record(tmp_path, pdin=lambda time: released_until(time, 2.4e-9)))


def test_short_turn_off_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match=r"the turn-off record ends 5\.500 ns after PD is asserted, "
                                               r"short of 6 ns"):
        wakeup.measure(turn_off_record(tmp_path, stop=COMMAND + 5.5e-9))


def test_turn_off_too_near_the_end_fails(tmp_path):
    def late(time):
        return np.exp(-np.clip(time - COMMAND - 5.5e-9, 0, None) / 0.1e-9)

    with pytest.raises(MeasurementError, match=r"the turn-off record ends 1\.\d{3} ns after the output falls "
                                               r"20 dB below settled, short of 2 ns"):
        wakeup.measure(turn_off_record(tmp_path, late))


def test_tone_not_on_at_the_command_fails(tmp_path):
    def gap(time):
        return np.where(np.abs(time - 2.5e-9) < 0.2e-9, 0.0, 1.0)

    with pytest.raises(MeasurementError, match="the tone is not on at the command"):
        wakeup.measure(turn_off_record(tmp_path, source=gap))


def test_missing_turn_off_record_fails(tmp_path):
    (turn_off_record(tmp_path) / "turnoff.dat").unlink()
    with pytest.raises(MeasurementError, match="turnoff.dat is missing"):
        wakeup.measure(tmp_path)


def test_missing_deck_fails(tmp_path):
    (turn_off_record(tmp_path) / "run.sp").unlink()
    with pytest.raises(MeasurementError, match="run.sp is missing, so it is unknown whether the deck made a "
                                               "turn-off run"):
        wakeup.measure(tmp_path)


def test_garbled_turn_off_record_fails(tmp_path):
    path = turn_off_record(tmp_path) / "turnoff.dat"
    lines = path.read_text().splitlines()
    lines[700] = lines[700][:20] + "?" + lines[700][21:]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="turnoff.dat line 701 holds a word that is not a number"):
        wakeup.measure(tmp_path)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("pdin, message", [
    (lambda time: np.zeros(len(time)), "pdin never switches"),
    (lambda time: asserted_until(time, 100e-9), "pdin never switches"),
    (lambda time: pulse(time, 1e-9, ENABLE),
     "pdin is not asserted at the start of the record, so the run does not begin powered down"),
    (lambda time: asserted_until(time, ENABLE) + pulse(time, 60e-9, 100e-9),
     r"pdin rises at 60\.000 ns, so PD is asserted again during the run"),
    (lambda time: asserted_until(time, ENABLE) + pulse(time, 8e-9, 9e-9) + pulse(time, 60e-9, 100e-9),
     r"pdin falls 2 times, at 5\.000, 9\.000 ns"),
    (lambda time: asserted_until(time, ENABLE) + pulse(time, 8e-9, 9e-9), r"pdin falls 2 times, at 5\.000, 9\.000"),
])
def test_pd_without_one_enable_fails(tmp_path, pdin, message):
    with pytest.raises(MeasurementError, match=message):
        wakeup.measure(record(tmp_path, first_order, pdin=pdin))


def test_short_record_after_the_enable_fails(tmp_path):
    with pytest.raises(MeasurementError, match=r"the record ends 59\.500 ns after the enable, short of 60 ns"):
        wakeup.measure(record(tmp_path, first_order, stop=ENABLE + 59.5e-9))


@pytest.mark.parametrize("source, message", [
    (lambda time: gated(time, on=3.5e-9), r"not on at the enable, src is at 0\.0% .* from 3\.000 ns"),
    (lambda time: gated(time, on=6e-9), r"not on at the enable, src is at 0\.0% .* from 3\.000 ns"),
    (lambda time: gated(time, on=np.inf), r"not on at the enable, src is at 0\.0% .* from 3\.000 ns"),
    (lambda time: gated(time, level=0.9), r"not on at the enable, src is at 90\.0% of its reference amplitude"),
    (lambda time: gated(time, level=1.1), r"not on at the enable, src is at 110\.0% of its reference amplitude"),
    (lambda time: np.where(np.abs(time - 30.5e-9) < 0.5e-9, 0.5, 1.0),
     r"does not hold after the enable, src is at 50\.0% .* from 30\.000 ns"),
])
def test_tone_not_on_at_the_enable_fails(tmp_path, source, message):
    with pytest.raises(MeasurementError, match=message):
        wakeup.measure(record(tmp_path, first_order, source=source))


def test_unsettled_reference_fails(tmp_path):
    def drifting(time):
        """0.4 dB of rise across the reference window."""
        return 10 ** (0.4 * (np.clip(time, 2e-9, REFERENCE_END) - REFERENCE_END) / 2e-9 / 20)

    with pytest.raises(MeasurementError, match=r"reference window is not settled, "
                                               r"its halves differ by 0\.200 dB, more than 0\.1 dB"):
        wakeup.measure(record(tmp_path, first_order, reference=drifting))


def test_short_reference_fails(tmp_path):
    with pytest.raises(MeasurementError, match="the reference run holds 10 whole cycles after its first 2 ns, "
                                               "short of 1 ns"):
        wakeup.measure(record(tmp_path, first_order, reference_end=2.4e-9))


@pytest.mark.parametrize("after, message", [
    (lambda time: 0.5 * first_order(time), "6.02 dB below"),
    (lambda time: np.full(len(time), 2.0), "6.02 dB above"),
])
def test_band_never_entered_fails(tmp_path, after, message):
    def off_band(time):
        return np.where(time < ENABLE, 0.0, after(time))

    with pytest.raises(MeasurementError, match=rf"never comes within 1 dB of settled \(12\.04 dB\) after the "
                                               rf"enable, and is {message} it when the record ends"):
        wakeup.measure(record(tmp_path, off_band))


def test_band_left_at_the_end_fails(tmp_path):
    def sagging(time):
        return np.where(time < 65e-9, first_order(time), 0.5)

    with pytest.raises(MeasurementError, match=r"leaves the 1 dB band again at 65\.0\d+ ns "
                                               r"and is outside it when the record ends"):
        wakeup.measure(record(tmp_path, sagging))


def test_amplifier_that_never_sleeps_fails(tmp_path):
    with pytest.raises(MeasurementError, match="within 1 dB of settled from the first cycle after the enable, "
                                               "so PD did not power the amplifier down"):
        wakeup.measure(record(tmp_path, settled))


@pytest.mark.parametrize("name", ["reference.dat", "wakeup.dat"])
def test_missing_file_fails(tmp_path, name):
    (record(tmp_path, first_order, stop=11e-9) / name).unlink()
    with pytest.raises(MeasurementError, match=f"{name} is missing"):
        wakeup.measure(tmp_path)


@pytest.mark.parametrize("name, vector", [("reference.dat", "out"), ("wakeup.dat", "pdin")])
def test_missing_vector_fails(tmp_path, name, vector):
    record(tmp_path, first_order, stop=11e-9)
    path = tmp_path / name
    lines = path.read_text().splitlines()
    position = lines[0].split().index(vector)
    kept = ["  ".join(word for index, word in enumerate(line.split()) if index != position) for line in lines]
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(MeasurementError, match=f"has no vector {vector}"):
        wakeup.measure(tmp_path)


@pytest.mark.parametrize("name", ["reference.dat", "wakeup.dat"])
def test_garbled_line_fails(tmp_path, name):
    record(tmp_path, first_order, stop=11e-9)
    path = tmp_path / name
    lines = path.read_text().splitlines()
    lines[1000] = lines[1000][:20] + "?" + lines[1000][21:]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match=f"{name} line 1001 holds a word that is not a number"):
        wakeup.measure(tmp_path)


@pytest.mark.parametrize("name, message", [
    ("reference.dat", "the reference run holds 0 whole cycles after its first 2 ns"),
    ("wakeup.dat", r"the record ends \d+\.\d{3} ns after the enable, short of 60 ns"),
])
def test_truncated_record_fails(tmp_path, name, message):
    record(tmp_path, first_order)
    path = tmp_path / name
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 4]) + "\n")
    with pytest.raises(MeasurementError, match=message):
        wakeup.measure(tmp_path)

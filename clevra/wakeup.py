# ============================================================================
# wakeup.py  --  wake-up and turn-off times from the PD command
# ============================================================================

import re
import sys

import numpy as np

from clevra import fixture
from clevra.waveform import (FREQUENCY, MeasurementError, available_power, cycle_amplitudes, db10, edges,
                             fundamental, load_power, logic_levels, main, read_table, whole_cycles)

START_SETTLING    = 2e-9    # s from the start of the reference run to its window
REFERENCE_MINIMUM = 1e-9    # s of whole cycles in the reference window
REFERENCE_SPREAD  = 0.1     # dB between the halves of the reference window
ASSERTED_FRACTION = 0.9     # of the swing, for pdin at the start of the wake-up run
TONE_LEAD         = 2e-9    # s before the enable from which the tone must be steady
TONE_TOLERANCE    = 0.01    # of the reference amplitude, for a steady tone
TAIL_MINIMUM      = 60e-9   # s of record after the enable
EDGE_SLACK        = 1e-12   # s, for the rounding of a 50 % point
GAIN_BAND         = 1.0     # dB either side of the settled gain

# Turn-off run, which only benches/wakeup.sp makes
TURN_OFF_RECORD   = "turnoff.dat"
TURN_OFF_DECK     = re.compile(r"(?im)^\s*wrdata\s+turnoff\.dat\b")
OFF_LEVEL         = 20.0    # dB below the settled gain, an amplitude ratio of 0.1
ENABLED_MINIMUM   = 0.5e-9  # s of whole cycles between START_SETTLING and the command
OFF_TAIL_MINIMUM  = 6e-9    # s of record after the command
OFF_HOLD          = 2e-9    # s of record after the turn-off


# ----------------------------------------------------------------------------
# Command edges
# ----------------------------------------------------------------------------

def command_edge(time, pdin, asserted, name="pdin"):
    """The one edge of a command that starts asserted and falls once, or starts released and rises once."""
    low, high = logic_levels(time, pdin, name)
    found = edges(time, pdin, low, high)
    rises = [moment for direction, moment in found if direction > 0]
    falls = [moment for direction, moment in found if direction < 0]

    def listed(moments):
        return ", ".join(f"{moment * 1e9:.3f}" for moment in moments)

    # A record that starts at one level and swings has at least one edge away from it.
    threshold = low + (ASSERTED_FRACTION if asserted else 1 - ASSERTED_FRACTION) * (high - low)
    if asserted and pdin[0] < threshold:
        raise MeasurementError(f"{name} is not asserted at the start of the record, so the run does not begin "
                               f"powered down")
    if not asserted and pdin[0] > threshold:
        raise MeasurementError(f"{name} is asserted at the start of the record, so the run does not begin "
                               f"enabled")
    wanted, other = (falls, rises) if asserted else (rises, falls)
    if len(wanted) > 1:
        raise MeasurementError(f"{name} {'falls' if asserted else 'rises'} {len(wanted)} times, at "
                               f"{listed(wanted)} ns")
    if other and asserted:
        raise MeasurementError(f"{name} rises at {listed(other)} ns, so PD is asserted again during the run")
    if other:
        raise MeasurementError(f"{name} falls at {listed(other)} ns, so PD is released again during the run")
    return wanted[0]


def enable_edge(time, pdin, name="pdin"):
    return command_edge(time, pdin, True, name)


def assert_edge(time, pdin, name="pdin"):
    return command_edge(time, pdin, False, name)


# ----------------------------------------------------------------------------
# Gain
# ----------------------------------------------------------------------------

def gain(time, source, output, start, cycles, frequency=FREQUENCY):
    source_power = available_power(abs(fundamental(time, source, start, cycles, frequency)))
    output_power = load_power(abs(fundamental(time, output, start, cycles, frequency)))
    if source_power <= 0 or output_power <= 0:
        raise MeasurementError("src or out carries no 27 GHz tone in the reference window")
    return output_power / source_power


def cycle_gain(time, source, output, start, settled, frequency=FREQUENCY):
    """Power gain over settled, cycle by cycle from start to the end of the record."""
    cycles = whole_cycles(start, time[-1], frequency)
    source_envelope = cycle_amplitudes(time, source, start, cycles, frequency)
    output_envelope = cycle_amplitudes(time, output, start, cycles, frequency)
    return load_power(output_envelope) / available_power(source_envelope) / settled


def reference_window(time, frequency=FREQUENCY):
    start = time[0] + START_SETTLING
    cycles = whole_cycles(start, time[-1], frequency)
    if cycles / frequency < REFERENCE_MINIMUM - EDGE_SLACK:
        raise MeasurementError(f"the reference run holds {cycles} whole cycles after its first "
                               f"{START_SETTLING * 1e9:g} ns, short of {REFERENCE_MINIMUM * 1e9:g} ns")
    return start, cycles


def settled_gain(time, source, output, frequency=FREQUENCY):
    period = 1 / frequency
    start, cycles = reference_window(time, frequency)

    # Both halves of the window, so that a start still settling fails
    half = cycles // 2
    first = db10(gain(time, source, output, start, half, frequency))
    second = db10(gain(time, source, output, start + (cycles - half) * period, half, frequency))
    if abs(second - first) > REFERENCE_SPREAD:
        raise MeasurementError(f"the reference window is not settled, its halves differ by "
                               f"{abs(second - first):.3f} dB, more than {REFERENCE_SPREAD:g} dB")
    return gain(time, source, output, start, cycles, frequency)


def check_tone(time, source, command, level, frequency=FREQUENCY, moment="the enable"):
    """The tone at its reference amplitude from TONE_LEAD before the command to the end."""
    period = 1 / frequency
    start = command - whole_cycles(command - TONE_LEAD, command, frequency) * period
    ratio = cycle_amplitudes(time, source, start, whole_cycles(start, time[-1], frequency), frequency) / level
    off = np.flatnonzero(np.abs(ratio - 1) > TONE_TOLERANCE)
    if not len(off):
        return
    when = start + int(off[0]) * period
    found = f"src is at {ratio[off[0]]:.1%} of its reference amplitude in the cycle from {when * 1e9:.3f} ns"
    if when < command:
        raise MeasurementError(f"the tone is not on at {moment}, {found}")
    raise MeasurementError(f"the tone does not hold after {moment}, {found}")


# ----------------------------------------------------------------------------
# Wake-up
# ----------------------------------------------------------------------------

def wake_time(time, source, output, enable, settled, frequency=FREQUENCY):
    period = 1 / frequency
    if time[-1] - enable < TAIL_MINIMUM - EDGE_SLACK:
        raise MeasurementError(f"the record ends {(time[-1] - enable) * 1e9:.3f} ns after the enable, "
                               f"short of {TAIL_MINIMUM * 1e9:g} ns")
    ratio = cycle_gain(time, source, output, enable, settled, frequency)

    # Linear bounds, so that a cycle with no output at all needs no logarithm
    outside = (ratio < 10 ** (-GAIN_BAND / 10)) | (ratio > 10 ** (GAIN_BAND / 10))
    if not outside.any():
        raise MeasurementError("the gain is within 1 dB of settled from the first cycle after the enable, "
                               "so PD did not power the amplifier down")
    if outside.all():
        end = float(db10(max(ratio[-1], 1e-30)))
        raise MeasurementError(f"the gain never comes within 1 dB of settled ({db10(settled):.2f} dB) after the "
                               f"enable, and is {abs(end):.2f} dB {'below' if end < 0 else 'above'} it "
                               f"when the record ends")
    if outside[-1]:
        left = enable + int(np.flatnonzero(~outside)[-1] + 1) * period
        raise MeasurementError(f"the gain leaves the 1 dB band again at {left * 1e9:.3f} ns "
                               f"and is outside it when the record ends")
    return (int(np.flatnonzero(outside)[-1]) + 1) * period


# ----------------------------------------------------------------------------
# Turn-off
# ----------------------------------------------------------------------------

def check_enabled(time, source, output, command, settled, frequency=FREQUENCY):
    """The gain of the turn-off run before the command within REFERENCE_SPREAD of settled."""
    start = time[0] + START_SETTLING
    cycles = whole_cycles(start, command, frequency)
    if cycles / frequency < ENABLED_MINIMUM - EDGE_SLACK:
        raise MeasurementError(f"the turn-off run holds {cycles} whole cycles between its first "
                               f"{START_SETTLING * 1e9:g} ns and the command, short of {ENABLED_MINIMUM * 1e9:g} ns")
    before = float(db10(gain(time, source, output, start, cycles, frequency) / settled))
    if abs(before) > REFERENCE_SPREAD:
        raise MeasurementError(f"the gain before PD is asserted is {abs(before):.2f} dB "
                               f"{'below' if before < 0 else 'above'} settled, so the turn-off run does not start "
                               f"enabled and settled")


def turn_off_time(time, source, output, command, settled, frequency=FREQUENCY):
    """From the command to the start of the cycle after the last one above OFF_LEVEL below settled."""
    period = 1 / frequency
    if time[-1] - command < OFF_TAIL_MINIMUM - EDGE_SLACK:
        raise MeasurementError(f"the turn-off record ends {(time[-1] - command) * 1e9:.3f} ns after PD is "
                               f"asserted, short of {OFF_TAIL_MINIMUM * 1e9:g} ns")
    ratio = cycle_gain(time, source, output, command, settled, frequency)
    above = ratio >= 10 ** (-OFF_LEVEL / 10)
    if above.all():
        end = float(db10(ratio[-1]))
        raise MeasurementError(f"the output never falls {OFF_LEVEL:g} dB below settled after PD is asserted, "
                               f"and is {abs(end):.2f} dB {'below' if end < 0 else 'above'} settled when the record "
                               f"ends")
    if above[-1]:
        rise = command + int(np.flatnonzero(~above)[-1] + 1) * period
        raise MeasurementError(f"the output rises above {OFF_LEVEL:g} dB below settled again at "
                               f"{rise * 1e9:.3f} ns and is above it when the record ends")
    off = (int(np.flatnonzero(above)[-1]) + 1) * period if above.any() else 0.0
    if time[-1] - command - off < OFF_HOLD - EDGE_SLACK:
        raise MeasurementError(f"the turn-off record ends {(time[-1] - command - off) * 1e9:.3f} ns after the "
                               f"output falls {OFF_LEVEL:g} dB below settled, short of {OFF_HOLD * 1e9:g} ns")
    return off


# ----------------------------------------------------------------------------
# Post command
# ----------------------------------------------------------------------------

def has_turn_off(folder):
    """Whether the deck that ran here writes the turn-off record."""
    path = folder / "run.sp"
    try:
        return bool(TURN_OFF_DECK.search(path.read_text(errors="replace")))
    except FileNotFoundError:
        raise MeasurementError(f"{path} is missing, so it is unknown whether the deck made a turn-off run") from None


def measure(folder):
    reference = read_table(folder / "reference.dat")
    reference_time = reference.require_scale("time")
    reference_source, reference_output = (reference.vector(name) for name in ("src", "out"))
    settled = settled_gain(reference_time, reference_source, reference_output)
    level = abs(fundamental(reference_time, reference_source, *reference_window(reference_time)))

    table = read_table(folder / "wakeup.dat")
    time = table.require_scale("time")
    pdin, source, output = (table.vector(name) for name in ("pdin", "src", "out"))
    enable = enable_edge(time, pdin)
    check_tone(time, source, enable, level)
    figures = {"t_wake_ns": wake_time(time, source, output, enable, settled) * 1e9}

    if has_turn_off(folder):
        table = read_table(folder / TURN_OFF_RECORD)
        time = table.require_scale("time")
        pdin, source, output = (table.vector(name) for name in ("pdin", "src", "out"))
        command = assert_edge(time, pdin)
        check_tone(time, source, command, level, moment="the command")
        check_enabled(time, source, output, command, settled)
        figures["t_off_ns"] = turn_off_time(time, source, output, command, settled) * 1e9
    return figures | {"gain_settled_db": db10(settled)}


if __name__ == "__main__":
    sys.exit(main(fixture.checked(measure), "clevra.wakeup"))

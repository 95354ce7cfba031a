# ============================================================================
# wakeup.py  --  wake-up time from the PD enable edge
# ============================================================================

import sys

import numpy as np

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


def enable_edge(time, pdin, name="pdin"):
    """The one falling edge of a command that is asserted from the start of the record."""
    low, high = logic_levels(time, pdin, name)
    found = edges(time, pdin, low, high)
    rises = [moment for direction, moment in found if direction > 0]
    falls = [moment for direction, moment in found if direction < 0]

    def listed(moments):
        return ", ".join(f"{moment * 1e9:.3f}" for moment in moments)

    # A record that starts asserted and swings has at least one fall.
    if pdin[0] < low + ASSERTED_FRACTION * (high - low):
        raise MeasurementError(f"{name} is not asserted at the start of the record, so the run does not begin "
                               f"powered down")
    if len(falls) > 1:
        raise MeasurementError(f"{name} falls {len(falls)} times, at {listed(falls)} ns")
    if rises:
        raise MeasurementError(f"{name} rises at {listed(rises)} ns, so PD is asserted again during the run")
    return falls[0]


def gain(time, source, output, start, cycles, frequency=FREQUENCY):
    source_power = available_power(abs(fundamental(time, source, start, cycles, frequency)))
    output_power = load_power(abs(fundamental(time, output, start, cycles, frequency)))
    if source_power <= 0 or output_power <= 0:
        raise MeasurementError("src or out carries no 27 GHz tone in the reference window")
    return output_power / source_power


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


def check_tone(time, source, enable, level, frequency=FREQUENCY):
    """The tone at its reference amplitude from TONE_LEAD before the enable to the end."""
    period = 1 / frequency
    start = enable - whole_cycles(enable - TONE_LEAD, enable, frequency) * period
    ratio = cycle_amplitudes(time, source, start, whole_cycles(start, time[-1], frequency), frequency) / level
    off = np.flatnonzero(np.abs(ratio - 1) > TONE_TOLERANCE)
    if not len(off):
        return
    moment = start + int(off[0]) * period
    found = f"src is at {ratio[off[0]]:.1%} of its reference amplitude in the cycle from {moment * 1e9:.3f} ns"
    if moment < enable:
        raise MeasurementError(f"the tone is not on at the enable, {found}")
    raise MeasurementError(f"the tone does not hold after the enable, {found}")


def wake_time(time, source, output, enable, settled, frequency=FREQUENCY):
    period = 1 / frequency
    if time[-1] - enable < TAIL_MINIMUM - EDGE_SLACK:
        raise MeasurementError(f"the record ends {(time[-1] - enable) * 1e9:.3f} ns after the enable, "
                               f"short of {TAIL_MINIMUM * 1e9:g} ns")

    # Per-cycle gain from the enable
    cycles = whole_cycles(enable, time[-1], frequency)
    source_envelope = cycle_amplitudes(time, source, enable, cycles, frequency)
    output_envelope = cycle_amplitudes(time, output, enable, cycles, frequency)
    ratio = load_power(output_envelope) / available_power(source_envelope) / settled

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
    wake = wake_time(time, source, output, enable, settled)
    return {"t_wake_ns": wake * 1e9, "gain_settled_db": db10(settled)}


if __name__ == "__main__":
    sys.exit(main(measure, "clevra.wakeup"))

# ============================================================================
# wakeup.py  --  wake-up time from the PD enable edge
# ============================================================================

import sys

import numpy as np

from clevra.waveform import (FREQUENCY, MeasurementError, available_power, cycle_amplitudes, db10, edges,
                             fundamental, load_power, logic_levels, main, read_table, whole_cycles)

SETTLED_WINDOW = 5e-9   # s, at the end of the record
GAIN_BAND      = 1.0    # dB either side of the settled gain


def enable_time(time, pd):
    low, high = logic_levels(time, pd, "PD")
    falls = [moment for direction, moment in edges(time, pd, low, high) if direction < 0]
    if not falls:
        raise MeasurementError("PD has no falling edge")
    if len(falls) > 1:
        moments = ", ".join(f"{moment * 1e9:.3f}" for moment in falls)
        raise MeasurementError(f"PD falls {len(falls)} times, at {moments} ns")
    return falls[0]


def wake_time(time, source, output, enable, frequency=FREQUENCY):
    period = 1 / frequency
    if time[-1] - enable < SETTLED_WINDOW:
        raise MeasurementError(f"the record ends {(time[-1] - enable) * 1e9:.3f} ns after the enable, "
                               f"short of the {SETTLED_WINDOW * 1e9:g} ns settling window")

    # Settled gain over the last whole cycles
    settled_cycles = whole_cycles(0, SETTLED_WINDOW, frequency)
    settled_start = time[-1] - settled_cycles * period
    settled_in = available_power(abs(fundamental(time, source, settled_start, settled_cycles, frequency)))
    settled_out = load_power(abs(fundamental(time, output, settled_start, settled_cycles, frequency)))
    if settled_in <= 0 or settled_out <= 0:
        raise MeasurementError("src or out carries no 27 GHz tone in the settling window")
    settled = settled_out / settled_in

    # Per-cycle envelope from the enable
    cycles = whole_cycles(enable, time[-1], frequency)
    source_envelope = cycle_amplitudes(time, source, enable, cycles, frequency)
    if source_envelope.min() <= 0:
        raise MeasurementError("src has a cycle with no 27 GHz tone after the enable")
    output_envelope = cycle_amplitudes(time, output, enable, cycles, frequency)
    ratio = load_power(output_envelope) / available_power(source_envelope) / settled

    # Linear bounds, so that a cycle with no output at all needs no logarithm
    outside = np.flatnonzero((ratio < 10 ** (-GAIN_BAND / 10)) | (ratio > 10 ** (GAIN_BAND / 10)))
    if not len(outside):
        raise MeasurementError("the gain is within 1 dB of settled from the first cycle after the enable, "
                               "so PD did not power the amplifier down")
    end = enable + (int(outside[-1]) + 1) * period
    if end > settled_start:
        raise MeasurementError(f"the gain is still more than 1 dB from settled at {end * 1e9:.3f} ns, "
                               f"inside the last {SETTLED_WINDOW * 1e9:g} ns")
    return end - enable, db10(settled)


def measure(folder):
    table = read_table(folder / "wakeup.dat")
    time = table.require_scale("time")
    pd, source, output = (table.vector(name) for name in ("pd", "src", "out"))
    enable = enable_time(time, pd)
    wake, gain = wake_time(time, source, output, enable)
    return {"t_wake_ns": wake * 1e9, "gain_settled_db": gain}


if __name__ == "__main__":
    sys.exit(main(measure, "clevra.wakeup"))

# ============================================================================
# burst.py  --  gain of a 27 GHz burst after wake-up
# ============================================================================

import sys

import numpy as np

from clevra import fixture
from clevra.waveform import (FREQUENCY, MeasurementError, available_power, cycle_amplitudes, db10, edges,
                             fundamental, load_power, logic_levels, main, read_table, whole_cycles)

SETTLING        = 2e-9  # s left out at the start of the burst
ACTIVE_FRACTION = 0.5   # of the largest cycle amplitude, for a cycle inside the burst
START_FRACTION  = 0.1   # of the largest cycle amplitude, for the first sample of the burst


def find_burst(time, source, frequency=FREQUENCY):
    period = 1 / frequency
    cycles = whole_cycles(time[0], time[-1], frequency)
    amplitudes = cycle_amplitudes(time, source, time[0], cycles, frequency)
    largest = amplitudes.max()
    if largest <= 0:
        raise MeasurementError("src carries no 27 GHz tone, so there is no burst")

    # One run of active cycles, after a quiet start
    active = amplitudes >= ACTIVE_FRACTION * largest
    turns = np.diff(active.astype(int))
    changes = np.flatnonzero(turns)
    runs = int(active[0]) + int(np.sum(turns > 0))
    if runs > 1:
        raise MeasurementError(f"src holds {runs} bursts")
    if active[0]:
        raise MeasurementError("src carries its tone from the start of the record, so the burst has no start")
    first = int(changes[0]) + 1
    last = int(changes[1]) if len(changes) > 1 else cycles - 1

    # Exact ends from the samples around the active cycles
    near = (time >= time[0] + (first - 1) * period) & (time <= time[0] + (last + 2) * period)
    loud = np.flatnonzero(near & (np.abs(source) >= START_FRACTION * largest))
    return float(time[loud[0]]), float(time[loud[-1]])


def measure(folder):
    table = read_table(folder / "burst.dat")
    time = table.require_scale("time")
    pd, source, output = (table.vector(name) for name in ("pd", "src", "out"))
    begin, end = find_burst(time, source)

    low, high = logic_levels(time, pd, "PD")
    found = edges(time, pd, low, high)
    if not any(direction < 0 and moment < begin for direction, moment in found):
        raise MeasurementError(f"PD has no falling edge (enable) before the burst at {begin * 1e9:.3f} ns")
    rises = [moment for direction, moment in found if direction > 0 and moment > begin]

    # Whole cycles from 2 ns into the burst until it ends or PD rises
    start = begin + SETTLING
    stop = min([end, *rises])
    cycles = whole_cycles(start, stop)
    if cycles < 1:
        raise MeasurementError(f"no whole cycle of the burst lies between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    source_power = available_power(abs(fundamental(time, source, start, cycles)))
    output_power = load_power(abs(fundamental(time, output, start, cycles)))
    if output_power <= 0:
        raise MeasurementError("out carries no 27 GHz tone during the burst")
    return {"gain_db": db10(output_power / source_power)}


if __name__ == "__main__":
    sys.exit(main(fixture.checked(measure), "clevra.burst"))

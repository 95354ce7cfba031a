# ============================================================================
# enable.py  --  collector peaks across the enable under drive
# ============================================================================

import re
import sys

import numpy as np

from clevra import fixture
from clevra.wakeup import TONE_LEAD, check_tone, enable_edge
from clevra.waveform import (FREQUENCY, POINTS_PER_CYCLE, MeasurementError, available_power, dbm, fundamental,
                             main, read_table, resample, whole_cycles, window_peak)

SETTLE_WINDOW    = 1e-9     # s, each of the two windows at the end of the record
SETTLE_TOLERANCE = 2e-3     # V between the collector peaks of those windows
END_SLACK        = 1e-3     # ns between the deck's stop and the printed end of its run
TONE_MINIMUM     = 1e-3     # V of source amplitude, below which the tone counts as off

# Collector against its own emitter port, by stage
COLLECTORS = {1: "vce1", 2: "vce2", 3: "vce"}

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


# ----------------------------------------------------------------------------
# Run length
# ----------------------------------------------------------------------------

def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", word.lower())
    if not match:
        raise MeasurementError(f"{word} is not a number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def read_text(path):
    try:
        return path.read_text(errors="replace")
    except FileNotFoundError:
        raise MeasurementError(f"{path} is missing") from None
    except OSError as error:
        raise MeasurementError(f"{path} cannot be read ({error})") from None


def deck_stop(path):
    stops = re.findall(r"(?im)^[ \t]*\.?tran[ \t]+\S+[ \t]+(\S+)", read_text(path))
    if len(stops) != 1:
        raise MeasurementError(f"{path} holds {len(stops)} transient analyses, not one")
    return spice_number(stops[0])


def printed_end(path):
    ends = re.findall(r"(?m)^tran_end_ns\s*=\s*(\S+)", read_text(path))
    if len(ends) != 1:
        raise MeasurementError(f"{path} prints tran_end_ns {len(ends)} times, not once")
    try:
        return float(ends[0])
    except ValueError:
        raise MeasurementError(f"{path} prints tran_end_ns as {ends[0]}") from None


def check_run_end(folder):
    stop_ns = deck_stop(folder / "run.sp") * 1e9
    end_ns = printed_end(folder / "run.log")
    if end_ns < stop_ns - END_SLACK:
        raise MeasurementError(f"the run ended at {end_ns:.3f} ns, short of the deck's stop at {stop_ns:.3f} ns")


# ----------------------------------------------------------------------------
# Drive
# ----------------------------------------------------------------------------

def tone_level(time, source, enable, frequency=FREQUENCY):
    """The tone's amplitude over the whole cycles of TONE_LEAD before the enable."""
    if enable - time[0] < TONE_LEAD:
        raise MeasurementError(f"the enable at {enable * 1e9:.3f} ns leaves less than {TONE_LEAD * 1e9:g} ns of "
                               f"tone before it")
    cycles = whole_cycles(enable - TONE_LEAD, enable, frequency)
    level = abs(fundamental(time, source, enable - cycles / frequency, cycles, frequency))
    if level < TONE_MINIMUM:
        raise MeasurementError(f"src carries no 27 GHz tone in the {TONE_LEAD * 1e9:g} ns before the enable "
                               f"({level * 1e3:.3f} mV)")
    return level


# ----------------------------------------------------------------------------
# Collector peaks
# ----------------------------------------------------------------------------

def peak(time, values, start, stop, frequency=FREQUENCY):
    """Highest value from start to stop, and when it occurs."""
    grid, samples = resample(time, values, start, stop, 1 / (frequency * POINTS_PER_CYCLE))
    return window_peak(time, values, start, stop, frequency), float(grid[int(np.argmax(samples))])


def settled_peak(time, values, stage):
    """Peak over the last SETTLE_WINDOW, checked against the window before it."""
    stop = time[-1]
    last = window_peak(time, values, stop - SETTLE_WINDOW, stop)
    before = window_peak(time, values, stop - 2 * SETTLE_WINDOW, stop - SETTLE_WINDOW)
    change = last - before
    if abs(change) > SETTLE_TOLERANCE:
        raise MeasurementError(f"collector {stage} has not settled when the record ends: it peaks at {last:.4f} V "
                               f"in the last {SETTLE_WINDOW * 1e9:g} ns, {abs(change) * 1e3:.2f} mV "
                               f"{'above' if change > 0 else 'below'} the {SETTLE_WINDOW * 1e9:g} ns before, "
                               f"more than {SETTLE_TOLERANCE * 1e3:g} mV")
    return last, change


def measure(folder):
    check_run_end(folder)

    table = read_table(folder / "enable.dat")
    time = table.require_scale("time")
    pdin, source = table.vector("pdin"), table.vector("src")
    collectors = {stage: table.vector(name) for stage, name in COLLECTORS.items()}

    # Enable and drive
    enable = enable_edge(time, pdin)
    level = tone_level(time, source, enable)
    check_tone(time, source, enable, level)
    if time[-1] - enable < 2 * SETTLE_WINDOW:
        raise MeasurementError(f"the record ends {(time[-1] - enable) * 1e9:.3f} ns after the enable, short of the "
                               f"{2 * SETTLE_WINDOW * 1e9:g} ns of its settling windows")

    # Peaks from the enable, settled peaks at the end
    peaks, settled, changes = {}, {}, {}
    for stage, values in collectors.items():
        peaks[stage] = peak(time, values, enable, time[-1])
        settled[stage], changes[stage] = settled_peak(time, values, stage)

    worst = max(peaks, key=lambda stage: peaks[stage][0])
    figures = {"pin_dbm": dbm(available_power(level))}
    for stage in COLLECTORS:
        figures[f"vce{stage}_enable_peak_v"] = peaks[stage][0]
    figures |= {
        "enable_peak_v":        peaks[worst][0],
        "enable_peak_stage":    worst,
        "enable_peak_after_ns": (peaks[worst][1] - enable) * 1e9,
        "enable_overshoot_mv":  (peaks[worst][0] - settled[worst]) * 1e3,
    }
    for stage in COLLECTORS:
        figures[f"vce{stage}_settled_v"] = settled[stage]
    figures["settle_change_mv"] = max(abs(change) for change in changes.values()) * 1e3
    return figures


if __name__ == "__main__":
    sys.exit(main(fixture.checked(measure), "clevra.enable"))

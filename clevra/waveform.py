# ============================================================================
# waveform.py  --  bench data readers and 27 GHz Fourier tools
# ============================================================================

import io
import math
import os
import sys
import warnings
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

# ----------------------------------------------------------------------------
# Constants
# ----------------------------------------------------------------------------

FREQUENCY        = 27e9     # Hz
RESISTANCE       = 50.0     # ohm, source and load
POINTS_PER_CYCLE = 128
MINIMUM_SWING    = 0.1      # V, least swing of a CMOS control pin


class MeasurementError(Exception):
    pass


# ----------------------------------------------------------------------------
# Data files
# ----------------------------------------------------------------------------

class Table:
    def __init__(self, path, vectors):
        self.path = path
        self.vectors = vectors

    @property
    def scale(self):
        return next(iter(self.vectors.values()))

    def vector(self, name, kind=float):
        found = self.vectors.get(name.lower())
        if found is None:
            raise MeasurementError(f"{self.path} has no vector {name}")
        if kind is complex and not np.iscomplexobj(found):
            raise MeasurementError(f"{self.path} holds {name} as real, not as a complex vector")
        if kind is float and np.iscomplexobj(found):
            raise MeasurementError(f"{self.path} holds {name} as complex, not as a real vector")
        return found

    def require_scale(self, name):
        first = next(iter(self.vectors))
        if first != name:
            raise MeasurementError(f"{self.path} has {first} as its first column, not {name}")
        return self.scale


def is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def read_table(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasurementError(f"{path} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path} cannot be read ({error})") from None

    raw = text.splitlines()
    numbers = [number for number, line in enumerate(raw, 1) if line.strip()]
    if not numbers:
        raise MeasurementError(f"{path} is empty")

    # Header
    header = raw[numbers[0] - 1].split()
    if any(is_number(word) for word in header):
        raise MeasurementError(f"{path} does not start with a line of vector names")
    names, widths = [], []
    for word in header:
        # ngspice writes the name of a complex vector over both its columns.
        if names and word.lower() == names[-1] and widths[-1] == 1:
            widths[-1] = 2
        else:
            names.append(word.lower())
            widths.append(1)
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path} names a vector more than twice in its header")
    if widths[0] != 1:
        raise MeasurementError(f"{path} has a complex scale {names[0]}")

    # Rows, checked line by line only when the fast parser refuses them
    numbers = numbers[1:]
    if len(numbers) < 2:
        raise MeasurementError(f"{path} holds {len(numbers)} data rows")
    try:
        data = np.loadtxt(io.StringIO("\n".join(raw[numbers[0] - 1:])), comments=None, ndmin=2)
    except ValueError:
        data = None
    if data is None or data.shape != (len(numbers), len(header)):
        for number in numbers:
            words = raw[number - 1].split()
            if len(words) != len(header):
                raise MeasurementError(f"{path} line {number} has {len(words)} columns, its header {len(header)}")
            if not all(map(is_number, words)):
                raise MeasurementError(f"{path} line {number} holds a word that is not a number")
        raise MeasurementError(f"{path} cannot be parsed")

    broken = ~np.isfinite(data).all(axis=1)
    if broken.any():
        raise MeasurementError(f"{path} line {numbers[int(np.argmax(broken))]} holds NaN or infinity")
    falls = np.flatnonzero(np.diff(data[:, 0]) <= 0)
    if len(falls):
        raise MeasurementError(f"{names[0]} does not rise at {path} line {numbers[int(falls[0]) + 1]}")

    vectors, column = {}, 0
    for name, width in zip(names, widths):
        vectors[name] = data[:, column] if width == 1 else data[:, column] + 1j * data[:, column + 1]
        column += width
    return Table(path, vectors)


# ----------------------------------------------------------------------------
# Resampling and Fourier sums
# ----------------------------------------------------------------------------

def whole_cycles(start, stop, frequency=FREQUENCY):
    return max(int(math.floor((stop - start) * frequency + 1e-6)), 0)


def resample(time, values, start, stop, step):
    slack = 1e-3 * step
    if start < time[0] - slack or stop > time[-1] + slack or stop <= start:
        raise MeasurementError(f"the window {start * 1e9:.4f} to {stop * 1e9:.4f} ns lies outside "
                               f"the record, {time[0] * 1e9:.4f} to {time[-1] * 1e9:.4f} ns")
    count = int(round((stop - start) / step))
    grid = start + step * np.arange(count)

    # Cubic, because linear interpolation between 1 ps steps takes about 0.2 % off a 27 GHz amplitude.
    first = max(int(np.searchsorted(time, start)) - 4, 0)
    last = min(int(np.searchsorted(time, stop)) + 4, len(time))
    spline = CubicSpline(time[first:last], values[first:last])
    return grid, spline(grid)


def fundamental(time, values, start, cycles, frequency=FREQUENCY):
    if cycles < 1:
        raise MeasurementError(f"no whole cycle to measure from {start * 1e9:.4f} ns")
    period = 1 / frequency
    grid, samples = resample(time, values, start, start + cycles * period, period / POINTS_PER_CYCLE)
    return 2 * np.mean(samples * np.exp(-2j * np.pi * frequency * (grid - start)))


def cycle_amplitudes(time, values, start, cycles, frequency=FREQUENCY):
    if cycles < 1:
        raise MeasurementError(f"no whole cycle to measure from {start * 1e9:.4f} ns")
    period = 1 / frequency
    _, samples = resample(time, values, start, start + cycles * period, period / POINTS_PER_CYCLE)
    phase = np.exp(-2j * np.pi * np.arange(POINTS_PER_CYCLE) / POINTS_PER_CYCLE)
    return np.abs(2 * samples.reshape(cycles, POINTS_PER_CYCLE) @ phase / POINTS_PER_CYCLE)


def window_peak(time, values, start, stop, frequency=FREQUENCY):
    _, samples = resample(time, values, start, stop, 1 / (frequency * POINTS_PER_CYCLE))
    inside = values[(time >= start) & (time <= stop)]
    return max(float(samples.max()), float(inside.max()) if len(inside) else -math.inf)


def window_mean(time, values, start, stop, frequency=FREQUENCY):
    _, samples = resample(time, values, start, stop, 1 / (frequency * POINTS_PER_CYCLE))
    return float(samples.mean())


# ----------------------------------------------------------------------------
# Control pin edges
# ----------------------------------------------------------------------------

def weighted_median(values, weights):
    order = np.argsort(values)
    total = np.cumsum(weights[order])
    return float(values[order][np.searchsorted(total, total[-1] / 2)])


def logic_levels(time, values, name):
    bottom, top = float(values.min()), float(values.max())
    if top - bottom < MINIMUM_SWING:
        raise MeasurementError(f"{name} never switches (it spans {(top - bottom) * 1e3:.1f} mV)")

    # Time-weighted, because the simulator crowds its steps around the edges.
    middle = (top + bottom) / 2
    weights = np.gradient(time)
    upper, lower = values > middle, values <= middle
    return weighted_median(values[lower], weights[lower]), weighted_median(values[upper], weights[upper])


def edges(time, values, low, high):
    swing = high - low
    middle = low + 0.5 * swing
    above = values >= low + 0.75 * swing
    below = values <= low + 0.25 * swing
    marks = np.flatnonzero(above | below)
    if len(marks) < 2:
        return []

    # Hysteresis between 25 and 75 %, crossing time at 50 %
    states = above[marks]
    found = []
    for change in np.flatnonzero(states[1:] != states[:-1]):
        before, after = marks[change], marks[change + 1]
        segment = values[before:after + 1] - middle
        index = int(np.flatnonzero(np.sign(segment[:-1]) != np.sign(segment[1:]))[0])
        fraction = segment[index] / (segment[index] - segment[index + 1])
        crossing = time[before + index] + fraction * (time[before + index + 1] - time[before + index])
        found.append((1 if states[change + 1] else -1, float(crossing)))
    return found


# ----------------------------------------------------------------------------
# Power and decibels
# ----------------------------------------------------------------------------

def available_power(amplitude, resistance=RESISTANCE):
    return amplitude ** 2 / (8 * resistance)


def load_power(amplitude, resistance=RESISTANCE):
    return amplitude ** 2 / (2 * resistance)


def db10(ratio):
    return 10 * np.log10(ratio)


def db20(ratio):
    return 20 * np.log10(ratio)


def dbm(watts):
    return 10 * np.log10(watts * 1e3)


def watts(dbm_value):
    return 10 ** (dbm_value / 10) / 1e3


# ----------------------------------------------------------------------------
# Post command
# ----------------------------------------------------------------------------

def run_folder(arguments):
    if len(arguments) > 1:
        raise MeasurementError("takes one argument at most, the run folder")
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("no run folder given and SIGNOFF_DIR is not set")
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasurementError(f"{folder} is not a folder")
    return folder


def format_figures(figures):
    if not figures:
        raise MeasurementError("no figure was measured")
    lines = []
    for name, value in figures.items():
        value = float(value)
        if not math.isfinite(value):
            raise MeasurementError(f"{name} came out as {value}")
        lines.append(f"{name} = {value:.6g}")
    return "\n".join(lines)


def fail(program, message):
    print(f"{program}: " + " ".join(str(message).split()), file=sys.stderr)
    return 1


def main(measure, program, arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments

    # Warnings are made errors, because signoff reads both output streams and would take a
    # warning's quoted source line, such as 'mu = ...', for a figure. Underflow is let through,
    # since a quiet stretch of a record rounds to zero in a Fourier sum.
    try:
        with warnings.catch_warnings(), np.errstate(all="raise", under="ignore"):
            warnings.simplefilter("error")
            text = format_figures(measure(run_folder(arguments)))
    except MeasurementError as error:
        return fail(program, error)
    except Exception as error:
        return fail(program, f"crashed with {type(error).__name__}: {error}")
    print(text)
    return 0

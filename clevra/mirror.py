# ============================================================================
# mirror.py  --  impedance peaking at the IREF pins
# ============================================================================

import sys

import numpy as np

from clevra.sparam import check_operating_point
from clevra.waveform import MeasurementError, main, read_table

# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

PINS          = (1, 2, 3)
HIGHEST_START = 20e6                 # Hz, so that the first point reads the mirror's low-frequency value
STOP          = 200e9                # Hz
SLACK         = 1e-6                 # relative, for rounding in the data file

# ngspice spreads a decade sweep's points evenly from start to stop, a little
# coarser than 40 a decade (by 1.4e-5 of the step here), so the step is
# allowed 0.1 % more. A sweep of 39 a decade still fails.
LARGEST_STEP  = 10 ** (1 / 40) * 1.001

# Lines that the deck prints before it quits
DECK_FAILURE  = "mirror: "


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def check_run(log):
    try:
        text = log.read_text(errors="replace")
    except FileNotFoundError:
        raise MeasurementError(f"{log} is missing, so the operating point cannot be checked") from None

    # The deck's own message first, because a failed operating point also tries the fallback.
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith(DECK_FAILURE):
            raise MeasurementError(f"{line[len(DECK_FAILURE):].strip()} ({log} line {number})")
    check_operating_point(log)


def read_impedances(path):
    table = read_table(path)
    frequency = table.require_scale("frequency")

    # Coverage
    if frequency[0] <= 0:
        raise MeasurementError(f"{path} starts at {frequency[0]:g} Hz, not on a logarithmic sweep")
    if frequency[0] > HIGHEST_START * (1 + SLACK):
        raise MeasurementError(f"{path} starts at {frequency[0] / 1e6:g} MHz, above {HIGHEST_START / 1e6:g} MHz")
    if frequency[-1] < STOP * (1 - SLACK):
        raise MeasurementError(f"{path} stops at {frequency[-1] / 1e9:g} GHz, short of {STOP / 1e9:g} GHz")
    step = float((frequency[1:] / frequency[:-1]).max())
    if step > LARGEST_STEP:
        raise MeasurementError(f"{path} has a step of {step:.4g} times in frequency, coarser than 40 points a decade")

    magnitudes = {}
    for pin in PINS:
        magnitude = table.vector(f"z{pin}")
        if (magnitude <= 0).any():
            line = int(np.argmax(magnitude <= 0))
            raise MeasurementError(f"{path} holds |Z| of IREF{pin} as {magnitude[line]:g} ohm "
                                   f"at {frequency[line] / 1e9:g} GHz, not above zero")
        magnitudes[pin] = magnitude
    return frequency, magnitudes


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def peaking(frequency, magnitude):
    peak = int(np.argmax(magnitude))
    return magnitude[0], magnitude[peak] / magnitude[0], frequency[peak]


def measure(folder):
    check_run(folder / "run.log")
    frequency, magnitudes = read_impedances(folder / "mirror.dat")

    figures, ratios = {}, []
    for pin in PINS:
        low, ratio, peak = peaking(frequency, magnitudes[pin])
        figures |= {f"z{pin}_low_ohm": low, f"z{pin}_peak_ratio": ratio, f"z{pin}_peak_ghz": peak / 1e9}
        ratios.append(ratio)
    return figures | {"peak_ratio": max(ratios)}


if __name__ == "__main__":
    sys.exit(main(measure, "clevra.mirror"))

# ============================================================================
# mirror.py  --  impedance peaking at the IREF pins
# ============================================================================

import sys

import numpy as np

from clevra import fixture
from clevra.sparam import check_operating_point
from clevra.waveform import MeasurementError, main, read_table

# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

PINS          = (1, 2, 3)
PINS_PC       = (1, 2, 3, 4)         # clevra_pc, whose IREF3B is the tile's pin 4
SOURCES       = ("fixture", "small")  # the fixture's mirrors and the least capacitive ones
BAND          = (10e6, 1e9)          # Hz, where the mid-band minimum is taken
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


def read_impedances(path, pins=PINS):
    table = read_table(path)
    frequency = table.require_scale("frequency")

    # Coverage
    if frequency[0] <= 0:
        raise MeasurementError(f"{path} starts at {frequency[0]:g} Hz, not on a logarithmic sweep")
    if frequency[0] > BAND[0] * (1 + SLACK):
        raise MeasurementError(f"{path} starts at {frequency[0] / 1e6:g} MHz, above {BAND[0] / 1e6:g} MHz")
    if frequency[-1] < STOP * (1 - SLACK):
        raise MeasurementError(f"{path} stops at {frequency[-1] / 1e9:g} GHz, short of {STOP / 1e9:g} GHz")
    step = float((frequency[1:] / frequency[:-1]).max())
    if step > LARGEST_STEP:
        raise MeasurementError(f"{path} has a step of {step:.4g} times in frequency, coarser than 40 points a decade")

    magnitudes = {}
    for source in SOURCES:
        for pin in pins:
            magnitude = table.vector(f"{source}_z{pin}")
            if (magnitude <= 0).any():
                line = int(np.argmax(magnitude <= 0))
                raise MeasurementError(f"{path} holds |Z| of IREF{pin} with the {source} sources as "
                                       f"{magnitude[line]:g} ohm at {frequency[line] / 1e9:g} GHz, not above zero")
            magnitudes[source, pin] = magnitude
    return frequency, magnitudes


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def peaking(frequency, magnitude):
    """The mid-band minimum, and the highest |Z| of the sweep over it with its frequency.

    The 10 MHz point carries the references' self-heating, which sits above
    the mid-band value, so the minimum over the band is the reference."""
    band = (frequency >= BAND[0] * (1 - SLACK)) & (frequency <= BAND[1] * (1 + SLACK))
    floor = float(magnitude[band].min())
    peak = int(np.argmax(magnitude))
    return floor, magnitude[peak] / floor, frequency[peak]


def measure(folder):
    check_run(folder / "run.log")
    pins = PINS_PC if fixture.macro(folder / "run.log") else PINS
    frequency, magnitudes = read_impedances(folder / "mirror.dat", pins)

    figures = {}
    for source in SOURCES:
        ratios = []
        for pin in pins:
            magnitude = magnitudes[source, pin]
            floor, ratio, peak = peaking(frequency, magnitude)
            name = f"{source}_z{pin}"
            figures |= {f"{name}_low_ohm": magnitude[0], f"{name}_floor_ohm": floor,
                        f"{name}_peak_ratio": ratio, f"{name}_peak_ghz": peak / 1e9}
            ratios.append(ratio)
        figures[f"{source}_peak_ratio"] = max(ratios)
    return figures | {"peak_ratio": max(figures[f"{source}_peak_ratio"] for source in SOURCES)}


if __name__ == "__main__":
    sys.exit(main(fixture.checked(measure), "clevra.mirror"))

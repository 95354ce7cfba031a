# ============================================================================
# sparam.py  --  S-parameter figures and stability factor mu
# ============================================================================

import math
import re
import sys

import numpy as np
import skrf

from clevra import fixture
from clevra.waveform import MeasurementError, db20, main, read_table

# ----------------------------------------------------------------------------
# Sweep and band
# ----------------------------------------------------------------------------

CENTRE       = 27.0e9
BAND         = (25.5e9, 28.5e9)
SWEEP        = (0.1e9, 60.0e9)
LARGEST_STEP = 0.1e9
TOLERANCE    = 1e6      # Hz, for a point that must exist

# ngspice 45 prints these lines when its operating point fell back to a transient ramp.
FALLBACK = ("Transient op started", "Transient op finished successfully")

# Bias point lines of the deck
PINS     = ("iref1_v", "iref2_v", "iref3_v")
PINS_PC  = PINS + ("iref4_v",)    # clevra_pc's IREF3B is the tile's fourth pin
SUPPLY   = "vcc_v"    # the macro's VCC pin, behind the tile's grid feed
PRINTED  = re.compile(r"^\s*([a-z0-9_]+)\s*=\s*(\S+)\s*$")


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def check_operating_point(log):
    try:
        text = log.read_text(errors="replace")
    except FileNotFoundError:
        raise MeasurementError(f"{log} is missing, so the operating point cannot be checked") from None
    for number, line in enumerate(text.splitlines(), 1):
        if any(phrase in line for phrase in FALLBACK):
            raise MeasurementError(f"the operating point came from ngspice's transient fallback ({log} line {number})")


def read_bias(log, pins=PINS):
    wanted = pins + (SUPPLY,)
    values = {}
    try:
        text = log.read_text(errors="replace")
    except FileNotFoundError:
        raise MeasurementError(f"{log} is missing, so the IREF pins cannot be read") from None
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match is None or match.group(1) not in wanted:
            continue
        name, number = match.groups()
        if name in values:
            raise MeasurementError(f"{log} prints {name} twice")
        try:
            value = float(number)
        except ValueError:
            raise MeasurementError(f"{log} prints {name} as '{number}', not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{log} prints {name} as {number}")
        values[name] = value
    missing = [name for name in wanted if name not in values]
    if missing:
        raise MeasurementError(f"{log} does not print {', '.join(missing)}")
    return values


def read_network(path):
    table = read_table(path)
    frequency = table.require_scale("frequency")
    s = np.empty((len(frequency), 2, 2), dtype=complex)
    for row in (1, 2):
        for column in (1, 2):
            s[:, row - 1, column - 1] = table.vector(f"S_{row}_{column}", complex)

    # Coverage
    if frequency[0] > SWEEP[0] + TOLERANCE or frequency[-1] < SWEEP[1] - TOLERANCE:
        raise MeasurementError(f"{path} spans {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz, "
                               f"not {SWEEP[0] / 1e9:g} to {SWEEP[1] / 1e9:g} GHz")
    step = float(np.diff(frequency).max())
    if step > LARGEST_STEP + TOLERANCE:
        raise MeasurementError(f"{path} has a step of {step / 1e9:g} GHz, coarser than {LARGEST_STEP / 1e9:g} GHz")

    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50)


def point(network, target, path):
    index = int(np.argmin(np.abs(network.f - target)))
    if abs(network.f[index] - target) > TOLERANCE:
        raise MeasurementError(f"{path} has no point within 1 MHz of {target / 1e9:g} GHz")
    return index


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def stability_mu(network):
    s11, s12 = network.s[:, 0, 0], network.s[:, 0, 1]
    s21, s22 = network.s[:, 1, 0], network.s[:, 1, 1]
    determinant = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - determinant * np.conj(s11)) + np.abs(s12 * s21))


def figures(network, path):
    centre = point(network, CENTRE, path)
    band = slice(point(network, BAND[0], path), point(network, BAND[1], path) + 1)
    magnitude = np.abs(network.s)
    mu = stability_mu(network)
    worst = int(np.argmin(mu))
    peak = int(np.argmax(magnitude[:, 1, 0]))

    return {
        "s21_27g_db":      db20(magnitude[centre, 1, 0]),
        "s21_band_min_db": db20(magnitude[band, 1, 0].min()),
        "s11_band_max_db": db20(magnitude[band, 0, 0].max()),
        "s22_band_max_db": db20(magnitude[band, 1, 1].max()),
        "mu_min":          mu[worst],
        "f_mu_min_ghz":    network.f[worst] / 1e9,
        "s21_peak_ghz":    network.f[peak] / 1e9,
    }


def pin_headroom(bias):
    """Each IREF pin's distance below the VCC pin, and the least of them."""
    below = {pin.replace("_v", "_below_vcc_v"): bias[SUPPLY] - bias[pin] for pin in bias if pin != SUPPLY}
    return below | {"iref_headroom_v": min(below.values())}


def measure(folder):
    check_operating_point(folder / "run.log")
    path = folder / "sparam.dat"
    pins = PINS_PC if fixture.macro(folder / "run.log") else PINS
    return figures(read_network(path), path) | pin_headroom(read_bias(folder / "run.log", pins))


if __name__ == "__main__":
    sys.exit(main(fixture.checked(measure), "clevra.sparam"))

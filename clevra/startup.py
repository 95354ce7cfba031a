# ============================================================================
# startup.py  --  odd-mode ring of clevra_pc's output arrays
# ============================================================================

import math
import sys

import numpy as np
from scipy.optimize import least_squares
from scipy.signal import butter, find_peaks, sosfiltfilt

from clevra import fixture
from clevra.waveform import MeasurementError, main, read_table

# ----------------------------------------------------------------------------
# Run and filter
# ----------------------------------------------------------------------------

START           = 20e-3     # V, C3A and C3B set 10 mV either side of their bias
START_TOLERANCE = 0.02      # of START
RING_TIME       = 0.3e-9    # s after the release
FIT_FROM        = 0.1e-9    # s, past the filter's own response to the release
EDGE            = 0.1e-9    # s at the record's end, where the backward pass of the filter starts
SHORTEST        = 1.0e-9    # s of record
STEP            = 1e-12     # s, the run's largest step
CUTOFF          = 20e9      # Hz
ORDER           = 4
SEEDS           = 3         # spectral peaks tried as the fit's first frequency
TRIAL_Q         = (1.0, 3.0, 10.0, 30.0)
DATA            = "odd.dat"
COLUMN          = "odd_difference"


# ----------------------------------------------------------------------------
# Ring and fitted Q
# ----------------------------------------------------------------------------

def collector_ring(time, difference):
    """The difference above CUTOFF, on a uniform grid. The held start also moves each choke's current
    and VO, which ring down at 2 to 4 GHz with a Q near 1, and leaves a tail of about 0.5 mV that
    settles over nanoseconds. Neither is the collector tank that Riso damps, so both are filtered
    out, forwards and backwards so that the ring keeps its timing."""
    grid = np.arange(0.0, time[-1], STEP)
    sections = butter(ORDER, CUTOFF, btype="highpass", fs=1 / STEP, output="sos")
    return grid, sosfiltfilt(sections, np.interp(grid, time, difference))


def damped(parameters, time):
    amplitude, decay, omega, phase = parameters
    return amplitude * np.exp(np.clip(-decay * time, -50, 50)) * np.cos(omega * time + phase)


def fit_ring(grid, ring):
    """Decay rate (1/s) and angular frequency of the one damped cosine that best fits the ring from
    FIT_FROM to EDGE before the end."""
    inside = (grid >= FIT_FROM) & (grid <= grid[-1] - EDGE)
    shifted, samples = grid[inside] - FIT_FROM, ring[inside]
    if not np.any(samples):
        raise MeasurementError("the odd-mode difference has no ring above "
                               f"{CUTOFF / 1e9:g} GHz to fit")

    padded = 1 << max(16, int(len(samples)).bit_length() + 2)
    spectrum = np.abs(np.fft.rfft(samples * np.hanning(len(samples)), n=padded))
    frequencies = np.fft.rfftfreq(padded, STEP)
    peaks, _ = find_peaks(np.where(frequencies >= CUTOFF, spectrum, 0))
    if not len(peaks):
        raise MeasurementError(f"the odd-mode ring has no spectral peak above {CUTOFF / 1e9:g} GHz")
    seeds = 2 * math.pi * frequencies[peaks[np.argsort(spectrum[peaks])[::-1][:SEEDS]]]

    # The optimizer's own step ratios can overflow once it has converged, so its
    # floating-point errors are ignored and its result is checked instead.
    best = None
    with np.errstate(all="ignore"):
        for omega in seeds:
            for quality in TRIAL_Q:
                guess = [samples[0], omega / (2 * quality), omega, 0.0]
                result = least_squares(lambda parameters: damped(parameters, shifted) - samples, guess,
                                       x_scale=[abs(samples).max(), omega, omega, 1.0], max_nfev=4000)
                if result.success and np.isfinite(result.cost) and (best is None or result.cost < best.cost):
                    best = result
    if best is None:
        raise MeasurementError("no damped cosine could be fitted to the odd-mode ring")
    _, decay, omega, _ = best.x
    return decay, abs(omega)


def odd_mode(time, difference):
    """The odd mode's start, its ring RING_TIME after the release, and the Q and frequency of the
    fitted ring. A growing ring reads as a negative Q."""
    time, difference = np.asarray(time, dtype=float), np.asarray(difference, dtype=float)
    if abs(time[0]) > 1e-15:
        raise MeasurementError(f"the odd-mode record starts at {time[0] * 1e9:.4f} ns, not at the release")
    if time[-1] < SHORTEST:
        raise MeasurementError(f"the odd-mode record ends at {time[-1] * 1e9:.3f} ns, before "
                               f"{SHORTEST * 1e9:g} ns")
    if abs(difference[0] / START - 1) > START_TOLERANCE:
        raise MeasurementError(f"C3A starts {difference[0] * 1e3:.3f} mV above C3B, not the held "
                               f"{START * 1e3:g} mV")

    grid, ring = collector_ring(time, difference)
    late = (grid >= RING_TIME) & (grid <= grid[-1] - EDGE)
    decay, omega = fit_ring(grid, ring)
    return {
        "odd_start_mv": difference[0] * 1e3,
        "odd_ring_mv":  float(np.abs(ring[late]).max()) * 1e3,
        "odd_q":        omega / (2 * decay),
        "odd_ring_ghz": omega / (2 * math.pi) / 1e9,
    }


# ----------------------------------------------------------------------------
# Post command
# ----------------------------------------------------------------------------

def check_power_up(log):
    """The deck prints the difference's peak-to-peak over the power-up run's last 10 ns itself."""
    found = fixture.read_points(log, ["odd_vpp_mv"])["odd_vpp_mv"]
    if len(found) != 1:
        raise MeasurementError(f"{log} prints odd_vpp_mv {len(found)} times, not once")


def measure(folder):
    """No figures for clevra_pa, which has one output array. clevra_pc's run must print the difference's
    peak-to-peak after power-up and write the odd-mode record."""
    log = folder / "run.log"
    if not fixture.macro(log):
        return {}
    check_power_up(log)
    table = read_table(folder / DATA)
    return odd_mode(table.require_scale("time"), table.vector(COLUMN))


if __name__ == "__main__":
    sys.exit(main(fixture.checked(measure), "clevra.startup"))

# ============================================================================
# compress.py  --  1-dB compression point from a stepped 27 GHz drive
# ============================================================================

import sys

import numpy as np

from clevra import fixture
from clevra.waveform import (FREQUENCY, MeasurementError, available_power, cycle_amplitudes, dbm,
                             fundamental, load_power, main, read_table, watts, whole_cycles, window_mean,
                             window_peak)

# ----------------------------------------------------------------------------
# Step detection
# ----------------------------------------------------------------------------

STEP_TOLERANCE = 0.005  # relative amplitude change that still counts as one step
SHORTEST_STEP  = 8      # cycles
QUIET_FRACTION = 0.01   # of the largest step, below which the source counts as off
COMPRESSION    = 1.0    # dB
VCE_LIMIT      = 1.6    # V, peak of every npn13G2 collector against its emitter
OVERDRIVE      = 10.0   # dB past the 1-dB input that the drive must reach
OUTPUT_DBM     = 4.0    # output that every part must deliver below the input rating
RATING         = "rating_dbm"

VECTORS = ("src", "out", "vce", "vce1", "vce2", "c1", "c2", "icunit", "lc1", "lc2", "lc3", "vcc", "isup")
CHOKES  = ("lc1", "lc2", "lc3")

# clevra_pc's second output array, as its run writes it beside array A's vce, c3 and lc3
ARRAY_B    = ("vceb", "c3", "c3b", "lc3b")
CHOKES_PC  = CHOKES + ("lc3b",)

# Collector peaks of each stage, in the order of the stages; clevra_pc's array B is stage 4
COLLECTORS    = {1: "vce1_peak", 2: "vce2_peak", 3: "vce_peak"}
COLLECTORS_PC = COLLECTORS | {4: "vceb_peak"}


def cycle_groups(amplitudes):
    """Runs of cycles of one amplitude, as (first, stop) index pairs."""
    # Grouped against the first cycle of each group, so that a slow ramp cannot pass as a step.
    groups, first = [], 0
    for index in range(1, len(amplitudes) + 1):
        if index == len(amplitudes) or abs(amplitudes[index] - amplitudes[first]) > STEP_TOLERANCE * amplitudes[first]:
            groups.append((first, index))
            first = index
    return groups


def find_steps(time, source, frequency=FREQUENCY):
    period = 1 / frequency
    start = time[0]
    amplitudes = cycle_amplitudes(time, source, start, whole_cycles(start, time[-1], frequency), frequency)
    groups = cycle_groups(amplitudes)

    # First half dropped for settling. The last cycle goes too, because a cycle that runs a few
    # picoseconds into the next ramp still passes the 0.5 % test.
    largest = amplitudes.max()
    steps = []
    for first, stop in groups:
        level = amplitudes[first:stop].mean()
        if stop - first >= SHORTEST_STEP and level > QUIET_FRACTION * largest:
            settled = first + (stop - first) // 2
            steps.append((start + settled * period, stop - 1 - settled))
    return steps


# ----------------------------------------------------------------------------
# Per-step figures
# ----------------------------------------------------------------------------

def measure_step(time, signals, start, cycles, frequency=FREQUENCY):
    stop = start + cycles / frequency
    source = abs(fundamental(time, signals["src"], start, cycles, frequency))
    output = abs(fundamental(time, signals["out"], start, cycles, frequency))
    if output <= 0:
        raise MeasurementError(f"out carries no 27 GHz tone in the step at {start * 1e9:.3f} ns")

    supply = window_mean(time, signals["vcc"] * signals["isup"], start, stop, frequency)
    figures = {
        "time":       start,
        "pin_dbm":    dbm(available_power(source)),
        "pout_dbm":   dbm(load_power(output)),
        "vce_peak":   window_peak(time, signals["vce"], start, stop, frequency),
        "vce1_peak":  window_peak(time, signals["vce1"], start, stop, frequency),
        "vce2_peak":  window_peak(time, signals["vce2"], start, stop, frequency),
        "c1_amp":     abs(fundamental(time, signals["c1"], start, cycles, frequency)),
        "c2_amp":     abs(fundamental(time, signals["c2"], start, cycles, frequency)),
        "icunit_ma":  window_peak(time, signals["icunit"], start, stop, frequency) * 1e3,
        "pdc":        supply,
        "isup_ma":    window_mean(time, signals["isup"], start, stop, frequency) * 1e3,
    }
    gains = (figures["c1_amp"] / source, figures["c2_amp"] / figures["c1_amp"], output / figures["c2_amp"])
    for stage, gain in enumerate(gains, 1):
        figures[f"stage{stage}_gain_db"] = 20 * np.log10(gain)
    for choke in CHOKES_PC if "lc3b" in signals else CHOKES:
        figures[f"i{choke}_ma"] = window_mean(time, signals[choke], start, stop, frequency) * 1e3
    if "vceb" in signals:
        figures["vceb_peak"] = window_peak(time, signals["vceb"], start, stop, frequency)
        figures["c3_amp"]    = abs(fundamental(time, signals["c3"], start, cycles, frequency))
        figures["c3b_amp"]   = abs(fundamental(time, signals["c3b"], start, cycles, frequency))
    return figures


# ----------------------------------------------------------------------------
# Compression point
# ----------------------------------------------------------------------------

def one_db_input(pin, gain):
    """Step below the 1-dB point, the point's fraction of the way to the next, and its input."""
    compression = gain[0] - gain
    beyond = np.flatnonzero(compression >= COMPRESSION)
    if not len(beyond):
        raise MeasurementError(f"no 1-dB point, as the gain falls by {compression.max():.3f} dB at most "
                               f"up to {pin[-1]:.2f} dBm in")

    # Linear in dB between the two steps around the point
    upper = int(beyond[0])
    lower = upper - 1
    fraction = (COMPRESSION - compression[lower]) / (compression[upper] - compression[lower])
    return lower, fraction, pin[lower] + fraction * (pin[upper] - pin[lower])


def compression_point(steps):
    if len(steps) < 2:
        raise MeasurementError(f"src holds {len(steps)} constant-amplitude steps, too few for a sweep")
    pin = np.array([step["pin_dbm"] for step in steps])
    rises = np.diff(pin)
    if np.any(rises <= 0):
        index = int(np.flatnonzero(rises <= 0)[0])
        raise MeasurementError(f"the drive does not rise from the step at {steps[index]['time'] * 1e9:.3f} ns")

    gain = np.array([step["pout_dbm"] for step in steps]) - pin
    lower, fraction, pin_1db = one_db_input(pin, gain)
    upper = lower + 1

    def at_point(key):
        return steps[lower][key] + fraction * (steps[upper][key] - steps[lower][key])

    op1db = pin_1db + gain[0] - COMPRESSION
    supply = at_point("pdc")
    if supply <= 0:
        raise MeasurementError(f"the supply delivers {supply * 1e3:.3f} mW at the 1-dB point")

    figures = {
        "op1db_dbm":      op1db,
        "vce_peak_v":     at_point("vce_peak"),
        "pae_pct":        100 * (watts(op1db) - watts(pin_1db)) / supply,
        "pin1db_dbm":     pin_1db,
        "gain_ss_db":     gain[0],
        "vce1_peak_v":    at_point("vce1_peak"),
        "vce2_peak_v":    at_point("vce2_peak"),
        "c1_amp_v":       at_point("c1_amp"),
        "c2_amp_v":       at_point("c2_amp"),
        "icunit_peak_ma": at_point("icunit_ma"),
        "isup_ss_ma":     steps[0]["isup_ma"],
    }

    # Choke currents at the 1-dB input, DC over the step
    combined = "vceb_peak" in steps[0]
    for choke in CHOKES_PC if combined else CHOKES:
        figures[f"i{choke}_1db_ma"] = at_point(f"i{choke}_ma")
    figures |= stage_shares(steps, at_point)
    if combined:
        figures |= arrays(steps, at_point)
    return figures


def stage_shares(steps, at_point):
    """Each stage's part of the 1 dB: the fall of its own voltage gain at 27 GHz from the first step (C1
    over the source, C2 over C1, the output over C2). The three add up to the whole's compression."""
    return {f"share{stage}_db": steps[0][f"stage{stage}_gain_db"] - at_point(f"stage{stage}_gain_db")
            for stage in (1, 2, 3)}


def arrays(steps, at_point):
    """clevra_pc's two output arrays at the 1-dB input: each one's collector peak, the worst of them as the
    output's peak, and their balance, A over B, in peak (mV) and in collector swing (dB)."""
    peak_a, peak_b = at_point("vce_peak"), at_point("vceb_peak")
    return {
        "vce3a_peak_v":        peak_a,
        "vce3b_peak_v":        peak_b,
        "vce_peak_v":          max(peak_a, peak_b),
        "array_balance_mv":    1e3 * (peak_a - peak_b),
        "array_balance_db":    20 * np.log10(at_point("c3_amp") / at_point("c3b_amp")),
    }


# ----------------------------------------------------------------------------
# Drive past compression
# ----------------------------------------------------------------------------

def crossing(pin, peaks):
    """First step at which peaks reaches VCE_LIMIT, and the input of the crossing, linear in dB from the
    step below."""
    above = np.flatnonzero(peaks >= VCE_LIMIT)
    if not len(above):
        return None
    upper = int(above[0])
    if upper == 0:
        return upper, pin[0]
    fraction = (VCE_LIMIT - peaks[upper - 1]) / (peaks[upper] - peaks[upper - 1])
    return upper, pin[upper - 1] + fraction * (pin[upper] - pin[upper - 1])


def limit_slope(steps, key):
    """Slope (mV/dB) of a collector's peak against input between the two steps around its crossing of
    VCE_LIMIT."""
    pin = np.array([step["pin_dbm"] for step in steps])
    peaks = np.array([step[key] for step in steps])
    point = crossing(pin, peaks)
    if point is None or point[0] == 0:
        raise MeasurementError(f"{key} has no step below and above {VCE_LIMIT} V, so its slope there is unknown")
    upper = point[0]
    return 1e3 * (peaks[upper] - peaks[upper - 1]) / (pin[upper] - pin[upper - 1])


def at_input(steps, pin_dbm, keys):
    """Step figures at an available input, linear in dB between the two steps around it."""
    # A printed input is rounded, so the ends of the drive take it within 0.001 dB.
    pin = np.array([step["pin_dbm"] for step in steps])
    if not pin[0] - 1e-3 <= pin_dbm <= pin[-1] + 1e-3:
        raise MeasurementError(f"{pin_dbm:.2f} dBm lies outside the drive, {pin[0]:.2f} to {pin[-1]:.2f} dBm")
    pin_dbm = min(max(pin_dbm, pin[0]), pin[-1])
    upper = min(max(int(np.searchsorted(pin, pin_dbm)), 1), len(pin) - 1)
    fraction = (pin_dbm - pin[upper - 1]) / (pin[upper] - pin[upper - 1])
    return {key: steps[upper - 1][key] + fraction * (steps[upper][key] - steps[upper - 1][key]) for key in keys}


def first_collector(steps, keys=COLLECTORS):
    """The stage and input of the first collector at VCE_LIMIT, the lowest stage of equal inputs, or
    None where none gets there. A collector already there at the lowest step fails, naming it."""
    pin = np.array([step["pin_dbm"] for step in steps])
    found = {}
    for stage, key in keys.items():
        point = crossing(pin, np.array([step[key] for step in steps]))
        if point is None:
            continue
        if point[0] == 0:
            raise MeasurementError(f"collector C{stage} peaks at {steps[0][key]:.3f} V against its emitter "
                                   f"already at the lowest step, {pin[0]:.2f} dBm in")
        found[stage] = point[1]
    if not found:
        return None
    stage = min(sorted(found), key=found.get)
    return stage, found[stage]


def collector_limit(steps, pin_1db):
    """First collector at VCE_LIMIT: its input, its stage, its distance past the 1-dB input, the slope
    of its peak there, and the chokes' and the supply's DC current there, or the top of the drive where
    no collector reaches it."""
    pin = np.array([step["pin_dbm"] for step in steps])
    combined = "vceb_peak" in steps[0]
    collectors = COLLECTORS_PC if combined else COLLECTORS
    chokes = CHOKES_PC if combined else CHOKES
    first = first_collector(steps, collectors)
    if first is None:
        if pin[-1] < pin_1db + OVERDRIVE:
            raise MeasurementError(f"no collector reaches {VCE_LIMIT} V, but the drive ends at {pin[-1]:.2f} dBm, "
                                   f"only {pin[-1] - pin_1db:.2f} dB past the 1-dB input")
        return {"vce_limit_found": 0, "pin_top_dbm": pin[-1], "top_past_db": pin[-1] - pin_1db}

    stage, pin_limit = first
    currents = at_input(steps, pin_limit, [f"i{choke}_ma" for choke in chokes] + ["isup_ma"])
    figures = {
        "vce_limit_found":       1,
        "pin_top_dbm":           pin[-1],
        "pin_vce_limit_dbm":     pin_limit,
        "vce_limit_stage":       stage,
        "vce_limit_past_db":     pin_limit - pin_1db,
        "vce_limit_slope_mv_db": limit_slope(steps, collectors[stage]),
        "isup_limit_ma":         currents["isup_ma"],
    }
    for choke in chokes:
        figures[f"i{choke}_limit_ma"] = currents[f"i{choke}_ma"]
    return figures


# ----------------------------------------------------------------------------
# Drive window
# ----------------------------------------------------------------------------

def first_input(steps, output_dbm=OUTPUT_DBM):
    """The least available input at which the output first reaches output_dbm, linear in dB between
    the two steps around it."""
    pin = np.array([step["pin_dbm"] for step in steps])
    pout = np.array([step["pout_dbm"] for step in steps])
    above = np.flatnonzero(pout >= output_dbm)
    if not len(above):
        raise MeasurementError(f"the output reaches {pout.max():.2f} dBm at most, never {output_dbm:g} dBm, up to "
                               f"{pin[-1]:.2f} dBm in")
    upper = int(above[0])
    if upper == 0:
        raise MeasurementError(f"the output is already {pout[0]:.2f} dBm at the lowest step, {pin[0]:.2f} dBm in, "
                               f"so the input that first gives {output_dbm:g} dBm lies below the drive")
    fraction = (output_dbm - pout[upper - 1]) / (pout[upper] - pout[upper - 1])
    return pin[upper - 1] + fraction * (pin[upper] - pin[upper - 1])


def drive_window(steps, rating_dbm, output_dbm=OUTPUT_DBM):
    """The output at the input rating, and the window: the rating less the least input at which the
    output reaches output_dbm."""
    at_rating = at_input(steps, rating_dbm, ["pout_dbm"])["pout_dbm"]
    least = first_input(steps, output_dbm)
    return {"pout_rating_dbm": at_rating, "pin_4dbm_dbm": least, "window_db": rating_dbm - least}


def stated_rating(log):
    """The input rating that the deck prints, once."""
    values = fixture.read_points(log, [RATING])[RATING]
    if len(set(values)) != 1:
        raise MeasurementError(f"{log} prints {RATING} as {', '.join(f'{value:g}' for value in values)}, not once")
    return values[0]


def read_steps(folder):
    table = read_table(folder / "compress.dat")
    time = table.require_scale("time")
    names = VECTORS + (ARRAY_B if fixture.macro(folder / "run.log") else ())
    signals = {name: table.vector(name) for name in names}
    return [measure_step(time, signals, start, cycles) for start, cycles in find_steps(time, signals["src"])]


def measure(folder):
    steps = read_steps(folder)
    figures = compression_point(steps)
    figures.update(collector_limit(steps, figures["pin1db_dbm"]))
    figures.update(drive_window(steps, stated_rating(folder / "run.log")))
    return figures


if __name__ == "__main__":
    sys.exit(main(fixture.checked(measure), "clevra.compress"))

# ============================================================================
# enable.py  --  collector peaks across the mode changes under drive
# ============================================================================
# Four runs at the rated input, each read on every collector against its own
# emitter port. The enable run (enable.dat) is enabled from the powered-down
# operating point under the tone. The modes run (modes.dat) starts enabled and
# quiescent, steps the tone on (the onset run, read from the onset to the
# burst's end), ends the burst and restarts it after a gap (the restart run,
# read from the end to the PD command) and then raises PD under the tone (the
# PD run, read from the command to the end). enable_peak_v is the highest
# collector of the four runs, and enable_peak_run names the run: 1 the enable,
# 2 the onset, 3 the PD command, 4 the restart. clevra_pc's arrays A and B are
# its stages 3 and 4.

import re
import sys

import numpy as np

from clevra import fixture
from clevra.wakeup import TONE_LEAD, TONE_TOLERANCE, assert_edge, check_tone, enable_edge
from clevra.waveform import (FREQUENCY, POINTS_PER_CYCLE, MeasurementError, available_power, cycle_amplitudes, dbm,
                             edges, fundamental, logic_levels, main, read_table, resample, whole_cycles, window_peak)

SETTLE_WINDOW    = 1e-9     # s, each of the two windows that judge a settled collector
SETTLE_TOLERANCE = 2e-3     # V between the collector peaks of those windows
END_SLACK        = 1e-3     # ns between the deck's stop and the printed end of its run
TONE_MINIMUM     = 1e-3     # V of source amplitude, below which the tone counts as off
QUIET_LEAD       = 0.5e-9   # s of the modes run before the onset edge, with the tone off
QUIET_SPAN       = 2e-3     # V, of each collector before the onset edge, for a quiescent start
EDGE_FRACTION    = 0.01     # of the envelope's swing, for the ends of the onset edge
OFF_FRACTION     = 0.5      # of each collector's swing before the command, left after the turn-off

# The drive still reaches C1 through the off first stage: at -9.5 dBm it keeps 19 to 22 % of its swing at
# fast_cold and fast_hot once PD has turned the amplifier off, and C2 and C3 under 2 %.

ENABLE_RECORD = "enable.dat"
MODES_RECORD  = "modes.dat"

# The printed end of each transient, in the deck's order
RUN_ENDS = ("tran_end_ns", "modes_end_ns")

# Collector against its own emitter port, by stage, of clevra_pa and of clevra_pc (arrays A and B)
COLLECTORS    = {1: "vce1", 2: "vce2", 3: "vce"}
COLLECTORS_PC = COLLECTORS | {4: "vceb"}

# Runs, by their number in enable_peak_run, and the prefix of each one's figures
RUNS = {1: "enable_run", 2: "onset", 3: "pd", 4: "restart"}

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# Deck lines, each with its blanks reduced to one space and in lower case
TRAN        = re.compile(r"\.?tran \S+ (\S+)")
MACRO_TEST  = re.compile(r"if combined ?= ?1")
BLOCK_START = re.compile(r"(if|foreach|while|repeat|dowhile)\b")


# ----------------------------------------------------------------------------
# Run lengths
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


def stop_value(word, deck, log=None):
    """A transient's stop in s. A stop given as a vector ($&NAME) is read from the run's log, where the deck
    prints it in ns as NAME_ns."""
    if not word.startswith("$&"):
        return spice_number(word)
    if log is None:
        raise MeasurementError(f"{deck} stops a transient at {word}, which only its run's log gives")
    return printed_end(log, f"{word[2:]}_ns") * 1e-9


def deck_stops(path, count=len(RUN_ENDS), macro=0, log=None):
    """The stop of each transient analysis that the deck runs on the macro (0 clevra_pa, 1 clevra_pc), in
    order. One under 'if combined = 1' runs on clevra_pc only, and one under its else on clevra_pa only."""
    stops, blocks = [], []    # each open control block: whether it tests the macro, and whether it runs
    for number, line in enumerate(read_text(path).splitlines(), 1):
        words = " ".join(line.split()).lower()
        if MACRO_TEST.fullmatch(words):
            blocks.append([True, macro == 1])
        elif BLOCK_START.match(words):
            blocks.append([False, True])
        elif words == "else" and blocks and blocks[-1][0]:
            blocks[-1][1] = not blocks[-1][1]
        elif words == "end":
            if not blocks:
                raise MeasurementError(f"{path} line {number} ends a control block that it never opened")
            blocks.pop()
        elif (match := TRAN.match(words)) and all(runs for _, runs in blocks):
            stops.append(match[1])
    if len(stops) != count:
        raise MeasurementError(f"{path} holds {len(stops)} transient analyses, not {count}")
    return [stop_value(stop, path, log) for stop in stops]


def deck_stop(path):
    """The stop of a deck's one transient analysis."""
    return deck_stops(path, 1)[0]


def printed_end(path, name="tran_end_ns"):
    ends = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", read_text(path))
    if len(ends) != 1:
        raise MeasurementError(f"{path} prints {name} {len(ends)} times, not once")
    try:
        return float(ends[0])
    except ValueError:
        raise MeasurementError(f"{path} prints {name} as {ends[0]}") from None


def check_run_end(folder, macro=0):
    """Every transient of the deck ran to its stop."""
    stops = deck_stops(folder / "run.sp", macro=macro, log=folder / "run.log")
    for name, stop in zip(RUN_ENDS, stops):
        stop_ns = stop * 1e9
        end_ns = printed_end(folder / "run.log", name)
        if end_ns < stop_ns - END_SLACK:
            raise MeasurementError(f"the run of {name} ended at {end_ns:.3f} ns, short of the deck's stop at "
                                   f"{stop_ns:.3f} ns")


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


def burst_edges(time, envelope, name="env"):
    """The burst's onset, end and restart, each as its 50 % point and the ends of its edge (the first in
    time first), from an envelope that starts off, rises, falls and rises again."""
    low, high = logic_levels(time, envelope, name)
    if envelope[0] > low + 0.25 * (high - low):
        raise MeasurementError(f"{name} is on at the start of the record, so the modes run does not start with "
                               f"the tone off")
    found = edges(time, envelope, low, high)
    if [direction for direction, _ in found] != [1, -1, 1]:
        steps = ", ".join(f"{'rises' if direction > 0 else 'falls'} at {moment * 1e9:.3f} ns"
                          for direction, moment in found)
        raise MeasurementError(f"{name} {steps}, not once on, off and on again (the onset, the end and the "
                               f"restart of the burst)")

    # Each edge's ends lie between its neighbours, so a gap that never reaches off finds no end.
    near_low = envelope <= low + EDGE_FRACTION * (high - low)
    near_high = envelope >= high - EDGE_FRACTION * (high - low)
    bounds = [time[0]] + [moment for _, moment in found] + [time[-1]]
    result = []
    for index, (direction, moment) in enumerate(found):
        before_level, after_level = (near_low, near_high) if direction > 0 else (near_high, near_low)
        before = np.flatnonzero((time >= bounds[index]) & (time < moment) & before_level)
        after = np.flatnonzero((time > moment) & (time <= bounds[index + 2]) & after_level)
        if not len(before) or not len(after):
            start, finish = ("off", "on") if direction > 0 else ("on", "off")
            side = f"{start} before" if not len(before) else f"{finish} after"
            raise MeasurementError(f"{name} does not settle {side} its {'rise' if direction > 0 else 'fall'} at "
                                   f"{moment * 1e9:.3f} ns")
        result.append((moment, float(time[before[-1]]), float(time[after[0]])))
    return result


def check_tone_off(time, source, stop, frequency=FREQUENCY):
    """No tone on src from the start of the record to stop, the foot of the onset edge."""
    if stop - time[0] < QUIET_LEAD:
        raise MeasurementError(f"the onset edge starts {(stop - time[0]) * 1e9:.3f} ns into the modes run, short "
                               f"of the {QUIET_LEAD * 1e9:g} ns with the tone off before it")
    cycles = whole_cycles(time[0], stop, frequency)
    level = abs(fundamental(time, source, stop - cycles / frequency, cycles, frequency))
    if level >= TONE_MINIMUM:
        raise MeasurementError(f"src carries a 27 GHz tone of {level * 1e3:.3f} mV before the onset edge, so the "
                               f"modes run does not start with the tone off")


def check_tone_on(time, source, start, stop, level, moment, command=None, frequency=FREQUENCY):
    """The tone at the enable run's amplitude over the whole cycles from start, the top of an edge, to
    stop."""
    cycles = whole_cycles(start, stop, frequency)
    ratio = cycle_amplitudes(time, source, start, cycles, frequency) / level
    off = np.flatnonzero(np.abs(ratio - 1) > TONE_TOLERANCE)
    if not len(off):
        return
    when = start + int(off[0]) / frequency
    found = (f"src is at {ratio[off[0]]:.1%} of the enable run's amplitude in the cycle from "
             f"{when * 1e9:.3f} ns")
    if command is not None and when >= command:
        raise MeasurementError(f"the tone does not hold after the PD command, {found}")
    raise MeasurementError(f"the tone is not on at the rated drive after the {moment}, {found}")


def check_gap_off(time, source, start, stop, level):
    """src within the envelope's off level, EDGE_FRACTION of the tone, from start to stop, the ends of the
    burst's end edge and of its restart edge."""
    inside = np.abs(source[(time >= start) & (time <= stop)])
    if len(inside) and inside.max() > 2 * EDGE_FRACTION * level:
        raise MeasurementError(f"src reaches {inside.max() * 1e3:.1f} mV in the gap from {start * 1e9:.3f} to "
                               f"{stop * 1e9:.3f} ns, so the tone does not stop between the burst's end and its "
                               f"restart")


# ----------------------------------------------------------------------------
# Collector peaks
# ----------------------------------------------------------------------------

def peak(time, values, start, stop, frequency=FREQUENCY):
    """Highest value from start to stop, and when it occurs."""
    grid, samples = resample(time, values, start, stop, 1 / (frequency * POINTS_PER_CYCLE))
    return window_peak(time, values, start, stop, frequency), float(grid[int(np.argmax(samples))])


def settled_peak(time, values, stage, stop=None, moment="when the record ends"):
    """Peak over the SETTLE_WINDOW before stop, checked against the window before it."""
    stop = time[-1] if stop is None else stop
    last = window_peak(time, values, stop - SETTLE_WINDOW, stop)
    earlier = window_peak(time, values, stop - 2 * SETTLE_WINDOW, stop - SETTLE_WINDOW)
    change = last - earlier
    if abs(change) > SETTLE_TOLERANCE:
        raise MeasurementError(f"collector {stage} has not settled {moment}: it peaks at {last:.4f} V "
                               f"in the last {SETTLE_WINDOW * 1e9:g} ns, {abs(change) * 1e3:.2f} mV "
                               f"{'above' if change > 0 else 'below'} the {SETTLE_WINDOW * 1e9:g} ns before, "
                               f"more than {SETTLE_TOLERANCE * 1e3:g} mV")
    return last, change


def swing(time, values, stop, frequency=FREQUENCY):
    """27 GHz amplitude over the whole cycles of the SETTLE_WINDOW before stop."""
    cycles = whole_cycles(stop - SETTLE_WINDOW, stop, frequency)
    return abs(fundamental(time, values, stop - cycles / frequency, cycles, frequency))


def worst(peaks):
    stage = max(peaks, key=lambda stage: peaks[stage][0])
    return stage, peaks[stage]


def check_length(what, start, stop, after, needed=2 * SETTLE_WINDOW):
    """stop at least needed, the two settling windows, after start."""
    if stop - start < needed:
        raise MeasurementError(f"{what} {(stop - start) * 1e9:.3f} ns after {after}, short of the "
                               f"{needed * 1e9:g} ns of its settling windows")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def enable_run(folder, names=COLLECTORS):
    """The enable from power-down under the tone: peaks from the enable, settled peaks at the end."""
    table = read_table(folder / ENABLE_RECORD)
    time = table.require_scale("time")
    pdin, source = table.vector("pdin"), table.vector("src")
    collectors = {stage: table.vector(name) for stage, name in names.items()}

    enable = enable_edge(time, pdin)
    level = tone_level(time, source, enable)
    check_tone(time, source, enable, level)
    check_length("the record ends", enable, time[-1], "the enable")

    peaks, settled, changes = {}, {}, {}
    for stage, values in collectors.items():
        peaks[stage] = peak(time, values, enable, time[-1])
        settled[stage], changes[stage] = settled_peak(time, values, stage)
    return {"level": level, "edge": enable, "peaks": peaks, "settled": settled, "changes": changes}


def modes_run(folder, level, names=COLLECTORS):
    """The onset of the tone on the enabled, quiescent amplifier, the burst's end and restart, and then the
    PD command under the tone."""
    table = read_table(folder / MODES_RECORD)
    time = table.require_scale("time")
    pdin, envelope, source = (table.vector(name) for name in ("pdin", "env", "src"))
    collectors = {stage: table.vector(name) for stage, name in names.items()}

    # Edges, command and drive
    (onset, foot, top), (end, end_start, end_foot), (restart, restart_foot, restart_top) = burst_edges(time,
                                                                                                       envelope)
    command = assert_edge(time, pdin)
    if command <= restart_top:
        raise MeasurementError(f"the PD command at {command * 1e9:.3f} ns comes before the top of the restart edge "
                               f"at {restart_top * 1e9:.3f} ns")
    check_length("the burst ends", top, end_start, "the top of the onset edge")
    check_length("the PD command comes", restart_top, command, "the top of the restart edge")
    check_length("the modes record ends", command, time[-1], "the PD command")
    check_tone_off(time, source, foot)
    check_tone_on(time, source, top, end_start, level, "onset")
    check_gap_off(time, source, end_foot, restart_foot, level)
    check_tone_on(time, source, restart_top, time[-1], level, "restart", command)

    onset_peaks, settled, changes, restart_peaks, restarted, restart_changes = {}, {}, {}, {}, {}, {}
    pd_peaks, off, off_changes, left = {}, {}, {}, {}
    for stage, values in collectors.items():
        # A quiescent start, so that the onset is read from the settled, undriven amplifier
        inside = values[time <= foot]
        if inside.max() - inside.min() > QUIET_SPAN:
            raise MeasurementError(f"collector {stage} spans {(inside.max() - inside.min()) * 1e3:.2f} mV before "
                                   f"the onset edge, more than {QUIET_SPAN * 1e3:g} mV, so the modes run does not "
                                   f"start quiescent")

        # Onset, settled before the burst ends
        onset_peaks[stage] = peak(time, values, onset, end)
        settled[stage], changes[stage] = settled_peak(time, values, stage, end_start, "before the burst ends")

        # Restart, read from the end through the gap, and settled before the command
        restart_peaks[stage] = peak(time, values, end, command)
        restarted[stage], restart_changes[stage] = settled_peak(time, values, stage, command,
                                                                "before the PD command")

        # PD command, settled and fallen at the end
        pd_peaks[stage] = peak(time, values, command, time[-1])
        off[stage], off_changes[stage] = settled_peak(time, values, stage, moment="after the PD command when the "
                                                      "record ends")
        driven, remaining = swing(time, values, command), swing(time, values, time[-1])
        left[stage] = remaining / driven
        if left[stage] > OFF_FRACTION:
            raise MeasurementError(f"collector {stage} still swings {remaining * 1e3:.1f} mV when the record ends, "
                                   f"{left[stage]:.0%} of its {driven * 1e3:.1f} mV before the PD command, more than "
                                   f"{OFF_FRACTION:.0%}, so PD did not turn the amplifier off")
    return {"onset": onset, "end": end, "restart": restart, "command": command, "onset_peaks": onset_peaks,
            "settled": settled, "changes": changes, "restart_peaks": restart_peaks, "restarted": restarted,
            "restart_changes": restart_changes, "pd_peaks": pd_peaks, "off": off, "off_changes": off_changes,
            "left": left}


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def run_figures(prefix, stage_name, peaks, edge, settled):
    """A run's peak per stage, its worst stage, when that peaks after the run's edge, and by how much it
    overshoots that stage's settled peak."""
    stage, (value, moment) = worst(peaks)
    figures = {f"vce{each}_{stage_name}_peak_v": peaks[each][0] for each in peaks}
    return figures | {
        f"{prefix}_peak_v":        value,
        f"{prefix}_peak_stage":    stage,
        f"{prefix}_peak_after_ns": (moment - edge) * 1e9,
        f"{prefix}_overshoot_mv":  (value - settled[stage]) * 1e3,
    }


def measure(folder):
    macro = fixture.macro(folder / "run.log")
    check_run_end(folder, macro)
    names = COLLECTORS_PC if macro else COLLECTORS
    enable = enable_run(folder, names)
    modes = modes_run(folder, enable["level"], names)

    figures = {"pin_dbm": dbm(available_power(enable["level"]))}

    # Enable run: the per-stage, settled and settle_change figures keep their names of the single-run bench,
    # and its worst stage is enable_run_*, since enable_peak_* are the worst of the four runs.
    figures |= run_figures("enable_run", "enable", enable["peaks"], enable["edge"], enable["settled"])
    for stage in names:
        figures[f"vce{stage}_settled_v"] = enable["settled"][stage]
    figures["settle_change_mv"] = max(abs(change) for change in enable["changes"].values()) * 1e3

    # Onset run, settled before the burst ends
    figures |= run_figures("onset", "onset", modes["onset_peaks"], modes["onset"], modes["settled"])
    for stage in names:
        figures[f"vce{stage}_onset_settled_v"] = modes["settled"][stage]
    figures["onset_settle_change_mv"] = max(abs(change) for change in modes["changes"].values()) * 1e3

    # Restart run, timed from the restart and settled before the command
    figures |= run_figures("restart", "restart", modes["restart_peaks"], modes["restart"], modes["restarted"])
    for stage in names:
        figures[f"vce{stage}_restart_settled_v"] = modes["restarted"][stage]
    figures["restart_settle_change_mv"] = max(abs(change) for change in modes["restart_changes"].values()) * 1e3
    figures["burst_gap_ns"] = (modes["restart"] - modes["end"]) * 1e9

    # PD run, against the collectors settled before the command, and what is left when the record ends
    figures |= run_figures("pd", "pd", modes["pd_peaks"], modes["command"], modes["restarted"])
    for stage in names:
        figures[f"vce{stage}_off_v"] = modes["off"][stage]
    figures["pd_settle_change_mv"] = max(abs(change) for change in modes["off_changes"].values()) * 1e3
    figures["pd_swing_left_pct"] = max(modes["left"].values()) * 100

    # The worst of the four runs
    run = max(RUNS, key=lambda run: figures[f"{RUNS[run]}_peak_v"])
    prefix = RUNS[run]
    return figures | {
        "enable_peak_v":        figures[f"{prefix}_peak_v"],
        "enable_peak_stage":    figures[f"{prefix}_peak_stage"],
        "enable_peak_run":      run,
        "enable_peak_after_ns": figures[f"{prefix}_peak_after_ns"],
        "enable_overshoot_mv":  figures[f"{prefix}_overshoot_mv"],
    }


if __name__ == "__main__":
    sys.exit(main(fixture.checked(measure), "clevra.enable"))

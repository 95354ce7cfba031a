# ============================================================================
# allowance.py  --  measured allowances of the input rating
# ============================================================================

import argparse
import csv
import math
import re
import sys
import warnings
from pathlib import Path

import numpy as np

from clevra import compress, enable, fixture
from clevra.characteristics import FAST_CORNERS, GRID_OHMS, grid
from clevra.model import require_end, simulate
from clevra.ruggedness import compress_folder, kit_header, write_run
from clevra.waveform import (FREQUENCY, MeasurementError, available_power, cycle_amplitudes, dbm, fundamental,
                             read_table, whole_cycles, window_peak)

# ----------------------------------------------------------------------------
# Runs and limits
# ----------------------------------------------------------------------------

ROOT    = Path(__file__).resolve().parent.parent
DECK    = ROOT / "benches" / "compress.sp"
CORNERS = FAST_CORNERS

# The compress deck's transient and record, which both runs here change, and
# the end of its staircase, which the deck chooses by corner and prints
TRAN       = "tran 1p $&compress_stop"
RECORD     = "wrdata compress.dat "
STOP       = "compress_stop_ns"
FINE_PS    = 0.25                        # transient step of the staircase's second run, ps
FINE       = f"{FINE_PS:g}p"

# Held drive: compress's lead, LEAD_POINTS corners of its envelope up to the
# end of the small-signal step, then its 1 ns ramp, which goes to the crossing
# level here, held for HOLD and read WINDOW by WINDOW.
LEAD_POINTS = 4
HOLD        = 81e-9                      # s
WINDOW      = 1e-9                       # s

# Checks of the runs against the staircase
INPUT_ERROR = 0.02                       # dB, a step's or the held drive's input against the staircase's
LEVEL_SPAN  = 0.005                      # relative spread of the held drive's cycle amplitudes
SETTLED     = 0.5e-3                     # V, a collector's peak over the held drive's last WINDOW from the one before

# Collectors by stage, each against its own emitter port: compress's step keys and the vectors.
# clevra_pc's output array B is stage 4, as compress numbers it.
PEAKS      = compress.COLLECTORS
VECTORS    = {1: "vce1", 2: "vce2", 3: "vce"}
PEAKS_PC   = compress.COLLECTORS_PC
VECTORS_PC = VECTORS | {4: "vceb"}
MACROS     = {"pa": 0, "pc": 1}
STEPS   = ("lower", "upper")
RUNS    = {"fine": "fine", "held": "held"}

FIELDS = ("corner", "collector", "figure", "value")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def spice_time(word):
    """A PWL time or level of the compress deck, in seconds or volts."""
    scale = 1e-9 if word.endswith("n") else 1.0
    try:
        return float(word[:-1] if word.endswith("n") else word) * scale
    except ValueError:
        raise MeasurementError(f"the compress deck's envelope holds '{word}', not a number") from None


ENVELOPE = re.compile(r"^Venv\s+env\s+0\s+pwl\((?P<body>[^)]*)\)[ \t]*$", re.MULTILINE)

# The slow corners' shorter staircase, which the deck sets by alter before its
# transient and the held drive must not take
SLOW_STAIRCASE = re.compile(r"^if staircase = -1\n(?:(?!if ).*\n)*?end\n", re.MULTILINE)


def envelope_points(text):
    """The (time, level) corners of the compress deck's envelope."""
    found = ENVELOPE.findall(text)
    if len(found) != 1:
        raise MeasurementError("the compress deck must set its envelope on one 'Venv env 0 pwl(...)' source")
    words = [word for word in found[0].split() if word != "+"]
    if len(words) % 2:
        raise MeasurementError("the compress deck's envelope has a time with no level")
    return [(spice_time(words[index]), spice_time(words[index + 1])) for index in range(0, len(words), 2)]


def held_timing(text):
    """The held drive's lead, the compress envelope's corners up to the end of its small-signal step, and
    the end of the ramp that follows it, at which the hold starts."""
    points = envelope_points(text)
    if len(points) <= LEAD_POINTS:
        raise MeasurementError(f"the compress deck's envelope has {len(points)} corners, not more than "
                               f"{LEAD_POINTS}")
    lead = points[:LEAD_POINTS]
    (_, first), (_, last), (start, _) = lead[-2], lead[-1], points[LEAD_POINTS]
    if not first == last > 0:
        raise MeasurementError("the compress deck's envelope does not hold its small-signal step at the "
                               f"corner {LEAD_POINTS - 1} and {LEAD_POINTS} of its envelope")
    return lead, start


def replace_once(text, old, new, what):
    if text.count(old) != 1:
        raise MeasurementError(f"the compress deck must hold '{old.strip()}' once, for the {what}")
    return text.replace(old, new)


def fine_text(text):
    """The compress deck at a FINE transient step, recorded into run.dat."""
    text = replace_once(text, TRAN, f"tran {FINE} {TRAN.split()[2]}", "fine staircase")
    return replace_once(text, RECORD, "wrdata run.dat ", "fine staircase")


def level(dbm_value):
    """The envelope's open-circuit amplitude of an available power, as the decks give it."""
    return math.sqrt(0.4 * 10 ** (dbm_value / 10))


def held_text(text, held_dbm):
    """The compress deck with its staircase replaced by its lead and a drive held at held_dbm for HOLD."""
    lead, start = held_timing(text)
    end = start + HOLD
    corners = [f"{moment * 1e9:.3f}n {value:.5f}" for moment, value in lead]
    corners += [f"{start * 1e9:.3f}n {{held}}", f"{end * 1e9:.3f}n {{held}}"]
    source = "\n".join([f"* Held drive of clevra/allowance.py: compress's lead to its small-signal step, then a "
                        f"{(start - lead[-1][0]) * 1e9:g} ns ramp to held_dbm, held for {HOLD * 1e9:g} ns",
                        f".param held_dbm = {held_dbm:.4f}",
                        ".param held     = {sqrt(0.4*pwr(10, (held_dbm - drive_offset_db)/10))}",
                        "Venv   env    0  pwl(",
                        "+ " + "  ".join(corners) + " )"])
    text = ENVELOPE.sub(lambda match: source, text, count=1)
    text, found = SLOW_STAIRCASE.subn("", text)
    if found != 1:
        raise MeasurementError(f"the compress deck must set the slow corners' staircase in one "
                               f"'if staircase = -1' block, not {found}, for the held drive")
    text = replace_once(text, TRAN, f"tran 1p {end * 1e9:.2f}n", "held drive")
    return replace_once(text, RECORD, "wrdata run.dat ", "held drive")


def header_supply(header):
    """The corner's supply, from the kit header's '.param vdd=' line."""
    for line in header:
        match = re.match(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                return float(match.group(1))
            except ValueError:
                break
    raise MeasurementError("the kit header sets no numeric '.param vdd='")


def write_deck(folder, header, change):
    """The compress deck on a compress run's kit header and extracted core, changed by change."""
    write_run(folder, header, DECK, {})
    path = folder / "run.sp"
    path.write_text(change(path.read_text()))


# ----------------------------------------------------------------------------
# Staircases
# ----------------------------------------------------------------------------

def collectors(combined):
    """The step keys and record vectors of the macro's collectors, by stage."""
    return (PEAKS_PC, VECTORS_PC) if combined else (PEAKS, VECTORS)


def table_steps(table, end, combined=False):
    """compress's step figures of a staircase record that reaches end, as compress.read_steps reads them."""
    time = table.require_scale("time")
    require_end(time, end, "staircase")
    names = compress.VECTORS + (compress.ARRAY_B if combined else ())
    signals = {name: table.vector(name) for name in names}
    found = compress.find_steps(time, signals["src"])
    return [compress.measure_step(time, signals, start, cycles) for start, cycles in found]


def bracket(steps, peaks=PEAKS):
    """The first collector at the limit, its input and the indices of the steps below and above it."""
    first = compress.first_collector(steps, peaks)
    if first is None:
        raise MeasurementError(f"no collector reaches {compress.VCE_LIMIT:g} V on the staircase")
    stage, pin = first
    inputs = np.array([step["pin_dbm"] for step in steps])
    upper, _ = compress.crossing(inputs, np.array([step[peaks[stage]] for step in steps]))
    return stage, pin, upper - 1, upper


def gain(step):
    return step["pout_dbm"] - step["pin_dbm"]


def step_errors(coarse, fine, peaks=PEAKS):
    """Each collector's peaks on the staircase at 1 ps and at the fine step, at the two steps that
    bracket the crossing of the 1 ps staircase, their differences, the gains and the slope."""
    if len(fine) != len(coarse):
        raise MeasurementError(f"the fine staircase holds {len(fine)} steps, the 1 ps staircase {len(coarse)}")
    for ours, theirs in zip(coarse, fine):
        if abs(theirs["pin_dbm"] - ours["pin_dbm"]) > INPUT_ERROR:
            raise MeasurementError(f"the fine staircase's step at {theirs['time'] * 1e9:.3f} ns is driven at "
                                   f"{theirs['pin_dbm']:.3f} dBm, the 1 ps staircase's at {ours['pin_dbm']:.3f} dBm")
    stage, pin, lower, upper = bracket(coarse, peaks)
    found = {"stage": stage, "pin_dbm": pin, "lower_dbm": coarse[lower]["pin_dbm"],
             "upper_dbm": coarse[upper]["pin_dbm"], "collectors": {}}
    for number, key in peaks.items():
        entry = {}
        for name, index in zip(STEPS, (lower, upper)):
            entry[f"coarse_{name}_v"] = coarse[index][key]
            entry[f"fine_{name}_v"] = fine[index][key]
            entry[f"{name}_mv"] = (fine[index][key] - coarse[index][key]) * 1e3
        found["collectors"][number] = entry

    # Gains, small-signal and at the two steps; positive where the 1 ps staircase reads low
    found["gains"] = {}
    for name, index in (("small_signal", 0), *zip(STEPS, (lower, upper))):
        found["gains"][name] = {"coarse_db": gain(coarse[index]), "fine_db": gain(fine[index]),
                                "error_db": gain(fine[index]) - gain(coarse[index])}

    # The setting collector's peak against input between the two steps
    key = peaks[stage]
    found["slope_mv_per_db"] = ((coarse[upper][key] - coarse[lower][key]) * 1e3
                                / (coarse[upper]["pin_dbm"] - coarse[lower]["pin_dbm"]))

    # The fine staircase's own crossing, a check of the peaks in dB
    fine_first = compress.first_collector(fine, peaks)
    if fine_first is None:
        raise MeasurementError(f"no collector reaches {compress.VCE_LIMIT:g} V on the fine staircase")
    found["fine_stage"], found["fine_pin_dbm"] = fine_first
    return found


# ----------------------------------------------------------------------------
# Held drive
# ----------------------------------------------------------------------------

def held_peaks(table, held_dbm, start, hold=HOLD, window=WINDOW, vectors=VECTORS):
    """The held drive's input and each collector's peak over each window of the hold."""
    time = table.require_scale("time")
    require_end(time, start + hold, "held drive")
    source = table.vector("src")
    cycles = whole_cycles(start, start + hold)
    amplitudes = cycle_amplitudes(time, source, start, cycles)
    if amplitudes.min() <= 0 or amplitudes.max() - amplitudes.min() > LEVEL_SPAN * amplitudes.min():
        raise MeasurementError(f"src is not held at one amplitude from {start * 1e9:.3f} ns "
                               f"({amplitudes.min():.5f} to {amplitudes.max():.5f} V)")
    pin = dbm(available_power(abs(fundamental(time, source, start, cycles))))
    if abs(pin - held_dbm) > INPUT_ERROR:
        raise MeasurementError(f"the held drive is driven at {pin:.3f} dBm, not at the crossing, {held_dbm:.3f} dBm")

    count = int(round(hold / window))
    peaks = {}
    for stage, name in vectors.items():
        values = table.vector(name)
        peaks[stage] = [window_peak(time, values, start + index * window, start + (index + 1) * window)
                        for index in range(count)]
    return pin, peaks


def thermal_lags(coarse, held_dbm, pin, peaks, keys=PEAKS):
    """Each collector's settled peak on the held drive against the 1 ps staircase's peak at its input."""
    staircase = compress.at_input(coarse, held_dbm, keys.values())
    found = {"held_dbm": pin, "collectors": {}}
    for stage, key in keys.items():
        series = peaks[stage]
        drift = series[-1] - series[-2]
        if abs(drift) > SETTLED:
            raise MeasurementError(f"C{stage} moves {drift * 1e3:+.2f} mV over the held drive's last ns, "
                                   f"more than {SETTLED * 1e3:g} mV, so it has not settled")
        found["collectors"][stage] = {"staircase_v": staircase[key], "held_v": series[-1],
                                      "drift_mv": drift * 1e3, "lag_mv": (series[-1] - staircase[key]) * 1e3,
                                      "series_v": list(series)}
    return found


# ----------------------------------------------------------------------------
# Allowances
# ----------------------------------------------------------------------------

def corner_allowances(steps, held, rise_ma=0.0):
    """A corner's largest step error and thermal lag over its collectors (mV, positive where the staircase
    reads low), its largest gain error (dB), the allowance in dB at its setting collector's slope, with
    no credit taken where the staircase reads high, and the regulator's term of the supply current's
    rise (mA) from small signal to the crossing."""
    errors = [(entry[f"{name}_mv"], stage, name) for stage, entry in steps["collectors"].items() for name in STEPS]
    step_error, step_stage, step_name = max(errors, key=lambda item: item[0])
    lags = [(entry["lag_mv"], stage) for stage, entry in held["collectors"].items()]
    thermal_lag, lag_stage = max(lags, key=lambda item: item[0])
    gains = [(entry["error_db"], name) for name, entry in steps["gains"].items()]
    gain_error, gain_name = max(gains, key=lambda item: item[0])
    slope = steps["slope_mv_per_db"]
    if not slope > 0:
        raise MeasurementError(f"C{steps['stage']}'s peak does not rise through its crossing "
                               f"({slope:.2f} mV/dB)")

    # A supply current that falls under drive lifts the pin, which is not credited.
    regulator = GRID_OHMS * max(rise_ma, 0.0)
    return {
        "step_error_mv":   {"value": step_error, "collector": step_stage, "step": step_name},
        "thermal_lag_mv":  {"value": thermal_lag, "collector": lag_stage},
        "gain_error_db":   {"value": gain_error, "step": gain_name},
        "slope_mv_per_db": {"value": slope, "collector": steps["stage"]},
        "allowance_db":    {"value": (max(step_error, 0) + max(thermal_lag, 0)) / slope,
                            "collector": steps["stage"]},
        "supply_rise_ma":  {"value": rise_ma},
        "regulator_mv":    {"value": regulator},
    }


# The slope is the least over the corners, because the least slope turns a mV into the most dB.
WORST = {"step_error_mv": max, "thermal_lag_mv": max, "gain_error_db": max, "slope_mv_per_db": min,
         "allowance_db": max, "supply_rise_ma": max, "regulator_mv": max}


def worst(allowances):
    """The largest of each allowance over the corners, the least slope, each with its corner."""
    if not allowances:
        raise MeasurementError("no corner was measured")
    found = {}
    for name, pick in WORST.items():
        corner = pick(allowances, key=lambda key: allowances[key][name]["value"])
        found[name] = dict(allowances[corner][name], corner=corner)
    return found


def rating_allowance(worsts, allowances, crossings):
    """The rating's allowance (mV): the largest step error and thermal lag over the corners, and the
    regulator's term at the corner of the least crossing, which sets the rating, none credited below
    zero."""
    if set(allowances) != set(crossings) or not crossings:
        raise MeasurementError("the corners' crossings and allowances do not match")
    least = min(crossings, key=lambda corner: crossings[corner])
    parts = {name: max(worsts[name]["value"], 0.0) for name in ("step_error_mv", "thermal_lag_mv")}
    parts["regulator_mv"] = max(allowances[least]["regulator_mv"]["value"], 0.0)
    return {"value": sum(parts.values()), "regulator_corner": least, **parts}


# ----------------------------------------------------------------------------
# Records and printing
# ----------------------------------------------------------------------------

def records(corners, allowances, worsts, rated=None):
    """One (corner, collector, figure, value) row a figure, the worst as figures named worst_*."""
    rows = []

    def add(corner, collector, figure, value):
        rows.append({"corner": corner, "collector": f"C{collector}" if collector else "", "figure": figure,
                     "value": value})

    for corner, (compressed, steps, held) in corners.items():
        add(corner, steps["stage"], "crossing_dbm", steps["pin_dbm"])
        add(corner, "", "lower_step_dbm", steps["lower_dbm"])
        add(corner, "", "upper_step_dbm", steps["upper_dbm"])
        add(corner, steps["fine_stage"], "fine_crossing_dbm", steps["fine_pin_dbm"])
        add(corner, "", "held_input_dbm", held["held_dbm"])
        for name, entry in steps["gains"].items():
            add(corner, "", f"gain_{name}_1ps_db", entry["coarse_db"])
            add(corner, "", f"gain_{name}_fine_db", entry["fine_db"])
            add(corner, "", f"gain_{name}_error_db", entry["error_db"])
        for stage, entry in steps["collectors"].items():
            for name in STEPS:
                add(corner, stage, f"peak_{name}_1ps_v", entry[f"coarse_{name}_v"])
                add(corner, stage, f"peak_{name}_fine_v", entry[f"fine_{name}_v"])
                add(corner, stage, f"step_error_{name}_mv", entry[f"{name}_mv"])
        for stage, entry in held["collectors"].items():
            add(corner, stage, "staircase_peak_v", entry["staircase_v"])
            add(corner, stage, "held_peak_v", entry["held_v"])
            add(corner, stage, "held_drift_mv", entry["drift_mv"])
            add(corner, stage, "thermal_lag_mv", entry["lag_mv"])
            for index, value in enumerate(entry["series_v"], 1):
                add(corner, stage, f"held_peak_ns{index:02d}_v", value)
        for name, entry in allowances[corner].items():
            add(corner, entry.get("collector", ""), name, entry["value"])
    for name, entry in worsts.items():
        add(entry["corner"], entry.get("collector", ""), f"worst_{name}", entry["value"])
    if rated is not None:
        add(rated["regulator_corner"], "", "rating_regulator_mv", rated["regulator_mv"])
        add("", "", "rating_allowance_mv", rated["value"])
    return rows


def write_records(path, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, FIELDS)
        writer.writeheader()
        for row in rows:
            value = row["value"]
            writer.writerow(dict(row, value=f"{value:.6g}" if isinstance(value, float) else value))


def corner_table(steps, held):
    headings = ["Collector", "1 ps low (V)", "0.25 ps low (V)", "Diff (mV)", "1 ps high (V)", "0.25 ps high (V)",
                "Diff (mV)", "Staircase (V)", "Held (V)", "Lag (mV)"]
    rows = []
    for stage, entry in steps["collectors"].items():
        lag = held["collectors"][stage]
        rows.append([f"C{stage}", f"{entry['coarse_lower_v']:.4f}", f"{entry['fine_lower_v']:.4f}",
                     f"{entry['lower_mv']:+.2f}", f"{entry['coarse_upper_v']:.4f}", f"{entry['fine_upper_v']:.4f}",
                     f"{entry['upper_mv']:+.2f}", f"{lag['staircase_v']:.4f}", f"{lag['held_v']:.4f}",
                     f"{lag['lag_mv']:+.2f}"])
    return grid(headings, rows)


def report(corner, steps, held, allowances):
    print(f"{corner}: {compress.VCE_LIMIT:g} V on C{steps['stage']} at {steps['pin_dbm']:.3f} dBm, between the steps "
          f"at {steps['lower_dbm']:.2f} and {steps['upper_dbm']:.2f} dBm (low and high); the held drive at "
          f"{held['held_dbm']:.3f} dBm, read over the last of its {HOLD * 1e9:g} ns")
    print(corner_table(steps, held))
    for name, entry in steps["gains"].items():
        where = "small-signal" if name == "small_signal" else f"{name} step"
        print(f"{corner} gain, {where}: {entry['coarse_db']:.3f} dB at 1 ps, {entry['fine_db']:.3f} dB at "
              f"{FINE_PS:g} ps, {entry['error_db']:+.3f} dB")
    print(f"{corner} crossing at {FINE_PS:g} ps: C{steps['fine_stage']} at {steps['fine_pin_dbm']:.3f} dBm, "
          f"{steps['fine_pin_dbm'] - steps['pin_dbm']:+.3f} dB from 1 ps")
    print(f"{corner} slope of C{steps['stage']} at the crossing: {steps['slope_mv_per_db']:.2f} mV/dB")
    for stage, entry in held["collectors"].items():
        print(f"{corner} C{stage} held, peak by ns (V): {' '.join(f'{value:.4f}' for value in entry['series_v'])}")
    drift = max((entry["drift_mv"] for entry in held["collectors"].values()), key=abs)
    print(f"{corner} held drive: the largest change over its last ns {drift:+.3f} mV")
    for name, entry in allowances.items():
        print(f"{corner} {name} = {describe(entry)}")
    sys.stdout.flush()


def describe(entry):
    where = [f"C{entry['collector']}"] if entry.get("collector") else []
    where += [f"{entry['step']}"] if entry.get("step") else []
    where = f" ({', '.join(where)})" if where else ""
    return f"{entry['value']:.4g}{where}"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_folder(root, corner, run):
    return root / corner / RUNS[run]


def run_deck(folder, header, change, what, reuse, keep=False):
    """A changed compress deck on the corner's kit header and core, run unless reuse, or unless keep
    finds the same deck already run there, with the fixture's VCC pin and reference currents checked,
    and its record."""
    if not reuse:
        before = (folder / "run.sp").read_text() if (folder / "run.sp").is_file() else None
        write_deck(folder, header, change)
        ran = (folder / "run.dat").is_file() and (folder / "run.log").is_file()
        if not (keep and ran and before == (folder / "run.sp").read_text()):
            simulate(folder, what)
    fixture.check(folder / "run.log", header_supply(header))
    return read_table(folder / "run.dat")


def measure_corner(root, corner, reuse=False, macro="pa", keep=False):
    """The compress run's staircase at 1 ps, the fine staircase and the held drive of one corner."""
    folder = compress_folder(root, corner)
    header = kit_header(folder)
    fixture.check(folder / "run.log", header_supply(header))
    combined = fixture.macro(folder / "run.log")
    if combined != MACROS[macro]:
        found = next(name for name, value in MACROS.items() if value == combined)
        raise MeasurementError(f"{folder} is a compress run of clevra_{found}, not of clevra_{macro}")
    keys, vectors = collectors(combined)
    coarse = compress.read_steps(folder)
    compressed = compress.compression_point(coarse)
    compressed.update(compress.collector_limit(coarse, compressed["pin1db_dbm"]))
    if compressed["vce_limit_found"] != 1:
        raise MeasurementError(f"compress at {corner} has no collector at {compress.VCE_LIMIT:g} V up to "
                               f"{compressed['pin_top_dbm']:.2f} dBm")
    crossing = compressed["pin_vce_limit_dbm"]

    table = run_deck(run_folder(root, corner, "fine"), header, fine_text,
                     f"compress staircase at {corner} at a {FINE_PS:g} ps step", reuse, keep)
    end = enable.printed_end(folder / "run.log", STOP) * 1e-9
    steps = step_errors(coarse, table_steps(table, end, combined=combined), keys)

    _, start = held_timing(DECK.read_text())
    table = run_deck(run_folder(root, corner, "held"), header, lambda text: held_text(text, crossing),
                     f"held drive at {corner} at {crossing:.3f} dBm", reuse, keep)
    pin, peaks = held_peaks(table, crossing, start, vectors=vectors)
    held = thermal_lags(coarse, crossing, pin, peaks, keys)
    return compressed, steps, held


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="clevra.allowance")
    parser.add_argument("root", type=Path, help="folder that holds CORNER/compress of each fast corner")
    parser.add_argument("--reuse", action="store_true",
                        help="read the fine and held runs already in ROOT, with no ngspice run")
    parser.add_argument("--keep", action="store_true",
                        help="run again only the fine and held decks that differ from those already in ROOT")
    parser.add_argument("--macro", choices=sorted(MACROS), default="pa",
                        help="the macro that the compress runs must be of")
    options = parser.parse_args(arguments)
    try:
        # Both compress runs are looked for before any deck runs, so that a missing one fails at once.
        for corner in CORNERS:
            folder = compress_folder(options.root, corner)
            kit_header(folder)
            if not (folder / "compress.dat").is_file():
                raise MeasurementError(f"{folder / 'compress.dat'} is missing")
        corners, allowances = {}, {}
        # Warnings are errors here too, so that a broken record cannot pass with a NaN.
        with warnings.catch_warnings(), np.errstate(all="raise", under="ignore"):
            warnings.simplefilter("error")
            for corner in CORNERS:
                compressed, steps, held = measure_corner(options.root, corner, options.reuse, options.macro,
                                                         options.keep)
                corners[corner] = (compressed, steps, held)
                rise = compressed["isup_limit_ma"] - compressed["isup_ss_ma"]
                allowances[corner] = corner_allowances(steps, held, rise)
                report(corner, steps, held, allowances[corner])
        worsts = worst(allowances)
        for name, entry in worsts.items():
            print(f"{name} = {describe(entry)}, {entry['corner']}")
        crossings = {corner: found[1]["pin_dbm"] for corner, found in corners.items()}
        rated = rating_allowance(worsts, allowances, crossings)
        print(f"rating_allowance_mv = {rated['value']:.2f} of clevra_{options.macro}: step error "
              f"{rated['step_error_mv']:.2f}, thermal lag {rated['thermal_lag_mv']:.2f} and regulator "
              f"{rated['regulator_mv']:.2f} mV at {rated['regulator_corner']}, the least crossing")
        path = options.root / "allowance.csv"
        write_records(path, records(corners, allowances, worsts, rated))
        print(f"figures: {path}")
    except (MeasurementError, OSError) as error:
        print(f"clevra.allowance: {error}", file=sys.stderr)
        return 1
    except (ArithmeticError, ValueError, RuntimeWarning) as error:
        print(f"clevra.allowance: crashed with {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ============================================================================
# ruggedness.py  --  input rating into a mismatched load
# ============================================================================

import argparse
import cmath
import csv
import math
import re
import sys
import textwrap
import warnings
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from clevra import compress, fixture
from clevra.characteristics import FAST_CORNERS, TARGET_PAST, grid, replace_block, stated_rating
from clevra.model import macro_text, require_end, simulate, spiceinit
from clevra.waveform import (FREQUENCY, RESISTANCE, MeasurementError, available_power, dbm, fundamental,
                             window_peak)

# ----------------------------------------------------------------------------
# Loads, staircase and limits
# ----------------------------------------------------------------------------

ROOT    = Path(__file__).resolve().parent.parent
DECK    = ROOT / "benches" / "ruggedness.sp"

CORNERS      = FAST_CORNERS
PHASES       = tuple(range(0, 360, 45))   # degrees of gamma at RFOUT
MATCHED      = 1.0                        # VSWR of the 50 ohm load, one run a corner
VSWRS        = (1.2, 1.5, 2.0)            # run in this order, each estimated from those below
TARGET_VSWR  = 2.0                        # held at every phase at the 1-dB drive
DESIGN_PEAK  = compress.VCE_LIMIT         # V, collector-emitter
SIMULTANEOUS = 2                          # ngspice runs at once

# The deck's staircase, on compress's grid of -13.5 + 0.5 k dBm
GRID_START   = -13.5                      # dBm
GRID_STEP    = 0.5                        # dB
STEPS        = 6                          # a run
BELOW        = 3                          # steps of a first run at or below its estimate
RUN_END      = 5.8e-9                     # s, as the deck's tran
FURTHER_RUNS = 3                          # most runs after the first that a staircase may take

# Checks of each step and of the 50 ohm row
STEP_ERROR   = 0.02                       # dB, input of a step from its grid value
GAMMA_ERROR  = 0.01                       # magnitude
ANGLE_ERROR  = 1.0                        # degrees
MATCH_ERROR  = 0.1                        # dB, 50 ohm row against compress's input rating

# Collectors by stage, each against its own emitter port, with their record fields
STAGES  = {1: "vce1", 2: "vce2", 3: "vce"}
PEAKS   = {1: "vce1_peak_v", 2: "vce2_peak_v", 3: "vce_peak_v"}

VECTORS = ("src", "out", "iout", *STAGES.values())
FIELDS  = ("corner", "vswr", "phase_deg", "run", "grid_step", "pin_dbm", "gamma_mag", "gamma_deg",
           *PEAKS.values(), "status")
NUMBERS = ("pin_dbm", "gamma_mag", "gamma_deg", *PEAKS.values())


# ----------------------------------------------------------------------------
# Load
# ----------------------------------------------------------------------------

def magnitude(vswr):
    return (vswr - 1) / (vswr + 1)


def line_end(vswr):
    """The deck's termination, whose reflection the line rotates to the phase."""
    return RESISTANCE * vswr


def nominal_gamma(phase, vswr=TARGET_VSWR):
    return magnitude(vswr) * cmath.exp(1j * math.radians(phase))


def impedance(gamma):
    return RESISTANCE * (1 + gamma) / (1 - gamma)


def reflection(impedance_value):
    return (impedance_value - RESISTANCE) / (impedance_value + RESISTANCE)


def angle_difference(first, second):
    return (first - second + 180) % 360 - 180


def check_load(gamma, phase, vswr, where):
    expected = nominal_gamma(phase, vswr)
    angle = math.degrees(cmath.phase(gamma))
    wrong = abs(abs(gamma) - abs(expected)) > GAMMA_ERROR
    # A matched load has no angle to check.
    if vswr > MATCHED:
        wrong = wrong or abs(angle_difference(angle, phase)) > ANGLE_ERROR
    if wrong:
        raise MeasurementError(f"RFOUT sees gamma {abs(gamma):.4f} at {angle:.1f} degrees {where}, "
                               f"not {abs(expected):.4f} at {phase} degrees")


# ----------------------------------------------------------------------------
# Staircase
# ----------------------------------------------------------------------------

def grid_input(index):
    return GRID_START + GRID_STEP * index


def first_step(estimate):
    """Grid index of a first run's lowest step, BELOW steps at or under the estimate."""
    return math.floor((estimate - GRID_START) / GRID_STEP + 1e-9) - (BELOW - 1)


def measure_staircase(table, first, phase, vswr, run_end=RUN_END):
    """Input, load and collector peaks of each step of one run, whose lowest step is grid index first."""
    time = table.require_scale("time")
    require_end(time, run_end, "run")
    signals = {name: table.vector(name) for name in VECTORS}

    found = compress.find_steps(time, signals["src"])
    if len(found) != STEPS:
        raise MeasurementError(f"src holds {len(found)} constant-amplitude steps, not the deck's {STEPS}")

    steps = []
    for offset, (start, cycles) in enumerate(found):
        stop = start + cycles / FREQUENCY
        where = f"in the step at {start * 1e9:.3f} ns"
        pin = dbm(available_power(abs(fundamental(time, signals["src"], start, cycles))))
        if abs(pin - grid_input(first + offset)) > STEP_ERROR:
            raise MeasurementError(f"the step at {start * 1e9:.3f} ns is driven at {pin:.3f} dBm, "
                                   f"not at {grid_input(first + offset):.2f} dBm of the grid")
        current = fundamental(time, signals["iout"], start, cycles)
        if abs(current) <= 0:
            raise MeasurementError(f"iout carries no 27 GHz tone {where}")
        gamma = reflection(fundamental(time, signals["out"], start, cycles) / current)
        check_load(gamma, phase, vswr, where)
        step = {"grid_step": first + offset, "pin_dbm": pin, "gamma_mag": abs(gamma),
                "gamma_deg": math.degrees(cmath.phase(gamma)) % 360}
        for stage, name in STAGES.items():
            step[PEAKS[stage]] = window_peak(time, signals[name], start, stop)
        steps.append(step)
    return steps


def first_crossing(steps):
    """The first collector at DESIGN_PEAK on a staircase, as its input and stage, or the side, -1 below
    or +1 above the staircase, on which the crossing lies."""
    ordered = sorted(steps, key=lambda step: step["grid_step"])
    pin = np.array([step["pin_dbm"] for step in ordered])
    if np.any(np.diff(pin) <= 0):
        raise MeasurementError("the staircase's inputs do not rise with its grid steps")
    if any(ordered[0][name] >= DESIGN_PEAK for name in PEAKS.values()):
        return {"side": -1}
    first = compress.first_collector(ordered, PEAKS)
    if first is None:
        return {"side": 1}
    stage, pin_dbm = first
    return {"side": 0, "pin_dbm": pin_dbm, "stage": stage}


def describe(corner, vswr, phase):
    if vswr == MATCHED:
        return f"{corner} into 50 ohm"
    return f"{corner} at VSWR {vswr:g}, {phase} degrees"


def crossing_of(steps, corner, vswr, phase):
    """Input and stage of the first collector at DESIGN_PEAK, which the staircase must bracket."""
    if not steps:
        raise MeasurementError(f"{describe(corner, vswr, phase)} has no step")
    found = first_crossing(steps)
    low, high = min(step["pin_dbm"] for step in steps), max(step["pin_dbm"] for step in steps)
    if found["side"] < 0:
        raise MeasurementError(f"{describe(corner, vswr, phase)} has a collector above {DESIGN_PEAK:g} V "
                               f"already at its lowest step, {low:.2f} dBm, so its crossing is not bracketed")
    if found["side"] > 0:
        raise MeasurementError(f"{describe(corner, vswr, phase)} has no collector at {DESIGN_PEAK:g} V up to "
                               f"{high:.2f} dBm, so its crossing is not bracketed")
    return found["pin_dbm"], found["stage"]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def compress_folder(root, corner):
    return root / corner / "compress" / "spec" / "compress" / corner


def compress_figures(root, corners=CORNERS):
    """Each corner's 1-dB input and first collector at DESIGN_PEAK into 50 ohm, from its compress run."""
    figures = {}
    for corner in corners:
        found = compress.measure(compress_folder(root, corner))
        if found["vce_limit_found"] != 1:
            raise MeasurementError(f"compress at {corner} has no collector at {DESIGN_PEAK:g} V up to "
                                   f"{found['pin_top_dbm']:.2f} dBm, so no staircase can be placed")
        figures[corner] = found
    return figures


def compress_rating(figures):
    """The compress runs' input rating, the least first collector input over the corners, and its corner."""
    corner = min(figures, key=lambda name: figures[name]["pin_vce_limit_dbm"])
    return figures[corner]["pin_vce_limit_dbm"], corner


def kit_header(folder):
    """The corner's model, option and parameter lines from a compress run's deck."""
    path = folder / "run.sp"
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MeasurementError(f"{path} is missing") from None
    cells = (folder / "cells.spice").resolve()
    if ".include cells.spice" not in lines or not cells.is_file():
        raise MeasurementError(f"{path} does not include the cells.spice of its folder")
    header = lines[:lines.index(".include cells.spice")]
    for start in (".lib ", ".temp ", ".param vdd="):
        if not any(line.startswith(start) for line in header):
            raise MeasurementError(f"{path} has no '{start.strip()}' line before its cells")
    return header + [f".include {cells}"]


def set_parameter(text, name, value, deck):
    pattern = re.compile(rf"^\.param {name}\s*=.*$", re.MULTILINE)
    if len(pattern.findall(text)) != 1:
        raise MeasurementError(f"{deck} must set .param {name} on one line of its own")
    return pattern.sub(f".param {name} = {value}", text)


def write_run(folder, header, deck, parameters):
    """A bench deck on a compress run's kit header and extracted core, with its parameters set, as
    folder/run.sp."""
    text = deck.read_text()
    pa, tile = ".include ../spice/clevra_pa.sp", ".include fixture.sp"
    if pa not in text or tile not in text:
        raise MeasurementError(f"{deck} no longer includes the macro and the fixture as expected")
    text = fixture.bench_includes(text.replace(pa, "\n".join(header + [macro_text()])))
    for name, value in parameters.items():
        text = set_parameter(text, name, value, deck)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / "run.sp").write_text(text)


def write_deck(folder, header, first, phase, vswr, deck=DECK):
    write_run(folder, header, deck, {"first_dbm": f"{grid_input(first):g}", "phase": f"{phase}", "vswr": f"{vswr:g}"})


def run_folder(root, corner, vswr, phase, run):
    folder = root / corner / f"vswr_{vswr:g}"
    if vswr != MATCHED:
        folder = folder / f"phase_{phase:03d}"
    return folder / f"run_{run}"


def run_staircase(folder, corner, header, first, phase, vswr, deck=DECK):
    what = f"ruggedness run of {describe(corner, vswr, phase)} from {grid_input(first):g} dBm"
    write_deck(folder, header, first, phase, vswr, deck)
    table = simulate(folder, what)
    try:
        # Warnings are errors here too, so that a broken record cannot pass with a NaN.
        with warnings.catch_warnings(), np.errstate(all="raise", under="ignore"):
            warnings.simplefilter("error")
            return measure_staircase(table, first, phase, vswr)
    except MeasurementError as error:
        raise MeasurementError(f"{folder / 'run.dat'}: {error}") from None
    except (ArithmeticError, ValueError, RuntimeWarning) as error:
        raise MeasurementError(f"{folder / 'run.dat'}: the {what} crashed with {type(error).__name__}: "
                               f"{error}") from None


def bracket(root, corner, header, estimate, phase, vswr, runner=None):
    """Staircase runs from the estimate on until they bracket the first collector at DESIGN_PEAK, with
    their step records, the crossing and the number of runs."""
    runner = runner or run_staircase
    steps, first = [], first_step(estimate)
    for run in range(1, FURTHER_RUNS + 2):
        folder = run_folder(root, corner, vswr, phase, run)
        found = runner(folder, corner, header, first, phase, vswr)
        steps += [dict(step, corner=corner, vswr=vswr, phase_deg=phase, run=run, status="measured")
                  for step in found]
        side = first_crossing(steps)["side"]
        if side == 0:
            return steps, crossing_of(steps, corner, vswr, phase), run

        # Next steps on the grid, below the lowest or above the highest so far
        indices = [step["grid_step"] for step in steps]
        first = min(indices) - STEPS if side < 0 else max(indices) + 1
    span = f"{min(step['pin_dbm'] for step in steps):.2f} to {max(step['pin_dbm'] for step in steps):.2f} dBm"
    raise MeasurementError(f"{describe(corner, vswr, phase)} ({run_folder(root, corner, vswr, phase, 1).parent}) "
                           f"does not bracket a collector at {DESIGN_PEAK:g} V from {span} in {run} runs")


def estimate(known, vswr):
    """A crossing extrapolated, linear in gamma, from the two nearest known (gamma, input) pairs."""
    if len(known) == 1:
        return known[0][1]
    (lower_gamma, lower), (upper_gamma, upper) = known[-2:]
    return upper + (upper - lower) * (magnitude(vswr) - upper_gamma) / (upper_gamma - lower_gamma)


def failed(corner, vswr, phase, reason):
    return {"corner": corner, "vswr": vswr, "phase_deg": phase, "status": " ".join(str(reason).split())}


def report(corner, vswr, phase, crossing, runs):
    print(f"{describe(corner, vswr, phase)}: {DESIGN_PEAK:g} V on C{crossing[1]} at {crossing[0]:.2f} dBm "
          f"({runs} {'run' if runs == 1 else 'runs'})", flush=True)


def matched_task(root, corner, header, start, runner=None):
    try:
        steps, crossing, runs = bracket(root, corner, header, start, 0, MATCHED, runner)
    except MeasurementError as error:
        return [failed(corner, MATCHED, 0, error)]
    report(corner, MATCHED, 0, crossing, runs)
    return steps


def phase_task(root, corner, header, start, phase, vswrs=VSWRS, runner=None):
    """Every VSWR of one corner and phase, smallest first, each placed from the crossings below it."""
    records, known = [], [(0.0, start)]
    for vswr in vswrs:
        try:
            steps, crossing, runs = bracket(root, corner, header, estimate(known, vswr), phase, vswr, runner)
        except MeasurementError as error:
            records.append(failed(corner, vswr, phase, error))
            records += [failed(corner, later, phase, f"not run, as VSWR {vswr:g} failed")
                        for later in vswrs if later > vswr]
            break
        report(corner, vswr, phase, crossing, runs)
        records += steps
        known.append((magnitude(vswr), crossing[0]))
    return records


def sweep(root, figures, headers, corners=CORNERS, phases=PHASES, vswrs=VSWRS, simultaneous=SIMULTANEOUS,
          runner=None):
    """Step records of the 50 ohm load and every VSWR and phase, at each corner."""
    with ThreadPoolExecutor(max_workers=simultaneous) as pool:
        futures = [pool.submit(matched_task, root, corner, headers[corner],
                               figures[corner]["pin_vce_limit_dbm"], runner) for corner in corners]
        futures += [pool.submit(phase_task, root, corner, headers[corner], figures[corner]["pin_vce_limit_dbm"],
                                phase, vswrs, runner) for corner in corners for phase in phases]
        return [record for future in futures for record in future.result()]


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def write_records(path, records):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, FIELDS)
        writer.writeheader()
        for record in records:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in record.items()})


def read_records(path):
    """Records as write_records leaves them, with their numbers back as numbers."""
    try:
        with open(path, newline="") as stream:
            reader = csv.DictReader(stream)
            if tuple(reader.fieldnames or ()) != FIELDS:
                raise MeasurementError(f"{path} does not start with the header {','.join(FIELDS)}")
            rows = list(reader)
    except FileNotFoundError:
        raise MeasurementError(f"{path} is missing") from None
    if not rows:
        raise MeasurementError(f"{path} holds no step")

    records = []
    for number, row in enumerate(rows, 2):
        if None in row or None in row.values():
            raise MeasurementError(f"{path} line {number} does not have one field a column")
        record = {"corner": row["corner"], "status": row["status"]}
        try:
            record["vswr"] = float(row["vswr"])
            record["phase_deg"] = int(row["phase_deg"])
            if row["status"] == "measured":
                record.update(run=int(row["run"]), grid_step=int(row["grid_step"]))
                record.update({name: float(row[name]) for name in NUMBERS})
        except ValueError:
            raise MeasurementError(f"{path} line {number} is not a whole record") from None
        if not record["vswr"] >= MATCHED:
            raise MeasurementError(f"{path} line {number} has no VSWR of 1 or above")
        if any(not math.isfinite(value) for value in record.values() if isinstance(value, float)):
            raise MeasurementError(f"{path} line {number} holds NaN or infinity")
        records.append(record)
    return records


def loads(corners=CORNERS, phases=PHASES, vswrs=VSWRS):
    """Every (corner, VSWR, phase) of the sweep, the 50 ohm load at phase 0."""
    keys = [(corner, MATCHED, 0) for corner in corners]
    return keys + [(corner, vswr, phase) for vswr in vswrs for corner in corners for phase in phases]


def crossings(records, corners=CORNERS, phases=PHASES, vswrs=VSWRS):
    """The first collector at DESIGN_PEAK of every load, as (input, stage), from the step records."""
    swept, staircases = loads(corners, phases, vswrs), {}
    for record in records:
        key = (record["corner"], record["vswr"], record["phase_deg"])
        if key not in swept:
            raise MeasurementError(f"the records hold {describe(*key)}, which is not in the sweep")
        if record["status"] != "measured":
            raise MeasurementError(f"{describe(*key)} was not measured: {record['status']}")
        steps = staircases.setdefault(key, [])
        if any(step["grid_step"] == record["grid_step"] for step in steps):
            raise MeasurementError(f"{describe(*key)} has two steps at {grid_input(record['grid_step']):g} dBm")
        steps.append(record)
    missing = [key for key in swept if key not in staircases]
    if missing:
        raise MeasurementError(f"the records hold no step of {describe(*missing[0])}"
                               + (f" or of {len(missing) - 1} more loads" if len(missing) > 1 else ""))
    return {key: crossing_of(staircases[key], *key) for key in swept}


def failures(records):
    return [record for record in records if record["status"] != "measured"]


# ----------------------------------------------------------------------------
# Rating
# ----------------------------------------------------------------------------

def least(found, vswr):
    """The least crossing of one VSWR over its corners and phases, the first of equals."""
    keys = [key for key in found if key[1] == vswr]
    if not keys:
        raise MeasurementError(f"no load of VSWR {vswr:g} was measured")
    key = min(keys, key=lambda name: found[name][0])
    return {"vswr": vswr, "pin_dbm": found[key][0], "stage": found[key][1], "corner": key[0], "phase_deg": key[2]}


def ratings(found, vswrs=(MATCHED, *VSWRS)):
    return [least(found, vswr) for vswr in vswrs]


def check_matched(row, rating):
    """The 50 ohm row against the compress runs' crossing."""
    difference = row["pin_dbm"] - rating
    if abs(difference) > MATCH_ERROR:
        raise MeasurementError(f"the 50 ohm row, {row['pin_dbm']:.2f} dBm, differs from the compress runs' "
                               f"crossing, {rating:.2f} dBm, by {difference:+.2f} dB, more than "
                               f"{MATCH_ERROR:g} dB")
    return difference


def targets(rows, one_db):
    """Whether the target VSWR holds at every phase at each 1-dB input, and the 50 ohm rating lies
    TARGET_PAST above each."""
    by_vswr = {row["vswr"]: row for row in rows}
    return {
        "load":  all(by_vswr[TARGET_VSWR]["pin_dbm"] >= value for value in one_db.values()),
        "input": all(by_vswr[MATCHED]["pin_dbm"] >= value + TARGET_PAST for value in one_db.values()),
    }


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def ohms(value):
    reactance = round(value.imag, 1) + 0.0
    return f"{value.real:.1f} {'-' if reactance < 0 else '+'} j{abs(reactance):.1f}"


def distances(value, one_db):
    return " and ".join(f"{abs(value - pin):.2f} dB {'above' if value >= pin else 'below'} the 1-dB input of "
                        f"{corner}" for corner, pin in one_db.items())


def rating_table(rows, one_db, compress_input):
    """One row a VSWR, with the load that sets its rating, and the design targets."""
    lines = []
    for row in rows:
        phase = "" if row["vswr"] == MATCHED else f"{row['phase_deg']}"
        # The 50 ohm rating is that of the lower of this run's crossing and compress's.
        crossing = min(row["pin_dbm"], compress_input) if row["vswr"] == MATCHED else row["pin_dbm"]
        lines.append([f"{row['vswr']:g}:1", f"{magnitude(row['vswr']):.3f}", f"{stated_rating(crossing):.1f}",
                      f"{row['pin_dbm']:.2f}", row["corner"], phase, f"{row['stage']}",
                      *(f"{row['pin_dbm'] - pin:+.2f}" for pin in one_db.values())])
    headings = ["VSWR", "Gamma", "Rating (dBm)", "Crossing (dBm)", "Corner", "Phase (deg)", "Stage"]
    headings += [f"Past {corner} 1 dB (dB)" for corner in one_db]

    by_vswr = {row["vswr"]: row for row in rows}
    met = targets(rows, one_db)
    drive = " and ".join(f"{pin:.2f} dBm at {corner}" for corner, pin in one_db.items())
    matched, target = by_vswr[MATCHED]["pin_dbm"], by_vswr[TARGET_VSWR]["pin_dbm"]
    text = (f"The 1-dB inputs into 50 ohm are {drive}. The 50 ohm row, {matched:.2f} dBm, lies "
            f"{abs(matched - compress_input):.2f} dB from the compress runs' crossing of "
            f"{compress_input:.2f} dBm. The {TARGET_VSWR:g}:1 input lies {distances(target, one_db)}, so the "
            f"design target of {TARGET_VSWR:g}:1 VSWR at every phase at the fast corners' 1-dB drive is "
            f"{'met' if met['load'] else 'missed'}. The 50 ohm input lies {distances(matched, one_db)}, so the "
            f"design target of {TARGET_PAST:g} dB above each fast corner's 1-dB input is "
            f"{'met' if met['input'] else 'missed'}.")
    return f"{grid(headings, lines)}\n\n{textwrap.fill(text, 76)}"


def phase_table(found, vswr=TARGET_VSWR, corners=CORNERS, phases=PHASES):
    """One row a phase of one VSWR, with each corner's crossing and its stage."""
    lines = []
    for phase in phases:
        line = [f"{phase}", ohms(impedance(nominal_gamma(phase, vswr)))]
        for corner in corners:
            pin, stage = found[(corner, vswr, phase)]
            line += [f"{pin:.2f}", f"{stage}"]
        lines.append(line)
    headings = ["Phase (deg)", "Load (ohm)"]
    for corner in corners:
        headings += [f"{corner} input (dBm)", f"{corner} stage"]
    row = least({key: value for key, value in found.items() if key[0] in corners and key[2] in phases}, vswr)
    text = (f"The least input at {vswr:g}:1 is {row['pin_dbm']:.2f} dBm, where collector C{row['stage']} "
            f"reaches {DESIGN_PEAK:g} V at {row['corner']} and {row['phase_deg']} degrees.")
    return f"{grid(headings, lines)}\n\n{textwrap.fill(text, 76)}"


def printed_table(found):
    lines = [[f"{vswr:g}", corner, "" if vswr == MATCHED else f"{phase}",
              ohms(impedance(nominal_gamma(phase, vswr))), f"{pin:.2f}", f"{stage}"]
             for (corner, vswr, phase), (pin, stage) in found.items()]
    return grid(["VSWR", "Corner", "Phase (deg)", "Load (ohm)", "Input (dBm)", "Stage"], lines)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="clevra.ruggedness")
    parser.add_argument("root", type=Path, help="records folder that holds CORNER/compress of each corner")
    parser.add_argument("--datasheet", type=Path, help="RST datasheet whose ruggedness blocks are rewritten")
    parser.add_argument("--run", default="make ruggedness", help="name of the run, for the datasheet")
    parser.add_argument("--jobs", type=int, default=SIMULTANEOUS, help="ngspice runs at once")
    parser.add_argument("--from-records", action="store_true",
                        help="write the tables from the records file of a finished run, with no staircase")
    options = parser.parse_args(arguments)
    if options.jobs < 1:
        parser.error(f"--jobs must be at least 1, not {options.jobs}")
    try:
        # Compress runs
        figures = compress_figures(options.root)
        headers = {corner: kit_header(compress_folder(options.root, corner)) for corner in CORNERS}
        one_db = {corner: figures[corner]["pin1db_dbm"] for corner in CORNERS}
        compress_input, setter = compress_rating(figures)
        for corner, found in figures.items():
            print(f"compress at {corner}: 1-dB input {found['pin1db_dbm']:.2f} dBm, {DESIGN_PEAK:g} V on "
                  f"C{found['vce_limit_stage']:g} at {found['pin_vce_limit_dbm']:.2f} dBm", flush=True)
        print(f"compress crossing: {compress_input:.2f} dBm ({setter})", flush=True)

        # Staircases, and the tables from the records file as it is kept
        path = options.root / "ruggedness.csv"
        if not options.from_records:
            write_records(path, sweep(options.root, figures, headers, simultaneous=options.jobs))
        records = read_records(path)
        broken = failures(records)
        for record in broken:
            print(f"{describe(record['corner'], record['vswr'], record['phase_deg'])}: {record['status']}")
        if broken:
            raise MeasurementError(f"{len(broken)} of {len(loads())} loads were not measured")
        found = crossings(records)
        rows = ratings(found)
        print(printed_table(found))
        print(rating_table(rows, one_db, compress_input))

        # 50 ohm row against compress, then the design targets
        print(f"50 ohm row {rows[0]['pin_dbm']:.2f} dBm, compress crossing {compress_input:.2f} dBm")
        check_matched(rows[0], compress_input)
        met = targets(rows, one_db)
        print(f"target {TARGET_VSWR:g}:1 at every phase at each 1-dB input: {'met' if met['load'] else 'missed'}")
        print(f"target 50 ohm rating {TARGET_PAST:g} dB above each 1-dB input: {'met' if met['input'] else 'missed'}")

        if options.datasheet:
            text = options.datasheet.read_text()
            blocks = {"ruggedness": phase_table(found), "ruggedness rating": rating_table(rows, one_db, compress_input)}
            for name, body in blocks.items():
                text = replace_block(text, name, body, options.run, writer="clevra/ruggedness.py",
                                     command="make ruggedness")
            options.datasheet.write_text(text)
    except (MeasurementError, OSError) as error:
        print(f"clevra.ruggedness: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

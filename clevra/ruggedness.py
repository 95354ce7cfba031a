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

from clevra import compress, enable, fixture
from clevra.characteristics import (ENABLE_RUNS, ENABLE_SEEDED, FAST_CORNERS, GRID_OHMS, RATING_STEP, SEEDS,
                                    STEP_ERROR_MV, TARGET_PAST, THERMAL_LAG_MV, allowance, grid, replace_block,
                                    stated_rating)
from clevra.model import MACRO, macro_text, require_end, run_ngspice, simulate, spiceinit
from clevra.wakeup import assert_edge
from clevra.waveform import (FREQUENCY, RESISTANCE, MeasurementError, available_power, dbm, fundamental,
                             read_table, whole_cycles, window_mean, window_peak)

# ----------------------------------------------------------------------------
# Loads, staircase and limits
# ----------------------------------------------------------------------------

ROOT        = Path(__file__).resolve().parent.parent
DECK        = ROOT / "benches" / "ruggedness.sp"
ENABLE_DECK = ROOT / "benches" / "enable.sp"

CORNERS      = FAST_CORNERS
PHASES       = tuple(range(0, 360, 45))   # degrees of gamma at RFOUT
MATCHED      = 1.0                        # VSWR of the 50 ohm load, one run a corner
VSWRS        = (1.2, 1.5, 2.0)            # run in this order, each estimated from those below
TARGET_VSWR  = 2.0                        # held at every phase at the 1-dB drive
DESIGN_PEAK  = compress.VCE_LIMIT         # V, collector-emitter
SIMULTANEOUS = 2                          # ngspice runs at once

# Each VSWR's worst step of the sweep is refined at its corner, nominal, by these offsets either side in
# turn, keeping the worse of the three each time, so that its worst phase is known to the last of them.
# The mode changes run at the refined phase and, on the seeds nearest the limit, the last offset either
# side, because their worst phase can lie that far off the staircase's (design review AR40).
REFINEMENT   = (22.5, 11.25)              # degrees
SIDE_STEP    = REFINEMENT[-1]             # degrees either side of the refined phase, run in the mode changes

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

VECTORS = ("src", "out", "iout", *STAGES.values(), "isup")
FIELDS  = ("corner", "vswr", "phase_deg", "seed", "run", "grid_step", "pin_dbm", "gamma_mag", "gamma_deg",
           *PEAKS.values(), "isup_ma", "status")
NUMBERS = ("pin_dbm", "gamma_mag", "gamma_deg", *PEAKS.values(), "isup_ma")

# The deck writes no supply current, so the macro's and its reference pins' are added to what it saves
# and writes, as compress saves them.
SUPPLY_SAVE = "save i(vicc) i(viref1) i(viref2) i(viref3)"
SUPPLY_LET  = "let isup = i(vicc) + i(viref1) + i(viref2) + i(viref3)"
WRITTEN     = "wrdata run.dat src out iout vce vce1 vce2"

# Mode changes into each VSWR, on the enable deck with its load set to the VSWR and phase. An enable run
# costs about 1.8 CPU-minutes against 22 s for a staircase, so the phases either side of the worst are run
# only on the seeds within SIDE_MV of the worst seed there, and a later drive only on the runs whose peak,
# moved there by its own slope, comes within CARRY_MV of the limit. Every seed is run at the worst phase,
# because the mode changes' lift over the staircase differs by seed: at 1.2:1, 225 degrees and -10 dBm at
# fast_cold, C3 rose 38 mV above its staircase peak on seed 2, and 17 and 20 mV on seed 1 and nominal.
MODE_CORNER = ENABLE_SEEDED       # fast_cold
MODE_DRIVES = 6                   # most drives of one row's search, the staircase rating included
SIDE_MV     = 5.0                 # mV
CARRY_MV    = 5.0                 # mV

# A run that stops on a timestep too small is run once more with gmin at RETRY_GMIN. Seed 2 at 1.2:1,
# 225 degrees and -10.8 dBm stopped 2.9 ns after the PD command with the kit's 1e-12 S and ran with 1e-11 S.
STALL       = "Timestep too small"
RETRY_GMIN  = 1e-11               # S
# A staircase at fast_hot into 1.5:1 at 180 degrees from -6.5 dBm stopped at 4.88 ns on a core HBT with the
# raised gmin too, and ran through with the enable bench's 1 Gohm from every node to ground (commit 43a10bb).
RETRY_SHUNT = 1e9                 # ohm, a staircase's retry only
STAIRCASE_TRAN = "tran 1p 5.80n\n"  # the staircase deck's transient, which a retry precedes with its gmin

MODE_PEAKS  = {run: f"{prefix}_peak_v" for run, prefix in enable.RUNS.items()}
MODE_FIELDS = ("corner", "vswr", "phase_deg", "seed", "drive_dbm", "pin_dbm", "gamma_mag", "gamma_deg",
               *MODE_PEAKS.values(), "enable_peak_v", "enable_peak_stage", "enable_peak_run", "gmin_s", "status")
MODE_NUMBERS = ("drive_dbm", "pin_dbm", "gamma_mag", "gamma_deg", *MODE_PEAKS.values(), "enable_peak_v")

# The enable deck's line that a stalled run's retry adds its gmin to
SHUNT_OPTION = "option rshunt=1e9\n"

# Each mismatched row's rating across the mode changes, as make sigma reads it
RATING_FIELDS = ("vswr", "rating_dbm", "phase_deg", "staircase_phase_deg", "corner", "seed", "stage", "set_by",
                 "peak_v", "allowance_mv", "limit_v", "seeds", "corners", "source")
RATINGS       = "ratings.csv"

# The macro's own collectors, supply and seeds, which configure() sets for clevra_pc, whose output
# array B is stage 4, and its own allowance's step error and thermal lag (mV) where one is given
MACRO_NAME = "pa"
OWN_PARTS  = None
ALL_SEEDS  = SEEDS
ALL_VSWRS  = VSWRS


# ----------------------------------------------------------------------------
# Load
# ----------------------------------------------------------------------------

def configure(macro="pa", seeds=None, parts=None, corners=None, vswrs=None):
    """Set the collectors, the supply current and the seeds of the macro's runs, the allowance's step
    error and thermal lag (mV) where they are measured for it, and the corners and VSWRs where a run is
    limited to some of them."""
    global MACRO_NAME, STAGES, PEAKS, VECTORS, FIELDS, NUMBERS, SUPPLY_SAVE, SUPPLY_LET, SEEDS, OWN_PARTS
    global CORNERS, VSWRS
    if macro not in ("pa", "pc"):
        raise MeasurementError(f"the macro must be pa or pc, not '{macro}'")
    corners = FAST_CORNERS if corners is None else tuple(corners)
    vswrs = ALL_VSWRS if vswrs is None else tuple(vswrs)
    if not corners or any(corner not in FAST_CORNERS for corner in corners):
        raise MeasurementError(f"the corners must be among {', '.join(FAST_CORNERS)}, not '{', '.join(corners)}'")
    if not vswrs or any(vswr not in ALL_VSWRS for vswr in vswrs):
        raise MeasurementError(f"the VSWRs must be among {', '.join(f'{vswr:g}' for vswr in ALL_VSWRS)}, not "
                               f"'{', '.join(f'{vswr:g}' for vswr in vswrs)}'")
    corners = tuple(corner for corner in FAST_CORNERS if corner in corners)
    vswrs = tuple(vswr for vswr in ALL_VSWRS if vswr in vswrs)
    seeds = tuple(ALL_SEEDS if seeds is None else seeds)
    if seeds and MODE_CORNER not in corners:
        raise MeasurementError(f"the seeds run at {MODE_CORNER}, which the corners must hold")
    CORNERS, VSWRS = corners, vswrs
    MACRO_NAME = macro
    STAGES = {1: "vce1", 2: "vce2", 3: "vce"} | ({4: "vceb"} if macro == "pc" else {})
    PEAKS = {stage: f"{name}_peak_v" for stage, name in STAGES.items()}
    VECTORS = ("src", "out", "iout", *STAGES.values(), "isup")
    FIELDS = ("corner", "vswr", "phase_deg", "seed", "run", "grid_step", "pin_dbm", "gamma_mag", "gamma_deg",
              *PEAKS.values(), "isup_ma", "status")
    NUMBERS = ("pin_dbm", "gamma_mag", "gamma_deg", *PEAKS.values(), "isup_ma")
    pins = (1, 2, 3, 4) if macro == "pc" else (1, 2, 3)
    SUPPLY_SAVE = "save i(vicc) " + " ".join(f"i(viref{pin})" for pin in pins)
    SUPPLY_LET = "let isup = i(vicc) + " + " + ".join(f"i(viref{pin})" for pin in pins)
    SEEDS = seeds
    OWN_PARTS = parts


def limited():
    """Whether the run leaves out a corner or a VSWR, so that its tables are no rating."""
    return CORNERS != FAST_CORNERS or VSWRS != ALL_VSWRS


def own_allowance(path):
    """The worst step error and thermal lag (mV) of a make allowance record."""
    try:
        with open(path, newline="") as stream:
            rows = list(csv.DictReader(stream))
    except FileNotFoundError:
        raise MeasurementError(f"{path} is missing, so the macro has no allowance of its own") from None
    found = {}
    for name in ("step_error_mv", "thermal_lag_mv"):
        values = [row["value"] for row in rows if row.get("figure") == f"worst_{name}"]
        if len(values) != 1:
            raise MeasurementError(f"{path} holds worst_{name} {len(values)} times, not once")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise MeasurementError(f"{path} gives worst_{name} as '{values[0]}', not a number") from None
        if not np.isfinite(found[name]):
            raise MeasurementError(f"{path} gives worst_{name} as {values[0]}")
    return found


def row_part(found):
    """The allowance of a row's run: clevra_pa's carried figures, or the macro's own where configured."""
    if OWN_PARTS is None:
        return allowance(found)
    slope = found["vce_limit_slope_mv_db"]
    if not slope > 0:
        raise MeasurementError(f"the first collector's peak rises by {slope:g} mV/dB at the crossing, so the "
                               f"allowance cannot be turned into dB")
    rise = found["isup_limit_ma"] - found["isup_ss_ma"]
    step, lag = (max(OWN_PARTS[name], 0.0) for name in ("step_error_mv", "thermal_lag_mv"))
    regulator = GRID_OHMS * max(rise, 0.0)
    total = step + lag + regulator
    return {"step_mv": step, "lag_mv": lag, "regulator_mv": regulator, "rise_ma": rise, "total_mv": total,
            "slope_mv_db": slope, "db": total / slope}


def magnitude(vswr):
    return (vswr - 1) / (vswr + 1)


def phase_text(phase):
    """A phase (degrees) as the deck, the folders and the tables give it: 225, 236.25."""
    return f"{phase:g}"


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
                               f"not {abs(expected):.4f} at {phase_text(phase)} degrees")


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
        step["isup_ma"] = window_mean(time, signals["isup"], start, stop) * 1e3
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


def describe(corner, vswr, phase, seed=None):
    where = f"{corner} into 50 ohm" if vswr == MATCHED else f"{corner} at VSWR {vswr:g}, {phase_text(phase)} degrees"
    return where if seed is None else f"{where}, seed {seed}"


def crossing_of(steps, corner, vswr, phase, seed=None):
    """Input and stage of the first collector at DESIGN_PEAK, which the staircase must bracket."""
    where = describe(corner, vswr, phase, seed)
    if not steps:
        raise MeasurementError(f"{where} has no step")
    found = first_crossing(steps)
    low, high = min(step["pin_dbm"] for step in steps), max(step["pin_dbm"] for step in steps)
    if found["side"] < 0:
        raise MeasurementError(f"{where} has a collector above {DESIGN_PEAK:g} V already at its lowest step, "
                               f"{low:.2f} dBm, so its crossing is not bracketed")
    if found["side"] > 0:
        raise MeasurementError(f"{where} has no collector at {DESIGN_PEAK:g} V up to {high:.2f} dBm, so its "
                               f"crossing is not bracketed")
    return found["pin_dbm"], found["stage"]


def staircase_limit(steps, crossing, quiescent):
    """The allowance's figures of a staircase's crossing: the slope of the crossing collector's peak
    there, and the supply current there and at small signal (quiescent, from the compress run)."""
    ordered = sorted(steps, key=lambda step: step["grid_step"])
    pin, stage = crossing
    return {"vce_limit_slope_mv_db": compress.limit_slope(ordered, PEAKS[stage]),
            "isup_limit_ma": compress.at_input(ordered, pin, ["isup_ma"])["isup_ma"], "isup_ss_ma": quiescent}


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def compress_folder(root, corner, seed=None):
    """A run of the Makefile's signoff sim of compress, named by signoff as the corner or
    CORNER_sample_SEED."""
    return root / "compress" / "spec" / "compress" / (corner if seed is None else f"{corner}_sample_{seed}")


def compress_figures(root, corners=None, seeds=None):
    """Each corner's and seed's 1-dB input and first collector at DESIGN_PEAK into 50 ohm, from its
    compress run, by (corner, seed), seed None for the nominal run."""
    figures = {}
    for corner in CORNERS if corners is None else corners:
        for seed in (None, *(SEEDS if seeds is None else seeds)):
            folder = compress_folder(root, corner, seed)
            header = kit_header(folder, seed)
            if combined(header) != (MACRO_NAME == "pc"):
                raise MeasurementError(f"{folder} is no compress run of clevra_{MACRO_NAME}")
            found = fixture.check(folder / "run.log", header_supply(header)) | compress.measure(folder)
            if found["vce_limit_found"] != 1:
                raise MeasurementError(f"compress at {run_name(corner, seed)} has no collector at {DESIGN_PEAK:g} V "
                                       f"up to {found['pin_top_dbm']:.2f} dBm, so no staircase can be placed")
            figures[(corner, seed)] = found
    return figures


def run_name(corner, seed=None):
    return corner if seed is None else f"{corner} seed {seed}"


def compress_rating(figures):
    """The compress runs' input rating, the least first collector input over the corners, and its corner."""
    corner = min(figures, key=lambda name: figures[name]["pin_vce_limit_dbm"])
    return figures[corner]["pin_vce_limit_dbm"], corner


def kit_header(folder, seed=None):
    """The corner's model, option and parameter lines from a compress run's deck, which must draw
    mismatch with the given seed, or none for a nominal run."""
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

    # signoff draws a seed's mismatch through the kit's mismatch sections and the seed option.
    mismatch = any(line.startswith(".lib ") and line.endswith("_mismatch") for line in header)
    seeded = [int(match[1]) for match in map(re.compile(r"^\.option\b.*\bseed=(\d+)\b").match, header) if match]
    if seed is None and mismatch:
        raise MeasurementError(f"{path} loads the kit's mismatch sections, so it is no nominal run")
    if seed is not None and (not mismatch or seeded != [seed]):
        raise MeasurementError(f"{path} is no mismatch run of seed {seed}")
    return header + [f".include {cells}"]


def combined(header):
    """Whether a kit header is one of clevra_pc's runs, from its '.param combined=' line."""
    values = [line.split("=", 1)[1].strip() for line in header if re.match(r"^\.param\s+combined\s*=", line)]
    if values not in ([], ["0"], ["1"]):
        raise MeasurementError(f"the kit header sets combined as {', '.join(values)}, not once as 0 or 1")
    return values == ["1"]


def header_supply(header):
    """The corner's supply (V) of a kit header."""
    values = [line.split("=", 1)[1] for line in header if line.startswith(".param vdd=")]
    try:
        return float(values[0])
    except (IndexError, ValueError):
        raise MeasurementError("the kit header gives no supply as '.param vdd=' and a number") from None


def set_parameter(text, name, value, deck):
    pattern = re.compile(rf"^\.param {name}\s*=.*$", re.MULTILINE)
    if len(pattern.findall(text)) != 1:
        raise MeasurementError(f"{deck} must set .param {name} on one line of its own")
    return pattern.sub(f".param {name} = {value}", text)


def write_run(folder, header, deck, parameters, text=None):
    """A bench deck (or its text as given) on a compress run's kit header and extracted core, with its
    parameters set, as folder/run.sp."""
    text = deck.read_text() if text is None else text
    pa, tile = ".include ../spice/clevra_pa.sp", ".include fixture.sp"
    if pa not in text or tile not in text:
        raise MeasurementError(f"{deck} no longer includes the macro and the fixture as expected")

    # clevra_pc's header brings its own core, and clevra_pa's stays in whole for the tile's unchosen block.
    # The tile sets combined to 0, so clevra_pc's value is set again at the deck's end, as signoff sets it.
    macro = f".include {MACRO}" if combined(header) else macro_text()
    text = fixture.bench_includes(text.replace(pa, "\n".join(header + [macro])))
    if combined(header):
        end = re.compile(r"^\.end[ \t]*$", re.MULTILINE)
        if len(end.findall(text)) != 1:
            raise MeasurementError(f"{deck} must end on one '.end' line")
        text = end.sub(".param combined=1\n.end", text)
    for name, value in parameters.items():
        text = set_parameter(text, name, value, deck)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / "run.sp").write_text(text)


def with_supply(path):
    """The deck's text with the supply current saved and written."""
    text = path.read_text()
    if text.count("\ntran ") != 1 or text.count(WRITTEN) != 1:
        raise MeasurementError(f"{path} no longer holds one tran line and '{WRITTEN}'")
    text = text.replace("\ntran ", f"\n{SUPPLY_SAVE}\ntran ")
    return text.replace(WRITTEN, f"{SUPPLY_LET}\n{WRITTEN} isup")


def staircase_parameters(first, phase, vswr):
    return {"first_dbm": f"{grid_input(first):g}", "phase": phase_text(phase), "vswr": f"{vswr:g}"}


def write_deck(folder, header, first, phase, vswr, deck=DECK):
    write_run(folder, header, deck, staircase_parameters(first, phase, vswr), with_supply(deck))


def with_gmin(text, deck=DECK):
    """A staircase deck whose transient runs with gmin at RETRY_GMIN and the enable bench's RETRY_SHUNT."""
    if text.count(STAIRCASE_TRAN) != 1:
        raise MeasurementError(f"{deck} no longer holds '{STAIRCASE_TRAN.strip()}' once")
    return text.replace(STAIRCASE_TRAN, f"option gmin={RETRY_GMIN:g} rshunt={RETRY_SHUNT:g}\n{STAIRCASE_TRAN}")


def run_folder(root, corner, vswr, phase, run, seed=None):
    folder = root / corner
    if seed is not None:
        folder = folder / f"seed_{seed}"
    folder = folder / f"vswr_{vswr:g}"
    if vswr != MATCHED:
        folder = folder / f"phase_{phase_text(phase)}"
    return folder / f"run_{run}"


def run_staircase(folder, corner, header, first, phase, vswr, deck=DECK):
    what = f"ruggedness run of {describe(corner, vswr, phase)} from {grid_input(first):g} dBm"
    write_deck(folder, header, first, phase, vswr, deck)
    try:
        table = simulate(folder, what)
    except MeasurementError:
        if STALL not in (folder / "run.log").read_text(errors="replace"):
            raise
        write_run(folder, header, deck, staircase_parameters(first, phase, vswr), with_gmin(with_supply(deck), deck))
        print(f"{what}: {STALL.lower()}, run again with gmin at {RETRY_GMIN:g} S and rshunt at {RETRY_SHUNT:g} ohm",
              flush=True)
        table = simulate(folder, f"{what}, with gmin at {RETRY_GMIN:g} S and rshunt at {RETRY_SHUNT:g} ohm")
    fixture.check(folder / "run.log", header_supply(header))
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


def bracket(root, corner, header, estimate, phase, vswr, runner=None, seed=None):
    """Staircase runs from the estimate on until they bracket the first collector at DESIGN_PEAK, with
    their step records, the crossing and the number of runs."""
    runner = runner or run_staircase
    steps, first = [], first_step(estimate)
    for run in range(1, FURTHER_RUNS + 2):
        folder = run_folder(root, corner, vswr, phase, run, seed)
        found = runner(folder, corner, header, first, phase, vswr)
        steps += [dict(step, corner=corner, vswr=vswr, phase_deg=phase, seed=seed, run=run, status="measured")
                  for step in found]
        side = first_crossing(steps)["side"]
        if side == 0:
            return steps, crossing_of(steps, corner, vswr, phase, seed), run

        # Next steps on the grid, below the lowest or above the highest so far
        indices = [step["grid_step"] for step in steps]
        first = min(indices) - STEPS if side < 0 else max(indices) + 1
    span = f"{min(step['pin_dbm'] for step in steps):.2f} to {max(step['pin_dbm'] for step in steps):.2f} dBm"
    raise MeasurementError(f"{describe(corner, vswr, phase, seed)} "
                           f"({run_folder(root, corner, vswr, phase, 1, seed).parent}) does not bracket a collector "
                           f"at {DESIGN_PEAK:g} V from {span} in {run} runs")


def estimate(known, vswr):
    """A crossing extrapolated, linear in gamma, from the two nearest known (gamma, input) pairs."""
    if len(known) == 1:
        return known[0][1]
    (lower_gamma, lower), (upper_gamma, upper) = known[-2:]
    return upper + (upper - lower) * (magnitude(vswr) - upper_gamma) / (upper_gamma - lower_gamma)


def failed(corner, vswr, phase, reason, seed=None):
    return {"corner": corner, "vswr": vswr, "phase_deg": phase, "seed": seed, "status": " ".join(str(reason).split())}


def report(corner, vswr, phase, crossing, runs, seed=None):
    print(f"{describe(corner, vswr, phase, seed)}: {DESIGN_PEAK:g} V on C{crossing[1]} at {crossing[0]:.2f} dBm "
          f"({runs} {'run' if runs == 1 else 'runs'})", flush=True)


def matched_task(root, corner, header, start, runner=None):
    try:
        steps, crossing, runs = bracket(root, corner, header, start, 0, MATCHED, runner)
    except MeasurementError as error:
        return [failed(corner, MATCHED, 0, error)]
    report(corner, MATCHED, 0, crossing, runs)
    return steps


def phase_task(root, corner, header, start, phase, vswrs=None, runner=None):
    """Every VSWR of one corner and phase, smallest first, each placed from the crossings below it."""
    records, known = [], [(0.0, start)]
    vswrs = VSWRS if vswrs is None else vswrs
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


def sweep(root, figures, headers, corners=None, phases=PHASES, vswrs=None, simultaneous=SIMULTANEOUS,
          runner=None):
    """Step records of the 50 ohm load and every VSWR and phase, at each corner."""
    corners = CORNERS if corners is None else corners
    with ThreadPoolExecutor(max_workers=simultaneous) as pool:
        futures = [pool.submit(matched_task, root, corner, headers[corner],
                               figures[corner]["pin_vce_limit_dbm"], runner) for corner in corners]
        futures += [pool.submit(phase_task, root, corner, headers[corner], figures[corner]["pin_vce_limit_dbm"],
                                phase, vswrs, runner) for corner in corners for phase in phases]
        return [record for future in futures for record in future.result()]


# ----------------------------------------------------------------------------
# Refinement
# ----------------------------------------------------------------------------

def turned(phase, offset):
    """A phase turned by offset (degrees), round the circle."""
    return (phase + offset) % 360


def refinement(found, vswr, phases=PHASES):
    """One VSWR's worst phase, refined from the sweep's worst step at its corner by each offset of
    REFINEMENT either side in turn, the worse of the three kept each time (the kept one of equals): its
    corner, phase, crossing and every phase tried, or the loads that must run first."""
    row = least({key: value for key, value in found.items() if key[2] in phases}, vswr)
    corner, phase, tried = row["corner"], row["phase_deg"], [row["phase_deg"]]
    for offset in REFINEMENT:
        keys = [(corner, vswr, turned(phase, side)) for side in (-offset, offset)]
        missing = [key for key in keys if key not in found]
        if missing:
            return {"keys": missing}
        phase = min([(corner, vswr, phase)] + keys, key=lambda key: found[key][0])[2]
        tried += [key[2] for key in keys]
    return {"corner": corner, "vswr": vswr, "phase_deg": phase, "crossing": found[(corner, vswr, phase)],
            "tried": tried}


def refined(found, vswrs=None, phases=PHASES):
    """Each VSWR's refinement, by VSWR, which the crossings must hold whole, with no other load off the
    sweep's phases."""
    states, tried = {}, set()
    for vswr in VSWRS if vswrs is None else vswrs:
        state = refinement(found, vswr, phases)
        if "keys" in state:
            raise MeasurementError(f"{missing_loads(state['keys'])}, so the worst phase at VSWR {vswr:g} is not "
                                   f"refined")
        states[vswr] = state
        tried |= {(state["corner"], vswr, phase) for phase in state["tried"]}
    strays = [key for key in found if key[2] not in phases and key not in tried]
    if strays:
        raise MeasurementError(f"the records hold {describe(*strays[0])}, which is neither in the sweep nor in "
                               f"its refinement")
    return states


def nearest_start(found, key):
    """A refinement load's estimate: the crossing of the nearest phase run at its corner and VSWR."""
    corner, vswr, phase = key
    known = [other for other in found if other[:2] == (corner, vswr)]
    return found[min(known, key=lambda other: abs(angle_difference(other[2], phase)))][0]


def refined_task(root, key, header, start, runner=None):
    corner, vswr, phase = key
    try:
        steps, crossing, runs = bracket(root, corner, header, start, phase, vswr, runner)
    except MeasurementError as error:
        return [failed(corner, vswr, phase, error)]
    report(corner, vswr, phase, crossing, runs)
    return steps


def refine(root, records, headers, vswrs=None, simultaneous=SIMULTANEOUS, runner=None):
    """Step records of each VSWR's refinement about its worst step of the sweep in records, nominal, the
    VSWRs side by side, until every worst phase is refined or a load fails."""
    vswrs = VSWRS if vswrs is None else vswrs
    added = []
    with ThreadPoolExecutor(max_workers=simultaneous) as pool:
        while True:
            found = crossings(records + added)
            keys = [key for vswr in vswrs for key in refinement(found, vswr).get("keys", [])]
            if not keys:
                return added
            futures = [pool.submit(refined_task, root, key, headers[key[0]], nearest_start(found, key), runner)
                       for key in keys]
            done = [record for future in futures for record in future.result()]
            added += done
            if failures(done):
                return added


# ----------------------------------------------------------------------------
# Seeds
# ----------------------------------------------------------------------------

def neighbours(phase, step=SIDE_STEP):
    """The phase and the phases step either side of it, round the circle."""
    return [turned(phase, -step), phase, turned(phase, step)]


def seeded_loads(found, vswrs=None, seeds=None):
    """Every (corner, VSWR, phase, seed) run over the seeds: at each VSWR's worst corner and refined phase.
    The phases either side are left to the mode changes, which run them on the seeds nearest the limit."""
    keys = []
    for vswr, state in refined(found, vswrs).items():
        keys += [(state["corner"], vswr, state["phase_deg"], seed) for seed in (SEEDS if seeds is None else seeds)]
    return keys


def seeded_start(found, figures, key):
    """A seeded load's estimate: its nominal crossing, moved by the seed's own move into 50 ohm."""
    corner, vswr, phase, seed = key
    shift = figures[(corner, seed)]["pin_vce_limit_dbm"] - figures[(corner, None)]["pin_vce_limit_dbm"]
    return found[(corner, vswr, phase)][0] + shift


def seeded_task(root, key, header, start, runner=None):
    corner, vswr, phase, seed = key
    try:
        steps, crossing, runs = bracket(root, corner, header, start, phase, vswr, runner, seed)
    except MeasurementError as error:
        return [failed(corner, vswr, phase, error, seed)]
    report(corner, vswr, phase, crossing, runs, seed)
    return steps


def seeded_sweep(root, found, figures, headers, keys, simultaneous=SIMULTANEOUS, runner=None):
    """Step records of every seeded load, each on its seed's kit header."""
    with ThreadPoolExecutor(max_workers=simultaneous) as pool:
        futures = [pool.submit(seeded_task, root, key, headers[(key[0], key[3])], seeded_start(found, figures, key),
                               runner) for key in keys]
        return [record for future in futures for record in future.result()]


# ----------------------------------------------------------------------------
# Mode changes
# ----------------------------------------------------------------------------

def with_retry_gmin(text, gmin=RETRY_GMIN, deck=ENABLE_DECK):
    """The enable deck's text with gmin raised beside its rshunt, for a run that stalled."""
    if text.count(SHUNT_OPTION) != 1:
        raise MeasurementError(f"{deck} no longer holds '{SHUNT_OPTION.strip()}' once")
    return text.replace(SHUNT_OPTION, SHUNT_OPTION.replace("\n", f" gmin={gmin:g}\n"))


def drive_step(drive):
    """A drive (dBm) as its whole number of rating steps."""
    return round(drive / RATING_STEP)


def step_drive(step):
    return round(step * RATING_STEP, 1)


def mode_folder(root, key, step):
    corner, vswr, phase, seed = key
    folder = root / "modes" / corner
    if seed is not None:
        folder = folder / f"seed_{seed}"
    return folder / f"vswr_{vswr:g}" / f"phase_{phase_text(phase)}" / f"drive_{step_drive(step):.1f}"


def modes_load(folder):
    """RFOUT's reflection over the settling window before the PD command, with the amplifier on."""
    table = read_table(folder / enable.MODES_RECORD)
    time = table.require_scale("time")
    out, current = table.vector("out"), table.vector("iout")
    stop = assert_edge(time, table.vector("pdin"))
    cycles = whole_cycles(stop - enable.SETTLE_WINDOW, stop)
    start = stop - cycles / FREQUENCY
    flowing = fundamental(time, current, start, cycles)
    if abs(flowing) <= 0:
        raise MeasurementError("iout carries no 27 GHz tone before the PD command")
    return reflection(fundamental(time, out, start, cycles) / flowing)


def mode_record(key, drive, found, gamma):
    """One run's record from the enable bench's figures, checked for its drive and its load."""
    corner, vswr, phase, seed = key
    if abs(found["pin_dbm"] - drive) > STEP_ERROR:
        raise MeasurementError(f"the enable run is driven at {found['pin_dbm']:.3f} dBm, not at {drive:.1f} dBm")
    check_load(gamma, phase, vswr, "before the PD command")
    record = {"corner": corner, "vswr": vswr, "phase_deg": phase, "seed": seed, "drive_dbm": drive,
              "pin_dbm": found["pin_dbm"], "gamma_mag": abs(gamma), "gamma_deg": math.degrees(cmath.phase(gamma)) % 360}
    record |= {name: found[name] for name in MODE_PEAKS.values()}
    record |= {"enable_peak_v": found["enable_peak_v"], "enable_peak_stage": int(found["enable_peak_stage"]),
               "enable_peak_run": int(found["enable_peak_run"]), "status": "measured"}
    return record


def run_modes(folder, key, header, step):
    """The enable deck's four mode changes into one load at one drive, on a compress run's kit header.

    The search runs one corner and seed at a time, at drives of its own choosing, and runs a stalled run
    again with a larger gmin, so each deck is written here rather than run by signoff sim, which runs
    every sample of a corner at once."""
    corner, vswr, phase, seed = key
    drive = step_drive(step)
    what = f"mode changes of {describe(corner, vswr, phase, seed)} at {drive:.1f} dBm"
    parameters = {"drive_dbm": f"{drive:.1f}", "phase": phase_text(phase), "vswr": f"{vswr:g}"}
    text = ENABLE_DECK.read_text()
    write_run(folder, header, ENABLE_DECK, parameters, text)
    gmin = None
    try:
        run_ngspice(folder, what)
    except MeasurementError:
        if STALL not in (folder / "run.log").read_text(errors="replace"):
            raise
        gmin = RETRY_GMIN
        write_run(folder, header, ENABLE_DECK, parameters, with_retry_gmin(text, gmin))
        run_ngspice(folder, f"{what}, with gmin at {gmin:g} S")
    try:
        with warnings.catch_warnings(), np.errstate(all="raise", under="ignore"):
            warnings.simplefilter("error")
            fixture.check(folder / "run.log", header_supply(header))
            return mode_record(key, drive, enable.measure(folder), modes_load(folder)) | {"gmin_s": gmin}
    except MeasurementError as error:
        raise MeasurementError(f"{folder}: {error}") from None
    except (ArithmeticError, ValueError, RuntimeWarning) as error:
        raise MeasurementError(f"{folder}: the {what} crashed with {type(error).__name__}: {error}") from None


def mode_failed(key, step, reason):
    corner, vswr, phase, seed = key
    return failed(corner, vswr, phase, reason, seed) | {"drive_dbm": step_drive(step)}


def mode_key(record):
    return record["corner"], record["vswr"], record["phase_deg"], record.get("seed")


def limit_of(row):
    """The collector limit (V) of a row: VCE_LIMIT less the row's own allowance."""
    return DESIGN_PEAK - row["allowance"]["total_mv"] / 1e3


def margin_mv(peak, limit):
    return (limit - peak) * 1e3


def first_loads(row, seeds=None, corners=None):
    """The loads of a row's first drive, all at its phase: the nominal part of each fast corner and every
    seed of MODE_CORNER."""
    vswr, phase = row["vswr"], row["phase_deg"]
    seeds = SEEDS if seeds is None else seeds
    corners = CORNERS if corners is None else corners
    return [(corner, vswr, phase, None) for corner in corners] + [(MODE_CORNER, vswr, phase, seed) for seed in seeds]


def side_loads(records, row):
    """The phases either side of the row's, for the seeds run at its phase whose peak there lies within
    SIDE_MV of the worst seed's."""
    at_phase = [record for record in records if record["seed"] is not None and record["phase_deg"] == row["phase_deg"]]
    if not at_phase:
        return []
    worst = max(record["enable_peak_v"] for record in at_phase)
    close = sorted(record["seed"] for record in at_phase if (worst - record["enable_peak_v"]) * 1e3 <= SIDE_MV + 1e-9)
    return [(MODE_CORNER, row["vswr"], phase, seed) for seed in close
            for phase in neighbours(row["phase_deg"]) if phase != row["phase_deg"]]


def runs_by_load(records):
    """Each load's runs by drive step; a load run twice at one drive fails."""
    runs = {}
    for record in records:
        if record["status"] != "measured":
            key = mode_key(record)
            raise MeasurementError(f"the mode changes of {describe(*key)} at {record['drive_dbm']:.1f} dBm were "
                                   f"not measured: {record['status']}")
        steps = runs.setdefault(mode_key(record), {})
        step = drive_step(record["drive_dbm"])
        if step in steps:
            raise MeasurementError(f"the mode changes of {describe(*mode_key(record))} ran twice at "
                                   f"{step_drive(step):.1f} dBm")
        steps[step] = record
    return runs


def load_slope(steps, step, default):
    """mV/dB of a load's peak: the secant of its two runs nearest step, or default with fewer than two, or
    where the secant does not rise."""
    near = sorted(steps, key=lambda each: (abs(each - step), each))[:2]
    if len(near) < 2:
        return default
    low, high = sorted(near)
    slope = (steps[high]["enable_peak_v"] - steps[low]["enable_peak_v"]) * 1e3 / ((high - low) * RATING_STEP)
    return slope if slope > 0 else default


def predicted(steps, step, default):
    """A load's peak (V) at step: its own run there, or its nearest run moved by its slope."""
    if step in steps:
        return steps[step]["enable_peak_v"]
    nearest = min(steps, key=lambda each: (abs(each - step), each))
    slope = load_slope(steps, step, default)
    return steps[nearest]["enable_peak_v"] + slope * (step - nearest) * RATING_STEP / 1e3


def mode_state(records, row, first_keys):
    """The search of one row from its records: either its rating, the largest step at which every run holds
    with the step above failing on a run and every load not run there predicted CARRY_MV within its limit,
    or the next drive and the loads to run there."""
    limit, slope = limit_of(row), row["allowance"]["slope_mv_db"]
    runs = runs_by_load(records)
    first = drive_step(row["rating"])
    pool = list(first_keys) + side_loads([record for record in records if drive_step(record["drive_dbm"]) == first],
                                         row)
    missing = [key for key in pool if first not in runs.get(key, {})]
    if missing:
        return {"step": first, "keys": missing}
    strays = [key for key in runs if key not in pool]
    if strays:
        raise MeasurementError(f"the mode changes of {describe(*strays[0])} are not among the row's loads")

    drives = {}
    for key, steps in runs.items():
        for step, record in steps.items():
            drives.setdefault(step, []).append(record)
    failing = sorted(step for step, found in drives.items() if any(record["enable_peak_v"] > limit for record in found))

    def margins(step):
        return {key: margin_mv(predicted(runs[key], step, slope), limit) for key in pool}

    if failing:
        top = failing[0]
        rated = top - 1
        if rated in drives:
            unsure = [key for key, margin in margins(rated).items() if rated not in runs[key] and margin < CARRY_MV]
            if unsure:
                return {"step": rated, "keys": unsure}
            setter = max(drives[rated], key=lambda record: record["enable_peak_v"])
            above = max(drives[top], key=lambda record: record["enable_peak_v"])
            return {"rating": step_drive(rated), "setter": setter, "above": above, "limit_v": limit,
                    "margin_mv": margin_mv(setter["enable_peak_v"], limit), "drives": sorted(drives)}
        worst = max(drives[top], key=lambda record: record["enable_peak_v"])
        reach = margin_mv(worst["enable_peak_v"], limit) / load_slope(runs[mode_key(worst)], top, slope)
        target = min(top + math.floor(round(reach / RATING_STEP, 6)), rated)
        below = [step for step in drives if step < top]
        if below:
            target = max(target, max(below) + 1)
    else:
        top = max(drives)
        found = margins(top)
        key = min(found, key=lambda name: found[name])
        reach = found[key] / load_slope(runs[key], top, slope)
        target = top + max(1, math.floor(round(reach / RATING_STEP, 6)))
    found = margins(target)
    keys = [key for key in pool if target not in runs[key] and found[key] < CARRY_MV]
    return {"step": target, "keys": keys or [min(found, key=lambda name: found[name])]}


def mode_rating(records, row, first_keys):
    """A row's rating across the mode changes from its records, which must hold a finished search."""
    state = mode_state(records, row, first_keys)
    if "rating" not in state:
        where = describe(*state["keys"][0])
        raise MeasurementError(f"the mode changes at VSWR {row['vswr']:g} are not bracketed: {where} has no run at "
                               f"{step_drive(state['step']):.1f} dBm")
    drives = len(state["drives"])
    if drives > MODE_DRIVES:
        raise MeasurementError(f"the mode changes at VSWR {row['vswr']:g} ran {drives} drives, more than "
                               f"{MODE_DRIVES}")
    return state | {"vswr": row["vswr"], "row": row}


def mode_search(root, row, first_keys, headers, pool, runner=None):
    """The mode changes of one row, one drive at a time from its staircase rating, until its rating is
    bracketed or MODE_DRIVES drives have run. Returns every run's record."""
    runner = runner or run_modes
    records, drives = [], set()
    while True:
        state = mode_state(records, row, first_keys)
        if "rating" in state:
            return records
        step = state["step"]
        if step not in drives and len(drives) == MODE_DRIVES:
            return records + [mode_failed(state["keys"][0], step, f"not bracketed within {MODE_DRIVES} drives "
                                          f"from {row['rating']:.1f} dBm")]
        drives.add(step)

        def task(key):
            try:
                return runner(mode_folder(root, key, step), key, headers[(key[0], key[3])], step)
            except MeasurementError as error:
                return mode_failed(key, step, error)
        found = list(pool.map(task, state["keys"]))
        for record in found:
            where = describe(*mode_key(record))
            if record["status"] == "measured":
                print(f"{where} at {step_drive(step):.1f} dBm: C{record['enable_peak_stage']} "
                      f"{record['enable_peak_v']:.4f} V after the {ENABLE_RUNS[record['enable_peak_run']]}", flush=True)
        records += found
        if failures(found):
            return records


def mode_sweep(root, rows, headers, simultaneous=SIMULTANEOUS, runner=None):
    """Records of every mismatched row's search, the rows side by side and simultaneous runs at once."""
    mismatched = [row for row in rows if row["vswr"] != MATCHED]
    with ThreadPoolExecutor(max_workers=simultaneous) as pool, ThreadPoolExecutor(len(mismatched)) as searches:
        futures = [searches.submit(mode_search, root, row, first_loads(row), headers, pool, runner)
                   for row in mismatched]
        return [record for future in futures for record in future.result()]


def mode_ratings(records, rows):
    """Each mismatched row's rating across the mode changes, from the records of every row."""
    results = []
    for row in rows:
        if row["vswr"] == MATCHED:
            continue
        own = [record for record in records if record["vswr"] == row["vswr"]]
        results.append(mode_rating(own, row, first_loads(row)))
    stray = sorted({record["vswr"] for record in records} - {row["vswr"] for row in rows if row["vswr"] != MATCHED})
    if stray:
        raise MeasurementError(f"the mode records hold VSWR {stray[0]:g}, which has no row")
    return results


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
            record["phase_deg"] = float(row["phase_deg"])
            record["seed"] = int(row["seed"]) if row["seed"] else None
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


def write_mode_records(path, records):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, MODE_FIELDS)
        writer.writeheader()
        for record in records:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) and key != "drive_dbm" else value)
                             for key, value in record.items()})


def read_mode_records(path):
    """Mode change records as write_mode_records leaves them, with their numbers back as numbers."""
    try:
        with open(path, newline="") as stream:
            reader = csv.DictReader(stream)
            if tuple(reader.fieldnames or ()) != MODE_FIELDS:
                raise MeasurementError(f"{path} does not start with the header {','.join(MODE_FIELDS)}")
            rows = list(reader)
    except FileNotFoundError:
        raise MeasurementError(f"{path} is missing") from None
    if not rows:
        raise MeasurementError(f"{path} holds no run")

    records = []
    for number, row in enumerate(rows, 2):
        if None in row or None in row.values():
            raise MeasurementError(f"{path} line {number} does not have one field a column")
        record = {"corner": row["corner"], "status": row["status"]}
        try:
            record["vswr"] = float(row["vswr"])
            record["phase_deg"] = float(row["phase_deg"])
            record["seed"] = int(row["seed"]) if row["seed"] else None
            record["drive_dbm"] = float(row["drive_dbm"])
            record["gmin_s"] = float(row["gmin_s"]) if row["gmin_s"] else None
            if row["status"] == "measured":
                record.update({name: float(row[name]) for name in MODE_NUMBERS})
                record.update(enable_peak_stage=int(row["enable_peak_stage"]), enable_peak_run=int(row["enable_peak_run"]))
        except ValueError:
            raise MeasurementError(f"{path} line {number} is not a whole record") from None
        if record["corner"] not in CORNERS or not record["vswr"] > MATCHED:
            raise MeasurementError(f"{path} line {number} names no fast corner and mismatched load")
        if any(not math.isfinite(value) for value in record.values() if isinstance(value, float)):
            raise MeasurementError(f"{path} line {number} holds NaN or infinity")
        if record["status"] == "measured" and record["enable_peak_run"] not in ENABLE_RUNS:
            raise MeasurementError(f"{path} line {number} names run {record['enable_peak_run']}, not one of "
                                   f"{sorted(ENABLE_RUNS)}")
        records.append(record)
    return records


def write_ratings(path, results, run):
    """Each mismatched row's rating across the mode changes, with the phase, run and limit of the run that
    sets it, for make sigma."""
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, RATING_FIELDS)
        writer.writeheader()
        for result in results:
            setter = result["setter"]
            writer.writerow({"vswr": f"{result['vswr']:g}", "rating_dbm": f"{result['rating']:.1f}",
                             "phase_deg": phase_text(setter["phase_deg"]),
                             "staircase_phase_deg": phase_text(result["row"]["phase_deg"]), "corner": setter["corner"],
                             "seed": "" if setter["seed"] is None else setter["seed"],
                             "stage": setter["enable_peak_stage"], "set_by": run_text(setter),
                             "peak_v": f"{setter['enable_peak_v']:.6g}",
                             "allowance_mv": f"{result['row']['allowance']['total_mv']:.8g}",
                             "limit_v": f"{result['limit_v']:.8g}", "seeds": len(SEEDS), "corners": " ".join(CORNERS),
                             "source": run})


def read_ratings(path):
    """The rows of write_ratings, by VSWR, with their numbers back as numbers."""
    try:
        with open(path, newline="") as stream:
            reader = csv.DictReader(stream)
            if tuple(reader.fieldnames or ()) != RATING_FIELDS:
                raise MeasurementError(f"{path} does not start with the header {','.join(RATING_FIELDS)}")
            rows = list(reader)
    except FileNotFoundError:
        raise MeasurementError(f"{path} is missing, so no VSWR has a rating and a worst phase") from None
    found = {}
    for number, row in enumerate(rows, 2):
        if None in row or None in row.values():
            raise MeasurementError(f"{path} line {number} does not have one field a column")
        try:
            rating = dict(row, vswr=float(row["vswr"]), rating_dbm=float(row["rating_dbm"]),
                          phase_deg=float(row["phase_deg"]), staircase_phase_deg=float(row["staircase_phase_deg"]),
                          seed=int(row["seed"]) if row["seed"] else None, stage=int(row["stage"]),
                          peak_v=float(row["peak_v"]), allowance_mv=float(row["allowance_mv"]),
                          limit_v=float(row["limit_v"]), seeds=int(row["seeds"]))
        except ValueError:
            raise MeasurementError(f"{path} line {number} is not a whole rating") from None
        if any(not math.isfinite(value) for value in rating.values() if isinstance(value, float)):
            raise MeasurementError(f"{path} line {number} holds NaN or infinity")
        if not rating["vswr"] > MATCHED or not 0 <= rating["phase_deg"] < 360:
            raise MeasurementError(f"{path} line {number} names no mismatched load at a phase from 0 to 360 degrees")
        if abs(DESIGN_PEAK - rating["allowance_mv"] / 1e3 - rating["limit_v"]) > 1e-6:
            raise MeasurementError(f"{path} line {number} gives a limit of {rating['limit_v']:g} V, not "
                                   f"{DESIGN_PEAK:g} V less its allowance of {rating['allowance_mv']:g} mV")
        if rating["vswr"] in found:
            raise MeasurementError(f"{path} rates VSWR {rating['vswr']:g} twice")
        found[rating["vswr"]] = rating
    if not found:
        raise MeasurementError(f"{path} holds no rating")
    return found


def listed_vswrs(text):
    """VSWRs given with commas between them."""
    try:
        return [float(word) for word in text.split(",")]
    except ValueError:
        raise MeasurementError(f"'{text}' is not a list of VSWRs with commas between them") from None


def loads(corners=None, phases=PHASES, vswrs=None):
    """Every (corner, VSWR, phase) of the sweep, the 50 ohm load at phase 0."""
    corners, vswrs = (CORNERS if corners is None else corners), (VSWRS if vswrs is None else vswrs)
    keys = [(corner, MATCHED, 0) for corner in corners]
    return keys + [(corner, vswr, phase) for vswr in vswrs for corner in corners for phase in phases]


def staircases(records):
    """Step records by load and seed, (corner, VSWR, phase, seed), seed None for a nominal load."""
    groups = {}
    for record in records:
        key = (record["corner"], record["vswr"], record["phase_deg"], record.get("seed"))
        if record["status"] != "measured":
            raise MeasurementError(f"{describe(*key)} was not measured: {record['status']}")
        steps = groups.setdefault(key, [])
        if any(step["grid_step"] == record["grid_step"] for step in steps):
            raise MeasurementError(f"{describe(*key)} has two steps at {grid_input(record['grid_step']):g} dBm")
        steps.append(record)
    return groups


def missing_loads(keys):
    return (f"the records hold no step of {describe(*keys[0])}"
            + (f" or of {len(keys) - 1} more loads" if len(keys) > 1 else ""))


def crossings(records, corners=None, phases=PHASES, vswrs=None):
    """The first collector at DESIGN_PEAK of every nominal load, as (input, stage), from the step records:
    every load of the sweep, then those off its phases at a swept corner and mismatched VSWR, which
    refined() holds to the refinement."""
    corners, vswrs = (CORNERS if corners is None else corners), (VSWRS if vswrs is None else vswrs)
    swept, groups = loads(corners, phases, vswrs), staircases(records)
    between = [key[:3] for key in groups if key[3] is None and key[:3] not in swept]
    for key in between:
        if key[0] not in corners or key[1] not in vswrs or key[2] in phases:
            raise MeasurementError(f"the records hold {describe(*key)}, which is not in the sweep")
    missing = [key for key in swept if key + (None,) not in groups]
    if missing:
        raise MeasurementError(missing_loads(missing))
    return {key: crossing_of(groups[key + (None,)], *key) for key in swept + between}


def seeded_crossings(records, keys):
    """The first collector at DESIGN_PEAK of every seeded load of keys, as (input, stage)."""
    groups = staircases(records)
    for key in groups:
        if key[3] is not None and key not in keys:
            raise MeasurementError(f"the records hold {describe(*key)}, which is not among the seeded loads")
    missing = [key for key in keys if key not in groups]
    if missing:
        raise MeasurementError(missing_loads(missing))
    return {key: crossing_of(groups[key], *key) for key in keys}


def failures(records):
    return [record for record in records if record["status"] != "measured"]


def require_measured(records, count):
    """Every failed load printed, and a failure if there is one, out of count loads."""
    broken = failures(records)
    for record in broken:
        print(f"{describe(record['corner'], record['vswr'], record['phase_deg'], record.get('seed'))}: "
              f"{record['status']}")
    if broken:
        raise MeasurementError(f"{len(broken)} of {count} loads were not measured")


# ----------------------------------------------------------------------------
# Rating
# ----------------------------------------------------------------------------

def least(found, vswr):
    """The least crossing of one VSWR over its corners, phases and seeds, the first of equals. A key
    is (corner, VSWR, phase), with the seed and the source of the crossing (staircase or compress) after
    them where known."""
    keys = [key for key in found if key[1] == vswr]
    if not keys:
        raise MeasurementError(f"no load of VSWR {vswr:g} was measured")
    key = min(keys, key=lambda name: found[name][0])
    corner, _, phase, *more = key
    return {"vswr": vswr, "pin_dbm": found[key][0], "stage": found[key][1], "corner": corner, "phase_deg": phase,
            "seed": more[0] if more else None, "source": more[1] if len(more) > 1 else "staircase"}


def ratings(found, vswrs=None, seeded=None, figures=None):
    """Each VSWR's least crossing over its nominal and seeded loads, and for 50 ohm over compress's
    runs as well."""
    pool = dict(found) | dict(seeded or {})
    pool |= {(corner, MATCHED, 0, seed, "compress"): (run["pin_vce_limit_dbm"], int(run["vce_limit_stage"]))
             for (corner, seed), run in (figures or {}).items()}
    return [least(pool, vswr) for vswr in ((MATCHED, *VSWRS) if vswrs is None else vswrs)]


def row_allowance(row, groups, figures):
    """A rating row with its allowance and its rating, from the run that sets its crossing."""
    run = figures[(row["corner"], row["seed"])]
    if row["source"] == "compress":
        found = run
    else:
        steps = groups[(row["corner"], row["vswr"], row["phase_deg"], row["seed"])]
        found = staircase_limit(steps, (row["pin_dbm"], row["stage"]), run["isup_ss_ma"])
    part = row_part(found)
    return dict(row, allowance=part, rating=stated_rating(row["pin_dbm"], part["db"]))


def check_matched(row, rating):
    """The 50 ohm row against the compress runs' crossing."""
    difference = row["pin_dbm"] - rating
    if abs(difference) > MATCH_ERROR:
        raise MeasurementError(f"the 50 ohm row, {row['pin_dbm']:.2f} dBm, differs from the compress runs' "
                               f"crossing, {rating:.2f} dBm, by {difference:+.2f} dB, more than "
                               f"{MATCH_ERROR:g} dB")
    return difference


def targets(rows, one_db):
    """Whether the target VSWR holds at every phase at each 1-dB input, None where it was not run, and
    whether the 50 ohm rating lies TARGET_PAST above each."""
    by_vswr = {row["vswr"]: row for row in rows}
    return {
        "load":  (all(by_vswr[TARGET_VSWR]["pin_dbm"] >= value for value in one_db.values())
                  if TARGET_VSWR in by_vswr else None),
        "input": all(by_vswr[MATCHED]["pin_dbm"] >= value + TARGET_PAST for value in one_db.values()),
    }


def verdict(met):
    return "not run" if met is None else "met" if met else "missed"


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def ohms(value):
    reactance = round(value.imag, 1) + 0.0
    return f"{value.real:.1f} {'-' if reactance < 0 else '+'} j{abs(reactance):.1f}"


def distances(value, one_db):
    return " and ".join(f"{abs(value - pin):.2f} dB {'above' if value >= pin else 'below'} the 1-dB input of "
                        f"{corner}" for corner, pin in one_db.items())


def seed_text(seed):
    return "nominal" if seed is None else f"{seed}"


def rating_table(rows, one_db, compress_input, staircase_input):
    """One row a VSWR, with the load and seed that set its crossing, its allowance and rating, and the
    design targets."""
    lines = []
    for row in rows:
        phase = "" if row["vswr"] == MATCHED else phase_text(row["phase_deg"])
        part = row["allowance"]
        lines.append([f"{row['vswr']:g}:1", f"{magnitude(row['vswr']):.3f}", f"{row['rating']:.1f}",
                      f"{row['pin_dbm']:.2f}", row["corner"], phase, f"{row['stage']}", seed_text(row["seed"]),
                      f"{part['slope_mv_db']:.1f}", f"{part['regulator_mv']:.1f}", f"{part['db']:.3f}",
                      *(f"{row['pin_dbm'] - pin:+.2f}" for pin in one_db.values())])
    headings = ["VSWR", "Gamma", "Staircase rating (dBm)", "Crossing (dBm)", "Corner", "Phase (deg)", "Stage", "Seed",
                "Slope (mV/dB)", "Regulator (mV)", "Allowance (dB)"]
    headings += [f"Past {corner} 1 dB (dB)" for corner in one_db]

    by_vswr = {row["vswr"]: row for row in rows}
    met = targets(rows, one_db)
    step_mv, lag_mv = ((STEP_ERROR_MV, THERMAL_LAG_MV) if OWN_PARTS is None
                       else (max(OWN_PARTS["step_error_mv"], 0.0), max(OWN_PARTS["thermal_lag_mv"], 0.0)))
    drive = " and ".join(f"{pin:.2f} dBm at {corner}" for corner, pin in one_db.items())
    matched = by_vswr[MATCHED]["pin_dbm"]
    refined_by = " and then ".join(f"{offset:g}" for offset in REFINEMENT)
    method = (f"Each crossing is the least over the nominal loads of both fast corners and over the "
              f"{len(SEEDS)} mismatch seeds at the worst corner, at the phase of its nominal crossing, which is "
              f"refined from the worst {PHASES[1] - PHASES[0]} degree step by {refined_by} degrees either side. "
              f"The 50 ohm row also takes the compress runs of both fast corners and their seeds. Each staircase rating is "
              f"the crossing less an allowance, rounded down to 0.1 dB. The allowance is "
              f"{step_mv:.1f} mV of trap step error, {lag_mv:.1f} mV of thermal lag and the "
              f"regulator's {GRID_OHMS:g} ohm times the supply current's rise from small signal to the crossing, "
              f"over the slope of the setting collector's peak at the crossing.")
    text = (f"The 1-dB inputs into 50 ohm are {drive}. The nominal 50 ohm staircases cross at "
            f"{staircase_input:.2f} dBm, {abs(staircase_input - compress_input):.2f} dB from the compress runs' "
            f"nominal crossing of {compress_input:.2f} dBm.")
    if met["load"] is not None:
        text += (f" The {TARGET_VSWR:g}:1 input lies {distances(by_vswr[TARGET_VSWR]['pin_dbm'], one_db)}, so the "
                 f"design target of {TARGET_VSWR:g}:1 VSWR at every phase at the fast corners' 1-dB drive is "
                 f"{verdict(met['load'])}.")
    text += (f" The 50 ohm input lies {distances(matched, one_db)}, so the design target of {TARGET_PAST:g} dB "
             f"above each fast corner's 1-dB input is {verdict(met['input'])}.")
    return f"{grid(headings, lines)}\n\n{textwrap.fill(method, 76)}\n\n{textwrap.fill(text, 76)}"


def run_text(record):
    return ENABLE_RUNS[record["enable_peak_run"]]


def mode_table(results):
    """One row a mismatched VSWR: its staircase crossing and rating, its rating across the mode changes and
    the run that sets it, and the highest collector one step above."""
    lines = []
    for result in results:
        row, setter, above = result["row"], result["setter"], result["above"]
        lines.append([f"{result['vswr']:g}:1", f"{row['pin_dbm']:.2f}", f"{row['rating']:.1f}", f"{result['rating']:.1f}",
                      run_text(setter), setter["corner"], seed_text(setter["seed"]), phase_text(setter["phase_deg"]),
                      f"C{setter['enable_peak_stage']}", f"{setter['enable_peak_v']:.4f}",
                      f"{result['limit_v']:.4f}", f"{result['margin_mv']:.1f}", f"{above['enable_peak_v']:.4f}"])
    headings = ["VSWR", "Crossing (dBm)", "Staircase rating (dBm)", "Rating (dBm)", "Set by", "Corner", "Seed",
                "Phase (deg)", "Collector", "Peak (V)", "Limit (V)", "Margin (mV)", "0.1 dB above (V)"]
    method = (f"Each mismatched rating is the largest 0.1 dB step at which every collector of every run of the "
              f"enable bench (the enable from power-down, the burst onset, the burst restart after the gap and the "
              f"PD command) stays within 1.6 V less the row's allowance, with the bench's load set to the row's "
              f"VSWR and phase. The search starts at the staircase rating, where the nominal part of "
              f"both fast corners and the {len(SEEDS)} seeds of {MODE_CORNER} are run at the refined worst phase, "
              f"and the phases {SIDE_STEP:g} degrees either side on the seeds within {SIDE_MV:g} mV of the worst "
              f"seed. A later drive repeats "
              f"only the runs that come within {CARRY_MV:g} mV of the limit there. The limit is 1.6 V less the "
              f"row's allowance, and the margin is the limit less the peak.")
    above = " ".join(f"At {result['vswr']:g}:1 and {result['rating'] + RATING_STEP:.1f} dBm the {run_text(result['above'])} "
                     f"puts C{result['above']['enable_peak_stage']} at {result['above']['enable_peak_v']:.4f} V on "
                     f"{'the nominal part' if result['above']['seed'] is None else 'seed ' + str(result['above']['seed'])} "
                     f"at {result['above']['corner']} and {phase_text(result['above']['phase_deg'])} degrees."
                     for result in results)
    matched = "The 50 ohm rating is the enable bench's drive in the sign-off, which is judged there."
    retried = [record for result in results for record in (result["setter"], result["above"]) if record.get("gmin_s")]
    if retried:
        matched += (f" Of the runs in the table, {len(retried)} stopped on a timestep too small and ran again with "
                    f"gmin at {RETRY_GMIN:g} S.")
    return (f"{grid(headings, lines)}\n\n{textwrap.fill(method, 76)}\n\n{textwrap.fill(above, 76)}\n\n"
            f"{textwrap.fill(matched, 76)}")


def search_table(records, results):
    """One row a drive of each mismatched row's search, with its runs and its highest collector."""
    lines = []
    for result in results:
        own = [record for record in records if record["vswr"] == result["vswr"]]
        for step in sorted({drive_step(record["drive_dbm"]) for record in own}, reverse=True):
            found = [record for record in own if drive_step(record["drive_dbm"]) == step]
            worst = max(found, key=lambda record: record["enable_peak_v"])
            failing = sum(record["enable_peak_v"] > result["limit_v"] for record in found)
            lines.append([f"{result['vswr']:g}:1", f"{step_drive(step):.1f}", f"{len(found)}", f"{failing}",
                          f"{worst['enable_peak_v']:.4f}", run_text(worst), worst["corner"], seed_text(worst["seed"]),
                          phase_text(worst["phase_deg"]), f"C{worst['enable_peak_stage']}"])
    headings = ["VSWR", "Drive (dBm)", "Runs", "Above limit", "Highest (V)", "Run", "Corner", "Seed", "Phase (deg)",
                "Collector"]
    text = " ".join(f"At {result['vswr']:g}:1 the staircases cross at {result['row']['pin_dbm']:.2f} dBm, and the "
                    f"mode changes rate {result['rating']:.1f} dBm, set by the {run_text(result['setter'])} on "
                    f"{'the nominal part' if result['setter']['seed'] is None else 'seed ' + str(result['setter']['seed'])} "
                    f"at {result['setter']['corner']} and {phase_text(result['setter']['phase_deg'])} degrees, where "
                    f"C{result['setter']['enable_peak_stage']} lies {result['margin_mv']:.1f} mV within its limit."
                    for result in results)
    return f"{grid(headings, lines)}\n\n{textwrap.fill(text, 76)}"


def phase_table(found, vswr=None, corners=None, phases=PHASES):
    """One row a phase of one VSWR, the target's or else the largest run, with each corner's crossing and
    its stage."""
    vswr = (TARGET_VSWR if TARGET_VSWR in VSWRS else VSWRS[-1]) if vswr is None else vswr
    corners = CORNERS if corners is None else corners
    lines = []
    for phase in phases:
        line = [phase_text(phase), ohms(impedance(nominal_gamma(phase, vswr)))]
        for corner in corners:
            pin, stage = found[(corner, vswr, phase)]
            line += [f"{pin:.2f}", f"{stage}"]
        lines.append(line)
    headings = ["Phase (deg)", "Load (ohm)"]
    for corner in corners:
        headings += [f"{corner} input (dBm)", f"{corner} stage"]
    row = least({key: value for key, value in found.items() if key[0] in corners and key[2] in phases}, vswr)
    text = (f"The least input at {vswr:g}:1 is {row['pin_dbm']:.2f} dBm, where collector C{row['stage']} "
            f"reaches {DESIGN_PEAK:g} V at {row['corner']} and {phase_text(row['phase_deg'])} degrees.")
    return f"{grid(headings, lines)}\n\n{textwrap.fill(text, 76)}"


def refinement_table(found, states):
    """One row a VSWR, with its sweep's worst step, every phase of its refinement and the refined phase."""
    lines = []
    for vswr, state in states.items():
        corner, first = state["corner"], state["tried"][0]
        tried = ", ".join(f"{phase_text(phase)} ({found[(corner, vswr, phase)][0]:.2f})"
                          for phase in sorted(state["tried"][1:]))
        pin, stage = state["crossing"]
        lines.append([f"{vswr:g}:1", corner, phase_text(first), f"{found[(corner, vswr, first)][0]:.2f}", tried,
                      phase_text(state["phase_deg"]), f"{pin:.2f}", f"{stage}"])
    headings = ["VSWR", "Corner", "Sweep's worst (deg)", "Input there (dBm)", "Refinement, deg (dBm)",
                "Refined (deg)", "Input (dBm)", "Stage"]
    text = (f"Each VSWR's worst step of the {PHASES[1] - PHASES[0]} degree sweep is run again at its corner, "
            f"nominal, {' and then '.join(f'{offset:g}' for offset in REFINEMENT)} degrees either side, and the "
            f"least of the three inputs is kept each time, so the refined phase lies within {REFINEMENT[-1]:g} "
            f"degrees of the worst. The seeds and the mode changes run at the refined phase.")
    return f"{grid(headings, lines)}\n\n{textwrap.fill(text, 76)}"


def printed_table(found):
    order = {corner: index for index, corner in enumerate(FAST_CORNERS)}
    lines = [[f"{vswr:g}", corner, "" if vswr == MATCHED else phase_text(phase), seed_text(seed[0] if seed else None),
              ohms(impedance(nominal_gamma(phase, vswr))), f"{pin:.2f}", f"{stage}"]
             for (corner, vswr, phase, *seed), (pin, stage)
             in sorted(found.items(), key=lambda item: (item[0][1], order[item[0][0]], len(item[0]) > 3,
                                                        item[0][3] if len(item[0]) > 3 else 0, item[0][2]))]
    return grid(["VSWR", "Corner", "Phase (deg)", "Seed", "Load (ohm)", "Input (dBm)", "Stage"], lines)


def write_record(path, run, found, seeded, states, rows, one_db, compress_input, staircase_input, mode_records,
                 results):
    """The tables of the run as a Markdown record, for a macro that has no datasheet section or a run
    limited to some corners or VSWRs."""
    seeds = f"the {len(SEEDS)} seeds of {MODE_CORNER}" if SEEDS else "no mismatch seed"
    parts = ("its own make allowance" if OWN_PARTS is not None else "clevra_pa's carried figures")
    corners = " and ".join(CORNERS)
    sections = [
        (f"Every staircase crossing, nominal at {corners} and on {seeds}.", printed_table(found | seeded)),
        ("The crossings at each phase of one VSWR are given below.", phase_table(found)),
        ("Each VSWR's refinement about its worst step is given below.", refinement_table(found, states)),
        (f"Each VSWR's staircase crossing and rating, with the allowance's step error and thermal lag from "
         f"{parts}, is given below.", rating_table(rows, one_db, compress_input, staircase_input)),
        ("Each mismatched VSWR's rating across the enable bench's mode changes is given below.",
         mode_table(results)),
        ("Every drive of each search across the mode changes is given below.", search_table(mode_records, results)),
    ]
    lines = [f"<!-- Generated by clevra/ruggedness.py (make ruggedness MACRO={MACRO_NAME}). Do not edit by hand. -->",
             "", f"# clevra_{MACRO_NAME} into mismatched loads", "", f"{run}, with {seeds}."
             + (f" The run is limited to {corners} and VSWR {', '.join(f'{vswr:g}' for vswr in VSWRS)}, so it "
                f"rates no load." if limited() else "")
             + (" Stage 3 is output array A (C3A) and stage 4 array B (C3B)." if MACRO_NAME == "pc" else ""), ""]
    for intro, body in sections:
        lines += [textwrap.fill(intro, 100), "", "```text", body, "```", ""]
    path.write_text("\n".join(lines))


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="clevra.ruggedness")
    parser.add_argument("root", type=Path, help="records folder that holds compress/, the signoff sim of compress")
    parser.add_argument("--datasheet", type=Path, help="RST datasheet whose ruggedness blocks are rewritten")
    parser.add_argument("--run", default="make ruggedness", help="name of the run, for the datasheet")
    parser.add_argument("--jobs", type=int, default=SIMULTANEOUS, help="ngspice runs at once")
    parser.add_argument("--from-records", action="store_true",
                        help="write the tables from the records files of a finished run, with no run")
    parser.add_argument("--macro", choices=("pa", "pc"), default="pa", help="the macro of the compress runs")
    parser.add_argument("--allowance", type=Path,
                        help="make allowance's allowance.csv, whose step error and lag the ratings take")
    parser.add_argument("--nominal", action="store_true", help="run the nominal parts only, with no seed")
    parser.add_argument("--record", type=Path, help="Markdown record of the tables, in place of a datasheet")
    parser.add_argument("--corners", help="fast corners to run, with commas between them, in place of both")
    parser.add_argument("--vswrs", help="mismatched VSWRs to run, with commas between them, in place of all")
    options = parser.parse_args(arguments)
    if options.jobs < 1:
        parser.error(f"--jobs must be at least 1, not {options.jobs}")
    try:
        if options.macro == "pc" and options.allowance is None:
            raise MeasurementError("clevra_pc is rated with its own allowance, so --allowance must be given")
        configure(options.macro, seeds=() if options.nominal else None,
                  parts=own_allowance(options.allowance) if options.allowance else None,
                  corners=options.corners.split(",") if options.corners else None,
                  vswrs=listed_vswrs(options.vswrs) if options.vswrs else None)
        if limited() and options.datasheet:
            raise MeasurementError(f"a run of {', '.join(CORNERS)} at VSWR {', '.join(f'{vswr:g}' for vswr in VSWRS)} "
                                   f"rates no load at every corner and VSWR, so it rewrites no datasheet")

        # Compress runs, nominal and seeded
        figures = compress_figures(options.root)
        headers = {key: kit_header(compress_folder(options.root, *key), key[1]) for key in figures}
        nominal = {corner: figures[(corner, None)] for corner in CORNERS}
        one_db = {corner: nominal[corner]["pin1db_dbm"] for corner in CORNERS}
        compress_input, setter = compress_rating(nominal)
        for (corner, seed), found in figures.items():
            print(f"compress at {run_name(corner, seed)}: 1-dB input {found['pin1db_dbm']:.2f} dBm, "
                  f"{DESIGN_PEAK:g} V on C{found['vce_limit_stage']:g} at {found['pin_vce_limit_dbm']:.2f} dBm",
                  flush=True)
        print(f"compress crossing: {compress_input:.2f} dBm ({setter})", flush=True)

        # Nominal staircases, each VSWR's worst phase refined, then the seeded ones that their crossings place
        path = options.root / "ruggedness.csv"
        refinements = len(VSWRS) * 2 * len(REFINEMENT)
        if not options.from_records:
            nominal_headers = {corner: headers[(corner, None)] for corner in CORNERS}
            records = sweep(options.root, nominal, nominal_headers, simultaneous=options.jobs)
            write_records(path, records)
            require_measured(records, len(loads()))
            records += refine(options.root, records, nominal_headers, simultaneous=options.jobs)
            write_records(path, records)
            require_measured(records, len(loads()) + refinements)
            found = crossings(records)
            records += seeded_sweep(options.root, found, figures, headers, seeded_loads(found), options.jobs)
            write_records(path, records)

        # Staircase tables from the records file as it is kept
        records = read_records(path)
        require_measured(records, len(loads()) + refinements + len(VSWRS) * len(SEEDS))
        found = crossings(records)
        states = refined(found)
        seeded = seeded_crossings(records, seeded_loads(found))
        groups = staircases(records)
        rows = [row_allowance(row, groups, figures) for row in ratings(found, seeded=seeded, figures=figures)]
        staircase_input = least(found, MATCHED)["pin_dbm"]
        print(printed_table(found | seeded))
        print(refinement_table(found, states))
        print(rating_table(rows, one_db, compress_input, staircase_input))

        # Nominal 50 ohm staircases against compress, then the design targets
        print(f"50 ohm row {staircase_input:.2f} dBm, compress crossing {compress_input:.2f} dBm")
        check_matched({"pin_dbm": staircase_input}, compress_input)
        for row in rows:
            print(f"VSWR {row['vswr']:g}: staircase rating {row['rating']:.1f} dBm, crossing {row['pin_dbm']:.2f} dBm "
                  f"on C{row['stage']} at {run_name(row['corner'], row['seed'])}"
                  + ("" if row["vswr"] == MATCHED else f", {phase_text(row['phase_deg'])} degrees")
                  + f" ({row['source']}), allowance {row['allowance']['db']:.3f} dB")
        met = targets(rows, one_db)
        print(f"target {TARGET_VSWR:g}:1 at every phase at each 1-dB input: {verdict(met['load'])}")
        print(f"target 50 ohm rating {TARGET_PAST:g} dB above each 1-dB input: {verdict(met['input'])}")

        # Mode changes into each VSWR, from its staircase rating
        mode_path = options.root / "modes.csv"
        if not options.from_records:
            mode_records = mode_sweep(options.root, rows, headers, options.jobs)
            write_mode_records(mode_path, mode_records)
            require_measured(mode_records, len(mode_records))
        mode_records = read_mode_records(mode_path)
        require_measured(mode_records, len(mode_records))
        results = mode_ratings(mode_records, rows)
        for result in results:
            setter = result["setter"]
            print(f"VSWR {result['vswr']:g}: rating {result['rating']:.1f} dBm across the mode changes, set by the "
                  f"{run_text(setter)} at {run_name(setter['corner'], setter['seed'])}, {phase_text(setter['phase_deg'])} degrees, "
                  f"C{setter['enable_peak_stage']} {setter['enable_peak_v']:.4f} V, {result['margin_mv']:.1f} mV within "
                  f"{result['limit_v']:.4f} V; {result['above']['enable_peak_v']:.4f} V at "
                  f"{result['rating'] + RATING_STEP:.1f} dBm", flush=True)
        write_ratings(options.root / RATINGS, results, options.run)

        if options.record:
            write_record(options.record, options.run, found, seeded, states, rows, one_db, compress_input,
                         staircase_input, mode_records, results)
        if options.datasheet:
            text = options.datasheet.read_text()
            modes_intro = "The table below gives each mismatched VSWR's rating across the mode changes."
            search_intro = ("The table below gives every drive of each mismatched VSWR's search across the mode "
                            "changes, with the number of runs at it, those above the limit, and the highest "
                            "collector.")
            refinement_intro = ("The table below gives each VSWR's worst step of the sweep, every phase of its "
                                "refinement with its input, and the refined phase.")
            blocks = {"ruggedness": f"{phase_table(found)}\n\n{textwrap.fill(refinement_intro, 76)}\n\n"
                                    f"{refinement_table(found, states)}\n\n{textwrap.fill(search_intro, 76)}\n\n"
                                    f"{search_table(mode_records, results)}",
                      "ruggedness rating": f"{rating_table(rows, one_db, compress_input, staircase_input)}\n\n"
                                           f"{textwrap.fill(modes_intro, 76)}\n\n{mode_table(results)}"}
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

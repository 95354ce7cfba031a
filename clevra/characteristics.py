# ============================================================================
# characteristics.py  --  datasheet tables from a sign-off run
# ============================================================================

import argparse
import json
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np

from clevra import compress, sparam
from clevra.plots import CORNERS, corner_folder, read_corners, read_sparam, spec_folder
from clevra.waveform import MeasurementError, db20

LIMITS  = Path(__file__).resolve().parent.parent / "signoff" / "clevra.limits.toml"
PROJECT = Path(__file__).resolve().parent.parent / "signoff" / "clevra.toml"   # the project's own rows
PRINTED = re.compile(r"^\s*([a-z0-9_]+)\s*=\s*([-+0-9.eE]+)\s*$")

# Model figures: key in fit.json, heading, format
MODEL_COLUMNS = [
    ("model_gain_db",     "G (dB)",           "{:.2f}"),
    ("model_psat_dbm",    "Psat (dBm)",       "{:.2f}"),
    ("model_smoothness",  "p",                "{:.3f}"),
    ("model_tau_ns",      "tau (ns)",         "{:.3f}"),
    ("model_cpd_pf",      "Cpd (pF)",         "{:.2f}"),
    ("model_iq_ma",       "Iq (mA)",          "{:.1f}"),
    ("gain_error_db",     "gain error (dB)",  "{:.3f}"),
    ("wake_1db_ns",       "wake, transistors (ns)", "{:.2f}"),
    ("model_wake_1db_ns", "wake, model (ns)", "{:.2f}"),
]

PIN_COLUMNS = [
    ("model_cpd_pf", "capacitance (pF)",        "{:.2f}"),
    ("pd_delay_ns",  "delay from command (ns)", "{:.2f}"),
    ("pd_fall_ns",   "fall, 90 to 10 % (ns)",   "{:.2f}"),
]

# Coils that carry DC: the sparam figure of their current at rest and the
# compress figure at the 1-dB input
DC_COLUMNS = [
    ("Lc1", "ic1_ma", "ilc1_1db_ma"),
    ("Lc2", "ic2_ma", "ilc2_1db_ma"),
    ("Lc3", "ic3_ma", "ilc3_1db_ma"),
]


# Input rating: what compress prints at every corner and seed, what it adds
# where a collector reaches 1.6 V, and what the allowance takes from that run
RATING_FIGURES    = ["pin1db_dbm", "vce_limit_found", "pin_top_dbm", "isup_ss_ma"]
LIMIT_FIGURES     = ["pin_vce_limit_dbm", "vce_limit_stage", "vce_limit_past_db"]
ALLOWANCE_FIGURES = ["vce_limit_slope_mv_db", "isup_limit_ma"]
FAST_CORNERS      = ("fast_hot", "fast_cold")
SEEDS             = tuple(range(1, 9))   # the sign-off's fixed seeds of vce_peak_mismatch
TARGET_PAST       = 2.0     # dB, rating above each fast corner's 1-dB input

# The stated rating lies an allowance below the least crossing, rounded down
# to RATING_STEP, and the enable bench must have been driven there. The
# allowance is the sum of three voltages over the slope of the crossing
# collector's peak against input.
# Both measured by make allowance on the extracted core of commit c4f3508,
# with E1's return coupled to Lc1's winding (doc/notes/transient-step.md).
# Each is the largest over the fast corners and collectors. The step error is
# C2's at fast_hot's upper step. The drive held 81 ns puts C3 9.53 mV above
# the staircase over its last ns at fast_hot and 8.07 mV at fast_cold, whose
# crossing sets every rating, and the larger is carried.
STEP_ERROR_MV  = 3.24    # trap at 1 ps against 0.25 ps on the peaks, C2 at fast_hot
THERMAL_LAG_MV = 9.53    # staircase step against a drive held 81 ns, C3 at fast_hot
GRID_OHMS      = 0.2     # tile's grid from the regulator to the VCC pin
RATING_MARGIN  = 0.1     # dB, the allowance of a rating that has no slope of its own (make large-signal)
RATING_STEP    = 0.1     # dB
DRIVE_SLACK    = 0.01    # dB between the enable bench's drive and the stated rating
ENABLE_FIGURES = ["pin_dbm", "enable_peak_v", "enable_peak_stage", "enable_peak_run"]
ENABLE_SEEDED  = "fast_cold"   # the corner of the row enable_peak_mismatch
ENABLE_RUNS    = {1: "enable", 2: "burst onset", 3: "PD command", 4: "burst restart"}
VCE_LIMIT      = 1.6     # V

# Reference pins: the overvoltage bench's corner, and the pin capacitance at
# 1 GHz of the mirror bench's two sources (tables/source_mos.md), in pF
OVERVOLTAGE_CORNER = "fast_hot"
PINS               = (1, 2, 3)
SOURCE_PF          = {"small": {1: 0.673, 2: 0.673, 3: 1.341}, "fixture": {1: 1.348, 2: 1.348, 3: 2.694}}

# The same sources' mean output resistance from 0.15 to 0.35 V below VCC at
# slow_cold, in kohm: 0.2 V over the pin current times I(0.35)/I(0.15) less 1
# in tables/source_mos.md (1.0997 for the small sources, 1.0638 for the
# fixture's).
SOURCE_KOHM        = {"small": {1: 1.34, 2: 1.34, 3: 0.67}, "fixture": {1: 2.09, 2: 2.09, 3: 1.05}}
WAKE_CORNER        = "slow_cold"

# Reverse isolation and group delay. A centred difference is trusted while
# S21 turns by less than DELAY_TURN between neighbouring points.
DELAY_TURN = 0.5         # rad

# Gain against supply, from make supply-sweep. The second point is 1.15 V, as
# in the Makefile, because ngspice finds no operating point at 1.14 V, where a
# supply ramp shows one state only (doc/notes/supply-sweep-operating-point.md).
SUPPLY_TARGET = "make supply-sweep"
SUPPLY_CORNER = "typical"
SUPPLY_LEVELS = (1.08, 1.15, 1.2, 1.26, 1.32)   # V
SUPPLY_SLACK  = 1e-3     # V between the printed supply and its folder's
SUPPLY_BIAS   = ("vsup_v", "vcc_v", "ic1_ma", "ic2_ma", "ic3_ma")
SUPPLY_LABEL  = "run.txt"   # the run's name, written beside it by the Makefile


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def read_limits(path=LIMITS):
    try:
        rows = tomllib.loads(path.read_text())["spec"]
    except (FileNotFoundError, KeyError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"{path} does not give the specification rows ({error})") from None
    return rows


def read_values(root):
    path = spec_folder(root) / "values.csv"
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MeasurementError(f"{path} is missing") from None
    if not lines or lines[0].split(",")[:3] != ["row", "where", "value"]:
        raise MeasurementError(f"{path} does not start with the header row,where,value")
    values = {}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        try:
            values.setdefault(fields[0], {})[fields[1]] = float(fields[2])
        except (IndexError, ValueError):
            raise MeasurementError(f"{path} line {number} is not a row, a place and a number") from None
    return values


def read_fits(root):
    fits = {}
    for corner in CORNERS:
        path = corner_folder(root, "model", corner) / "fit.json"
        try:
            fits[corner] = json.loads(path.read_text())["figures"]
        except FileNotFoundError:
            raise MeasurementError(f"{path} is missing") from None
        except (json.JSONDecodeError, KeyError) as error:
            raise MeasurementError(f"{path} cannot be read ({error})") from None
    return fits


def printed_figures(path, names):
    """The name = value lines of a log, which must hold every one of names."""
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise MeasurementError(f"{path} is missing") from None
    found = {}
    for match in filter(None, map(PRINTED.match, text.splitlines())):
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise MeasurementError(f"{path} prints {match[1]} as '{match[2]}', not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{path} prints no {', '.join(missing)}")
    return found


def read_printed(root, bench, names, log="run.log", corners=CORNERS):
    """Figures that a deck (run.log) or its post script (post.log) printed at each corner."""
    return {corner: printed_figures(corner_folder(root, bench, corner) / log, names) for corner in corners}


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def grid(headings, rows):
    """An RST simple table."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(headings, *rows)]
    rule = "  ".join("=" * width for width in widths)
    def line(cells):
        return "  ".join(f"{cell:<{width}}" for cell, width in zip(cells, widths)).rstrip()

    lines = [rule, line(headings), rule] + [line(row) for row in rows]
    return "\n".join(lines + [rule])


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}{unit}")
    return " and ".join(parts) + (" (stretch)" if row.get("stretch") else "")


def characteristics_table(limits, values):
    rows = []
    for row in limits:
        name = row["name"]
        found = values.get(name)
        if not found:
            raise MeasurementError(f"the run holds no value of row {name}")
        if row.get("samples"):
            samples = {}
            for where, value in found.items():
                if " sample " in where:
                    samples.setdefault(where.split(" sample ")[0], []).append(value)
            if not samples:
                raise MeasurementError(f"the run holds no mismatch sample of row {name}")
            unknown = sorted(set(samples) - set(CORNERS))
            if unknown:
                raise MeasurementError(f"row {name} has samples at {', '.join(unknown)}, which is no corner")

            # Each corner's range in its own column
            cells = [f"{min(samples[corner]):.4g} to {max(samples[corner]):.4g} over {len(samples[corner])} samples"
                     if corner in samples else "" for corner in CORNERS]
        else:
            cells = [f"{found[corner]:.4g}" if corner in found else "" for corner in CORNERS]
            if not any(cells):
                raise MeasurementError(f"the run holds row {name} at none of the five corners")
        rows.append([name, limit_text(row)] + cells)
    return grid(["Row", "Limit", *CORNERS], rows)


def corner_table(fits, columns):
    rows = []
    for corner in CORNERS:
        try:
            rows.append([corner] + [form.format(fits[corner][key]) for key, _, form in columns])
        except KeyError as error:
            raise MeasurementError(f"the model bench at {corner} printed no {error}") from None
    return grid(["Corner", *(heading for _, heading, _ in columns)], rows)


def dc_table(rest, driven):
    headings, rows = ["Corner"], []
    for coil, _, _ in DC_COLUMNS:
        headings += [f"{coil} rest (mA)", f"{coil} 1 dB (mA)"]
    for corner in CORNERS:
        cells = [corner]
        for _, rest_key, driven_key in DC_COLUMNS:
            cells += [f"{rest[corner][rest_key]:.2f}", f"{driven[corner][driven_key]:.2f}"]
        rows.append(cells)
    return grid(headings, rows)


# ----------------------------------------------------------------------------
# Input rating
# ----------------------------------------------------------------------------

def run_label(corner, seed=None):
    return corner if seed is None else f"{corner} seed {seed}"


def run_folder(root, corner, seed=None):
    """A compress run's folder, named by signoff as the corner or CORNER_sample_SEED."""
    return corner_folder(root, "compress", corner if seed is None else f"{corner}_sample_{seed}")


def compress_runs(root, corners=CORNERS, fast=FAST_CORNERS, seeds=SEEDS):
    """compress's printed figures of each corner's nominal run and each seed of the fast corners, by
    run label, with the folder of each."""
    keys = [(corner, None) for corner in corners] + [(corner, seed) for corner in fast for seed in seeds]
    printed, folders = {}, {}
    for corner, seed in keys:
        label = run_label(corner, seed)
        folders[label] = run_folder(root, corner, seed)
        printed[label] = printed_figures(folders[label] / "post.log", RATING_FIGURES)
    corner_limits(printed, LIMIT_FIGURES + ALLOWANCE_FIGURES)
    return printed, folders


def corner_limits(printed, required=LIMIT_FIGURES):
    """Each run's input of its first collector at 1.6 V, or None where none reaches it."""
    limits = {}
    for where, found in printed.items():
        flag = found["vce_limit_found"]
        if flag not in (0, 1):
            raise MeasurementError(f"compress at {where} prints vce_limit_found = {flag:g}, neither 0 nor 1")
        missing = [name for name in required if name not in found]
        if flag == 1 and missing:
            raise MeasurementError(f"compress at {where} finds a collector at 1.6 V but prints no {', '.join(missing)}")
        limits[where] = found["pin_vce_limit_dbm"] if flag == 1 else None
    return limits


def input_rating(printed):
    """The largest input that holds every collector within 1.6 V in every run, the run that sets it,
    and whether a collector reaches 1.6 V there (False where it is only the top of a drive)."""
    limits = corner_limits(printed)
    bounds = {where: (limit, True) if limit is not None else (printed[where]["pin_top_dbm"], False)
              for where, limit in limits.items()}
    where = min(bounds, key=lambda name: bounds[name][0])
    return bounds[where][0], where, bounds[where][1]


def least_seed(printed, corner, seeds=SEEDS):
    """The label of the seed of one corner whose bound is least, the first of equals."""
    return input_rating({run_label(corner, seed): printed[run_label(corner, seed)] for seed in seeds})[1]


def allowance(found):
    """The rating's allowance in dB, with its parts in mV, from the figures of the run that sets the
    crossing: the slope of its first collector's peak there and the supply current's rise to it."""
    slope = found["vce_limit_slope_mv_db"]
    if not slope > 0:
        raise MeasurementError(f"the first collector's peak rises by {slope:g} mV/dB at the crossing, so the "
                               f"allowance cannot be turned into dB")
    rise = found["isup_limit_ma"] - found["isup_ss_ma"]

    # A supply current that falls under drive lifts the pin, which is not credited.
    regulator = GRID_OHMS * max(rise, 0.0)
    total = STEP_ERROR_MV + THERMAL_LAG_MV + regulator
    return {"step_mv": STEP_ERROR_MV, "lag_mv": THERMAL_LAG_MV, "regulator_mv": regulator, "rise_ma": rise,
            "total_mv": total, "slope_mv_db": slope, "db": total / slope}


def stated_rating(crossing, allowance_db=RATING_MARGIN):
    """The crossing less an allowance, rounded down to RATING_STEP."""
    return math.floor(round((crossing - allowance_db) / RATING_STEP, 6)) * RATING_STEP


def allowance_text(part, stage, where):
    """The sentences that give an allowance and its three parts."""
    return (f"The allowance is {part['total_mv']:.1f} mV over the slope of collector C{stage:g}'s peak at the "
            f"crossing, {part['slope_mv_db']:.1f} mV/dB ({where}). Its parts are the error of trap at 1 ps against "
            f"0.25 ps on the collector peaks ({part['step_mv']:.1f} mV), the thermal lag of a staircase step "
            f"against a held drive ({part['lag_mv']:.1f} mV) and the tile's regulator "
            f"({part['regulator_mv']:.1f} mV). The regulator restores the VCC pin under a long held drive, so it "
            f"raises every collector by the grid's {GRID_OHMS:g} ohm times the supply current's rise from small "
            f"signal to the crossing, {part['rise_ma']:.2f} mA.")


def enable_check(enable, allowance_mv, ceiling):
    """The stated rating, the enable bench's one drive, with its worst collector over the runs: peak, stage,
    run and where. The drive must lie on the rating's grid at or below the compress runs' rating (ceiling),
    and every collector of every run must stay within VCE_LIMIT less the allowance there."""
    stated = shared_drive(enable)
    if stated > ceiling + DRIVE_SLACK:
        raise MeasurementError(f"the enable bench drives {stated:.1f} dBm, above the {ceiling:.1f} dBm that the "
                               f"compress runs' crossing less its allowance gives (drive_dbm in benches/enable.sp)")
    worst = max(enable, key=lambda where: enable[where]["enable_peak_v"])
    found = enable[worst]
    run = ENABLE_RUNS.get(int(found["enable_peak_run"]))
    if run is None:
        raise MeasurementError(f"the enable bench at {worst} names run {found['enable_peak_run']:g}, not one of "
                               f"{sorted(ENABLE_RUNS)}")
    if found["enable_peak_v"] + allowance_mv / 1e3 > VCE_LIMIT:
        raise MeasurementError(f"at {stated:.1f} dBm collector C{found['enable_peak_stage']:g} peaks at "
                               f"{found['enable_peak_v']:.4f} V after the {run} at {worst}, above {VCE_LIMIT:g} V less "
                               f"the allowance of {allowance_mv:.2f} mV, so the rating must be lower "
                               f"(drive_dbm in benches/enable.sp)")
    return stated, found["enable_peak_v"], found["enable_peak_stage"], run, worst


def shared_drive(enable):
    """The one drive of every enable run, on the rating's grid: the stated rating."""
    drives = {where: found["pin_dbm"] for where, found in enable.items()}
    stated = RATING_STEP * round(min(drives.values()) / RATING_STEP)
    for where, drive in drives.items():
        if abs(drive - stated) > DRIVE_SLACK:
            raise MeasurementError(f"the enable bench at {where} was driven at {drive:.2f} dBm, not on a "
                                   f"{RATING_STEP:g} dB step shared by every run (drive_dbm in benches/enable.sp)")
    return stated


def stated_input_rating(root):
    """The stated rating of a finished sign-off run, the drive of its enable bench."""
    return shared_drive(read_printed(root, "enable", ["pin_dbm"], "post.log", FAST_CORNERS))


def enable_runs(root):
    """The enable bench's figures at both fast corners and over the seeds of ENABLE_SEEDED."""
    enable = read_printed(root, "enable", ENABLE_FIGURES, "post.log", FAST_CORNERS)
    for seed in SEEDS:
        folder = corner_folder(root, "enable", f"{ENABLE_SEEDED}_sample_{seed}")
        enable[run_label(ENABLE_SEEDED, seed)] = printed_figures(folder / "post.log", ENABLE_FIGURES)
    return enable


def rating_currents(folders, rating):
    """Each choke's DC current (mA) at the crossing, in each run."""
    currents = {}
    for where, folder in folders.items():
        steps = compress.read_steps(folder)
        found = compress.at_input(steps, rating, [f"i{choke}_ma" for choke in compress.CHOKES])
        currents[where] = [found[f"i{choke}_ma"] for choke in compress.CHOKES]
    return currents


def rating_rows(printed):
    """The runs of the table: every corner's nominal run, then each fast corner's least seed."""
    rows = {corner: (corner, "nominal") for corner in CORNERS}
    for corner in FAST_CORNERS:
        label = least_seed(printed, corner)
        rows[label] = (corner, label.split(" seed ")[1])
    return rows


def rating_block(printed, found_rating, currents, enable, rows):
    rating, setter, reached = found_rating
    if not reached:
        raise MeasurementError(f"no collector reaches 1.6 V in any run, so the allowance has no slope to turn it "
                               f"into dB (top of the drive {rating:.2f} dBm at {setter})")
    part = allowance(printed[setter])
    ceiling = stated_rating(rating, part["db"])
    stated, peak, stage, run, hottest = enable_check(enable, part["total_mv"], ceiling)
    headings = ["Corner", "Seed", "1-dB input (dBm)", "First at 1.6 V", "Crossing (dBm)", "Past 1 dB (dB)"]
    headings += [f"{coil} at crossing (mA)" for coil, _, _ in DC_COLUMNS]
    lines = []
    for where, (corner, seed) in rows.items():
        found = printed[where]
        if found["vce_limit_found"] == 0:
            cells = ["none", f"above {found['pin_top_dbm']:.2f}", ""]
        else:
            cells = [f"C{found['vce_limit_stage']:g}", f"{found['pin_vce_limit_dbm']:.2f}",
                     f"{found['vce_limit_past_db']:.2f}"]
        lines.append([corner, seed, f"{found['pin1db_dbm']:.2f}", *cells,
                      *(f"{value:.2f}" for value in currents[where])])
    largest = [max(currents[where][index] for where in rows) for index in range(len(DC_COLUMNS))]
    lines.append(["largest", "", "", "", "", "", *(f"{value:.2f}" for value in largest)])

    seeds = (f"Each seeded row is the fast corner's least crossing over its {len(SEEDS)} mismatch seeds, with the "
             f"seed that sets it.")
    sentence = (f"The crossing is the least over every row, {rating:.2f} dBm of available power, set by collector "
                f"C{printed[setter]['vce_limit_stage']:g} at {setter}.")
    margins = {corner: rating - printed[corner]["pin1db_dbm"] for corner in FAST_CORNERS}
    met = all(margin >= TARGET_PAST for margin in margins.values())
    places = " and ".join(f"{abs(margin):.2f} dB {'above' if margin >= 0 else 'below'} the 1-dB input of {corner}"
                          for corner, margin in margins.items())
    verdict = (f"It lies {places}, so the design target of {TARGET_PAST:g} dB above each fast corner's 1-dB input "
               f"is {'met' if met else 'not met'}.")
    statement = (f"The crossing less an allowance of {part['db']:.3f} dB, rounded down to {RATING_STEP:g} dB, is "
                 f"{ceiling:.1f} dBm. {allowance_text(part, printed[setter]['vce_limit_stage'], setter)}")
    seeded = sum(1 for where in enable if " seed " in where)
    margin = (VCE_LIMIT - peak) * 1e3 - part["total_mv"]
    enabled = (f"The datasheet states the rating as {stated:.1f} dBm, the drive of the enable bench, which reads "
               f"every collector across the enable from a long power-down, the burst onset with a 0.1 ns edge, the "
               f"burst's end and restart after the gap that lifted the restart most in make burst-gap, and the PD "
               f"command under the drive, at both fast corners and on {seeded} seeds of {ENABLE_SEEDED}. "
               f"The worst is C{stage:g} after the {run} at {hottest}, {peak:.4f} V, which with the allowance lies "
               f"{margin:.2f} mV under {VCE_LIMIT:g} V.")
    paragraphs = [f"{seeds} {sentence} {verdict}", statement, enabled]
    return "\n\n".join([grid(headings, lines), *(textwrap.fill(text, 76) for text in paragraphs)])


# ----------------------------------------------------------------------------
# Drive window
# ----------------------------------------------------------------------------
# compress reads the output at the stated rating and the least input that
# gives 4 dBm from its own staircase. The window is read at every corner and
# on the seeds of the corner of least gain.

WINDOW_FIGURES = ["pout_rating_dbm", "pin_4dbm_dbm", "window_db"]
WINDOW_SEEDED  = "slow_hot"
WINDOW_TARGET  = 1.0     # dB


def window_runs(root):
    """compress's drive window figures at every corner and on the seeds of WINDOW_SEEDED, by run label."""
    found = {corner: printed_figures(run_folder(root, corner) / "post.log", WINDOW_FIGURES) for corner in CORNERS}
    for seed in SEEDS:
        found[run_label(WINDOW_SEEDED, seed)] = printed_figures(run_folder(root, WINDOW_SEEDED, seed) / "post.log",
                                                                WINDOW_FIGURES)
    return found


def window_block(found, rating):
    """One row a run with its output at the rating, its least input for 4 dBm and its window, and the
    least window over every run against the design target."""
    rows = [[where, f"{figures['pout_rating_dbm']:.2f}", f"{figures['pin_4dbm_dbm']:.2f}", f"{figures['window_db']:.2f}"]
            for where, figures in found.items()]
    least = min(found, key=lambda where: found[where]["window_db"])
    window = found[least]["window_db"]
    low = min(found, key=lambda where: found[where]["pout_rating_dbm"])
    text = (f"At the rating of {rating:.1f} dBm the least output is {found[low]['pout_rating_dbm']:.2f} dBm ({low}). "
            f"The least window is {window:.2f} dB ({least}), so every corner and seed delivers "
            f"{compress.OUTPUT_DBM:g} dBm from {rating - window:.2f} dBm of available input up to the rating, and the "
            f"design target of a window of at least {WINDOW_TARGET:g} dB is {'met' if window >= WINDOW_TARGET else 'missed'}.")
    headings = ["Run", "Output at the rating (dBm)", f"Least input for {compress.OUTPUT_DBM:g} dBm (dBm)", "Window (dB)"]
    return f"{grid(headings, rows)}\n\n{textwrap.fill(text, 76)}"


def window_figures(root):
    return window_block(window_runs(root), stated_input_rating(root))


# ----------------------------------------------------------------------------
# Reference pins
# ----------------------------------------------------------------------------

def overvoltage_block(printed, limit):
    """Each pin's current at VCC and voltage above VCC at 1 uA in power-down."""
    found = printed[OVERVOLTAGE_CORNER]
    rows = [[f"IREF{pin}", f"{found[f'iref{pin}_at_vcc_na']:.0f}", f"{found[f'iref{pin}_over_vcc_v']:.3f}"]
            for pin in PINS]
    worst = min(PINS, key=lambda pin: found[f"iref{pin}_over_vcc_v"])
    least = found[f"iref{worst}_over_vcc_v"]
    if least < limit:
        raise MeasurementError(f"IREF{worst} takes 1 uA at {least:.3f} V above VCC, below the rating of "
                               f"{limit:g} V")
    text = (f"The least is {least:.3f} V, on IREF{worst}, so the rating is VCC + {limit:g} V, which the row "
            f"iref_overvoltage holds (overvoltage bench at {OVERVOLTAGE_CORNER}).")
    return f"{grid(['Pin', 'At VCC (nA)', 'Above VCC at 1 uA (V)'], rows)}\n\n{textwrap.fill(text, 76)}"


def interface_block(values, mirror, wake):
    """The reference pins' requirements, each with the run that shows it."""
    headroom = values["iref_headroom"]
    corner = min(headroom, key=headroom.get)
    worst = {source: max(found[f"{source}_peak_ratio"] for found in mirror.values()) for source in SOURCE_PF}
    ranges = ", ".join(f"{SOURCE_PF['small'][pin]:.2f} to {SOURCE_PF['fixture'][pin]:.2f} pF on IREF{pin}"
                       for pin in PINS)
    resistances = ", ".join(f"{SOURCE_KOHM['small'][pin]:.2f} to {SOURCE_KOHM['fixture'][pin]:.2f} kohm on "
                            f"IREF{pin}" for pin in PINS)
    rows = [
        ["Current into the pin", "1.5, 1.5 and 3.0 mA at 27 C within 1 %, in proportion to absolute temperature, "
                                 "at the pin's own voltage, while enabled",
         "every bench prints it and fails beyond 1 % (benches/fixture_trim.sp)"],
        ["Compliance below VCC", f"0.15 V; the pin sits {headroom[corner]:.3f} V below VCC at least, at {corner}",
         "sparam, row iref_headroom"],
        ["Source capacitance at 1 GHz", ranges,
         f"mirror, row mirror_peaking: at most {worst['fixture']:.3f} (fixture) and {worst['small']:.3f} (small)"],
        ["Source output resistance", resistances, "the same two sources of the mirror bench"],
        ["References in power-down", f"may run or be gated by PD; wake-up {wake['wakeup']:.1f} ns running and "
         f"{wake['wakeup_gated']:.1f} ns gated, at {WAKE_CORNER}", "wakeup and wakeup_gated"],
        ["Pin above VCC", "section 3.2", "overvoltage, row iref_overvoltage"],
        ["Power-up", "VCC first, or the references from VCC", "section 3.2"],
    ]
    return grid(["Requirement", "Value", "Run"], rows)


def overvoltage_figures(root):
    limit = next(row["min"] for row in read_limits(PROJECT) if row["name"] == "iref_overvoltage")
    names = [f"iref{pin}_{name}" for pin in PINS for name in ("at_vcc_na", "over_vcc_v")]
    return overvoltage_block(read_printed(root, "overvoltage", names, "post.log", (OVERVOLTAGE_CORNER,)), limit)


def interface_figures(root):
    mirror = read_printed(root, "mirror", [f"{source}_peak_ratio" for source in SOURCE_PF], "post.log")
    wake = {bench: read_printed(root, bench, ["t_wake_ns"], "post.log", (WAKE_CORNER,))[WAKE_CORNER]["t_wake_ns"]
            for bench in ("wakeup", "wakeup_gated")}
    return interface_block(read_values(root), mirror, wake)


# ----------------------------------------------------------------------------
# Reverse isolation and group delay
# ----------------------------------------------------------------------------

def isolation_and_delay(network, path):
    """S12 at 27 GHz and its greatest in the band, and the group delay of S21 across the band."""
    frequency = network.f
    centre = sparam.point(network, sparam.CENTRE, path)
    low, high = sparam.point(network, sparam.BAND[0], path), sparam.point(network, sparam.BAND[1], path)
    if low == 0 or high == len(frequency) - 1:
        raise MeasurementError(f"{path} has no point outside the band, so the delay at its edges has no centred "
                               f"difference")
    band = np.arange(low, high + 1)
    s12 = np.abs(network.s[:, 0, 1])
    s21 = network.s[:, 1, 0]
    if not (s12[band].all() and np.abs(s21[low - 1:high + 2]).all()):
        raise MeasurementError(f"{path} holds S12 or S21 at exactly zero in the band")

    # Centred difference over neighbouring points
    phase = np.unwrap(np.angle(s21[low - 1:high + 2]))
    turn = np.abs(np.diff(phase))
    if turn.max() > DELAY_TURN:
        where = frequency[low - 1 + int(np.argmax(turn))] / 1e9
        raise MeasurementError(f"{path} turns S21 by {turn.max():.2f} rad between neighbouring points from "
                               f"{where:g} GHz, too coarse a step for its group delay")
    omega = 2 * np.pi * frequency[low - 1:high + 2]
    delay = -(phase[2:] - phase[:-2]) / (omega[2:] - omega[:-2])

    worst = band[int(np.argmax(s12[band]))]
    return {"s12_27g_db":        db20(s12[centre]),
            "s12_band_max_db":   db20(s12[worst]),
            "f_s12_max_ghz":     frequency[worst] / 1e9,
            "delay_27g_ps":      delay[centre - low] * 1e12,
            "delay_band_min_ps": delay.min() * 1e12,
            "delay_band_max_ps": delay.max() * 1e12,
            "step_ghz":          np.diff(frequency[low - 1:high + 2]).max() / 1e9}


def small_signal_block(figures):
    rows = [[corner, f"{found['s12_27g_db']:.2f}", f"{found['s12_band_max_db']:.2f}", f"{found['f_s12_max_ghz']:.1f}",
             f"{found['delay_27g_ps']:.1f}", f"{found['delay_band_min_ps']:.1f}", f"{found['delay_band_max_ps']:.1f}"]
            for corner, found in figures.items()]
    headings = ["Corner", "S12 at 27 GHz (dB)", "S12 in band, worst (dB)", "at (GHz)", "Delay at 27 GHz (ps)",
                "Delay in band, least (ps)", "Delay in band, greatest (ps)"]

    isolation = max(figures, key=lambda corner: figures[corner]["s12_band_max_db"])
    shortest = min(figures, key=lambda corner: figures[corner]["delay_band_min_ps"])
    longest = max(figures, key=lambda corner: figures[corner]["delay_band_max_ps"])
    step = max(found["step_ghz"] for found in figures.values())
    text = (f"S12 is highest at {isolation}, {figures[isolation]['s12_band_max_db']:.2f} dB at "
            f"{figures[isolation]['f_s12_max_ghz']:.1f} GHz. Across the band and the corners the group delay lies "
            f"between {figures[shortest]['delay_band_min_ps']:.1f} ps ({shortest}) and "
            f"{figures[longest]['delay_band_max_ps']:.1f} ps ({longest}). It is a centred difference of the phase "
            f"of S21 over the sweep's {step:g} GHz step.")
    return f"{grid(headings, rows)}\n\n{textwrap.fill(text, 76)}"


def small_signal_figures(root):
    networks = read_corners(root, "sparam", read_sparam)
    path = spec_folder(root) / "sparam"
    return small_signal_block({corner: isolation_and_delay(network, path / corner / "sparam.dat")
                               for corner, network in networks.items()})


# ----------------------------------------------------------------------------
# Wake-up and turn-off
# ----------------------------------------------------------------------------

def wakeup_block(printed, label):
    rows = [[corner, f"{found['t_wake_ns']:.2f}", f"{found['t_off_ns']:.2f}"] for corner, found in printed.items()]
    wake = max(printed, key=lambda corner: printed[corner]["t_wake_ns"])
    off = max(printed, key=lambda corner: printed[corner]["t_off_ns"])
    text = (f"The wake-up is longest at {wake}, {printed[wake]['t_wake_ns']:.2f} ns, and the turn-off at {off}, "
            f"{printed[off]['t_off_ns']:.2f} ns, in the wakeup bench of the {label}.")
    return f"{grid(['Corner', 'Wake-up (ns)', 'Turn-off (ns)'], rows)}\n\n{textwrap.fill(text, 76)}"


# ----------------------------------------------------------------------------
# Gain against supply
# ----------------------------------------------------------------------------

def supply_label(folder):
    """The name of the supply sweep's run, which the Makefile writes beside it."""
    if folder is None:
        raise MeasurementError(f"no supply sweep was given (--supply-sweep), the folder that {SUPPLY_TARGET} "
                               f"writes")
    if not Path(folder).is_dir():
        raise MeasurementError(f"{folder} is missing, so the supply table has no run; {SUPPLY_TARGET} makes it")
    path = Path(folder) / SUPPLY_LABEL
    try:
        label = " ".join(path.read_text().split())
    except FileNotFoundError:
        raise MeasurementError(f"{path} is missing, so the supply sweep is unfinished or not named; "
                               f"{SUPPLY_TARGET} writes it") from None
    if not label:
        raise MeasurementError(f"{path} is empty, so the supply sweep is not named; {SUPPLY_TARGET} writes it")
    return label


def supply_point(folder, level):
    """The sparam figures and bias lines of one supply's run, which must have been driven at that supply."""
    run = Path(folder) / "spec" / "sparam" / f"{SUPPLY_CORNER}_vdd_{level:g}"
    if not run.is_dir():
        raise MeasurementError(f"{run} is missing; {SUPPLY_TARGET} runs every supply")
    found = sparam.measure(run)
    bias = printed_figures(run / "run.log", SUPPLY_BIAS)
    if abs(bias["vsup_v"] - level) > SUPPLY_SLACK:
        raise MeasurementError(f"{run / 'run.log'} gives the supply as {bias['vsup_v']:g} V, not {level:g} V")
    return found | bias


def supply_block(points, label):
    rows = [[f"{level:.2f}", f"{found['vcc_v']:.3f}", f"{found['s21_27g_db']:.2f}", f"{found['s11_band_max_db']:.2f}",
             f"{found['s22_band_max_db']:.2f}", f"{found['ic1_ma'] + found['ic2_ma'] + found['ic3_ma']:.1f}"]
            for level, found in points.items()]
    headings = ["Supply (V)", "VCC pin (V)", "S21 at 27 GHz (dB)", "S11 in band, worst (dB)",
                "S22 in band, worst (dB)", "Lc1 + Lc2 + Lc3 (mA)"]
    low, high = min(points), max(points)
    change = points[high]["s21_27g_db"] - points[low]["s21_27g_db"]
    text = (f"S21 at 27 GHz moves by {change:+.2f} dB from {low:g} to {high:g} V. The figures come from the "
            f"{label}.")
    return f"{grid(headings, rows)}\n\n{textwrap.fill(text, 76)}"


def supply_figures(folder):
    label = supply_label(folder)
    return supply_block({level: supply_point(folder, level) for level in SUPPLY_LEVELS}, label), label


# ----------------------------------------------------------------------------
# Datasheet blocks
# ----------------------------------------------------------------------------

def replace_block(text, name, body, label, writer="clevra/characteristics.py", command="make datasheet"):
    begin, end = f".. {name} begin", f".. {name} end"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise MeasurementError(f"the datasheet must hold the lines '{begin}' and '{end}' once each, in order")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    note = f"\n.. Written by {writer} from the {label}; {command} rewrites it.\n\n"
    return f"{head}{begin}{note}{body}\n\n{end}{tail}"


def input_rating_block(root):
    printed, folders = compress_runs(root)
    found_rating = input_rating(printed)
    rows = rating_rows(printed)
    currents = rating_currents({where: folders[where] for where in rows}, found_rating[0])
    return rating_block(printed, found_rating, currents, enable_runs(root), rows)


def block_writers(root, label, supply=None):
    """Each datasheet block and the function that writes it, with the run it comes from."""
    writers = {
        "characteristics": lambda: characteristics_table(read_limits(), read_values(root)),
        "project rows":    lambda: characteristics_table(read_limits(PROJECT), read_values(root)),
        "model":           lambda: corner_table(read_fits(root), MODEL_COLUMNS),
        "pd pin":          lambda: corner_table(read_fits(root), PIN_COLUMNS),
        "coil currents":   lambda: dc_table(read_printed(root, "sparam", [key for _, key, _ in DC_COLUMNS]),
                                            read_printed(root, "compress", [key for _, _, key in DC_COLUMNS],
                                                         "post.log")),
        "input rating":    lambda: input_rating_block(root),
        "drive window":    lambda: window_figures(root),
        "overvoltage":     lambda: overvoltage_figures(root),
        "reference interface": lambda: interface_figures(root),
        "small signal":    lambda: small_signal_figures(root),
        "wakeup":          lambda: wakeup_block(read_printed(root, "wakeup", ["t_wake_ns", "t_off_ns"], "post.log"),
                                                label),
    }
    named = {name: lambda write=write: (write(), label) for name, write in writers.items()}
    return named | {"supply": lambda: supply_figures(supply)}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="clevra.characteristics")
    parser.add_argument("run_root", type=Path, help="folder that holds spec/ of a signoff run")
    parser.add_argument("datasheet", type=Path, help="RST datasheet whose marked blocks are rewritten")
    parser.add_argument("--run", default="signoff run", help="name of the run")
    parser.add_argument("--only", action="append", help="rewrite only this block (repeatable)")
    parser.add_argument("--supply-sweep", type=Path, help="folder of make supply-sweep, for the supply table")
    options = parser.parse_args(arguments)
    writers = block_writers(options.run_root, options.run, options.supply_sweep)
    unknown = sorted(set(options.only or []) - set(writers))
    if unknown:
        print(f"clevra.characteristics: no block {', '.join(unknown)}", file=sys.stderr)
        return 1
    try:
        blocks = {name: write() for name, write in writers.items() if not options.only or name in options.only}
        text = options.datasheet.read_text()
        for name, (body, label) in blocks.items():
            text = replace_block(text, name, body, label)
    except (MeasurementError, OSError) as error:
        print(f"clevra.characteristics: {error}", file=sys.stderr)
        return 1
    options.datasheet.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

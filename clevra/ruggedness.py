# ============================================================================
# ruggedness.py  --  collector peak into a mismatched load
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

from clevra import compress
from clevra.characteristics import grid, replace_block
from clevra.model import macro_text, simulate, spiceinit
from clevra.waveform import (FREQUENCY, RESISTANCE, MeasurementError, available_power, dbm, fundamental,
                             load_power, window_peak)

# ----------------------------------------------------------------------------
# Sweep and limits
# ----------------------------------------------------------------------------

ROOT    = Path(__file__).resolve().parent.parent
DECK    = ROOT / "benches" / "ruggedness.sp"
FIXTURE = ROOT / "benches" / "fixture.sp"

# Each VSWR is 16 runs of 20 ns, about 40 minutes two at a time, so the grid
# only brackets the 1.2 that the rise at 2:1, scaled with gamma, points to.
CORNERS        = ("fast_hot", "fast_cold")
PHASES         = tuple(range(0, 360, 45))   # degrees of gamma at RFOUT
VSWR           = 2.0                        # design target
RATING_GRID    = (1.2, 1.1)                 # tried below VSWR, largest first
DESIGN_PEAK    = 1.6                        # V, collector-emitter
RUN_END        = 20e-9                      # s, as the deck's tran
SETTLED_CYCLES = 27                         # cycles a window, 1 ns
SIMULTANEOUS   = 2                          # ngspice runs at once

# Settling and load checks between the last two windows
PEAK_DRIFT     = 1e-3                       # V
POWER_DRIFT    = 0.01                       # dB
GAMMA_ERROR    = 0.01                       # magnitude
ANGLE_ERROR    = 1.0                        # degrees

# Collectors by stage, each against its own emitter port, with their record fields
STAGES  = {1: "vce1", 2: "vce2", 3: "vce"}
PEAKS   = {1: "vce1_peak_v", 2: "vce2_peak_v", 3: "vce_peak_v"}

VECTORS = ("src", "out", "iout", "far", *STAGES.values())
FIELDS  = ("corner", "vswr", "phase_deg", "drive_dbm", "pin_dbm", "load_r_ohm", "load_x_ohm", "gamma_mag",
           "gamma_deg", "pout_dbm", *PEAKS.values(), "worst_peak_v", "worst_stage", "peak_drift_mv",
           "power_drift_db", "status")


# ----------------------------------------------------------------------------
# Load
# ----------------------------------------------------------------------------

def magnitude(vswr):
    return (vswr - 1) / (vswr + 1)


def line_end(vswr):
    """The deck's termination, whose reflection the line rotates to the phase."""
    return RESISTANCE * vswr


def nominal_gamma(phase, vswr=VSWR):
    return magnitude(vswr) * cmath.exp(1j * math.radians(phase))


def impedance(gamma):
    return RESISTANCE * (1 + gamma) / (1 - gamma)


def reflection(impedance_value):
    return (impedance_value - RESISTANCE) / (impedance_value + RESISTANCE)


def angle_difference(first, second):
    return (first - second + 180) % 360 - 180


# ----------------------------------------------------------------------------
# Collector peaks
# ----------------------------------------------------------------------------

def worst_collector(peaks):
    """The stage of the highest peak, the lowest stage of equals, and that peak."""
    stage = max(sorted(peaks), key=lambda number: peaks[number])
    return stage, peaks[stage]


def peak_fields(peaks):
    """Record fields of each stage's collector peak and the worst of them."""
    stage, peak = worst_collector(peaks)
    fields = {PEAKS[number]: peaks[number] for number in STAGES}
    fields.update(worst_peak_v=peak, worst_stage=stage)
    return fields


def checked_peaks(record, where):
    """A measured record's collector peaks, every stage present and the worst agreeing with them."""
    peaks = {}
    for stage, name in PEAKS.items():
        value = record.get(name)
        if not isinstance(value, float) or not math.isfinite(value):
            raise MeasurementError(f"{where} has no collector peak of stage {stage} ({name})")
        peaks[stage] = value
    stage, peak = record.get("worst_stage"), record.get("worst_peak_v")
    if stage not in peaks or peak != peaks[stage] or peak != max(peaks.values()):
        raise MeasurementError(f"{where} gives a worst collector peak that is not the highest of its stages")
    return peaks


# ----------------------------------------------------------------------------
# One phase
# ----------------------------------------------------------------------------

def window_figures(time, signals, start, cycles, end_resistance):
    stop = start + cycles / FREQUENCY
    voltage = fundamental(time, signals["out"], start, cycles)
    current = fundamental(time, signals["iout"], start, cycles)
    if abs(current) <= 0:
        raise MeasurementError(f"iout carries no 27 GHz tone from {start * 1e9:.3f} ns")
    far = abs(fundamental(time, signals["far"], start, cycles))
    if far <= 0:
        raise MeasurementError(f"far carries no 27 GHz tone from {start * 1e9:.3f} ns")
    return {
        "pin_dbm":    dbm(available_power(abs(fundamental(time, signals["src"], start, cycles)))),
        "load":       voltage / current,
        "pout_dbm":   dbm(load_power(far, end_resistance)),
        "peaks":      {stage: window_peak(time, signals[name], start, stop) for stage, name in STAGES.items()},
    }


def measure_phase(table, phase, run_end=RUN_END, vswr=VSWR):
    """Figures of the last settled nanosecond of one run, checked against the one before."""
    time = table.require_scale("time")
    if time[-1] < run_end * (1 - 1e-6):
        raise MeasurementError(f"the run ends at {time[-1] * 1e9:.3f} ns, short of {run_end * 1e9:g} ns")
    signals = {name: table.vector(name) for name in VECTORS}

    span = SETTLED_CYCLES / FREQUENCY
    last = window_figures(time, signals, time[-1] - span, SETTLED_CYCLES, line_end(vswr))
    before = window_figures(time, signals, time[-1] - 2 * span, SETTLED_CYCLES, line_end(vswr))

    # Settling of every collector
    for stage in STAGES:
        drift = last["peaks"][stage] - before["peaks"][stage]
        if abs(drift) > PEAK_DRIFT:
            raise MeasurementError(f"the collector peak of stage {stage} moves by {drift * 1e3:.2f} mV over "
                                   f"the last nanosecond, so the run has not settled")
    stage, _ = worst_collector(last["peaks"])
    peak_drift = last["peaks"][stage] - before["peaks"][stage]
    power_drift = last["pout_dbm"] - before["pout_dbm"]
    if abs(power_drift) > POWER_DRIFT:
        raise MeasurementError(f"the output power moves by {power_drift:.3f} dB over the last nanosecond, "
                               f"so the run has not settled")

    # Load seen at RFOUT
    gamma = reflection(last["load"])
    expected = nominal_gamma(phase, vswr)
    error = angle_difference(math.degrees(cmath.phase(gamma)), phase)
    if abs(abs(gamma) - abs(expected)) > GAMMA_ERROR or abs(error) > ANGLE_ERROR:
        raise MeasurementError(f"RFOUT sees gamma {abs(gamma):.4f} at {math.degrees(cmath.phase(gamma)):.1f} "
                               f"degrees, not {abs(expected):.4f} at {phase} degrees")

    return {
        "phase_deg":      phase,
        "pin_dbm":        last["pin_dbm"],
        "load_r_ohm":     last["load"].real,
        "load_x_ohm":     last["load"].imag,
        "gamma_mag":      abs(gamma),
        "gamma_deg":      math.degrees(cmath.phase(gamma)) % 360,
        "pout_dbm":       last["pout_dbm"],
        **peak_fields(last["peaks"]),
        "peak_drift_mv":  peak_drift * 1e3,
        "power_drift_db": power_drift,
    }


def worst(records):
    """The measured record of the highest collector peak of any stage, the first of equals."""
    measured = [record for record in records if record.get("status") == "measured"]
    if not measured:
        raise MeasurementError("no phase was measured")
    for record in measured:
        checked_peaks(record, f"{record.get('corner')} at {record.get('phase_deg')} degrees")
    return max(measured, key=lambda record: record["worst_peak_v"])


def vswr_steps(records, corners=CORNERS, phases=PHASES):
    """Each VSWR run, largest first, with its worst phase and whether every collector of every phase held."""
    swept, steps = {(corner, phase) for corner in corners for phase in phases}, []
    for vswr in sorted({record["vswr"] for record in records}, reverse=True):
        found = {}
        for record in records:
            if record["vswr"] != vswr:
                continue
            key = (record["corner"], record["phase_deg"])
            if key not in swept:
                raise MeasurementError(f"VSWR {vswr:g} has a record of {key[0]} at {key[1]} degrees, "
                                       f"which is not in the sweep")
            if key in found:
                raise MeasurementError(f"VSWR {vswr:g} has two records of {key[0]} at {key[1]} degrees")
            if record.get("status") == "measured":
                checked_peaks(record, f"VSWR {vswr:g}, {key[0]} at {key[1]} degrees")
            found[key] = record

        # A phase that is missing or was not measured does not hold.
        measured = [record for record in found.values() if record.get("status") == "measured"]
        unmeasured = len(swept) - len(measured)
        above = len(above_target(measured))
        steps.append({"vswr": vswr, "worst": worst(measured) if measured else None, "above": above,
                      "unmeasured": unmeasured, "phases": len(swept),
                      "held": above == 0 and unmeasured == 0})
    return steps


def load_rating(steps):
    """The largest VSWR run at which every phase held, or None."""
    held = [step["vswr"] for step in steps if step["held"]]
    return max(held) if held else None


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def compress_folder(root, corner):
    return root / corner / "compress" / "spec" / "compress" / corner


def one_db_drive(folder):
    """Available input power of the 1-dB point of a compress run."""
    figures = compress.measure(folder)
    return figures["pin1db_dbm"], figures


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


def write_deck(folder, header, drive, phase, deck=DECK, vswr=VSWR):
    text = deck.read_text()
    pa, fixture = ".include ../spice/clevra_pa.sp", ".include fixture.sp"
    if pa not in text or fixture not in text:
        raise MeasurementError(f"{deck} no longer includes the macro and the fixture as expected")
    text = text.replace(pa, "\n".join(header + [macro_text()])).replace(fixture, f".include {FIXTURE}")
    text = set_parameter(text, "drive_dbm", f"{drive:.4f}", deck)
    text = set_parameter(text, "phase", f"{phase}", deck)
    text = set_parameter(text, "vswr", f"{vswr:g}", deck)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / "run.sp").write_text(text)


def run_phase(folder, corner, header, drive, phase, deck=DECK, run_end=RUN_END, vswr=VSWR):
    record = {"corner": corner, "vswr": vswr, "phase_deg": phase, "drive_dbm": drive}
    try:
        # Warnings are errors here too, so that a broken record cannot pass with a NaN.
        with warnings.catch_warnings(), np.errstate(all="raise", under="ignore"):
            warnings.simplefilter("error")
            write_deck(folder, header, drive, phase, deck, vswr)
            table = simulate(folder, f"ruggedness run at {corner}, VSWR {vswr:g}, {phase} degrees")
            record.update(measure_phase(table, phase, run_end, vswr))
        record["status"] = "measured"
    except MeasurementError as error:
        record["status"] = " ".join(str(error).split())
    except Exception as error:
        record["status"] = f"crashed with {type(error).__name__}: {error}"
    return record


def sweep(root, corners=CORNERS, phases=PHASES, deck=DECK, run_end=RUN_END, vswr=VSWR, simultaneous=SIMULTANEOUS):
    drives, jobs, missing = {}, [], {}
    for corner in corners:
        folder = compress_folder(root, corner)
        try:
            drives[corner] = one_db_drive(folder)[0]
            header = kit_header(folder)
        except MeasurementError as error:
            missing[corner] = f"no 1-dB drive: {' '.join(str(error).split())}"
            continue
        for phase in phases:
            folder = root / corner / f"vswr_{vswr:g}" / f"phase_{phase:03d}"
            jobs.append((folder, corner, header, drives[corner], phase))

    with ThreadPoolExecutor(max_workers=simultaneous) as pool:
        futures = [pool.submit(run_phase, *job, deck, run_end, vswr) for job in jobs]
        records = [future.result() for future in futures]

    # A corner without its drive is recorded as failed at every phase.
    for corner, reason in missing.items():
        records += [{"corner": corner, "vswr": vswr, "phase_deg": phase, "drive_dbm": math.nan, "status": reason}
                    for phase in phases]
    order = {corner: index for index, corner in enumerate(corners)}
    return drives, sorted(records, key=lambda record: (order[record["corner"]], record["phase_deg"]))


# ----------------------------------------------------------------------------
# Records and tables
# ----------------------------------------------------------------------------

def write_records(path, records):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, FIELDS)
        writer.writeheader()
        for record in records:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in record.items()})


def read_records(path):
    """Records as write_records leaves them, with their numbers back as floats."""
    try:
        with open(path, newline="") as stream:
            reader = csv.DictReader(stream)
            header = tuple(reader.fieldnames or ())

            # Records of the output collector alone must not rate the load.
            missing = [PEAKS[stage] for stage in (1, 2) if PEAKS[stage] not in header]
            if header and missing:
                raise MeasurementError(f"{path} holds no driver collector peaks ({', '.join(missing)}), so its "
                                       f"phases give the output collector only and cannot rate the load")
            if header != FIELDS:
                raise MeasurementError(f"{path} does not start with the header {','.join(FIELDS)}")
            rows = list(reader)
    except FileNotFoundError:
        raise MeasurementError(f"{path} is missing") from None
    if not rows:
        raise MeasurementError(f"{path} holds no phase")

    records = []
    for number, row in enumerate(rows, 2):
        record = {"corner": row["corner"], "status": row["status"]}
        try:
            record["vswr"] = float(row["vswr"])
            record["phase_deg"] = int(row["phase_deg"])
            measured = row["status"] == "measured"
            names = [name for name in FIELDS[3:-1] if name != "worst_stage"] if measured else ["drive_dbm"]
            record.update({name: float(row[name]) for name in names})
            if measured:
                record["worst_stage"] = int(row["worst_stage"])
        except (TypeError, ValueError):
            raise MeasurementError(f"{path} line {number} is not a whole record") from None
        if not record["vswr"] > 1 or not math.isfinite(record["vswr"]):
            raise MeasurementError(f"{path} line {number} has no VSWR above 1")
        if measured:
            checked_peaks(record, f"{path} line {number}")
        records.append(record)
    return records


def drives_of(records):
    return {record["corner"]: record["drive_dbm"] for record in records if math.isfinite(record["drive_dbm"])}


def ohms(value):
    reactance = round(value.imag, 1) + 0.0
    return f"{value.real:.1f} {'-' if reactance < 0 else '+'} j{abs(reactance):.1f}"


def above_target(records):
    return [record for record in records
            if record.get("status") == "measured" and record["worst_peak_v"] > DESIGN_PEAK]


def summary(records):
    found, above = worst(records), above_target(records)
    verdict = (f"above {DESIGN_PEAK:g} V at {len(above)} of {len(records)} phases" if above
               else f"within {DESIGN_PEAK:g} V at every phase")
    return (f"worst collector peak {found['worst_peak_v']:.3f} V on stage {found['worst_stage']} at "
            f"{found['corner']}, {found['phase_deg']} degrees, {verdict}")


def rating(drives, records):
    """The datasheet's sentences on the drive and the worst phase."""
    found, above = worst(records), above_target(records)
    drive = " and ".join(f"{value:.2f} dBm at {corner}" for corner, value in drives.items())
    text = [f"The drive was {drive}.",
            f"The worst collector peak of the three stages is {found['worst_peak_v']:.3f} V, on stage "
            f"{found['worst_stage']} at {found['corner']} and {found['phase_deg']} degrees."]
    if above:
        text.append(f"It exceeds {DESIGN_PEAK:g} V at {len(above)} of the {len(records)} phases, so a 2:1 "
                    f"VSWR load at every phase does not keep every collector within {DESIGN_PEAK:g} V.")
    else:
        text.append(f"A 2:1 VSWR load keeps every collector within {DESIGN_PEAK:g} V at every phase.")
    return textwrap.fill(" ".join(text), 76)


def printed_table(drives, records):
    rows = []
    for record in records:
        row = [f"{record['vswr']:g}", record["corner"], f"{record['phase_deg']}"]
        if record["status"] == "measured":
            load = complex(record["load_r_ohm"], record["load_x_ohm"])
            row += [ohms(load), f"{record['pout_dbm']:.2f}"]
            row += [f"{record[name]:.3f}" for name in PEAKS.values()] + [f"{record['worst_stage']}"]
        else:
            row += [""] * (3 + len(PEAKS))
        rows.append(row + [record["status"]])
    drive = ", ".join(f"{corner} {value:.2f} dBm" for corner, value in drives.items())
    headings = ["VSWR", "Corner", "Phase (deg)", "Load (ohm)", "Pout (dBm)"]
    headings += [f"C{stage} peak (V)" for stage in PEAKS] + ["Worst stage", "Status"]
    table = grid(headings, rows)
    return f"1-dB drive into 50 ohm: {drive}\n{table}"


def datasheet_table(drives, records):
    """One row a phase, with the output power, worst collector peak and its stage of each corner."""
    found = {(record["corner"], record["phase_deg"]): record for record in records}
    corners = list(drives)
    rows = []
    for phase in sorted({record["phase_deg"] for record in records}):
        row = [f"{phase}", ohms(impedance(nominal_gamma(phase)))]
        for corner in corners:
            record = found.get((corner, phase))
            if record is None or record["status"] != "measured":
                raise MeasurementError(f"{corner} at {phase} degrees was not measured")
            checked_peaks(record, f"{corner} at {phase} degrees")
            row += [f"{record['pout_dbm']:.2f}", f"{record['worst_peak_v']:.3f}", f"{record['worst_stage']}"]
        rows.append(row)
    headings = ["Phase (deg)", "Load (ohm)"]
    for corner in corners:
        headings += [f"{corner} Pout (dBm)", f"{corner} Vce peak (V)", f"{corner} Stage"]
    return f"{grid(headings, rows)}\n\n{rating(drives, records)}"


def rating_text(steps):
    """The datasheet's sentences on the load rating and the grid it was found on."""
    rating, tried = load_rating(steps), ", ".join(f"{step['vswr']:g}:1" for step in steps)
    phases = steps[0]["phases"]
    if rating is None:
        text = (f"None of the VSWRs run ({tried}) kept every collector within {DESIGN_PEAK:g} V at every "
                f"phase, so no load-mismatch rating is given at this drive.")
    else:
        larger = [step["vswr"] for step in steps if step["vswr"] > rating]
        text = (f"The load rating is {rating:g}:1, the largest VSWR run at which every collector stayed "
                f"within {DESIGN_PEAK:g} V at all {phases} phases.")
        if larger:
            text += (f" The VSWRs were run from the largest down ({tried}), stopping at the first that held, "
                     f"so the rating is bounded by that grid, and no VSWR between {rating:g}:1 and "
                     f"{min(larger):g}:1 was run.")
        else:
            text += f" No VSWR above {rating:g}:1 was run, so the rating is at least {rating:g}:1."
    return textwrap.fill(text, 76)


def rating_table(steps):
    """One row a VSWR run, with its worst phase."""
    rows = []
    for step in steps:
        if step["unmeasured"] or step["worst"] is None:
            raise MeasurementError(f"{step['unmeasured']} phases at VSWR {step['vswr']:g} were not measured")
        found = step["worst"]
        rows.append([f"{step['vswr']:g}:1", f"{magnitude(step['vswr']):.3f}", f"{found['worst_peak_v']:.3f}",
                     f"{found['worst_stage']}", found["corner"], f"{found['phase_deg']}",
                     f"{step['above']} of {step['phases']}"])
    headings = ["VSWR", "Gamma", "Worst Vce peak (V)", "Stage", "Corner", "Phase (deg)", f"Above {DESIGN_PEAK:g} V"]
    return f"{grid(headings, rows)}\n\n{rating_text(steps)}"


def step_summary(step):
    if step["worst"] is None:
        return f"VSWR {step['vswr']:g}: no phase measured"
    found = step["worst"]
    verdict = "holds" if step["held"] else (f"{step['above']} above {DESIGN_PEAK:g} V, "
                                             f"{step['unmeasured']} not measured")
    return (f"VSWR {step['vswr']:g}: worst collector peak {found['worst_peak_v']:.3f} V on stage "
            f"{found['worst_stage']} at {found['corner']}, {found['phase_deg']} degrees, {verdict} "
            f"({step['phases']} phases)")


def search(root, path, grid_vswr=RATING_GRID, simultaneous=SIMULTANEOUS):
    """The design target's sweep, then each VSWR of the grid until every phase holds.

    A step with a phase that was not measured ends the search, because a
    smaller VSWR could then be rated past a failed check."""
    write_records(path, sweep(root, simultaneous=simultaneous)[1])
    records = read_records(path)
    steps = vswr_steps(records)
    print(step_summary(steps[-1]), flush=True)
    for vswr in grid_vswr:
        if steps[-1]["held"] or steps[-1]["unmeasured"]:
            break
        write_records(path, records + sweep(root, vswr=vswr, simultaneous=simultaneous)[1])
        records = read_records(path)
        steps = vswr_steps(records)
        print(step_summary(steps[-1]), flush=True)
    return records, steps


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="clevra.ruggedness")
    parser.add_argument("root", type=Path, help="records folder that holds CORNER/compress of each corner")
    parser.add_argument("--datasheet", type=Path, help="RST datasheet whose ruggedness block is rewritten")
    parser.add_argument("--run", default="make ruggedness", help="name of the run, for the datasheet")
    parser.add_argument("--jobs", type=int, default=SIMULTANEOUS, help="ngspice runs at once")
    options = parser.parse_args(arguments)
    if options.jobs < 1:
        parser.error(f"--jobs must be at least 1, not {options.jobs}")
    try:
        # The tables are written from the records file, as it is kept.
        records, steps = search(options.root, options.root / "ruggedness.csv", simultaneous=options.jobs)
        drives = drives_of(records)
        target = [record for record in records if record["vswr"] == VSWR]
        print(printed_table(drives, records))
        if any(record["status"] == "measured" for record in target):
            print(summary(target))
        failed = [record for record in records if record["status"] != "measured"]
        if failed:
            raise MeasurementError(f"{len(failed)} of {len(records)} phases were not measured")
        rating = load_rating(steps)
        tried = ", ".join(f"{step['vswr']:g}" for step in steps)
        print(rating_table(steps))
        print(f"load rating: {'none' if rating is None else f'VSWR {rating:g}'} of the VSWRs run ({tried})")
        if options.datasheet:
            text = options.datasheet.read_text()
            blocks = {"ruggedness": datasheet_table(drives, target), "ruggedness rating": rating_table(steps)}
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

# ============================================================================
# sigma.py  --  mirror pins and input ratings at 3 sigma
# ============================================================================

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from clevra import fixture, mirror, ruggedness
from clevra.characteristics import (DRIVE_SLACK, ENABLE_RUNS, ENABLE_SEEDED, RATING_STEP, VCE_LIMIT,
                                    printed_figures, shared_drive)
from clevra.waveform import MeasurementError

# ----------------------------------------------------------------------------
# Runs and limits
# ----------------------------------------------------------------------------

SAMPLES        = 32
SIGMAS         = 3
MIRROR_CORNERS = ("fast_hot", "slow_cold", "slow_hot")
MIRROR_LIMIT   = 1.2
RATING_CORNER  = ENABLE_SEEDED       # fast_cold, which sets both macros' 50 ohm rating
LOWER_STEPS    = 5                   # most steps of RATING_STEP that a rating is lowered
MACROS         = {"pa": 0, "pc": 1}
SOURCES        = {"pa": "extracted core", "pc": "schematic with estimated wire loads"}
ENABLE_FIGURES = ["pin_dbm", "enable_peak_v", "enable_peak_stage", "enable_peak_run"]
SAMPLE_FOLDER  = re.compile(r"_sample_(\d+)$")
COLLECTORS     = {"pa": {1: "C1", 2: "C2", 3: "C3"}, "pc": {1: "C1", 2: "C2", 3: "C3A", 4: "C3B"}}

# Where the datasheet states each macro's 50 ohm allowance (mV): clevra_pa's in the input rating block
# that make datasheet writes, clevra_pc's in its ratings table
ALLOWANCE_TEXT = {"pa": re.compile(r"The allowance is ([0-9.]+) mV over the slope"),
                  "pc": re.compile(r"Allowance below 1\.6 V ([0-9.]+) mV")}
ALLOWANCE_PART = {"pa": (".. input rating begin", ".. input rating end"), "pc": ("12.7 Ratings", None)}


# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

def statistics(values):
    """The mean, sample standard deviation and mean plus SIGMAS standard deviations of values by seed,
    with the highest seed and its value (the lower seed of equals)."""
    if len(values) < 2:
        raise MeasurementError(f"{len(values)} seeds give no standard deviation")
    seeds = sorted(values)
    array = np.array([values[seed] for seed in seeds], dtype=float)
    if not np.all(np.isfinite(array)):
        seed = seeds[int(np.flatnonzero(~np.isfinite(array))[0])]
        raise MeasurementError(f"seed {seed} gives {values[seed]}, not a number")
    mean, deviation = float(array.mean()), float(array.std(ddof=1))
    worst = seeds[int(np.argmax(array))]
    return {"count": len(seeds), "mean": mean, "sd": deviation, "bound": mean + SIGMAS * deviation,
            "worst_seed": worst, "worst": float(values[worst])}


def holds(found, limit):
    return found["bound"] <= limit


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def simulate(config, bench, corner, samples, jobs, out, at=()):
    """One signoff sim of a bench at one or more corners over samples seeds, into out, with its log beside
    it. signoff sim exits non-zero on a missed row, which is let pass, because every run is read here."""
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", str(samples), "-j", str(jobs),
               "--out", str(out)]
    for name, value in at:
        command += ["--at", f"{name}={value}"]
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out.parent / f"{out.name}.log", "w") as log:
        code = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
    print(f"{' '.join(command)}: exit {code}", flush=True)
    return " ".join(command)


def sample_folders(out, bench, corner, samples):
    """Each seed's run folder of a signoff sim at one corner, by seed, and a line for each seed of 1 to
    samples that has none. The nominal run, which signoff also makes, is not among them."""
    spec = out / "spec" / bench
    found = {}
    if spec.is_dir():
        for folder in sorted(spec.iterdir()):
            match = SAMPLE_FOLDER.search(folder.name)
            if match and folder.name.startswith(f"{corner}_"):
                found[int(match[1])] = folder
    problems = [f"{bench} at {corner} seed {seed}: no run folder in {spec} (see {out.parent / f'{out.name}.log'})"
                for seed in range(1, samples + 1) if seed not in found]
    problems += [f"{bench} at {corner} seed {seed}: a seed beyond the {samples} asked for" for seed in found
                 if not 1 <= seed <= samples]
    return {seed: folder for seed, folder in found.items() if 1 <= seed <= samples}, problems


def seed_figures(folders, names, where, reader=None):
    """Each seed's figures, by seed, from its post.log (or reader(folder, figures)), and a line for each seed
    that gives none."""
    figures, problems = {}, []
    for seed, folder in sorted(folders.items()):
        try:
            found = printed_figures(folder / "post.log", names)
            bad = [name for name in names if not math.isfinite(found[name])]
            if bad:
                raise MeasurementError(f"{folder / 'post.log'} prints {bad[0]} as {found[bad[0]]}")
            figures[seed] = reader(folder, found) if reader else found
        except MeasurementError as error:
            problems.append(f"{where} seed {seed}: {error}")
        except (OSError, ValueError, ArithmeticError) as error:
            problems.append(f"{where} seed {seed}: {type(error).__name__}: {error}")
    return figures, problems


def fail_on(problems):
    """Every seed with no value printed by name, then one failure for all of them."""
    for line in problems:
        print(line, file=sys.stderr)
    if problems:
        raise MeasurementError(f"{len(problems)} runs gave no value, so no record is written")


# ----------------------------------------------------------------------------
# Mirror pins
# ----------------------------------------------------------------------------

def pin_ratio(figures, pin):
    """A pin's peak ratio, the worse of the fixture's and the small source's."""
    return max(figures[f"{source}_z{pin}_peak_ratio"] for source in mirror.SOURCES)


def mirror_pins(out, macro, samples, corners=MIRROR_CORNERS):
    """Each pin's peak ratio statistics at each corner, by (pin, corner), from one signoff sim of the mirror
    bench at every corner."""
    pins = mirror.PINS_PC if macro == "pc" else mirror.PINS
    names = [f"{source}_z{pin}_peak_ratio" for source in mirror.SOURCES for pin in pins]

    def reader(folder, found):
        if fixture.macro(folder / "run.log") != MACROS[macro]:
            raise MeasurementError(f"{folder} is no run of clevra_{macro}")
        return found

    values, problems = {}, []
    for corner in corners:
        folders, missing = sample_folders(out, "mirror", corner, samples)
        figures, broken = seed_figures(folders, names, f"mirror at {corner}", reader)
        problems += missing + broken
        for pin in pins:
            values[(pin, corner)] = {seed: pin_ratio(found, pin) for seed, found in figures.items()}
    fail_on(problems)
    return {(pin, corner): statistics(values[(pin, corner)]) for pin in pins for corner in corners}


# ----------------------------------------------------------------------------
# Mode changes
# ----------------------------------------------------------------------------

def enable_reader(macro, drive, vswr=ruggedness.MATCHED, phase=0.0):
    """A reader of one seed's enable run, which must be of the macro, have been driven at drive and, into a
    mismatched load, have seen that load's reflection before the PD command."""
    def reader(folder, found):
        if fixture.macro(folder / "run.log") != MACROS[macro]:
            raise MeasurementError(f"{folder} is no run of clevra_{macro}")
        if drive is not None and abs(found["pin_dbm"] - drive) > DRIVE_SLACK:
            raise MeasurementError(f"{folder} was driven at {found['pin_dbm']:.3f} dBm, not at {drive:.1f} dBm")
        if vswr != ruggedness.MATCHED:
            ruggedness.check_load(ruggedness.modes_load(folder), phase, vswr, f"in {folder} before the PD command")
        if int(found["enable_peak_run"]) not in ENABLE_RUNS:
            raise MeasurementError(f"{folder} names run {found['enable_peak_run']:g}, not one of {sorted(ENABLE_RUNS)}")
        return found
    return reader


def enable_case(config, out, macro, samples, jobs, drive=None, vswr=ruggedness.MATCHED, phase=0.0):
    """The highest collector across the mode changes over the seeds at RATING_CORNER, at the bench's own
    drive (the rating) where drive is None, with the drive that every seed shared."""
    at = [] if drive is None else [("drive_dbm", f"{drive:.1f}")]
    if vswr != ruggedness.MATCHED:
        at += [("vswr", f"{vswr:g}"), ("phase", ruggedness.phase_text(phase))]
    command = simulate(config, "enable", RATING_CORNER, samples, jobs, out, at)
    folders, missing = sample_folders(out, "enable", RATING_CORNER, samples)
    where = f"enable at {RATING_CORNER}" + ("" if vswr == ruggedness.MATCHED else f" into {vswr:g}:1 at "
                                            f"{ruggedness.phase_text(phase)} degrees")
    figures, broken = seed_figures(folders, ENABLE_FIGURES, where, enable_reader(macro, drive, vswr, phase))
    fail_on(missing + broken)
    stated = shared_drive({f"seed {seed}": found for seed, found in figures.items()})
    found = statistics({seed: figures[seed]["enable_peak_v"] for seed in figures})
    worst = figures[found["worst_seed"]]
    stage = int(worst["enable_peak_stage"])
    if stage not in COLLECTORS[macro]:
        raise MeasurementError(f"{where} seed {found['worst_seed']} names collector {stage}, not one of clevra_{macro}'s")
    return found | {"drive_dbm": stated, "collector": COLLECTORS[macro][stage],
                    "run": ENABLE_RUNS[int(worst["enable_peak_run"])], "command": command}


def lowered(run, rating, limit, where, steps=LOWER_STEPS):
    """Each drive's statistics from run(drive), drive None for the rating, then each RATING_STEP below the
    rating until mean plus SIGMAS standard deviations holds within limit, at most steps below it."""
    tried = [run(None)]
    rating = tried[0]["drive_dbm"] if rating is None else rating
    for step in range(1, steps + 1):
        if holds(tried[-1], limit):
            return tried
        tried.append(run(round(rating - step * RATING_STEP, 1)))
    if holds(tried[-1], limit):
        return tried
    raise MeasurementError(f"{where} does not hold at {SIGMAS} sigma {steps} steps of {RATING_STEP:g} dB below its "
                           f"rating of {rating:.1f} dBm: {tried[-1]['bound']:.4f} V at {tried[-1]['drive_dbm']:.1f} "
                           f"dBm, above {limit:.4f} V")


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

def stated_allowance(datasheet, macro):
    """The 50 ohm rating's allowance (mV) as the datasheet states it once for the macro."""
    text = datasheet.read_text()
    start, end = ALLOWANCE_PART[macro]
    if text.count(start) != 1 or (end is not None and text.count(end) != 1):
        raise MeasurementError(f"{datasheet} does not hold '{start}' once, where clevra_{macro}'s allowance is stated")
    part = text.split(start)[1]
    part = part.split(end)[0] if end is not None else part
    found = ALLOWANCE_TEXT[macro].findall(" ".join(part.split()))
    if len(found) != 1:
        raise MeasurementError(f"{datasheet} states clevra_{macro}'s allowance {len(found)} times after '{start}', "
                               f"not once")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasurementError(f"{datasheet} states clevra_{macro}'s allowance as '{found[0]}' mV") from None
    if not 0 < value < 100:
        raise MeasurementError(f"{datasheet} states clevra_{macro}'s allowance as {value:g} mV")
    return value


def vswr_ratings(path, vswrs):
    """Each VSWR's rating, worst phase and limit, from make ruggedness's ratings, which must hold every one
    of vswrs."""
    ratings = ruggedness.read_ratings(path)
    missing = [vswr for vswr in vswrs if vswr not in ratings]
    if missing:
        raise MeasurementError(f"{path} rates no VSWR {missing[0]:g}")
    return {vswr: ratings[vswr] for vswr in vswrs}


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def row(cells):
    return "| " + " | ".join(cells) + " |"


def table(headings, lines):
    return [row(headings), "|" + "---|" * len(headings), *(row(line) for line in lines)]


def verdict(found, limit):
    return "holds" if holds(found, limit) else "missed"


def pin_lines(pins, names):
    lines = []
    for (pin, corner), found in pins.items():
        lines.append([names[pin], corner, f"{found['mean']:.4f}", f"{found['sd']:.4f}", f"{found['bound']:.4f}",
                      f"{found['worst_seed']}", f"{found['worst']:.4f}", f"{MIRROR_LIMIT:g}",
                      verdict(found, MIRROR_LIMIT)])
    return lines


def load_name(vswr):
    return "50 ohm" if vswr == ruggedness.MATCHED else f"{vswr:g}:1"


def rating_lines(cases):
    lines = []
    for case in cases:
        for found in case["tried"]:
            lines.append([load_name(case["vswr"]), "" if case["vswr"] == ruggedness.MATCHED
                          else ruggedness.phase_text(case["phase_deg"]), f"{found['drive_dbm']:.1f}",
                          f"{found['mean']:.4f}", f"{1e3 * found['sd']:.1f}", f"{found['bound']:.4f}",
                          f"{found['worst_seed']}", f"{found['worst']:.4f}", found["collector"], found["run"],
                          f"{case['limit_v']:.4f}", verdict(found, case["limit_v"])])
    return lines


def summary(cases):
    sentences = []
    for case in cases:
        first, last = case["tried"][0], case["tried"][-1]
        steps = len(case["tried"]) - 1
        if steps == 0:
            sentences.append(f"The {load_name(case['vswr'])} rating of {first['drive_dbm']:.1f} dBm holds at {SIGMAS} "
                             f"sigma, {1e3 * (case['limit_v'] - first['bound']):.1f} mV within its limit.")
        else:
            sentences.append(f"The {load_name(case['vswr'])} rating of {first['drive_dbm']:.1f} dBm misses at "
                             f"{SIGMAS} sigma by {1e3 * (first['bound'] - case['limit_v']):.1f} mV and holds "
                             f"{steps} {'step' if steps == 1 else 'steps'} of {RATING_STEP:g} dB lower, at "
                             f"{last['drive_dbm']:.1f} dBm.")
    return " ".join(sentences)


def record(macro, run, samples, pins, cases, commands, ruggedness_source=None):
    names = fixture.PIN_NAMES[MACROS[macro]]
    mirror_missed = [key for key, found in pins.items() if not holds(found, MIRROR_LIMIT)]
    lines = [f"<!-- Generated by clevra/sigma.py (make sigma{' MACRO=pc' if macro == 'pc' else ''}). "
             "Do not edit by hand. -->", "", f"# clevra_{macro} at {SIGMAS} sigma", "",
             f"These figures come from the {run}, on the {SOURCES[macro]}, over seeds 1 to {samples} of each corner "
             f"named. Each figure's mean and standard deviation (sample, n - 1) are taken over the seeds, without "
             f"the nominal part, and a figure holds at {SIGMAS} sigma when its mean plus {SIGMAS} standard deviations "
             f"stays within its limit. The worst seed is the one of the highest value.", "",
             "## 1. Mirror pins", "",
             f"The table below gives each IREF pin's peak ratio, the worse of the fixture's and the small source's "
             f"peak over the pin's minimum from 10 MHz to 1 GHz, from the mirror bench at "
             f"{', '.join(MIRROR_CORNERS[:-1])} and {MIRROR_CORNERS[-1]}.", "",
             *table(["Pin", "Corner", "Mean", "SD", "Mean + 3 SD", "Worst seed", "Worst", "Limit", "At 3 sigma"],
                    pin_lines(pins, names)), ""]
    if mirror_missed:
        lines.append(f"{len(mirror_missed)} of {len(pins)} pins and corners miss {MIRROR_LIMIT:g} at {SIGMAS} sigma: "
                     + ", ".join(f"{names[pin]} at {corner}" for pin, corner in mirror_missed) + ".")
    else:
        lines.append(f"Every pin holds {MIRROR_LIMIT:g} at {SIGMAS} sigma at every corner.")
    phases = (f" Each mismatched load is run at the phase and rating of the run that sets its rating across the mode "
              f"changes in the {ruggedness_source}, and its limit is 1.6 V less that row's allowance."
              if ruggedness_source else " No mismatched load was run." if macro == "pa" else "")
    lines += ["", "## 2. Input ratings", "",
              f"The table below gives the highest collector across the enable bench's four mode changes (the enable "
              f"from power-down, the burst onset, the burst restart and the PD command) at {RATING_CORNER}, at each "
              f"rating and at each {RATING_STEP:g} dB step below it that was run. The 50 ohm limit is "
              f"{VCE_LIMIT:g} V less the allowance that the datasheet states for clevra_{macro}.{phases} The "
              f"collector and the run are those of the worst seed.", "",
              *table(["Load", "Phase (deg)", "Drive (dBm)", "Mean (V)", "SD (mV)", "Mean + 3 SD (V)", "Worst seed",
                      "Worst (V)", "Collector", "Run", "Limit (V)", "At 3 sigma"], rating_lines(cases)), "",
              summary(cases), "", "The runs were made by these commands, in order.", "", "```text", *commands, "```",
              ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="clevra.sigma")
    parser.add_argument("config", type=Path, help="signoff configuration of the macro")
    parser.add_argument("root", type=Path, help="folder for the runs")
    parser.add_argument("record", type=Path, help="Markdown record to write")
    parser.add_argument("--macro", choices=sorted(MACROS), default="pa")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="seeds a corner")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--datasheet", type=Path, required=True, help="datasheet that states the allowances")
    parser.add_argument("--ratings", type=Path, help="make ruggedness's ratings.csv, for the mismatched loads")
    parser.add_argument("--vswrs", default="", help="mismatched VSWRs to run, with commas between them")
    parser.add_argument("--run", required=True, help="name of the run, for the record")
    options = parser.parse_args(arguments)
    if options.samples < 2:
        parser.error(f"--samples must be at least 2, not {options.samples}")
    if options.jobs < 1:
        parser.error(f"--jobs must be at least 1, not {options.jobs}")
    try:
        vswrs = ruggedness.listed_vswrs(options.vswrs) if options.vswrs else []
        if vswrs and options.ratings is None:
            raise MeasurementError("the mismatched loads need --ratings, make ruggedness's ratings.csv")
        allowance = stated_allowance(options.datasheet, options.macro)
        rated = vswr_ratings(options.ratings, vswrs) if vswrs else {}
        options.root.mkdir(parents=True, exist_ok=True)

        # Mirror pins
        commands = [simulate(options.config, "mirror", ",".join(MIRROR_CORNERS), options.samples, options.jobs,
                             options.root / "mirror")]
        pins = mirror_pins(options.root / "mirror", options.macro, options.samples)
        for (pin, corner), found in pins.items():
            print(f"mirror IREF pin {pin} at {corner}: mean {found['mean']:.4f}, sd {found['sd']:.4f}, "
                  f"mean + 3 sd {found['bound']:.4f}, worst seed {found['worst_seed']} {found['worst']:.4f}", flush=True)

        # Ratings, 50 ohm first
        loads = [(ruggedness.MATCHED, 0.0, None, VCE_LIMIT - allowance / 1e3)]
        loads += [(vswr, found["phase_deg"], found["rating_dbm"], found["limit_v"]) for vswr, found in rated.items()]
        cases = []
        for vswr, phase, rating, limit in loads:
            def run(drive, vswr=vswr, phase=phase, rating=rating):
                drive = rating if drive is None else drive
                name = f"enable_{load_name(vswr).replace(' ', '_').replace(':1', '')}" + (
                    "" if drive is None else f"_{drive:.1f}")
                found = enable_case(options.config, options.root / name, options.macro, options.samples,
                                    options.jobs, drive, vswr, phase)
                print(f"enable into {load_name(vswr)} at {found['drive_dbm']:.1f} dBm: mean {found['mean']:.4f} V, "
                      f"sd {1e3 * found['sd']:.1f} mV, mean + 3 sd {found['bound']:.4f} V against {limit:.4f} V, "
                      f"worst seed {found['worst_seed']} {found['worst']:.4f} V", flush=True)
                return found
            tried = lowered(run, rating, limit, f"the {load_name(vswr)} rating")
            cases.append({"vswr": vswr, "phase_deg": phase, "limit_v": limit, "tried": tried})

        commands += [found["command"] for case in cases for found in case["tried"]]
        source = next(iter(rated.values()))["source"] if rated else None
        text = record(options.macro, options.run, options.samples, pins, cases, commands, source)
    except (MeasurementError, OSError) as error:
        print(f"clevra.sigma: {error}", file=sys.stderr)
        return 1
    options.record.parent.mkdir(parents=True, exist_ok=True)
    options.record.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ============================================================================
# returns.py  --  sensitivity to each emitter return's link
# ============================================================================

import argparse
import re
import subprocess
import sys
import textwrap
import warnings
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from clevra import compress, fixture, sparam
from clevra.characteristics import SEEDS, grid, replace_block
from clevra.enable import spice_number
from clevra.model import run_ngspice, spiceinit
from clevra.ruggedness import header_supply, kit_header
from clevra.waveform import MeasurementError

# ----------------------------------------------------------------------------
# Cases and limits
# ----------------------------------------------------------------------------

ROOT    = Path(__file__).resolve().parent.parent
MACRO   = ROOT / "spice" / "clevra_pa.sp"
PROGRAM = "clevra.returns"
BLOCK   = "return sensitivity"

CORNER       = "slow_hot"
RETURNS      = (1, 2, 3)
ADDED_PH     = (5, 10)
SIMULTANEOUS = 2            # ngspice runs at once
REPRODUCED   = 0.01         # dB, nominal rerun against the sign-off run's own figures

# The plan's target: OP1dB at slow_hot with 5 pH more on E3 than is carried,
# nominal and over the seeds of op1db_mismatch
TARGET_RETURN     = 3
TARGET_ADDED_PH   = 5
TARGET_DBM        = 5.0
SEEDED_TARGET_DBM = 4.5

# Figures by bench: key, table heading and format
FIGURES = {
    "sparam":   [("s21_27g_db", "S21 at 27 GHz", "{:.2f}"), ("s22_band_max_db", "S22 in band, worst", "{:.2f}")],
    "compress": [("op1db_dbm", "OP1dB", "{:.2f}")],
}
RECORDS  = {"sparam": "sparam.dat", "compress": "compress.dat"}
MEASURES = {"sparam": sparam.measure, "compress": compress.measure}


# ----------------------------------------------------------------------------
# Return links
# ----------------------------------------------------------------------------

def parameter_pattern(stage):
    return re.compile(rf"^\.param\s+le{stage}\s*=", re.IGNORECASE)


def link_line(stage, macro=MACRO):
    """The macro's parameter line of one return's link, as signoff writes it into a deck, without its
    comment."""
    try:
        lines = Path(macro).read_text().splitlines()
    except FileNotFoundError:
        raise MeasurementError(f"{macro} is missing, so the return links are unknown") from None
    found = [line.split("$", 1)[0].rstrip() for line in lines if parameter_pattern(stage).match(line)]
    if len(found) != 1:
        raise MeasurementError(f"{macro} sets le{stage} on {len(found)} lines, not on one")
    return found[0]


def link_value(line, stage):
    """The link's inductance (H) on its parameter line."""
    match = re.search(rf"\ble{stage}\s*=\s*(\S+)", line)
    if match is None:
        raise MeasurementError(f"'{line}' gives no value of le{stage}")
    return spice_number(match[1])


def raised_line(line, stage, added_ph):
    value = link_value(line, stage) * 1e12 + added_ph
    return re.sub(rf"(\ble{stage}\s*=\s*)\S+", lambda match: f"{match[1]}{round(value, 6):g}p", line, count=1)


def link_place(lines, stage, line, deck):
    """The index of a return's parameter line in a deck, which must hold it exactly once."""
    places = [index for index, held in enumerate(lines) if held.rstrip() == line]
    if len(places) != 1:
        raise MeasurementError(f"{deck} holds the line '{line}' {len(places)} times, not once, so le{stage} "
                               f"cannot be changed alone (a deck made before the macro's links changed holds "
                               f"it none)")
    return places[0]


def with_link(text, stage, added_ph, line, deck):
    """The deck's text with one return's link raised by added_ph on its own parameter line."""
    lines = text.split("\n")
    lines[link_place(lines, stage, line, deck)] = raised_line(line, stage, added_ph)
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_folder(root, bench, seed=None):
    """A finished sign-off run's folder of one bench at slow_hot, named by signoff as the corner or
    CORNER_sample_SEED."""
    return Path(root) / "spec" / bench / (CORNER if seed is None else f"{CORNER}_sample_{seed}")


def case_name(case):
    return "nominal" if case is None else f"le{case[0]}_plus_{case[1]:g}p"


def describe(bench, case, seed=None):
    what = f"{bench} at {CORNER}"
    what += ", as carried" if case is None else f", {case[1]:g} pH more on E{case[0]}"
    return what if seed is None else f"{what}, seed {seed}"


def write_case(source, folder, case, links, seed=None):
    """The finished run's deck with its cells from their own folder and at most one link raised, as
    folder/run.sp, and the run's supply (V)."""
    header = kit_header(source, seed)
    path = source / "run.sp"
    lines = path.read_text().split("\n")
    text = "\n".join(header + lines[lines.index(".include cells.spice") + 1:])
    for stage, line in links.items():
        link_place(lines, stage, line, path)
    if case is not None:
        stage, added_ph = case
        text = with_link(text, stage, added_ph, links[stage], path)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / "run.sp").write_text(text)
    return header_supply(header)


def run_deck(folder, bench, what):
    """folder/run.sp run by ngspice one thread, which must write the bench's record."""
    if bench == "compress":
        run_ngspice(folder, what)
    else:
        with open(folder / "run.log", "w") as log:
            result = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT)
        if result.returncode != 0:
            raise MeasurementError(f"ngspice stopped with code {result.returncode} on the {what} "
                                   f"(see {folder / 'run.log'})")
    if not (folder / RECORDS[bench]).is_file():
        raise MeasurementError(f"the {what} wrote no {RECORDS[bench]} (see {folder / 'run.log'})")


def measure(folder, bench, vdd, what):
    """The bench's own figures of a run, with the tile held as rated."""
    try:
        # Warnings are errors, so that a broken record cannot pass with a NaN.
        with warnings.catch_warnings(), np.errstate(all="raise", under="ignore"):
            warnings.simplefilter("error")
            return fixture.check(folder / "run.log", vdd) | MEASURES[bench](folder)
    except MeasurementError as error:
        raise MeasurementError(f"{folder}: {error}") from None
    except (ArithmeticError, ValueError, RuntimeWarning) as error:
        raise MeasurementError(f"{folder}: the {what} crashed with {type(error).__name__}: {error}") from None


def run_case(root, out, bench, case, links, seed=None):
    source = run_folder(root, bench, seed)
    if not source.is_dir():
        raise MeasurementError(f"{source} is missing, so {root} holds no finished {bench} run at {CORNER}"
                               + ("" if seed is None else f" on seed {seed}"))
    folder = Path(out) / bench / ("" if seed is None else f"seed_{seed}") / case_name(case)
    what = f"{describe(bench, case, seed)} run"
    vdd = write_case(source, folder, case, links, seed)
    run_deck(folder, bench, what)
    return measure(folder, bench, vdd, what)


def reference(root, bench, links, seed=None):
    """The figures of the finished run's own folder, as the sign-off measured it, whose deck must hold
    every link line of the macro."""
    source = run_folder(root, bench, seed)
    if not source.is_dir():
        raise MeasurementError(f"{source} is missing, so {root} holds no finished {bench} run at {CORNER}")
    lines = (source / "run.sp").read_text().split("\n")
    for stage, line in links.items():
        link_place(lines, stage, line, source / "run.sp")
    return measure(source, bench, header_supply(kit_header(source, seed)), f"sign-off {bench} run")


def cases():
    return [None] + [(stage, added) for stage in RETURNS for added in ADDED_PH]


def sweep(tasks, jobs, runner):
    """Each task's figures by its key, jobs runs at a time. Every run goes to its end, and a failure of
    any fails the sweep with every failure's text."""
    found, problems = {}, []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {key: pool.submit(runner, *task) for key, task in tasks.items()}
        for key, future in futures.items():
            try:
                found[key] = future.result()
            except MeasurementError as error:
                problems.append(str(error))
    if problems:
        raise MeasurementError("\n".join(problems))
    return found


def check_nominal(rerun, signoff, bench):
    """The nominal rerun must give the sign-off run's own figures, so that the copy is the run."""
    for key, heading, _ in FIGURES[bench]:
        if abs(rerun[key] - signoff[key]) > REPRODUCED:
            raise MeasurementError(f"the nominal {bench} rerun at {CORNER} gives {heading} of {rerun[key]:.4f}, "
                                   f"not the sign-off run's {signoff[key]:.4f}")


# ----------------------------------------------------------------------------
# Figures and block
# ----------------------------------------------------------------------------

def merged(found):
    """Every case's sparam and compress figures in one dictionary, by case."""
    return {case: found[("sparam", case)] | found[("compress", case)] for case in cases()}


def changes(figures):
    """Each raised case's change of every figure from the nominal."""
    nominal = figures[None]
    keys = [key for columns in FIGURES.values() for key, _, _ in columns]
    return {case: {key: found[key] - nominal[key] for key in keys} for case, found in figures.items() if case}


def signed(value):
    """A change to 0.01 dB with its sign, and no sign on a change that rounds to zero."""
    rounded = round(value, 2) + 0.0
    return f"{rounded:+.2f}" if rounded else "0.00"


def worst_return(change, key):
    """The return whose 10 pH case moves the figure most, the first of equals."""
    return max(RETURNS, key=lambda stage: abs(change[(stage, max(ADDED_PH))][key]))


def block(figures, links, label):
    columns = [column for bench in FIGURES.values() for column in bench]
    change = changes(figures)
    headings = ["Return", "le carried (pH)", "Added (pH)", "S21 at 27 GHz (dB)", "S22 in band, worst (dB)",
                "OP1dB (dBm)"]
    nominal = figures[None]
    rows = [["all", "as carried", "0"] + [form.format(nominal[key]) for key, _, form in columns]]
    for stage in RETURNS:
        for added in ADDED_PH:
            rows.append([f"E{stage}", f"{links[stage] * 1e12:g}", f"+{added:g}"]
                        + [signed(change[(stage, added)][key]) for key, _, _ in columns])

    first = (f"The table below gives S21 at 27 GHz, the worst S22 across the band and OP1dB at {CORNER} with "
             f"each emitter return's link as carried and with {ADDED_PH[0]:g} and {ADDED_PH[1]:g} pH more, one "
             f"return at a time. The first row holds the figures as carried, and every other row the change "
             f"from them, in dB.")
    s21, op1db = worst_return(change, "s21_27g_db"), worst_return(change, "op1db_dbm")
    top = max(ADDED_PH)
    moved_op1db = signed(change[(op1db, top)]["op1db_dbm"])
    moved_s21 = signed(change[(s21, top)]["s21_27g_db"])
    if op1db == s21:
        most = (f"E{op1db} moves both most, OP1dB by {moved_op1db} dB and S21 by {moved_s21} dB with {top:g} pH "
                f"more.")
    else:
        most = (f"E{op1db} moves OP1dB most, by {moved_op1db} dB with {top:g} pH more, and E{s21} moves S21 "
                f"most, by {moved_s21} dB.")
    second = (f"At {CORNER}, with the links as carried, OP1dB is {nominal['op1db_dbm']:.2f} dBm, S21 at 27 GHz "
              f"{nominal['s21_27g_db']:.2f} dB and S22 in the band at most {nominal['s22_band_max_db']:.2f} dB. "
              f"{most} Every figure comes from the {label}. Each case reruns the sign-off run's own deck with "
              f"only that return's inductance changed.")
    return "\n\n".join([textwrap.fill(first, 76), grid(headings, rows), textwrap.fill(second, 76)])


def target_line(figures, links):
    op1db = figures[(TARGET_RETURN, TARGET_ADDED_PH)]["op1db_dbm"]
    carried = links[TARGET_RETURN] * 1e12
    verdict = "met" if op1db >= TARGET_DBM else "missed"
    return (f"design target: OP1dB at {CORNER} with {TARGET_ADDED_PH:g} pH more on E{TARGET_RETURN} "
            f"(le{TARGET_RETURN} {carried:g} to {carried + TARGET_ADDED_PH:g} pH) is {op1db:.2f} dBm against "
            f"{TARGET_DBM:g} dBm, {verdict}")


def seeded_line(raised, carried):
    """The least OP1dB over the seeds with the target's added link, against the plan's seeded target."""
    if not raised:
        raise MeasurementError("no seed was run")
    least = min(raised, key=lambda seed: (raised[seed]["op1db_dbm"], seed))
    op1db = raised[least]["op1db_dbm"]
    verdict = "met" if op1db >= SEEDED_TARGET_DBM else "missed"
    seeds = ", ".join(str(seed) for seed in sorted(raised))
    return (f"design target over seeds {seeds}: least OP1dB at {CORNER} with {TARGET_ADDED_PH:g} pH more on "
            f"E{TARGET_RETURN} is {op1db:.2f} dBm (seed {least}, {carried[least]['op1db_dbm']:.2f} dBm as "
            f"carried) against {SEEDED_TARGET_DBM:g} dBm, {verdict}")


def printed(case, found, nominal):
    text = ", ".join(f"{heading} {form.format(found[key])}" for columns in FIGURES.values()
                     for key, heading, form in columns)
    if case is None:
        return f"as carried: {text}"
    moved = ", ".join(f"{found[key] - nominal[key]:+.3f}" for columns in FIGURES.values() for key, _, _ in columns)
    return f"{case[1]:g} pH more on E{case[0]}: {text} ({moved})"


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def seed_list(text):
    try:
        seeds = [int(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a list of seeds such as 1,2") from None
    unknown = sorted(set(seeds) - set(SEEDS))
    if unknown or len(set(seeds)) != len(seeds):
        raise argparse.ArgumentTypeError(f"'{text}' must name each of the sign-off's seeds "
                                         f"{SEEDS[0]} to {SEEDS[-1]} once at most")
    return tuple(seeds)


def main(arguments=None, runner=run_case):
    parser = argparse.ArgumentParser(prog=PROGRAM)
    parser.add_argument("root", type=Path, help="folder of a finished signoff run that holds spec/sparam and "
                                                "spec/compress")
    parser.add_argument("out", type=Path, help="folder for every case's run")
    parser.add_argument("--datasheet", type=Path, help="RST datasheet whose return sensitivity block is rewritten")
    parser.add_argument("--run", default="make return-sensitivity run", help="name of the run")
    parser.add_argument("--jobs", type=int, default=SIMULTANEOUS, help="ngspice runs at once")
    parser.add_argument("--seeds", type=seed_list, default=(),
                        help=f"seeds, such as 1,2, whose compress decks at {CORNER} also run with the target's link")
    parser.add_argument("--macro", type=Path, default=MACRO, help="netlist that carries the return links")
    options = parser.parse_args(arguments)
    if options.jobs < 1:
        parser.error(f"--jobs must be at least 1, not {options.jobs}")
    try:
        links_text = {stage: link_line(stage, options.macro) for stage in RETURNS}
        links = {stage: link_value(line, stage) for stage, line in links_text.items()}
        print("links as carried: " + ", ".join(f"le{stage} {value * 1e12:g} pH" for stage, value in links.items()),
              flush=True)
        text = options.datasheet.read_text() if options.datasheet else None
        if text is not None:
            replace_block(text, BLOCK, "", options.run)

        # Signed-off figures first, so that a missing run fails before any simulation
        signoff = {bench: reference(options.root, bench, links_text) for bench in FIGURES}
        carried = {seed: reference(options.root, "compress", links_text, seed) for seed in options.seeds}

        # Every case, and the target's link on each seed
        target = (TARGET_RETURN, TARGET_ADDED_PH)
        tasks = {(bench, case): (options.root, options.out, bench, case, links_text)
                 for case in cases() for bench in FIGURES}
        tasks |= {("seed", seed): (options.root, options.out, "compress", target, links_text, seed)
                  for seed in options.seeds}
        results = sweep(tasks, options.jobs, runner)
        for bench in FIGURES:
            check_nominal(results[(bench, None)], signoff[bench], bench)

        figures = merged(results)
        for case, values in figures.items():
            print(printed(case, values, figures[None]))
        print(target_line(figures, links))
        if options.seeds:
            print(seeded_line({seed: results[("seed", seed)] for seed in options.seeds}, carried))
        if text is not None:
            text = replace_block(text, BLOCK, block(figures, links, options.run), options.run,
                                 writer="clevra/returns.py", command="make return-sensitivity")
            options.datasheet.write_text(text)
    except (MeasurementError, OSError) as error:
        for line in str(error).splitlines():
            print(f"{PROGRAM}: {line}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

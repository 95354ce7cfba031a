# ============================================================================
# bench_summary.py  --  verdict of make benches from signoff sim logs
# ============================================================================

import argparse
import re
import sys
import tomllib
from pathlib import Path

from clevra.waveform import MeasurementError

# signoff sim prints one summary line for each bench and corner, one line for each row that the bench's figures
# judge, and a closing line. A row's status is met, missed or measured, each with " on the schematic" where a
# netlist stayed schematic, or "not measured" when a run gave no value. A stretch row is worded exactly as a
# binding one, so the configuration tells them apart.
ROW_LINE     = re.compile(r"row (?P<name>[A-Za-z_]\w*), (?P<status>[^:]+): (?P<detail>.*)")
CLOSING_LINE = "Not a sign-off."
STATUSES     = {"met": "met", "missed": "missed", "measured": "met", "not measured": "not measured"}
SCHEMATIC    = " on the schematic"

# A summary that lists figures is "name=value" items joined by commas, the last 30 of them at most and then
# "and N more"; anything else is the reason that the run gave no figures.
FIGURE_ITEM = r"[A-Za-z_]\w*=\S+"
FIGURE_LIST = re.compile(rf"{FIGURE_ITEM}(, {FIGURE_ITEM})*( and \d+ more)?")
NO_VALUE    = re.compile(r"([A-Za-z_]\w*)=none\b")


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise MeasurementError(f"{path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise MeasurementError(f"{path} cannot be read: {error}") from None


def config_rows(path, root=None):
    """Every row of a configuration and of the files that it includes, by name. Included paths are relative
    to the project's root, the folder above signoff/ unless root is given."""
    path = Path(path)
    root = path.resolve().parent.parent if root is None else Path(root)
    config = read_toml(path)
    rows = {}
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        rows |= config_rows(root / include, root)
    for row in config.get("spec", []):
        if "name" not in row or "figure" not in row:
            raise MeasurementError(f"{path} has a row without a name or a figure")
        rows[row["name"]] = row
    return rows


def bench_rows(rows, bench):
    """The rows that signoff sim prints for a bench at one corner with no mismatch samples."""
    return {name: row for name, row in rows.items()
            if row["figure"].split(".")[0] == bench and not row.get("samples")}


# ----------------------------------------------------------------------------
# One log
# ----------------------------------------------------------------------------

def read_exit(path):
    try:
        text = Path(path).read_text().strip()
    except FileNotFoundError:
        raise MeasurementError(f"{path} is missing, so signoff sim did not finish") from None
    if not re.fullmatch(r"\d+", text):
        raise MeasurementError(f"{path} holds '{text}', not an exit code")
    return int(text)


def judge_log(text, bench, corner, rows, exit_code=None):
    """Failures and stretch misses of one signoff sim log, each a line of text. rows holds the bench's rows of
    bench_rows; a row marked stretch gates nothing."""
    lines = text.splitlines()
    failures, stretch = [], []
    if not lines:
        return ["the log is empty"], stretch

    # Summary line
    label = f"{bench} {corner}: "
    summaries = [line[len(label):] for line in lines if line.startswith(label)]
    if len(summaries) != 1:
        failures.append(f"the log holds {len(summaries)} summary lines '{label.strip()}', not one")
    else:
        summary = summaries[0]
        if not FIGURE_LIST.fullmatch(summary):
            failures.append(f"no value: {summary}")
        elif none := NO_VALUE.findall(summary):
            failures.append(f"no value for {', '.join(none)}")

    # Row lines
    seen = set()
    for line in lines:
        if not line.startswith("row "):
            continue
        match = ROW_LINE.fullmatch(line)
        status = match and match["status"].removesuffix(SCHEMATIC)
        if not match or status not in STATUSES:
            failures.append(f"unread row line: {line}")
            continue
        name = match["name"]
        if name not in rows:
            failures.append(f"row {name} is not a row of bench {bench}")
            continue
        if name in seen:
            failures.append(f"row {name} is printed twice")
        seen.add(name)
        outcome = STATUSES[status]
        if outcome == "not measured":
            failures.append(f"row {name} not measured: {match['detail']}")
        elif outcome == "missed" and rows[name].get("stretch"):
            stretch.append(f"stretch row {name} missed, gates nothing: {match['detail']}")
        elif outcome == "missed":
            failures.append(f"row {name} missed: {match['detail']}")
    for name in sorted(rows.keys() - seen):
        failures.append(f"row {name} is not printed")

    # Closing line and exit code
    if not lines[-1].startswith(CLOSING_LINE):
        failures.append("the log does not end in signoff sim's closing line, so it is cut short")
    if exit_code is not None and exit_code != 0 and not failures:
        failures.append(f"signoff sim exited with {exit_code}, and the log shows no failure")
    return failures, stretch


# ----------------------------------------------------------------------------
# Every bench
# ----------------------------------------------------------------------------

def judge_runs(folder, corner, runs, configs=Path("signoff")):
    """Failures and stretch misses of each run CONFIG/BENCH, whose log and exit code stand in
    folder/CONFIG/BENCH.CORNER.log and .exit."""
    verdicts = {}
    rows_of = {}
    for run in runs:
        config, _, bench = run.partition("/")
        if not config or not bench:
            raise MeasurementError(f"{run} is not CONFIG/BENCH")
        if config not in rows_of:
            rows_of[config] = config_rows(Path(configs) / f"{config}.toml")
        stem = Path(folder) / config / f"{bench}.{corner}"
        try:
            exit_code = read_exit(stem.with_name(stem.name + ".exit"))
            log = stem.with_name(stem.name + ".log")
            if not log.is_file():
                raise MeasurementError(f"{log} is missing")
            verdicts[run] = judge_log(log.read_text(errors="replace"), bench, corner,
                                      bench_rows(rows_of[config], bench), exit_code)
        except MeasurementError as error:
            verdicts[run] = ([str(error)], [])
    return verdicts


def report(verdicts, corner):
    """Lines to print and whether every bench gave its figures and met every binding row."""
    lines = []
    failed = [run for run, (failures, _) in verdicts.items() if failures]
    for run, (failures, stretch) in verdicts.items():
        config, _, bench = run.partition("/")
        lines += [f"FAIL {config} {bench} at {corner}: {failure}" for failure in failures]
        lines += [f"note {config} {bench} at {corner}: {line}" for line in stretch]
    if failed:
        lines.append(f"benches: {len(failed)} of {len(verdicts)} benches failed at {corner} "
                     f"({', '.join(failed)})")
    else:
        lines.append(f"benches: all {len(verdicts)} benches gave their figures and met every binding row at "
                     f"{corner}")
    return lines, not failed


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="clevra.bench_summary")
    parser.add_argument("folder", type=Path, help="folder of the logs, one folder a configuration")
    parser.add_argument("corner")
    parser.add_argument("runs", nargs="+", metavar="CONFIG/BENCH")
    parser.add_argument("--configs", type=Path, default=Path("signoff"), help="folder of the configurations")
    args = parser.parse_args(arguments)
    try:
        verdicts = judge_runs(args.folder, args.corner, args.runs, args.configs)
    except MeasurementError as error:
        print(f"benches: {error}")
        return 1
    lines, passed = report(verdicts, args.corner)
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())

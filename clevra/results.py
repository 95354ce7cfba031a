# ============================================================================
# results.py  --  table of bench figures against the locked limits
# ============================================================================

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "clevra.limits.toml"
CONFIG = Path(__file__).resolve().parents[1] / "signoff" / "clevra.toml"

# signoff sim prints one summary line a run, 'BENCH CORNER: name=value, name=value'.
PAIR      = re.compile(r"([a-z_][a-z0-9_]*)=(\S+)")
TRUNCATED = re.compile(r" and \d+ more$")


class ResultsError(Exception):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise ResultsError(f"{path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise ResultsError(f"{path} cannot be read ({error})") from None


def read_limits(path):
    limits = read_toml(path)
    rows = limits.get("spec", [])
    if not rows:
        raise ResultsError(f"{path} has no [[spec]] rows")
    for row in rows:
        if "." not in row.get("figure", ""):
            raise ResultsError(f"row {row.get('name', '?')} of {path} has no figure BENCH.NAME")
        if "min" not in row and "max" not in row:
            raise ResultsError(f"row {row['name']} of {path} has no limit")
    return [corner["name"] for corner in limits.get("corner", [])], rows


def read_benches(path):
    """Names of the benches that the configuration runs."""
    return {bench["name"] for bench in read_toml(path).get("bench", [])}


def read_log(path, bench, corner):
    """The figures of the nominal run, or None and the reason when the run printed none."""
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        return None, f"{path} is missing"
    prefix = f"{bench} {corner}:"
    lines = [line[len(prefix):].strip() for line in text.splitlines() if line.startswith(prefix)]
    if not lines:
        return None, f"{path} holds no summary line for {bench} at {corner}"
    if len(lines) > 1:
        return None, f"{path} holds {len(lines)} summary lines for {bench} at {corner}"

    # Past 30 figures signoff ends the line with 'and N more', and those figures count as missing.
    figures = {}
    for item in TRUNCATED.sub("", lines[0]).split(", "):
        pair = PAIR.fullmatch(item)
        if not pair:
            return None, f"{bench} at {corner} printed no figures ({lines[0]})"
        try:
            figures[pair[1]] = float(pair[2])
        except ValueError:
            continue
    return {name: value for name, value in figures.items() if math.isfinite(value)}, None


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f">= {row['min']:g}{unit}"
    return f"<= {row['max']:g}{unit}"


def judge(row, value, corner, corners, built=True):
    if not built:
        return "not built", False
    if value is None:
        return "missing", True
    if corner not in row.get("corners", corners):
        return "n/a", False
    met = row.get("min", -math.inf) <= value <= row.get("max", math.inf)
    status = "pass" if met else "FAIL"
    if row.get("stretch"):
        return status + " (stretch)", False
    if row.get("samples"):
        status += " (nominal)"
    return status, not met


def table(folder, corner, limits=LIMITS, config=None):
    corners, rows = read_limits(limits)
    built = read_benches(config) if config else None
    if corner not in corners:
        raise ResultsError(f"{limits} has no corner {corner}, only " + ", ".join(corners))

    logs, notes = {}, []
    for bench in dict.fromkeys(row["figure"].split(".", 1)[0] for row in rows):
        if built is not None and bench not in built:
            logs[bench] = None
            continue
        logs[bench], reason = read_log(Path(folder) / f"{bench}.{corner}.log", bench, corner)
        if reason:
            notes.append(reason)

    lines, missing, failed = [], False, False
    for row in rows:
        bench, name = row["figure"].split(".", 1)
        value = (logs[bench] or {}).get(name)
        status, bad = judge(row, value, corner, corners, built is None or bench in built)
        missing |= status == "missing"
        failed |= bad
        lines.append((row["name"], row["figure"], limit_text(row), "" if value is None else f"{value:.5g}", status))

    # Aligned columns
    header = ("Row", "Figure", "Limit", corner, "Status")
    widths = [max(len(line[column]) for line in [header, *lines]) for column in range(len(header))]
    text = ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in [header, *lines]]
    text.insert(1, "  ".join("-" * width for width in widths))
    if any(row.get("samples") for row in rows):
        text += ["", "A row marked (nominal) holds over mismatch samples in signoff. "
                     "This table reads the nominal run alone."]
    if notes:
        text += ["", *notes]
    return "\n".join(text), missing, failed


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="clevra.results")
    parser.add_argument("folder", help="folder of BENCH.CORNER.log files")
    parser.add_argument("corner")
    parser.add_argument("--limits", default=LIMITS, type=Path)
    parser.add_argument("--config", type=Path, help="configuration whose benches count as built")
    parser.add_argument("--strict", action="store_true", help="exit non-zero on a failed row too")
    options = parser.parse_args(arguments)
    try:
        text, missing, failed = table(options.folder, options.corner, options.limits, options.config)
    except ResultsError as error:
        print(f"clevra.results: {error}", file=sys.stderr)
        return 1
    print(text)
    return 1 if missing or (failed and options.strict) else 0


if __name__ == "__main__":
    sys.exit(main())

# ============================================================================
# fixture.py  --  the tile as rated: VCC pin level and IREF pin currents
# ============================================================================

import math
import os
import re
import sys
from pathlib import Path

from clevra.waveform import MeasurementError, main

# Rated current of each of the tile's reference pins at 27 C, for clevra_pa (0)
# and clevra_pc (1), whose IREF3A and IREF3B are the tile's pins 3 and 4. Each
# rises in proportion to absolute temperature (benches/references.sp).
RATED             = {0: {1: 1.5, 2: 1.5, 3: 3.0}, 1: {1: 3.0, 2: 3.0, 3: 3.0, 4: 3.0}}
RATED_MA          = RATED[0]
PIN_NAMES         = {0: {1: "IREF1", 2: "IREF2", 3: "IREF3"}, 1: {1: "IREF1", 2: "IREF2", 3: "IREF3A", 4: "IREF3B"}}
MACRO             = "fixture_combined"
CURRENT_TOLERANCE = 0.01     # of the rated current
SUPPLY_TOLERANCE  = 1e-3     # V between the VCC pin and the corner's supply
COMPLIANCE        = 0.15     # V below the VCC pin, down to which a source must deliver its current
SUPPLY            = "fixture_vcc_v"
TEMPERATURE       = "fixture_temp_c"
RATED_KELVIN      = 300.15   # K, where each pin takes its rated current
CURRENTS          = {pin: f"fixture_iref{pin}_ma" for pin in RATED[1]}
PINS              = {pin: f"fixture_iref{pin}_v" for pin in RATED[1]}
PRINTED           = re.compile(r"^\s*([a-z0-9_]+)\s*=\s*(\S+)\s*$")
BENCHES           = Path(__file__).resolve().parent.parent / "benches"
INCLUDE           = re.compile(r"^(\s*\.include\s+)(\S+)\s*$", re.MULTILINE)


def bench_includes(text):
    """A deck's includes of the benches' own files, with their absolute paths, for a run in another folder."""
    def absolute(match):
        path = BENCHES / match.group(2)
        return f"{match.group(1)}{path}" if "/" not in match.group(2) and path.is_file() else match.group(0)
    return INCLUDE.sub(absolute, text)


def corner_supply():
    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise MeasurementError("SIGNOFF_VDD is not set, so the VCC pin cannot be checked")
    try:
        return float(value)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_VDD is '{value}', not a number") from None


def read_points(log, names):
    """Every printed value of each name, in the order printed."""
    try:
        text = log.read_text(errors="replace")
    except FileNotFoundError:
        raise MeasurementError(f"{log} is missing, so the fixture cannot be checked") from None
    values = {name: [] for name in names}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match is None or match.group(1) not in values:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasurementError(f"{log} prints {match.group(1)} as '{match.group(2)}', not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{log} prints {match.group(1)} as {match.group(2)}")
        values[match.group(1)].append(value)
    missing = [name for name, found in values.items() if not found]
    if missing:
        raise MeasurementError(f"{log} does not print {', '.join(missing)}")
    return values


def macro(log):
    """The macro of a run, 0 for clevra_pa and 1 for clevra_pc, as its deck prints it."""
    values = read_points(log, [MACRO])[MACRO]
    if len(set(values)) != 1 or values[0] not in RATED:
        raise MeasurementError(f"{log} prints {MACRO} as {', '.join(f'{value:g}' for value in values)}, "
                               f"not one of {', '.join(str(key) for key in RATED)}")
    return int(values[0])


def rated(log):
    """The rated current (mA) of each reference pin of the run's macro, and the pins' names."""
    which = macro(log)
    return RATED[which], PIN_NAMES[which]


def reference_law(temp):
    """A reference pin's current at temp (C) over its rated current at 27 C."""
    kelvin = temp + 273.15
    if not kelvin > 0:
        raise MeasurementError(f"the run's temperature of {temp:g} C lies below absolute zero")
    return kelvin / RATED_KELVIN


def check(log, vdd, currents=True, ratings=None):
    """The worst VCC pin offset (mV) and reference current error (%) of a run's enabled points. A pin
    above its compliance is the macro's fault, not the source's, so its current is counted, not held.
    ratings (mA by pin at 27 C), a run's own currents in place of the macro's, holds only the pins that it
    names. Every current is held at the run's own temperature, as its deck prints it."""
    pins, names_of = rated(log) if currents else ({}, {})
    if currents and ratings is not None:
        unknown = sorted(set(ratings) - set(pins))
        if unknown:
            raise MeasurementError(f"the macro of {log} has no reference pin {', '.join(map(str, unknown))}")
        for pin, current in ratings.items():
            if not current > 0:
                raise MeasurementError(f"{names_of[pin]} cannot be held to {current:g} mA, so it must be left out "
                                       f"of the ratings")
        pins = ratings
    names = [SUPPLY] + ([TEMPERATURE] if pins else []) + [CURRENTS[pin] for pin in pins] + [PINS[pin] for pin in pins]
    values = read_points(log, names)

    supply = max(values[SUPPLY], key=lambda level: abs(level - vdd))
    if abs(supply - vdd) > SUPPLY_TOLERANCE:
        raise MeasurementError(f"the VCC pin sits at {supply:.4f} V, {abs(supply - vdd) * 1e3:.1f} mV from the "
                               f"corner's {vdd:g} V ({log})")
    figures = {"fixture_vcc_offset_mv": (supply - vdd) * 1e3}
    if not currents:
        return figures

    if len({len(values[name]) for name in names}) != 1:
        raise MeasurementError(f"{log} prints the fixture's figures an unequal number of times")
    errors, beyond = {}, 0
    for pin in pins:
        for point, current in enumerate(values[CURRENTS[pin]]):
            room = values[SUPPLY][point] - values[PINS[pin]][point]
            if room < COMPLIANCE:
                beyond += 1
                continue
            temp = values[TEMPERATURE][point]
            rated_ma = pins[pin] * reference_law(temp)
            error = current / rated_ma - 1
            if abs(error) > CURRENT_TOLERANCE:
                raise MeasurementError(f"{names_of[pin]} takes {current:.4f} mA, {abs(error) * 100:.1f} % "
                                       f"{'above' if error > 0 else 'below'} its rated {rated_ma:.4g} mA at "
                                       f"{temp:g} C ({log})")
            if pin not in errors or abs(error) > abs(errors[pin]):
                errors[pin] = error
    figures["fixture_pins_beyond_compliance"] = beyond
    if not errors:
        return figures
    worst = max(errors, key=lambda pin: abs(errors[pin]))
    return figures | {"fixture_iref_error_pct": errors[worst] * 100, "fixture_iref_error_pin": worst}


def measure(folder):
    return check(folder / "run.log", corner_supply())


if __name__ == "__main__":
    sys.exit(main(measure, "clevra.fixture"))


def checked(measure, currents=True):
    """A bench's measure, with the tile's supply and reference currents of its run held as rated."""
    def measure_checked(folder):
        return check(folder / "run.log", corner_supply(), currents) | measure(folder)
    return measure_checked

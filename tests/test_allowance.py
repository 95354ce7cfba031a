# ============================================================================
# test_allowance.py  --  step error and thermal lag on known staircases
# ============================================================================

import csv
import math
import re

import numpy as np
import pytest

from clevra import allowance, compress, enable
from clevra.waveform import MeasurementError, read_table
from conftest import FREQUENCY, case_text, jittered_time, write_table

SLOPE = 0.04        # V/dB of every collector peak near its crossing
IDLE  = 1.2         # V, every collector's idle, below which no peak is drawn
TAU   = 4.9e-9      # s, the held drive's settling

STAIRCASE_END = 16.5e-9   # s, the whole staircase of the compress deck, as fast_hot runs it

# Input (dBm) at which each collector's staircase peak reaches 1.6 V, by stage
CROSSINGS = {1: -4.0, 2: -8.9, 3: -9.62}


def staircase_points():
    """The compress deck's envelope corners, as times and open-circuit amplitudes."""
    points = allowance.envelope_points(allowance.DECK.read_text())
    return np.array([moment for moment, _ in points]), np.array([value for _, value in points])


def envelope_dbm(envelope):
    with np.errstate(divide="ignore"):
        return np.where(envelope > 0, 10 * np.log10(np.maximum(envelope, 1e-30) ** 2 / 0.4), -np.inf)


def staircase_peak(stage, pin, crossings=CROSSINGS, offsets=None):
    """A collector's peak, linear in dB through 1.6 V at its crossing, offset (V), never below its idle."""
    offset = (offsets or {}).get(stage, 0.0)
    return np.maximum(1.6 + SLOPE * (pin - crossings[stage]) + offset, IDLE + 0.01)


def small_gain(pin):
    """Gain (dB), 20 dB up to -10 dBm and compressing 0.5 dB a dB above it, so the 1-dB input is -8 dBm."""
    return 20 - 0.5 * np.maximum(pin + 10, 0)


def columns_of(time, envelope, peaks, gain_db):
    """compress's record of a drive of the given envelope, the collectors' peaks and the gain at each time."""
    phase = 2 * np.pi * FREQUENCY * time
    source = envelope * np.sin(phase)
    output = 10 ** (gain_db / 20) * source / 2
    columns = {"time": time, "src": source, "out": output}
    for stage, name in allowance.VECTORS.items():
        columns[name] = IDLE + (peaks[stage] - IDLE) * np.sin(phase - 0.4 * stage)
    columns |= {
        "c1":     1.2 + 0.2 * source,
        "c2":     1.2 - 0.8 * source,
        "icunit": 0.75e-3 - 4e-3 * output,
        "lc1":    np.full(len(time), 5e-3),
        "lc2":    np.full(len(time), 12e-3),
        "lc3":    np.full(len(time), 36e-3),
        "vcc":    np.full(len(time), 1.32),
        "isup":   0.05 + 0.01 * envelope,
    }
    return columns


def staircase(path, crossings=CROSSINGS, offsets=None, gain_offset=0.0, seed=1, stop=STAIRCASE_END,
              drop=None):
    """The compress staircase into an amplifier of known gain, with each collector's peak linear in dB."""
    times, levels = staircase_points()
    time = jittered_time(stop, seed=seed)
    envelope = np.interp(time, times, levels)
    pin = envelope_dbm(envelope)
    quiet = envelope <= 0
    peaks = {stage: np.where(quiet, IDLE, staircase_peak(stage, np.where(quiet, -30, pin), crossings, offsets))
             for stage in allowance.VECTORS}
    columns = columns_of(time, envelope, peaks, np.where(quiet, 20, small_gain(np.where(quiet, -30, pin)))
                         + gain_offset)
    if drop:
        del columns[drop]
    write_table(path, columns)
    return path


def held_record(path, held_dbm, finals, lags, tau=TAU, level_offset=0.0, stop=None, seed=2, step_at=None):
    """The held drive: compress's lead, a ramp to held_dbm, then each collector settling to its final peak
    from lags (V) below it with time constant tau. step_at adds a 1 dB step to the source at that time."""
    lead, start = allowance.held_timing(allowance.DECK.read_text())
    end = start + allowance.HOLD
    times = [moment for moment, _ in lead] + [start, end]
    levels = [value for _, value in lead] + [allowance.level(held_dbm + level_offset)] * 2
    time = jittered_time(stop or end, seed=seed)
    envelope = np.interp(time, times, levels)
    if step_at is not None:
        envelope = envelope * np.where(time > step_at, 10 ** (1 / 20), 1.0)
    after = np.clip(time - start, 0, None)
    peaks = {stage: np.where(time >= start, finals[stage] - lags[stage] * np.exp(-after / tau), IDLE + 0.01)
             for stage in allowance.VECTORS}
    write_table(path, columns_of(time, envelope, peaks, np.full(len(time), 20.0)))
    return path


def steps_of(path):
    return allowance.table_steps(read_table(path), STAIRCASE_END)


def settled_peak(final, lag, tau=TAU):
    """A collector's peak over the held drive's last ns, reached at its end."""
    return final - lag * math.exp(-allowance.HOLD / tau)


# The held deck's end, after compress's 2 ns of lead and ramp
HELD_END_NS = 2 + allowance.HOLD * 1e9


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def test_fine_deck_steps_at_a_quarter_picosecond():
    text = allowance.DECK.read_text()
    fine = allowance.fine_text(text)
    assert "tran 0.25p $&compress_stop" in fine and allowance.TRAN not in fine
    assert "wrdata run.dat src out vce vce1 vce2" in fine and "compress.dat" not in fine
    assert allowance.envelope_points(fine) == allowance.envelope_points(text)


def test_held_deck_leads_as_compress_and_holds():
    text = allowance.held_text(allowance.DECK.read_text(), -9.6452)
    assert ".param held_dbm = -9.6452" in text
    assert ("+ 0.000n 0.00000  0.300n 0.00000  0.500n 0.03991  1.000n 0.03991  2.000n {held}  "
            f"{HELD_END_NS:.3f}n {{held}} )") in text
    assert f"tran 1p {HELD_END_NS:.2f}n" in text and "wrdata run.dat " in text
    assert "0.12619" not in text and "1.00237" not in text and "staircase = -1" not in text
    # The lead is compress's -24 dBm step, and the envelope holds the open-circuit amplitude.
    lead, start = allowance.held_timing(allowance.DECK.read_text())
    assert 10 * math.log10(lead[-1][1] ** 2 / 0.4) == pytest.approx(-24, abs=2e-3)
    # C3 at fast_cold takes about 50 ns to settle, so a shorter hold reads its lag low.
    assert start == pytest.approx(2e-9) and allowance.HOLD >= 50e-9
    assert allowance.level(-24) == pytest.approx(0.03991, abs=1e-5)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("tran 1p $&compress_stop", "tran 1p 17n"), re.escape("tran 1p $&compress_stop")),
    (lambda text: text.replace("wrdata compress.dat", "wrdata other.dat"), "wrdata compress.dat"),
    (lambda text: text.replace("Venv   env", "Venv   envelope"), "Venv env 0 pwl"),
    (lambda text: text.replace("0.500n 0.03991  1.000n 0.03991", "0.500n 0.03991  1.000n 0.04"), "small-signal"),
    (lambda text: text.replace("16.500n 1.00237 )", "16.500n )"), "a time with no level"),
    (lambda text: text.replace("2.750n", "2.75x"), "not a number"),
    (lambda text: text.replace("if staircase = -1", "if staircase < 0"), "slow corners' staircase"),
])
def test_changed_compress_deck_fails(change, message):
    text = change(allowance.DECK.read_text())
    with pytest.raises(MeasurementError, match=message):
        allowance.fine_text(text)
        allowance.held_text(text, -9.6)


def test_deck_on_the_kit_header(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    header = [".temp -20", ".param vdd=1.32", ".include /cells.spice"]
    allowance.write_deck(tmp_path / "held", header, lambda text: allowance.held_text(text, -9.5))
    text = (tmp_path / "held" / "run.sp").read_text()
    assert text.splitlines()[0].startswith("Clevra compression")
    assert ".temp -20\n.param vdd=1.32\n.include /cells.spice" in text and "clevra_core.sp" not in text
    assert ".param held_dbm = -9.5000" in text and f"tran 1p {HELD_END_NS:.2f}n" in text
    assert "set num_threads=1" in (tmp_path / "held" / ".spiceinit").read_text()


def test_deck_of_clevra_pc_keeps_the_whole_macro_file(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    header = [".temp -20", ".param vdd=1.32", ".param combined=1", ".include /cells.spice"]
    allowance.write_deck(tmp_path / "fine", header, allowance.fine_text)
    text = (tmp_path / "fine" / "run.sp").read_text()
    assert f".param combined=1\n.include /cells.spice\n.include {allowance.ROOT / 'spice' / 'clevra_pa.sp'}" in text
    assert "tran 0.25p $&compress_stop" in text
    # The tile sets combined to 0 after the header, so the macro's value must be set again at the end.
    assert text.rstrip().endswith(".param combined=1\n.end")


@pytest.mark.parametrize("line", [".param combined=2", ".param combined=yes"])
def test_deck_of_an_unknown_macro_fails(tmp_path, monkeypatch, line):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(MeasurementError, match="combined"):
        allowance.write_deck(tmp_path / "fine", [".temp -20", ".param vdd=1.32", line, ".include /cells.spice"],
                             allowance.fine_text)


def test_held_level_takes_out_the_decks_drive_offset():
    # clevra_pc's compress deck drives its staircase 3 dB above the envelope, so the held envelope must
    # lie that far below the crossing, or the held drive runs 3 dB high.
    text = allowance.held_text(allowance.DECK.read_text(), -1.81)
    assert ".param held     = {sqrt(0.4*pwr(10, (held_dbm - drive_offset_db)/10))}" in text
    assert text.index(".param drive_offset_db") < text.index(".param held ")


@pytest.mark.parametrize("same, runs", [(True, 0), (False, 1)])
def test_kept_run_is_not_run_again(tmp_path, monkeypatch, same, runs):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    header = [".temp -20", ".param vdd=1.32", ".include /cells.spice"]
    folder = tmp_path / "fine"
    allowance.write_deck(folder, header, allowance.fine_text)
    if not same:
        (folder / "run.sp").write_text((folder / "run.sp").read_text().replace("0.25p", "0.5p"))
    (folder / "run.log").write_text(FIXTURE_LOG.replace("1.3199e+00", "1.32"))
    staircase(folder / "run.dat")
    calls = []
    monkeypatch.setattr(allowance, "simulate", lambda where, what: calls.append(what))
    allowance.run_deck(folder, header, allowance.fine_text, "fine staircase", reuse=False, keep=True)
    assert len(calls) == runs
    allowance.run_deck(folder, header, allowance.fine_text, "fine staircase", reuse=False)
    assert len(calls) == runs + 1


@pytest.mark.parametrize("header, supply", [([".temp 85", ".param vdd=1.32"], 1.32),
                                            ([".param vdd = 1.08", ".temp -20"], 1.08)])
def test_supply_of_the_kit_header(header, supply):
    assert allowance.header_supply(header) == supply


@pytest.mark.parametrize("header", [[".temp 85"], [".param vdd=high"]])
def test_kit_header_without_a_supply_fails(header):
    with pytest.raises(MeasurementError, match="vdd"):
        allowance.header_supply(header)


# ----------------------------------------------------------------------------
# Step error, gain and slope
# ----------------------------------------------------------------------------

# The fine staircase's peaks against the 1 ps staircase's (V), as kit-notes 2.24 found them
OFFSETS = {1: 0.0005, 2: 0.0026, 3: -0.0024}


@pytest.fixture(scope="module")
def coarse(tmp_path_factory):
    return steps_of(staircase(tmp_path_factory.mktemp("coarse") / "run.dat"))


@pytest.fixture(scope="module")
def fine(tmp_path_factory):
    path = tmp_path_factory.mktemp("fine") / "run.dat"
    return steps_of(staircase(path, offsets=OFFSETS, gain_offset=0.02, seed=5))


def test_staircase_holds_compress_steps(coarse):
    assert len(coarse) == 21
    assert [step["pin_dbm"] for step in coarse[:3]] == pytest.approx([-24, -13.5, -13], abs=2e-3)
    assert coarse[-1]["pin_dbm"] == pytest.approx(4, abs=2e-3)


def test_known_step_errors(coarse, fine):
    found = allowance.step_errors(coarse, fine)
    assert found["stage"] == 3 and found["pin_dbm"] == pytest.approx(-9.62, abs=2e-3)
    assert (found["lower_dbm"], found["upper_dbm"]) == (pytest.approx(-10, abs=2e-3), pytest.approx(-9.5, abs=2e-3))
    for stage, offset in OFFSETS.items():
        entry = found["collectors"][stage]
        for name, pin in (("lower", -10), ("upper", -9.5)):
            peak = 1.6 + SLOPE * (pin - CROSSINGS[stage])
            assert entry[f"coarse_{name}_v"] == pytest.approx(peak, abs=2e-4)
            assert entry[f"fine_{name}_v"] == pytest.approx(peak + offset, abs=2e-4)
            assert entry[f"{name}_mv"] == pytest.approx(offset * 1e3, abs=0.25)
    for name in ("small_signal", "lower", "upper"):
        assert found["gains"][name]["error_db"] == pytest.approx(0.02, abs=2e-3)
    assert found["gains"]["small_signal"]["coarse_db"] == pytest.approx(20, abs=2e-3)
    assert found["slope_mv_per_db"] == pytest.approx(SLOPE * 1e3, abs=0.5)
    # The fine staircase's C3 reads 2.4 mV high, so it crosses 0.06 dB below the 1 ps staircase.
    assert found["fine_stage"] == 3 and found["fine_pin_dbm"] == pytest.approx(-9.62 + 0.0024 / SLOPE, abs=0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_step_error_sign_is_that_of_the_fine_run_above(tmp_path, coarse, sign):
    path = staircase(tmp_path / "run.dat", offsets={stage: sign * 0.003 for stage in CROSSINGS},
                     gain_offset=sign * 0.05, seed=7)
    found = allowance.step_errors(coarse, steps_of(path))
    assert all(math.copysign(1, found["collectors"][stage][f"{name}_mv"]) == sign
               for stage in CROSSINGS for name in allowance.STEPS)
    assert found["gains"]["upper"]["error_db"] == pytest.approx(sign * 0.05, abs=3e-3)


def test_driver_that_crosses_first_sets_the_bracket(tmp_path):
    crossings = {1: -4.0, 2: -11.3, 3: -9.62}
    steps = steps_of(staircase(tmp_path / "run.dat", crossings=crossings))
    found = allowance.step_errors(steps, steps)
    assert found["stage"] == 2 and found["pin_dbm"] == pytest.approx(-11.3, abs=2e-3)
    assert (found["lower_dbm"], found["upper_dbm"]) == (pytest.approx(-11.5, abs=2e-3), pytest.approx(-11, abs=2e-3))
    assert all(entry[f"{name}_mv"] == 0 for entry in found["collectors"].values() for name in allowance.STEPS)


def test_fine_staircase_of_other_steps_fails(coarse, fine):
    with pytest.raises(MeasurementError, match="holds 20 steps, the 1 ps staircase 21"):
        allowance.step_errors(coarse, fine[:-1])
    moved = [dict(step, pin_dbm=step["pin_dbm"] + (0.05 if index == 4 else 0)) for index, step in enumerate(fine)]
    with pytest.raises(MeasurementError, match=r"driven at -11\.9\d\d dBm, the 1 ps staircase's at -1[12]\.\d{3} dBm"):
        allowance.step_errors(coarse, moved)


def test_staircase_with_no_crossing_fails(coarse):
    low = [dict(step, **{key: 1.3 for key in compress.COLLECTORS.values()}) for step in coarse]
    with pytest.raises(MeasurementError, match="no collector reaches 1.6 V on the staircase"):
        allowance.step_errors(low, low)
    with pytest.raises(MeasurementError, match="no collector reaches 1.6 V on the fine staircase"):
        allowance.step_errors(coarse, [dict(step, pin_dbm=coarse[index]["pin_dbm"]) for index, step in enumerate(low)])


# clevra_pc: output array B (stage 4) crosses first, 0.1 dB below array A
CROSSINGS_PC = CROSSINGS | {4: -9.72}


def pc_staircase(path, crossings=CROSSINGS_PC, offsets=None, seed=1):
    """The compress staircase of clevra_pc, with array B's collector beside the others."""
    times, levels = staircase_points()
    time = jittered_time(STAIRCASE_END, seed=seed)
    envelope = np.interp(time, times, levels)
    pin = envelope_dbm(envelope)
    quiet = envelope <= 0
    peaks = {stage: np.where(quiet, IDLE, staircase_peak(stage, np.where(quiet, -30, pin), crossings, offsets))
             for stage in allowance.VECTORS_PC}
    columns = columns_of(time, envelope, peaks, np.where(quiet, 20, small_gain(np.where(quiet, -30, pin))))
    phase = 2 * np.pi * FREQUENCY * time
    columns |= {"vceb": IDLE + (peaks[4] - IDLE) * np.sin(phase - 1.2), "c3": columns["vce"], "c3b": columns["vce"],
                "lc3b": np.full(len(time), 36e-3)}
    write_table(path, columns)
    return path


def test_array_b_of_clevra_pc_sets_the_bracket(tmp_path):
    coarse = allowance.table_steps(read_table(pc_staircase(tmp_path / "coarse.dat")), STAIRCASE_END, combined=True)
    fine = allowance.table_steps(read_table(pc_staircase(tmp_path / "fine.dat", offsets={4: 0.003}, seed=4)),
                                 STAIRCASE_END, combined=True)
    found = allowance.step_errors(coarse, fine, allowance.PEAKS_PC)
    assert found["stage"] == 4 and found["pin_dbm"] == pytest.approx(-9.72, abs=2e-3)
    assert found["collectors"][4]["lower_mv"] == pytest.approx(3.0, abs=0.25)
    assert found["collectors"][3]["lower_mv"] == pytest.approx(0.0, abs=0.25)
    # Read as clevra_pa's, array B is not seen and array A sets the bracket.
    assert allowance.step_errors(coarse, fine)["stage"] == 3


def test_staircase_end_is_read_once_from_the_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("compress_stop_ns = 1.325000e+01\nrating_dbm = -1.0e+01\n")
    assert enable.printed_end(log, allowance.STOP) * 1e-9 == pytest.approx(13.25e-9)
    log.write_text("rating_dbm = -1.0e+01\n")
    with pytest.raises(MeasurementError):
        enable.printed_end(log, allowance.STOP)
    log.write_text("compress_stop_ns = 13.25\ncompress_stop_ns = 16.5\n")
    with pytest.raises(MeasurementError, match="2 times"):
        enable.printed_end(log, allowance.STOP)


def test_fine_staircase_short_of_the_coarse_end_fails(tmp_path):
    full = steps_of(staircase(tmp_path / "full.dat"))
    short = staircase(tmp_path / "run.dat", stop=13.25e-9)
    # fast_cold's stop leaves out the steps at -6, -5.5, -5, 1 and 4 dBm
    assert len(allowance.table_steps(read_table(short), 13.25e-9)) == len(full) - 5
    with pytest.raises(MeasurementError, match="short of 16.5 ns"):
        allowance.table_steps(read_table(short), STAIRCASE_END)


def test_staircase_of_clevra_pc_without_array_b_fails(tmp_path):
    with pytest.raises(MeasurementError, match="vceb"):
        allowance.table_steps(read_table(staircase(tmp_path / "run.dat")), STAIRCASE_END, combined=True)


# ----------------------------------------------------------------------------
# Held drive
# ----------------------------------------------------------------------------

HELD    = -9.62                        # dBm, the coarse staircase's crossing
LAGS    = {1: -0.0004, 2: 0.0011, 3: 0.0032}    # V of the held drive's settled peak above the staircase's
WARMING = {1: 0.002, 2: 0.006, 3: 0.012}        # V that each peak rises through the hold


def held_finals(lags=LAGS):
    """Each collector's final peak, lags above the staircase's peak at HELD."""
    return {stage: 1.6 + SLOPE * (HELD - CROSSINGS[stage]) + lags[stage] for stage in CROSSINGS}


def start_of_hold():
    return allowance.held_timing(allowance.DECK.read_text())[1]


def test_known_held_peaks_and_lags(tmp_path, coarse):
    finals = held_finals()
    table = read_table(held_record(tmp_path / "run.dat", HELD, finals, WARMING))
    pin, peaks = allowance.held_peaks(table, HELD, start_of_hold())
    assert pin == pytest.approx(HELD, abs=2e-3)
    windows = round(allowance.HOLD / 1e-9)
    assert all(len(series) == windows for series in peaks.values())
    # Each window's peak is reached at its end, as the collector warms.
    for stage, series in peaks.items():
        ends = start_of_hold() + 1e-9 * np.arange(1, windows + 1)
        expected = finals[stage] - WARMING[stage] * np.exp(-(ends - start_of_hold()) / TAU)
        assert series == pytest.approx(expected, abs=3e-4)

    found = allowance.thermal_lags(coarse, HELD, pin, peaks)
    for stage, lag in LAGS.items():
        entry = found["collectors"][stage]
        assert entry["staircase_v"] == pytest.approx(finals[stage] - lag, abs=2e-4)
        assert entry["held_v"] == pytest.approx(settled_peak(finals[stage], WARMING[stage]), abs=2e-4)
        expected = (settled_peak(finals[stage], WARMING[stage]) - finals[stage] + lag) * 1e3
        assert entry["lag_mv"] == pytest.approx(expected, abs=0.25)
    assert found["collectors"][3]["staircase_v"] == pytest.approx(1.6, abs=2e-4)


@pytest.mark.parametrize("sign", [1, -1])
def test_lag_sign_is_that_of_the_held_drive_above(tmp_path, coarse, sign):
    lags = {stage: sign * 0.004 for stage in CROSSINGS}
    table = read_table(held_record(tmp_path / "run.dat", HELD, held_finals(lags), {stage: 0 for stage in lags}))
    found = allowance.thermal_lags(coarse, HELD, *allowance.held_peaks(table, HELD, start_of_hold()))
    assert all(entry["lag_mv"] == pytest.approx(sign * 4, abs=0.25) for entry in found["collectors"].values())


def test_held_drive_that_has_not_settled_fails(tmp_path, coarse):
    # C3 still rises 1.6 mV over the last ns, 0.35 V times (exp(-80/81) - exp(-1)).
    table = read_table(held_record(tmp_path / "run.dat", HELD, held_finals(), {1: 0, 2: 0, 3: 0.35},
                                   tau=allowance.HOLD))
    with pytest.raises(MeasurementError, match=r"C3 moves \+1\.[56]\d mV over the held drive's last ns"):
        allowance.thermal_lags(coarse, HELD, *allowance.held_peaks(table, HELD, start_of_hold()))


@pytest.mark.parametrize("keywords, message", [
    ({"level_offset": 0.1}, "driven at -9.520 dBm, not at the crossing, -9.620 dBm"),
    ({"step_at": 12e-9}, "src is not held at one amplitude from 2.000 ns"),
    ({"stop": (HELD_END_NS - 0.5) * 1e-9}, f"the held drive ends at {HELD_END_NS - 0.5:.3f} ns, short of "
                                            f"{HELD_END_NS:g} ns"),
])
def test_held_drive_off_its_level_or_short_fails(tmp_path, keywords, message):
    table = read_table(held_record(tmp_path / "run.dat", HELD, held_finals(), WARMING, **keywords))
    with pytest.raises(MeasurementError, match=message):
        allowance.held_peaks(table, HELD, start_of_hold())


# ----------------------------------------------------------------------------
# Allowances and their worst
# ----------------------------------------------------------------------------

def corner(step_errors=None, lags=None, gains=None, slope=40.0, stage=3):
    """step_errors() and thermal_lags() results of given figures, by stage (mV) and by gain (dB)."""
    step_errors = step_errors or {1: (0.5, 0.4), 2: (2.6, 2.2), 3: (-2.4, -2.0)}
    lags = lags or {1: -0.4, 2: 1.1, 3: 3.2}
    gains = gains or {"small_signal": 0.02, "lower": 0.01, "upper": 0.03}
    steps = {"stage": stage, "slope_mv_per_db": slope,
             "collectors": {number: {"lower_mv": low, "upper_mv": high} for number, (low, high) in step_errors.items()},
             "gains": {name: {"error_db": value} for name, value in gains.items()}}
    held = {"collectors": {number: {"lag_mv": value} for number, value in lags.items()}}
    return steps, held


def test_known_allowances_of_a_corner():
    found = allowance.corner_allowances(*corner())
    assert found["step_error_mv"] == {"value": 2.6, "collector": 2, "step": "lower"}
    assert found["thermal_lag_mv"] == {"value": 3.2, "collector": 3}
    assert found["gain_error_db"] == {"value": 0.03, "step": "upper"}
    assert found["slope_mv_per_db"] == {"value": 40.0, "collector": 3}
    assert found["allowance_db"]["value"] == pytest.approx((2.6 + 3.2) / 40)


@pytest.mark.parametrize("errors, collector, step", [
    ({1: (0.5, 0.4), 2: (2.6, 2.7), 3: (-2.4, 1.0)}, 2, "upper"),
    ({1: (0.5, 0.4), 2: (1.0, -2.4), 3: (2.6, 2.7)}, 3, "upper"),
    ({1: (2.9, 0.4), 2: (1.0, -2.4), 3: (2.6, 2.7)}, 1, "lower"),
])
def test_largest_step_error_of_the_collectors_in_any_order(errors, collector, step):
    found = allowance.corner_allowances(*corner(step_errors=errors))["step_error_mv"]
    assert (found["collector"], found["step"]) == (collector, step)


@pytest.mark.parametrize("lags, collector", [({1: -0.4, 2: 3.3, 3: 3.2}, 2), ({1: -0.4, 2: 3.2, 3: 3.3}, 3),
                                             ({1: 0.1, 2: -3.2, 3: -3.3}, 1)])
def test_largest_lag_of_the_collectors_in_any_order(lags, collector):
    assert allowance.corner_allowances(*corner(lags=lags))["thermal_lag_mv"]["collector"] == collector


def test_staircase_that_reads_high_is_no_allowance():
    # The largest signed error, not the largest in size, and no credit taken in dB where it is negative
    found = allowance.corner_allowances(*corner(step_errors={1: (-5.0, -4.0), 2: (1.0, -3.0), 3: (-6.0, -7.0)},
                                                lags={1: -3.0, 2: -2.0, 3: -1.0}))
    assert found["step_error_mv"]["value"] == 1.0 and found["thermal_lag_mv"]["value"] == -1.0
    assert found["allowance_db"]["value"] == pytest.approx(1.0 / 40)


@pytest.mark.parametrize("rise, regulator", [(34.1, 6.82), (19.13, 3.826), (-5.0, 0.0)])
def test_regulator_term_of_the_supply_current_rise(rise, regulator):
    found = allowance.corner_allowances(*corner(), rise_ma=rise)
    assert found["regulator_mv"]["value"] == pytest.approx(regulator, abs=1e-3)
    assert found["supply_rise_ma"]["value"] == rise
    assert found["allowance_db"]["value"] == pytest.approx((2.6 + 3.2) / 40)


@pytest.mark.parametrize("parts, total", [((2.5, 8.2, 6.8), 17.5), ((2.5, -1.0, 6.8), 9.3), ((-0.5, 8.2, 0.0), 8.2)])
def test_rating_allowance_sums_the_worst_parts(parts, total):
    worsts = {name: {"value": value, "corner": "fast_cold"}
              for name, value in zip(("step_error_mv", "thermal_lag_mv"), parts)}
    allowances = {"fast_cold": {"regulator_mv": {"value": parts[2]}}, "fast_hot": {"regulator_mv": {"value": 10.0}}}
    found = allowance.rating_allowance(worsts, allowances, {"fast_cold": -7.28, "fast_hot": -1.81})
    assert found["value"] == pytest.approx(total)
    assert found["regulator_mv"] == max(parts[2], 0.0) and found["regulator_corner"] == "fast_cold"


@pytest.mark.parametrize("crossings, corner, regulator", [({"fast_hot": -1.8, "fast_cold": -7.3}, "fast_cold", 8.1),
                                                          ({"fast_cold": -1.8, "fast_hot": -7.3}, "fast_hot", 10.0),
                                                          ({"fast_hot": -7.3, "fast_cold": -1.8}, "fast_hot", 10.0)])
def test_regulator_of_the_least_crossing_in_either_order(crossings, corner, regulator):
    worsts = {"step_error_mv": {"value": 2.0}, "thermal_lag_mv": {"value": 7.0}}
    allowances = {"fast_cold": {"regulator_mv": {"value": 8.1}}, "fast_hot": {"regulator_mv": {"value": 10.0}}}
    found = allowance.rating_allowance(worsts, allowances, crossings)
    assert (found["regulator_corner"], found["regulator_mv"]) == (corner, regulator)
    assert found["value"] == pytest.approx(9.0 + regulator)


def test_rating_allowance_of_unmatched_corners_fails():
    with pytest.raises(MeasurementError, match="do not match"):
        allowance.rating_allowance({}, {"fast_cold": {}}, {"fast_hot": -7.0})


def test_slope_that_does_not_rise_fails():
    with pytest.raises(MeasurementError, match="does not rise"):
        allowance.corner_allowances(*corner(slope=0.0))


def allowances_of(values):
    """corner_allowances() results of each corner, every figure given the same value a corner."""
    return {name: {figure: {"value": value, "collector": 3} for figure in allowance.WORST}
            for name, value in values}


@pytest.mark.parametrize("figure", list(allowance.WORST))
@pytest.mark.parametrize("values", [(("fast_hot", 1.5), ("fast_cold", 2.5)), (("fast_hot", 2.5), ("fast_cold", 1.5)),
                                    (("fast_cold", 2.5), ("fast_hot", 1.5)), (("fast_cold", 1.5), ("fast_hot", 2.5))])
def test_worst_of_unequal_corners_in_both_orders(figure, values):
    found = allowance.worst(allowances_of(values))[figure]
    pick = max if figure != "slope_mv_per_db" else min
    name, value = pick(values, key=lambda item: item[1])
    assert (found["corner"], found["value"]) == (name, value)


@pytest.mark.parametrize("figure", ["step_error_mv", "thermal_lag_mv", "gain_error_db", "allowance_db"])
def test_worst_takes_the_largest_signed_value(figure):
    values = (("fast_hot", -5.0), ("fast_cold", 1.0))
    assert allowance.worst(allowances_of(values))[figure]["corner"] == "fast_cold"


def test_worst_of_no_corner_fails():
    with pytest.raises(MeasurementError, match="no corner"):
        allowance.worst({})


# ----------------------------------------------------------------------------
# Command, on synthetic runs
# ----------------------------------------------------------------------------

FIXTURE_LOG = ("compress_stop_ns = 16.5\nfixture_temp_c = 27\nfixture_vcc_v = 1.3199e+00\nfixture_combined = 0\nfixture_iref1_ma = 1.4999\nfixture_iref2_ma = 1.5\nfixture_iref3_ma = 3.0\n"
               "fixture_iref1_v = 0.82\nfixture_iref2_v = 0.82\nfixture_iref3_v = 0.82\n")

# Each corner's crossings, fine offsets (V), held lags (V) and fine gain offset (dB)
RUNS = {
    "fast_hot":  {"crossings": {1: -2.4, 2: -6.45, 3: -5.8}, "offsets": {1: 0.0, 2: 0.0019, 3: 0.0008},
                  "lags": {1: 0.0002, 2: 0.0041, 3: 0.0015}, "gain": 0.015},
    "fast_cold": {"crossings": CROSSINGS, "offsets": OFFSETS, "lags": LAGS, "gain": 0.02},
}


def write_runs(root, runs=RUNS):
    """Compress, fine and held runs of each corner as make allowance leaves them."""
    for name, run in runs.items():
        folder = allowance.compress_folder(root, name)
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text(case_text("compress_run.sp"))
        (folder / "cells.spice").write_text("* cells\n")
        (folder / "run.log").write_text(FIXTURE_LOG)
        staircase(folder / "compress.dat", crossings=run["crossings"])
        for kind in ("fine", "held"):
            allowance.run_folder(root, name, kind).mkdir(parents=True)
            (allowance.run_folder(root, name, kind) / "run.log").write_text(FIXTURE_LOG)
        staircase(allowance.run_folder(root, name, "fine") / "run.dat", crossings=run["crossings"],
                  offsets=run["offsets"], gain_offset=run["gain"], seed=3)
        held = min(run["crossings"].values())
        finals = {stage: 1.6 + SLOPE * (held - run["crossings"][stage]) + run["lags"][stage] for stage in CROSSINGS}
        held_record(allowance.run_folder(root, name, "held") / "run.dat", held, finals, {stage: 0 for stage in finals})


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    root = tmp_path_factory.mktemp("allowance")
    write_runs(root)
    return root


def read_rows(path):
    with open(path, newline="") as stream:
        return {(row["corner"], row["collector"], row["figure"]): row["value"] for row in csv.DictReader(stream)}


def test_command_prints_and_records_the_allowances(runs, capsys):
    assert allowance.main([str(runs), "--reuse"]) == 0
    printed = capsys.readouterr().out
    assert re.search(r"^fast_cold: 1.6 V on C3 at -9.6[12]\d dBm, between the steps at -10.00 and -9.50 dBm", printed,
                     re.MULTILINE)
    assert re.search(r"^fast_hot: 1.6 V on C2 at -6.4[45]\d dBm, between the steps at -6.50 and -6.00 dBm", printed,
                     re.MULTILINE)
    assert "fast_cold crossing at 0.25 ps: C3 at -9.5" in printed
    slope = re.search(r"^fast_cold slope of C3 at the crossing: ([0-9.]+) mV/dB$", printed, re.MULTILINE)
    assert float(slope.group(1)) == pytest.approx(SLOPE * 1e3, abs=0.5)
    lines = {found.group(1): (float(found.group(2)), found.group(3))
             for found in re.finditer(r"^([a-z_]+) = ([-0-9.e+]+)(.*)$", printed, re.MULTILINE)}
    assert lines["step_error_mv"] == (pytest.approx(2.6, abs=0.25), " (C2, lower), fast_cold")
    assert lines["thermal_lag_mv"] == (pytest.approx(4.1, abs=0.25), " (C2), fast_hot")
    assert lines["gain_error_db"] == (pytest.approx(0.02, abs=2e-3), " (upper), fast_cold") or \
        lines["gain_error_db"][1].endswith("fast_cold")

    rows = read_rows(runs / "allowance.csv")
    assert float(rows[("fast_cold", "C3", "crossing_dbm")]) == pytest.approx(-9.62, abs=2e-3)
    assert float(rows[("fast_cold", "C2", "step_error_lower_mv")]) == pytest.approx(2.6, abs=0.25)
    assert float(rows[("fast_cold", "C3", "step_error_upper_mv")]) == pytest.approx(-2.4, abs=0.25)
    assert float(rows[("fast_hot", "C2", "thermal_lag_mv")]) == pytest.approx(4.1, abs=0.25)
    assert float(rows[("fast_cold", "C1", "thermal_lag_mv")]) == pytest.approx(-0.4, abs=0.25)
    last = f"held_peak_ns{round(allowance.HOLD / 1e-9):02d}_v"
    assert float(rows[("fast_hot", "C2", last)]) == pytest.approx(1.6041, abs=2e-4)
    assert float(rows[("fast_hot", "", "gain_small_signal_error_db")]) == pytest.approx(0.015, abs=2e-3)
    assert float(rows[("fast_cold", "C2", "worst_step_error_mv")]) == pytest.approx(2.6, abs=0.25)
    assert float(rows[("fast_hot", "C2", "worst_thermal_lag_mv")]) == pytest.approx(4.1, abs=0.25)
    assert float(rows[("fast_cold", "", "worst_gain_error_db")]) == pytest.approx(0.02, abs=2e-3)
    assert ("fast_hot", "C2", "worst_slope_mv_per_db") in rows or ("fast_cold", "C3", "worst_slope_mv_per_db") in rows
    worst_db = float(next(value for key, value in rows.items() if key[2] == "worst_allowance_db"))
    assert worst_db == pytest.approx(max((2.6 + 3.2) / 40, (1.9 + 4.1) / 40), abs=0.01)


def test_command_prints_the_rating_allowance(runs, capsys):
    assert allowance.main([str(runs), "--reuse"]) == 0
    printed = capsys.readouterr().out
    found = re.search(r"^rating_allowance_mv = ([0-9.]+) of clevra_pa: step error ([0-9.]+), thermal lag ([0-9.]+) "
                      r"and regulator ([0-9.]+) mV at fast_cold, the least crossing$", printed, re.MULTILINE)
    assert found
    total, step, lag, regulator = map(float, found.groups())
    assert step == pytest.approx(2.6, abs=0.25) and lag == pytest.approx(4.1, abs=0.25)
    assert total == pytest.approx(step + lag + regulator, abs=0.02)
    assert float(read_rows(runs / "allowance.csv")[("", "", "rating_allowance_mv")]) == pytest.approx(total, abs=0.01)


def test_runs_of_the_other_macro_fail(runs, capsys):
    assert allowance.main([str(runs), "--reuse", "--macro", "pc"]) == 1
    assert "is a compress run of clevra_pa, not of clevra_pc" in capsys.readouterr().err


@pytest.mark.parametrize("change, message", [
    (lambda root: (allowance.compress_folder(root, "fast_hot") / "compress.dat").unlink(), "compress.dat is missing"),
    (lambda root: (allowance.run_folder(root, "fast_cold", "fine") / "run.dat").unlink(), "run.dat is missing"),
    (lambda root: (allowance.run_folder(root, "fast_cold", "held") / "run.log").unlink(), "run.log is missing"),
    (lambda root: (allowance.compress_folder(root, "fast_hot") / "run.sp").unlink(), "run.sp is missing"),
    (lambda root: garble(allowance.run_folder(root, "fast_hot", "held") / "run.dat", 300, "e", "x"), "not a number"),
    (lambda root: garble(allowance.run_folder(root, "fast_cold", "fine") / "run.dat", 40, "e-", "e-x"),
     "not a number"),
    (lambda root: garble(allowance.run_folder(root, "fast_hot", "fine") / "run.dat", 500, None, " nan"), "NaN"),
    (lambda root: truncate(allowance.run_folder(root, "fast_cold", "fine") / "run.dat", 2000),
     "the staircase ends at"),
    (lambda root: (allowance.run_folder(root, "fast_hot", "held") / "run.log").write_text(
        FIXTURE_LOG.replace("1.3199e+00", "1.3000e+00")), "the VCC pin sits at 1.3000 V"),
    (lambda root: (allowance.run_folder(root, "fast_hot", "fine") / "run.log").write_text(
        FIXTURE_LOG.replace("iref2_ma = 1.5", "iref2_ma = 1.2")), "IREF2 takes 1.2000 mA"),
])
def test_missing_or_garbled_run_fails(tmp_path, capsys, change, message):
    write_runs(tmp_path)
    change(tmp_path)
    assert allowance.main([str(tmp_path), "--reuse"]) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "allowance.csv").exists()


def test_run_with_a_vector_missing_fails(tmp_path, capsys):
    write_runs(tmp_path)
    staircase(allowance.run_folder(tmp_path, "fast_hot", "fine") / "run.dat", crossings=RUNS["fast_hot"]["crossings"],
              drop="vce2")
    assert allowance.main([str(tmp_path), "--reuse"]) == 1
    assert "has no vector vce2" in capsys.readouterr().err


def garble(path, number, old, new):
    lines = path.read_text().splitlines()
    if old is None:
        lines[number] = " ".join(lines[number].split()[:-1]) + new
    else:
        lines[number] = lines[number].replace(old, new, 1)
    path.write_text("\n".join(lines) + "\n")


def truncate(path, rows):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-rows]) + "\n")


def test_command_without_runs_fails(tmp_path, capsys):
    assert allowance.main([str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err

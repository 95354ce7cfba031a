# ============================================================================
# test_ruggedness.py  --  staircase crossings into known loads
# ============================================================================

import cmath
import csv
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from clevra import characteristics, fixture, ruggedness
from clevra.characteristics import stated_rating
from clevra.waveform import MeasurementError, read_table
from conftest import FREQUENCY, case_text, jittered_time, write_table

# The allowance's measured parts are held at fixed values, so that a new
# make allowance does not move these known answers.
STEP_ERROR_MV  = 1.30
THERMAL_LAG_MV = 7.20
MEASURED = STEP_ERROR_MV + THERMAL_LAG_MV   # mV, the measured parts of every allowance


@pytest.fixture(autouse=True)
def measured_parts(monkeypatch):
    for module in (characteristics, ruggedness):
        monkeypatch.setattr(module, "STEP_ERROR_MV", STEP_ERROR_MV)
        monkeypatch.setattr(module, "THERMAL_LAG_MV", THERMAL_LAG_MV)
    yield
    ruggedness.configure("pa")

FIRST    = 9        # grid index of the lowest step, -9.0 dBm
PHASE    = 135      # degrees
CROSSING = -7.3     # dBm, output collector at 1.6 V
SLOPE    = 0.04     # V/dB of every collector peak

# Collector idle (V) and the input (dBm) at which its peak reaches 1.6 V, by stage
COLLECTORS = {1: (1.05, -1.0), 2: (1.20, -6.1), 3: (1.25, CROSSING)}


def supply_ma(pin):
    """The staircase's supply current (mA), 50 mA plus 2 mA for every dB above -10 dBm."""
    return 50.0 + 2.0 * (pin + 10.0)


def amplitude(dbm_value):
    return math.sqrt(0.4 * 10 ** (dbm_value / 10))


def linear_peak(stage, pin, collectors=COLLECTORS):
    return 1.6 + SLOPE * (pin - collectors[stage][1])


def envelope(first, steps, offset):
    """Corner times and levels (dBm) of the deck's staircase: the lead, then each step."""
    levels = [ruggedness.grid_input(first + index) + offset for index in range(steps)]
    times, values = [0.0, 0.3e-9, 1.3e-9], [None, None, levels[0] - 0.5]
    for index, level in enumerate(levels):
        times += [1.35e-9 + 0.75e-9 * index, 2.05e-9 + 0.75e-9 * index]
        values += [level, level]
    return np.array(times), values


def staircase(folder, first=FIRST, phase=PHASE, vswr=2.0, collectors=COLLECTORS, current_sign=1,
              stop=ruggedness.RUN_END, steps=ruggedness.STEPS, offset=0.0, drop=None):
    """A 50 ohm source stepped as the deck steps it into a lossless line of reflection gamma, with
    collector peaks linear in the input."""
    times, levels = envelope(first, steps, offset)
    time = jittered_time(stop)
    source = np.interp(time, times, [0.0 if level is None else amplitude(level) for level in levels])
    load = ruggedness.impedance(ruggedness.nominal_gamma(phase, vswr))
    carrier = -1j * np.exp(2j * np.pi * FREQUENCY * time)
    harmonic = np.cos(4 * np.pi * FREQUENCY * time)
    columns = {
        "time": time,
        "src":  (source * carrier).real,
        "out":  (source * carrier * load / (50 + load)).real + 0.01 * harmonic,
        "iout": current_sign * ((source * carrier / (50 + load)).real + 0.0002 * harmonic),
    }
    for stage, name in ruggedness.STAGES.items():
        idle = collectors[stage][0]
        swing = [0.0 if level is None else linear_peak(stage, level, collectors) - idle for level in levels]
        columns[name] = idle + np.interp(time, times, swing) * np.sin(2 * np.pi * FREQUENCY * time - 0.4 * stage)
    supply = [supply_ma(-30.0 if level is None else level) for level in levels]
    columns["isup"] = 1e-3 * (np.interp(time, times, supply) + 4.0 * np.sin(4 * np.pi * FREQUENCY * time))
    if drop:
        del columns[drop]
    path = folder / "run.dat"
    write_table(path, columns)
    return read_table(path)


def step(index, peaks, corner="fast_hot", vswr=2.0, phase=0, run=1, seed=None):
    """A measured step record at grid index, with its collector peaks by stage."""
    pin = ruggedness.grid_input(index)
    return {"corner": corner, "vswr": vswr, "phase_deg": phase, "seed": seed, "run": run, "grid_step": index,
            "pin_dbm": pin, "gamma_mag": ruggedness.magnitude(vswr), "gamma_deg": phase,
            **{ruggedness.PEAKS[stage]: peak for stage, peak in peaks.items()}, "isup_ma": supply_ma(pin),
            "status": "measured"}


def steps_of(crossings, first=FIRST, count=ruggedness.STEPS, **where):
    """Steps whose collectors reach 1.6 V, linear in dB, at the given inputs by stage."""
    peaks = {1: 1.0, 2: 1.0, 3: 1.0, 4: 1.0}
    records = []
    for index in range(first, first + count):
        pin = ruggedness.grid_input(index)
        records.append(step(index, {stage: (1.6 + SLOPE * (pin - crossings[stage]) if stage in crossings
                                            else peaks[stage]) for stage in ruggedness.STAGES}, **where))
    return records


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("phase", [0, 135, 270])
def test_staircase_into_a_known_load(tmp_path, phase):
    steps = ruggedness.measure_staircase(staircase(tmp_path, phase=phase), FIRST, phase, 2.0)
    assert [found["grid_step"] for found in steps] == list(range(FIRST, FIRST + ruggedness.STEPS))
    for found in steps:
        pin = ruggedness.grid_input(found["grid_step"])
        assert found["pin_dbm"] == pytest.approx(pin, abs=0.005)
        assert found["gamma_mag"] == pytest.approx(1 / 3, abs=1e-3)
        assert ruggedness.angle_difference(found["gamma_deg"], phase) == pytest.approx(0, abs=0.1)
        for stage, name in ruggedness.PEAKS.items():
            assert found[name] == pytest.approx(linear_peak(stage, pin), abs=1e-3)
        assert found["isup_ma"] == pytest.approx(supply_ma(pin), abs=1e-3)


def test_allowance_figures_of_a_staircase(tmp_path):
    steps = ruggedness.measure_staircase(staircase(tmp_path), FIRST, PHASE, 2.0)
    found = ruggedness.staircase_limit(steps[::-1], ruggedness.crossing_of(steps, "fast_hot", 2.0, PHASE), 41.0)
    assert found["vce_limit_slope_mv_db"] == pytest.approx(1e3 * SLOPE, abs=0.5)
    assert found["isup_limit_ma"] == pytest.approx(supply_ma(CROSSING), abs=0.01)
    assert found["isup_ss_ma"] == 41.0


def test_known_crossing_of_a_staircase(tmp_path):
    steps = ruggedness.measure_staircase(staircase(tmp_path), FIRST, PHASE, 2.0)
    pin, stage = ruggedness.crossing_of(steps, "fast_hot", 2.0, PHASE)
    assert pin == pytest.approx(CROSSING, abs=0.01) and stage == 3


def test_driver_that_crosses_first_sets_the_input(tmp_path):
    collectors = {1: (1.05, -1.0), 2: (1.20, -8.2), 3: (1.25, CROSSING)}
    steps = ruggedness.measure_staircase(staircase(tmp_path, collectors=collectors), FIRST, PHASE, 2.0)
    pin, stage = ruggedness.crossing_of(steps, "fast_hot", 2.0, PHASE)
    assert pin == pytest.approx(-8.2, abs=0.01) and stage == 2


@pytest.mark.parametrize("crossings, stage, pin", [
    ({1: -6.8, 2: -7.6, 3: -7.1}, 2, -7.6),
    ({1: -7.6, 2: -7.1, 3: -6.8}, 1, -7.6),
    ({3: -7.6, 2: -7.1, 1: -6.8}, 3, -7.6),
    ({1: -6.2, 2: -7.3, 3: -7.3}, 2, -7.3),
])
def test_first_collector_in_any_order(crossings, stage, pin):
    found = ruggedness.first_crossing(steps_of(crossings))
    assert (found["side"], found["stage"]) == (0, stage)
    assert found["pin_dbm"] == pytest.approx(pin, abs=1e-9)


@pytest.mark.parametrize("vswr, gamma", [(1.5, 0.2), (1.2, 1 / 11)])
def test_staircase_into_a_smaller_mismatch(tmp_path, vswr, gamma):
    table = staircase(tmp_path, phase=225, vswr=vswr)
    steps = ruggedness.measure_staircase(table, FIRST, 225, vswr)
    assert [found["gamma_mag"] for found in steps] == pytest.approx([gamma] * ruggedness.STEPS, abs=1e-3)

    # The same record read as a 2:1 load has the wrong reflection.
    with pytest.raises(MeasurementError, match="RFOUT sees gamma"):
        ruggedness.measure_staircase(table, FIRST, 225, 2.0)


def test_staircase_into_50_ohm(tmp_path):
    table = staircase(tmp_path, phase=0, vswr=ruggedness.MATCHED)
    steps = ruggedness.measure_staircase(table, FIRST, 0, ruggedness.MATCHED)
    assert max(found["gamma_mag"] for found in steps) < 1e-3
    with pytest.raises(MeasurementError, match="RFOUT sees gamma"):
        ruggedness.measure_staircase(table, FIRST, 0, 1.2)


def test_line_lengths_of_the_deck_give_each_phase():
    # A lossless line of 180 - phase/2 degrees ending in 100 ohm, as the deck draws it
    for phase in ruggedness.PHASES:
        theta = math.radians(180 - phase / 2)
        end = (ruggedness.line_end(2.0) - 50) / (ruggedness.line_end(2.0) + 50)
        gamma = end * cmath.exp(-2j * theta)
        assert gamma == pytest.approx(ruggedness.nominal_gamma(phase), abs=1e-12)


def test_line_end_of_each_vswr():
    assert ruggedness.line_end(2.0) == pytest.approx(100)
    assert ruggedness.line_end(1.2) == pytest.approx(60)
    assert ruggedness.line_end(ruggedness.MATCHED) == pytest.approx(50)
    assert ruggedness.magnitude(1.2) == pytest.approx(1 / 11)
    assert abs(ruggedness.nominal_gamma(90, 1.5)) == pytest.approx(0.2)


def test_load_table_values():
    assert ruggedness.impedance(ruggedness.nominal_gamma(0)) == pytest.approx(100)
    assert ruggedness.impedance(ruggedness.nominal_gamma(180)) == pytest.approx(25)
    assert ruggedness.impedance(ruggedness.nominal_gamma(90)) == pytest.approx(40 + 30j)
    assert ruggedness.impedance(ruggedness.nominal_gamma(270)) == pytest.approx(40 - 30j)


def test_grid_of_compress():
    assert ruggedness.grid_input(0) == -13.5 and ruggedness.grid_input(9) == -9.0
    # Three steps at or below the estimate and three above it
    for estimate, lowest in ((-9.39, -10.5), (-9.5, -10.5), (-9.51, -11.0), (-14.2, -15.5), (-6.39, -7.5)):
        first = ruggedness.first_step(estimate)
        assert ruggedness.grid_input(first) == pytest.approx(lowest)
        inputs = [ruggedness.grid_input(first + index) for index in range(ruggedness.STEPS)]
        assert sum(pin <= estimate for pin in inputs) == ruggedness.BELOW


def test_estimate_is_linear_in_gamma():
    assert ruggedness.estimate([(0.0, -9.4)], 1.2) == -9.4
    found = ruggedness.estimate([(0.0, -9.0), (1 / 11, -10.0)], 1.5)
    assert found == pytest.approx(-9.0 - 0.2 * 11)
    found = ruggedness.estimate([(0.0, -9.0), (1 / 11, -10.0), (0.2, -11.0)], 2.0)
    assert found == pytest.approx(-11.0 - (1 / 3 - 0.2) / (0.2 - 1 / 11))


# ----------------------------------------------------------------------------
# Bracketing
# ----------------------------------------------------------------------------

def test_crossing_below_the_staircase_fails():
    steps = steps_of({3: ruggedness.grid_input(FIRST) - 0.2})
    assert ruggedness.first_crossing(steps) == {"side": -1}
    with pytest.raises(MeasurementError, match="fast_hot at VSWR 2, 0 degrees .* lowest step, -9.00 dBm"):
        ruggedness.crossing_of(steps, "fast_hot", 2.0, 0)


def test_crossing_above_the_staircase_fails():
    steps = steps_of({3: ruggedness.grid_input(FIRST + ruggedness.STEPS - 1) + 0.1})
    assert ruggedness.first_crossing(steps) == {"side": 1}
    with pytest.raises(MeasurementError, match="fast_cold into 50 ohm has no collector at 1.6 V up to -6.50"):
        ruggedness.crossing_of(steps, "fast_cold", ruggedness.MATCHED, 0)


def test_driver_below_the_staircase_fails_though_the_output_crosses():
    steps = steps_of({2: ruggedness.grid_input(FIRST) - 0.3, 3: -7.3})
    assert ruggedness.first_crossing(steps) == {"side": -1}


def fake_runner(crossings, calls):
    """A runner of staircases whose output collector reaches 1.6 V, linear in dB, at the given input."""
    def run(folder, corner, header, first, phase, vswr):
        calls.append((folder, first, vswr))
        return [{key: value for key, value in record.items() if key in ruggedness.NUMBERS + ("grid_step",)}
                for record in steps_of({3: crossings(corner, vswr, phase)}, first=first)]
    return run


@pytest.mark.parametrize("crossing, firsts", [
    (-9.3, [ruggedness.first_step(-9.3)]),
    (-12.2, [ruggedness.first_step(-9.3), ruggedness.first_step(-9.3) - 6]),
    (-6.9, [ruggedness.first_step(-9.3), ruggedness.first_step(-9.3) + 6]),
    (-15.8, [8 - 2, 0, -6]),
])
def test_further_runs_take_the_next_steps(tmp_path, crossing, firsts):
    calls = []
    steps, found, runs = ruggedness.bracket(tmp_path, "fast_cold", [], -9.3, 225, 1.2,
                                            fake_runner(lambda *_: crossing, calls))
    assert [call[1] for call in calls] == firsts and runs == len(firsts)
    assert found[0] == pytest.approx(crossing) and found[1] == 3
    assert [call[0] for call in calls] == [tmp_path / "fast_cold" / "vswr_1.2" / "phase_225" / f"run_{run}"
                                           for run in range(1, runs + 1)]
    assert sorted(record["grid_step"] for record in steps) == sorted(
        first + index for first in firsts for index in range(ruggedness.STEPS))
    assert {record["run"] for record in steps} == set(range(1, runs + 1))


def test_crossing_that_is_never_bracketed_fails(tmp_path):
    calls = []
    with pytest.raises(MeasurementError, match=r"fast_hot at VSWR 2, 45 degrees \(.*vswr_2/phase_45\) does "
                                               r"not bracket .* in 4 runs"):
        ruggedness.bracket(tmp_path, "fast_hot", [], -6.4, 45, 2.0, fake_runner(lambda *_: 20.0, calls))
    assert len(calls) == 1 + ruggedness.FURTHER_RUNS


def test_matched_runs_have_no_phase_folder(tmp_path):
    calls = []
    ruggedness.matched_task(tmp_path, "fast_hot", [], -6.4, fake_runner(lambda *_: -6.4, calls))
    assert calls[0][0] == tmp_path / "fast_hot" / "vswr_1" / "run_1"


def test_each_vswr_starts_from_the_crossings_below_it(tmp_path):
    crossings = {1.2: -9.9, 1.5: -11.2, 2.0: -12.6}
    calls = []
    records = ruggedness.phase_task(tmp_path, "fast_cold", [], -9.0, 225,
                                    runner=fake_runner(lambda corner, vswr, phase: crossings[vswr], calls))
    first = {vswr: call[1] for call, vswr in zip(calls, (1.2, 1.5, 2.0))}
    assert [call[2] for call in calls] == [1.2, 1.5, 2.0]
    assert first[1.2] == ruggedness.first_step(-9.0)
    assert first[1.5] == ruggedness.first_step(-9.0 - 0.9 * 0.2 * 11)
    assert first[2.0] == ruggedness.first_step(ruggedness.estimate([(1 / 11, -9.9), (0.2, -11.2)], 2.0))
    assert {record["vswr"] for record in records} == {1.2, 1.5, 2.0}


def test_failed_vswr_stops_its_phase(tmp_path):
    def runner(folder, corner, header, first, phase, vswr):
        if vswr == 1.5:
            raise MeasurementError("ngspice stopped with code 1")
        return fake_runner(lambda *_: -10.2, [])(folder, corner, header, first, phase, vswr)
    records = ruggedness.phase_task(tmp_path, "fast_hot", [], -9.0, 90, runner=runner)
    broken = ruggedness.failures(records)
    assert [(record["vswr"], record["status"]) for record in broken] == [
        (1.5, "ngspice stopped with code 1"), (2.0, "not run, as VSWR 1.5 failed")]


# ----------------------------------------------------------------------------
# Refinement
# ----------------------------------------------------------------------------

def dip(worst, corner_worst="fast_cold", depth=4.0):
    """Crossings (dBm) that dip by depth at the phase worst, at corner_worst only, 3 dB lower at fast_cold."""
    def crossing(corner, vswr, phase):
        base = -10.0 - 3.0 * (corner == "fast_cold") - vswr
        turn = math.radians(ruggedness.angle_difference(phase, worst))
        return base - (depth * (1 + math.cos(turn)) / 2 if corner == corner_worst else 0.0)
    return crossing


def refined_found(crossing, corners=ruggedness.CORNERS, vswrs=ruggedness.VSWRS):
    """Every load of the sweep and then of each VSWR's refinement, with crossings from crossing()."""
    found = {(corner, vswr, phase): (crossing(corner, vswr, phase), 3) for corner in corners for vswr in vswrs
             for phase in ruggedness.PHASES}
    for vswr in vswrs:
        while "keys" in (state := ruggedness.refinement(found, vswr)):
            found |= {key: (crossing(*key), 3) for key in state["keys"]}
    return found


@pytest.mark.parametrize("worst, tried, refined", [
    (236.25, [225, 202.5, 247.5, 213.75, 236.25], 236.25),
    (200.0, [180, 157.5, 202.5, 191.25, 213.75], 202.5),
    (350.0, [0, 337.5, 22.5, 348.75, 11.25], 348.75),
    (92.0, [90, 67.5, 112.5, 78.75, 101.25], 90),
])
def test_refinement_keeps_the_worse_of_each_step(worst, tried, refined):
    found = refined_found(dip(worst))
    state = ruggedness.refinement(found, 2.0)
    assert (state["corner"], state["vswr"]) == ("fast_cold", 2.0)
    assert state["tried"] == pytest.approx(tried) and state["phase_deg"] == pytest.approx(refined)
    assert state["crossing"][0] == pytest.approx(dip(worst)("fast_cold", 2.0, refined))
    # fast_hot is not run off the sweep's phases.
    assert all(key[2] in ruggedness.PHASES for key in found if key[0] == "fast_hot")


@pytest.mark.parametrize("worst", [float(phase) for phase in np.arange(0.0, 360.0, 7.3)])
def test_refined_phase_lies_within_the_last_step_of_the_worst(worst):
    state = ruggedness.refinement(refined_found(dip(worst)), 1.5)
    assert abs(ruggedness.angle_difference(state["phase_deg"], worst)) <= ruggedness.REFINEMENT[-1] / 2 + 1e-9


@pytest.mark.parametrize("corner_worst", ["fast_hot", "fast_cold"])
def test_refinement_runs_at_the_worst_corner(corner_worst):
    # fast_hot dips 5 dB at 45 degrees, below fast_cold's base, where it is the worst.
    crossing = dip(45.0, corner_worst, depth=5.0 if corner_worst == "fast_hot" else 1.0)
    found = refined_found(crossing)
    off = {key[0] for key in found if key[2] not in ruggedness.PHASES}
    assert off == {corner_worst if corner_worst == "fast_cold" else "fast_hot"}


def test_refinement_asks_for_each_step_in_turn():
    crossing = dip(236.25)
    found = {(corner, 2.0, phase): (crossing(corner, 2.0, phase), 3) for corner in ruggedness.CORNERS
             for phase in ruggedness.PHASES}
    assert ruggedness.refinement(found, 2.0) == {"keys": [("fast_cold", 2.0, 202.5), ("fast_cold", 2.0, 247.5)]}
    found[("fast_cold", 2.0, 202.5)] = (crossing("fast_cold", 2.0, 202.5), 3)
    assert ruggedness.refinement(found, 2.0) == {"keys": [("fast_cold", 2.0, 247.5)]}
    found[("fast_cold", 2.0, 247.5)] = (crossing("fast_cold", 2.0, 247.5), 3)
    assert ruggedness.refinement(found, 2.0) == {"keys": [("fast_cold", 2.0, 213.75), ("fast_cold", 2.0, 236.25)]}


def test_refined_loads_must_all_be_there_and_no_other():
    found = refined_found(dip(236.25))
    assert set(ruggedness.refined(found)) == set(ruggedness.VSWRS)
    with pytest.raises(MeasurementError, match=r"no step of fast_cold at VSWR 1\.5, 213\.75 degrees.*not refined"):
        ruggedness.refined({key: value for key, value in found.items() if key != ("fast_cold", 1.5, 213.75)})
    with pytest.raises(MeasurementError, match="fast_cold at VSWR 2, 260 degrees, which is neither in the sweep"):
        ruggedness.refined(found | {("fast_cold", 2.0, 260.0): (-20.0, 3)})


def test_refine_runs_each_step_from_the_nearest_crossing(tmp_path):
    crossing = dip(236.25)
    records = []
    for corner in ruggedness.CORNERS:
        records += steps_of({3: -9.0}, first=ruggedness.first_step(-9.0), corner=corner, vswr=1.0, phase=0)
        for vswr in ruggedness.VSWRS:
            for phase in ruggedness.PHASES:
                records += steps_of({3: crossing(corner, vswr, phase)}, first=ruggedness.first_step(crossing(
                    corner, vswr, phase)), corner=corner, vswr=vswr, phase=phase)
    calls = []
    added = ruggedness.refine(tmp_path, records, {corner: [] for corner in ruggedness.CORNERS},
                              runner=fake_runner(crossing, calls))
    assert len(calls) == 2 * len(ruggedness.REFINEMENT) * len(ruggedness.VSWRS)
    assert {call[0].parts[-2] for call in calls} == {"phase_202.5", "phase_247.5", "phase_213.75", "phase_236.25"}
    assert {record["corner"] for record in added} == {"fast_cold"}
    found = ruggedness.crossings(records + added)
    for vswr, state in ruggedness.refined(found).items():
        assert state["phase_deg"] == 236.25 and state["crossing"][0] == pytest.approx(crossing("fast_cold", vswr, 236.25))

    # The second step starts from the kept phase's crossing, 225 degrees for 213.75 and 247.5 for 236.25.
    start = {call[0].parts[-3:-1]: call[1] for call in calls}
    assert start[("vswr_2", "phase_213.75")] == ruggedness.first_step(crossing("fast_cold", 2.0, 225))
    assert start[("vswr_2", "phase_236.25")] == ruggedness.first_step(crossing("fast_cold", 2.0, 247.5))


def test_refine_stops_on_a_failed_load(tmp_path):
    crossing = dip(236.25)
    records = []
    for corner in ruggedness.CORNERS:
        records += steps_of({3: -9.0}, first=ruggedness.first_step(-9.0), corner=corner, vswr=1.0, phase=0)
        for vswr in ruggedness.VSWRS:
            for phase in ruggedness.PHASES:
                records += steps_of({3: crossing(corner, vswr, phase)}, first=ruggedness.first_step(crossing(
                    corner, vswr, phase)), corner=corner, vswr=vswr, phase=phase)

    def runner(folder, corner, header, first, phase, vswr):
        if phase == 247.5 and vswr == 1.5:
            raise MeasurementError("ngspice stopped with code 1")
        return fake_runner(crossing, [])(folder, corner, header, first, phase, vswr)
    added = ruggedness.refine(tmp_path, records, {corner: [] for corner in ruggedness.CORNERS}, runner=runner)
    assert [(record["vswr"], record["phase_deg"]) for record in ruggedness.failures(added)] == [(1.5, 247.5)]
    assert {record["phase_deg"] for record in added} == {202.5, 247.5}


# ----------------------------------------------------------------------------
# Rating
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("inputs, corner, phase", [
    ((-11.4, -12.1, -11.9, -11.7), "fast_hot", 180),
    ((-11.9, -11.7, -11.4, -12.1), "fast_cold", 180),
    ((-12.1, -11.9, -11.7, -11.4), "fast_hot", 0),
    ((-11.4, -11.7, -12.1, -11.9), "fast_cold", 0),
])
def test_least_crossing_over_corners_and_phases(order, inputs, corner, phase):
    keys = [("fast_hot", 2.0, 0), ("fast_hot", 2.0, 180), ("fast_cold", 2.0, 0), ("fast_cold", 2.0, 180)]
    found = dict(list(zip(keys, [(pin, 2 + (index % 2)) for index, pin in enumerate(inputs)]))[::order])
    found[("fast_hot", 1.5, 0)] = (-20.0, 1)
    row = ruggedness.least(found, 2.0)
    assert (row["corner"], row["phase_deg"], row["pin_dbm"]) == (corner, phase, -12.1)
    assert row["stage"] == 2 + inputs.index(-12.1) % 2


def test_rating_rows_of_each_vswr():
    found = {("fast_hot", 1.0, 0): (-6.4, 2), ("fast_cold", 1.0, 0): (-9.4, 2),
             ("fast_hot", 1.2, 225): (-7.9, 3), ("fast_cold", 1.2, 225): (-10.9, 3)}
    rows = ruggedness.ratings(found, (1.0, 1.2))
    assert [(row["vswr"], row["corner"], row["pin_dbm"], row["stage"]) for row in rows] == [
        (1.0, "fast_cold", -9.4, 2), (1.2, "fast_cold", -10.9, 3)]
    with pytest.raises(MeasurementError, match="VSWR 1.5"):
        ruggedness.ratings(found, (1.0, 1.5))


@pytest.mark.parametrize("rugged, rating, passes", [
    (-9.38, -9.39, True), (-9.48, -9.39, True), (-9.28, -9.39, False), (-9.51, -9.39, False)])
def test_matched_row_against_compress(rugged, rating, passes):
    row = {"vswr": 1.0, "pin_dbm": rugged}
    if passes:
        assert ruggedness.check_matched(row, rating) == pytest.approx(rugged - rating)
    else:
        with pytest.raises(MeasurementError, match="differs from the compress runs' crossing"):
            ruggedness.check_matched(row, rating)


@pytest.mark.parametrize("order", [1, -1])
def test_compress_rating_is_the_least_corner(order):
    figures = dict(list({"fast_hot": {"pin_vce_limit_dbm": -6.39},
                         "fast_cold": {"pin_vce_limit_dbm": -9.39}}.items())[::order])
    assert ruggedness.compress_rating(figures) == (-9.39, "fast_cold")


@pytest.mark.parametrize("target, matched, load, past", [
    (-8.0, -6.0, True, True), (-8.1, -6.0, False, True), (-8.0, -6.1, True, False), (-11.3, -9.4, False, False)])
def test_design_targets(target, matched, load, past):
    rows = [{"vswr": 1.0, "pin_dbm": matched}, {"vswr": 2.0, "pin_dbm": target}]
    assert ruggedness.targets(rows, {"fast_hot": -8.05, "fast_cold": -11.24}) == {"load": load, "input": past}


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_swapped_current_sign_fails(tmp_path):
    table = staircase(tmp_path, current_sign=-1)
    with pytest.raises(MeasurementError, match="RFOUT sees gamma"):
        ruggedness.measure_staircase(table, FIRST, PHASE, 2.0)


def test_load_at_another_phase_fails(tmp_path):
    table = staircase(tmp_path)
    with pytest.raises(MeasurementError, match="RFOUT sees gamma"):
        ruggedness.measure_staircase(table, FIRST, PHASE + 45, 2.0)


def test_drive_off_the_grid_fails(tmp_path):
    table = staircase(tmp_path, offset=0.1)
    with pytest.raises(MeasurementError, match="driven at -8.900 dBm, not at -9.00 dBm"):
        ruggedness.measure_staircase(table, FIRST, PHASE, 2.0)
    with pytest.raises(MeasurementError, match="not at -9.50 dBm"):
        ruggedness.measure_staircase(staircase(tmp_path), FIRST - 1, PHASE, 2.0)


def test_staircase_of_too_few_steps_fails(tmp_path):
    table = staircase(tmp_path, steps=ruggedness.STEPS - 1)
    with pytest.raises(MeasurementError, match="5 constant-amplitude steps, not the deck's 6"):
        ruggedness.measure_staircase(table, FIRST, PHASE, 2.0)


def test_truncated_record_fails(tmp_path):
    table = staircase(tmp_path, stop=ruggedness.RUN_END - 0.3e-9)
    with pytest.raises(MeasurementError, match="short of 5.8 ns"):
        ruggedness.measure_staircase(table, FIRST, PHASE, 2.0)


@pytest.mark.parametrize("vector", ["iout", "vce1", "vce2", "vce", "isup"])
def test_missing_vector_fails(tmp_path, vector):
    table = staircase(tmp_path, drop=vector)
    with pytest.raises(MeasurementError, match=f"no vector {vector}$"):
        ruggedness.measure_staircase(table, FIRST, PHASE, 2.0)


def test_garbled_record_fails(tmp_path):
    staircase(tmp_path)
    path = tmp_path / "run.dat"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="not a number"):
        read_table(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        read_table(tmp_path / "run.dat")


def test_missing_compress_run_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        ruggedness.compress_figures(tmp_path)


def fake_compress(monkeypatch, measure):
    monkeypatch.setattr(ruggedness, "kit_header", lambda folder, seed=None: [".param vdd=1.32"])
    monkeypatch.setattr(ruggedness.fixture, "check", lambda log, vdd: {})
    monkeypatch.setattr(ruggedness.compress, "measure", measure)


def test_compress_run_without_a_crossing_fails(tmp_path, monkeypatch):
    fake_compress(monkeypatch, lambda folder: {"vce_limit_found": 0, "pin_top_dbm": 4.0})
    with pytest.raises(MeasurementError, match="fast_hot has no collector at 1.6 V up to 4.00 dBm"):
        ruggedness.compress_figures(tmp_path)


def test_compress_seed_without_a_crossing_fails(tmp_path, monkeypatch):
    def measure(folder):
        found = folder.name != "fast_cold_sample_6"
        return {"vce_limit_found": int(found), "pin_top_dbm": 4.0, "pin_vce_limit_dbm": -9.5}
    fake_compress(monkeypatch, measure)
    with pytest.raises(MeasurementError, match="compress at fast_cold seed 6 has no collector"):
        ruggedness.compress_figures(tmp_path)


def test_compress_runs_of_every_seed(tmp_path, monkeypatch):
    fake_compress(monkeypatch, lambda folder: {"vce_limit_found": 1, "folder": folder})
    figures = ruggedness.compress_figures(tmp_path)
    assert len(figures) == 2 * 9
    assert figures[("fast_cold", None)]["folder"] == tmp_path / "compress" / "spec" / "compress" / "fast_cold"
    assert figures[("fast_hot", 8)]["folder"].name == "fast_hot_sample_8"


def seeded_deck(seed):
    return case_text("compress_seed_run.sp").replace(".option seed=2 ", f".option seed={seed} ")


def test_missing_seed_of_compress_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ruggedness.fixture, "check", lambda log, vdd: {})
    monkeypatch.setattr(ruggedness.compress, "measure", lambda folder: {"vce_limit_found": 1})
    for corner in ruggedness.CORNERS:
        compress_run(ruggedness.compress_folder(tmp_path, corner), case_text("compress_run.sp"))
        for seed in range(1, 8):
            compress_run(ruggedness.compress_folder(tmp_path, corner, seed), seeded_deck(seed))
    with pytest.raises(MeasurementError, match="fast_hot_sample_8/run.sp is missing"):
        ruggedness.compress_figures(tmp_path)


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def sweep_records(corners=("fast_hot",), phases=(0, 180), vswrs=(2.0,)):
    records = steps_of({3: -7.3}, corner=corners[0], vswr=1.0, phase=0)
    for corner in corners:
        for vswr in vswrs:
            for phase in phases:
                records += steps_of({3: -7.8 - phase / 360}, corner=corner, vswr=vswr, phase=phase)
    return records


def crossings_of(records):
    return ruggedness.crossings(records, corners=("fast_hot",), phases=(0, 180), vswrs=(2.0,))


def test_records_read_back_as_written(tmp_path):
    written = sweep_records() + [ruggedness.failed("fast_hot", 1.5, 90, "ngspice stopped\nwith code 1")]
    ruggedness.write_records(tmp_path / "records.csv", written)
    found = ruggedness.read_records(tmp_path / "records.csv")
    assert len(found) == len(written)
    for name in ("pin_dbm", *ruggedness.PEAKS.values()):
        assert found[3][name] == pytest.approx(written[3][name], abs=1e-5)
    assert (found[3]["grid_step"], found[3]["run"], found[3]["vswr"]) == (written[3]["grid_step"], 1, 1.0)
    assert found[-1]["status"] == "ngspice stopped with code 1" and found[-1]["vswr"] == 1.5
    assert ruggedness.failures(found) == [found[-1]]


def test_crossings_from_records(tmp_path):
    path = tmp_path / "records.csv"
    ruggedness.write_records(path, sweep_records())
    found = crossings_of(ruggedness.read_records(path))
    assert found[("fast_hot", 1.0, 0)] == (pytest.approx(-7.3, abs=1e-4), 3)
    assert found[("fast_hot", 2.0, 180)] == (pytest.approx(-8.3, abs=1e-4), 3)


def test_crossing_between_two_runs():
    # The second run takes the steps above the first, which ends below 1.6 V.
    records = [dict(record, run=1 + (record["grid_step"] >= 12))
               for record in steps_of({3: -7.75}, first=6, count=12, vswr=1.0)]
    found = ruggedness.crossings(records, corners=("fast_hot",), phases=(), vswrs=())
    assert found[("fast_hot", 1.0, 0)] == (pytest.approx(-7.75), 3)


@pytest.mark.parametrize("change, message", [
    (lambda records: records + records[:1], "two steps at -9 dBm"),
    (lambda records: records + [dict(records[-1], vswr=1.5)], "VSWR 1.5, 180 degrees, which is not in"),
    (lambda records: records + [dict(records[-1], corner="fast_cold")], "fast_cold at VSWR 2, 180 degrees, which"),
    (lambda records: [record for record in records if record["phase_deg"] != 180], "no step of fast_hot at VSWR 2, 180"),
    (lambda records: records[:-1] + [ruggedness.failed("fast_hot", 2.0, 180, "ngspice stopped")], "not measured"),
    (lambda records: [record for record in records if record["pin_dbm"] > -7.2 or record["vswr"] != 1.0],
     "fast_hot into 50 ohm has a collector above 1.6 V already at its lowest step, -7.00 dBm"),
    (lambda records: [record for record in records if record["pin_dbm"] < -7.2 or record["vswr"] != 1.0],
     "fast_hot into 50 ohm has no collector at 1.6 V up to -7.50 dBm"),
])
def test_broken_sweep_records_fail(change, message):
    with pytest.raises(MeasurementError, match=message):
        crossings_of(change(sweep_records()))


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:1], "holds no step"),
    (lambda lines: [lines[0].replace("vce_peak_v", "vce_v")] + lines[1:], "header"),
    (lambda lines: [lines[0].replace(",vce1_peak_v", "")] + lines[1:], "header"),
    (lambda lines: [lines[0], lines[1].replace("1.", "x.", 1)], "line 2 is not a whole record"),
    (lambda lines: [lines[0], lines[1].rsplit(",", 3)[0]], "line 2 does not have one field a column"),
    (lambda lines: [lines[0], lines[1] + ",1.5"], "line 2 does not have one field a column"),
    (lambda lines: [lines[0], lines[1].replace(",2,", ",0.5,", 1)], "no VSWR of 1 or above"),
    (lambda lines: [lines[0], re.sub(r",[-0-9.e]+,measured", ",nan,measured", lines[1])], "NaN"),
])
def test_garbled_records_fail(tmp_path, change, message):
    path = tmp_path / "records.csv"
    ruggedness.write_records(path, steps_of({3: -7.3}, vswr=2.0, phase=0))
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    with pytest.raises(MeasurementError, match=message):
        ruggedness.read_records(path)


def test_missing_records_fail(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        ruggedness.read_records(tmp_path / "records.csv")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def compress_run(folder, text):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(text)
    (folder / "cells.spice").write_text("* cells\n")
    return folder


def test_kit_header_of_a_compress_run(tmp_path, monkeypatch):
    # Named from the project's root, as make names it, while ngspice runs in each run's folder
    folder = compress_run(tmp_path / "run", case_text("compress_run.sp"))
    monkeypatch.chdir(tmp_path)
    header = ruggedness.kit_header(Path("run"))
    assert header[-1] == f".include {folder.resolve() / 'cells.spice'}"
    assert ".temp 85" in header and ".param vdd=1.32" in header
    assert not any("clevra_coil" in line for line in header)


@pytest.mark.parametrize("change", [
    lambda text: text.replace(".include cells.spice\n", ""),
    lambda text: text.replace(".temp 85\n", ""),
])
def test_kit_header_without_its_lines_fails(tmp_path, change):
    folder = compress_run(tmp_path / "run", change(case_text("compress_run.sp")))
    with pytest.raises(MeasurementError):
        ruggedness.kit_header(folder)


def test_kit_header_of_a_seed(tmp_path):
    folder = compress_run(tmp_path / "run", case_text("compress_seed_run.sp"))
    header = ruggedness.kit_header(folder, 2)
    assert ".option seed=2 method=trap reltol=1e-4 klu itl1=3000 itl2=3000 noopiter" in header
    assert sum(line.endswith("_mismatch") for line in header) == 5
    assert ruggedness.header_supply(header) == 1.32


@pytest.mark.parametrize("text, seed, message", [
    ("compress_seed_run.sp", None, "no nominal run"),
    ("compress_seed_run.sp", 3, "no mismatch run of seed 3"),
    ("compress_seed_run.sp", 22, "no mismatch run of seed 22"),
    ("compress_run.sp", 1, "no mismatch run of seed 1"),
])
def test_kit_header_of_another_draw_fails(tmp_path, text, seed, message):
    folder = compress_run(tmp_path / "run", case_text(text))
    with pytest.raises(MeasurementError, match=message):
        ruggedness.kit_header(folder, seed)


def test_header_without_a_supply_fails():
    with pytest.raises(MeasurementError, match="no supply"):
        ruggedness.header_supply([".temp 85", ".param vdd=high"])


def test_kit_header_of_a_missing_run_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        ruggedness.kit_header(tmp_path)


def test_deck_gets_its_staircase_and_load(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    header = [".temp 85", ".param vdd=1.32"]
    ruggedness.write_deck(tmp_path / "run", header, 5, 225, 1.5)
    text = (tmp_path / "run" / "run.sp").read_text()
    assert text.splitlines()[0].startswith("Clevra ruggedness")
    assert ".param first_dbm = -11" in text and ".param phase = 225" in text and ".param vswr = 1.5" in text
    assert ".include ../spice/clevra_pa.sp" not in text and "clevra_core.sp" not in text
    assert f".include {fixture.BENCHES / 'fixture.sp'}" in text

    # Supply current saved ahead of the transient and written with the other vectors
    lines = text.splitlines()
    assert lines.index(ruggedness.SUPPLY_SAVE) == lines.index(next(line for line in lines if line.startswith("tran "))) - 1
    assert f"{ruggedness.SUPPLY_LET}\n{ruggedness.WRITTEN} isup $array_b\n" in text


def test_deck_without_its_written_vectors_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    deck = tmp_path / "deck.sp"
    deck.write_text(ruggedness.DECK.read_text().replace(ruggedness.WRITTEN, "wrdata run.dat src out iout"))
    with pytest.raises(MeasurementError, match="no longer holds"):
        ruggedness.write_deck(tmp_path / "run", [], 5, 0, 2.0, deck)


def test_deck_staircase_agrees_with_the_measurement():
    text = ruggedness.DECK.read_text()
    assert f"tran 1p {ruggedness.RUN_END * 1e9:.2f}n" in text
    levels = re.findall(r"^\.param level(\d)\s*=\s*\{sqrt\(0\.4\*pwr\(10, \(first_dbm \+ ([0-9.]+)\)/10\)\)\}",
                        text, re.MULTILINE)
    assert [(int(index), float(offset)) for index, offset in levels] == [
        (index, ruggedness.GRID_STEP * index) for index in range(ruggedness.STEPS)]
    times, _ = envelope(FIRST, ruggedness.STEPS, 0.0)
    assert f"{times[-1] * 1e9:.3f}n {{level{ruggedness.STEPS - 1}}} )" in text


def test_deck_that_sets_a_parameter_twice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    deck = tmp_path / "deck.sp"
    deck.write_text(ruggedness.DECK.read_text().replace(".param phase", ".param phase = 1\n.param phase"))
    with pytest.raises(MeasurementError, match="phase"):
        ruggedness.write_deck(tmp_path / "run", [], 5, 0, 2.0, deck)


# ----------------------------------------------------------------------------
# Mode changes
# ----------------------------------------------------------------------------

MODE_LIMIT = 1.588   # V, 1.6 V less the 12 mV allowance of MODE_ROW
MODE_SLOPE = 0.042   # V/dB of every mode change peak, steeper than the row's staircase slope
MODE_ROW   = {"vswr": 1.2, "phase_deg": 225, "pin_dbm": -10.80, "rating": -11.1, "stage": 3, "corner": "fast_cold",
              "seed": 8, "source": "staircase", "allowance": {"total_mv": 12.0, "slope_mv_db": 40.0, "db": 0.3,
                                                              "regulator_mv": 3.5}}
NOMINAL    = [("fast_hot", 1.2, 225, None), ("fast_cold", 1.2, 225, None)]


def mode_run(key, drive, peak, run=4, stage=3):
    """A run's record whose highest collector (stage, after run) peaks at peak, the other runs below it."""
    corner, vswr, phase, seed = key
    peaks = {name: peak - 0.004 * number for number, name in ruggedness.MODE_PEAKS.items()}
    peaks[ruggedness.MODE_PEAKS[run]] = peak
    return {"corner": corner, "vswr": vswr, "phase_deg": phase, "seed": seed, "drive_dbm": drive, "pin_dbm": drive,
            "gamma_mag": ruggedness.magnitude(vswr), "gamma_deg": float(phase), **peaks, "enable_peak_v": peak,
            "enable_peak_stage": stage, "enable_peak_run": run, "status": "measured"}


def mode_runner(crossing, calls, run=4):
    """A runner whose highest collector reaches MODE_LIMIT, at MODE_SLOPE, at crossing(key) dBm."""
    def runner(folder, key, header, step):
        calls.append((key, step))
        drive = ruggedness.step_drive(step)
        return mode_run(key, drive, MODE_LIMIT + MODE_SLOPE * (drive - crossing(key)), run)
    return runner


def search(crossings, first=None, row=MODE_ROW, runner=None, calls=None):
    """The search of one row on a fake runner, with each load's crossing (dBm) by key, -9 dBm if not given."""
    calls = [] if calls is None else calls
    first = first or NOMINAL + [("fast_cold", 1.2, 225, seed) for seed in (3, 8)]
    runner = runner or mode_runner(lambda key: crossings.get(key, -9.0), calls)
    headers = {(corner, seed): [] for corner in ruggedness.CORNERS for seed in (None, *range(1, 9))}
    with ThreadPoolExecutor(max_workers=2) as pool:
        records = ruggedness.mode_search(Path("/nonexistent"), row, first, headers, pool, runner)
    return records, first


def seed_key(seed, phase=225):
    return ("fast_cold", 1.2, phase, seed)


@pytest.mark.parametrize("worst, other", [(8, 3), (3, 8)])
def test_search_finds_the_step_below_the_worst_crossing(worst, other):
    records, first = search({seed_key(worst): -11.43, seed_key(other): -11.38, NOMINAL[1]: -11.0})
    found = ruggedness.mode_rating(records, MODE_ROW, first)
    assert found["rating"] == pytest.approx(-11.5)
    assert ruggedness.mode_key(found["setter"]) == seed_key(worst)
    assert found["margin_mv"] == pytest.approx(1e3 * MODE_SLOPE * 0.07, abs=1e-6)

    # The step above fails on the worst seed
    assert ruggedness.mode_key(found["above"]) == seed_key(worst) and found["above"]["drive_dbm"] == -11.4
    assert found["above"]["enable_peak_v"] > MODE_LIMIT
    assert len(found["drives"]) <= ruggedness.MODE_DRIVES


def test_search_starts_at_the_staircase_rating_and_repeats_only_the_near_runs():
    calls = []
    records, first = search({seed_key(8): -11.43, seed_key(3): -11.2}, calls=calls)
    sides = {seed_key(8, phase) for phase in (213.75, 236.25)}
    assert {key for key, step in calls if step == -111} == set(first) | sides

    # fast_hot and the seeds far from the limit are not run again
    later = {key for key, step in calls if step != -111}
    assert seed_key(8) in later and NOMINAL[0] not in later and seed_key(3) not in later


def test_search_steps_up_from_a_low_staircase_rating():
    row = dict(MODE_ROW, rating=-12.0)
    records, first = search({seed_key(8): -11.43}, row=row)
    found = ruggedness.mode_rating(records, row, first)
    assert found["rating"] == pytest.approx(-11.5) and found["above"]["drive_dbm"] == -11.4
    assert min(record["drive_dbm"] for record in records) == -12.0


def test_phases_either_side_run_on_the_seeds_near_the_worst():
    crossings = {seed_key(8): -11.43, seed_key(3): -11.40, seed_key(8, 236.25): -11.62}
    records, first = search(crossings, first=NOMINAL + [seed_key(seed) for seed in (1, 3, 8)])
    sides = {ruggedness.mode_key(record) for record in records if record["phase_deg"] != 225}
    assert sides == {seed_key(seed, phase) for seed in (3, 8) for phase in (213.75, 236.25)}

    # The side phase that is worse sets the rating.
    found = ruggedness.mode_rating(records, MODE_ROW, first)
    assert found["rating"] == pytest.approx(-11.7) and found["setter"]["phase_deg"] == 236.25


def test_first_loads_hold_every_seed_at_the_worst_phase():
    keys = ruggedness.first_loads(dict(MODE_ROW, vswr=1.5, phase_deg=270))
    assert keys == [("fast_hot", 1.5, 270, None), ("fast_cold", 1.5, 270, None)] + [
        ("fast_cold", 1.5, 270, seed) for seed in range(1, 9)]


def test_a_failed_run_stops_the_search():
    def runner(folder, key, header, step):
        if key == seed_key(3):
            raise MeasurementError("ngspice stopped with code 1")
        return mode_runner(lambda key: -11.43, [])(folder, key, header, step)
    records, first = search({}, runner=runner)
    broken = ruggedness.failures(records)
    assert [ruggedness.mode_key(record) for record in broken] == [seed_key(3)]
    assert {record["drive_dbm"] for record in records} == {-11.1}
    with pytest.raises(MeasurementError, match="not measured: ngspice stopped"):
        ruggedness.mode_rating(records, MODE_ROW, first)


def test_missing_run_fails():
    records, first = search({seed_key(8): -11.43})
    kept = [record for record in records if (ruggedness.mode_key(record), record["drive_dbm"]) != (seed_key(8), -11.5)]
    with pytest.raises(MeasurementError, match="not bracketed: fast_cold at VSWR 1.2, 225 degrees, seed 8 has no run "
                                               "at -11.5 dBm"):
        ruggedness.mode_rating(kept, MODE_ROW, first)
    first_gone = [record for record in records if ruggedness.mode_key(record) != NOMINAL[0]]
    with pytest.raises(MeasurementError, match="fast_hot at VSWR 1.2, 225 degrees has no run at -11.1 dBm"):
        ruggedness.mode_rating(first_gone, MODE_ROW, first)


def test_runs_twice_at_one_drive_or_off_the_rows_loads_fail():
    records, first = search({seed_key(8): -11.43})
    with pytest.raises(MeasurementError, match="ran twice at -11.5 dBm"):
        ruggedness.mode_rating(records + [records[-2]], MODE_ROW, first)
    stray = mode_run(seed_key(5), -11.1, 1.55)
    with pytest.raises(MeasurementError, match="seed 5 are not among the row's loads"):
        ruggedness.mode_rating(records + [stray], MODE_ROW, first)


def test_search_that_cannot_bracket_fails():
    # Peaks that stay above the limit at every drive
    def runner(folder, key, header, step):
        return mode_run(key, ruggedness.step_drive(step), MODE_LIMIT + 0.01)
    records, first = search({}, runner=runner)
    measured = [record for record in records if record["status"] == "measured"]
    assert len({record["drive_dbm"] for record in measured}) == ruggedness.MODE_DRIVES
    assert "not bracketed within 6 drives from -11.1 dBm" in ruggedness.failures(records)[0]["status"]
    with pytest.raises(MeasurementError, match="not bracketed"):
        ruggedness.mode_rating(measured, MODE_ROW, first)


def test_next_drive_follows_the_peaks_slope():
    first = NOMINAL
    records = [mode_run(NOMINAL[0], -11.1, 1.50), mode_run(NOMINAL[1], -11.1, MODE_LIMIT + 0.0168)]
    # 16.8 mV over the limit at the row's 40 mV/dB is 0.42 dB, so the next drive is 0.5 dB lower
    state = ruggedness.mode_state(records, MODE_ROW, first)
    assert state == {"step": -116, "keys": [NOMINAL[1]]}

    # With a second run the load's own secant, 70 mV/dB, sets the step: 0.24 dB below -11.1 dBm.
    records.append(mode_run(NOMINAL[1], -11.6, MODE_LIMIT - 0.0182))
    state = ruggedness.mode_state(records, MODE_ROW, first)
    assert state == {"step": -114, "keys": [NOMINAL[1]]}


def test_load_not_run_at_the_rating_must_be_well_within_its_limit():
    first = NOMINAL
    records = [mode_run(NOMINAL[0], -11.1, MODE_LIMIT - 0.002), mode_run(NOMINAL[1], -11.1, MODE_LIMIT + 0.001),
               mode_run(NOMINAL[1], -11.2, MODE_LIMIT - 0.003)]
    # fast_hot held at -11.1 dBm by 2 mV, so at -11.2 dBm it is predicted 6 mV within, and need not run.
    found = ruggedness.mode_rating(records, MODE_ROW, first)
    assert found["rating"] == pytest.approx(-11.2)
    records[0] = mode_run(NOMINAL[0], -11.1, MODE_LIMIT - 0.0005)
    assert ruggedness.mode_state(records, MODE_ROW, first) == {"step": -112, "keys": [NOMINAL[0]]}


def test_mode_records_read_back_as_written(tmp_path):
    records, first = search({seed_key(8): -11.43})
    records.append(ruggedness.mode_failed(seed_key(2), -115, "ngspice stopped\nwith code 1"))
    path = tmp_path / "modes.csv"
    ruggedness.write_mode_records(path, records)
    found = ruggedness.read_mode_records(path)
    assert len(found) == len(records) and found[-1]["status"] == "ngspice stopped with code 1"
    assert found[-1]["drive_dbm"] == -11.5
    for name in (*ruggedness.MODE_PEAKS.values(), "enable_peak_v", "drive_dbm"):
        assert found[0][name] == pytest.approx(records[0][name], abs=1e-5)
    assert ruggedness.mode_rating(found[:-1], MODE_ROW, first)["rating"] == pytest.approx(-11.5)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("drive_dbm", "drive"), "does not start with the header"),
    (lambda text: text.replace(",-11.1,", ",high,", 1), "not a whole record"),
    (lambda text: text.replace(",4,,measured", ",7,,measured", 1), "names run 7"),
    (lambda text: text.replace("fast_cold,1.2", "typical,1.2", 1), "names no fast corner"),
    (lambda text: text.split("\n", 1)[0] + "\n", "holds no run"),
    (lambda text: text.replace("measured\n", "measured,9\n", 1), "one field a column"),
])
def test_garbled_mode_records_fail(tmp_path, change, message):
    records, _ = search({seed_key(8): -11.43})
    path = tmp_path / "modes.csv"
    ruggedness.write_mode_records(path, records)
    path.write_text(change(path.read_text()))
    with pytest.raises(MeasurementError, match=message):
        ruggedness.read_mode_records(path)


def test_missing_mode_records_fail(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        ruggedness.read_mode_records(tmp_path / "modes.csv")


def test_enable_deck_is_terminated_as_the_ruggedness_deck():
    enable_lines = ruggedness.ENABLE_DECK.read_text().splitlines()
    rugged_lines = ruggedness.DECK.read_text().splitlines()
    for start in (".param delay", "Vout ", "Tload ", "Rend "):
        found = [" ".join(line.split()) for line in enable_lines if line.startswith(start)]
        assert found == [" ".join(line.split()) for line in rugged_lines if line.startswith(start)] and len(found) == 1

    # The default is the plain 50 ohm load, and a mismatched load's current is written with the modes run.
    assert [" ".join(line.split()) for line in enable_lines if line.startswith((".param vswr", ".param phase"))] == [
        ".param phase = 0", ".param vswr = 1"]
    text = ruggedness.ENABLE_DECK.read_text()
    load = text.split(".if (vswr == 1)\n")[1].split(".endif\n")[0]
    assert load.startswith("Rload  rfout  0      50\n.else\nVout ")
    assert "if vswr > 1\n  save i(vout)\nend\n" in text.split("tran 1p 27.4n")[0]
    assert "if vswr > 1\n  let iout = i(vout)\n  set load_current = ( iout )\n" in text
    assert text.count("wrdata modes.dat pdin pd env src out $load_current ") == 2


def test_mode_deck_gets_its_drive_and_load(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    ruggedness.write_run(tmp_path / "run", [".temp -20", ".param vdd=1.32"], ruggedness.ENABLE_DECK,
                         {"drive_dbm": "-11.5", "phase": ruggedness.phase_text(236.25), "vswr": "1.2"})
    written = (tmp_path / "run" / "run.sp").read_text()
    assert written.splitlines()[0].startswith("Clevra collector peaks across the mode changes")
    assert ".param drive_dbm = -11.5\n" in written and ".param phase = 236.25\n" in written
    assert ".param vswr = 1.2\n" in written and ".csparam drive_dbm   = {drive_dbm}" in written


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".param vswr         = 1\n", ""), ".param vswr"),
    (lambda text: text.replace(".param phase        = 0\n", ".param phase = 0\n.param phase = 90\n"), ".param phase"),
])
def test_mode_deck_without_its_load_parameters_fails(tmp_path, monkeypatch, change, message):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    deck = tmp_path / "enable.sp"
    deck.write_text(change(ruggedness.ENABLE_DECK.read_text()))
    with pytest.raises(MeasurementError, match=message):
        ruggedness.write_run(tmp_path / "run", [".temp -20", ".param vdd=1.32"], deck,
                             {"drive_dbm": "-11.5", "phase": "225", "vswr": "1.2"})


def test_retry_gmin_goes_beside_the_shunt_once():
    text = ruggedness.ENABLE_DECK.read_text()
    assert ruggedness.with_retry_gmin(text).count("option rshunt=1e9 gmin=1e-11\n") == 1
    with pytest.raises(MeasurementError, match="option rshunt=1e9"):
        ruggedness.with_retry_gmin(text.replace("option rshunt=1e9", "option rshunt=1e12"))


def modes_record(folder, phase=225, vswr=1.2, current_sign=1):
    """A modes record under a steady tone into the load of (phase, vswr), with pdin rising at 11 ns."""
    time = jittered_time(19e-9, step=2e-12)
    load = ruggedness.impedance(ruggedness.nominal_gamma(phase, vswr))
    carrier = 0.5 * np.exp(2j * np.pi * FREQUENCY * time)
    pdin = np.clip((time - 10.95e-9) / 0.1e-9, 0, 1) * 1.32
    write_table(folder / "modes.dat", {"time": time, "pdin": pdin, "out": (carrier * load / (50 + load)).real,
                                       "iout": current_sign * (carrier / (50 + load)).real})


@pytest.mark.parametrize("phase, vswr", [(225, 1.2), (90, 2.0)])
def test_load_of_a_modes_record(tmp_path, phase, vswr):
    modes_record(tmp_path, phase, vswr)
    gamma = ruggedness.modes_load(tmp_path)
    assert abs(gamma) == pytest.approx(ruggedness.magnitude(vswr), abs=1e-3)
    assert ruggedness.angle_difference(math.degrees(cmath.phase(gamma)), phase) == pytest.approx(0, abs=0.2)


def test_mode_record_checks_its_drive_and_load(tmp_path):
    modes_record(tmp_path, 225, 1.2)
    gamma = ruggedness.modes_load(tmp_path)
    found = {"pin_dbm": -11.49, **{name: 1.5 for name in ruggedness.MODE_PEAKS.values()}, "enable_peak_v": 1.58,
             "enable_peak_stage": 3.0, "enable_peak_run": 4}
    record = ruggedness.mode_record(seed_key(8), -11.5, found, gamma)
    assert record["enable_peak_v"] == 1.58 and record["enable_peak_stage"] == 3 and record["status"] == "measured"
    with pytest.raises(MeasurementError, match="driven at -11.460 dBm, not at -11.5 dBm"):
        ruggedness.mode_record(seed_key(8), -11.5, dict(found, pin_dbm=-11.46), gamma)
    with pytest.raises(MeasurementError, match="RFOUT sees gamma"):
        ruggedness.mode_record(seed_key(8, 270), -11.5, found, gamma)
    with pytest.raises(MeasurementError, match="RFOUT sees gamma"):
        ruggedness.mode_record(("fast_cold", 2.0, 225, 8), -11.5, found, gamma)


def test_swapped_load_current_fails(tmp_path):
    modes_record(tmp_path, 225, 1.2, current_sign=-1)
    with pytest.raises(MeasurementError, match="RFOUT sees gamma"):
        ruggedness.mode_record(seed_key(8), -11.5, {"pin_dbm": -11.5}, ruggedness.modes_load(tmp_path))


def test_modes_record_without_the_load_current_fails(tmp_path):
    modes_record(tmp_path)
    table = read_table(tmp_path / "modes.dat")
    write_table(tmp_path / "modes.dat", {name: table.vector(name) for name in ("time", "pdin", "out")})
    with pytest.raises(MeasurementError, match="iout"):
        ruggedness.modes_load(tmp_path)


@pytest.mark.parametrize("log, retried", [("doAnalyses: TRAN:  Timestep too small; time = 1.38863e-08", True),
                                          ("Error: no such vector", False)])
def test_run_that_stalls_runs_again_with_a_larger_gmin(tmp_path, monkeypatch, log, retried):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    decks = []

    def run(folder, what):
        decks.append((folder / "run.sp").read_text())
        if len(decks) == 1:
            (folder / "run.log").write_text(log + "\n")
            raise MeasurementError(f"ngspice stopped with code 1 on the {what}")
    monkeypatch.setattr(ruggedness, "run_ngspice", run)
    monkeypatch.setattr(ruggedness.fixture, "check", lambda log, vdd: {})
    monkeypatch.setattr(ruggedness.enable, "measure", lambda folder: {
        "pin_dbm": -10.8, **{name: 1.58 for name in ruggedness.MODE_PEAKS.values()}, "enable_peak_v": 1.5903,
        "enable_peak_stage": 3.0, "enable_peak_run": 4})
    monkeypatch.setattr(ruggedness, "modes_load", lambda folder: ruggedness.nominal_gamma(225, 1.2))
    header = [".temp -20", ".param vdd=1.32"]
    if not retried:
        with pytest.raises(MeasurementError, match="ngspice stopped"):
            ruggedness.run_modes(tmp_path / "run", seed_key(2), header, -108)
        assert len(decks) == 1
        return
    record = ruggedness.run_modes(tmp_path / "run", seed_key(2), header, -108)
    assert record["gmin_s"] == 1e-11 and record["enable_peak_v"] == 1.5903
    assert "option rshunt=1e9\n" in decks[0] and "option rshunt=1e9 gmin=1e-11\n" in decks[1]
    assert decks[0].replace("option rshunt=1e9\n", "option rshunt=1e9 gmin=1e-11\n") == decks[1]


def mode_result(vswr, rating, setter, above, limit=MODE_LIMIT, crossing=-10.8, staircase=-11.1):
    row = dict(MODE_ROW, vswr=vswr, pin_dbm=crossing, rating=staircase)
    return {"vswr": vswr, "rating": rating, "setter": setter, "above": above, "limit_v": limit,
            "margin_mv": (limit - setter["enable_peak_v"]) * 1e3, "row": row}


def test_mode_table_rows():
    results = [mode_result(1.2, -11.5, mode_run(seed_key(8), -11.5, 1.5852), mode_run(seed_key(8), -11.4, 1.5894)),
               mode_result(2.0, -14.6, mode_run(("fast_cold", 2.0, 270, None), -14.6, 1.5861, run=3, stage=2),
                           mode_run(("fast_cold", 2.0, 225, 4), -14.5, 1.5902, run=1), crossing=-14.02,
                           staircase=-14.3)]
    text = ruggedness.mode_table(results)
    lines = text.splitlines()
    assert lines[1].split("  ")[0] == "VSWR" and "Margin (mV)" in lines[1]
    assert lines[3].split() == ["1.2:1", "-10.80", "-11.1", "-11.5", "burst", "restart", "fast_cold", "8", "225", "C3",
                                "1.5852", "1.5880", "2.8", "1.5894"]
    assert lines[4].split() == ["2:1", "-14.02", "-14.3", "-14.6", "PD", "command", "fast_cold", "nominal", "270", "C2",
                                "1.5861", "1.5880", "1.9", "1.5902"]
    flat = " ".join(text.split())
    assert "At 1.2:1 and -11.4 dBm the burst restart puts C3 at 1.5894 V on seed 8 at fast_cold and 225 degrees." in flat
    assert "At 2:1 and -14.5 dBm the enable puts C3 at 1.5902 V on seed 4" in flat
    assert "the 8 seeds of fast_cold are run at the refined worst phase" in flat and "drive in the sign-off" in flat
    assert "the phases 11.25 degrees either side on the seeds within 5 mV" in flat


def test_search_table_rows():
    records, first = search({seed_key(8): -11.43})
    result = ruggedness.mode_rating(records, MODE_ROW, first)
    text = ruggedness.search_table(records, [result])
    rows = [line.split() for line in text.splitlines()[3:] if line.startswith("1.2:1")]
    assert [row[1] for row in rows] == ["-11.1", "-11.4", "-11.5"]
    assert rows[0][2:4] == ["6", "1"] and rows[-1][3] == "0" and rows[-1][-4:] == ["fast_cold", "8", "225", "C3"]
    flat = " ".join(text.split())
    assert ("At 1.2:1 the staircases cross at -10.80 dBm, and the mode changes rate -11.5 dBm, set by the burst "
            "restart on seed 8 at fast_cold and 225 degrees, where C3 lies 2.9 mV within its limit.") in flat


# ----------------------------------------------------------------------------
# Datasheet blocks and command
# ----------------------------------------------------------------------------

ONE_DB = {"fast_hot": -8.05, "fast_cold": -11.24}


def rated(row, slope=40.0, regulator=2.0):
    """A rating row with an allowance of (step error + thermal lag + regulator) mV over slope."""
    part = {"slope_mv_db": slope, "regulator_mv": regulator, "db": (MEASURED + regulator) / slope}
    return {"seed": None, "source": "staircase", **row, "allowance": part,
            "rating": stated_rating(row["pin_dbm"], part["db"])}


def test_rating_table_rows_and_targets():
    rows = [rated({"vswr": 1.0, "pin_dbm": -9.39, "corner": "fast_cold", "phase_deg": 0, "stage": 2, "seed": 4}),
            rated({"vswr": 2.0, "pin_dbm": -13.02, "corner": "fast_cold", "phase_deg": 225, "stage": 3}, 20.0)]
    text = ruggedness.rating_table(rows, ONE_DB, -9.40, -9.38)
    lines = text.splitlines()
    assert lines[3].split() == ["1:1", "0.000", "-9.7", "-9.39", "fast_cold", "2", "4", "40.0", "2.0",
                                f"{(MEASURED + 2.0) / 40:.3f}", "-1.34", "+1.85"]
    assert lines[4].split() == ["2:1", "0.333", "-13.6", "-13.02", "fast_cold", "225", "3", "nominal", "20.0", "2.0",
                                f"{(MEASURED + 2.0) / 20:.3f}", "-4.97", "-1.78"]
    text = " ".join(text.split())
    assert "cross at -9.38 dBm, 0.02 dB from the compress runs' nominal crossing of -9.40 dBm" in text
    assert "1.3 mV of trap step error, 7.2 mV of thermal lag and the regulator's 0.2 ohm" in text
    assert "2:1 VSWR at every phase at the fast corners' 1-dB drive is missed" in text
    assert "2 dB above each fast corner's 1-dB input is missed" in text


def test_rating_table_with_the_targets_met():
    rows = [rated({"vswr": 1.0, "pin_dbm": -5.0, "corner": "fast_hot", "phase_deg": 0, "stage": 2}),
            rated({"vswr": 2.0, "pin_dbm": -7.9, "corner": "fast_hot", "phase_deg": 180, "stage": 3})]
    text = " ".join(ruggedness.rating_table(rows, ONE_DB, -5.0, -5.0).split())
    assert "0.15 dB above the 1-dB input of fast_hot and 3.34 dB above the 1-dB input of fast_cold" in text
    assert "drive is met" in text and "1-dB input is met" in text


# ----------------------------------------------------------------------------
# Seeds
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("phase, expected", [(0, [348.75, 0, 11.25]), (355, [343.75, 355, 6.25]),
                                             (236.25, [225, 236.25, 247.5])])
def test_neighbouring_phases_wrap_round(phase, expected):
    assert ruggedness.neighbours(phase) == pytest.approx(expected)


@pytest.mark.parametrize("worst", [0, 315])
def test_seeded_loads_at_the_worst_corner_and_phase(worst):
    found = refined_found(lambda corner, vswr, phase: -10.0 - vswr - (0.5 if (corner, phase) == ("fast_hot", worst)
                                                                      else 0.0))
    keys = ruggedness.seeded_loads(found)
    assert len(keys) == 3 * 8 and len(set(keys)) == len(keys)
    assert {key[0] for key in keys} == {"fast_hot"} and {key[3] for key in keys} == set(range(1, 9))
    assert {key[2] for key in keys} == {worst}


def test_seeded_loads_follow_each_vswr():
    lower = {("fast_cold", 1.5, 90): -10.5, ("fast_hot", 2.0, 225): -10.5}
    found = refined_found(lambda *key: lower.get(key, -10.0))
    keys = ruggedness.seeded_loads(found)
    assert {(key[0], key[2]) for key in keys if key[1] == 1.5} == {("fast_cold", 90)}
    assert {(key[0], key[2]) for key in keys if key[1] == 2.0} == {("fast_hot", 225)}
    assert {(key[0], key[2]) for key in keys if key[1] == 1.2} == {("fast_hot", 0)}


def test_seeded_loads_at_the_refined_phase():
    keys = ruggedness.seeded_loads(refined_found(dip(236.25)))
    assert {(key[0], key[2]) for key in keys} == {("fast_cold", 236.25)} and len(keys) == 3 * 8


def test_seeded_start_moves_by_the_seed_into_50_ohm():
    found = {("fast_cold", 2.0, 225): (-14.3, 3)}
    figures = {("fast_cold", None): {"pin_vce_limit_dbm": -9.65}, ("fast_cold", 2): {"pin_vce_limit_dbm": -10.13}}
    assert ruggedness.seeded_start(found, figures, ("fast_cold", 2.0, 225, 2)) == pytest.approx(-14.78)


@pytest.mark.parametrize("nominal, seeded, seed", [(-13.9, -14.1, 5), (-14.1, -13.9, None)])
def test_seed_or_nominal_load_sets_the_row_in_both_orders(nominal, seeded, seed):
    found = {("fast_cold", 2.0, 225): (nominal, 3), ("fast_hot", 2.0, 225): (-12.0, 3)}
    row = ruggedness.ratings(found, (2.0,), seeded={("fast_cold", 2.0, 270, 5): (seeded, 2)})[0]
    assert row["seed"] == seed and row["pin_dbm"] == min(nominal, seeded)
    assert (row["phase_deg"], row["stage"]) == ((270, 2) if seed else (225, 3))


@pytest.mark.parametrize("staircase, compress_seed, source, seed", [(-9.7, -9.8, "compress", 3),
                                                                    (-9.8, -9.7, "staircase", None)])
def test_50_ohm_row_takes_the_compress_seeds(staircase, compress_seed, source, seed):
    found = {("fast_cold", 1.0, 0): (staircase, 3), ("fast_hot", 1.0, 0): (-6.5, 2)}
    figures = {("fast_cold", None): {"pin_vce_limit_dbm": -9.65, "vce_limit_stage": 3.0},
               ("fast_cold", 3): {"pin_vce_limit_dbm": compress_seed, "vce_limit_stage": 2.0}}
    row = ruggedness.ratings(found, (1.0,), figures=figures)[0]
    assert (row["source"], row["seed"], row["pin_dbm"]) == (source, seed, min(staircase, compress_seed))


def test_allowance_of_a_compress_row():
    figures = {("fast_cold", 3): {"vce_limit_slope_mv_db": 41.0, "isup_limit_ma": 65.0, "isup_ss_ma": 50.0}}
    row = {"vswr": 1.0, "pin_dbm": -9.8, "stage": 2, "corner": "fast_cold", "phase_deg": 0, "seed": 3,
           "source": "compress"}
    found = ruggedness.row_allowance(row, {}, figures)
    assert found["allowance"]["db"] == pytest.approx((MEASURED + 3.0) / 41.0)
    assert found["rating"] == pytest.approx(-10.1)


def test_allowance_of_a_staircase_row():
    steps = steps_of({3: -7.3}, corner="fast_cold", vswr=2.0, phase=270, seed=5)
    row = {"vswr": 2.0, "pin_dbm": -7.3, "stage": 3, "corner": "fast_cold", "phase_deg": 270, "seed": 5,
           "source": "staircase"}
    found = ruggedness.row_allowance(row, {("fast_cold", 2.0, 270, 5): steps},
                                     {("fast_cold", 5): {"isup_ss_ma": supply_ma(-7.3) - 10.0}})
    assert found["allowance"]["slope_mv_db"] == pytest.approx(1e3 * SLOPE)
    assert found["allowance"]["regulator_mv"] == pytest.approx(2.0)
    assert found["rating"] == pytest.approx(stated_rating(-7.3, (MEASURED + 2.0) / 40.0))


def test_seeded_runs_have_their_own_folder(tmp_path):
    calls = []
    records = ruggedness.seeded_task(tmp_path, ("fast_cold", 1.5, 315, 4), [], -11.0,
                                     fake_runner(lambda *_: -11.2, calls))
    assert calls[0][0] == tmp_path / "fast_cold" / "seed_4" / "vswr_1.5" / "phase_315" / "run_1"
    assert {record["seed"] for record in records} == {4}


def seeded_records(keys, crossing=-7.5):
    records = []
    for corner, vswr, phase, seed in keys:
        records += steps_of({3: crossing - 0.01 * seed}, corner=corner, vswr=vswr, phase=phase, seed=seed)
    return records


KEYS = [("fast_cold", 2.0, phase, seed) for phase in (180, 225, 270) for seed in (1, 2)]


def test_seeded_crossings_from_records(tmp_path):
    path = tmp_path / "records.csv"
    ruggedness.write_records(path, sweep_records() + seeded_records(KEYS))
    records = ruggedness.read_records(path)
    found = ruggedness.seeded_crossings(records, KEYS)
    assert found[("fast_cold", 2.0, 225, 2)] == (pytest.approx(-7.52, abs=1e-4), 3)
    assert len(crossings_of(records)) == 3


@pytest.mark.parametrize("change, message", [
    (lambda records: [record for record in records if (record.get("seed"), record["phase_deg"]) != (2, 270)],
     "no step of fast_cold at VSWR 2, 270 degrees, seed 2"),
    (lambda records: records + seeded_records([("fast_cold", 2.0, 315, 1)]), "315 degrees, seed 1, which is not among"),
    (lambda records: records + [ruggedness.failed("fast_cold", 2.0, 225, "ngspice stopped", 1)], "not measured"),
])
def test_broken_seeded_records_fail(change, message):
    with pytest.raises(MeasurementError, match=message):
        ruggedness.seeded_crossings(change(seeded_records(KEYS)), KEYS)


def test_phase_table_has_both_corners_a_row():
    found = {(corner, 2.0, phase): (base - phase / 100, 3 if phase >= 180 else 2)
             for corner, base in (("fast_hot", -8.0), ("fast_cold", -11.0)) for phase in ruggedness.PHASES}
    text = ruggedness.phase_table(found)
    row = next(line for line in text.splitlines() if line.startswith("180 "))
    assert row.split()[-4:] == ["-9.80", "3", "-12.80", "3"] and "25.0 + j0.0" in row
    assert "-14.15 dBm, where collector C3 reaches 1.6 V at fast_cold and 315 degrees" in " ".join(text.split())


DATASHEET = """Datasheet

.. ruggedness begin
.. ruggedness end

Between.

.. ruggedness rating begin
.. ruggedness rating end
"""


WORST_PHASE = 236.25   # degrees, between the sweep's steps, which the refinement finds


def run_command(tmp_path, monkeypatch, offset=0.0, broken=None, extra=(), rewrite=True):
    """The command on fake compress runs and staircases, with the nominal 50 ohm staircases offset (dB),
    each seed's crossings 0.05 dB a seed below its corner's and every VSWR worst at WORST_PHASE."""
    figures = {}
    for corner, one_db, limit in (("fast_hot", -8.05, -6.39), ("fast_cold", -11.24, -9.39)):
        for seed in (None, *range(1, 9)):
            figures[(corner, seed)] = {"pin1db_dbm": one_db, "pin_vce_limit_dbm": limit - 0.05 * (seed or 0),
                                       "vce_limit_stage": 2.0, "vce_limit_found": 1, "vce_limit_slope_mv_db": 41.0,
                                       "isup_limit_ma": 40.0, "isup_ss_ma": 30.0}

    def crossing(corner, vswr, phase, seed):
        if broken in ((corner, vswr, phase), (corner, vswr, phase, seed)):
            raise MeasurementError("ngspice stopped with code 1")
        matched = figures[(corner, seed)]["pin_vce_limit_dbm"] + (offset if vswr == 1.0 else 0.0)
        return matched - 6 * ruggedness.magnitude(vswr) * (1 + math.cos(math.radians(phase - WORST_PHASE)))

    monkeypatch.setattr(ruggedness, "compress_figures", lambda root: figures)
    monkeypatch.setattr(ruggedness, "kit_header", lambda folder, seed=None: [] if seed is None else [f"* seed {seed}"])

    def run(folder, corner, header, first, phase, vswr):
        seed = int(header[0].split()[-1]) if header else None
        found = crossing(corner, vswr, phase, seed)
        return fake_runner(lambda *_: found, [])(folder, corner, header, first, phase, vswr)
    monkeypatch.setattr(ruggedness, "run_staircase", run)

    # The mode changes reach 1.6 V 0.35 dB below each load's staircase crossing, at 40 mV/dB.
    def modes(folder, key, header, step):
        drive = ruggedness.step_drive(step)
        return mode_run(key, drive, 1.6 + 0.04 * (drive - crossing(*key) + 0.35))
    monkeypatch.setattr(ruggedness, "run_modes", modes)
    datasheet = tmp_path / "datasheet.rst"
    datasheet.write_text(DATASHEET)
    status = ruggedness.main([str(tmp_path), *(("--datasheet", str(datasheet)) if rewrite else ()), "--run",
                              "test run", "--jobs", "3", *extra])
    return status, datasheet.read_text()


def test_command_writes_both_blocks(tmp_path, monkeypatch, capsys):
    status, text = run_command(tmp_path, monkeypatch)
    assert status == 0
    assert text.count(".. Written by clevra/ruggedness.py from the test run; make ruggedness rewrites it.") == 2
    rating = text.split(".. ruggedness rating begin")[1]

    # 2:1 is set by seed 8 at fast_cold and the refined 236.25 degrees, the staircase's output collector at 40 mV/dB
    least = -9.39 - 0.4 - 12 / 3
    supply = supply_ma(least) - 30.0
    allowance = (MEASURED + 0.2 * supply) / 40.0
    assert re.search(rf"^2:1 +0\.333 +{stated_rating(least, allowance):.1f} +{least:.2f} +fast_cold +236\.25 +3 +8 +40\.0 "
                     rf"+{0.2 * supply:.1f} +{allowance:.3f} ", rating, re.MULTILINE)

    # 50 ohm is set by compress's seed 8 at fast_cold, C2 at 41 mV/dB and 10 mA
    assert re.search(rf"^1:1 +0\.000 +{stated_rating(-9.79, (MEASURED + 2.0) / 41):.1f} +-9\.79 +fast_cold +2 +8 +41\.0 +2\.0 +{(MEASURED + 2.0) / 41:.3f} ",
                     rating, re.MULTILINE)
    printed = capsys.readouterr().out
    assert "50 ohm row -9.39 dBm, compress crossing -9.39 dBm" in printed
    assert "target 2:1 at every phase at each 1-dB input: missed" in printed
    records = ruggedness.read_records(tmp_path / "ruggedness.csv")
    assert len(ruggedness.loads()) == 2 + 2 * 3 * 8
    assert len(ruggedness.crossings(records)) == len(ruggedness.loads()) + 3 * 2 * len(ruggedness.REFINEMENT)
    assert len(ruggedness.seeded_crossings(records, ruggedness.seeded_loads(ruggedness.crossings(records)))) == 24
    refinement = text.split(".. ruggedness begin")[1]
    assert re.search(r"^2:1 +fast_cold +225 +-13\.35 +202\.5 \(-13\.05\), 213\.75 \(-13\.24\), 236\.25 \(-13\.39\), "
                     r"247\.5 \(-13\.35\) +236\.25 +-13\.39 +3$", refinement, re.MULTILINE)

    # Across the mode changes 2:1 holds 10.98 mV within 1.6 V up to -14.41 dBm on seed 8, so -14.4 dBm fails.
    margin = -(MEASURED + 0.2 * supply) - 40 * (-14.5 - least + 0.35)
    assert re.search(rf"^2:1 +{least:.2f} +-14\.1 +-14\.5 +burst +restart +fast_cold +8 +236\.25 +C3 +[0-9.]+ +[0-9.]+ "
                     rf"+{margin:.1f} ", rating, re.MULTILINE)
    assert "-14.4 dBm the burst restart puts C3 at" in " ".join(rating.split())
    ruggedness_block = text.split(".. ruggedness begin")[1].split(".. ruggedness end")[0]
    assert "At 2:1 the staircases cross at -13.79 dBm, and the mode changes rate -14.5 dBm" in " ".join(
        ruggedness_block.split())
    modes = ruggedness.read_mode_records(tmp_path / "modes.csv")
    assert {record["vswr"] for record in modes} == set(ruggedness.VSWRS)
    assert {record["phase_deg"] for record in modes} == {225, 236.25, 247.5}

    # make sigma's ratings: each VSWR at the phase of the run that sets it, with its limit
    rated = ruggedness.read_ratings(tmp_path / "ratings.csv")
    assert set(rated) == set(ruggedness.VSWRS)
    assert (rated[2.0]["rating_dbm"], rated[2.0]["phase_deg"], rated[2.0]["seed"]) == (-14.5, 236.25, 8)
    assert rated[2.0]["limit_v"] == pytest.approx(1.6 - (MEASURED + 0.2 * supply) / 1e3, abs=1e-6)
    assert rated[2.0]["source"] == "test run" and rated[2.0]["seeds"] == 8


def test_command_rewrites_the_tables_from_the_records(tmp_path, monkeypatch):
    status, text = run_command(tmp_path, monkeypatch)
    assert status == 0
    datasheet = tmp_path / "datasheet.rst"
    datasheet.write_text(DATASHEET)

    def no_staircase(*arguments, **keywords):
        raise AssertionError("a staircase ran")
    monkeypatch.setattr(ruggedness, "run_staircase", no_staircase)
    assert ruggedness.main([str(tmp_path), "--datasheet", str(datasheet), "--run", "test run", "--from-records"]) == 0
    assert datasheet.read_text() == text


def test_command_from_missing_records_fails(tmp_path, monkeypatch, capsys):
    status, _ = run_command(tmp_path, monkeypatch)
    (tmp_path / "ruggedness.csv").unlink()
    assert ruggedness.main([str(tmp_path), "--from-records"]) == 1
    assert "ruggedness.csv" in capsys.readouterr().err


def test_command_from_records_without_a_seed_fails(tmp_path, monkeypatch, capsys):
    status, _ = run_command(tmp_path, monkeypatch)
    path = tmp_path / "ruggedness.csv"
    records = [record for record in ruggedness.read_records(path) if record["seed"] != 3 or record["vswr"] != 1.5]
    ruggedness.write_records(path, records)
    assert ruggedness.main([str(tmp_path), "--from-records"]) == 1
    assert "at VSWR 1.5" in capsys.readouterr().err


def test_command_fails_when_the_50_ohm_row_differs(tmp_path, monkeypatch, capsys):
    status, text = run_command(tmp_path, monkeypatch, offset=0.15)
    assert status == 1 and text == DATASHEET
    captured = capsys.readouterr()
    assert "50 ohm row -9.24 dBm, compress crossing -9.39 dBm" in captured.out
    assert "by +0.15 dB, more than 0.1 dB" in captured.err


def test_command_records_failures_and_fails(tmp_path, monkeypatch, capsys):
    status, text = run_command(tmp_path, monkeypatch, broken=("fast_hot", 1.5, 90))
    assert status == 1 and text == DATASHEET
    with open(tmp_path / "ruggedness.csv") as stream:
        rows = [row for row in csv.DictReader(stream) if row["status"] != "measured"]
    assert [(row["vswr"], row["phase_deg"]) for row in rows] == [("1.5", "90"), ("2", "90")]
    assert "2 of 50 loads were not measured" in capsys.readouterr().err


def test_command_records_a_failed_seed_and_fails(tmp_path, monkeypatch, capsys):
    status, text = run_command(tmp_path, monkeypatch, broken=("fast_cold", 2.0, 236.25, 3))
    assert status == 1 and text == DATASHEET
    assert "1 of 86 loads were not measured" in capsys.readouterr().err


def test_command_without_compress_runs_fails(tmp_path, capsys):
    assert ruggedness.main([str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


def test_jobs_below_one_fails(tmp_path):
    with pytest.raises(SystemExit):
        ruggedness.main([str(tmp_path), "--jobs", "0"])


# ----------------------------------------------------------------------------
# Staircase that stalls
# ----------------------------------------------------------------------------

def test_gmin_goes_ahead_of_the_staircase_transient():
    text = ruggedness.with_gmin(ruggedness.with_supply(ruggedness.DECK))
    assert text.count("option gmin=1e-11 rshunt=1e+09\ntran 1p 5.80n\n") == 1
    assert text.index("option gmin=1e-11 rshunt=1e+09") < text.index("tran 1p 5.80n")


def test_deck_without_its_transient_refuses_the_gmin():
    with pytest.raises(MeasurementError, match="tran 1p 5.80n"):
        ruggedness.with_gmin("* no transient here\n")


@pytest.mark.parametrize("log, runs", [("doAnalyses: TRAN:  Timestep too small; time = 2.4e-09\n", 2),
                                       ("Error: some other failure\n", 1)])
def test_only_a_stalled_staircase_runs_again(tmp_path, monkeypatch, log, runs):
    decks = []

    def simulate(folder, what):
        decks.append((folder / "run.sp").read_text())
        if len(decks) == 1:
            (folder / "run.log").write_text(log)
            raise MeasurementError(f"ngspice stopped with code 1 on the {what}")
        raise MeasurementError("second run reached")

    monkeypatch.setattr(ruggedness, "simulate", simulate)
    monkeypatch.setattr(ruggedness, "write_run", lambda folder, header, deck, parameters, text=None:
                        (folder / "run.sp").write_text(text if text is not None else deck.read_text()))
    with pytest.raises(MeasurementError, match="second run reached" if runs == 2 else "code 1"):
        ruggedness.run_staircase(tmp_path, "fast_hot", "* header\n", 12, 0, 2.0)
    assert len(decks) == runs
    if runs == 2:
        assert "option gmin=1e-11" in decks[1] and "option gmin" not in decks[0]


# ----------------------------------------------------------------------------
# clevra_pc
# ----------------------------------------------------------------------------

# Array B (stage 4) reaches 1.6 V 0.2 dB below array A
COLLECTORS_PC = COLLECTORS | {4: (1.25, CROSSING - 0.2)}


def test_clevra_pc_reads_array_b_and_its_fourth_reference(tmp_path):
    ruggedness.configure("pc", seeds=())
    assert ruggedness.STAGES[4] == "vceb" and ruggedness.PEAKS[4] == "vceb_peak_v"
    assert ruggedness.SUPPLY_LET.endswith("+ i(viref3) + i(viref4)") and "i(viref4)" in ruggedness.SUPPLY_SAVE
    assert ruggedness.SEEDS == ()
    steps = ruggedness.measure_staircase(staircase(tmp_path, collectors=COLLECTORS_PC), FIRST, PHASE, 2.0)
    pin, stage = ruggedness.crossing_of(steps, "fast_cold", 2.0, PHASE)
    assert stage == 4 and pin == pytest.approx(CROSSING - 0.2, abs=0.01)
    ruggedness.configure("pa")
    assert 4 not in ruggedness.STAGES and ruggedness.SEEDS == tuple(characteristics.SEEDS)


def test_clevra_pc_staircase_without_array_b_fails(tmp_path):
    table = staircase(tmp_path)
    ruggedness.configure("pc")
    with pytest.raises(MeasurementError, match="vceb"):
        ruggedness.measure_staircase(table, FIRST, PHASE, 2.0)


def test_unknown_macro_fails():
    with pytest.raises(MeasurementError, match="pa or pc"):
        ruggedness.configure("pb")


def allowance_csv(path, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, ("corner", "collector", "figure", "value"))
        writer.writeheader()
        for figure, value in rows:
            writer.writerow({"corner": "fast_cold", "collector": "C3", "figure": figure, "value": value})
    return path


def test_own_allowance_of_a_record(tmp_path):
    path = allowance_csv(tmp_path / "allowance.csv", [("step_error_mv", "9"), ("worst_step_error_mv", "2.75"),
                                                      ("worst_thermal_lag_mv", "6.5")])
    assert ruggedness.own_allowance(path) == {"step_error_mv": 2.75, "thermal_lag_mv": 6.5}


@pytest.mark.parametrize("rows, message", [
    ([("worst_step_error_mv", "2.75")], "worst_thermal_lag_mv 0 times"),
    ([("worst_step_error_mv", "2.75"), ("worst_thermal_lag_mv", "x")], "not a number"),
    ([("worst_step_error_mv", "2.75"), ("worst_thermal_lag_mv", "1"), ("worst_thermal_lag_mv", "2")], "2 times"),
    ([("worst_step_error_mv", "nan"), ("worst_thermal_lag_mv", "1")], "nan"),
])
def test_garbled_allowance_record_fails(tmp_path, rows, message):
    with pytest.raises(MeasurementError, match=message):
        ruggedness.own_allowance(allowance_csv(tmp_path / "allowance.csv", rows))


def test_missing_allowance_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no allowance of its own"):
        ruggedness.own_allowance(tmp_path / "allowance.csv")


@pytest.mark.parametrize("step_mv, lag_mv, rise, total", [(2.5, 8.0, 34.0, 17.3), (-1.0, 8.0, 34.0, 14.8),
                                                          (2.5, 8.0, -3.0, 10.5)])
def test_own_allowance_of_a_row(step_mv, lag_mv, rise, total):
    ruggedness.configure("pc", parts={"step_error_mv": step_mv, "thermal_lag_mv": lag_mv})
    part = ruggedness.row_part({"vce_limit_slope_mv_db": 40.0, "isup_limit_ma": 100.0 + rise, "isup_ss_ma": 100.0})
    assert part["total_mv"] == pytest.approx(total)
    assert part["db"] == pytest.approx(total / 40.0)
    assert part["regulator_mv"] == pytest.approx(0.2 * max(rise, 0.0))
    with pytest.raises(MeasurementError, match="rises by"):
        ruggedness.row_part({"vce_limit_slope_mv_db": 0.0, "isup_limit_ma": 1.0, "isup_ss_ma": 1.0})


def test_clevra_pa_row_keeps_the_carried_allowance():
    part = ruggedness.row_part({"vce_limit_slope_mv_db": 40.0, "isup_limit_ma": 110.0, "isup_ss_ma": 100.0})
    assert part["total_mv"] == pytest.approx(MEASURED + 2.0)


def test_compress_runs_of_the_other_macro_fail(tmp_path):
    folder = ruggedness.compress_folder(tmp_path, "fast_hot")
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(".temp 85\n.lib /kit/cornerHBT.lib hbt_bcs\n.param vdd=1.32\n.param combined=1\n"
                                   ".include cells.spice\n")
    (folder / "cells.spice").write_text("* cells\n")
    with pytest.raises(MeasurementError, match="no compress run of clevra_pa"):
        ruggedness.compress_figures(tmp_path, ["fast_hot"], ())


def test_command_of_clevra_pc_writes_its_record_nominal(tmp_path, monkeypatch):
    parts = allowance_csv(tmp_path / "allowance.csv", [("worst_step_error_mv", "3.0"), ("worst_thermal_lag_mv", "9.0")])
    record = tmp_path / "record.md"
    status, _ = run_command(tmp_path, monkeypatch, extra=("--macro", "pc", "--allowance", str(parts), "--nominal",
                                                          "--record", str(record)))
    assert status == 0
    text = " ".join(record.read_text().split())
    assert "# clevra_pc into mismatched loads" in text and "test run, with no mismatch seed." in text
    assert "from its own make allowance" in text
    assert "The allowance is 3.0 mV of trap step error, 9.0 mV of thermal lag" in text
    # Every mode change run is a nominal part.
    modes = ruggedness.read_mode_records(tmp_path / "modes.csv")
    assert modes and all(found["seed"] is None for found in modes)


def test_command_of_clevra_pc_without_its_allowance_fails(tmp_path, monkeypatch, capsys):
    status, _ = run_command(tmp_path, monkeypatch, extra=("--macro", "pc", "--nominal"))
    assert status == 1
    assert "--allowance must be given" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Runs limited to some corners and VSWRs
# ----------------------------------------------------------------------------

def test_limits_of_a_run():
    ruggedness.configure("pa", corners=["fast_cold"], vswrs=[2.0, 1.2])
    assert ruggedness.CORNERS == ("fast_cold",) and ruggedness.VSWRS == (1.2, 2.0) and ruggedness.limited()
    assert ruggedness.loads() == [("fast_cold", 1.0, 0)] + [("fast_cold", vswr, phase) for vswr in (1.2, 2.0)
                                                           for phase in ruggedness.PHASES]
    ruggedness.configure("pa", corners=["fast_cold", "fast_hot"], vswrs=[2.0, 1.5, 1.2])
    assert ruggedness.CORNERS == ("fast_hot", "fast_cold") and not ruggedness.limited()


@pytest.mark.parametrize("corners, vswrs, seeds, message", [
    (["slow_hot"], None, None, "among fast_hot, fast_cold"),
    (None, [3.0], None, "among 1.2, 1.5, 2"),
    (["fast_hot"], None, None, "the seeds run at fast_cold"),
    ([], None, None, "among fast_hot"),
])
def test_limits_off_the_sweep_fail(corners, vswrs, seeds, message):
    with pytest.raises(MeasurementError, match=message):
        ruggedness.configure("pa", seeds=seeds, corners=corners, vswrs=vswrs)


def test_limited_command_rewrites_no_datasheet(tmp_path, monkeypatch, capsys):
    status, text = run_command(tmp_path, monkeypatch, extra=("--corners", "fast_cold", "--vswrs", "2"))
    assert status == 1 and text == DATASHEET
    assert "rewrites no datasheet" in capsys.readouterr().err


def test_limited_command_at_one_corner_and_vswr(tmp_path, monkeypatch):
    record = tmp_path / "ruggedness.md"
    status, _ = run_command(tmp_path, monkeypatch, rewrite=False,
                            extra=("--record", str(record), "--corners", "fast_cold", "--vswrs", "2"))
    assert status == 0
    text = " ".join(record.read_text().split())
    assert "test run, with the 8 seeds of fast_cold. The run is limited to fast_cold and VSWR 2, so it rates no load." in text
    assert "Each VSWR's refinement about its worst step is given below." in text
    records = ruggedness.read_records(tmp_path / "ruggedness.csv")
    assert {record["corner"] for record in records} == {"fast_cold"}
    assert {record["vswr"] for record in records} == {1.0, 2.0}
    rated = ruggedness.read_ratings(tmp_path / "ratings.csv")
    assert list(rated) == [2.0] and rated[2.0]["phase_deg"] == 236.25 and rated[2.0]["corners"] == "fast_cold"

    # The same tables again from the records, limited as the run was
    written = record.read_text()
    assert ruggedness.main([str(tmp_path), "--from-records", "--record", str(record), "--run", "test run",
                            "--corners", "fast_cold", "--vswrs", "2"]) == 0
    assert record.read_text() == written


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:1], "holds no rating"),
    (lambda lines: [lines[0].replace("limit_v", "limit")] + lines[1:], "header"),
    (lambda lines: [lines[0], lines[1].replace(",236.25,", ",x,", 1)], "line 2 is not a whole rating"),
    (lambda lines: [lines[0], lines[1].replace(",236.25,", ",nan,", 1)], "NaN"),
    (lambda lines: [lines[0], lines[1].replace(",236.25,", ",400,", 1)], "at a phase from 0 to 360"),
    (lambda lines: [lines[0], lines[1].replace("1.5885", "1.5895")], "not 1.6 V less its allowance"),
    (lambda lines: [lines[0], lines[1], lines[1]], "rates VSWR 2 twice"),
    (lambda lines: [lines[0], lines[1].rsplit(",", 2)[0]], "one field a column"),
])
def test_garbled_ratings_fail(tmp_path, change, message):
    path = tmp_path / "ratings.csv"
    lines = [",".join(ruggedness.RATING_FIELDS),
             "2,-13.6,236.25,225,fast_cold,1,3,burst restart,1.5844,11.5,1.5885,8,fast_hot fast_cold,a run"]
    path.write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(MeasurementError, match=message):
        ruggedness.read_ratings(path)


def test_missing_ratings_fail(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        ruggedness.read_ratings(tmp_path / "ratings.csv")

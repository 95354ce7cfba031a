# ============================================================================
# test_ruggedness.py  --  collector peak and power into known loads
# ============================================================================

import cmath
import csv
import math
from pathlib import Path

import numpy as np
import pytest

from clevra import ruggedness
from clevra.waveform import MeasurementError, read_table
from conftest import FREQUENCY, case_text, jittered_time, write_table

DRIVE   = -5.0      # dBm available
STOP    = 4e-9      # s, end of the synthetic records
PHASE   = 135       # degrees
DC      = 1.25      # V, output collector idle
FIRST   = 0.30      # V, output collector fundamental
SECOND  = 0.06      # V, output collector second harmonic

# Driver collectors as idle and fundamental (V), peaks 1.35 and 1.42 V
DRIVERS = {1: (1.10, 0.25), 2: (1.22, 0.20)}


def source_amplitude(drive=DRIVE):
    return math.sqrt(8 * 50 * 10 ** (drive / 10) * 1e-3)


def collector(time, drift=0.0):
    angle = 2 * np.pi * FREQUENCY * time
    return DC + drift * time / 1e-9 + FIRST * np.sin(angle) + SECOND * np.sin(2 * angle + 0.7)


def collector_peak():
    angle = np.linspace(0, 2 * np.pi, 200001)
    return float(np.max(DC + FIRST * np.sin(angle) + SECOND * np.sin(2 * angle + 0.7)))


def driver(time, idle, swing, drift=0.0):
    return idle + drift * time / 1e-9 + swing * np.sin(2 * np.pi * FREQUENCY * time - 0.9)


def collectors(output, first=1.30, second=1.35):
    """Record fields of the three collector peaks, the drivers below the output unless given."""
    return ruggedness.peak_fields({1: first, 2: second, 3: output})


def record(folder, phase=PHASE, drive=DRIVE, current_sign=1, drift=0.0, stop=STOP, drop=None,
           vswr=ruggedness.VSWR, drivers=DRIVERS, driver_drift=(0.0, 0.0)):
    """A 50 ohm source into a lossless line of reflection gamma, with its far end at vswr x 50 ohm."""
    gamma = ruggedness.nominal_gamma(phase, vswr)
    load = ruggedness.impedance(gamma)
    source = source_amplitude(drive)
    current = source / (50 + load)
    voltage = current * load
    delivered = 0.5 * (voltage * current.conjugate()).real
    far = math.sqrt(2 * ruggedness.line_end(vswr) * delivered)

    time = jittered_time(stop)
    carrier = np.exp(2j * np.pi * FREQUENCY * time)
    harmonic = 0.1 * np.cos(4 * np.pi * FREQUENCY * time)
    columns = {
        "time": time,
        "src":  source * carrier.real,
        "out":  (voltage * carrier).real + 0.1 * harmonic,
        "iout": current_sign * ((current * carrier).real + 0.002 * harmonic),
        "far":  far * np.cos(2 * np.pi * FREQUENCY * time - 1.1) + 0.05 * harmonic,
        "vce":  collector(time, drift),
        "vce1": driver(time, *drivers[1], driver_drift[0]),
        "vce2": driver(time, *drivers[2], driver_drift[1]),
    }
    if drop:
        del columns[drop]
    path = folder / "run.dat"
    write_table(path, columns)
    return read_table(path), delivered


def measured(records):
    return [dict(record, status="measured") for record in records]


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("phase", [0, 135, 270])
def test_figures_of_a_known_load(tmp_path, phase):
    table, delivered = record(tmp_path, phase=phase)
    figures = ruggedness.measure_phase(table, phase, run_end=STOP)

    # 2:1 VSWR from a matched source delivers 8/9 of the available power.
    assert figures["pout_dbm"] == pytest.approx(DRIVE + 10 * math.log10(8 / 9), abs=0.01)
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10(delivered * 1e3), abs=0.01)
    assert figures["pin_dbm"] == pytest.approx(DRIVE, abs=0.01)
    assert figures["vce_peak_v"] == pytest.approx(collector_peak(), abs=1e-3)
    assert figures["vce1_peak_v"] == pytest.approx(1.35, abs=1e-3)
    assert figures["vce2_peak_v"] == pytest.approx(1.42, abs=1e-3)
    assert figures["worst_stage"] == 3 and figures["worst_peak_v"] == figures["vce_peak_v"]

    load = ruggedness.impedance(ruggedness.nominal_gamma(phase))
    assert figures["load_r_ohm"] == pytest.approx(load.real, abs=0.05)
    assert figures["load_x_ohm"] == pytest.approx(load.imag, abs=0.05)
    assert figures["gamma_mag"] == pytest.approx(1 / 3, abs=1e-3)
    assert ruggedness.angle_difference(figures["gamma_deg"], phase) == pytest.approx(0, abs=0.1)


@pytest.mark.parametrize("vswr, delivered", [(1.5, 0.96), (1.1, 1 - 1 / 21 ** 2)])
def test_figures_of_a_smaller_mismatch(tmp_path, vswr, delivered):
    table, _ = record(tmp_path, phase=225, vswr=vswr)
    figures = ruggedness.measure_phase(table, 225, run_end=STOP, vswr=vswr)
    assert figures["gamma_mag"] == pytest.approx((vswr - 1) / (vswr + 1), abs=1e-3)
    assert figures["pout_dbm"] == pytest.approx(DRIVE + 10 * math.log10(delivered), abs=0.01)

    # The same record read as a 2:1 load has the wrong reflection.
    with pytest.raises(MeasurementError, match="RFOUT sees gamma"):
        ruggedness.measure_phase(table, 225, run_end=STOP)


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
    assert ruggedness.magnitude(1.2) == pytest.approx(1 / 11)
    assert abs(ruggedness.nominal_gamma(90, 1.5)) == pytest.approx(0.2)


def test_load_table_values():
    assert ruggedness.impedance(ruggedness.nominal_gamma(0)) == pytest.approx(100)
    assert ruggedness.impedance(ruggedness.nominal_gamma(180)) == pytest.approx(25)
    assert ruggedness.impedance(ruggedness.nominal_gamma(90)) == pytest.approx(40 + 30j)
    assert ruggedness.impedance(ruggedness.nominal_gamma(270)) == pytest.approx(40 - 30j)


# ----------------------------------------------------------------------------
# Worst phase
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("drivers, stage, peak", [
    ({1: (1.10, 0.25), 2: (1.22, 0.42)}, 2, 1.64),
    ({1: (1.22, 0.42), 2: (1.10, 0.25)}, 1, 1.64),
    ({1: (1.10, 0.25), 2: (1.22, 0.30)}, 3, None),
])
def test_stage_that_sets_the_peak(tmp_path, drivers, stage, peak):
    table, _ = record(tmp_path, drivers=drivers)
    figures = ruggedness.measure_phase(table, PHASE, run_end=STOP)
    assert figures["worst_stage"] == stage
    assert figures["worst_peak_v"] == pytest.approx(peak or collector_peak(), abs=1e-3)
    assert figures["vce_peak_v"] == pytest.approx(collector_peak(), abs=1e-3)


@pytest.mark.parametrize("peaks, stage", [
    ({1: 1.40, 2: 1.62, 3: 1.55}, 2),
    ({1: 1.40, 2: 1.55, 3: 1.62}, 3),
    ({1: 1.62, 2: 1.40, 3: 1.55}, 1),
    ({3: 1.55, 2: 1.62, 1: 1.40}, 2),
])
def test_worst_collector_in_any_order(peaks, stage):
    assert ruggedness.worst_collector(peaks) == (stage, 1.62)
    fields = ruggedness.peak_fields(peaks)
    assert (fields["worst_stage"], fields["worst_peak_v"]) == (stage, 1.62)
    assert (fields["vce1_peak_v"], fields["vce2_peak_v"], fields["vce_peak_v"]) == (peaks[1], peaks[2], peaks[3])


@pytest.mark.parametrize("peaks, worst_phase", [((1.55, 1.62), 45), ((1.62, 1.55), 0)])
def test_worst_peak_in_either_order(peaks, worst_phase):
    records = measured([{"corner": "fast_hot", "phase_deg": phase, **collectors(peak)}
                        for phase, peak in zip((0, 45), peaks)])
    assert ruggedness.worst(records)["phase_deg"] == worst_phase
    assert ruggedness.worst(records)["worst_peak_v"] == 1.62


@pytest.mark.parametrize("order", [1, -1])
def test_driver_peak_is_the_worst_in_either_order(order):
    # The output is higher at 0 degrees, but stage 2 at 90 degrees is higher still.
    records = measured([{"corner": "fast_hot", "phase_deg": 0, **collectors(1.58)},
                        {"corner": "fast_hot", "phase_deg": 90, **collectors(1.52, second=1.61)}])[::order]
    found = ruggedness.worst(records)
    assert (found["phase_deg"], found["worst_stage"], found["worst_peak_v"]) == (90, 2, 1.61)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_peak_over_corners(order):
    records = measured([{"corner": "fast_hot", "phase_deg": 90, **collectors(1.58)},
                        {"corner": "fast_cold", "phase_deg": 180, **collectors(1.61)}])[::order]
    found = ruggedness.worst(records)
    assert (found["corner"], found["phase_deg"]) == ("fast_cold", 180)


def test_summary_counts_the_phases_above_the_target():
    records = measured([{"corner": "fast_hot", "phase_deg": phase, **collectors(peak)}
                        for phase, peak in zip((0, 45, 90), (1.59, 1.63, 1.61))])
    text = ruggedness.summary(records)
    assert "1.630 V on stage 3 at fast_hot, 45 degrees" in text and "above 1.6 V at 2 of 3 phases" in text
    text = ruggedness.summary(measured([{"corner": "fast_cold", "phase_deg": 0, **collectors(1.59)}]))
    assert "within 1.6 V at every phase" in text


def test_summary_counts_a_driver_above_the_target():
    records = measured([{"corner": "fast_cold", "phase_deg": 0, **collectors(1.55, second=1.636)},
                        {"corner": "fast_cold", "phase_deg": 45, **collectors(1.59)}])
    text = ruggedness.summary(records)
    assert "1.636 V on stage 2 at fast_cold, 0 degrees" in text and "above 1.6 V at 1 of 2 phases" in text


def test_failed_phase_is_never_the_worst():
    records = [{"corner": "fast_hot", "phase_deg": 0, "status": "ngspice stopped"},
               {"corner": "fast_hot", "phase_deg": 45, **collectors(1.5), "status": "measured"}]
    assert ruggedness.worst(records)["phase_deg"] == 45
    with pytest.raises(MeasurementError, match="no phase"):
        ruggedness.worst(records[:1])


# ----------------------------------------------------------------------------
# Load rating
# ----------------------------------------------------------------------------

def sweep_at(vswr, base, corners=("fast_hot", "fast_cold"), phases=(0, 180)):
    """Measured records of one VSWR, fast_cold 10 mV above fast_hot, 180 degrees 40 mV above 0."""
    return measured([{"corner": corner, "vswr": vswr, "phase_deg": phase, "pout_dbm": 8.0,
                      **collectors(base + 0.010 * (corner == "fast_cold") + 0.040 * (phase == 180))}
                     for corner in corners for phase in phases])


def steps_of(records):
    return ruggedness.vswr_steps(records, corners=("fast_hot", "fast_cold"), phases=(0, 180))


def test_rating_of_a_known_grid():
    records = sweep_at(2.0, 1.70) + sweep_at(1.5, 1.60) + sweep_at(1.3, 1.55)
    steps = steps_of(records)
    assert [step["vswr"] for step in steps] == [2.0, 1.5, 1.3]
    assert [step["held"] for step in steps] == [False, False, True]
    assert [step["above"] for step in steps] == [4, 3, 0]
    assert steps[1]["worst"]["worst_peak_v"] == pytest.approx(1.65)
    assert ruggedness.load_rating(steps) == 1.3


def test_peak_of_exactly_the_target_holds():
    records = sweep_at(1.2, 1.55)
    records[-1].update(collectors(1.6))
    records[0].update(collectors(1.5, second=1.6))
    assert ruggedness.load_rating(steps_of(records)) == 1.2


@pytest.mark.parametrize("stage", [1, 2])
def test_driver_above_the_target_fails_its_vswr(stage):
    # The output stays at 1.55 V at every phase, one driver goes 5 mV over.
    records = sweep_at(1.2, 1.45)
    records[1].update(collectors(1.55, **{("first", "second")[stage - 1]: 1.605}))
    steps = steps_of(records)
    assert steps[0]["above"] == 1 and not steps[0]["held"]
    assert steps[0]["worst"]["worst_stage"] == stage
    assert ruggedness.load_rating(steps) is None
    assert "on stage" in ruggedness.step_summary(steps[0])


@pytest.mark.parametrize("order", [1, -1])
def test_rating_worst_phase_in_either_order(order):
    steps = steps_of((sweep_at(1.5, 1.60) + sweep_at(2.0, 1.70))[::order])
    assert [step["vswr"] for step in steps] == [2.0, 1.5]
    found = steps[0]["worst"]
    assert (found["corner"], found["phase_deg"], found["worst_peak_v"]) == ("fast_cold", 180, pytest.approx(1.75))


@pytest.mark.parametrize("peaks, corner", [((1.62, 1.58), "fast_hot"), ((1.58, 1.62), "fast_cold")])
def test_rating_worst_corner_in_either_order(peaks, corner):
    records = measured([{"corner": name, "vswr": 1.3, "phase_deg": 0, **collectors(peak)}
                        for name, peak in zip(("fast_hot", "fast_cold"), peaks)])
    steps = ruggedness.vswr_steps(records, corners=("fast_hot", "fast_cold"), phases=(0,))
    assert steps[0]["worst"]["corner"] == corner and steps[0]["above"] == 1
    assert ruggedness.load_rating(steps) is None


def test_largest_held_vswr_is_the_rating():
    steps = steps_of(sweep_at(1.1, 1.40) + sweep_at(1.2, 1.45))
    assert ruggedness.load_rating(steps) == 1.2


def test_no_held_vswr_gives_no_rating():
    steps = steps_of(sweep_at(2.0, 1.70) + sweep_at(1.1, 1.58))
    assert ruggedness.load_rating(steps) is None
    assert "no load-mismatch rating" in " ".join(ruggedness.rating_text(steps).split())


def test_unmeasured_phase_fails_its_vswr():
    records = sweep_at(1.2, 1.45)
    records[2] = {"corner": "fast_cold", "vswr": 1.2, "phase_deg": 0, "status": "the run has not settled"}
    steps = steps_of(records)
    assert not steps[0]["held"] and steps[0]["unmeasured"] == 1
    assert ruggedness.load_rating(steps) is None
    with pytest.raises(MeasurementError, match="not measured"):
        ruggedness.rating_table(steps)


def test_missing_phase_fails_its_vswr():
    records = sweep_at(1.5, 1.60) + sweep_at(1.2, 1.45)[:-1]
    steps = steps_of(records)
    assert steps[1]["unmeasured"] == 1 and not steps[1]["held"]
    assert ruggedness.load_rating(steps) is None


@pytest.mark.parametrize("change, message", [
    (lambda records: records + records[:1], "two records"),
    (lambda records: records[:-1] + [dict(records[-1], phase_deg=45)], "not in the sweep"),
    (lambda records: records[:-1] + [dict(records[-1], vce_peak_v=math.nan)], "no collector peak of stage 3"),
    (lambda records: records[:-1] + [{key: value for key, value in records[-1].items() if key != "vce_peak_v"}],
     "no collector peak of stage 3"),
    (lambda records: records[:-1] + [{key: value for key, value in records[-1].items() if key != "vce1_peak_v"}],
     "no collector peak of stage 1"),
    (lambda records: records[:-1] + [{key: value for key, value in records[-1].items() if key != "vce2_peak_v"}],
     "no collector peak of stage 2"),
    (lambda records: records[:-1] + [dict(records[-1], worst_stage=2)], "not the highest"),
    (lambda records: records[:-1] + [dict(records[-1], worst_peak_v=1.30)], "not the highest"),
])
def test_garbled_rating_records_fail(change, message):
    with pytest.raises(MeasurementError, match=message):
        steps_of(change(sweep_at(1.2, 1.45)))


def test_rating_table_names_the_grid():
    steps = steps_of(sweep_at(2.0, 1.70) + sweep_at(1.5, 1.60) + sweep_at(1.3, 1.55))
    text = ruggedness.rating_table(steps)
    row = next(line for line in text.splitlines() if line.startswith("1.5:1"))
    assert row.split() == ["1.5:1", "0.200", "1.650", "3", "fast_cold", "180", "3", "of", "4"]
    text = " ".join(text.split())
    assert "The load rating is 1.3:1" in text and "between 1.3:1 and 1.5:1 was run" in text
    assert "every collector stayed within 1.6 V" in text


def test_search_stops_at_the_first_held_vswr(tmp_path, monkeypatch):
    peaks = {2.0: 1.70, 1.5: 1.62, 1.3: 1.55, 1.2: 1.50}
    swept = []
    def fake_sweep(root, vswr=ruggedness.VSWR, simultaneous=ruggedness.SIMULTANEOUS):
        swept.append(vswr)
        records = [dict(record, drive_dbm=DRIVE, pin_dbm=DRIVE, load_r_ohm=50.0, load_x_ohm=0.0, gamma_mag=0.1,
                        gamma_deg=0.0, peak_drift_mv=0.0, power_drift_db=0.0)
                   for record in sweep_at(vswr, peaks[vswr], phases=ruggedness.PHASES)]
        return {}, records
    monkeypatch.setattr(ruggedness, "sweep", fake_sweep)
    records, steps = ruggedness.search(tmp_path, tmp_path / "records.csv", grid_vswr=(1.5, 1.3, 1.2, 1.1))
    assert swept == [2.0, 1.5, 1.3]
    assert ruggedness.load_rating(steps) == 1.3
    assert len(records) == len(ruggedness.read_records(tmp_path / "records.csv")) == 3 * 16


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_swapped_current_sign_fails(tmp_path):
    table, _ = record(tmp_path, current_sign=-1)
    with pytest.raises(MeasurementError, match="RFOUT sees gamma"):
        ruggedness.measure_phase(table, PHASE, run_end=STOP)


def test_load_at_another_phase_fails(tmp_path):
    table, _ = record(tmp_path, phase=PHASE)
    with pytest.raises(MeasurementError, match="RFOUT sees gamma"):
        ruggedness.measure_phase(table, PHASE + 45, run_end=STOP)


def test_drifting_collector_fails(tmp_path):
    table, _ = record(tmp_path, drift=3e-3)
    with pytest.raises(MeasurementError, match="stage 3 moves by .* not settled"):
        ruggedness.measure_phase(table, PHASE, run_end=STOP)


@pytest.mark.parametrize("driver_drift, stage", [((3e-3, 0.0), 1), ((0.0, -3e-3), 2)])
def test_drifting_driver_collector_fails(tmp_path, driver_drift, stage):
    table, _ = record(tmp_path, driver_drift=driver_drift)
    with pytest.raises(MeasurementError, match=f"stage {stage} moves by .* not settled"):
        ruggedness.measure_phase(table, PHASE, run_end=STOP)


def test_drift_of_the_stage_that_sets_the_peak(tmp_path):
    # Stage 2 sets the peak and drifts by 0.5 mV over a nanosecond, within the limit.
    table, _ = record(tmp_path, drivers={1: DRIVERS[1], 2: (1.22, 0.42)}, driver_drift=(0.0, 0.5e-3))
    figures = ruggedness.measure_phase(table, PHASE, run_end=STOP)
    assert figures["worst_stage"] == 2
    assert figures["peak_drift_mv"] == pytest.approx(0.5, abs=0.05)


def test_short_run_fails(tmp_path):
    table, _ = record(tmp_path)
    with pytest.raises(MeasurementError, match="short of"):
        ruggedness.measure_phase(table, PHASE, run_end=2 * STOP)


@pytest.mark.parametrize("vector", ["far", "vce1", "vce2", "vce"])
def test_missing_vector_fails(tmp_path, vector):
    table, _ = record(tmp_path, drop=vector)
    with pytest.raises(MeasurementError, match=f"no vector {vector}$"):
        ruggedness.measure_phase(table, PHASE, run_end=STOP)


def test_garbled_record_fails(tmp_path):
    record(tmp_path)
    path = tmp_path / "run.dat"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="not a number"):
        read_table(path)


def test_missing_compress_run_fails_every_phase(tmp_path):
    drives, records = ruggedness.sweep(tmp_path, corners=("fast_hot",), phases=(0, 45))
    assert drives == {}
    assert [record["phase_deg"] for record in records] == [0, 45]
    assert all(record["status"].startswith("no 1-dB drive") for record in records)


def test_command_records_failures_and_fails(tmp_path, capsys):
    assert ruggedness.main([str(tmp_path)]) == 1
    with open(tmp_path / "ruggedness.csv") as stream:
        rows = list(csv.DictReader(stream))
    assert len(rows) == len(ruggedness.CORNERS) * len(ruggedness.PHASES)
    assert all(row["status"].startswith("no 1-dB drive") for row in rows)
    assert "phases were not measured" in capsys.readouterr().err


def test_records_read_back_as_written(tmp_path):
    table, _ = record(tmp_path)
    figures = ruggedness.measure_phase(table, PHASE, run_end=STOP)
    written = [dict(figures, corner="fast_hot", vswr=2.0, drive_dbm=DRIVE, status="measured"),
               {"corner": "fast_hot", "vswr": 1.2, "phase_deg": 180, "drive_dbm": DRIVE, "status": "ngspice stopped"}]
    ruggedness.write_records(tmp_path / "records.csv", written)
    found = ruggedness.read_records(tmp_path / "records.csv")
    for name in ("vce1_peak_v", "vce2_peak_v", "vce_peak_v", "worst_peak_v"):
        assert found[0][name] == pytest.approx(figures[name], abs=1e-5)
    assert found[0]["worst_stage"] == 3
    assert found[0]["phase_deg"] == PHASE and found[1]["status"] == "ngspice stopped"
    assert (found[0]["vswr"], found[1]["vswr"]) == (2.0, 1.2)
    assert ruggedness.drives_of(found) == {"fast_hot": DRIVE}


def written_record(**changes):
    return dict({"corner": "fast_hot", "vswr": 2.0, "phase_deg": 0, "drive_dbm": DRIVE, "pin_dbm": DRIVE,
                 "load_r_ohm": 100.0, "load_x_ohm": 0.0, "gamma_mag": 1 / 3, "gamma_deg": 0.0, "pout_dbm": 7.6,
                 **collectors(1.51, first=1.32, second=1.58), "peak_drift_mv": 0.05, "power_drift_db": 0.001,
                 "status": "measured"}, **changes)


def test_driver_peak_reads_back_as_the_worst(tmp_path):
    path = tmp_path / "records.csv"
    ruggedness.write_records(path, [written_record()])
    found = ruggedness.read_records(path)[0]
    assert (found["worst_stage"], found["worst_peak_v"], found["vce2_peak_v"]) == (2, 1.58, 1.58)


def test_records_without_driver_peaks_fail(tmp_path):
    # The records file as it was written while only the output collector was read
    old = [name for name in ruggedness.FIELDS if name not in ("vce1_peak_v", "vce2_peak_v", "worst_peak_v",
                                                               "worst_stage")]
    path = tmp_path / "records.csv"
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, old, extrasaction="ignore")
        writer.writeheader()
        writer.writerow(written_record())
    with pytest.raises(MeasurementError, match=r"no driver collector peaks \(vce1_peak_v, vce2_peak_v\)"):
        ruggedness.read_records(path)


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:1], "holds no phase"),
    (lambda lines: [lines[0].replace("vce_peak_v", "vce_v")] + lines[1:], "header"),
    (lambda lines: [lines[0], lines[1].replace("1.", "x.", 1)], "line 2"),
    (lambda lines: [lines[0], lines[1].replace(",2,", ",,", 1)], "line 2"),
    (lambda lines: [lines[0], lines[1].replace(",2,", ",0.5,", 1)], "no VSWR above 1"),
    (lambda lines: [lines[0], lines[1].replace(",1.58,2,", ",1.58,3,", 1)], "not the highest"),
    (lambda lines: [lines[0], lines[1].replace(",1.32,", ",,", 1)], "line 2"),
    (lambda lines: [lines[0], lines[1].replace(",1.58,2,", ",1.58,,", 1)], "line 2"),
    (lambda lines: [lines[0].replace("vce2_peak_v", "vce2_v")] + lines[1:], "no driver collector peaks"),
])
def test_garbled_records_fail(tmp_path, change, message):
    path = tmp_path / "records.csv"
    ruggedness.write_records(path, [written_record()])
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
    # Named from the project's root, as make names it, while ngspice runs in each phase's folder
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


def test_kit_header_of_a_missing_run_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        ruggedness.kit_header(tmp_path)


def test_deck_gets_its_drive_and_phase(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    header = [".temp 85", ".param vdd=1.32"]
    ruggedness.write_deck(tmp_path / "phase", header, -5.2906, 225)
    text = (tmp_path / "phase" / "run.sp").read_text()
    assert text.splitlines()[0].startswith("Clevra ruggedness")
    assert ".param drive_dbm = -5.2906" in text and ".param phase = 225" in text and ".param vswr = 2" in text
    assert ".include ../spice/clevra_pa.sp" not in text and "clevra_core.sp" not in text
    assert f".include {ruggedness.FIXTURE}" in text


def test_deck_that_sets_a_parameter_twice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    deck = tmp_path / "deck.sp"
    deck.write_text(ruggedness.DECK.read_text().replace(".param phase", ".param phase = 1\n.param phase"))
    with pytest.raises(MeasurementError, match="phase"):
        ruggedness.write_deck(tmp_path / "phase", [], -5.0, 0, deck)


# ----------------------------------------------------------------------------
# Datasheet block
# ----------------------------------------------------------------------------

def test_datasheet_table_has_both_corners_a_row():
    records = []
    for corner, base in (("fast_hot", 1.50), ("fast_cold", 1.40)):
        records += measured([{"corner": corner, "phase_deg": phase, "pout_dbm": 8.0,
                              **collectors(base + phase / 4500)} for phase in ruggedness.PHASES])
    text = ruggedness.datasheet_table({"fast_hot": -5.29, "fast_cold": -9.31}, records)
    row = next(line for line in text.splitlines() if line.startswith("180 "))
    text = " ".join(text.split())
    assert row.split()[-6:] == ["8.00", "1.540", "3", "8.00", "1.440", "3"]
    assert "25.0 + j0.0" in row
    assert "The worst collector peak of the three stages is 1.570 V, on stage 3 at fast_hot and 315 degrees." in text
    assert "every collector within 1.6 V at every phase" in text and "-5.29 dBm at fast_hot" in text


def test_datasheet_table_names_a_driver_that_sets_the_peak():
    records = measured([{"corner": "fast_cold", "phase_deg": phase, "pout_dbm": 8.0,
                         **collectors(1.55, second=1.60 + phase / 45000)} for phase in ruggedness.PHASES])
    text = ruggedness.datasheet_table({"fast_cold": -11.39}, records)
    row = next(line for line in text.splitlines() if line.startswith("180 "))
    assert row.split()[-3:] == ["8.00", "1.604", "2"]
    text = " ".join(text.split())
    assert "1.607 V, on stage 2 at fast_cold and 315 degrees" in text and "exceeds 1.6 V at 7 of the 8" in text


def test_datasheet_table_with_a_failed_phase_fails():
    records = measured([{"corner": "fast_hot", "phase_deg": 0, "pout_dbm": 8.0, **collectors(1.5)}])
    records.append({"corner": "fast_hot", "phase_deg": 45, "status": "ngspice stopped"})
    with pytest.raises(MeasurementError, match="45 degrees"):
        ruggedness.datasheet_table({"fast_hot": -5.29}, records)


def test_rating_names_the_phases_above_the_target():
    records = measured([{"corner": "fast_hot", "phase_deg": phase, "pout_dbm": 8.0, **collectors(peak)}
                        for phase, peak in zip((0, 45, 90, 135), (1.58, 1.66, 1.61, 1.59))])
    text = " ".join(ruggedness.rating({"fast_hot": -5.29}, records).split())
    assert "1.660 V, on stage 3 at fast_hot and 45 degrees" in text
    assert "exceeds 1.6 V at 2 of the 4 phases" in text and "does not keep" in text


def test_jobs_below_one_fails(tmp_path):
    with pytest.raises(SystemExit):
        ruggedness.main([str(tmp_path), "--jobs", "0"])

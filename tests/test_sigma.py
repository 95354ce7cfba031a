# ============================================================================
# test_sigma.py  --  statistics over seeds and the 3-sigma record
# ============================================================================

import math
import re
from pathlib import Path

import numpy as np
import pytest

from clevra import ruggedness, sigma
from clevra.waveform import MeasurementError
from conftest import FREQUENCY, jittered_time, write_table

DATASHEET = Path(__file__).resolve().parent / "cases" / "sigma_datasheet.rst"


# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

def test_known_sample():
    found = sigma.statistics({1: 1.10, 2: 1.20, 3: 1.15, 4: 1.25})
    assert found["count"] == 4 and found["mean"] == pytest.approx(1.175)
    # sample deviation: 0.0125 over 3, not over 4
    assert found["sd"] == pytest.approx(math.sqrt(0.0125 / 3))
    assert found["bound"] == pytest.approx(1.175 + 3 * math.sqrt(0.0125 / 3))
    assert (found["worst_seed"], found["worst"]) == (4, 1.25)


@pytest.mark.parametrize("values, seed", [({1: 1.5, 2: 1.6, 3: 1.55}, 2), ({1: 1.6, 2: 1.5, 3: 1.55}, 1),
                                          ({7: 1.52, 3: 1.58, 5: 1.51}, 3), ({2: 1.5, 1: 1.5}, 1)])
def test_worst_seed_is_the_highest_in_any_order(values, seed):
    found = sigma.statistics(values)
    assert found["worst_seed"] == seed and found["worst"] == max(values.values())


@pytest.mark.parametrize("values, message", [({1: 1.5}, "1 seeds give no standard deviation"),
                                             ({1: 1.5, 2: float("nan")}, "seed 2 gives nan"),
                                             ({1: float("inf"), 2: 1.5}, "seed 1 gives inf")])
def test_too_few_or_broken_values_fail(values, message):
    with pytest.raises(MeasurementError, match=message):
        sigma.statistics(values)


def test_bound_against_its_limit():
    found = sigma.statistics({1: 1.17, 2: 1.18, 3: 1.19})
    assert sigma.holds(found, 1.2 + 1e-9) == (found["bound"] <= 1.2 + 1e-9)
    assert not sigma.holds(found, 1.18) and sigma.holds(found, 1.22)


# ----------------------------------------------------------------------------
# Run folders and printed figures
# ----------------------------------------------------------------------------

def enable_post(folder, peak, drive=-10.0, stage=3, run=4, macro=0):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(f"fixture_combined = {macro}\n")
    (folder / "post.log").write_text(f"pin_dbm = {drive + 0.002:g}\nenable_peak_v = {peak:g}\n"
                                     f"enable_peak_stage = {stage}\nenable_peak_run = {run}\n")


def mirror_post(folder, ratios, macro=0):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(f"fixture_combined = {macro}\n")
    lines = [f"{source}_z{pin}_peak_ratio = {value:g}" for (source, pin), value in ratios.items()]
    (folder / "post.log").write_text("\n".join(lines) + "\n")


def test_sample_folders_of_one_corner(tmp_path):
    spec = tmp_path / "spec" / "enable"
    for name in ("fast_cold", "fast_cold_sample_1", "fast_cold_drive_dbm_-10.1_sample_2", "fast_hot_sample_3",
                 "fast_cold_sample_3"):
        (spec / name).mkdir(parents=True)
    folders, problems = sigma.sample_folders(tmp_path, "enable", "fast_cold", 3)
    assert {seed: folder.name for seed, folder in folders.items()} == {
        1: "fast_cold_sample_1", 2: "fast_cold_drive_dbm_-10.1_sample_2", 3: "fast_cold_sample_3"}
    assert problems == []


def test_missing_seed_is_named(tmp_path):
    for seed in (1, 2, 4):
        (tmp_path / "spec" / "mirror" / f"slow_hot_sample_{seed}").mkdir(parents=True)
    folders, problems = sigma.sample_folders(tmp_path, "mirror", "slow_hot", 4)
    assert sorted(folders) == [1, 2, 4]
    assert len(problems) == 1 and problems[0].startswith("mirror at slow_hot seed 3: no run folder")


def test_no_run_at_all_names_every_seed(tmp_path):
    folders, problems = sigma.sample_folders(tmp_path / "never", "enable", "fast_cold", 3)
    assert folders == {} and [line.split(":")[0] for line in problems] == [
        f"enable at fast_cold seed {seed}" for seed in (1, 2, 3)]


@pytest.mark.parametrize("text, message", [("enable_peak_v = 1.5.3\n", "not a number"),
                                           ("enable_peak_v = nan\n", "prints no enable_peak_v"),
                                           ("enable_peak_v = 1e999\n", "prints enable_peak_v as inf"),
                                           ("", "prints no enable_peak_v")])
def test_garbled_or_missing_value_is_named(tmp_path, text, message):
    folders = {}
    for seed in (1, 2):
        enable_post(tmp_path / f"fast_cold_sample_{seed}", 1.55)
        folders[seed] = tmp_path / f"fast_cold_sample_{seed}"
    (folders[2] / "post.log").write_text(text)
    figures, problems = sigma.seed_figures(folders, ["enable_peak_v"], "enable at fast_cold")
    assert list(figures) == [1] and len(problems) == 1
    assert problems[0].startswith("enable at fast_cold seed 2: ") and message in problems[0]
    with pytest.raises(MeasurementError, match="1 runs gave no value"):
        sigma.fail_on(problems)


def test_missing_post_log_is_named(tmp_path):
    (tmp_path / "fast_cold_sample_1").mkdir()
    figures, problems = sigma.seed_figures({1: tmp_path / "fast_cold_sample_1"}, ["enable_peak_v"], "enable")
    assert figures == {} and "seed 1" in problems[0] and "missing" in problems[0]


# ----------------------------------------------------------------------------
# Mirror pins
# ----------------------------------------------------------------------------

def mirror_run(root, corners=sigma.MIRROR_CORNERS, samples=4, macro=0, pins=(1, 2, 3), ratio=None):
    """Mirror runs whose pin 3 peaks at 1.15 + 0.01 x seed with the small source and 0.02 lower with the
    fixture's, and pin 1 higher with the fixture's, in both orders."""
    ratio = ratio or (lambda corner, seed, source, pin: {
        3: 1.15 + 0.01 * seed - (0.02 if source == "fixture" else 0.0),
        1: 1.08 + (0.01 if source == "fixture" else 0.0) + 0.001 * seed}.get(pin, 1.05))
    for corner in corners:
        for seed in range(1, samples + 1):
            mirror_post(root / "spec" / "mirror" / f"{corner}_sample_{seed}",
                        {(source, pin): ratio(corner, seed, source, pin) for source in ("fixture", "small")
                         for pin in pins}, macro)


def test_pin_ratio_is_the_worse_source():
    figures = {"fixture_z1_peak_ratio": 1.12, "small_z1_peak_ratio": 1.10, "fixture_z2_peak_ratio": 1.09,
               "small_z2_peak_ratio": 1.11}
    assert sigma.pin_ratio(figures, 1) == 1.12 and sigma.pin_ratio(figures, 2) == 1.11


def test_mirror_pins_over_the_seeds(tmp_path):
    mirror_run(tmp_path)
    pins = sigma.mirror_pins(tmp_path, "pa", 4)
    assert list(pins)[:3] == [(1, "fast_hot"), (1, "slow_cold"), (1, "slow_hot")] and len(pins) == 9
    found = pins[(3, "slow_hot")]
    assert found["mean"] == pytest.approx(1.175) and found["sd"] == pytest.approx(math.sqrt(0.0005 / 3))
    assert (found["worst_seed"], found["worst"]) == (4, pytest.approx(1.19))
    assert pins[(1, "fast_hot")]["mean"] == pytest.approx(1.0925)


def test_clevra_pc_has_four_pins(tmp_path):
    mirror_run(tmp_path, macro=1, pins=(1, 2, 3, 4))
    assert {pin for pin, _ in sigma.mirror_pins(tmp_path, "pc", 4)} == {1, 2, 3, 4}
    with pytest.raises(MeasurementError):
        sigma.mirror_pins(tmp_path, "pa", 4)


def test_mirror_seed_without_a_pin_fails_by_name(tmp_path, capsys):
    mirror_run(tmp_path)
    (tmp_path / "spec" / "mirror" / "slow_cold_sample_2" / "post.log").write_text("small_z3_peak_ratio = 1.1\n")
    with pytest.raises(MeasurementError, match="1 runs gave no value"):
        sigma.mirror_pins(tmp_path, "pa", 4)
    assert "mirror at slow_cold seed 2: " in capsys.readouterr().err


def test_mirror_run_of_the_other_macro_fails(tmp_path, capsys):
    mirror_run(tmp_path, macro=1)
    with pytest.raises(MeasurementError, match="gave no value"):
        sigma.mirror_pins(tmp_path, "pa", 4)
    assert "is no run of clevra_pa" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Mode changes
# ----------------------------------------------------------------------------

def modes_record(folder, phase, vswr):
    """A modes record under a steady tone into the load of (phase, vswr), with pdin rising at 11 ns."""
    time = jittered_time(13e-9, step=2e-12)
    load = ruggedness.impedance(ruggedness.nominal_gamma(phase, vswr))
    carrier = 0.5 * np.exp(2j * np.pi * FREQUENCY * time)
    pdin = np.clip((time - 10.95e-9) / 0.1e-9, 0, 1) * 1.32
    write_table(folder / "modes.dat", {"time": time, "pdin": pdin, "out": (carrier * load / (50 + load)).real,
                                       "iout": (carrier / (50 + load)).real})


def fake_signoff(monkeypatch, peak, broken=None, macro=0, load=None):
    """signoff sim as a writer of run folders: the mirror bench as mirror_run, and the enable bench with
    its highest collector at peak(drive, vswr, seed). A seed of broken prints no value."""
    calls = []

    def simulate(config, bench, corner, samples, jobs, out, at=()):
        calls.append((bench, corner, samples, dict(at)))
        settings = dict(at)
        if bench == "mirror":
            mirror_run(out, corner.split(","), samples, macro, (1, 2, 3, 4) if macro else (1, 2, 3))
            return f"signoff sim {bench}"
        drive = float(settings.get("drive_dbm", -10.0 if macro == 0 else -10.1))
        vswr, phase = float(settings.get("vswr", 1)), float(settings.get("phase", 0))
        suffix = "".join(f"_{name}_{value}" for name, value in sorted(settings.items()))
        for seed in range(1, samples + 1):
            folder = out / "spec" / "enable" / f"{corner}{suffix}_sample_{seed}"
            enable_post(folder, peak(drive, vswr, seed), drive, stage=3, run=4 if seed % 2 else 3, macro=macro)
            if vswr > 1:
                modes_record(folder, *(load or (phase, vswr)))
            if broken == (drive, vswr, seed):
                (folder / "post.log").write_text("enable: ngspice stopped with code 1\n")
        return f"signoff sim {bench} {' '.join(f'--at {name}={value}' for name, value in at)}"
    monkeypatch.setattr(sigma, "simulate", simulate)
    return calls


def spread(seed):
    """A spread of 6 mV about zero over seeds 1 to 4, highest on seed 3."""
    return {1: -0.006, 2: 0.0, 3: 0.006, 4: -0.003}[seed]


def test_enable_case_reads_every_seed(tmp_path, monkeypatch):
    fake_signoff(monkeypatch, lambda drive, vswr, seed: 1.56 + spread(seed))
    found = sigma.enable_case("config.toml", tmp_path / "enable", "pa", 4, 2)
    assert found["drive_dbm"] == pytest.approx(-10.0) and found["mean"] == pytest.approx(1.56 - 0.00075)
    assert (found["worst_seed"], found["collector"], found["run"]) == (3, "C3", "burst restart")


def test_enable_case_into_a_load_checks_the_load(tmp_path, monkeypatch):
    calls = fake_signoff(monkeypatch, lambda drive, vswr, seed: 1.57 + spread(seed))
    found = sigma.enable_case("config.toml", tmp_path / "enable", "pa", 4, 2, -13.6, 2.0, 236.25)
    assert calls[-1][3] == {"drive_dbm": "-13.6", "vswr": "2", "phase": "236.25"}
    assert found["drive_dbm"] == pytest.approx(-13.6) and found["worst"] == pytest.approx(1.576)

    fake_signoff(monkeypatch, lambda drive, vswr, seed: 1.57, load=(225.0, 2.0))
    with pytest.raises(MeasurementError, match="4 runs gave no value"):
        sigma.enable_case("config.toml", tmp_path / "other", "pa", 4, 2, -13.6, 2.0, 236.25)


def test_enable_seed_at_another_drive_fails(tmp_path, monkeypatch, capsys):
    fake_signoff(monkeypatch, lambda drive, vswr, seed: 1.56)
    written = sigma.simulate

    def simulate(config, bench, corner, samples, jobs, out, at=()):
        command = written(config, bench, corner, samples, jobs, out, at)
        enable_post(out / "spec" / "enable" / "fast_cold_drive_dbm_-10.1_sample_2", 1.56, drive=-10.0)
        return command
    monkeypatch.setattr(sigma, "simulate", simulate)
    with pytest.raises(MeasurementError, match="1 runs gave no value"):
        sigma.enable_case("config.toml", tmp_path / "enable", "pa", 4, 2, -10.1)
    err = capsys.readouterr().err
    assert "enable at fast_cold seed 2: " in err and "not at -10.1 dBm" in err


def test_enable_seed_that_failed_fails_by_name(tmp_path, monkeypatch, capsys):
    fake_signoff(monkeypatch, lambda drive, vswr, seed: 1.56, broken=(-10.0, 1.0, 3))
    with pytest.raises(MeasurementError, match="1 runs gave no value, so no record is written"):
        sigma.enable_case("config.toml", tmp_path / "enable", "pa", 4, 2)
    assert "enable at fast_cold seed 3: " in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Lowering a rating
# ----------------------------------------------------------------------------

def stepped(bounds, rating=-10.0):
    """A run(drive) whose mean plus 3 sd is bounds[k] at the k-th drive, and the drives it was given."""
    drives = []

    def run(drive):
        drives.append(drive)
        return {"drive_dbm": rating if drive is None else drive, "bound": bounds[len(drives) - 1]}
    return run, drives


def test_rating_that_holds_is_run_once():
    run, drives = stepped([1.580])
    tried = sigma.lowered(run, None, 1.5857, "the 50 ohm rating")
    assert drives == [None] and len(tried) == 1


def test_rating_is_lowered_until_it_holds():
    run, drives = stepped([1.600, 1.592, 1.5855])
    tried = sigma.lowered(run, None, 1.5857, "the 50 ohm rating")
    assert drives == [None, -10.1, -10.2] and [found["drive_dbm"] for found in tried] == [-10.0, -10.1, -10.2]


def test_mismatched_rating_steps_from_its_own_rating():
    run, drives = stepped([1.595, 1.580], rating=-13.6)
    sigma.lowered(run, -13.6, 1.5885, "the 2:1 rating")
    assert drives == [None, -13.7]


def test_rating_that_never_holds_fails_plainly():
    run, drives = stepped([1.61] * 10)
    with pytest.raises(MeasurementError, match=r"the 50 ohm rating does not hold at 3 sigma 5 steps of 0\.1 dB below "
                                               r"its rating of -10\.0 dBm: 1\.6100 V at -10\.5 dBm"):
        sigma.lowered(run, None, 1.5857, "the 50 ohm rating")
    assert len(drives) == 1 + sigma.LOWER_STEPS


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

def test_allowances_as_the_datasheet_states_them():
    assert sigma.stated_allowance(DATASHEET, "pa") == pytest.approx(14.3)
    assert sigma.stated_allowance(DATASHEET, "pc") == pytest.approx(20.6)


@pytest.mark.parametrize("macro, change, message", [
    ("pa", lambda text: text.replace("The allowance is 14.3 mV over", "The allowance was 14.3 mV over"), "0 times"),
    ("pa", lambda text: text.replace(".. input rating end", "The allowance is 15.0 mV over the slope.\n"
                                     ".. input rating end"), "2 times"),
    ("pa", lambda text: text.replace(".. input rating begin", ""), "'.. input rating begin' once"),
    ("pc", lambda text: text.replace("Allowance below 1.6 V   ", "Allowance   "), "0 times"),
])
def test_allowance_stated_otherwise_fails(tmp_path, macro, change, message):
    datasheet = tmp_path / "datasheet.rst"
    datasheet.write_text(change(DATASHEET.read_text()))
    with pytest.raises(MeasurementError, match=message):
        sigma.stated_allowance(datasheet, macro)


def ratings_file(path, vswrs=(1.2, 1.5, 2.0)):
    lines = [",".join(ruggedness.RATING_FIELDS)]
    for vswr, rating, allowance in ((1.2, -10.7, 13.2), (1.5, -12.0, 12.3), (2.0, -13.6, 11.5)):
        if vswr in vswrs:
            lines.append(f"{vswr:g},{rating},236.25,225,fast_cold,1,3,burst restart,1.58,{allowance},"
                         f"{1.6 - allowance / 1e3:.8g},8,fast_hot fast_cold,make ruggedness run of commit abc")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_vswr_ratings_from_make_ruggedness(tmp_path):
    found = sigma.vswr_ratings(ratings_file(tmp_path / "ratings.csv"), [2.0, 1.2])
    assert list(found) == [2.0, 1.2]
    assert (found[2.0]["rating_dbm"], found[2.0]["phase_deg"], found[2.0]["limit_v"]) == (-13.6, 236.25, 1.5885)
    with pytest.raises(MeasurementError, match="rates no VSWR 1.5"):
        sigma.vswr_ratings(ratings_file(tmp_path / "ratings.csv", (1.2, 2.0)), [1.2, 1.5, 2.0])


# ----------------------------------------------------------------------------
# Command and record
# ----------------------------------------------------------------------------

def peak_of(drive, vswr, seed):
    """The highest collector: 40 mV/dB, 6 mV of spread, 1.580 V at -10 dBm into 50 ohm and 1.583 V at
    -13.6 dBm into 2:1."""
    base = 1.580 + 0.04 * (drive + 10.0) if vswr == 1 else 1.583 + 0.04 * (drive + 13.6)
    return base + spread(seed)


def command(tmp_path, monkeypatch, peak=peak_of, broken=None, macro="pa", extra=None):
    calls = fake_signoff(monkeypatch, peak, broken, macro=1 if macro == "pc" else 0)
    record = tmp_path / "three_sigma.md"
    arguments = ["config.toml", str(tmp_path / "runs"), str(record), "--macro", macro, "--samples", "4",
                 "--datasheet", str(DATASHEET), "--run", "make sigma SIGMA_SAMPLES=4 run of commit abc"]
    arguments += extra if extra is not None else ["--ratings", str(ratings_file(tmp_path / "ratings.csv")),
                                                  "--vswrs", "2"]
    return sigma.main(arguments), record, calls


def test_command_writes_the_record(tmp_path, monkeypatch):
    status, record, calls = command(tmp_path, monkeypatch)
    assert status == 0
    # The mirror bench once at its three corners, then each load from its rating down to where it holds
    assert [call[:2] for call in calls] == [("mirror", "fast_hot,slow_cold,slow_hot")] + [("enable", "fast_cold")] * 8
    assert [call[3].get("drive_dbm") for call in calls[1:]] == [None, "-10.1", "-10.2", "-10.3",
                                                                "-13.6", "-13.7", "-13.8", "-13.9"]
    assert all(call[3].get("vswr") is None for call in calls[1:5])
    assert all((call[3]["vswr"], call[3]["phase"]) == ("2", "236.25") for call in calls[5:])
    text = record.read_text()
    flat = " ".join(text.split())
    assert "make sigma SIGMA_SAMPLES=4 run of commit abc, on the extracted core, over seeds 1 to 4" in flat

    # IREF3 peaks at 1.175 on average with a deviation of 0.0129, 1.2137 at 3 sigma
    bound = 1.175 + 3 * math.sqrt(0.0005 / 3)
    assert re.search(rf"^\| IREF3 \| slow_hot \| 1\.1750 \| 0\.0129 \| {bound:.4f} \| 4 \| 1\.1900 \| 1\.2 \| missed \|$",
                     text, re.MULTILINE)
    assert "3 of 9 pins and corners miss 1.2 at 3 sigma: IREF3 at fast_hot, IREF3 at slow_cold, IREF3 at slow_hot." in text

    # 50 ohm at -10.0 dBm: the seeds' mean and sample deviation, worst seed 3 after the restart
    values = [peak_of(-10.0, 1.0, seed) for seed in (1, 2, 3, 4)]
    mean, deviation = np.mean(values), np.std(values, ddof=1)
    assert re.search(rf"^\| 50 ohm \|  \| -10\.0 \| {mean:.4f} \| {1e3 * deviation:.1f} \| {mean + 3 * deviation:.4f} \| "
                     rf"3 \| 1\.5860 \| C3 \| burst restart \| 1\.5857 \| missed \|$", text, re.MULTILINE)
    assert re.search(r"^\| 50 ohm \|  \| -10\.3 \| .* \| 1\.5857 \| holds \|$", text, re.MULTILINE)
    assert re.search(r"^\| 2:1 \| 236\.25 \| -13\.9 \| .* \| 1\.5885 \| holds \|$", text, re.MULTILINE)
    assert "The 50 ohm rating of -10.0 dBm misses at 3 sigma by" in flat and "holds 3 steps of 0.1 dB lower, at -10.3 dBm" in flat
    assert ("at the phase and rating of the run that sets its rating across the mode changes in the make ruggedness "
            "run of commit abc") in flat
    assert text.count("signoff sim enable") == 8


def test_command_lowers_each_rating_to_where_it_holds(tmp_path, monkeypatch):
    status, record, _ = command(tmp_path, monkeypatch, peak=lambda drive, vswr, seed: peak_of(drive, vswr, seed) - 0.004)
    assert status == 0
    flat = " ".join(record.read_text().split())
    assert "The 50 ohm rating of -10.0 dBm misses at 3 sigma by 4.9 mV and holds 2 steps of 0.1 dB lower, at -10.2 dBm." in flat
    assert "The 2:1 rating of -13.6 dBm" in flat


def test_command_of_clevra_pc_has_no_mismatched_load(tmp_path, monkeypatch):
    status, record, calls = command(tmp_path, monkeypatch, peak=lambda drive, vswr, seed: 1.55 + spread(seed),
                                    macro="pc", extra=[])
    assert status == 0 and len(calls) == 2
    text = record.read_text()
    assert "# clevra_pc at 3 sigma" in text and "schematic with estimated wire loads" in text
    assert "| IREF3B | fast_hot |" in text and "| C3A | burst restart | 1.5794 | holds |" in text


def test_command_with_a_seed_of_no_value_writes_no_record(tmp_path, monkeypatch, capsys):
    status, record, _ = command(tmp_path, monkeypatch, broken=(-10.0, 1.0, 2))
    assert status == 1 and not record.exists()
    err = capsys.readouterr().err
    assert "enable at fast_cold seed 2: " in err and "1 runs gave no value, so no record is written" in err


def test_command_of_mismatched_loads_needs_the_ratings(tmp_path, monkeypatch, capsys):
    status, record, _ = command(tmp_path, monkeypatch, extra=["--vswrs", "2"])
    assert status == 1 and "--ratings" in capsys.readouterr().err
    status, record, _ = command(tmp_path, monkeypatch, extra=["--ratings", str(tmp_path / "none.csv"), "--vswrs", "2"])
    assert status == 1 and "none.csv is missing" in capsys.readouterr().err


def test_command_of_clevra_pa_without_mismatched_loads(tmp_path, monkeypatch):
    status, record, calls = command(tmp_path, monkeypatch, peak=lambda drive, vswr, seed: 1.55 + spread(seed), extra=[])
    assert status == 0 and [call[0] for call in calls] == ["mirror", "enable"]
    assert "No mismatched load was run." in " ".join(record.read_text().split())


def test_collector_that_the_macro_lacks_fails(tmp_path, monkeypatch):
    fake_signoff(monkeypatch, lambda drive, vswr, seed: 1.56 + spread(seed))
    written = sigma.simulate

    def simulate(config, bench, corner, samples, jobs, out, at=()):
        command = written(config, bench, corner, samples, jobs, out, at)
        enable_post(out / "spec" / "enable" / "fast_cold_sample_3", 1.57, stage=4)
        return command
    monkeypatch.setattr(sigma, "simulate", simulate)
    with pytest.raises(MeasurementError, match="seed 3 names collector 4, not one of clevra_pa's"):
        sigma.enable_case("config.toml", tmp_path / "enable", "pa", 4, 2)

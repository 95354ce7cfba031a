# ============================================================================
# test_characteristics.py  --  datasheet tables from a synthetic run
# ============================================================================

import json
import shutil

import numpy as np
import pytest

from clevra import characteristics
from clevra.plots import CORNERS
from conftest import case_text, write_table
from test_compress import dbm_available, levels, stepped_gain, sweep

SHEET = """Datasheet
.. characteristics begin
stale line
.. characteristics end
text between
.. model begin
.. model end
.. pd pin begin
.. pd pin end
.. coil currents begin
.. coil currents end
.. input rating begin
.. input rating end
.. drive window begin
.. drive window end
.. overvoltage begin
.. overvoltage end
.. reference interface begin
.. reference interface end
.. project rows begin
.. project rows end
.. small signal begin
.. small signal end
.. wakeup begin
.. wakeup end
.. supply begin
.. supply end
"""

# Compress staircase of every corner: 1-dB input at offset 0, the drive to 10 dB past it
OFFSETS = np.array([-8, -4, -2, -1, 0, 1, 2, 4, 7, 10])
GAINS   = [12.0, 12.0, 11.8, 11.5, 11.0, 10.0, 9.0, 8.0, 7.0, 6.0]
PIN_1DB = dbm_available(0.3)

# Each corner's first collector at 1.6 V: stage, dB past the 1-dB input, or None
LIMITS = {"typical": (3, 4.0), "slow_hot": None, "slow_cold": None, "fast_hot": (3, 2.5), "fast_cold": (2, 1.5)}

# Each seed of the fast corners, every one above the nominal crossings
SEED_LIMITS = {characteristics.run_label(corner, seed): (3, 3.0 + 0.1 * seed)
               for corner in characteristics.FAST_CORNERS for seed in characteristics.SEEDS}

# Every run's slope of its first collector's peak at the crossing (mV/dB) and rise of its supply current
# from small signal to the crossing (mA), so that the allowance is (1.30 + 7.20 + 2.0) mV / 50 mV/dB
SLOPE    = (50.0, 10.0)
MEASURED = 1.30 + 7.20


@pytest.fixture(autouse=True)
def measured_parts(monkeypatch):
    """The allowance's measured parts held at fixed values, so that a new make allowance does not move
    these known answers."""
    monkeypatch.setattr(characteristics, "STEP_ERROR_MV", 1.30)
    monkeypatch.setattr(characteristics, "THERMAL_LAG_MV", 7.20)


def compress_log(corner, limit, slope=SLOPE):
    lines = [f"ilc1_1db_ma = {4 + CORNERS.index(corner)}", "ilc2_1db_ma = 8.25", "ilc3_1db_ma = 4.1e+01",
             "op1db_dbm = 7.1", f"pin1db_dbm = {PIN_1DB:.6g}", f"pin_top_dbm = {PIN_1DB + 10:.6g}",
             "isup_ss_ma = 41.5"] + window_lines(5.0 + 0.2 * CORNERS.index(corner), -12.0 - 0.2 * CORNERS.index(corner))
    if limit is None:
        lines += ["vce_limit_found = 0", "top_past_db = 10"]
    else:
        stage, past = limit
        lines += ["vce_limit_found = 1", f"pin_vce_limit_dbm = {PIN_1DB + past:.6g}",
                  f"vce_limit_stage = {stage}", f"vce_limit_past_db = {past}",
                  f"vce_limit_slope_mv_db = {slope[0]}", f"isup_limit_ma = {41.5 + slope[1]}"]
    return "\n".join(lines) + "\n"


def window_lines(pout, pin, rating=-10.0):
    return [f"pout_rating_dbm = {pout:.6g}", f"pin_4dbm_dbm = {pin:.6g}", f"window_db = {rating - pin:.6g}"]


# The slow_hot seeds' drive window: seed 4 has the least, 1.3 dB
WINDOW_SEEDS = {seed: (4.6 + 0.1 * seed, -11.3 - 0.1 * abs(seed - 4)) for seed in characteristics.SEEDS}


def all_limits(limits, seeds=None):
    return limits | SEED_LIMITS | (seeds or {})


def stated(limits, seeds=None, slopes=None):
    """The fake run's least crossing less its setter's allowance, rounded down to 0.1 dB."""
    bounds = {where: PIN_1DB + (limit[1] if limit else 10) for where, limit in all_limits(limits, seeds).items()}
    setter = min(bounds, key=bounds.get)
    slope, rise = (slopes or {}).get(setter, SLOPE)
    allowance = (MEASURED + 0.2 * max(rise, 0)) / slope
    return np.floor(round((bounds[setter] - allowance) * 10, 6)) / 10


def enable_runs(limits, peaks=(1.55, 1.585), seeds=None, slopes=None, seeded=1.57):
    """Enable bench figures at the fast corners and the seeds of fast_cold, driven at the stated rating: drive,
    peak, stage and the run that sets it."""
    drive = stated(limits, seeds, slopes)
    runs = {corner: (drive, peak, 2, 2) for corner, peak in zip(("fast_hot", "fast_cold"), peaks)}
    return runs | {characteristics.run_label("fast_cold", seed): (drive, seeded, 3, 1) for seed in characteristics.SEEDS}


# Each corner's worst pin ratio with the fixture's and the small sources
MIRROR = {"typical": (1.12, 1.12), "slow_hot": (1.15, 1.17), "slow_cold": (1.15, 1.11),
          "fast_hot": (1.12, 1.14), "fast_cold": (1.18, 1.11)}


# Sparam runs: each corner's S12 at its peak (dB) and group delay at 27 GHz (ps). S12 peaks at 26 GHz, and
# the delay rises by DELAY_EDGE across each half of the band.
SWEEP      = np.round(np.arange(1, 601) * 0.1e9)
NETWORKS   = {corner: (-60.0 + index, 70.0 + index) for index, corner in enumerate(CORNERS)}
S12_PEAK   = 26e9
S12_WIDTH  = 2e9
S12_AT_27  = -10 * np.log10(1 + ((27e9 - S12_PEAK) / S12_WIDTH) ** 2)   # dB from the peak, -0.969
DELAY_EDGE = 5.0     # ps from 27 GHz to either band edge


def network(s12_peak_db, delay_ps, edge_ps=DELAY_EDGE):
    """A two-port whose S21 phase is quadratic in omega, so that its group delay is linear in frequency."""
    omega, centre = 2 * np.pi * SWEEP, 2 * np.pi * 27e9
    curvature = edge_ps * 1e-12 / (2 * 2 * np.pi * 1.5e9)
    phase = omega * delay_ps * 1e-12 + curvature * (omega - centre) ** 2
    s = np.zeros((len(SWEEP), 2, 2), dtype=complex)
    s[:, 0, 0] = s[:, 1, 1] = 0.2
    s[:, 1, 0] = 8.0 * np.exp(-1j * phase)
    s[:, 0, 1] = 10 ** (s12_peak_db / 20) / np.sqrt(1 + ((SWEEP - S12_PEAK) / S12_WIDTH) ** 2) * 1j
    return s


def write_network(folder, s):
    columns = {"frequency": SWEEP}
    columns |= {f"S_{row + 1}_{column + 1}": s[:, row, column] for row, column in ((0, 0), (1, 0), (0, 1), (1, 1))}
    write_table(folder / "sparam.dat", columns)


# Supply sweep: S21 at each supply, the VCC pin 10 mV below it
SUPPLY_GAIN = {1.08: 17.5, 1.15: 17.8, 1.2: 18.0, 1.26: 18.3, 1.32: 18.5}
SUPPLY_RUN  = "make supply-sweep run of commit 0000000 on the extracted core"


def supply_sweep(folder, gains=SUPPLY_GAIN, driven=None, log="clean_run.log"):
    for level, gain in gains.items():
        run = folder / "spec" / "sparam" / f"typical_vdd_{level:g}"
        run.mkdir(parents=True)
        s = np.zeros((len(SWEEP), 2, 2), dtype=complex)
        s[:, 0, 0], s[:, 0, 1], s[:, 1, 1] = 10 ** (-12 / 20), 1e-3, 10 ** (-9 / 20)
        s[:, 1, 0] = 10 ** (gain / 20)
        write_network(run, s)
        supply = level if driven is None else driven
        bias = {"ic1_ma": 4.4, "ic2_ma": 8.9, "ic3_ma": 26.0 + 10 * (level - 1.2), "iref1_v": 0.86,
                "iref2_v": 0.86, "iref3_v": 0.86, "vcc_v": supply - 0.01, "vsup_v": supply}
        lines = "".join(f"{name} = {value:.10e}\n" for name, value in bias.items())
        (run / "run.log").write_text(case_text(log) + "fixture_combined = 0\n" + lines)
    (folder / "run.txt").write_text(SUPPLY_RUN + "\n")
    return folder


def write_sheet(root, sheet, *options):
    return characteristics.main([str(root), str(sheet), "--supply-sweep", str(root / "supply_sweep"), *options])


# Each corner's wake-up and turn-off time (ns)
WAKEUP = {"typical": (12.8, 1.8), "slow_hot": (14.3, 3.6), "slow_cold": (15.7, 3.0), "fast_hot": (10.2, 1.2),
          "fast_cold": (11.3, 1.4)}


def run(root, values=None, skip_fit=None, limits=LIMITS, chokes=None, enable=None, mirror=None, overvoltage=None,
        networks=NETWORKS, wake=WAKEUP, seeds=None, slopes=None):
    spec = root / "spec"
    spec.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    for row in characteristics.read_limits() + characteristics.read_limits(characteristics.PROJECT):
        if row.get("samples"):
            lines += [f"{row['name']},{row['corners'][0]} sample {seed},{value},x,schematic"
                      for seed, value in zip((1, 2, 3), (3.0, 1.0, 2.0))]
        else:
            for index, corner in enumerate(row.get("corners", CORNERS)):
                lines.append(f"{row['name']},{corner},{10 + index},x,schematic")
    (spec / "values.csv").write_text("\n".join(values if values is not None else lines) + "\n")

    for index, corner in enumerate(CORNERS):
        model = spec / "model" / corner
        model.mkdir(parents=True)
        figures = {key: 1.0 + index for key, _, _ in characteristics.MODEL_COLUMNS + characteristics.PIN_COLUMNS}
        if corner != skip_fit:
            (model / "fit.json").write_text(json.dumps({"parameters": {}, "figures": figures}))
        sparam = spec / "sparam" / corner
        sparam.mkdir(parents=True)
        (sparam / "run.log").write_text(f"ic1_ma = {3 + index}\nic2_ma = 7.5\nic3_ma = 2.7e+01\nother text\n")
        write_network(sparam, network(*networks[corner]))
    written = {}
    for where, limit in all_limits(limits, seeds).items():
        corner, _, seed = where.partition(" seed ")
        compress = spec / "compress" / (f"{corner}_sample_{seed}" if seed else corner)
        compress.mkdir(parents=True)
        (compress / "post.log").write_text(compress_log(corner, limit, (slopes or {}).get(where, SLOPE)))
        scale = (chokes or {}).get(where, 1.0)
        if scale not in written:
            written[scale] = sweep(compress, levels(0.3, OFFSETS), stepped_gain(GAINS), chokes=scale) / "compress.dat"
        else:
            shutil.copy(written[scale], compress / "compress.dat")
            shutil.copy(written[scale].parent / "run.log", compress / "run.log")
    for seed, (pout, pin) in WINDOW_SEEDS.items():
        folder = spec / "compress" / f"slow_hot_sample_{seed}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "post.log").write_text("\n".join(window_lines(pout, pin)) + "\n")
    for corner in CORNERS:
        folder = spec / "mirror" / corner
        folder.mkdir(parents=True)
        ratios = (mirror or MIRROR)[corner]
        (folder / "post.log").write_text(f"fixture_peak_ratio = {ratios[0]}\nsmall_peak_ratio = {ratios[1]}\n")
    for corner, (time, off) in wake.items():
        folder = spec / "wakeup" / corner
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"t_wake_ns = {time}\nt_off_ns = {off}\ngain_settled_db = 17.9\n")
    folder = spec / "wakeup_gated" / "slow_cold"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("t_wake_ns = 22.0\ngain_settled_db = 17.9\n")
    supply_sweep(root / "supply_sweep")
    folder = spec / "overvoltage" / "fast_hot"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("".join(f"iref{pin}_at_vcc_na = {300 + pin}\niref{pin}_over_vcc_v = {over}\n"
                                             for pin, over in zip((1, 2, 3), overvoltage or (0.046, 0.047, 0.022))))
    for where, (drive, peak, stage, mode) in (enable or enable_runs(limits, seeds=seeds, slopes=slopes)).items():
        folder = spec / "enable" / where.replace(" seed ", "_sample_")
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"pin_dbm = {drive:.6g}\nenable_peak_v = {peak}\nenable_peak_stage = {stage}\n"
                                         f"enable_peak_run = {mode}\n")
    sheet = root / "datasheet.rst"
    sheet.write_text(SHEET)
    return sheet


def test_blocks_are_written(tmp_path):
    sheet = run(tmp_path)
    assert write_sheet(tmp_path, sheet, "--run", "test run") == 0
    text = sheet.read_text()
    assert "stale line" not in text and "text between" in text
    assert "from the test run" in text

    # Each corner in its own column, in the corners' order
    line = next(line for line in text.splitlines() if line.startswith("s21_27g "))
    assert line.split()[-5:] == ["10", "11", "12", "13", "14"]

    # Mismatch as a range, whichever order the samples come in, in the column of its corner
    lines = text.splitlines()
    header = next(line for line in lines if line.startswith("Row "))
    line = next(line for line in lines if line.startswith("op1db_mismatch"))
    assert "1 to 3 over 3 samples" in line
    assert line.index("1 to 3") == header.index("slow_hot")
    line = next(line for line in lines if line.startswith("vce_peak_mismatch"))
    assert line.index("1 to 3") == header.index("fast_hot")

    # The project's own rows in their own table
    project = text.split(".. project rows begin")[1]
    for row in characteristics.read_limits(characteristics.PROJECT):
        assert any(line.startswith(row["name"] + " ") for line in project.splitlines())
    assert not any(line.startswith("s21_27g ") for line in project.splitlines())

    # A row at fewer corners leaves the others empty
    line = next(line for line in text.splitlines() if line.startswith("quiescent "))
    assert "10" in line and "11" not in line

    # Model, pin and coil rows of the last corner
    model, pin, coils, _ = [line.split() for line in text.splitlines() if line.startswith("fast_cold ")][:4]
    assert model[1] == pin[1] == "5.00"
    assert coils[1:] == ["7.00", "8.00", "7.50", "8.25", "27.00", "41.00"]


def test_missing_row_fails(tmp_path):
    sheet = run(tmp_path, values=["row,where,value,unit,netlist", "s21_27g,typical,16,dB,schematic"])
    assert write_sheet(tmp_path, sheet) == 1
    assert "stale line" in sheet.read_text()


def test_garbled_values_fail(tmp_path, capsys):
    sheet = run(tmp_path, values=["row,where,value,unit,netlist", "s21_27g,typical,sixteen,dB,schematic"])
    assert write_sheet(tmp_path, sheet) == 1
    assert "line 2" in capsys.readouterr().err


def test_missing_fit_fails(tmp_path, capsys):
    sheet = run(tmp_path, skip_fit="slow_cold")
    assert write_sheet(tmp_path, sheet) == 1
    assert "slow_cold" in capsys.readouterr().err


def test_missing_marker_fails(tmp_path, capsys):
    sheet = run(tmp_path)
    sheet.write_text(SHEET.replace(".. model end\n", ""))
    assert write_sheet(tmp_path, sheet) == 1
    assert "model end" in capsys.readouterr().err


def test_sample_at_no_corner_fails(tmp_path, capsys):
    sheet = run(tmp_path)
    values = tmp_path / "spec" / "values.csv"
    values.write_text(values.read_text().replace("op1db_mismatch,slow_hot sample 2", "op1db_mismatch,lukewarm sample 2"))
    assert write_sheet(tmp_path, sheet) == 1
    assert "lukewarm" in capsys.readouterr().err


def test_missing_current_fails(tmp_path, capsys):
    sheet = run(tmp_path)
    (tmp_path / "spec" / "sparam" / "fast_hot" / "run.log").write_text("ic1_ma = 3\n")
    assert write_sheet(tmp_path, sheet) == 1
    assert "ic2_ma" in capsys.readouterr().err


def test_missing_driven_current_fails(tmp_path, capsys):
    sheet = run(tmp_path)
    (tmp_path / "spec" / "compress" / "slow_hot" / "post.log").write_text("ilc1_1db_ma = 4\nilc3_1db_ma = 41\n")
    assert write_sheet(tmp_path, sheet) == 1
    assert "ilc2_1db_ma" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Input rating
# ----------------------------------------------------------------------------

def choke_at(offset, rest, rise):
    """A choke's current of the test sweep at an offset between two of its steps, linear in dB."""
    amplitudes = levels(0.3, OFFSETS)
    current = rest + rise * (amplitudes / amplitudes.max()) ** 2
    return float(np.interp(offset, OFFSETS, current))


def rating_lines(text):
    """The rating block's text on one line, and its table rows by corner and seed."""
    lines = text.split(".. input rating begin")[1].split(".. input rating end")[0]
    rows = {" ".join(line.split()[:1 if line.startswith("largest") else 2]): line.split()
            for line in lines.splitlines() if line.split()}
    return " ".join(lines.split()), rows


def test_rating_is_least_of_corners(tmp_path):
    sheet = run(tmp_path)
    assert write_sheet(tmp_path, sheet, "--run", "test run") == 0
    block, rows = rating_lines(sheet.read_text())

    assert (f"The crossing is the least over every row, {PIN_1DB + 1.5:.2f} dBm of available power, set by "
            f"collector C2 at fast_cold.") in block
    assert "1.50 dB above the 1-dB input of fast_hot and 1.50 dB above the 1-dB input of fast_cold" in block
    assert "is not met" in block
    assert rows["fast_cold nominal"][3:6] == ["C2", f"{PIN_1DB + 1.5:.2f}", "1.50"]
    assert rows["slow_hot nominal"][3:6] == ["none", "above", f"{PIN_1DB + 10:.2f}"]

    # Each fast corner's least seed, the first of 8 rising crossings
    assert rows["fast_hot 1"][3:6] == ["C3", f"{PIN_1DB + 3.1:.2f}", "3.10"]
    assert rows["fast_cold 1"][3:6] == ["C3", f"{PIN_1DB + 3.1:.2f}", "3.10"]

    # Choke currents at the rating, half way in dB from the +1 dB step to the +2 dB step
    expected = [choke_at(1.5, 4.5, 1.0), choke_at(1.5, 9.0, 3.0), choke_at(1.5, 27.0, 12.0)]
    assert [float(cell) for cell in rows["typical nominal"][-3:]] == pytest.approx(expected, abs=0.006)
    assert [float(cell) for cell in rows["fast_cold 1"][-3:]] == pytest.approx(expected, abs=0.006)


@pytest.mark.parametrize("hot, cold, setter", [((3, 2.5), (2, 2.25), "fast_cold"), ((3, 2.25), (2, 2.5), "fast_hot")])
def test_rating_corner_in_both_orders(tmp_path, hot, cold, setter):
    limits = dict(LIMITS, fast_hot=hot, fast_cold=cold)
    sheet = run(tmp_path, limits=limits)
    assert write_sheet(tmp_path, sheet) == 0
    block, _ = rating_lines(sheet.read_text())
    stage = limits[setter][0]
    assert f"{PIN_1DB + 2.25:.2f} dBm of available power, set by collector C{stage} at {setter}." in block
    assert "is met" in block


@pytest.mark.parametrize("seeds, setter, stage", [
    ({"fast_cold seed 5": (2, 1.2), "fast_hot seed 7": (1, 1.3)}, "fast_cold seed 5", 2),
    ({"fast_cold seed 5": (2, 1.3), "fast_hot seed 7": (1, 1.2)}, "fast_hot seed 7", 1),
])
def test_seed_below_the_nominal_runs_sets_the_crossing(tmp_path, seeds, setter, stage):
    sheet = run(tmp_path, seeds=seeds)
    assert write_sheet(tmp_path, sheet) == 0
    block, rows = rating_lines(sheet.read_text())
    assert f"{PIN_1DB + 1.2:.2f} dBm of available power, set by collector C{stage} at {setter}." in block
    assert f"states the rating as {stated(LIMITS, seeds):.1f} dBm" in block

    # Each fast corner's row gives its own least seed
    assert rows["fast_cold 5"][3:5] == [f"C{seeds['fast_cold seed 5'][0]}", f"{PIN_1DB + seeds['fast_cold seed 5'][1]:.2f}"]
    assert rows["fast_hot 7"][3:5] == [f"C{seeds['fast_hot seed 7'][0]}", f"{PIN_1DB + seeds['fast_hot seed 7'][1]:.2f}"]


@pytest.mark.parametrize("first, second", [(2, 6), (6, 2)])
def test_least_seed_in_both_orders(tmp_path, first, second):
    seeds = {f"fast_hot seed {first}": (2, 2.7), f"fast_hot seed {second}": (1, 2.8)}
    sheet = run(tmp_path, seeds=seeds)
    assert write_sheet(tmp_path, sheet) == 0
    _, rows = rating_lines(sheet.read_text())
    assert rows[f"fast_hot {first}"][3:5] == ["C2", f"{PIN_1DB + 2.7:.2f}"]
    assert f"fast_hot {second}" not in rows


@pytest.mark.parametrize("scales", [{"fast_hot": 1.2, "fast_cold": 1.1}, {"fast_hot": 1.1, "fast_cold": 1.2}])
def test_largest_current_in_both_orders(tmp_path, scales):
    sheet = run(tmp_path, chokes=scales)
    assert write_sheet(tmp_path, sheet) == 0
    _, rows = rating_lines(sheet.read_text())
    assert float(rows["largest"][-1]) == pytest.approx(1.2 * choke_at(1.5, 27.0, 12.0), abs=0.006)


def test_largest_current_of_a_seed(tmp_path):
    sheet = run(tmp_path, chokes={"fast_cold seed 1": 1.3})
    assert write_sheet(tmp_path, sheet) == 0
    _, rows = rating_lines(sheet.read_text())
    assert float(rows["largest"][-1]) == pytest.approx(1.3 * choke_at(1.5, 27.0, 12.0), abs=0.006)


def test_no_collector_at_limit_fails(tmp_path, capsys):
    sheet = run(tmp_path, limits=dict.fromkeys(CORNERS), seeds=dict.fromkeys(SEED_LIMITS))
    assert write_sheet(tmp_path, sheet) == 1
    assert "allowance has no slope" in capsys.readouterr().err


def test_garbled_limit_flag_fails(tmp_path, capsys):
    sheet = run(tmp_path)
    log = tmp_path / "spec" / "compress" / "fast_hot" / "post.log"
    log.write_text(log.read_text().replace("vce_limit_found = 1", "vce_limit_found = 2"))
    assert write_sheet(tmp_path, sheet) == 1
    assert "neither 0 nor 1" in capsys.readouterr().err


def test_limit_without_input_fails(tmp_path, capsys):
    sheet = run(tmp_path)
    log = tmp_path / "spec" / "compress" / "typical" / "post.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if "pin_vce_limit" not in line))
    assert write_sheet(tmp_path, sheet) == 1
    assert "prints no pin_vce_limit_dbm" in capsys.readouterr().err


def test_missing_staircase_fails(tmp_path, capsys):
    sheet = run(tmp_path)
    (tmp_path / "spec" / "compress" / "slow_cold" / "compress.dat").unlink()
    assert write_sheet(tmp_path, sheet) == 1
    assert "compress.dat is missing" in capsys.readouterr().err
    assert ".. input rating begin\n.. input rating end" in sheet.read_text()


def test_missing_seed_run_fails(tmp_path, capsys):
    sheet = run(tmp_path)
    folder = tmp_path / "spec" / "compress" / "fast_cold_sample_8"
    for path in folder.iterdir():
        path.unlink()
    folder.rmdir()
    assert write_sheet(tmp_path, sheet) == 1
    assert "fast_cold_sample_8 is missing" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["vce_limit_slope_mv_db", "isup_limit_ma", "isup_ss_ma", "pin_vce_limit_dbm"])
def test_seed_without_its_figures_fails(tmp_path, capsys, name):
    sheet = run(tmp_path)
    log = tmp_path / "spec" / "compress" / "fast_hot_sample_3" / "post.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith(name)))
    assert write_sheet(tmp_path, sheet) == 1
    assert name in capsys.readouterr().err


def test_seed_run_of_signoff_is_read(tmp_path):
    # A seed's post.log as signoff leaves it, with the fixture's figures ahead of compress's own
    sheet = run(tmp_path, seeds={"fast_cold seed 2": (3, 0.0)})
    text = case_text("compress_post.log")
    (tmp_path / "spec" / "compress" / "fast_cold_sample_2" / "post.log").write_text(text)
    printed, folders = characteristics.compress_runs(tmp_path)
    found = printed["fast_cold seed 2"]
    assert folders["fast_cold seed 2"].name == "fast_cold_sample_2"
    assert found["vce_limit_stage"] == 3 and found["vce_limit_found"] == 1
    assert found["vce_limit_slope_mv_db"] > 0 and found["isup_limit_ma"] > found["isup_ss_ma"]


def test_only_block_is_rewritten(tmp_path):
    sheet = run(tmp_path)
    (tmp_path / "spec" / "model" / "typical" / "fit.json").unlink()
    assert write_sheet(tmp_path, sheet, "--only", "input rating") == 0
    text = sheet.read_text()
    assert "stale line" in text and "The crossing is" in text


def test_unknown_block_fails(tmp_path, capsys):
    sheet = run(tmp_path)
    assert write_sheet(tmp_path, sheet, "--only", "input ratings") == 1
    assert "no block input ratings" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Allowance, stated rating and the enable bench
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("crossing, allowance, expected", [(-9.31, 0.1, -9.5), (-9.39, 0.1, -9.5), (-9.41, 0.1, -9.6),
                                                           (-9.3, 0.1, -9.4), (-6.0, 0.1, -6.1), (2.05, 0.1, 1.9),
                                                           (-9.64, 0.164, -9.9), (-9.64, 0.04, -9.7)])
def test_stated_rating_rounds_down(crossing, allowance, expected):
    assert characteristics.stated_rating(crossing, allowance) == pytest.approx(expected, abs=1e-9)


def test_allowance_of_known_figures():
    part = characteristics.allowance({"vce_limit_slope_mv_db": 40.0, "isup_limit_ma": 52.5, "isup_ss_ma": 42.5})
    assert part["regulator_mv"] == pytest.approx(2.0)
    assert part["total_mv"] == pytest.approx(1.30 + 7.20 + 2.0)
    assert part["db"] == pytest.approx(10.5 / 40.0)


def test_falling_supply_current_is_not_credited():
    part = characteristics.allowance({"vce_limit_slope_mv_db": 40.0, "isup_limit_ma": 40.0, "isup_ss_ma": 42.5})
    assert part["rise_ma"] == pytest.approx(-2.5)
    assert part["regulator_mv"] == 0.0 and part["db"] == pytest.approx(8.5 / 40.0)


def test_flat_peak_at_the_crossing_fails():
    with pytest.raises(characteristics.MeasurementError, match="cannot be turned into dB"):
        characteristics.allowance({"vce_limit_slope_mv_db": 0.0, "isup_limit_ma": 50.0, "isup_ss_ma": 40.0})


def test_stated_rating_and_enable_peak_are_written(tmp_path):
    sheet = run(tmp_path)
    assert write_sheet(tmp_path, sheet) == 0
    block, _ = rating_lines(sheet.read_text())

    # (1.30 + 7.20 + 0.2 x 10 mA) over 50 mV/dB is 0.210 dB
    assert stated(LIMITS) == pytest.approx(np.floor((PIN_1DB + 1.5 - 0.210) * 10) / 10)
    assert f"less an allowance of 0.210 dB, rounded down to 0.1 dB, is {stated(LIMITS):.1f} dBm" in block
    assert "The allowance is 10.5 mV over the slope of collector C2's peak at the crossing, 50.0 mV/dB (fast_cold)" in block
    assert "(1.3 mV)" in block and "(7.2 mV)" in block and "(2.0 mV)" in block and "10.00 mA" in block
    assert f"states the rating as {stated(LIMITS):.1f} dBm, the drive of the enable bench" in block
    assert "The worst is C2 after the burst onset at fast_cold, 1.5850 V" in block
    assert "lies 4.50 mV under 1.6 V" in block


@pytest.mark.parametrize("slopes, rating", [({"fast_cold": (25.0, 10.0)}, "0.420 dB"),
                                            ({"fast_cold": (50.0, 30.0)}, "0.290 dB"),
                                            ({"fast_hot": (5.0, 10.0)}, "0.210 dB")])
def test_allowance_is_that_of_the_setting_run(tmp_path, slopes, rating):
    sheet = run(tmp_path, slopes=slopes)
    assert write_sheet(tmp_path, sheet) == 0
    block, _ = rating_lines(sheet.read_text())
    assert f"less an allowance of {rating}, rounded down to 0.1 dB, is {stated(LIMITS, slopes=slopes):.1f} dBm" in block


@pytest.mark.parametrize("peaks, corner", [((1.585, 1.55), "fast_hot"), ((1.55, 1.585), "fast_cold")])
def test_enable_peak_in_both_orders(tmp_path, peaks, corner):
    sheet = run(tmp_path, enable=enable_runs(LIMITS, peaks))
    assert write_sheet(tmp_path, sheet) == 0
    block, _ = rating_lines(sheet.read_text())
    assert f"The worst is C2 after the burst onset at {corner}, 1.5850 V" in block


def test_enable_peak_of_a_seed(tmp_path):
    runs = enable_runs(LIMITS, seeded=1.56)
    drive = runs["fast_cold"][0]
    runs["fast_cold seed 6"] = (drive, 1.5875, 3, 3)
    sheet = run(tmp_path, enable=runs)
    assert write_sheet(tmp_path, sheet) == 0
    block, _ = rating_lines(sheet.read_text())
    assert "The worst is C3 after the PD command at fast_cold seed 6, 1.5875 V" in block
    assert "on 8 seeds of fast_cold" in block


def test_enable_peak_over_the_allowance_fails(tmp_path, capsys):
    # 1.595 V with 10.5 mV of allowance lies above 1.6 V
    runs = enable_runs(LIMITS)
    runs["fast_cold seed 2"] = (runs["fast_cold"][0], 1.595, 2, 2)
    sheet = run(tmp_path, enable=runs)
    assert write_sheet(tmp_path, sheet) == 1
    assert "after the burst onset at fast_cold seed 2, above 1.6 V less the allowance" in capsys.readouterr().err


def test_enable_bench_off_its_shared_drive_fails(tmp_path, capsys):
    runs = enable_runs(LIMITS)
    runs["fast_cold"] = (stated(LIMITS) + 0.05, 1.585, 2, 2)
    sheet = run(tmp_path, enable=runs)
    assert write_sheet(tmp_path, sheet) == 1
    assert "was driven at" in capsys.readouterr().err


def test_enable_bench_above_the_crossing_fails(tmp_path, capsys):
    # One step above the compress runs' crossing less its allowance
    above = stated(LIMITS) + 0.1
    runs = {where: (above, peak, stage, mode) for where, (_, peak, stage, mode) in enable_runs(LIMITS).items()}
    sheet = run(tmp_path, enable=runs)
    assert write_sheet(tmp_path, sheet) == 1
    assert "above the" in capsys.readouterr().err


def test_enable_bench_below_the_crossing_is_stated(tmp_path):
    lower = stated(LIMITS) - 0.3
    runs = {where: (lower, peak, stage, mode) for where, (_, peak, stage, mode) in enable_runs(LIMITS).items()}
    sheet = run(tmp_path, enable=runs)
    assert write_sheet(tmp_path, sheet) == 0
    block, _ = rating_lines(sheet.read_text())
    assert f"states the rating as {lower:.1f} dBm, the drive of the enable bench" in block


def test_missing_enable_seed_fails(tmp_path, capsys):
    sheet = run(tmp_path)
    (tmp_path / "spec" / "enable" / "fast_cold_sample_4" / "post.log").unlink()
    assert write_sheet(tmp_path, sheet) == 1
    assert "fast_cold_sample_4" in capsys.readouterr().err


def test_missing_enable_run_fails(tmp_path, capsys):
    sheet = run(tmp_path)
    (tmp_path / "spec" / "enable" / "fast_hot" / "post.log").unlink()
    assert write_sheet(tmp_path, sheet) == 1
    assert "enable" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Reference pins
# ----------------------------------------------------------------------------

def block_lines(text, name):
    return text.split(f".. {name} begin")[1].split(f".. {name} end")[0]


@pytest.mark.parametrize("over, pin", [((0.046, 0.047, 0.022), 3), ((0.021, 0.047, 0.03), 1)])
def test_overvoltage_names_the_least_pin(tmp_path, over, pin):
    sheet = run(tmp_path, overvoltage=over)
    assert write_sheet(tmp_path, sheet, "--only", "overvoltage") == 0
    text = " ".join(block_lines(sheet.read_text(), "overvoltage").split())
    assert f"The least is {min(over):.3f} V, on IREF{pin}, so the rating is VCC + 0.02 V" in text
    assert "IREF2 302 0.047" in text


def test_overvoltage_below_the_rating_fails(tmp_path, capsys):
    sheet = run(tmp_path, overvoltage=(0.046, 0.015, 0.022))
    assert write_sheet(tmp_path, sheet, "--only", "overvoltage") == 1
    assert "IREF2 takes 1 uA at 0.015 V above VCC" in capsys.readouterr().err


@pytest.mark.parametrize("hot, cold", [((1.17, 1.19), (1.13, 1.10)), ((1.13, 1.10), (1.17, 1.19))])
def test_interface_gives_each_source_its_worst(tmp_path, hot, cold):
    sheet = run(tmp_path, mirror=dict(MIRROR, fast_hot=hot, fast_cold=cold))
    assert write_sheet(tmp_path, sheet, "--only", "reference interface") == 0
    text = " ".join(block_lines(sheet.read_text(), "reference interface").split())
    assert "at most 1.170 (fixture) and 1.190 (small)" in text
    assert "wake-up 15.7 ns running and 22.0 ns gated, at slow_cold" in text
    assert "0.67 to 1.35 pF on IREF1" in text and "1.34 to 2.69 pF on IREF3" in text


def test_interface_gives_the_least_headroom(tmp_path):
    sheet = run(tmp_path)
    lines = (tmp_path / "spec" / "values.csv").read_text().splitlines()
    lines = [line.replace("iref_headroom,slow_cold,12", "iref_headroom,slow_cold,0.159") for line in lines]
    (tmp_path / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    assert write_sheet(tmp_path, sheet, "--only", "reference interface") == 0
    text = " ".join(block_lines(sheet.read_text(), "reference interface").split())
    assert "the pin sits 0.159 V below VCC at least, at slow_cold" in text


def test_missing_gated_wake_up_fails(tmp_path, capsys):
    sheet = run(tmp_path)
    (tmp_path / "spec" / "wakeup_gated" / "slow_cold" / "post.log").unlink()
    assert write_sheet(tmp_path, sheet, "--only", "reference interface") == 1
    assert "wakeup_gated" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Reverse isolation and group delay
# ----------------------------------------------------------------------------

def block_rows(text, name):
    """A block's table rows by their first cell, and its text on one line."""
    block = block_lines(text, name)
    rows = {line.split()[0]: line.split() for line in block.splitlines() if line.split()}
    return rows, " ".join(block.split())


def test_isolation_and_delay_known_answers(tmp_path):
    sheet = run(tmp_path)
    assert write_sheet(tmp_path, sheet, "--only", "small signal", "--run", "test run") == 0
    text = sheet.read_text()
    assert ".. Written by clevra/characteristics.py from the test run;" in text
    rows, _ = block_rows(text, "small signal")
    peak, delay = NETWORKS["slow_cold"]
    assert [float(cell) for cell in rows["slow_cold"][1:]] == pytest.approx(
        [peak + S12_AT_27, peak, 26.0, delay, delay - DELAY_EDGE, delay + DELAY_EDGE], abs=0.006)


def test_falling_delay_gives_its_least_at_the_upper_edge(tmp_path):
    sheet = run(tmp_path, networks=dict(NETWORKS, typical=(-60.0, 70.0, -DELAY_EDGE)))
    assert write_sheet(tmp_path, sheet, "--only", "small signal") == 0
    rows, _ = block_rows(sheet.read_text(), "small signal")
    assert [float(cell) for cell in rows["typical"][4:]] == pytest.approx([70.0, 65.0, 75.0], abs=0.006)


@pytest.mark.parametrize("first, last", [((-50.0, 60.0, 2.0), (-55.0, 90.0, 8.0)),
                                         ((-55.0, 90.0, 8.0), (-50.0, 60.0, 2.0))])
def test_isolation_and_delay_worst_in_both_orders(tmp_path, first, last):
    sheet = run(tmp_path, networks=dict(NETWORKS, typical=first, fast_cold=last))
    assert write_sheet(tmp_path, sheet, "--only", "small signal") == 0
    _, text = block_rows(sheet.read_text(), "small signal")
    isolation = "typical" if first[0] > last[0] else "fast_cold"
    shortest = "typical" if first[1] < last[1] else "fast_cold"
    longest = "fast_cold" if shortest == "typical" else "typical"
    assert f"S12 is highest at {isolation}, -50.00 dB at 26.0 GHz." in text
    assert f"between 58.0 ps ({shortest}) and 98.0 ps ({longest})" in text
    assert "over the sweep's 0.1 GHz step" in text


def test_delay_on_too_coarse_a_step_fails(tmp_path, capsys):
    sheet = run(tmp_path, networks=dict(NETWORKS, fast_hot=(-60.0, 1000.0)))
    assert write_sheet(tmp_path, sheet, "--only", "small signal") == 1
    assert "fast_hot/sparam.dat turns S21 by 0.63 rad" in capsys.readouterr().err
    assert ".. small signal begin\n.. small signal end" in sheet.read_text()


def test_missing_sparam_data_fails(tmp_path, capsys):
    sheet = run(tmp_path)
    (tmp_path / "spec" / "sparam" / "slow_hot" / "sparam.dat").unlink()
    assert write_sheet(tmp_path, sheet, "--only", "small signal") == 1
    assert "sparam at slow_hot" in capsys.readouterr().err
    assert ".. small signal begin\n.. small signal end" in sheet.read_text()


def test_garbled_sparam_data_fails(tmp_path, capsys):
    sheet = run(tmp_path)
    path = tmp_path / "spec" / "sparam" / "typical" / "sparam.dat"
    lines = path.read_text().splitlines()
    lines[270] = lines[270].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert write_sheet(tmp_path, sheet, "--only", "small signal") == 1
    assert "line 271" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Wake-up and turn-off
# ----------------------------------------------------------------------------

def test_wakeup_block_gives_both_times(tmp_path):
    sheet = run(tmp_path)
    assert write_sheet(tmp_path, sheet, "--only", "wakeup", "--run", "test run") == 0
    rows, text = block_rows(sheet.read_text(), "wakeup")
    assert rows["slow_hot"][1:] == ["14.30", "3.60"]
    assert rows["fast_hot"][1:] == ["10.20", "1.20"]
    assert ("The wake-up is longest at slow_cold, 15.70 ns, and the turn-off at slow_hot, 3.60 ns, in the wakeup "
            "bench of the test run.") in text


@pytest.mark.parametrize("typical, fast_cold, wake, off", [((20.0, 1.0), (11.0, 5.0), "typical", "fast_cold"),
                                                         ((11.0, 5.0), (20.0, 1.0), "fast_cold", "typical")])
def test_wakeup_block_worst_in_both_orders(tmp_path, typical, fast_cold, wake, off):
    sheet = run(tmp_path, wake=dict(WAKEUP, typical=typical, fast_cold=fast_cold))
    assert write_sheet(tmp_path, sheet, "--only", "wakeup") == 0
    _, text = block_rows(sheet.read_text(), "wakeup")
    assert f"longest at {wake}, 20.00 ns, and the turn-off at {off}, 5.00 ns" in text


def test_missing_turn_off_fails(tmp_path, capsys):
    sheet = run(tmp_path)
    (tmp_path / "spec" / "wakeup" / "fast_hot" / "post.log").write_text("t_wake_ns = 10.2\ngain_settled_db = 17.9\n")
    assert write_sheet(tmp_path, sheet, "--only", "wakeup") == 1
    assert "wakeup/fast_hot/post.log prints no t_off_ns" in capsys.readouterr().err
    assert ".. wakeup begin\n.. wakeup end" in sheet.read_text()


def test_garbled_turn_off_fails(tmp_path, capsys):
    sheet = run(tmp_path)
    (tmp_path / "spec" / "wakeup" / "slow_cold" / "post.log").write_text("t_wake_ns = 15.7\nt_off_ns = 3.0.1\n")
    assert write_sheet(tmp_path, sheet, "--only", "wakeup") == 1
    assert "prints t_off_ns as '3.0.1', not a number" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Gain against supply
# ----------------------------------------------------------------------------

def test_supply_block_is_written_and_names_its_run(tmp_path):
    sheet = run(tmp_path)
    assert write_sheet(tmp_path, sheet, "--only", "supply", "--run", "test run") == 0
    text = sheet.read_text()
    assert f".. Written by clevra/characteristics.py from the {SUPPLY_RUN}; make datasheet rewrites it." in text
    rows, block = block_rows(text, "supply")
    assert rows["1.08"][1:] == ["1.070", "17.50", "-12.00", "-9.00", "38.1"]
    assert rows["1.15"][1:] == ["1.140", "17.80", "-12.00", "-9.00", "38.8"]
    assert rows["1.32"][1:] == ["1.310", "18.50", "-12.00", "-9.00", "40.5"]
    assert f"S21 at 27 GHz moves by +1.00 dB from 1.08 to 1.32 V. The figures come from the {SUPPLY_RUN}." in block


def test_supply_table_in_every_writer(tmp_path):
    sheet = run(tmp_path)
    assert write_sheet(tmp_path, sheet) == 0
    assert "17.50" in block_lines(sheet.read_text(), "supply")


@pytest.mark.parametrize("options", [[], ["--supply-sweep", "nowhere"]])
def test_missing_supply_sweep_fails_and_names_the_target(tmp_path, capsys, options):
    sheet = run(tmp_path)
    assert characteristics.main([str(tmp_path), str(sheet), *options]) == 1
    assert "make supply-sweep" in capsys.readouterr().err
    assert ".. supply begin\n.. supply end" in sheet.read_text()
    assert ".. characteristics begin\nstale line" in sheet.read_text()


def test_unnamed_supply_sweep_fails(tmp_path, capsys):
    sheet = run(tmp_path)
    (tmp_path / "supply_sweep" / "run.txt").unlink()
    assert write_sheet(tmp_path, sheet, "--only", "supply") == 1
    assert "run.txt is missing, so the supply sweep is unfinished or not named" in capsys.readouterr().err


def test_missing_supply_fails(tmp_path, capsys):
    sheet = run(tmp_path)
    for path in (tmp_path / "supply_sweep" / "spec" / "sparam" / "typical_vdd_1.26").iterdir():
        path.unlink()
    (tmp_path / "supply_sweep" / "spec" / "sparam" / "typical_vdd_1.26").rmdir()
    assert write_sheet(tmp_path, sheet, "--only", "supply") == 1
    assert "typical_vdd_1.26 is missing; make supply-sweep runs every supply" in capsys.readouterr().err


def test_supply_that_did_not_move_fails(tmp_path, capsys):
    sheet = run(tmp_path)
    folder = tmp_path / "supply_sweep"
    for path in (folder / "spec").iterdir():
        for child in sorted(path.rglob("*"), reverse=True):
            child.unlink() if child.is_file() else child.rmdir()
    supply_sweep(folder, driven=1.2)
    assert write_sheet(tmp_path, sheet, "--only", "supply") == 1
    assert "gives the supply as 1.2 V, not 1.08 V" in capsys.readouterr().err


def test_garbled_supply_run_fails(tmp_path, capsys):
    sheet = run(tmp_path)
    path = tmp_path / "supply_sweep" / "spec" / "sparam" / "typical_vdd_1.15" / "sparam.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:100]) + "\n")
    assert write_sheet(tmp_path, sheet, "--only", "supply") == 1
    assert "typical_vdd_1.15/sparam.dat spans" in capsys.readouterr().err


def test_sweep_of_the_old_levels_fails(tmp_path, capsys):
    sheet = run(tmp_path)
    folder = tmp_path / "supply_sweep"
    old = folder / "spec" / "sparam" / "typical_vdd_1.15"
    old.rename(old.with_name("typical_vdd_1.14"))
    assert write_sheet(tmp_path, sheet, "--only", "supply") == 1
    assert "typical_vdd_1.15 is missing; make supply-sweep runs every supply" in capsys.readouterr().err
    assert ".. supply begin\n.. supply end" in sheet.read_text()


def test_supply_from_a_transient_operating_point_fails(tmp_path, capsys):
    sheet = run(tmp_path)
    folder = tmp_path / "supply_sweep"
    for child in sorted((folder / "spec").rglob("*"), reverse=True):
        child.unlink() if child.is_file() else child.rmdir()
    supply_sweep(folder, {1.15: 17.8}, log="fallback_run.log")
    supply_sweep(folder, {level: gain for level, gain in SUPPLY_GAIN.items() if level != 1.15})
    assert write_sheet(tmp_path, sheet, "--only", "supply") == 1
    error = capsys.readouterr().err
    assert "the operating point came from ngspice's transient fallback" in error
    assert "typical_vdd_1.15/run.log" in error


# ----------------------------------------------------------------------------
# Drive window
# ----------------------------------------------------------------------------

def window_figures(pout, pin):
    return {"pout_rating_dbm": pout, "pin_4dbm_dbm": pin, "window_db": -10.0 - pin}


@pytest.mark.parametrize("order", [("slow_hot seed 1", "slow_hot seed 5"), ("slow_hot seed 5", "slow_hot seed 1")])
def test_window_block_takes_the_least_window_in_either_order(order):
    figures = {"slow_hot seed 1": window_figures(5.1, -11.9), "slow_hot seed 5": window_figures(5.4, -11.5)}
    found = {"typical": window_figures(6.8, -13.6)} | {where: figures[where] for where in order}
    block = characteristics.window_block(found, -10.0)
    text = " ".join(block.split())
    assert "The least window is 1.50 dB (slow_hot seed 5)" in text
    assert "the least output is 5.10 dBm (slow_hot seed 1)" in text
    assert "from -11.50 dBm of available input up to the rating" in text
    assert "of at least 1 dB is met" in text


def test_window_block_names_a_missed_target():
    block = characteristics.window_block({"slow_hot": window_figures(4.3, -10.4)}, -10.0)
    assert "The least window is 0.40 dB (slow_hot)" in " ".join(block.split())
    assert "is missed" in block


def test_window_runs_without_their_figures_fail(tmp_path):
    folder = tmp_path / "spec" / "compress" / "typical"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("op1db_dbm = 7.1\n")
    with pytest.raises(characteristics.MeasurementError, match="pout_rating_dbm"):
        characteristics.window_runs(tmp_path)


def test_drive_window_block_is_written(tmp_path):
    sheet = run(tmp_path)
    assert write_sheet(tmp_path, sheet) == 0
    text = " ".join(block_lines(sheet.read_text(), "drive window").split())
    assert "The least window is 1.30 dB (slow_hot seed 4)" in text
    assert "the least output is 4.70 dBm (slow_hot seed 1)" in text
    assert f"At the rating of {stated(LIMITS):.1f} dBm" in text
    assert "slow_hot seed 8" in text and "fast_cold" in text

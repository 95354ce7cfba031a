# ============================================================================
# test_characteristics.py  --  datasheet tables from a synthetic run
# ============================================================================

import json

import numpy as np
import pytest

from clevra import characteristics
from clevra.plots import CORNERS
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
.. overvoltage begin
.. overvoltage end
.. reference interface begin
.. reference interface end
.. project rows begin
.. project rows end
"""

# Compress staircase of every corner: 1-dB input at offset 0, the drive to 10 dB past it
OFFSETS = np.array([-8, -4, -2, -1, 0, 1, 2, 4, 7, 10])
GAINS   = [12.0, 12.0, 11.8, 11.5, 11.0, 10.0, 9.0, 8.0, 7.0, 6.0]
PIN_1DB = dbm_available(0.3)

# Each corner's first collector at 1.6 V: stage, dB past the 1-dB input, or None
LIMITS = {"typical": (3, 4.0), "slow_hot": None, "slow_cold": None, "fast_hot": (3, 2.5), "fast_cold": (2, 1.5)}


def compress_log(corner, limit):
    lines = [f"ilc1_1db_ma = {4 + CORNERS.index(corner)}", "ilc2_1db_ma = 8.25", "ilc3_1db_ma = 4.1e+01",
             "op1db_dbm = 7.1", f"pin1db_dbm = {PIN_1DB:.6g}", f"pin_top_dbm = {PIN_1DB + 10:.6g}"]
    if limit is None:
        lines += ["vce_limit_found = 0", "top_past_db = 10"]
    else:
        stage, past = limit
        lines += ["vce_limit_found = 1", f"pin_vce_limit_dbm = {PIN_1DB + past:.6g}",
                  f"vce_limit_stage = {stage}", f"vce_limit_past_db = {past}"]
    return "\n".join(lines) + "\n"


def stated(limits):
    """The fake run's least crossing less 0.1 dB, rounded down to 0.1 dB."""
    crossing = min(PIN_1DB + (limit[1] if limit else 10) for limit in limits.values())
    return np.floor(round((crossing - 0.1) * 10, 6)) / 10


def enable_runs(limits, peaks=(1.55, 1.59)):
    """Enable bench figures at the fast corners, driven at the stated rating."""
    return {corner: (stated(limits), peak, 2) for corner, peak in zip(("fast_hot", "fast_cold"), peaks)}


# Each corner's worst pin ratio with the fixture's and the small sources
MIRROR = {"typical": (1.12, 1.12), "slow_hot": (1.15, 1.17), "slow_cold": (1.15, 1.11),
          "fast_hot": (1.12, 1.14), "fast_cold": (1.18, 1.11)}


def run(root, values=None, skip_fit=None, limits=LIMITS, chokes=None, enable=None, mirror=None, overvoltage=None):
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
        compress = spec / "compress" / corner
        compress.mkdir(parents=True)
        (compress / "post.log").write_text(compress_log(corner, limits[corner]))
        scale = (chokes or {}).get(corner, 1.0)
        sweep(compress, levels(0.3, OFFSETS), stepped_gain(GAINS), chokes=scale)
    for corner in CORNERS:
        folder = spec / "mirror" / corner
        folder.mkdir(parents=True)
        ratios = (mirror or MIRROR)[corner]
        (folder / "post.log").write_text(f"fixture_peak_ratio = {ratios[0]}\nsmall_peak_ratio = {ratios[1]}\n")
    for bench, wake in (("wakeup", 15.7), ("wakeup_gated", 22.0)):
        folder = spec / bench / "slow_cold"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "post.log").write_text(f"t_wake_ns = {wake}\n")
    folder = spec / "overvoltage" / "fast_hot"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("".join(f"iref{pin}_at_vcc_na = {300 + pin}\niref{pin}_over_vcc_v = {over}\n"
                                             for pin, over in zip((1, 2, 3), overvoltage or (0.046, 0.047, 0.022))))
    for corner, (drive, peak, stage) in (enable or enable_runs(limits)).items():
        folder = spec / "enable" / corner
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"pin_dbm = {drive:.6g}\nenable_peak_v = {peak}\nenable_peak_stage = {stage}\n")
    sheet = root / "datasheet.rst"
    sheet.write_text(SHEET)
    return sheet


def test_blocks_are_written(tmp_path):
    sheet = run(tmp_path)
    assert characteristics.main([str(tmp_path), str(sheet), "--run", "test run"]) == 0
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
    model, pin, coils, _ = [line.split() for line in text.splitlines() if line.startswith("fast_cold ")]
    assert model[1] == pin[1] == "5.00"
    assert coils[1:] == ["7.00", "8.00", "7.50", "8.25", "27.00", "41.00"]


def test_missing_row_fails(tmp_path):
    sheet = run(tmp_path, values=["row,where,value,unit,netlist", "s21_27g,typical,16,dB,schematic"])
    assert characteristics.main([str(tmp_path), str(sheet)]) == 1
    assert "stale line" in sheet.read_text()


def test_garbled_values_fail(tmp_path, capsys):
    sheet = run(tmp_path, values=["row,where,value,unit,netlist", "s21_27g,typical,sixteen,dB,schematic"])
    assert characteristics.main([str(tmp_path), str(sheet)]) == 1
    assert "line 2" in capsys.readouterr().err


def test_missing_fit_fails(tmp_path, capsys):
    sheet = run(tmp_path, skip_fit="slow_cold")
    assert characteristics.main([str(tmp_path), str(sheet)]) == 1
    assert "slow_cold" in capsys.readouterr().err


def test_missing_marker_fails(tmp_path, capsys):
    sheet = run(tmp_path)
    sheet.write_text(SHEET.replace(".. model end\n", ""))
    assert characteristics.main([str(tmp_path), str(sheet)]) == 1
    assert "model end" in capsys.readouterr().err


def test_sample_at_no_corner_fails(tmp_path, capsys):
    sheet = run(tmp_path)
    values = tmp_path / "spec" / "values.csv"
    values.write_text(values.read_text().replace("op1db_mismatch,slow_hot sample 2", "op1db_mismatch,lukewarm sample 2"))
    assert characteristics.main([str(tmp_path), str(sheet)]) == 1
    assert "lukewarm" in capsys.readouterr().err


def test_missing_current_fails(tmp_path, capsys):
    sheet = run(tmp_path)
    (tmp_path / "spec" / "sparam" / "fast_hot" / "run.log").write_text("ic1_ma = 3\n")
    assert characteristics.main([str(tmp_path), str(sheet)]) == 1
    assert "ic2_ma" in capsys.readouterr().err


def test_missing_driven_current_fails(tmp_path, capsys):
    sheet = run(tmp_path)
    (tmp_path / "spec" / "compress" / "slow_hot" / "post.log").write_text("ilc1_1db_ma = 4\nilc3_1db_ma = 41\n")
    assert characteristics.main([str(tmp_path), str(sheet)]) == 1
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
    """The rating block's text on one line, and its table rows by corner."""
    lines = text.split(".. input rating begin")[1].split(".. input rating end")[0]
    rows = {line.split()[0]: line.split() for line in lines.splitlines() if line.split()}
    return " ".join(lines.split()), rows


def test_rating_is_least_of_corners(tmp_path):
    sheet = run(tmp_path)
    assert characteristics.main([str(tmp_path), str(sheet), "--run", "test run"]) == 0
    block, rows = rating_lines(sheet.read_text())

    assert f"The crossing is {PIN_1DB + 1.5:.2f} dBm of available power, set by collector C2 at fast_cold." in block
    assert "1.50 dB above the 1-dB input of fast_hot and 1.50 dB above the 1-dB input of fast_cold" in block
    assert "is not met" in block
    assert rows["fast_cold"][2:5] == ["C2", f"{PIN_1DB + 1.5:.2f}", "1.50"]
    assert rows["slow_hot"][2:5] == ["none", "above", f"{PIN_1DB + 10:.2f}"]

    # Choke currents at the rating, half way in dB from the +1 dB step to the +2 dB step
    expected = [choke_at(1.5, 4.5, 1.0), choke_at(1.5, 9.0, 3.0), choke_at(1.5, 27.0, 12.0)]
    assert [float(cell) for cell in rows["typical"][-3:]] == pytest.approx(expected, abs=0.006)


@pytest.mark.parametrize("hot, cold, setter", [((3, 2.5), (2, 2.25), "fast_cold"), ((3, 2.25), (2, 2.5), "fast_hot")])
def test_rating_corner_in_both_orders(tmp_path, hot, cold, setter):
    limits = dict(LIMITS, fast_hot=hot, fast_cold=cold)
    sheet = run(tmp_path, limits=limits)
    assert characteristics.main([str(tmp_path), str(sheet)]) == 0
    block, _ = rating_lines(sheet.read_text())
    stage = limits[setter][0]
    assert f"The crossing is {PIN_1DB + 2.25:.2f} dBm of available power, set by collector C{stage} at {setter}." in block
    assert "is met" in block


@pytest.mark.parametrize("scales", [{"fast_hot": 1.2, "fast_cold": 1.1}, {"fast_hot": 1.1, "fast_cold": 1.2}])
def test_largest_current_in_both_orders(tmp_path, scales):
    sheet = run(tmp_path, chokes=scales)
    assert characteristics.main([str(tmp_path), str(sheet)]) == 0
    _, rows = rating_lines(sheet.read_text())
    assert float(rows["largest"][-1]) == pytest.approx(1.2 * choke_at(1.5, 27.0, 12.0), abs=0.006)


def test_no_collector_at_limit_gives_lower_bound(tmp_path):
    sheet = run(tmp_path, limits=dict.fromkeys(CORNERS))
    assert characteristics.main([str(tmp_path), str(sheet)]) == 0
    block, _ = rating_lines(sheet.read_text())
    assert f"the crossing lies above {PIN_1DB + 10:.2f} dBm" in block
    assert "is met" in block


def test_garbled_limit_flag_fails(tmp_path, capsys):
    sheet = run(tmp_path)
    log = tmp_path / "spec" / "compress" / "fast_hot" / "post.log"
    log.write_text(log.read_text().replace("vce_limit_found = 1", "vce_limit_found = 2"))
    assert characteristics.main([str(tmp_path), str(sheet)]) == 1
    assert "neither 0 nor 1" in capsys.readouterr().err


def test_limit_without_input_fails(tmp_path, capsys):
    sheet = run(tmp_path)
    log = tmp_path / "spec" / "compress" / "typical" / "post.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if "pin_vce_limit" not in line))
    assert characteristics.main([str(tmp_path), str(sheet)]) == 1
    assert "prints no pin_vce_limit_dbm" in capsys.readouterr().err


def test_missing_staircase_fails(tmp_path, capsys):
    sheet = run(tmp_path)
    (tmp_path / "spec" / "compress" / "slow_cold" / "compress.dat").unlink()
    assert characteristics.main([str(tmp_path), str(sheet)]) == 1
    assert "compress.dat is missing" in capsys.readouterr().err
    assert ".. input rating begin\n.. input rating end" in sheet.read_text()


def test_only_block_is_rewritten(tmp_path):
    sheet = run(tmp_path)
    (tmp_path / "spec" / "model" / "typical" / "fit.json").unlink()
    assert characteristics.main([str(tmp_path), str(sheet), "--only", "input rating"]) == 0
    text = sheet.read_text()
    assert "stale line" in text and "The crossing is" in text


def test_unknown_block_fails(tmp_path, capsys):
    sheet = run(tmp_path)
    assert characteristics.main([str(tmp_path), str(sheet), "--only", "input ratings"]) == 1
    assert "no block input ratings" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Stated rating and the enable bench
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("crossing, expected", [(-9.31, -9.5), (-9.39, -9.5), (-9.41, -9.6), (-9.3, -9.4),
                                                (-6.0, -6.1), (2.05, 1.9)])
def test_stated_rating_rounds_down(crossing, expected):
    assert characteristics.stated_rating(crossing) == pytest.approx(expected, abs=1e-9)


def test_stated_rating_and_enable_peak_are_written(tmp_path):
    sheet = run(tmp_path)
    assert characteristics.main([str(tmp_path), str(sheet)]) == 0
    block, _ = rating_lines(sheet.read_text())
    assert f"states the rating as {stated(LIMITS):.1f} dBm" in block
    assert "within 1.5900 V across the enable, at most on C2 at fast_cold" in block


@pytest.mark.parametrize("peaks, corner", [((1.59, 1.55), "fast_hot"), ((1.55, 1.59), "fast_cold")])
def test_enable_peak_in_both_orders(tmp_path, peaks, corner):
    sheet = run(tmp_path, enable=enable_runs(LIMITS, peaks))
    assert characteristics.main([str(tmp_path), str(sheet)]) == 0
    block, _ = rating_lines(sheet.read_text())
    assert f"within 1.5900 V across the enable, at most on C2 at {corner}" in block


def test_enable_bench_off_the_rating_fails(tmp_path, capsys):
    runs = enable_runs(LIMITS)
    runs["fast_cold"] = (stated(LIMITS) + 0.1, 1.59, 2)
    sheet = run(tmp_path, enable=runs)
    assert characteristics.main([str(tmp_path), str(sheet)]) == 1
    assert "enable bench at fast_cold was driven at" in capsys.readouterr().err


def test_missing_enable_run_fails(tmp_path, capsys):
    sheet = run(tmp_path)
    (tmp_path / "spec" / "enable" / "fast_hot" / "post.log").unlink()
    assert characteristics.main([str(tmp_path), str(sheet)]) == 1
    assert "enable" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Reference pins
# ----------------------------------------------------------------------------

def block_lines(text, name):
    return text.split(f".. {name} begin")[1].split(f".. {name} end")[0]


@pytest.mark.parametrize("over, pin", [((0.046, 0.047, 0.022), 3), ((0.021, 0.047, 0.03), 1)])
def test_overvoltage_names_the_least_pin(tmp_path, over, pin):
    sheet = run(tmp_path, overvoltage=over)
    assert characteristics.main([str(tmp_path), str(sheet), "--only", "overvoltage"]) == 0
    text = " ".join(block_lines(sheet.read_text(), "overvoltage").split())
    assert f"The least is {min(over):.3f} V, on IREF{pin}, so the rating is VCC + 0.02 V" in text
    assert "IREF2 302 0.047" in text


def test_overvoltage_below_the_rating_fails(tmp_path, capsys):
    sheet = run(tmp_path, overvoltage=(0.046, 0.015, 0.022))
    assert characteristics.main([str(tmp_path), str(sheet), "--only", "overvoltage"]) == 1
    assert "IREF2 takes 1 uA at 0.015 V above VCC" in capsys.readouterr().err


@pytest.mark.parametrize("hot, cold", [((1.17, 1.19), (1.13, 1.10)), ((1.13, 1.10), (1.17, 1.19))])
def test_interface_gives_each_source_its_worst(tmp_path, hot, cold):
    sheet = run(tmp_path, mirror=dict(MIRROR, fast_hot=hot, fast_cold=cold))
    assert characteristics.main([str(tmp_path), str(sheet), "--only", "reference interface"]) == 0
    text = " ".join(block_lines(sheet.read_text(), "reference interface").split())
    assert "at most 1.170 (fixture) and 1.190 (small)" in text
    assert "wake-up 15.7 ns running and 22.0 ns gated, at slow_cold" in text
    assert "0.67 to 1.35 pF on IREF1" in text and "1.34 to 2.69 pF on IREF3" in text


def test_interface_gives_the_least_headroom(tmp_path):
    sheet = run(tmp_path)
    lines = (tmp_path / "spec" / "values.csv").read_text().splitlines()
    lines = [line.replace("iref_headroom,slow_cold,12", "iref_headroom,slow_cold,0.159") for line in lines]
    (tmp_path / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    assert characteristics.main([str(tmp_path), str(sheet), "--only", "reference interface"]) == 0
    text = " ".join(block_lines(sheet.read_text(), "reference interface").split())
    assert "the pin sits 0.159 V below VCC at least, at slow_cold" in text


def test_missing_gated_wake_up_fails(tmp_path, capsys):
    sheet = run(tmp_path)
    (tmp_path / "spec" / "wakeup_gated" / "slow_cold" / "post.log").unlink()
    assert characteristics.main([str(tmp_path), str(sheet), "--only", "reference interface"]) == 1
    assert "wakeup_gated" in capsys.readouterr().err

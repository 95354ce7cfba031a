# ============================================================================
# test_characteristics.py  --  datasheet tables from a synthetic run
# ============================================================================

import json

import pytest

from clevra import characteristics
from clevra.plots import CORNERS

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
"""


def run(root, values=None, skip_fit=None):
    spec = root / "spec"
    spec.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    for row in characteristics.read_limits():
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
        (compress / "post.log").write_text(f"ilc1_1db_ma = {4 + index}\nilc2_1db_ma = 8.25\n"
                                          f"ilc3_1db_ma = 4.1e+01\nop1db_dbm = 7.1\n")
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

    # A row at fewer corners leaves the others empty
    line = next(line for line in text.splitlines() if line.startswith("quiescent "))
    assert "10" in line and "11" not in line

    # Model, pin and coil rows of the last corner
    model, pin, coils = [line.split() for line in text.splitlines() if line.startswith("fast_cold")]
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

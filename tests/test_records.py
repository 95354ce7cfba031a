# ============================================================================
# test_records.py  --  model records of a known parameter set
# ============================================================================

import json

import numpy as np
import pytest

from clevra import model, records

GAIN, VSAT, SMOOTH = 6.0, 0.8, 1.5
PARAMETERS = {"gain": GAIN, "vsat": VSAT, "smooth": SMOOTH, "tau": 2e-9, "cpd": 4e-12, "iq": 35e-3}


def header(folder):
    kit = model.kit_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    path = folder / "header.spice"
    path.write_text(f".lib {kit / 'cornerMOSlv.lib'} mos_tt\n.option method=gear reltol=1e-4\n.temp 27\n.param vdd=1.2\n")
    return path


def test_staircase_holds_each_level():
    text, stop = records.staircase([-20.0, -10.0])
    values = [float(word) for word in text.split()]
    assert stop == pytest.approx(2 * records.STEP_TIME)
    assert values[1] == pytest.approx(np.sqrt(8 * 50 * 1e-5))
    assert values[-1] == pytest.approx(np.sqrt(8 * 50 * 1e-4))


def test_sweep_gives_the_model_curve(tmp_path):
    # 1-dB input of the Rapp curve, from its describing function
    levels = np.linspace(-30, 0, 3001)
    drive = np.sqrt(8 * 50 * 10 ** (levels / 10) * 1e-3) / 2
    gain = model.db20(model.describing(drive, GAIN, VSAT, SMOOTH) / drive)
    pin1db = levels[np.argmax(gain[0] - gain >= 1)]

    rows = records.sweep(tmp_path / "sweep", header(tmp_path), PARAMETERS, pin1db)
    assert rows[0, 0] == pytest.approx(pin1db - records.BELOW, abs=0.01)
    assert rows[-1, 0] == pytest.approx(pin1db + records.BEYOND, abs=0.01)
    assert rows[0, 2] == pytest.approx(model.db20(GAIN), abs=0.02)
    assert np.interp(pin1db, rows[:, 0], rows[0, 2] - rows[:, 2]) == pytest.approx(1.0, abs=0.05)
    assert np.abs(rows[:, 3] - rows[0, 3]).max() < 0.1


def test_missing_fit_fails(tmp_path, capsys):
    (tmp_path / "spec" / "model" / "typical").mkdir(parents=True)
    assert records.main([str(tmp_path), str(tmp_path / "out")]) == 1
    assert "fit.json is missing" in capsys.readouterr().err


def test_garbled_fit_fails(tmp_path, capsys):
    folder = tmp_path / "spec" / "model" / "typical"
    folder.mkdir(parents=True)
    (folder / "fit.json").write_text(json.dumps({"parameters": PARAMETERS})[:-5])
    assert records.main([str(tmp_path), str(tmp_path / "out")]) == 1
    assert "cannot be read" in capsys.readouterr().err

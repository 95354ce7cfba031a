# ============================================================================
# test_records.py  --  model records of a known parameter set
# ============================================================================

import json

import numpy as np
import pytest

from clevra import model, records
from clevra.waveform import MeasurementError, read_table
from conftest import PERIOD, asserted_until, jittered_time, pulse, tone, write_table

GAIN, VSAT, SMOOTH = 6.0, 0.8, 1.5
TAU    = 2e-9  # s
ENABLE = 1e-9  # s, pdin falls in the wake deck
PARAMETERS = {"gain": GAIN, "vsat": VSAT, "smooth": SMOOTH, "tau": TAU, "cpd": 4e-12, "iq": 35e-3}


def header(folder):
    kit = model.kit_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    path = folder / "header.spice"
    # The tile also holds clevra_pc's netlist, whose devices ngspice resolves though it is not chosen.
    libraries = "".join(f".lib {kit / name} {section}\n" for name, section in
                        (("cornerMOSlv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ"),
                         ("cornerHBT.lib", "hbt_typ")))
    path.write_text(libraries + ".option method=gear reltol=1e-4\n.temp 27\n.param vdd=1.2\n")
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


def wake_run(monkeypatch, tmp_path, command):
    """records.wake on a first-order envelope from the enable, in place of the model run."""
    def run_deck(folder, text):
        folder.mkdir(parents=True, exist_ok=True)
        time = jittered_time(ENABLE + records.AFTER)
        source = tone(time, records.TONE)
        rising = 1 - np.exp(-np.clip(time - ENABLE, 0, None) / TAU)
        write_table(folder / "run.dat", {"time": time, "cmd": command(time), "src": source,
                                         "out": GAIN * rising * source / 2})
        return read_table(folder / "run.dat")

    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(records, "run_deck", run_deck)
    return records.wake(tmp_path / "wake", tmp_path / "header.spice", PARAMETERS)


def test_wake_record_follows_the_envelope(monkeypatch, tmp_path):
    envelope = wake_run(monkeypatch, tmp_path, lambda time: asserted_until(time, ENABLE))
    moments, gain = envelope[:, 0] * 1e-9, envelope[:, 1]
    assert moments[0] == pytest.approx(PERIOD / 2, abs=2e-12)
    assert np.interp(TAU, moments, gain) == pytest.approx(20 * np.log10(1 - 1 / np.e), abs=0.05)
    assert gain[-1] == pytest.approx(0, abs=1e-3)


def test_wake_record_that_does_not_start_powered_down_fails(monkeypatch, tmp_path):
    with pytest.raises(MeasurementError, match="the PD command is not asserted at the start of the record"):
        wake_run(monkeypatch, tmp_path, lambda time: pulse(time, 0.5e-9, ENABLE))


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

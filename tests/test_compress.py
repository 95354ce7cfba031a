# ============================================================================
# test_compress.py  --  compression point on known compressors
# ============================================================================

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import brentq

from clevra import compress
from clevra.waveform import MeasurementError, main
from conftest import FREQUENCY, jittered_time, write_table

STEP    = 0.6e-9                # s, 16 cycles a step
OFFSETS = np.array([-8, -6, -4, -3, -2, -1.5, -1, -0.5, 0, 0.5, 1, 1.5])    # dB from the 1-dB input
RAMP    = 20e-12                # s between steps
RATIO   = 10 ** (-1 / 20)       # 1 dB down, as a voltage ratio


def levels(amplitude_1db, offsets=OFFSETS):
    return amplitude_1db * 10 ** (offsets / 20)


def sweep(folder, amplitudes, amplifier, supply=(0.04, 0.01)):
    """Stepped drive through amplifier(vin, step), with vin = src / 2 for a matched input."""
    amplitudes = np.asarray(amplitudes)
    time = jittered_time(len(amplitudes) * STEP)
    step = np.minimum((time // STEP).astype(int), len(amplitudes) - 1)
    previous = amplitudes[np.maximum(step - 1, 0)]
    fraction = np.clip((time - step * STEP) / RAMP, 0, 1)
    envelope = previous + fraction * (amplitudes[step] - previous)
    phase = 2 * np.pi * FREQUENCY * time

    source = envelope * np.sin(phase)
    output = amplifier(source / 2, step)
    relative = (envelope / amplitudes.max()) ** 2
    columns = {
        "time":   time,
        "src":    source,
        "out":    output,
        "vce":    1.2 - 0.5 * output,
        "vce1":   1.1 + 0.3 * source,
        "vce2":   1.25 - 0.6 * envelope * np.cos(phase),
        "c1":     1.2 + 0.2 * envelope * np.cos(phase) + 0.05 * envelope * np.sin(2 * phase),
        "c2":     1.2 - 0.8 * source,
        "icunit": 0.75e-3 - 4e-3 * output,
        "lc1":    4.5e-3 + 1e-3 * relative + 2e-3 * np.sin(phase),
        "lc2":    9e-3 + 3e-3 * relative,
        "lc3":    27e-3 + 12e-3 * relative + 5e-3 * np.sin(2 * phase),
        "vcc":    np.full(len(time), 1.2),
        "isup":   supply[0] + supply[1] * relative + 5e-3 * np.sin(2 * phase),
    }
    write_table(folder / "compress.dat", columns)
    return folder


def dbm_available(amplitude):
    return 10 * np.log10(amplitude ** 2 / 400 * 1e3)


# ----------------------------------------------------------------------------
# Cubic compressor, closed form
# ----------------------------------------------------------------------------

LINEAR = 4.0
INPUT_1DB = 0.15                # V at the amplifier input, 0.3 V of src


def cubic_coefficient():
    """k in a fundamental gain of LINEAR (1 - k V^2), 1 dB below the gain of the lowest step at INPUT_1DB."""
    lowest = INPUT_1DB * 10 ** (OFFSETS[0] / 20)
    return (1 - RATIO) / (INPUT_1DB ** 2 - RATIO * lowest ** 2)


def cubic(vin, step):
    cube = 4 * LINEAR * cubic_coefficient() / 3
    return LINEAR * vin - cube * vin ** 3


def test_cubic_compressor(tmp_path):
    figures = compress.measure(sweep(tmp_path, levels(2 * INPUT_1DB), cubic))
    k = cubic_coefficient()
    lowest = INPUT_1DB * 10 ** (OFFSETS[0] / 20)
    gain_ss = 20 * np.log10(LINEAR * (1 - k * lowest ** 2))
    pin = dbm_available(2 * INPUT_1DB)
    peak = LINEAR * INPUT_1DB - 4 * LINEAR * k / 3 * INPUT_1DB ** 3

    assert figures["pin1db_dbm"] == pytest.approx(pin, abs=1e-3)
    assert figures["pin1db_dbm"] == pytest.approx(-6.478, abs=1e-3)
    assert figures["gain_ss_db"] == pytest.approx(gain_ss, abs=1e-3)
    assert figures["op1db_dbm"] == pytest.approx(pin + gain_ss - 1, abs=1e-3)
    assert figures["vce_peak_v"] == pytest.approx(1.2 + 0.5 * peak, abs=1e-4)
    assert figures["c1_amp_v"] == pytest.approx(0.2 * 0.3, rel=1e-4)
    assert figures["c2_amp_v"] == pytest.approx(0.8 * 0.3, rel=1e-4)
    assert figures["icunit_peak_ma"] == pytest.approx(0.75 + 4 * peak, abs=1e-3)

    # Driver collectors, one swinging up and one down, each against its own emitter
    assert figures["vce1_peak_v"] == pytest.approx(1.1 + 0.3 * 0.3, abs=1e-4)
    assert figures["vce2_peak_v"] == pytest.approx(1.25 + 0.6 * 0.3, abs=1e-4)

    # Choke DC at the step of the 1-dB input, with the ripple averaged out
    relative = (2 * INPUT_1DB / levels(2 * INPUT_1DB).max()) ** 2
    assert figures["ilc1_1db_ma"] == pytest.approx(4.5 + 1 * relative, abs=1e-3)
    assert figures["ilc2_1db_ma"] == pytest.approx(9 + 3 * relative, abs=1e-3)
    assert figures["ilc3_1db_ma"] == pytest.approx(27 + 12 * relative, abs=1e-3)

    # Supply power at the step of the 1-dB input
    pout = 10 ** ((pin + gain_ss - 1) / 10) / 1e3
    supply = 1.2 * (0.04 + 0.01 * (2 * INPUT_1DB / levels(2 * INPUT_1DB).max()) ** 2)
    assert figures["pae_pct"] == pytest.approx(100 * (pout - 10 ** (pin / 10) / 1e3) / supply, rel=1e-4)


# ----------------------------------------------------------------------------
# tanh compressor, fundamental by quadrature
# ----------------------------------------------------------------------------

def tanh_fundamental(amplitude, saturation):
    integral, _ = quad(lambda theta: np.tanh(amplitude * np.sin(theta) / saturation) * np.sin(theta), 0, np.pi)
    return 2 / np.pi * saturation * integral


def test_tanh_compressor_from_0_3_volt(tmp_path):
    lowest = INPUT_1DB * 10 ** (OFFSETS[0] / 20)

    def compression(saturation):
        top = tanh_fundamental(INPUT_1DB, saturation) / INPUT_1DB
        return top / (tanh_fundamental(lowest, saturation) / lowest) - RATIO

    saturation = brentq(compression, 0.01, 1.0)
    gain_ss = 20 * np.log10(LINEAR * tanh_fundamental(lowest, saturation) / lowest)
    def amplifier(vin, step):
        return LINEAR * saturation * np.tanh(vin / saturation)

    figures = compress.measure(sweep(tmp_path, levels(2 * INPUT_1DB), amplifier))

    assert figures["pin1db_dbm"] == pytest.approx(dbm_available(0.3), abs=1e-3)
    assert figures["gain_ss_db"] == pytest.approx(gain_ss, abs=1e-3)
    assert figures["op1db_dbm"] == pytest.approx(dbm_available(0.3) + gain_ss - 1, abs=1e-3)
    assert figures["vce_peak_v"] == pytest.approx(1.2 + 0.5 * amplifier(INPUT_1DB, 0), abs=1e-4)


# ----------------------------------------------------------------------------
# Interpolation between steps, on gains set step by step
# ----------------------------------------------------------------------------

def stepped_gain(gains_db):
    gains = 10 ** (np.asarray(gains_db) / 20)
    return lambda vin, step: gains[step] * vin


def test_point_between_steps_and_first_crossing(tmp_path):
    offsets = np.array([-8, -6, -4, -3, -2, -1, 0, 1, 2])
    gains = [12.0, 12.0, 11.9, 11.8, 11.2, 10.6, 11.5, 10.0, 9.0]
    amplitudes = levels(0.3, offsets)
    figures = compress.measure(sweep(tmp_path, amplitudes, stepped_gain(gains)))

    # Compression 0.8 dB at -2 dB, 1.4 dB at -1 dB, so the point lies a third of the way
    pin = dbm_available(0.3) - 2 + 1 / 3
    assert figures["pin1db_dbm"] == pytest.approx(pin, abs=1e-4)
    assert figures["gain_ss_db"] == pytest.approx(12.0, abs=1e-4)
    assert figures["op1db_dbm"] == pytest.approx(pin + 11.0, abs=1e-4)

    # Peak 1.2 + 0.5 * gain * amplitude / 2 at each step, a third of the way from one to the next
    def vce(index):
        return 1.2 + 0.25 * 10 ** (gains[index] / 20) * amplitudes[index]

    assert figures["vce_peak_v"] == pytest.approx(vce(4) + (vce(5) - vce(4)) / 3, abs=1e-5)

    # Stage 2's choke, 9 mA plus 3 mA times the relative drive power
    def choke(index):
        return 9 + 3 * (amplitudes[index] / amplitudes.max()) ** 2

    assert figures["ilc2_1db_ma"] == pytest.approx(choke(4) + (choke(5) - choke(4)) / 3, abs=1e-4)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_linear_amplifier_has_no_point(tmp_path):
    with pytest.raises(MeasurementError, match="no 1-dB point"):
        compress.measure(sweep(tmp_path, levels(0.3), stepped_gain(np.full(len(OFFSETS), 12.0))))


def test_falling_drive_fails(tmp_path):
    with pytest.raises(MeasurementError, match="does not rise"):
        compress.measure(sweep(tmp_path, levels(0.3)[::-1], cubic))


def test_single_step_fails(tmp_path):
    with pytest.raises(MeasurementError, match="too few"):
        compress.measure(sweep(tmp_path, [0.3], cubic))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        compress.measure(tmp_path)


def test_garbled_line_fails(tmp_path):
    sweep(tmp_path, levels(0.3, OFFSETS[:4]), cubic)
    lines = (tmp_path / "compress.dat").read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    (tmp_path / "compress.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="line 501"):
        compress.measure(tmp_path)


def test_short_record_fails(tmp_path):
    sweep(tmp_path, levels(0.3, OFFSETS[:4]), cubic)
    lines = (tmp_path / "compress.dat").read_text().splitlines()
    (tmp_path / "compress.dat").write_text("\n".join(lines[:2]) + "\n")
    with pytest.raises(MeasurementError):
        compress.measure(tmp_path)


def test_missing_vector_fails(tmp_path, capsys):
    sweep(tmp_path, levels(0.3, OFFSETS[:4]), cubic)
    lines = (tmp_path / "compress.dat").read_text().splitlines()
    lines[0] = lines[0].replace("isup", "iout")
    (tmp_path / "compress.dat").write_text("\n".join(lines) + "\n")
    assert main(compress.measure, "clevra.compress", [str(tmp_path)]) == 1
    assert "no vector isup" in capsys.readouterr().err

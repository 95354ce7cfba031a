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
OFFSETS = np.array([-8, -6, -4, -3, -2, -1.5, -1, -0.5, 0, 0.5, 1, 1.5, 4, 7, 10])   # dB from the 1-dB input
RAMP    = 20e-12                # s between steps
RATIO   = 10 ** (-1 / 20)       # 1 dB down, as a voltage ratio


def levels(amplitude_1db, offsets=OFFSETS):
    return amplitude_1db * 10 ** (offsets / 20)


def sweep(folder, amplitudes, amplifier, supply=(0.04, 0.01), swings=None, chokes=1.0, combined=0, rating=None):
    """Stepped drive through amplifier(vin, step), with vin = src / 2 for a matched input. swings
    replaces a collector by 1.2 V plus a tone of the given amplitude at each step, and chokes
    scales the chokes' currents. combined = 1 adds clevra_pc's array B, a copy of array A. The run
    prints the input rating (dBm), by default the third step's input or the last."""
    amplitudes = np.asarray(amplitudes)
    rating = dbm_available(amplitudes[min(2, len(amplitudes) - 1)]) if rating is None else rating
    time = jittered_time(len(amplitudes) * STEP)
    step = np.minimum((time // STEP).astype(int), len(amplitudes) - 1)
    previous = np.maximum(step - 1, 0)
    fraction = np.clip((time - step * STEP) / RAMP, 0, 1)

    def ramped(levels):
        levels = np.asarray(levels)
        return levels[previous] + fraction * (levels[step] - levels[previous])

    envelope = ramped(amplitudes)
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
    if combined:
        columns |= {"vceb": columns["vce"], "c3": columns["vce"], "c3b": columns["vce"], "lc3b": columns["lc3"]}
    for choke in compress.CHOKES_PC if combined else compress.CHOKES:
        columns[choke] = chokes * columns[choke]
    for name, swing in (swings or {}).items():
        columns[name] = 1.2 + ramped(swing) * np.sin(phase + 0.3)
    write_table(folder / "compress.dat", columns)
    (folder / "run.log").write_text(f"fixture_combined = {combined}\nrating_dbm = {rating:.6f}\n")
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
    offsets = np.array([-8, -6, -4, -3, -2, -1, 0, 1, 2, 10])
    gains = [12.0, 12.0, 11.9, 11.8, 11.2, 10.6, 11.5, 10.0, 9.0, 6.0]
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
# First collector at 1.6 V
# ----------------------------------------------------------------------------

LIMIT_OFFSETS = np.array([-8, -6, -4, -3, -2, -1, 0, 1, 2, 4, 6, 8, 10])
LIMIT_GAINS   = [12.0, 12.0, 11.9, 11.8, 11.7, 11.5, 10.5, 10.0, 9.0, 8.0, 7.0, 6.0, 5.0]


def limit_sweep(folder, swings, offsets=LIMIT_OFFSETS, gains=LIMIT_GAINS):
    """A sweep whose gain falls by 0.5 dB at offset -1 and 1.5 dB at 0, so its 1-dB input lies at -0.5."""
    amplitudes = levels(0.3, offsets)
    sweep(folder, amplitudes, stepped_gain(gains[:len(offsets)]), swings=swings)
    return compress.measure(folder), amplitudes


def swing(peaks):
    return np.asarray(peaks) - 1.2


QUIET = swing(np.full(len(LIMIT_OFFSETS), 1.3))


def test_output_collector_reaches_limit(tmp_path):
    # 1.50 V at +2 dB and 1.75 V at +4 dB: 1.6 V is 40 % of the way, at +2.8 dB
    peaks = swing([1.3, 1.31, 1.32, 1.33, 1.35, 1.38, 1.40, 1.44, 1.50, 1.75, 1.8, 1.85, 1.9])
    figures, amplitudes = limit_sweep(tmp_path, {"vce1": QUIET, "vce2": QUIET, "vce": peaks})
    pin_1db = dbm_available(0.3) - 0.5

    assert figures["pin1db_dbm"] == pytest.approx(pin_1db, abs=1e-4)
    assert figures["vce_limit_found"] == 1
    assert figures["vce_limit_stage"] == 3
    assert figures["pin_vce_limit_dbm"] == pytest.approx(pin_1db + 3.3, abs=1e-3)
    assert figures["vce_limit_past_db"] == pytest.approx(3.3, abs=1e-3)
    assert figures["pin_top_dbm"] == pytest.approx(pin_1db + 10.5, abs=1e-3)

    # Chokes at the same fraction of the way from the +2 dB step to the +4 dB step
    relative = (amplitudes / amplitudes.max()) ** 2
    for choke, rest, rise in (("lc1", 4.5, 1.0), ("lc2", 9.0, 3.0), ("lc3", 27.0, 12.0)):
        current = rest + rise * relative
        expected = current[8] + 0.4 * (current[9] - current[8])
        assert figures[f"i{choke}_limit_ma"] == pytest.approx(expected, abs=1e-3)

    # C3 rises by 250 mV over the 2 dB between the steps around its crossing
    assert figures["vce_limit_slope_mv_db"] == pytest.approx(125.0, abs=1e-2)


def test_supply_current_at_the_crossing_and_at_small_signal(tmp_path):
    # 1.6 V half way from the +2 dB step to the +4 dB step, with the supply at 30 mA plus 20 mA times
    # the relative drive power
    peaks = swing([1.3, 1.31, 1.32, 1.33, 1.35, 1.38, 1.40, 1.44, 1.50, 1.70, 1.8, 1.85, 1.9])
    amplitudes = levels(0.3, LIMIT_OFFSETS)
    sweep(tmp_path, amplitudes, stepped_gain(LIMIT_GAINS), supply=(0.03, 0.02),
          swings={"vce1": QUIET, "vce2": QUIET, "vce": peaks})
    figures = compress.measure(tmp_path)

    current = 30 + 20 * (amplitudes / amplitudes.max()) ** 2
    assert figures["isup_ss_ma"] == pytest.approx(current[0], abs=1e-3)
    assert figures["isup_limit_ma"] == pytest.approx(current[8] + 0.5 * (current[9] - current[8]), abs=1e-3)
    assert figures["vce_limit_slope_mv_db"] == pytest.approx(100.0, abs=1e-2)


@pytest.mark.parametrize("early, late", [("vce2", "vce"), ("vce", "vce2"), ("vce1", "vce2"), ("vce2", "vce1")])
def test_first_collector_within_one_interval(tmp_path, early, late):
    # Both cross between +1 and +2 dB, one 30 % and one 70 % of the way
    below = [1.3, 1.31, 1.32, 1.33, 1.35, 1.38, 1.40, 1.50]
    swings = {"vce1": QUIET, "vce2": QUIET, "vce": QUIET}
    swings[early] = swing(below + [1.6 + 0.7 / 0.3 * 0.1, 1.9, 1.9, 1.9, 1.9])
    swings[late] = swing(below + [1.6 + 0.3 / 0.7 * 0.1, 1.9, 1.9, 1.9, 1.9])
    figures, _ = limit_sweep(tmp_path, swings)

    stage = {"vce1": 1, "vce2": 2, "vce": 3}[early]
    assert figures["vce_limit_stage"] == stage
    assert figures["vce_limit_past_db"] == pytest.approx(1.8, abs=1e-3)

    # The slope is that of the first collector, from 1.50 V at +1 dB
    assert figures["vce_limit_slope_mv_db"] == pytest.approx(1e3 * (0.1 + 0.7 / 0.3 * 0.1), abs=1e-2)


def test_no_collector_reaches_limit(tmp_path, capsys):
    peaks = swing(np.linspace(1.3, 1.59, len(LIMIT_OFFSETS)))
    figures, _ = limit_sweep(tmp_path, {"vce1": QUIET, "vce2": peaks, "vce": peaks})
    assert figures["vce_limit_found"] == 0
    assert figures["top_past_db"] == pytest.approx(10.5, abs=1e-3)
    assert figures["pin_top_dbm"] == pytest.approx(dbm_available(0.3) + 10, abs=1e-3)
    assert "pin_vce_limit_dbm" not in figures and "ilc3_limit_ma" not in figures
    assert "vce_limit_slope_mv_db" not in figures and "isup_limit_ma" not in figures

    # Every figure printed as name = number
    assert main(compress.measure, "clevra.compress", [str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "vce_limit_found = 0" in lines
    assert all(len(line.split(" = ")) == 2 for line in lines)


def test_drive_short_of_overdrive_fails(tmp_path):
    offsets = LIMIT_OFFSETS[:10]
    with pytest.raises(MeasurementError, match="only 4.50 dB past"):
        limit_sweep(tmp_path, {"vce1": QUIET[:10], "vce2": QUIET[:10], "vce": QUIET[:10]}, offsets)


def test_collector_over_limit_at_lowest_step_fails(tmp_path):
    peaks = swing(np.full(len(LIMIT_OFFSETS), 1.62))
    with pytest.raises(MeasurementError, match="collector C2 peaks at 1.620 V"):
        limit_sweep(tmp_path, {"vce1": QUIET, "vce2": peaks, "vce": QUIET})


def test_garbled_collector_fails(tmp_path, capsys):
    limit_sweep(tmp_path, {"vce1": QUIET, "vce2": QUIET, "vce": QUIET})
    lines = (tmp_path / "compress.dat").read_text().splitlines()
    lines[0] = lines[0].replace("vce1", "vceX")
    (tmp_path / "compress.dat").write_text("\n".join(lines) + "\n")
    assert main(compress.measure, "clevra.compress", [str(tmp_path)]) == 1
    assert "no vector vce1" in capsys.readouterr().err


def test_slope_without_a_step_on_each_side_fails():
    steps = [{"pin_dbm": -10.0, "vce_peak": 1.61}, {"pin_dbm": -9.5, "vce_peak": 1.65}]
    with pytest.raises(MeasurementError, match="no step below and above"):
        compress.limit_slope(steps, "vce_peak")
    with pytest.raises(MeasurementError, match="no step below and above"):
        compress.limit_slope([dict(step, vce_peak=1.5) for step in steps], "vce_peak")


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


# ----------------------------------------------------------------------------
# Stage shares and clevra_pc's two arrays
# ----------------------------------------------------------------------------

def test_output_stage_takes_the_whole_decibel(tmp_path):
    # Both drivers' collectors follow the source, so the output stage alone compresses
    figures = compress.measure(sweep(tmp_path, levels(2 * INPUT_1DB), cubic))
    assert figures["share1_db"] == pytest.approx(0, abs=1e-3)
    assert figures["share2_db"] == pytest.approx(0, abs=1e-3)
    assert figures["share3_db"] == pytest.approx(1, abs=1e-3)


def test_second_driver_takes_the_whole_decibel(tmp_path):
    # C2 swings with the compressed output, so stage 2 compresses and the output stage does not
    amplitudes = levels(2 * INPUT_1DB)
    sweep(tmp_path, amplitudes, cubic)
    table = (tmp_path / "compress.dat").read_text().splitlines()
    names = table[0].split()
    rows = np.array([[float(value) for value in line.split()] for line in table[1:]])
    columns = dict(zip(names, rows.T))
    columns["c2"] = 1.2 + 0.5 * columns["out"]
    write_table(tmp_path / "compress.dat", columns)
    figures = compress.measure(tmp_path)
    assert figures["share2_db"] == pytest.approx(1, abs=1e-3)
    assert figures["share3_db"] == pytest.approx(0, abs=1e-3)


def combined_sweep(folder, offset_b=0.0, scale_b=1.0, swings=None):
    """A clevra_pc run whose array B peaks offset_b above array A and swings scale_b times as far."""
    amplitudes = levels(0.3, LIMIT_OFFSETS)
    sweep(folder, amplitudes, stepped_gain(LIMIT_GAINS), swings=swings, combined=1)
    table = (folder / "compress.dat").read_text().splitlines()
    rows = np.array([[float(value) for value in line.split()] for line in table[1:]])
    columns = dict(zip(table[0].split(), rows.T))
    columns["vceb"] = columns["vce"] + offset_b
    columns["c3b"] = 1.2 + scale_b * (columns["c3"] - 1.2)
    write_table(folder / "compress.dat", columns)
    return compress.measure(folder)


@pytest.mark.parametrize("offset_b", [0.02, -0.02])
def test_each_array_peak_and_the_worst(tmp_path, offset_b):
    figures = combined_sweep(tmp_path, offset_b=offset_b)
    assert figures["vce3b_peak_v"] - figures["vce3a_peak_v"] == pytest.approx(offset_b, abs=1e-6)
    assert figures["vce_peak_v"] == pytest.approx(max(figures["vce3a_peak_v"], figures["vce3b_peak_v"]), abs=1e-9)
    assert figures["array_balance_mv"] == pytest.approx(-1e3 * offset_b, abs=1e-3)


@pytest.mark.parametrize("scale_b, balance", [(0.5, 6.0206), (2.0, -6.0206)])
def test_array_balance_in_swing(tmp_path, scale_b, balance):
    assert combined_sweep(tmp_path, scale_b=scale_b)["array_balance_db"] == pytest.approx(balance, abs=1e-3)


def test_second_array_reaching_the_limit_first_is_stage_four(tmp_path):
    peaks = swing([1.3, 1.31, 1.32, 1.33, 1.35, 1.38, 1.40, 1.44, 1.50, 1.75, 1.8, 1.85, 1.9])
    figures = combined_sweep(tmp_path, offset_b=0.05, swings={"vce1": QUIET, "vce2": QUIET, "vce": peaks})
    assert figures["vce_limit_stage"] == 4
    assert figures["ilc3b_limit_ma"] > 27


def test_combined_run_without_its_second_array_fails(tmp_path):
    sweep(tmp_path, levels(2 * INPUT_1DB), cubic)
    (tmp_path / "run.log").write_text("fixture_combined = 1\n")
    with pytest.raises(MeasurementError, match="vceb"):
        compress.measure(tmp_path)


def test_run_without_its_macro_fails(tmp_path):
    sweep(tmp_path, levels(2 * INPUT_1DB), cubic)
    (tmp_path / "run.log").write_text("tran_end_ns = 16.5\n")
    with pytest.raises(MeasurementError, match="fixture_combined"):
        compress.measure(tmp_path)


# ----------------------------------------------------------------------------
# Drive window
# ----------------------------------------------------------------------------
# A linear amplifier of LINEAR into 50 ohm from a matched source has a power
# gain of 20 log LINEAR, 12.04 dB, so 4 dBm out needs -8.04 dBm in.

LINEAR_GAIN_DB = 20 * np.log10(LINEAR)
WINDOW_INPUTS  = np.arange(-14.0, -1.0, 1.0)   # dBm available


def available_amplitude(pin_dbm):
    return np.sqrt(400 * 10 ** (np.asarray(pin_dbm) / 10) / 1e3)


def linear(vin, step):
    return LINEAR * vin


def test_window_of_a_linear_amplifier(tmp_path):
    steps = compress.read_steps(sweep(tmp_path, available_amplitude(WINDOW_INPUTS), linear))
    found = compress.drive_window(steps, -7.3)
    assert found["pout_rating_dbm"] == pytest.approx(-7.3 + LINEAR_GAIN_DB, abs=0.01)
    assert found["pin_4dbm_dbm"] == pytest.approx(4.0 - LINEAR_GAIN_DB, abs=0.01)
    assert found["window_db"] == pytest.approx(-7.3 - 4.0 + LINEAR_GAIN_DB, abs=0.01)
    assert found["window_db"] == pytest.approx(0.74, abs=0.01)


def test_window_below_the_least_drive_is_negative(tmp_path):
    steps = compress.read_steps(sweep(tmp_path, available_amplitude(WINDOW_INPUTS), linear))
    found = compress.drive_window(steps, -9.5)
    assert found["window_db"] == pytest.approx(-9.5 + 8.04, abs=0.01)
    assert found["pout_rating_dbm"] < 4.0


def test_window_takes_the_first_input_that_reaches_the_output(tmp_path):
    # The gain dips after 4 dBm is first reached, so a later crossing must not be taken.
    def dipping(vin, step):
        return np.where(step == 7, 0.5, 1.0) * LINEAR * vin

    steps = compress.read_steps(sweep(tmp_path, available_amplitude(WINDOW_INPUTS), dipping))
    assert compress.first_input(steps) == pytest.approx(4.0 - LINEAR_GAIN_DB, abs=0.01)


def test_window_in_compress_figures(tmp_path):
    figures = compress.measure(sweep(tmp_path, levels(2 * INPUT_1DB), cubic, rating=-8.0))
    assert figures["window_db"] == pytest.approx(-8.0 - figures["pin_4dbm_dbm"], abs=1e-9)
    assert figures["pin_4dbm_dbm"] < figures["pin1db_dbm"]
    assert figures["pout_rating_dbm"] < 4.0 < figures["op1db_dbm"]


def test_output_short_of_four_dbm_fails(tmp_path):
    def weak(vin, step):
        return 0.5 * vin

    steps = compress.read_steps(sweep(tmp_path, available_amplitude(WINDOW_INPUTS), weak))
    with pytest.raises(MeasurementError, match="never 4 dBm"):
        compress.drive_window(steps, -10.0)


def test_output_at_four_dbm_at_the_lowest_step_fails(tmp_path):
    def strong(vin, step):
        return 40 * vin

    steps = compress.read_steps(sweep(tmp_path, available_amplitude(WINDOW_INPUTS), strong))
    with pytest.raises(MeasurementError, match="lowest step"):
        compress.drive_window(steps, -10.0)


def test_rating_outside_the_drive_fails(tmp_path):
    steps = compress.read_steps(sweep(tmp_path, available_amplitude(WINDOW_INPUTS), linear))
    with pytest.raises(MeasurementError, match="outside the drive"):
        compress.drive_window(steps, 0.0)


def test_run_without_its_rating_fails(tmp_path):
    sweep(tmp_path, levels(2 * INPUT_1DB), cubic)
    (tmp_path / "run.log").write_text("fixture_combined = 0\n")
    with pytest.raises(MeasurementError, match="rating_dbm"):
        compress.measure(tmp_path)


def test_rating_printed_two_ways_fails(tmp_path):
    sweep(tmp_path, levels(2 * INPUT_1DB), cubic)
    (tmp_path / "run.log").write_text("fixture_combined = 0\nrating_dbm = -10.3\nrating_dbm = -10.1\n")
    with pytest.raises(MeasurementError, match="not once"):
        compress.measure(tmp_path)


def test_garbled_rating_fails(tmp_path):
    sweep(tmp_path, levels(2 * INPUT_1DB), cubic)
    (tmp_path / "run.log").write_text("fixture_combined = 0\nrating_dbm = -10.3e\n")
    with pytest.raises(MeasurementError, match="not a number"):
        compress.measure(tmp_path)

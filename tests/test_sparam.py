# ============================================================================
# test_sparam.py  --  S-parameter figures on known two-ports
# ============================================================================

import numpy as np
import pytest

from clevra import sparam
from clevra.waveform import MeasurementError, main
from conftest import case_text, write_table

FREQUENCY = np.round(np.arange(1, 601) * 0.1e9)


def index(ghz):
    return int(np.argmin(np.abs(FREQUENCY - ghz * 1e9)))


def pad(s21=0.5, reflection=0.01):
    """A nearly matched attenuator with a phase that turns with frequency."""
    phase = np.exp(-2j * np.pi * FREQUENCY / 40e9)
    s = np.zeros((len(FREQUENCY), 2, 2), dtype=complex)
    s[:, 0, 0] = s[:, 1, 1] = reflection * phase
    s[:, 1, 0] = s[:, 0, 1] = s21 * phase
    return s


BIAS = {"iref1_v": 0.91, "iref2_v": 0.905, "iref3_v": 0.9, "vcc_v": 1.07, "vsup_v": 1.08}


def bias_lines(values):
    return "".join(f"{name} = {value:.10e}\n" for name, value in values.items())


def write_run(folder, s, frequency=FREQUENCY, log="clean_run.log", bias=None, combined=0):
    columns = {"frequency": frequency}
    columns |= {f"S_{row + 1}_{column + 1}": s[:, row, column] for row, column in ((0, 0), (1, 0), (0, 1), (1, 1))}
    write_table(folder / "sparam.dat", columns)
    printed = bias_lines(BIAS) if bias is None else bias
    (folder / "run.log").write_text(case_text(log) + f"fixture_combined = {combined}\n" + printed)
    return folder


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------


def test_matched_attenuator(tmp_path):
    loss = 10 ** (-10 / 20)
    figures = sparam.measure(write_run(tmp_path, pad(loss, 0.001)))
    assert figures["s21_27g_db"] == pytest.approx(-10, abs=1e-9)
    assert figures["s21_band_min_db"] == pytest.approx(-10, abs=1e-9)
    assert figures["s11_band_max_db"] == pytest.approx(-60, abs=1e-9)
    assert figures["s22_band_max_db"] == pytest.approx(-60, abs=1e-9)


def test_mu_of_a_perfectly_matched_attenuator():
    import skrf
    loss = 10 ** (-10 / 20)
    network = skrf.Network(frequency=skrf.Frequency.from_f(FREQUENCY, unit="hz"), s=pad(loss, 0.0), z0=50)
    assert sparam.stability_mu(network) == pytest.approx(np.full(len(FREQUENCY), 10.0))


def test_centre_point_is_read_at_27_ghz(tmp_path):
    s = pad()
    s[index(27.0), 1, 0] = 0.8
    s[index(26.9), 1, 0] = s[index(27.1), 1, 0] = 0.9
    figures = sparam.measure(write_run(tmp_path, s))
    assert figures["s21_27g_db"] == pytest.approx(20 * np.log10(0.8), abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.9, 0.95), (0.95, 0.9)])
def test_s21_peak_is_the_higher_of_two_maxima(tmp_path, first, second):
    s = pad()
    s[index(13.0), 1, 0], s[index(26.0), 1, 0] = first, second
    figures = sparam.measure(write_run(tmp_path, s))
    assert figures["s21_peak_ghz"] == pytest.approx(13.0 if first > second else 26.0, abs=1e-9)


@pytest.mark.parametrize("low, high", [(0.4, 0.45), (0.45, 0.4)])
def test_least_s21_at_either_band_edge(tmp_path, low, high):
    s = pad()
    s[index(25.5), 1, 0], s[index(28.5), 1, 0] = low, high
    s[index(25.4), 1, 0] = s[index(28.6), 1, 0] = 0.1
    figures = sparam.measure(write_run(tmp_path, s))
    assert figures["s21_band_min_db"] == pytest.approx(20 * np.log10(0.4), abs=1e-9)


@pytest.mark.parametrize("low, high", [(0.3, 0.2), (0.2, 0.3)])
def test_greatest_reflections_at_either_band_edge(tmp_path, low, high):
    s = pad()
    s[index(25.5), 0, 0], s[index(28.5), 0, 0] = low, high
    s[index(25.5), 1, 1], s[index(28.5), 1, 1] = high / 2, low / 2
    for ghz in (25.4, 28.6):
        s[index(ghz), 0, 0] = s[index(ghz), 1, 1] = 0.9
    figures = sparam.measure(write_run(tmp_path, s))
    assert figures["s11_band_max_db"] == pytest.approx(20 * np.log10(0.3), abs=1e-9)
    assert figures["s22_band_max_db"] == pytest.approx(20 * np.log10(0.15), abs=1e-9)


def unstable(s, ghz, s11):
    """S11 above 1 with S12 = 0.1, S21 = 1, S22 = 0, so that mu = (1 - S11^2) / (0.1 S11 + 0.1)."""
    s[index(ghz)] = [[s11, 0.1], [1.0, 0.0]]


@pytest.mark.parametrize("worst, other", [(0.1, 60.0), (60.0, 0.1)])
def test_least_mu_at_either_end(tmp_path, worst, other):
    s = pad()
    unstable(s, worst, 1.2)
    unstable(s, other, 1.1)
    figures = sparam.measure(write_run(tmp_path, s))
    assert figures["mu_min"] == pytest.approx(-2.0, abs=1e-9)
    assert figures["f_mu_min_ghz"] == pytest.approx(worst, abs=1e-9)


def test_mu_of_an_unstable_two_port_in_band(tmp_path):
    s = pad()
    unstable(s, 41.3, 1.1)
    figures = sparam.measure(write_run(tmp_path, s))
    assert figures["mu_min"] == pytest.approx(-1.0, abs=1e-9)
    assert figures["f_mu_min_ghz"] == pytest.approx(41.3, abs=1e-9)


@pytest.mark.parametrize("highest", ["iref1_v", "iref2_v", "iref3_v"])
def test_headroom_is_the_highest_pins_distance(tmp_path, highest):
    values = {"iref1_v": 0.92, "iref2_v": 0.93, "iref3_v": 0.91, "vcc_v": 1.06, "vsup_v": 1.07} | {highest: 0.96}
    figures = sparam.measure(write_run(tmp_path, pad(), bias=bias_lines(values)))
    assert figures["iref_headroom_v"] == pytest.approx(0.10, abs=1e-9)


@pytest.mark.parametrize("highest", ["iref3_v", "iref4_v"])
def test_combined_macro_holds_its_fourth_pin(tmp_path, highest):
    values = {"iref1_v": 0.92, "iref2_v": 0.93, "iref3_v": 0.91, "iref4_v": 0.90, "vcc_v": 1.06,
              "vsup_v": 1.07} | {highest: 0.97}
    figures = sparam.measure(write_run(tmp_path, pad(), bias=bias_lines(values), combined=1))
    assert figures["iref_headroom_v"] == pytest.approx(0.09, abs=1e-9)
    assert figures["iref4_below_vcc_v"] == pytest.approx(1.06 - values["iref4_v"], abs=1e-9)


def test_combined_macro_without_its_fourth_pin_fails(tmp_path):
    with pytest.raises(MeasurementError, match="iref4_v"):
        sparam.measure(write_run(tmp_path, pad(), combined=1))


def test_each_pins_distance_below_the_vcc_pin(tmp_path):
    values = {"iref1_v": 0.92, "iref2_v": 0.95, "iref3_v": 0.90, "vcc_v": 1.06, "vsup_v": 1.07}
    figures = sparam.measure(write_run(tmp_path, pad(), bias=bias_lines(values)))
    assert figures["iref1_below_vcc_v"] == pytest.approx(0.14, abs=1e-9)
    assert figures["iref2_below_vcc_v"] == pytest.approx(0.11, abs=1e-9)
    assert figures["iref3_below_vcc_v"] == pytest.approx(0.16, abs=1e-9)
    assert figures["iref_headroom_v"] == pytest.approx(0.11, abs=1e-9)


def test_headroom_follows_the_vcc_pin(tmp_path):
    values = BIAS | {"vcc_v": 1.32, "vsup_v": 1.2}
    figures = sparam.measure(write_run(tmp_path, pad(), bias=bias_lines(values)))
    assert figures["iref_headroom_v"] == pytest.approx(0.41, abs=1e-9)


def test_pin_above_the_supply_gives_negative_headroom(tmp_path):
    values = BIAS | {"iref2_v": 1.1}
    figures = sparam.measure(write_run(tmp_path, pad(), bias=bias_lines(values)))
    assert figures["iref_headroom_v"] == pytest.approx(-0.03, abs=1e-9)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("name", ["iref1_v", "iref3_v", "vcc_v"])
def test_missing_bias_line_fails(tmp_path, name):
    values = {key: value for key, value in BIAS.items() if key != name}
    with pytest.raises(MeasurementError, match=f"does not print {name}"):
        sparam.measure(write_run(tmp_path, pad(), bias=bias_lines(values)))


def test_repeated_bias_line_fails(tmp_path):
    printed = bias_lines(BIAS) + "iref2_v = 9.1e-01\n"
    with pytest.raises(MeasurementError, match="iref2_v twice"):
        sparam.measure(write_run(tmp_path, pad(), bias=printed))


@pytest.mark.parametrize("number", ["9.1e-01V", "nan", "inf"])
def test_garbled_bias_value_fails(tmp_path, number):
    printed = bias_lines(BIAS).replace("iref3_v = 9.0000000000e-01", f"iref3_v = {number}")
    with pytest.raises(MeasurementError, match="iref3_v"):
        sparam.measure(write_run(tmp_path, pad(), bias=printed))



def test_transient_fallback_fails(tmp_path):
    with pytest.raises(MeasurementError, match="transient fallback"):
        sparam.measure(write_run(tmp_path, pad(), log="fallback_run.log"))


def test_missing_run_log_fails(tmp_path):
    write_run(tmp_path, pad())
    (tmp_path / "run.log").unlink()
    with pytest.raises(MeasurementError, match="run.log is missing"):
        sparam.measure(tmp_path)


def test_missing_data_fails(tmp_path):
    write_run(tmp_path, pad())
    (tmp_path / "sparam.dat").unlink()
    with pytest.raises(MeasurementError, match="sparam.dat is missing"):
        sparam.measure(tmp_path)


def test_garbled_line_fails(tmp_path):
    write_run(tmp_path, pad())
    lines = (tmp_path / "sparam.dat").read_text().splitlines()
    lines[270] = lines[270][:40] + "#" + lines[270][41:]
    (tmp_path / "sparam.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="line 271"):
        sparam.measure(tmp_path)


@pytest.mark.parametrize("stop", [300, 599])
def test_short_sweep_fails(tmp_path, stop):
    write_run(tmp_path, pad()[:stop], FREQUENCY[:stop])
    with pytest.raises(MeasurementError, match="spans"):
        sparam.measure(tmp_path)


def test_coarse_sweep_fails(tmp_path):
    keep = np.append(np.arange(0, 600, 2), 599)
    write_run(tmp_path, pad()[keep], FREQUENCY[keep])
    with pytest.raises(MeasurementError, match="coarser"):
        sparam.measure(tmp_path)


def test_missing_27_ghz_point_fails(tmp_path):
    s = pad()
    write_run(tmp_path, np.concatenate([s, s[-1:]]), np.append(FREQUENCY, 60.1e9) - 0.05e9)
    with pytest.raises(MeasurementError, match="within 1 MHz of 27 GHz"):
        sparam.measure(tmp_path)


def test_missing_band_edge_fails(tmp_path):
    frequency = np.round((0.04 + 0.08 * np.arange(751)) * 1e9)
    s = np.repeat(pad()[:1], len(frequency), axis=0)
    write_run(tmp_path, s, frequency)
    with pytest.raises(MeasurementError, match="within 1 MHz of 25.5 GHz"):
        sparam.measure(tmp_path)


def test_real_columns_fail(tmp_path):
    write_run(tmp_path, pad())
    columns = {"frequency": FREQUENCY, "S_1_1": FREQUENCY * 0, "S_2_1": FREQUENCY * 0,
               "S_1_2": FREQUENCY * 0, "S_2_2": FREQUENCY * 0}
    write_table(tmp_path / "sparam.dat", columns)
    with pytest.raises(MeasurementError, match="real"):
        sparam.measure(tmp_path)


def test_command_exits_non_zero_on_fallback(tmp_path, capsys):
    write_run(tmp_path, pad(), log="fallback_run.log")
    assert main(sparam.measure, "clevra.sparam", [str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "transient fallback" in captured.err


def test_command_prints_every_figure(tmp_path, capsys):
    assert main(sparam.measure, "clevra.sparam", [str(write_run(tmp_path, pad()))]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == ["s21_27g_db", "s21_band_min_db", "s11_band_max_db", "s22_band_max_db", "mu_min", "f_mu_min_ghz",
                     "s21_peak_ghz",
                     "iref1_below_vcc_v", "iref2_below_vcc_v", "iref3_below_vcc_v", "iref_headroom_v"]

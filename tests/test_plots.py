# ============================================================================
# test_plots.py  --  datasheet plots from synthetic sign-off runs
# ============================================================================

import shutil

import numpy as np
import pytest

from clevra import plots, sparam
from conftest import FREQUENCY, PERIOD, asserted_until, case_text, jittered_time, tone, write_table

SWEEP    = np.round(np.arange(1, 601) * 0.1e9)
PLOTS    = ("clevra_sparam.png", "clevra_mu.png", "clevra_compression.png", "clevra_wakeup.png")
GAIN     = 4.0                  # voltage gain from the amplifier input, 12.04 dB of power gain
SATURATE = 0.2                  # V at the amplifier input, tanh knee
STEP     = 0.6e-9               # s, 16 cycles a step
RAMP     = 20e-12               # s between steps
LEVELS   = 0.02 * 10 ** (np.arange(12) * 2.6 / 20)   # V of src, 2.6 dB apart up to 0.54 V
ENABLED  = 4e-9                 # s, end of the enabled run
ENABLE   = 5e-9                 # s, pdin falls
STOP     = 85e-9                # s
DELAY    = 0.5e-9               # s before the envelope moves
TAU      = 1e-9                 # s
ASLEEP   = 0.01                 # voltage ratio while powered down, -40 dB


def bench_folder(root, bench, corner):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    return folder


# ----------------------------------------------------------------------------
# Synthetic benches
# ----------------------------------------------------------------------------

def write_sparam(folder, s):
    columns = {"frequency": SWEEP}
    columns |= {f"S_{row + 1}_{column + 1}": s[:, row, column] for row, column in ((0, 0), (1, 0), (0, 1), (1, 1))}
    write_table(folder / "sparam.dat", columns)
    (folder / "run.log").write_text(case_text("clean_run.log"))


def amplifier(scale=1.0):
    turn = np.exp(-2j * np.pi * SWEEP / 40e9)
    s = np.empty((len(SWEEP), 2, 2), dtype=complex)
    s[:, 0, 0] = 0.2 * turn
    s[:, 1, 0] = scale * GAIN * turn
    s[:, 0, 1] = 0.01j * np.conj(turn)
    s[:, 1, 1] = -0.3 * turn ** 2
    return s


def write_compress(folder, gain=GAIN):
    """Stepped drive into a tanh amplifier, src / 2 at its matched input."""
    time = jittered_time(len(LEVELS) * STEP)
    step = np.minimum((time // STEP).astype(int), len(LEVELS) - 1)
    previous = LEVELS[np.maximum(step - 1, 0)]
    fraction = np.clip((time - step * STEP) / RAMP, 0, 1)
    envelope = previous + fraction * (LEVELS[step] - previous)
    source = envelope * np.sin(2 * np.pi * FREQUENCY * time)
    output = gain * SATURATE * np.tanh(source / 2 / SATURATE)
    columns = {"time": time, "src": source, "out": output, "vce": 1.2 - 0.5 * output,
               "vce1": 1.2 + 0.1 * source, "vce2": 1.2 - 0.5 * source, "c1": 1.2 + 0.1 * source,
               "c2": 1.2 - 0.5 * source, "icunit": 0.75e-3 - 4e-3 * output,
               "lc1": np.full(len(time), 4.5e-3), "lc2": np.full(len(time), 9e-3),
               "lc3": np.full(len(time), 27e-3), "vcc": np.full(len(time), 1.2),
               "isup": np.full(len(time), 0.04)}
    write_table(folder / "compress.dat", columns)


def first_order(time):
    """ASLEEP until DELAY after the enable, then a first-order rise to full gain."""
    rising = 1 - (1 - ASLEEP) * np.exp(-np.clip(time - ENABLE - DELAY, 0, None) / TAU)
    return np.where(time < ENABLE + DELAY, ASLEEP, rising)


def write_wakeup(folder):
    (folder / "run.sp").write_text("wrdata reference.dat src out\nwrdata wakeup.dat pdin pd src out\n")
    time = jittered_time(ENABLED, seed=2)
    source = tone(time, 0.02)
    write_table(folder / "reference.dat", {"time": time, "src": source, "out": GAIN * source / 2})

    time = jittered_time(STOP)
    source = tone(time, 0.02)
    columns = {"time": time, "pdin": asserted_until(time, ENABLE), "pd": asserted_until(time, ENABLE + 3e-9),
               "src": source, "out": GAIN * first_order(time) * source / 2}
    write_table(folder / "wakeup.dat", columns)


def write_run(root, s=None):
    for number, corner in enumerate(plots.CORNERS):
        scale = 1 - 0.1 * number
        write_sparam(bench_folder(root, "sparam", corner), amplifier(scale) if s is None else s)
        write_compress(bench_folder(root, "compress", corner), GAIN * scale)
    write_wakeup(bench_folder(root, "wakeup", "typical"))
    return root


@pytest.fixture(scope="module")
def run_root(tmp_path_factory):
    return write_run(tmp_path_factory.mktemp("run"))


def copy_run(source, target):
    shutil.copytree(source, target)
    return target


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_every_plot_is_written(run_root, tmp_path, capsys):
    out = tmp_path / "doc"
    assert plots.main([str(run_root), str(out), "--run", "synthetic run"]) == 0
    for name in PLOTS:
        assert (out / name).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert capsys.readouterr().out.split() == [str(out / name) for name in PLOTS]


def test_mu_of_a_known_matrix(tmp_path):
    """S11 = 0.5j, S12 = 0.1, S21 = 2, S22 = 0.3: D = -0.2 + 0.15j, mu = 0.75 / (|0.225 - 0.1j| + 0.2)."""
    s = np.tile(np.array([[0.5j, 0.1], [2.0, 0.3]]), (len(SWEEP), 1, 1))
    folder = bench_folder(tmp_path, "sparam", "typical")
    write_sparam(folder, s)
    mu = sparam.stability_mu(plots.read_sparam(folder))
    assert mu == pytest.approx(np.full(len(SWEEP), 0.75 / (np.hypot(0.225, 0.1) + 0.2)), abs=1e-9)
    assert mu[0] == pytest.approx(1.68078, abs=1e-5)


def test_sparam_columns_keep_their_order(run_root):
    network = plots.read_sparam(run_root / "spec" / "sparam" / "typical")
    assert network.s == pytest.approx(amplifier(), abs=1e-9)


def test_compression_steps_are_the_drive_levels(run_root):
    sweep = plots.read_compression(run_root / "spec" / "compress" / "typical")
    assert sweep["pin"] == pytest.approx(10 * np.log10(LEVELS ** 2 / 400 * 1e3), abs=1e-3)
    assert sweep["gain"][0] == pytest.approx(20 * np.log10(GAIN), abs=0.01)
    assert sweep["pout"] - sweep["pin"] == pytest.approx(sweep["gain"])
    assert np.all(np.diff(sweep["gain"]) < 0)
    assert sweep["point"]["gain_ss_db"] == pytest.approx(sweep["gain"][0])


def test_wakeup_envelope_against_settled(run_root):
    record = plots.read_wakeup(run_root / "spec" / "wakeup" / "typical")
    time, gain = record["time"], record["gain"]
    assert np.diff(time) == pytest.approx(np.full(len(time) - 1, PERIOD))
    assert record["settled"] == pytest.approx(20 * np.log10(GAIN), abs=1e-3)

    # Asleep before the delay, one time constant into the rise, settled at the end
    before = int(np.argmin(np.abs(time - DELAY / 2)))
    risen = int(np.argmin(np.abs(time - DELAY - TAU)))
    assert gain[before] == pytest.approx(20 * np.log10(ASLEEP), abs=0.01)
    assert gain[risen] == pytest.approx(20 * np.log10(1 - (1 - ASLEEP) / np.e), abs=0.05)
    assert gain[-1] == pytest.approx(0, abs=1e-3)
    expected = DELAY + TAU * np.log((1 - ASLEEP) / (1 - 10 ** (-1 / 20)))
    assert record["wake"] == pytest.approx(expected, abs=PERIOD)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def assert_fails(root, out, capsys, *messages):
    assert plots.main([str(root), str(out)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    for message in messages:
        assert message in captured.err
    assert not out.exists()


def test_missing_corner_fails(run_root, tmp_path, capsys):
    root = copy_run(run_root, tmp_path / "run")
    shutil.rmtree(root / "spec" / "compress" / "fast_cold")
    assert_fails(root, tmp_path / "doc", capsys, "compress at fast_cold", "compress/fast_cold is missing")


@pytest.mark.parametrize("name", ["reference.dat", "wakeup.dat"])
def test_missing_file_fails(run_root, tmp_path, capsys, name):
    root = copy_run(run_root, tmp_path / "run")
    (root / "spec" / "wakeup" / "typical" / name).unlink()
    (root / "spec" / "sparam" / "slow_hot" / "run.log").unlink()
    assert_fails(root, tmp_path / "doc", capsys, f"{name} is missing", "sparam at slow_hot", "run.log is missing")


def test_garbled_line_fails(run_root, tmp_path, capsys):
    root = copy_run(run_root, tmp_path / "run")
    path = root / "spec" / "compress" / "slow_cold" / "compress.dat"
    lines = path.read_text().splitlines()
    lines[500] = lines[500][:30] + "x" + lines[500][31:]
    path.write_text("\n".join(lines) + "\n")
    assert_fails(root, tmp_path / "doc", capsys, "compress at slow_cold", "line 501")


def test_folder_without_spec_fails(tmp_path, capsys):
    assert_fails(tmp_path, tmp_path / "doc", capsys, "holds no spec folder")

# ============================================================================
# test_touchstone.py  --  Touchstone files from known two-ports
# ============================================================================

import numpy as np
import pytest
import skrf

from clevra import touchstone
from clevra.plots import CORNERS
from conftest import case_text, write_table

FREQUENCY = np.round(np.arange(1, 601) * 0.1e9)
LOSS      = 10 ** (-10 / 20)        # 10 dB attenuator, 0.316
ISOLATION = 0.02                    # reverse transmission, unlike S21
DIGITS    = 1e-9                    # write_table keeps 11 significant digits


def two_port(scale=1.0):
    """A matched 10 dB pad forward, a weak path back, each with its own phase."""
    turn = np.exp(-2j * np.pi * FREQUENCY / 40e9)
    s = np.empty((len(FREQUENCY), 2, 2), dtype=complex)
    s[:, 0, 0] = 0.01 * turn
    s[:, 1, 0] = scale * LOSS * turn
    s[:, 0, 1] = ISOLATION * 1j * np.conj(turn)
    s[:, 1, 1] = -0.03 * turn ** 2
    return s


def write_corner(root, corner, s, log="clean_run.log"):
    folder = root / "spec" / "sparam" / corner
    folder.mkdir(parents=True)
    columns = {"frequency": FREQUENCY}
    columns |= {f"S_{row + 1}_{column + 1}": s[:, row, column] for row, column in ((0, 0), (1, 0), (0, 1), (1, 1))}
    write_table(folder / "sparam.dat", columns)
    (folder / "run.log").write_text(case_text(log))
    return folder


def scales():
    """A distinct forward gain at every corner, so that a file cannot carry another corner's data."""
    return {corner: 1.0 + 0.1 * number for number, corner in enumerate(CORNERS)}


def write_run(root):
    for corner, scale in scales().items():
        write_corner(root, corner, two_port(scale))
    return root


def run(root, out, capsys):
    code = touchstone.main([str(root), str(out)])
    return code, capsys.readouterr()


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_every_corner_reads_back(tmp_path, capsys):
    out = tmp_path / "touchstone"
    code, _ = run(write_run(tmp_path / "run"), out, capsys)
    assert code == 0
    assert sorted(path.name for path in out.iterdir()) == sorted(f"clevra_{corner}.s2p" for corner in CORNERS)

    for corner, scale in scales().items():
        network = skrf.Network(str(out / f"clevra_{corner}.s2p"))
        assert network.f == pytest.approx(FREQUENCY)
        assert network.z0 == pytest.approx(np.full((len(FREQUENCY), 2), 50))
        assert network.s == pytest.approx(two_port(scale), abs=DIGITS)
        assert np.abs(network.s[:, 1, 0]) == pytest.approx(np.full(len(FREQUENCY), scale * LOSS))


def test_columns_are_s11_s21_s12_s22(tmp_path, capsys):
    out = tmp_path / "touchstone"
    run(write_run(tmp_path / "run"), out, capsys)
    lines = (out / "clevra_typical.s2p").read_text().splitlines()
    assert "# Hz S RI R 50" in " ".join(lines)
    rows = [line.split() for line in lines if line[:1].isdigit()]
    assert len(rows) == len(FREQUENCY)

    # 27 GHz row, read without scikit-rf
    values = np.array(rows[269], dtype=float)
    expected = two_port()[269]
    assert values[0] == pytest.approx(27e9)
    assert values[1] + 1j * values[2] == pytest.approx(expected[0, 0], abs=DIGITS)
    assert values[3] + 1j * values[4] == pytest.approx(expected[1, 0], abs=DIGITS)
    assert values[5] + 1j * values[6] == pytest.approx(expected[0, 1], abs=DIGITS)
    assert values[7] + 1j * values[8] == pytest.approx(expected[1, 1], abs=DIGITS)
    assert abs(values[3] + 1j * values[4]) == pytest.approx(0.3162, abs=1e-4)


def test_comment_names_the_run_and_the_extracted_core(tmp_path, capsys):
    root = write_run(tmp_path / "run")
    out = tmp_path / "touchstone"
    run(root, out, capsys)
    for corner in CORNERS:
        comments = [line for line in (out / f"clevra_{corner}.s2p").read_text().splitlines() if line.startswith("!")]
        text = "\n".join(comments)
        assert "extracted core" in text
        assert str(root / "spec" / "sparam" / corner) in text
        assert corner in comments[0]


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def assert_fails(root, out, capsys, message):
    code, captured = run(root, out, capsys)
    assert code == 1
    assert message in captured.err
    assert captured.out == ""
    assert not out.exists()


def test_missing_corner_fails(tmp_path, capsys):
    root = tmp_path / "run"
    for corner in CORNERS[:-1]:
        write_corner(root, corner, two_port())
    assert_fails(root, tmp_path / "touchstone", capsys, "sparam/fast_cold is missing")


def test_missing_file_fails(tmp_path, capsys):
    root = write_run(tmp_path / "run")
    (root / "spec" / "sparam" / "slow_cold" / "sparam.dat").unlink()
    assert_fails(root, tmp_path / "touchstone", capsys, "sparam.dat is missing")


def test_garbled_line_fails(tmp_path, capsys):
    root = write_run(tmp_path / "run")
    path = root / "spec" / "sparam" / "fast_hot" / "sparam.dat"
    lines = path.read_text().splitlines()
    lines[100] = lines[100][:40] + "#" + lines[100][41:]
    path.write_text("\n".join(lines) + "\n")
    assert_fails(root, tmp_path / "touchstone", capsys, "line 101")


def test_transient_fallback_fails(tmp_path, capsys):
    root = tmp_path / "run"
    for corner in CORNERS:
        write_corner(root, corner, two_port(), log="fallback_run.log" if corner == "slow_hot" else "clean_run.log")
    assert_fails(root, tmp_path / "touchstone", capsys, "transient fallback")


def test_folder_without_spec_fails(tmp_path, capsys):
    assert_fails(tmp_path, tmp_path / "touchstone", capsys, "holds no spec folder")

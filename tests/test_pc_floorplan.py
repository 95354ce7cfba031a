# ============================================================================
# test_pc_floorplan.py  --  clevra_pc floorplan estimates against its decks
# ============================================================================

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import pc_floorplan  # noqa: E402

CARRIED = "carried in spice/clevra_pc.sp and spice/clevra_pc_core.sp"


@pytest.fixture(scope="module")
def printed():
    return subprocess.run([sys.executable, str(ROOT / "layout" / "pc_floorplan.py")], cwd=ROOT,
                          capture_output=True, text=True, timeout=900)


def number(text):
    """A SPICE value with at most a p or f suffix, in its own unit."""
    found = re.fullmatch(r"([0-9.]+)([pf]?)", text)
    if found is None:
        pytest.fail(f"not a plain value: {text!r}")
    return float(found.group(1))


def carried(stdout):
    if CARRIED not in stdout:
        pytest.fail("the script printed no carried figures")
    block = stdout.split(CARRIED + "\n", 1)[1].split("\n\n", 1)[0]
    params, loads = {}, {}
    for line in block.splitlines():
        param = re.fullmatch(r"\s*\.param (\w+) = (\S+)", line)
        load = re.fullmatch(r"\s*(Cw\w+) \S+ GND (\S+)", line)
        if param:
            params[param.group(1)] = number(param.group(2))
        elif load:
            loads[load.group(1)] = number(load.group(2))
        else:
            pytest.fail(f"unparsed line {line!r}")
    return params, loads


# ----------------------------------------------------------------------------
# The script and the decks
# ----------------------------------------------------------------------------

def test_script_runs_within_every_density(printed):
    assert printed.returncode == 0, printed.stdout[-1500:] + printed.stderr[-1500:]
    worst = re.search(r"^worst ratio ([0-9.]+) \(", printed.stdout, re.MULTILINE)
    assert worst is not None
    assert float(worst.group(1)) <= 1.0


def test_wiring_parameters_are_the_printed_figures(printed):
    params, _ = carried(printed.stdout)
    text = (ROOT / "spice" / "clevra_pc.sp").read_text()
    block = text.split("Series wiring of the core", 1)[1].split("* emitter returns", 1)[0]
    deck = {}
    for line in block.splitlines():
        if line.startswith(".param"):
            for name, value in re.findall(r"\b(\w+)\s*=\s*(\S+)", line.split("$", 1)[0]):
                deck[name] = number(value)
    assert deck, "no .param lines in the series wiring of spice/clevra_pc.sp"
    assert deck == params


def test_wire_loads_are_the_printed_figures(printed):
    _, loads = carried(printed.stdout)
    text = (ROOT / "spice" / "clevra_pc_core.sp").read_text()
    deck = {name: number(value) for name, value in re.findall(r"^(Cw\w+)\s+\S+\s+GND\s+(\S+)", text, re.MULTILINE)}
    assert deck, "no wire-load capacitors in spice/clevra_pc_core.sp"
    assert deck == loads


def test_density_above_the_limit_fails(monkeypatch, capsys):
    monkeypatch.setattr(pc_floorplan, "RISO_PEAK", 40e-3)
    with pytest.raises(SystemExit) as stopped:
        pc_floorplan.main()
    assert "Xriso" in str(stopped.value.code)
    assert re.search(r"^Xriso, each end +40\.000 .* 1\.515$", capsys.readouterr().out, re.MULTILINE)


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

LANES = [(0.0, 1.0), (10.0, 11.0), (20.0, 21.0), (30.0, 31.0)]


def test_bar_current_fed_over_a_lane():
    # 4 lanes of 0.75 mA: two beyond the stack on one side, one on the other
    assert pc_floorplan.bar_current((19.0, 22.0), LANES, 3e-3) == pytest.approx(1.5e-3, rel=1e-12)
    assert pc_floorplan.bar_current((9.0, 12.0), LANES, 3e-3) == pytest.approx(1.5e-3, rel=1e-12)


def test_bar_current_fed_at_an_end():
    assert pc_floorplan.bar_current((-3.0, -1.0), LANES, 3e-3) == pytest.approx(3e-3, rel=1e-12)
    assert pc_floorplan.bar_current((32.0, 35.0), LANES, 3e-3) == pytest.approx(3e-3, rel=1e-12)


def test_bar_current_between_lanes():
    assert pc_floorplan.bar_current((14.0, 16.0), LANES, 3e-3) == pytest.approx(1.5e-3, rel=1e-12)
    assert pc_floorplan.bar_current((24.0, 26.0), LANES, 3e-3) == pytest.approx(2.25e-3, rel=1e-12)


def test_bar_without_lanes_fails():
    with pytest.raises(ValueError):
        pc_floorplan.bar_current((0.0, 1.0), [], 3e-3)


def test_substrate_capacitance_by_hand():
    # 10 by 20 um of TopMetal2: 200 um2 at 3.233 aF and 60 um of edge at 31.175 aF
    assert pc_floorplan.to_substrate("tm2", 10.0, 20.0) == pytest.approx(2517.1e-18, rel=1e-6)
    assert pc_floorplan.to_substrate("tm2", 20.0, 10.0) == pytest.approx(2517.1e-18, rel=1e-6)


def test_missing_device_fails(monkeypatch, tmp_path):
    deck = tmp_path / "clevra_pc_core.sp"
    text = (ROOT / "spice" / "clevra_pc_core.sp").read_text()
    deck.write_text("\n".join(line for line in text.splitlines() if not line.startswith("Xriso")))
    monkeypatch.setattr(pc_floorplan, "CORE_DECK", str(deck))
    with pytest.raises(SystemExit, match="Xriso"):
        pc_floorplan.device("Xriso")
    assert pc_floorplan.device("Xrvd")[1] > 0

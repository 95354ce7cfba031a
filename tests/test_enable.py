# ============================================================================
# test_enable.py  --  collector peaks across the enable on known records
# ============================================================================

import numpy as np
import pytest

from clevra import enable
from clevra.waveform import MeasurementError, main
from conftest import FREQUENCY, PERIOD, asserted_until, jittered_time, pulse, tone, write_table

ENABLE   = 2.4e-9                        # s, pdin falls
STOP     = 12e-9                         # s, end of the run
DRIVE    = -9.39                         # dBm available
SOURCE   = np.sqrt(8 * 50 * 10 ** (DRIVE / 10) / 1e3)   # V, open-circuit amplitude
VCC      = 1.3                           # V, collectors in power-down
BIAS     = 1.25                          # V, collector DC once enabled
SWING    = {1: 0.15, 2: 0.25, 3: 0.22}   # V, collector swing once enabled
WAKE     = 0.3e-9                        # s, wake-up of the collectors
BUMP     = 0.06                          # V, overshoot of one stage
WIDTH    = 1e-9                          # s, of the overshoot
CREST    = (np.round((ENABLE + 3e-9) * FREQUENCY) + 0.25) / FREQUENCY   # s, a crest of the collector tone
NAMES    = {1: "vce1", 2: "vce2", 3: "vce"}


def ramped(time, on=0.3e-9, level=1.0):
    """The tone's envelope, off up to 0.1 ns and ramping to level by on."""
    return level * np.clip((time - 0.1e-9) / (on - 0.1e-9), 0, 1)


def overshoot(time, height=BUMP, crest=CREST):
    return height * np.exp(-(((time - crest) / WIDTH) ** 2))


def record(folder, bumps=None, drift=None, pdin=None, source=ramped, stop=STOP, printed_stop=None, extra=None):
    """Three collectors at VCC in power-down that swing about BIAS after the enable. bumps adds an
    overshoot to a stage, drift a slow term to every stage, extra any term to a stage."""
    time = jittered_time(stop)
    woken = np.where(time < ENABLE, 0.0, 1 - np.exp(-np.clip(time - ENABLE, 0, None) / WAKE))
    phase = 2 * np.pi * FREQUENCY * time
    columns = {
        "time": time,
        "pdin": asserted_until(time, ENABLE) if pdin is None else pdin(time),
        "src":  tone(time, SOURCE) * source(time),
        "out":  tone(time, 2 * SOURCE) * source(time) * woken,
    }
    for stage, name in NAMES.items():
        values = VCC + (BIAS - VCC) * woken + SWING[stage] * woken * np.sin(phase)
        values += (bumps or {}).get(stage, lambda time: 0.0)(time)
        values += (drift or (lambda time: 0.0))(time)
        values += (extra or {}).get(stage, lambda time: 0.0)(time)
        columns[name] = values
    write_table(folder / "enable.dat", columns)

    # The deck and its log, as signoff leaves them
    (folder / "run.sp").write_text(f"Clevra collector peaks\n.control\ntran 1p {stop * 1e9:g}n\n.endc\n.end\n")
    end = stop if printed_stop is None else printed_stop
    (folder / "run.log").write_text(f"No. of Data Rows : {len(time)}\ntran_end_ns = {end * 1e9:.10e}\n")
    return folder


def settled(stage):
    return BIAS + SWING[stage]


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("stage", [1, 2, 3])
def test_overshoot_of_one_stage(tmp_path, stage):
    # Each bump lifts its stage BUMP above stage 2, which swings most.
    height = BUMP + SWING[2] - SWING[stage]
    figures = enable.measure(record(tmp_path, bumps={stage: lambda time: overshoot(time, height)}))
    assert figures["enable_peak_stage"] == stage
    assert figures["enable_peak_v"] == pytest.approx(settled(stage) + height, abs=1e-3)
    assert figures[f"vce{stage}_enable_peak_v"] == pytest.approx(settled(stage) + height, abs=1e-3)
    assert figures["enable_peak_after_ns"] * 1e-9 == pytest.approx(CREST - ENABLE, abs=1e-12)
    assert figures["enable_overshoot_mv"] == pytest.approx(height * 1e3, abs=1.0)
    assert figures["pin_dbm"] == pytest.approx(DRIVE, abs=0.01)
    for other in (1, 2, 3):
        assert figures[f"vce{other}_settled_v"] == pytest.approx(settled(other), abs=1e-3)


def test_steady_collectors_peak_at_their_settled_value(tmp_path):
    figures = enable.measure(record(tmp_path))
    for stage in (1, 2, 3):
        assert figures[f"vce{stage}_enable_peak_v"] == pytest.approx(settled(stage), abs=1e-3)
    assert figures["enable_peak_stage"] == 2
    assert figures["enable_overshoot_mv"] == pytest.approx(0.0, abs=1.0)
    assert figures["settle_change_mv"] < 0.5


@pytest.mark.parametrize("first, second", [(1, 3), (3, 1), (2, 3), (3, 2)])
def test_higher_of_two_overshoots_is_taken(tmp_path, first, second):
    # Each bump is measured from stage 2's settled peak, so the two peaks differ by 20 mV.
    low, high = BUMP + SWING[2] - SWING[first], BUMP + 0.02 + SWING[2] - SWING[second]
    later = CREST + 20 / FREQUENCY
    bumps = {first: lambda time: overshoot(time, low), second: lambda time: overshoot(time, high, later)}
    figures = enable.measure(record(tmp_path, bumps=bumps))
    assert figures["enable_peak_stage"] == second
    assert figures["enable_peak_v"] == pytest.approx(settled(2) + BUMP + 0.02, abs=1e-3)
    assert figures[f"vce{first}_enable_peak_v"] == pytest.approx(settled(2) + BUMP, abs=1e-3)
    assert figures["enable_peak_after_ns"] * 1e-9 == pytest.approx(later - ENABLE, abs=1e-12)


def test_peak_before_the_enable_is_left_out(tmp_path):
    spike = {3: lambda time: 0.5 * np.exp(-(((time - 1.2e-9) / 50e-12) ** 2))}
    figures = enable.measure(record(tmp_path, extra=spike))
    assert figures["vce3_enable_peak_v"] == pytest.approx(settled(3), abs=1e-3)
    assert figures["enable_peak_stage"] == 2


@pytest.mark.parametrize("rate", [1e-3, -1e-3])
def test_drift_within_tolerance_passes(tmp_path, rate):
    figures = enable.measure(record(tmp_path, drift=lambda time: rate * (time - STOP) / 1e-9))
    assert figures["settle_change_mv"] == pytest.approx(abs(rate) * 1e3, abs=0.1)
    assert figures["vce2_settled_v"] == pytest.approx(settled(2), abs=1e-3)


def test_larger_drive_reads_higher_input(tmp_path):
    figures = enable.measure(record(tmp_path, source=lambda time: ramped(time, level=2.0)))
    assert figures["pin_dbm"] == pytest.approx(DRIVE + 20 * np.log10(2), abs=0.01)


def test_main_prints_every_figure(tmp_path, capsys):
    assert main(enable.measure, "clevra.enable", [str(record(tmp_path))]) == 0
    printed = capsys.readouterr().out
    for name in ("enable_peak_v", "enable_peak_stage", "enable_peak_after_ns", "vce1_enable_peak_v",
                 "vce2_enable_peak_v", "vce3_enable_peak_v", "vce3_settled_v", "settle_change_mv", "pin_dbm"):
        assert f"{name} = " in printed


# ----------------------------------------------------------------------------
# Records that have not settled or ended early
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("rate, words", [(4e-3, "4.00 mV above"), (-4e-3, "4.00 mV below")])
def test_drift_past_tolerance_fails(tmp_path, rate, words):
    with pytest.raises(MeasurementError, match=rf"collector 1 has not settled when the record ends: .* {words} "
                                               r"the 1 ns before, more than 2 mV"):
        enable.measure(record(tmp_path, drift=lambda time: rate * (time - STOP) / 1e-9))


def test_overshoot_still_decaying_fails(tmp_path):
    def charging(time):
        return 0.1 * np.exp(-np.clip(time - ENABLE, 0, None) / 5e-9) * (time > ENABLE)

    with pytest.raises(MeasurementError, match="collector 3 has not settled"):
        enable.measure(record(tmp_path, extra={3: charging}))


def test_run_ended_early_fails(tmp_path):
    with pytest.raises(MeasurementError, match=r"the run ended at 9\.500 ns, short of the deck's stop at 12\.000 ns"):
        enable.measure(record(tmp_path, printed_stop=9.5e-9))


def test_record_too_short_after_the_enable_fails(tmp_path):
    with pytest.raises(MeasurementError, match=r"record ends 1\.600 ns after the enable, short of the 2 ns"):
        enable.measure(record(tmp_path, stop=ENABLE + 1.6e-9))


def test_log_without_end_fails(tmp_path):
    record(tmp_path)
    (tmp_path / "run.log").write_text("No. of Data Rows : 100\n")
    with pytest.raises(MeasurementError, match="prints tran_end_ns 0 times"):
        enable.measure(tmp_path)


@pytest.mark.parametrize("stop, seconds", [("12n", 12e-9), ("12.0ns", 12e-9), ("1.2e-8", 12e-9), ("0.012u", 12e-9)])
def test_deck_stop_reads_spice_numbers(tmp_path, stop, seconds):
    (tmp_path / "run.sp").write_text(f"title\n.control\ntran 1p {stop}\n.endc\n")
    assert enable.deck_stop(tmp_path / "run.sp") == pytest.approx(seconds, rel=1e-12)


def test_deck_with_two_transients_fails(tmp_path):
    record(tmp_path)
    (tmp_path / "run.sp").write_text("title\n.control\ntran 1p 12n\ntran 1p 24n\n.endc\n")
    with pytest.raises(MeasurementError, match="holds 2 transient analyses"):
        enable.measure(tmp_path)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["enable.dat", "run.log", "run.sp"])
def test_missing_file_fails(tmp_path, name):
    record(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(MeasurementError, match=f"{name} is missing"):
        enable.measure(tmp_path)


@pytest.mark.parametrize("name", ["pdin", "src", "vce1", "vce2", "vce"])
def test_missing_vector_fails(tmp_path, capsys, name):
    record(tmp_path)
    lines = (tmp_path / "enable.dat").read_text().splitlines()
    words = lines[0].split()
    words[words.index(name)] = "gone"
    lines[0] = " ".join(words)
    (tmp_path / "enable.dat").write_text("\n".join(lines) + "\n")
    assert main(enable.measure, "clevra.enable", [str(tmp_path)]) == 1
    assert f"no vector {name}" in capsys.readouterr().err


def test_garbled_line_fails(tmp_path):
    record(tmp_path)
    lines = (tmp_path / "enable.dat").read_text().splitlines()
    lines[800] = lines[800].replace("e", "x", 1)
    (tmp_path / "enable.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="line 801"):
        enable.measure(tmp_path)


@pytest.mark.parametrize("pdin, message", [
    (lambda time: pulse(time, 1e-9, ENABLE), "pdin is not asserted at the start of the record"),
    (lambda time: np.zeros(len(time)), "pdin never switches"),
    (lambda time: 1.2 - asserted_until(time, ENABLE), "pdin is not asserted at the start of the record"),
    (lambda time: asserted_until(time, ENABLE) + pulse(time, 8e-9, 20e-9), r"pdin rises at 8\.000 ns"),
])
def test_record_not_powered_down_at_the_start_fails(tmp_path, pdin, message):
    with pytest.raises(MeasurementError, match=message):
        enable.measure(record(tmp_path, pdin=pdin))


@pytest.mark.parametrize("source, message", [
    (lambda time: np.zeros(len(time)), r"src carries no 27 GHz tone in the 2 ns before the enable"),
    (lambda time: (time > ENABLE + 1e-9).astype(float), "src carries no 27 GHz tone in the 2 ns before the enable"),
    (lambda time: ramped(time, on=1.5e-9), r"tone is not on at the enable, src is at \d+\.\d% .* from 0\.400 ns"),
    (lambda time: np.where(time < ENABLE - 1e-9, 0.0, 1.0), r"tone is not on at the enable, src is at 0\.0%"),
    (lambda time: np.where(time < ENABLE - 1e-9, 0.5, 1.0), r"tone is not on at the enable, src is at 66\.\d%"),
    (lambda time: np.where(np.abs(time - 6.9e-9) < 0.5e-9, 0.5, 1.0) * ramped(time),
     r"tone does not hold after the enable, src is at (49\.9|50\.\d)% .* from 6\.400 ns"),
])
def test_tone_not_on_and_steady_before_the_enable_fails(tmp_path, source, message):
    with pytest.raises(MeasurementError, match=message):
        enable.measure(record(tmp_path, source=source))


def test_enable_too_early_for_the_tone_fails(tmp_path):
    with pytest.raises(MeasurementError, match=r"the enable at 1\.500 ns leaves less than 2 ns of tone before it"):
        enable.measure(record(tmp_path, pdin=lambda time: asserted_until(time, 1.5e-9)))

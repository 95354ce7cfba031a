# ============================================================================
# test_enable.py  --  collector peaks across the mode changes on known records
# ============================================================================

import numpy as np
import pytest

from clevra import enable
from clevra.waveform import MeasurementError, main
from conftest import FREQUENCY, PERIOD, asserted_until, jittered_time, pulse, tone, write_table

# Enable run (enable.dat)
ENABLE   = 2.4e-9                        # s, pdin falls
STOP     = 12e-9                         # s, end of the run
DRIVE    = -9.39                         # dBm available
SOURCE   = np.sqrt(8 * 50 * 10 ** (DRIVE / 10) / 1e3)   # V, open-circuit amplitude
VCC      = 1.3                           # V, collectors in power-down
BIAS     = 1.25                          # V, collector DC once enabled
SWING    = {1: 0.15, 2: 0.25, 3: 0.22, 4: 0.21}   # V, collector swing once enabled
WAKE     = 0.3e-9                        # s, wake-up of the collectors
BUMP     = 0.06                          # V, overshoot of one stage
WIDTH    = 1e-9                          # s, of the overshoot
CREST    = (np.round((ENABLE + 3e-9) * FREQUENCY) + 0.25) / FREQUENCY   # s, a crest of the collector tone
NAMES    = {1: "vce1", 2: "vce2", 3: "vce"}
NAMES_PC = NAMES | {4: "vceb"}           # clevra_pc, arrays A and B

# Modes run (modes.dat): the onset of the tone on the enabled amplifier, the burst's end and restart, then
# the PD command
FOOT     = 0.9e-9                        # s, the onset edge starts
TOP      = 1.0e-9                        # s, and ends
ONSET    = (FOOT + TOP) / 2              # s, its 50 % point
EDGE     = 0.1e-9                        # s, of every envelope edge
GAP      = 0.25e-9                       # s, from the end's 50 % point to the restart's
RESTART  = 7.0e-9                        # s, the restart's 50 % point
END      = RESTART - GAP                 # s, the end's 50 % point
COMMAND  = 11.0e-9                       # s, pdin rises
MODES    = 19e-9                         # s, end of the run
DELAY    = 0.5e-9                        # s from the command to the start of the turn-off
OFF_TIME = 0.3e-9                        # s, time constant of the turn-off
LEFT     = {1: 0.2, 2: 0.02, 3: 0.0, 4: 0.0}   # of each collector's swing, left after the turn-off
NARROW   = 0.1e-9                        # s, width of an overshoot in the modes run
ONSET_CREST   = (np.round((ONSET + 0.2e-9) * FREQUENCY) + 0.25) / FREQUENCY
PD_CREST      = (np.round((COMMAND + 0.2e-9) * FREQUENCY) + 0.25) / FREQUENCY
RESTART_CREST = (np.round((RESTART + 0.2e-9) * FREQUENCY) + 0.25) / FREQUENCY
CRESTS   = {1: CREST, 2: ONSET_CREST, 3: PD_CREST, 4: RESTART_CREST}
EDGES    = {1: ENABLE, 2: ONSET, 3: COMMAND, 4: RESTART}
PREFIXES = {1: "enable_run", 2: "onset", 3: "pd", 4: "restart"}
RUNS     = (1, 2, 3, 4)


def ramped(time, on=0.3e-9, level=1.0):
    """The tone's envelope, off up to 0.1 ns and ramping to level by on."""
    return level * np.clip((time - 0.1e-9) / (on - 0.1e-9), 0, 1)


def stepped(time, foot=FOOT, top=TOP):
    """An envelope off up to foot and on from top."""
    return np.clip((time - foot) / (top - foot), 0, 1)


def keyed(time, gap=GAP, restart=RESTART):
    """The modes run's envelope: on from the onset, off from the burst's end and on again from the restart."""
    end = restart - gap
    return (stepped(time) - stepped(time, end - EDGE / 2, end + EDGE / 2)
            + stepped(time, restart - EDGE / 2, restart + EDGE / 2))


def asserted_from(time, rise=COMMAND):
    """A command low from the start of the record that rises once, its 50 % point at rise."""
    return pulse(time, rise, time[-1] + 1e-9)


def overshoot(time, height=BUMP, crest=CREST, width=WIDTH):
    return height * np.exp(-(((time - crest) / width) ** 2))


def narrow(height, crest):
    """An overshoot of the modes run, from the last of the onset, the restart and the command before crest."""
    edge = max(edge for edge in (ONSET, RESTART, COMMAND) if edge < crest)
    return lambda time: overshoot(time, height, crest, NARROW) * (time > edge)


def enable_record(folder, bumps=None, drift=None, pdin=None, source=ramped, stop=STOP, extra=None, names=NAMES):
    """Collectors at VCC in power-down that swing about BIAS after the enable. bumps adds an overshoot
    to a stage, drift a slow term to every stage, extra any term to a stage."""
    time = jittered_time(stop)
    woken = np.where(time < ENABLE, 0.0, 1 - np.exp(-np.clip(time - ENABLE, 0, None) / WAKE))
    phase = 2 * np.pi * FREQUENCY * time
    columns = {
        "time": time,
        "pdin": asserted_until(time, ENABLE) if pdin is None else pdin(time),
        "src":  tone(time, SOURCE) * source(time),
        "out":  tone(time, 2 * SOURCE) * source(time) * woken,
    }
    for stage, name in names.items():
        values = VCC + (BIAS - VCC) * woken + SWING[stage] * woken * np.sin(phase)
        values += (bumps or {}).get(stage, lambda time: 0.0)(time)
        values += (drift or (lambda time: 0.0))(time)
        values += (extra or {}).get(stage, lambda time: 0.0)(time)
        columns[name] = values
    write_table(folder / "enable.dat", columns)


def modes_record(folder, extra=None, pdin=asserted_from, envelope=keyed, source=None, left=None, stop=MODES,
                 names=NAMES):
    """Collectors at BIAS, enabled and quiescent, that swing with the envelope and turn off DELAY after the
    command, rising to VCC and keeping left of their swing. extra adds any term to a stage, source sets the
    tone's envelope on src in place of the envelope's."""
    time = jittered_time(stop, seed=2)
    driven = envelope(time)
    gone = np.where(time < COMMAND + DELAY, 0.0, 1 - np.exp(-np.clip(time - COMMAND - DELAY, 0, None) / OFF_TIME))
    columns = {
        "time": time,
        "pdin": pdin(time),
        "pd":   pdin(time),
        "env":  driven,
        "src":  tone(time, SOURCE) * (driven if source is None else source(time)),
        "out":  tone(time, 2 * SOURCE) * driven * (1 - gone),
    }
    for stage, name in names.items():
        remaining = (left or LEFT)[stage]
        values = BIAS + (VCC - BIAS) * gone
        values += SWING[stage] * driven * (1 - (1 - remaining) * gone) * np.sin(2 * np.pi * FREQUENCY * time)
        values += (extra or {}).get(stage, lambda time: 0.0)(time)
        columns[name] = values
    write_table(folder / "modes.dat", columns)


def record(folder, stop=STOP, printed_stop=None, modes_stop=MODES, printed_modes_stop=None, modes=None, combined=0,
           names=None, **enabled):
    """Both records, the deck of their two transients and its log, as signoff leaves them, of clevra_pa
    (combined 0) or clevra_pc (1), with the collectors of names or of that macro. modes holds the keywords
    of modes_record, and the others go to enable_record."""
    names = names or (NAMES_PC if combined else NAMES)
    enable_record(folder, stop=stop, names=names, **enabled)
    modes_record(folder, stop=modes_stop, names=names, **(modes or {}))
    (folder / "run.sp").write_text(f"Clevra collector peaks\n.control\ntran 1p {stop * 1e9:g}n\n"
                                   f"tran 1p {modes_stop * 1e9:g}n\n.endc\n.end\n")
    end = stop if printed_stop is None else printed_stop
    modes_end = modes_stop if printed_modes_stop is None else printed_modes_stop
    (folder / "run.log").write_text(f"fixture_combined = {combined}\nNo. of Data Rows : 10000\n"
                                    f"tran_end_ns = {end * 1e9:.10e}\nNo. of Data Rows : 10000\n"
                                    f"modes_end_ns = {modes_end * 1e9:.10e}\n")
    return folder


def settled(stage):
    return BIAS + SWING[stage]


def rewrite(path, change):
    lines = path.read_text().splitlines()
    change(lines)
    path.write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("stage", [1, 2, 3])
def test_overshoot_of_one_stage(tmp_path, stage):
    # Each bump lifts its stage BUMP above stage 2, which swings most.
    height = BUMP + SWING[2] - SWING[stage]
    figures = enable.measure(record(tmp_path, bumps={stage: lambda time: overshoot(time, height)}))
    assert figures["enable_run_peak_stage"] == stage
    assert figures["enable_run_peak_v"] == pytest.approx(settled(stage) + height, abs=1e-3)
    assert figures[f"vce{stage}_enable_peak_v"] == pytest.approx(settled(stage) + height, abs=1e-3)
    assert figures["enable_run_peak_after_ns"] * 1e-9 == pytest.approx(CREST - ENABLE, abs=1e-12)
    assert figures["enable_run_overshoot_mv"] == pytest.approx(height * 1e3, abs=1.0)
    assert figures["pin_dbm"] == pytest.approx(DRIVE, abs=0.01)
    for other in (1, 2, 3):
        assert figures[f"vce{other}_settled_v"] == pytest.approx(settled(other), abs=1e-3)


@pytest.mark.parametrize("run", RUNS)
@pytest.mark.parametrize("stage", [1, 2, 3])
def test_each_run_sets_the_worst_in_turn(tmp_path, run, stage):
    # One bump, on one stage in one run, lifts it BUMP above every other peak of the four runs.
    height = BUMP + SWING[2] - SWING[stage]
    bump = {stage: narrow(height, CRESTS[run]) if run > 1 else (lambda time: overshoot(time, height))}
    folder = record(tmp_path, bumps=bump) if run == 1 else record(tmp_path, modes={"extra": bump})
    figures = enable.measure(folder)
    prefix = PREFIXES[run]
    assert figures["enable_peak_run"] == run
    assert figures["enable_peak_stage"] == stage
    assert figures["enable_peak_v"] == pytest.approx(settled(stage) + height, abs=1e-3)
    assert figures["enable_peak_after_ns"] * 1e-9 == pytest.approx(CRESTS[run] - EDGES[run], abs=1e-12)
    assert figures["enable_overshoot_mv"] == pytest.approx(height * 1e3, abs=1.0)
    assert figures[f"{prefix}_peak_v"] == figures["enable_peak_v"]
    assert figures[f"{prefix}_peak_stage"] == stage
    assert figures[f"{prefix}_peak_after_ns"] == figures["enable_peak_after_ns"]
    stages = {1: "enable", 2: "onset", 3: "pd", 4: "restart"}
    assert figures[f"vce{stage}_{stages[run]}_peak_v"] == pytest.approx(settled(stage) + height, abs=1e-3)

    # The other runs peak at stage 2's settled value.
    for other in set(RUNS) - {run}:
        assert figures[f"{PREFIXES[other]}_peak_v"] == pytest.approx(settled(2), abs=1e-3)
        assert figures[f"{PREFIXES[other]}_peak_stage"] == 2


def test_steady_modes_run(tmp_path):
    figures = enable.measure(record(tmp_path))
    for stage in (1, 2, 3):
        assert figures[f"vce{stage}_onset_peak_v"] == pytest.approx(settled(stage), abs=1e-3)
        assert figures[f"vce{stage}_onset_settled_v"] == pytest.approx(settled(stage), abs=1e-3)
        assert figures[f"vce{stage}_restart_peak_v"] == pytest.approx(settled(stage), abs=1e-3)
        assert figures[f"vce{stage}_restart_settled_v"] == pytest.approx(settled(stage), abs=1e-3)
        assert figures[f"vce{stage}_pd_peak_v"] == pytest.approx(settled(stage), abs=1e-3)
        assert figures[f"vce{stage}_off_v"] == pytest.approx(VCC + LEFT[stage] * SWING[stage], abs=1e-3)
    for prefix in ("onset", "restart", "pd"):
        assert figures[f"{prefix}_peak_stage"] == 2
        assert figures[f"{prefix}_overshoot_mv"] == pytest.approx(0.0, abs=1.0)
    assert figures["onset_settle_change_mv"] < 0.5
    assert figures["restart_settle_change_mv"] < 0.5
    assert figures["burst_gap_ns"] == pytest.approx(GAP * 1e9, abs=1e-3)
    assert figures["pd_settle_change_mv"] < 0.5
    assert figures["pd_swing_left_pct"] == pytest.approx(100 * max(LEFT.values()), abs=0.5)


def test_steady_collectors_peak_at_their_settled_value(tmp_path):
    figures = enable.measure(record(tmp_path))
    for stage in (1, 2, 3):
        assert figures[f"vce{stage}_enable_peak_v"] == pytest.approx(settled(stage), abs=1e-3)
    assert figures["enable_run_peak_stage"] == 2
    assert figures["enable_peak_stage"] == 2
    assert figures["enable_peak_v"] == pytest.approx(settled(2), abs=1e-3)
    assert figures["enable_run_overshoot_mv"] == pytest.approx(0.0, abs=1.0)
    assert figures["settle_change_mv"] < 0.5


@pytest.mark.parametrize("first, second", [(1, 3), (3, 1), (2, 3), (3, 2)])
def test_higher_of_two_overshoots_is_taken(tmp_path, first, second):
    # Each bump is measured from stage 2's settled peak, so the two peaks differ by 20 mV.
    low, high = BUMP + SWING[2] - SWING[first], BUMP + 0.02 + SWING[2] - SWING[second]
    later = CREST + 20 / FREQUENCY
    bumps = {first: lambda time: overshoot(time, low), second: lambda time: overshoot(time, high, later)}
    figures = enable.measure(record(tmp_path, bumps=bumps))
    assert figures["enable_peak_stage"] == second
    assert figures["enable_peak_run"] == 1
    assert figures["enable_peak_v"] == pytest.approx(settled(2) + BUMP + 0.02, abs=1e-3)
    assert figures[f"vce{first}_enable_peak_v"] == pytest.approx(settled(2) + BUMP, abs=1e-3)
    assert figures["enable_peak_after_ns"] * 1e-9 == pytest.approx(later - ENABLE, abs=1e-12)


@pytest.mark.parametrize("runs", [(2, 3), (3, 2), (1, 2), (2, 1), (1, 3), (3, 1), (4, 2), (2, 4), (4, 3), (3, 4),
                                  (1, 4), (4, 1)])
def test_higher_of_two_runs_is_taken(tmp_path, runs):
    # The first run's bump on stage 3, the second's 10 mV higher on stage 1.
    lower, higher = runs
    heights = {lower: BUMP + SWING[2] - SWING[3], higher: BUMP + 0.01 + SWING[2] - SWING[1]}
    stages = {lower: 3, higher: 1}
    enabled, modes = {}, {}
    for run in runs:
        if run == 1:
            enabled[stages[run]] = (lambda height: lambda time: overshoot(time, height))(heights[run])
        else:
            modes.setdefault(stages[run], []).append(narrow(heights[run], CRESTS[run]))
    extra = {stage: (lambda terms: lambda time: sum(term(time) for term in terms))(terms)
             for stage, terms in modes.items()}
    figures = enable.measure(record(tmp_path, bumps=enabled, modes={"extra": extra}))
    assert figures["enable_peak_run"] == higher
    assert figures["enable_peak_stage"] == 1
    assert figures["enable_peak_v"] == pytest.approx(settled(2) + BUMP + 0.01, abs=1e-3)
    assert figures[f"{PREFIXES[lower]}_peak_v"] == pytest.approx(settled(2) + BUMP, abs=1e-3)
    assert figures[f"{PREFIXES[lower]}_peak_stage"] == 3


def test_pd_overshoot_is_read_against_the_settled_collector(tmp_path):
    # A lift of the turn-off that rises after the command and decays before the record ends
    def lift(time):
        return 0.03 * np.exp(-(((time - COMMAND - 0.6e-9) / 0.2e-9) ** 2))

    figures = enable.measure(record(tmp_path, modes={"extra": {2: lift}}))
    assert figures["pd_peak_stage"] == 2
    assert figures["pd_peak_v"] > settled(2) + 0.005
    assert figures["pd_overshoot_mv"] == pytest.approx((figures["pd_peak_v"] - settled(2)) * 1e3, abs=0.5)
    assert 0.3 < figures["pd_peak_after_ns"] < 0.9


def test_peak_before_the_enable_is_left_out(tmp_path):
    spike = {3: lambda time: 0.5 * np.exp(-(((time - 1.2e-9) / 50e-12) ** 2))}
    figures = enable.measure(record(tmp_path, extra=spike))
    assert figures["vce3_enable_peak_v"] == pytest.approx(settled(3), abs=1e-3)
    assert figures["enable_run_peak_stage"] == 2


def test_onset_peak_is_left_out_of_the_pd_run(tmp_path):
    figures = enable.measure(record(tmp_path, modes={"extra": {3: narrow(0.2, ONSET_CREST)}}))
    assert figures["vce3_onset_peak_v"] == pytest.approx(settled(3) + 0.2, abs=1e-3)
    assert figures["vce3_pd_peak_v"] == pytest.approx(settled(3), abs=1e-3)
    assert figures["pd_peak_stage"] == 2


@pytest.mark.parametrize("rate", [1e-3, -1e-3])
def test_drift_within_tolerance_passes(tmp_path, rate):
    figures = enable.measure(record(tmp_path, drift=lambda time: rate * (time - STOP) / 1e-9))
    assert figures["settle_change_mv"] == pytest.approx(abs(rate) * 1e3, abs=0.1)
    assert figures["vce2_settled_v"] == pytest.approx(settled(2), abs=1e-3)


def test_larger_drive_reads_higher_input(tmp_path):
    # The modes run at the same drive as the enable run
    double = {"source": lambda time: 2.0 * keyed(time)}
    figures = enable.measure(record(tmp_path, source=lambda time: ramped(time, level=2.0), modes=double))
    assert figures["pin_dbm"] == pytest.approx(DRIVE + 20 * np.log10(2), abs=0.01)


def test_main_prints_every_figure(tmp_path, capsys):
    assert main(enable.measure, "clevra.enable", [str(record(tmp_path))]) == 0
    printed = capsys.readouterr().out
    for name in ("enable_peak_v", "enable_peak_stage", "enable_peak_run", "enable_peak_after_ns",
                 "enable_overshoot_mv", "enable_run_peak_v", "enable_run_peak_stage", "vce1_enable_peak_v",
                 "vce2_enable_peak_v", "vce3_enable_peak_v", "vce3_settled_v", "settle_change_mv", "pin_dbm",
                 "onset_peak_v", "onset_peak_stage", "onset_peak_after_ns", "onset_overshoot_mv",
                 "vce2_onset_peak_v", "vce2_onset_settled_v", "onset_settle_change_mv", "pd_peak_v",
                 "pd_peak_stage", "pd_peak_after_ns", "pd_overshoot_mv", "vce2_pd_peak_v", "vce2_off_v",
                 "pd_settle_change_mv", "pd_swing_left_pct", "restart_peak_v", "restart_peak_stage",
                 "restart_peak_after_ns", "restart_overshoot_mv", "vce2_restart_peak_v", "vce2_restart_settled_v",
                 "restart_settle_change_mv", "burst_gap_ns"):
        assert f"\n{name} = " in "\n" + printed


# ----------------------------------------------------------------------------
# clevra_pc, whose array B is the fourth collector
# ----------------------------------------------------------------------------

RUN_NAMES = {1: "enable", 2: "onset", 3: "pd", 4: "restart"}
FOURTH    = {f"vce4_{name}" for name in ("enable_peak_v", "settled_v", "onset_peak_v", "onset_settled_v", "pd_peak_v",
                                         "off_v", "restart_peak_v", "restart_settled_v")}


def test_clevra_pc_reads_both_arrays(tmp_path):
    figures = enable.measure(record(tmp_path, combined=1))
    for stage in (3, 4):
        for run in RUN_NAMES.values():
            assert figures[f"vce{stage}_{run}_peak_v"] == pytest.approx(settled(stage), abs=1e-3)
        assert figures[f"vce{stage}_settled_v"] == pytest.approx(settled(stage), abs=1e-3)
        assert figures[f"vce{stage}_onset_settled_v"] == pytest.approx(settled(stage), abs=1e-3)
        assert figures[f"vce{stage}_restart_settled_v"] == pytest.approx(settled(stage), abs=1e-3)
        assert figures[f"vce{stage}_off_v"] == pytest.approx(VCC + LEFT[stage] * SWING[stage], abs=1e-3)
    assert figures["enable_peak_stage"] == 2


@pytest.mark.parametrize("run", RUNS)
@pytest.mark.parametrize("higher, lower", [(4, 3), (3, 4)])
def test_higher_array_is_taken_in_either_order(tmp_path, run, higher, lower):
    # Both arrays rise above stage 2's settled peak, the higher one by 20 mV more.
    heights = {lower: BUMP + SWING[2] - SWING[lower], higher: BUMP + 0.02 + SWING[2] - SWING[higher]}
    if run == 1:
        bumps = {stage: (lambda height: lambda time: overshoot(time, height))(height)
                 for stage, height in heights.items()}
        folder = record(tmp_path, combined=1, bumps=bumps)
    else:
        extra = {stage: narrow(height, CRESTS[run]) for stage, height in heights.items()}
        folder = record(tmp_path, combined=1, modes={"extra": extra})
    figures = enable.measure(folder)
    assert figures["enable_peak_run"] == run
    assert figures["enable_peak_stage"] == higher
    assert figures["enable_peak_v"] == pytest.approx(settled(2) + BUMP + 0.02, abs=1e-3)
    assert figures["enable_overshoot_mv"] == pytest.approx(heights[higher] * 1e3, abs=1.0)
    assert figures["enable_peak_after_ns"] * 1e-9 == pytest.approx(CRESTS[run] - EDGES[run], abs=1e-12)
    assert figures[f"vce{higher}_{RUN_NAMES[run]}_peak_v"] == pytest.approx(settled(2) + BUMP + 0.02, abs=1e-3)
    assert figures[f"vce{lower}_{RUN_NAMES[run]}_peak_v"] == pytest.approx(settled(2) + BUMP, abs=1e-3)


def test_clevra_pc_adds_only_the_fourth_collectors_figures(tmp_path):
    (tmp_path / "pa").mkdir()
    (tmp_path / "pc").mkdir()
    pa = enable.measure(record(tmp_path / "pa"))
    pc = enable.measure(record(tmp_path / "pc", combined=1))
    assert set(pc) - set(pa) == FOURTH
    assert set(pa) <= set(pc)


def test_clevra_pa_run_leaves_a_fourth_column_out(tmp_path):
    # A clevra_pa record that also holds a vceb far above every collector
    figures = enable.measure(record(tmp_path, names=NAMES_PC, bumps={4: lambda time: overshoot(time, 0.3)}))
    assert figures["enable_peak_stage"] == 2
    assert figures["enable_peak_v"] == pytest.approx(settled(2), abs=1e-3)
    assert not FOURTH & set(figures)


def test_array_b_not_settled_fails(tmp_path):
    drift = {4: lambda time: 4e-3 * (time - STOP) / 1e-9}
    with pytest.raises(MeasurementError, match=r"collector 4 has not settled when the record ends: .* 4\.00 mV above"):
        enable.measure(record(tmp_path, combined=1, extra=drift))


@pytest.mark.parametrize("table", ["enable.dat", "modes.dat"])
def test_clevra_pc_run_without_array_b_fails(tmp_path, capsys, table):
    record(tmp_path, combined=1)

    def rename(lines):
        words = lines[0].split()
        words[words.index("vceb")] = "gone"
        lines[0] = " ".join(words)

    rewrite(tmp_path / table, rename)
    assert main(enable.measure, "clevra.enable", [str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert table in error and "no vector vceb" in error


def test_clevra_pc_run_written_as_clevra_pa_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no vector vceb"):
        enable.measure(record(tmp_path, combined=1, names=NAMES))


@pytest.mark.parametrize("line, message", [
    (None, "does not print fixture_combined"),
    ("fixture_combined = 2", "prints fixture_combined as 2, not one of 0, 1"),
    ("fixture_combined = one", "prints fixture_combined as 'one', not a number"),
])
def test_log_without_its_macro_fails(tmp_path, line, message):
    record(tmp_path)
    rewrite(tmp_path / "run.log", lambda lines: lines.__setitem__(0, line or "No. of Data Rows : 10000"))
    with pytest.raises(MeasurementError, match=message):
        enable.measure(tmp_path)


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

    with pytest.raises(MeasurementError, match="collector 3 has not settled when the record ends"):
        enable.measure(record(tmp_path, extra={3: charging}))


def test_onset_not_settled_before_the_burst_ends_fails(tmp_path):
    def charging(time):
        return 0.05 * np.exp(-np.clip(time - ONSET, 0, None) / 2e-9) * (time > ONSET)

    with pytest.raises(MeasurementError, match=r"collector 3 has not settled before the burst ends: .* mV below "
                                               r"the 1 ns before, more than 2 mV"):
        enable.measure(record(tmp_path, modes={"extra": {3: charging}}))


def test_restart_not_settled_before_the_command_fails(tmp_path):
    def charging(time):
        return 0.05 * np.exp(-np.clip(time - RESTART, 0, None) / 2e-9) * (time > RESTART)

    with pytest.raises(MeasurementError, match=r"collector 2 has not settled before the PD command: .* mV below "
                                               r"the 1 ns before, more than 2 mV"):
        enable.measure(record(tmp_path, modes={"extra": {2: charging}}))


def test_pd_run_not_settled_when_the_record_ends_fails(tmp_path):
    def drifting(time):
        return 4e-3 * np.clip(time - COMMAND, 0, None) / 1e-9

    with pytest.raises(MeasurementError, match=r"collector 2 has not settled after the PD command when the record "
                                               r"ends: .* 4\.00 mV above"):
        enable.measure(record(tmp_path, modes={"extra": {2: drifting}}))


def test_pd_run_whose_collector_keeps_its_swing_fails(tmp_path):
    with pytest.raises(MeasurementError, match=r"collector 2 still swings 200\.0 mV when the record ends, 80% of its "
                                               r"250\.0 mV before the PD command, more than 50%"):
        enable.measure(record(tmp_path, modes={"left": {1: 0.2, 2: 0.8, 3: 0.0}}))


def test_run_ended_early_fails(tmp_path):
    with pytest.raises(MeasurementError, match=r"the run of tran_end_ns ended at 9\.500 ns, short of the deck's "
                                               r"stop at 12\.000 ns"):
        enable.measure(record(tmp_path, printed_stop=9.5e-9))


def test_modes_run_ended_early_fails(tmp_path):
    with pytest.raises(MeasurementError, match=r"the run of modes_end_ns ended at 10\.200 ns, short of the deck's "
                                               r"stop at 19\.000 ns"):
        enable.measure(record(tmp_path, printed_modes_stop=10.2e-9))


def test_record_too_short_after_the_enable_fails(tmp_path):
    with pytest.raises(MeasurementError, match=r"record ends 1\.600 ns after the enable, short of the 2 ns"):
        enable.measure(record(tmp_path, stop=ENABLE + 1.6e-9))


def test_modes_record_too_short_after_the_command_fails(tmp_path):
    with pytest.raises(MeasurementError, match=r"the modes record ends 1\.500 ns after the PD command, short of the "
                                               r"2 ns"):
        enable.measure(record(tmp_path, modes_stop=COMMAND + 1.5e-9))


def test_command_too_soon_after_the_restart_fails(tmp_path):
    soon = {"pdin": lambda time: asserted_from(time, RESTART + EDGE / 2 + 1.2e-9)}
    with pytest.raises(MeasurementError, match=r"the PD command comes 1\.2\d\d ns after the top of the restart edge, "
                                               r"short of the 2 ns"):
        enable.measure(record(tmp_path, modes=soon))


@pytest.mark.parametrize("command", [0.6e-9, 4e-9, 6.9e-9])
def test_command_before_the_restart_fails(tmp_path, command):
    early = {"pdin": lambda time: asserted_from(time, command)}
    with pytest.raises(MeasurementError, match=rf"the PD command at {command * 1e9:.3f} ns comes before the top of "
                                               r"the restart edge at 7\.0[45]\d ns"):
        enable.measure(record(tmp_path, modes=early))


def test_burst_ended_too_soon_after_the_onset_fails(tmp_path):
    soon = {"envelope": lambda time: keyed(time, gap=RESTART - TOP - 1.5e-9)}
    with pytest.raises(MeasurementError, match=r"the burst ends 1\.4\d\d ns after the top of the onset edge, short "
                                               r"of the 2 ns"):
        enable.measure(record(tmp_path, modes=soon))


@pytest.mark.parametrize("name", ["tran_end_ns", "modes_end_ns"])
def test_log_without_end_fails(tmp_path, name):
    record(tmp_path)
    rewrite(tmp_path / "run.log", lambda lines: lines.__setitem__(slice(None),
                                                                  [line for line in lines if name not in line]))
    with pytest.raises(MeasurementError, match=f"prints {name} 0 times"):
        enable.measure(tmp_path)


@pytest.mark.parametrize("stop, seconds", [("12n", 12e-9), ("12.0ns", 12e-9), ("1.2e-8", 12e-9), ("0.012u", 12e-9)])
def test_deck_stop_reads_spice_numbers(tmp_path, stop, seconds):
    (tmp_path / "run.sp").write_text(f"title\n.control\ntran 1p {stop}\n.endc\n")
    assert enable.deck_stop(tmp_path / "run.sp") == pytest.approx(seconds, rel=1e-12)


def test_deck_stops_in_order(tmp_path):
    (tmp_path / "run.sp").write_text("title\n.control\ntran 1p 27.4n\nalter varm dc = 1\ntran 1p 19n\n.endc\n")
    assert enable.deck_stops(tmp_path / "run.sp") == pytest.approx([27.4e-9, 19e-9], rel=1e-12)


# The modes run of each macro, as the deck chooses it, among blocks that do not test the macro
MACRO_DECK = """title
.control
foreach pin 1 2 3
  if pin = 2
    echo two
  else
    echo other
  end
end
tran 1p 27.4n
If combined = 1
  tran 1p 30n
else
  foreach pin 1 2
    echo $pin
  end
  tran 1p 14n
end
.endc
.end
"""


@pytest.mark.parametrize("macro, stops", [(0, [27.4e-9, 14e-9]), (1, [27.4e-9, 30e-9])])
def test_deck_stops_of_each_macro(tmp_path, macro, stops):
    (tmp_path / "run.sp").write_text(MACRO_DECK)
    assert enable.deck_stops(tmp_path / "run.sp", macro=macro) == pytest.approx(stops, rel=1e-12)


def test_clevra_pc_run_short_of_its_own_stop_fails(tmp_path):
    record(tmp_path, combined=1)
    (tmp_path / "run.sp").write_text(MACRO_DECK.replace("27.4n", "12n"))
    with pytest.raises(MeasurementError, match=r"the run of modes_end_ns ended at 19\.000 ns, short of the deck's "
                                               r"stop at 30\.000 ns"):
        enable.measure(tmp_path)


def test_clevra_pa_run_reads_its_own_stop(tmp_path):
    record(tmp_path)
    (tmp_path / "run.sp").write_text(MACRO_DECK.replace("27.4n", "12n"))
    assert enable.measure(tmp_path)["enable_peak_stage"] == 2


# A modes run whose stop the deck computes and prints, as benches/enable.sp does
VECTOR_DECK = "title\n.control\ntran 1p 12n\nprint modes_stop_ns\ntran 1p $&modes_stop\n.endc\n.end\n"


def test_stop_given_as_a_vector_is_read_from_the_log(tmp_path):
    (tmp_path / "run.sp").write_text(VECTOR_DECK)
    (tmp_path / "run.log").write_text("modes_stop_ns = 2.000000e+01\n")
    assert enable.deck_stops(tmp_path / "run.sp", log=tmp_path / "run.log") == pytest.approx([12e-9, 20e-9],
                                                                                            rel=1e-12)


def test_run_short_of_a_printed_stop_fails(tmp_path):
    record(tmp_path)
    (tmp_path / "run.sp").write_text(VECTOR_DECK)
    with (tmp_path / "run.log").open("a") as log:
        log.write("modes_stop_ns = 2.000000e+01\n")
    with pytest.raises(MeasurementError, match=r"the run of modes_end_ns ended at 19\.000 ns, short of the deck's "
                                               r"stop at 20\.000 ns"):
        enable.measure(tmp_path)


def test_run_at_its_printed_stop_is_read(tmp_path):
    record(tmp_path)
    (tmp_path / "run.sp").write_text(VECTOR_DECK)
    with (tmp_path / "run.log").open("a") as log:
        log.write("modes_stop_ns = 1.900000e+01\n")
    assert enable.measure(tmp_path)["enable_peak_stage"] == 2


@pytest.mark.parametrize("printed", ["", "modes_stop_ns = 1.9e+01\nmodes_stop_ns = 2.0e+01\n",
                                     "modes_stop_ns = soon\n"])
def test_vector_stop_not_printed_once_fails(tmp_path, printed):
    (tmp_path / "run.sp").write_text(VECTOR_DECK)
    (tmp_path / "run.log").write_text(printed)
    with pytest.raises(MeasurementError, match="prints modes_stop_ns"):
        enable.deck_stops(tmp_path / "run.sp", log=tmp_path / "run.log")


def test_vector_stop_without_a_log_fails(tmp_path):
    (tmp_path / "run.sp").write_text(VECTOR_DECK)
    with pytest.raises(MeasurementError, match=r"stops a transient at \$&modes_stop, which only its run's log"):
        enable.deck_stops(tmp_path / "run.sp")


def test_deck_with_an_unopened_end_fails(tmp_path):
    (tmp_path / "run.sp").write_text("title\n.control\ntran 1p 12n\nend\ntran 1p 14n\n.endc\n")
    with pytest.raises(MeasurementError, match="line 4 ends a control block that it never opened"):
        enable.deck_stops(tmp_path / "run.sp")


@pytest.mark.parametrize("deck, count", [("tran 1p 12n\n", 1), ("tran 1p 12n\ntran 1p 14n\ntran 1p 24n\n", 3)])
def test_deck_without_two_transients_fails(tmp_path, deck, count):
    record(tmp_path)
    (tmp_path / "run.sp").write_text(f"title\n.control\n{deck}.endc\n")
    with pytest.raises(MeasurementError, match=f"holds {count} transient analyses, not 2"):
        enable.measure(tmp_path)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["enable.dat", "modes.dat", "run.log", "run.sp"])
def test_missing_file_fails(tmp_path, name):
    record(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(MeasurementError, match=f"{name} is missing"):
        enable.measure(tmp_path)


@pytest.mark.parametrize("table, name", [("enable.dat", name) for name in ["pdin", "src", "vce1", "vce2", "vce"]] +
                                        [("modes.dat", name) for name in ["pdin", "env", "src", "vce1", "vce2", "vce"]])
def test_missing_vector_fails(tmp_path, capsys, table, name):
    record(tmp_path)

    def rename(lines):
        words = lines[0].split()
        words[words.index(name)] = "gone"
        lines[0] = " ".join(words)

    rewrite(tmp_path / table, rename)
    assert main(enable.measure, "clevra.enable", [str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert table in error and f"no vector {name}" in error


@pytest.mark.parametrize("table", ["enable.dat", "modes.dat"])
def test_garbled_line_fails(tmp_path, table):
    record(tmp_path)
    rewrite(tmp_path / table, lambda lines: lines.__setitem__(800, lines[800].replace("e", "x", 1)))
    with pytest.raises(MeasurementError, match=rf"{table} line 801"):
        enable.measure(tmp_path)


@pytest.mark.parametrize("table", ["enable.dat", "modes.dat"])
def test_record_cut_short_fails(tmp_path, table):
    # A record whose last line is cut off in the middle
    record(tmp_path)
    path = tmp_path / table
    path.write_text(path.read_text()[:-40])
    with pytest.raises(MeasurementError, match=rf"{table} line \d+ has \d columns"):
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


# ----------------------------------------------------------------------------
# Modes runs that must fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("pdin, message", [
    (lambda time: np.zeros(len(time)), "pdin never switches"),
    (lambda time: asserted_until(time, COMMAND), "pdin is asserted at the start of the record, so the run does not "
                                                 "begin enabled"),
    (lambda time: pulse(time, COMMAND, 15e-9), r"pdin falls at 15\.000 ns, so PD is released again"),
    (lambda time: pulse(time, COMMAND, 13e-9) + pulse(time, 15e-9, 30e-9), r"pdin rises 2 times"),
])
def test_modes_run_without_one_pd_command_fails(tmp_path, pdin, message):
    with pytest.raises(MeasurementError, match=message):
        enable.measure(record(tmp_path, modes={"pdin": pdin}))


@pytest.mark.parametrize("envelope, message", [
    (lambda time: np.zeros(len(time)), "env never switches"),
    (lambda time: np.ones(len(time)), "env never switches"),
    (lambda time: 1 - stepped(time), "env is on at the start of the record, so the modes run does not start with "
                                     "the tone off"),
    (stepped, r"env rises at 0\.950 ns, not once on, off and on again"),
    (lambda time: stepped(time) - stepped(time, 6.7e-9, 6.8e-9),
     r"env rises at 0\.950 ns, falls at 6\.750 ns, not once on, off and on again"),
    (lambda time: keyed(time) - stepped(time, 13e-9, 13.1e-9),
     r"env rises at 0\.950 ns, falls at 6\.750 ns, rises at 7\.000 ns, falls at 13\.050 ns, not once on, off and "
     r"on again \(the onset, the end and the restart of the burst\)"),
    (lambda time: keyed(time) + 0.2 * (stepped(time, 6.7e-9, 6.8e-9) - stepped(time, 6.95e-9, 7.05e-9)),
     r"env does not settle off after its fall at 6\.7\d\d ns"),
])
def test_modes_run_without_one_burst_and_restart_fails(tmp_path, envelope, message):
    with pytest.raises(MeasurementError, match=message):
        enable.measure(record(tmp_path, modes={"envelope": envelope}))


@pytest.mark.parametrize("source, message", [
    (lambda time: np.zeros(len(time)), r"tone is not on at the rated drive after the onset, src is at 0\.0% of the "
                                       r"enable run's amplitude in the cycle from 1\.0\d\d ns"),
    (lambda time: 0.5 * keyed(time), r"tone is not on at the rated drive after the onset, src is at (49\.9|50\.\d)%"),
    (lambda time: keyed(time) * stepped(time, 2e-9, 2.1e-9),
     r"tone is not on at the rated drive after the onset, src is at 0\.0%"),
    (lambda time: np.where(np.abs(time - 4e-9) < 0.3e-9, 0.5, 1.0) * keyed(time),
     r"tone is not on at the rated drive after the onset, src is at \d+\.\d% .* from 3\.6\d\d ns"),
    (lambda time: np.where(np.abs(time - 9e-9) < 0.3e-9, 0.5, 1.0) * keyed(time),
     r"tone is not on at the rated drive after the restart, src is at \d+\.\d% .* from 8\.6\d\d ns"),
    (stepped, r"src reaches \d+\.\d mV in the gap from 6\.8\d\d to 6\.9\d\d ns, so the tone does not stop"),
    (lambda time: np.where(time > 13e-9, 0.0, 1.0) * keyed(time),
     r"tone does not hold after the PD command, src is at \d+\.\d% .* from (12\.9|13\.0)\d\d ns"),
    (lambda time: np.ones(len(time)), r"src carries a 27 GHz tone of \d+\.\d+ mV before the onset edge"),
    (lambda time: np.maximum(keyed(time), 0.01), r"src carries a 27 GHz tone of 2\.\d+ mV before the onset edge"),
])
def test_modes_run_whose_tone_is_not_on_fails(tmp_path, source, message):
    with pytest.raises(MeasurementError, match=message):
        enable.measure(record(tmp_path, modes={"source": source}))


def test_onset_too_early_fails(tmp_path):
    early = {"envelope": lambda time: keyed(time) - stepped(time) + stepped(time, 0.3e-9, 0.4e-9)}
    with pytest.raises(MeasurementError, match=r"the onset edge starts 0\.3\d\d ns into the modes run, short of the "
                                               r"0\.5 ns with the tone off"):
        enable.measure(record(tmp_path, modes=early))


def test_modes_run_that_does_not_start_quiescent_fails(tmp_path):
    def waking(time):
        return -0.02 * np.exp(-time / 0.3e-9)

    with pytest.raises(MeasurementError, match=r"collector 1 spans \d+\.\d\d mV before the onset edge, more than "
                                               r"2 mV, so the modes run does not start quiescent"):
        enable.measure(record(tmp_path, modes={"extra": {1: waking}}))

# ============================================================================
# test_returns.py  --  return link edits and the sensitivity block
# ============================================================================

import pytest

from clevra import returns
from clevra.waveform import MeasurementError
from conftest import CASES, case_text

LINE3 = ".param le3  = 13.4p   re3  = 0.024"

# Figures as carried, and each case's change: S21 at 27 GHz, worst S22 in band (dB), OP1dB (dBm)
NOMINAL = {"s21_27g_db": 15.00, "s22_band_max_db": -8.00, "op1db_dbm": 5.20}
MOVED   = {
    (1, 5): (-0.05, 0.00, -0.02), (1, 10): (-0.10, 0.01, -0.04),
    (2, 5): (-0.02, 0.00, -0.01), (2, 10): (-0.04, 0.00, -0.02),
    (3, 5): (-0.30, 0.20, -0.35), (3, 10): (-0.60, 0.45, -0.70),
}
LINKS = {1: 6.4e-12, 2: 4.7e-12, 3: 13.4e-12}


def synthetic(moved=MOVED, nominal=NOMINAL):
    figures = {None: dict(nominal)}
    for case, change in moved.items():
        figures[case] = {key: nominal[key] + delta for key, delta in zip(nominal, change)}
    return figures


def macro_lines():
    return (CASES / "returns_macro.sp").read_text()


def deck_text():
    return case_text("returns_run.sp")


# ----------------------------------------------------------------------------
# Links and the deck edit
# ----------------------------------------------------------------------------

def test_link_line_drops_its_comment():
    assert returns.link_line(3, CASES / "returns_macro.sp") == LINE3
    assert returns.link_value(LINE3, 3) == pytest.approx(13.4e-12)
    assert returns.link_value(returns.link_line(1, CASES / "returns_macro.sp"), 1) == pytest.approx(6.4e-12)


@pytest.mark.parametrize("times", [0, 2])
def test_link_line_not_once_in_the_macro_fails(tmp_path, times):
    text = macro_lines().replace(".param le2  = 4.7p    re2  = 0.037", "\n".join([".param le2 = 4.7p"] * times))
    macro = tmp_path / "macro.sp"
    macro.write_text(text)
    with pytest.raises(MeasurementError, match=f"sets le2 on {times} lines, not on one"):
        returns.link_line(2, macro)


def test_missing_macro_fails(tmp_path):
    with pytest.raises(MeasurementError, match="is missing, so the return links are unknown"):
        returns.link_line(1, tmp_path / "none.sp")


def test_garbled_link_value_fails():
    with pytest.raises(MeasurementError, match="is not a number"):
        returns.link_value(".param le3 = {lx*2}", 3)
    with pytest.raises(MeasurementError, match="gives no value of le3"):
        returns.link_value(".param lc3 = 13.5p", 3)


@pytest.mark.parametrize("stage, added, expected", [
    (3, 5, ".param le3  = 18.4p   re3  = 0.024"),
    (3, 10, ".param le3  = 23.4p   re3  = 0.024"),
    (1, 10, ".param le1  = 16.4p    re1  = 0.059"),
])
def test_deck_edit_changes_only_its_line(stage, added, expected):
    text = deck_text()
    line = returns.link_line(stage, CASES / "returns_macro.sp")
    edited = returns.with_link(text, stage, added, line, "deck")
    before, after = text.split("\n"), edited.split("\n")
    changed = [index for index, (old, new) in enumerate(zip(before, after)) if old != new]
    assert len(before) == len(after)
    assert len(changed) == 1
    assert before[changed[0]] == line
    assert after[changed[0]] == expected

    # clevra_pc's links of the same name stay as they were
    assert ".param le1   = 4.7p    re1   = 0.034" in after


def test_deck_edit_of_a_missing_line_fails():
    text = deck_text().replace(LINE3, ".param le3  = 15.0p   re3  = 0.024")
    with pytest.raises(MeasurementError, match="holds the line '.param le3  = 13.4p   re3  = 0.024' 0 times"):
        returns.with_link(text, 3, 5, LINE3, "deck")


def test_deck_edit_of_a_line_held_twice_fails():
    text = deck_text().replace(LINE3, f"{LINE3}\n{LINE3}")
    with pytest.raises(MeasurementError, match="2 times, not once"):
        returns.with_link(text, 3, 5, LINE3, "deck")


def test_written_case_has_its_cells_and_one_raised_link(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    source = tmp_path / "spec" / "sparam" / "slow_hot"
    source.mkdir(parents=True)
    (source / "run.sp").write_text(deck_text())
    (source / "cells.spice").write_text("* cells\n")
    links = {stage: returns.link_line(stage, CASES / "returns_macro.sp") for stage in returns.RETURNS}

    vdd = returns.write_case(source, tmp_path / "case", (2, 5), links)
    text = (tmp_path / "case" / "run.sp").read_text()
    assert vdd == pytest.approx(1.08)
    assert f".include {source / 'cells.spice'}" in text.split("\n")
    assert ".include cells.spice" not in text
    assert ".param le2  = 9.7p    re2  = 0.037" in text
    assert LINE3 in text and ".param le2  = 4.7p    re2  = 0.037" not in text
    assert "set num_threads=1" in (tmp_path / "case" / ".spiceinit").read_text()


def test_deck_of_other_links_fails_even_as_carried(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    source = tmp_path / "run"
    source.mkdir()
    (source / "run.sp").write_text(deck_text().replace(LINE3, ".param le3  = 8.0p   re3  = 0.024"))
    (source / "cells.spice").write_text("* cells\n")
    links = {stage: returns.link_line(stage, CASES / "returns_macro.sp") for stage in returns.RETURNS}
    with pytest.raises(MeasurementError, match="0 times, not once"):
        returns.write_case(source, tmp_path / "case", None, links)


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasurementError, match="slow_hot is missing, so .* holds no finished compress run"):
        returns.run_case(tmp_path, tmp_path / "out", "compress", (3, 5), {})
    with pytest.raises(MeasurementError, match="slow_hot_sample_4 is missing"):
        returns.run_case(tmp_path, tmp_path / "out", "compress", (3, 5), {}, 4)


# ----------------------------------------------------------------------------
# Figures and block
# ----------------------------------------------------------------------------

def test_changes_have_the_known_sign_and_size():
    change = returns.changes(synthetic())
    assert change[(3, 10)]["op1db_dbm"] == pytest.approx(-0.70)
    assert change[(3, 10)]["s22_band_max_db"] == pytest.approx(0.45)
    assert change[(1, 5)]["s21_27g_db"] == pytest.approx(-0.05)
    assert None not in change


def test_worst_return_in_both_orders():
    change = returns.changes(synthetic())
    assert returns.worst_return(change, "op1db_dbm") == 3
    swapped = dict(MOVED)
    swapped[(1, 10)], swapped[(3, 10)] = MOVED[(3, 10)], MOVED[(1, 10)]
    assert returns.worst_return(returns.changes(synthetic(swapped)), "op1db_dbm") == 1


def test_block_from_synthetic_figures():
    text = returns.block(synthetic(), LINKS, "test run")
    rows = {tuple(line.split()[:3]): line.split()[3:] for line in text.splitlines()
            if line.startswith(("all", "E"))}
    assert rows[("all", "as", "carried")] == ["0", "15.00", "-8.00", "5.20"]
    assert rows[("E3", "13.4", "+10")] == ["-0.60", "+0.45", "-0.70"]
    assert rows[("E1", "6.4", "+5")] == ["-0.05", "0.00", "-0.02"]
    assert rows[("E2", "4.7", "+10")] == ["-0.04", "0.00", "-0.02"]
    assert len(rows) == 7
    flat = " ".join(text.split())
    assert "OP1dB is 5.20 dBm, S21 at 27 GHz 15.00 dB" in flat
    assert "E3 moves both most, OP1dB by -0.70 dB and S21 by -0.60 dB with 10 pH more" in flat
    assert "from the test run." in flat


def test_block_names_each_figure_s_own_worst_return():
    moved = dict(MOVED)
    moved[(1, 10)] = (-0.90, 0.01, -0.04)
    flat = " ".join(returns.block(synthetic(moved), LINKS, "test run").split())
    assert "E3 moves OP1dB most, by -0.70 dB with 10 pH more, and E1 moves S21 most, by -0.90 dB" in flat


def test_signed_change_has_no_negative_zero():
    assert returns.signed(-0.001) == "0.00"
    assert returns.signed(0.004) == "0.00"
    assert returns.signed(-0.006) == "-0.01"
    assert returns.signed(0.25) == "+0.25"


@pytest.mark.parametrize("op1db, verdict", [(5.01, "met"), (4.99, "missed")])
def test_target_line(op1db, verdict):
    figures = synthetic()
    figures[(3, 5)]["op1db_dbm"] = op1db
    line = returns.target_line(figures, LINKS)
    assert f"is {op1db:.2f} dBm against 5 dBm, {verdict}" in line
    assert "le3 13.4 to 18.4 pH" in line


def test_seeded_line_takes_the_least_in_both_orders():
    carried = {1: {"op1db_dbm": 4.90}, 2: {"op1db_dbm": 5.10}}
    line = returns.seeded_line({1: {"op1db_dbm": 4.40}, 2: {"op1db_dbm": 4.80}}, carried)
    assert "is 4.40 dBm (seed 1, 4.90 dBm as carried) against 4.5 dBm, missed" in line
    line = returns.seeded_line({1: {"op1db_dbm": 4.80}, 2: {"op1db_dbm": 4.60}}, carried)
    assert "is 4.60 dBm (seed 2, 5.10 dBm as carried) against 4.5 dBm, met" in line
    with pytest.raises(MeasurementError, match="no seed was run"):
        returns.seeded_line({}, carried)


def test_nominal_rerun_off_the_run_fails():
    returns.check_nominal({"op1db_dbm": 5.205}, {"op1db_dbm": 5.20}, "compress")
    with pytest.raises(MeasurementError, match="gives OP1dB of 5.2200, not the sign-off run's 5.2000"):
        returns.check_nominal({"op1db_dbm": 5.22}, {"op1db_dbm": 5.20}, "compress")


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def synthetic_runner(figures, failing="none"):
    benches = {"sparam": ("s21_27g_db", "s22_band_max_db"), "compress": ("op1db_dbm",)}

    def runner(root, out, bench, case, links, seed=None):
        if case == failing:
            raise MeasurementError(f"{describe(bench, case)} broke")
        return {key: figures[case][key] - (0.5 if seed else 0.0) for key in benches[bench]}
    return runner


def describe(bench, case):
    return returns.describe(bench, case)


def sheet(tmp_path):
    path = tmp_path / "datasheet.rst"
    path.write_text("Title\n\n.. return sensitivity begin\nstale\n.. return sensitivity end\n")
    return path


def test_command_writes_the_block_and_the_targets(tmp_path, monkeypatch, capsys):
    figures = synthetic()
    monkeypatch.setattr(returns, "reference", lambda root, bench, links, seed=None: {
        key: value - (0.5 if seed else 0.0) + (0.1 if seed == 2 else 0.0) for key, value in figures[None].items()})
    path = sheet(tmp_path)
    arguments = [str(tmp_path), str(tmp_path / "out"), "--datasheet", str(path), "--run", "test run",
                 "--macro", str(CASES / "returns_macro.sp"), "--seeds", "2,1", "--jobs", "1"]
    assert returns.main(arguments, synthetic_runner(figures)) == 0
    out = capsys.readouterr().out
    assert "links as carried: le1 6.4 pH, le2 4.7 pH, le3 13.4 pH" in out
    assert "with 5 pH more on E3 (le3 13.4 to 18.4 pH) is 4.85 dBm against 5 dBm, missed" in out
    assert "over seeds 1, 2: least OP1dB at slow_hot with 5 pH more on E3 is 4.35 dBm (seed 1, 4.70 dBm" in out
    text = path.read_text()
    assert "stale" not in text
    assert ".. Written by clevra/returns.py from the test run; make return-sensitivity rewrites it." in text


def test_command_with_a_failed_case_leaves_the_datasheet(tmp_path, monkeypatch, capsys):
    figures = synthetic()
    monkeypatch.setattr(returns, "reference", lambda root, bench, links, seed=None: dict(figures[None]))
    path = sheet(tmp_path)
    arguments = [str(tmp_path), str(tmp_path / "out"), "--datasheet", str(path),
                 "--macro", str(CASES / "returns_macro.sp")]
    assert returns.main(arguments, synthetic_runner(figures, failing=(2, 10))) == 1
    assert "10 pH more on E2 broke" in capsys.readouterr().err
    assert "stale" in path.read_text()


def test_command_without_a_finished_run_fails(tmp_path, capsys):
    path = sheet(tmp_path)
    arguments = [str(tmp_path), str(tmp_path / "out"), "--datasheet", str(path),
                 "--macro", str(CASES / "returns_macro.sp")]
    assert returns.main(arguments, synthetic_runner(synthetic())) == 1
    assert "sparam/slow_hot is missing, so" in capsys.readouterr().err
    assert "stale" in path.read_text()


@pytest.mark.parametrize("seeds", ["9", "1,1", "one"])
def test_unknown_seeds_are_refused(tmp_path, seeds):
    with pytest.raises(SystemExit):
        returns.main([str(tmp_path), str(tmp_path / "out"), "--seeds", seeds])


def test_datasheet_without_the_block_fails_before_any_run(tmp_path, capsys):
    path = tmp_path / "datasheet.rst"
    path.write_text("Title\n")
    ran = []
    arguments = [str(tmp_path), str(tmp_path / "out"), "--datasheet", str(path),
                 "--macro", str(CASES / "returns_macro.sp")]
    assert returns.main(arguments, lambda *task: ran.append(task)) == 1
    assert "must hold the lines '.. return sensitivity begin'" in capsys.readouterr().err
    assert ran == []


def test_garbled_run_fails_naming_its_folder(tmp_path):
    folder = tmp_path / "case"
    folder.mkdir()
    (folder / "run.log").write_text("fixture_vcc_v = 1.08\nfixture_temp_c = 85\n")
    with pytest.raises(MeasurementError, match=f"{folder}: .*does not print fixture_combined"):
        returns.measure(folder, "sparam", 1.08, "test run")
    (folder / "run.log").unlink()
    with pytest.raises(MeasurementError, match="run.log is missing"):
        returns.measure(folder, "compress", 1.08, "test run")


def test_run_that_writes_no_record_fails(tmp_path, monkeypatch):
    class Finished:
        returncode = 0

    monkeypatch.setattr(returns.subprocess, "run", lambda *arguments, **options: Finished())
    with pytest.raises(MeasurementError, match="wrote no sparam.dat"):
        returns.run_deck(tmp_path, "sparam", "test run")
    Finished.returncode = 1
    with pytest.raises(MeasurementError, match="ngspice stopped with code 1 on the test run"):
        returns.run_deck(tmp_path, "sparam", "test run")


def test_finished_run_of_other_links_fails_before_any_run(tmp_path, capsys):
    source = tmp_path / "spec" / "sparam" / "slow_hot"
    source.mkdir(parents=True)
    (source / "run.sp").write_text(deck_text().replace(LINE3, ".param le3  = 8.0p   re3  = 0.024"))
    ran = []
    arguments = [str(tmp_path), str(tmp_path / "out"), "--macro", str(CASES / "returns_macro.sp")]
    assert returns.main(arguments, lambda *task: ran.append(task)) == 1
    assert "slow_hot/run.sp holds the line '.param le3  = 13.4p   re3  = 0.024' 0 times" in capsys.readouterr().err
    assert ran == []

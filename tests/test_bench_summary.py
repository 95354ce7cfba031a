# ============================================================================
# test_bench_summary.py  --  verdict of make benches
# ============================================================================

import shutil
from pathlib import Path

import pytest

from clevra import bench_summary
from clevra.waveform import MeasurementError
from conftest import CASES, case_text

ROOT = Path(__file__).parent.parent

# Rows of the cases' configuration, which includes a limits file as signoff/clevra.toml does
CONFIG = CASES / "bench_config.toml"


@pytest.fixture
def rows():
    return bench_summary.config_rows(CONFIG, root=ROOT)


def judge(name, bench, corner, rows, exit_code=None, text=None):
    text = case_text(name) if text is None else text
    return bench_summary.judge_log(text, bench, corner, bench_summary.bench_rows(rows, bench), exit_code)


def write_logs(root, cases):
    """A project at root with the cases' configuration as signoff/cases.toml, and each (CONFIG/BENCH, case,
    exit code) as the log and exit code of make benches at typical in root/benches."""
    (root / "signoff").mkdir()
    (root / "tests" / "cases").mkdir(parents=True)
    shutil.copy(CONFIG, root / "signoff" / "cases.toml")
    shutil.copy(CASES / "bench_limits.toml", root / "tests" / "cases" / "bench_limits.toml")
    for run, case, exit_code in cases:
        config, bench = run.split("/")
        folder = root / "benches" / config
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{bench}.typical.log").write_text(case_text(case))
        (folder / f"{bench}.typical.exit").write_text(f"{exit_code}\n")


def summary(root, *runs):
    return bench_summary.main([str(root / "benches"), "typical", *runs, "--configs", str(root / "signoff")])


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

def test_included_rows_keep_their_stretch_mark(rows):
    assert rows["pae"]["stretch"] is True
    assert rows["op1db_stretch"]["stretch"] is True
    assert not rows["op1db"].get("stretch")


def test_bench_rows_leave_out_seeded_rows(rows):
    assert set(bench_summary.bench_rows(rows, "compress")) == {"op1db", "vce_peak", "pae", "op1db_stretch"}
    assert set(bench_summary.bench_rows(rows, "enable")) == {"enable_peak"}


def test_project_configuration_marks_the_stretch_rows():
    rows = bench_summary.config_rows(ROOT / "signoff" / "clevra.toml")
    assert {name for name, row in rows.items() if row.get("stretch")} == {"pae", "op1db_stretch"}


def test_missing_include_fails(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "a.toml").write_text('include = "signoff/gone.toml"\n')
    with pytest.raises(MeasurementError, match="gone.toml is missing"):
        bench_summary.config_rows(tmp_path / "signoff" / "a.toml")


def test_garbled_configuration_fails(tmp_path):
    (tmp_path / "a.toml").write_text("[[spec]\nname = \n")
    with pytest.raises(MeasurementError, match="cannot be read"):
        bench_summary.config_rows(tmp_path / "a.toml", root=tmp_path)


# ----------------------------------------------------------------------------
# One log
# ----------------------------------------------------------------------------

def test_all_met(rows):
    failures, stretch = judge("bench_all_met.log", "compress", "typical", rows, 0)
    assert failures == []
    assert stretch == []


def test_missed_binding_row_fails(rows):
    failures, stretch = judge("bench_binding_missed.log", "compress", "typical", rows, 1)
    assert len(failures) == 1
    assert failures[0].startswith("row vce_peak missed: 1.61234 V (at most 1.6)")
    assert stretch == []


def test_missed_stretch_row_gates_nothing(rows):
    failures, stretch = judge("bench_stretch_missed.log", "compress", "typical", rows, 0)
    assert failures == []
    assert len(stretch) == 1
    assert stretch[0].startswith("stretch row pae missed, gates nothing: 8.15193 %")


@pytest.mark.parametrize("reverse", [False, True])
def test_binding_and_stretch_misses_in_either_order(rows, reverse):
    text = case_text("bench_binding_missed.log").replace("row pae, met on the schematic: 12.4",
                                                         "row pae, missed on the schematic: 8.2")
    lines = text.splitlines()
    rows_printed = [line for line in lines if line.startswith("row ")]
    others = [line for line in lines if not line.startswith("row ")]
    ordered = rows_printed[::-1] if reverse else rows_printed
    text = "\n".join(others[:-1] + ordered + others[-1:]) + "\n"
    failures, stretch = judge(None, "compress", "typical", rows, 1, text)
    assert [failure.split(":")[0] for failure in failures] == ["row vce_peak missed"]
    assert [line.split(":")[0] for line in stretch] == ["stretch row pae missed, gates nothing"]


def test_bench_with_no_value_fails(rows):
    failures, _ = judge("bench_not_measured.log", "enable", "typical", rows, 1)
    assert failures[0].startswith("no value: the post of bench enable exited with 1: clevra.enable: collector 1 "
                                  "has not settled")
    assert failures[1].startswith("row enable_peak not measured: 1 of 1 runs gave no value")
    assert len(failures) == 2


def test_figure_printed_as_none_fails(rows):
    text = case_text("bench_all_met.log").replace("op1db_dbm=7.4115", "op1db_dbm=none")
    failures, _ = judge(None, "compress", "typical", rows, 0, text)
    assert failures == ["no value for op1db_dbm"]


def test_summary_without_figures_fails(rows):
    text = case_text("bench_all_met.log")
    summary = next(line for line in text.splitlines() if line.startswith("compress typical: "))
    text = text.replace(summary, "compress typical: no line 'name = number' was printed")
    failures, _ = judge(None, "compress", "typical", rows, 1, text)
    assert failures[0] == "no value: no line 'name = number' was printed"


def test_truncated_log_fails(rows):
    failures, _ = judge("bench_truncated.log", "compress", "typical", rows, 0)
    assert "row pae is not printed" in failures
    assert "the log does not end in signoff sim's closing line, so it is cut short" in failures


def test_empty_log_fails(rows):
    assert judge(None, "compress", "typical", rows, 0, "") == (["the log is empty"], [])


def test_log_of_another_corner_fails(rows):
    failures, _ = judge("bench_all_met.log", "compress", "fast_cold", rows, 0)
    assert failures[0] == "the log holds 0 summary lines 'compress fast_cold:', not one"


def test_garbled_row_line_fails(rows):
    text = case_text("bench_all_met.log").replace("row op1db, met on the schematic:", "row op1db met:")
    failures, _ = judge(None, "compress", "typical", rows, 0, text)
    assert failures == ["unread row line: row op1db met: 7.41146 dBm (at least 4) at typical",
                        "row op1db is not printed"]


def test_unknown_row_status_fails(rows):
    text = case_text("bench_all_met.log").replace("row op1db, met on", "row op1db, waived on")
    failures, _ = judge(None, "compress", "typical", rows, 0, text)
    assert failures[0].startswith("unread row line: row op1db, waived on the schematic")


def test_nonzero_exit_with_a_clean_log_fails(rows):
    failures, _ = judge("bench_all_met.log", "compress", "typical", rows, 1)
    assert failures == ["signoff sim exited with 1, and the log shows no failure"]


# ----------------------------------------------------------------------------
# Every bench
# ----------------------------------------------------------------------------

def test_main_passes_with_a_stretch_miss_only(tmp_path, capsys):
    write_logs(tmp_path, [("cases/compress", "bench_stretch_missed.log", 0),
                          ("cases/enable", "bench_enable_met.log", 0)])
    assert summary(tmp_path, "cases/compress", "cases/enable") == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0].startswith("note cases compress at typical: stretch row pae missed, gates nothing")
    assert out[-1] == "benches: all 2 benches gave their figures and met every binding row at typical"


@pytest.mark.parametrize("first, second", [(("cases/compress", "bench_binding_missed.log", 1),
                                            ("cases/enable", "bench_enable_met.log", 0)),
                                           (("cases/enable", "bench_enable_met.log", 0),
                                            ("cases/compress", "bench_binding_missed.log", 1))])
def test_main_names_the_failed_bench_and_row(tmp_path, capsys, first, second):
    write_logs(tmp_path, [first, second])
    runs = [first[0], second[0]]
    assert summary(tmp_path, *runs) == 1
    out = capsys.readouterr().out.splitlines()
    assert out[0].startswith("FAIL cases compress at typical: row vce_peak missed: 1.61234 V")
    assert out[-1] == "benches: 1 of 2 benches failed at typical (cases/compress)"


def test_main_fails_on_a_bench_with_no_value(tmp_path, capsys):
    write_logs(tmp_path, [("cases/enable", "bench_not_measured.log", 1)])
    assert summary(tmp_path, "cases/enable") == 1
    assert "FAIL cases enable at typical: row enable_peak not measured" in capsys.readouterr().out


def test_main_fails_on_a_missing_log_or_exit_code(tmp_path, capsys):
    write_logs(tmp_path, [("cases/compress", "bench_all_met.log", 0), ("cases/enable", "bench_enable_met.log", 0)])
    (tmp_path / "benches" / "cases" / "compress.typical.log").unlink()
    (tmp_path / "benches" / "cases" / "enable.typical.exit").unlink()
    assert summary(tmp_path, "cases/compress", "cases/enable") == 1
    out = capsys.readouterr().out
    assert "compress.typical.log is missing" in out
    assert "enable.typical.exit is missing, so signoff sim did not finish" in out


def test_main_fails_on_a_garbled_exit_code(tmp_path, capsys):
    write_logs(tmp_path, [("cases/compress", "bench_all_met.log", 0)])
    (tmp_path / "benches" / "cases" / "compress.typical.exit").write_text("killed\n")
    assert summary(tmp_path, "cases/compress") == 1
    assert "holds 'killed', not an exit code" in capsys.readouterr().out


def test_main_fails_on_a_run_without_its_configuration(tmp_path, capsys):
    assert summary(tmp_path, "compress") == 1
    assert capsys.readouterr().out == "benches: compress is not CONFIG/BENCH\n"

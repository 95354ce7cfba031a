# ============================================================================
# test_results.py  --  bench results table against limits
# ============================================================================

from pathlib import Path

import pytest

from clevra import results
from conftest import case_text

LIMITS = '''
[[corner]]
name = "typical"

[[corner]]
name = "slow_hot"

[[spec]]
name   = "gain"
figure = "amp.gain_db"
min    = 10
unit   = "dB"

[[spec]]
name   = "peak"
figure = "amp.peak_v"
max    = 1.6
unit   = "V"

[[spec]]
name    = "leak"
figure  = "idle.i_ua"
max     = 2
corners = ["slow_hot"]

[[spec]]
name    = "gain_mismatch"
figure  = "amp.gain_db"
min     = 10
samples = 8

[[spec]]
name    = "efficiency"
figure  = "amp.pae_pct"
min     = 12
stretch = true
'''


def run(tmp_path, logs, corner="typical", capsys=None, extra=("--strict",)):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    for name, text in logs.items():
        (tmp_path / name).write_text(text)
    code = results.main([str(tmp_path), corner, "--limits", str(limits), *extra])
    return code, capsys.readouterr() if capsys else None


def rows(output):
    body = output.split("\n\n", 1)[0].splitlines()[2:]
    return {line.split()[0]: line.split()[1:] for line in body}


AMP  = ("amp typical: gain_db=12.5, peak_v=1.6, pae_pct=9.5\n"
        "amp typical mismatch: gain_db=9.1..13(sigma 1), peak_v=1.5..1.7(sigma 0.1), pae_pct=9..10(sigma 0.5)\n")
IDLE = "idle typical: i_ua=3.5\n"


def test_table_of_passing_rows(tmp_path, capsys):
    code, captured = run(tmp_path, {"amp.typical.log": AMP, "idle.typical.log": IDLE}, capsys=capsys)
    table = rows(captured.out)
    assert code == 0
    assert table["gain"] == ["amp.gain_db", ">=", "10", "dB", "12.5", "pass"]
    assert table["peak"] == ["amp.peak_v", "<=", "1.6", "V", "1.6", "pass"]
    assert table["leak"] == ["idle.i_ua", "<=", "2", "3.5", "n/a"]
    assert table["gain_mismatch"] == ["amp.gain_db", ">=", "10", "12.5", "pass", "(nominal)"]
    assert table["efficiency"] == ["amp.pae_pct", ">=", "12", "9.5", "FAIL", "(stretch)"]


def test_failing_row_sets_the_exit_code(tmp_path, capsys):
    code, captured = run(tmp_path, {"amp.typical.log": AMP.replace("gain_db=12.5", "gain_db=9.99"),
                                    "idle.typical.log": IDLE}, capsys=capsys)
    assert code == 1
    assert rows(captured.out)["gain"][-1] == "FAIL"


def test_failing_row_alone_passes_without_strict(tmp_path, capsys):
    code, captured = run(tmp_path, {"amp.typical.log": AMP.replace("gain_db=12.5", "gain_db=9.99"),
                                    "idle.typical.log": IDLE}, capsys=capsys, extra=())
    assert code == 0
    assert rows(captured.out)["gain"][-1] == "FAIL"


def test_bench_not_configured_is_not_built(tmp_path, capsys):
    config = tmp_path / "config.toml"
    config.write_text('[[bench]]\nname = "amp"\ndeck = "amp.sp"\n')
    code, captured = run(tmp_path, {"amp.typical.log": AMP}, capsys=capsys, extra=("--config", str(config)))
    assert code == 0
    assert rows(captured.out)["leak"][-2:] == ["not", "built"]


def test_bench_configured_but_silent_is_missing(tmp_path, capsys):
    config = tmp_path / "config.toml"
    config.write_text('[[bench]]\nname = "amp"\ndeck = "amp.sp"\n[[bench]]\nname = "idle"\ndeck = "idle.sp"\n')
    code, captured = run(tmp_path, {"amp.typical.log": AMP}, capsys=capsys, extra=("--config", str(config)))
    assert code == 1
    assert rows(captured.out)["leak"][-1] == "missing"


def test_row_held_at_this_corner_only(tmp_path, capsys):
    code, captured = run(tmp_path, {"amp.slow_hot.log": AMP.replace("typical", "slow_hot"),
                                    "idle.slow_hot.log": IDLE.replace("typical", "slow_hot")}, "slow_hot", capsys)
    assert code == 1
    assert rows(captured.out)["leak"][-1] == "FAIL"


@pytest.mark.parametrize("logs, missing", [
    ({"amp.typical.log": AMP}, ["leak"]),
    ({"amp.typical.log": AMP.replace("peak_v=1.6", "peak_v=none"), "idle.typical.log": IDLE}, ["peak"]),
    ({"amp.typical.log": AMP.replace(", pae_pct=9.5\n", " and 1 more\n"), "idle.typical.log": IDLE}, ["efficiency"]),
    ({"amp.typical.log": "amp typical: ngspice: Error: no such vector s21; see build/run.log\n",
      "idle.typical.log": IDLE}, ["gain", "peak", "gain_mismatch", "efficiency"]),
    ({"amp.typical.log": AMP.split("\n", 1)[1], "idle.typical.log": IDLE},
     ["gain", "peak", "gain_mismatch", "efficiency"]),
])
def test_missing_figures(tmp_path, capsys, logs, missing):
    code, captured = run(tmp_path, logs, capsys=capsys)
    table = rows(captured.out)
    assert code == 1
    assert sorted(name for name, cells in table.items() if cells[-1] == "missing") == sorted(missing)


def test_unknown_corner_fails(tmp_path, capsys):
    code, captured = run(tmp_path, {"amp.typical.log": AMP}, "nocorner", capsys)
    assert code == 1 and "no corner nocorner" in captured.err


def test_missing_limits_fail(tmp_path, capsys):
    assert results.main([str(tmp_path), "typical", "--limits", str(tmp_path / "absent.toml")]) == 1
    assert "missing" in capsys.readouterr().err


def test_signoff_printout_and_project_limits(tmp_path, capsys):
    (tmp_path / "sparam.typical.log").write_text(case_text("sparam.typical.log"))
    code = results.main([str(tmp_path), "typical", "--strict"])
    table = rows(capsys.readouterr().out)
    assert code == 1
    assert table["s21_27g"][-2:] == ["-6.2879", "FAIL"]
    assert table["s11_band"][-2:] == ["-16.391", "pass"]
    assert table["mu"][-2:] == ["2.3333", "pass"]
    assert table["op1db"][-1] == "missing"
    assert Path(results.LIMITS).name == "clevra.limits.toml"

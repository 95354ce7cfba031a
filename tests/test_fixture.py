# ============================================================================
# test_fixture.py  --  tile supply and reference current checks
# ============================================================================

import pytest

from clevra import fixture
from clevra.waveform import MeasurementError


def write_log(path, vcc=1.2, currents=(1.5, 1.5, 3.0), pins=(0.9, 0.9, 0.9), repeat=1, combined=0, temp=27.0):
    lines = [f"Doing analysis at TEMP = {temp:f}"]
    for _ in range(repeat):
        lines.append(f"fixture_temp_c = {temp:.10e}")
        lines.append(f"fixture_vcc_v = {vcc:.10e}")
        lines.append(f"fixture_combined = {combined}")
        lines += [f"fixture_iref{pin}_ma = {value:.10e}" for pin, value in enumerate(currents, 1)]
        lines += [f"fixture_iref{pin}_v = {value:.10e}" for pin, value in enumerate(pins, 1)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_rated_tile_passes(tmp_path):
    figures = fixture.check(write_log(tmp_path / "run.log", vcc=1.32), 1.32)
    assert figures["fixture_vcc_offset_mv"] == pytest.approx(0, abs=1e-9)
    assert figures["fixture_iref_error_pct"] == pytest.approx(0, abs=1e-9)


def test_pin_behind_the_grid_fails(tmp_path):
    # 1.309 V is what the untrimmed grid left at the fast corners
    with pytest.raises(MeasurementError, match="11.0 mV"):
        fixture.check(write_log(tmp_path / "run.log", vcc=1.309), 1.32)


def test_pin_within_its_tolerance_is_reported(tmp_path):
    figures = fixture.check(write_log(tmp_path / "run.log", vcc=1.3195), 1.32)
    assert figures["fixture_vcc_offset_mv"] == pytest.approx(-0.5)


@pytest.mark.parametrize("pin", [1, 2, 3])
def test_short_reference_fails_on_its_pin(tmp_path, pin):
    currents = [1.5, 1.5, 3.0]
    currents[pin - 1] *= 0.973
    with pytest.raises(MeasurementError, match=f"IREF{pin} .* 2.7 % below"):
        fixture.check(write_log(tmp_path / "run.log", currents=currents), 1.2)


def test_high_reference_fails(tmp_path):
    with pytest.raises(MeasurementError, match="IREF3 .* above"):
        fixture.check(write_log(tmp_path / "run.log", currents=(1.5, 1.5, 3.06)), 1.2)


def test_halved_reference_three_fails(tmp_path):
    # IREF3 is rated at twice the others, so 1.5 mA on it is half its current
    with pytest.raises(MeasurementError, match="IREF3"):
        fixture.check(write_log(tmp_path / "run.log", currents=(1.5, 1.5, 1.5)), 1.2)


@pytest.mark.parametrize("order", [(0.996, 1.006), (1.006, 0.996)])
def test_worst_pin_is_picked_in_either_order(tmp_path, order):
    currents = (1.5 * order[0], 1.5, 3.0 * order[1])
    figures = fixture.check(write_log(tmp_path / "run.log", currents=currents), 1.2)
    worst = 3 if order[1] == 1.006 else 1
    assert figures["fixture_iref_error_pin"] == worst
    assert abs(figures["fixture_iref_error_pct"]) == pytest.approx(0.6)


def test_every_printed_point_is_held(tmp_path):
    log = tmp_path / "run.log"
    pins = ["fixture_iref1_v = 0.9", "fixture_iref2_v = 0.9", "fixture_iref3_v = 0.9"]
    good = ["fixture_temp_c = 27", "fixture_vcc_v = 1.2", "fixture_iref1_ma = 1.5", "fixture_iref2_ma = 1.5", "fixture_iref3_ma = 3.0"]
    bad = ["fixture_temp_c = 27", "fixture_vcc_v = 1.2", "fixture_iref1_ma = 1.38", "fixture_iref2_ma = 1.5", "fixture_iref3_ma = 3.0"]
    log.write_text("\n".join(good + pins + bad + pins + ["fixture_combined = 0"]) + "\n")
    with pytest.raises(MeasurementError, match="IREF1"):
        fixture.check(log, 1.2)


def test_pin_beyond_its_compliance_is_counted_not_held(tmp_path):
    # A macro that holds IREF3 at VCC takes nothing from it, which is its own fault
    log = write_log(tmp_path / "run.log", currents=(1.5, 1.5, 0.0), pins=(0.9, 0.9, 1.2))
    figures = fixture.check(log, 1.2)
    assert figures["fixture_pins_beyond_compliance"] == 1
    assert figures["fixture_iref_error_pct"] == pytest.approx(0, abs=1e-9)


def test_pin_just_within_its_compliance_is_held(tmp_path):
    log = write_log(tmp_path / "run.log", currents=(1.5, 1.5, 2.7), pins=(0.9, 0.9, 1.049))
    with pytest.raises(MeasurementError, match="IREF3 .* 10.0 % below"):
        fixture.check(log, 1.2)


def test_run_ratings_hold_only_their_pins(tmp_path):
    # clevra_pc with IREF3B's source off
    log = write_log(tmp_path / "run.log", currents=(3.0, 3.0, 2.991, 0.0), pins=(0.9, 0.9, 0.9, 0.6), combined=1)
    figures = fixture.check(log, 1.2, ratings={1: 3.0, 2: 3.0, 3: 3.0})
    assert figures["fixture_iref_error_pct"] == pytest.approx(-0.3, abs=1e-9)
    assert figures["fixture_iref_error_pin"] == 3
    with pytest.raises(MeasurementError, match=r"IREF3B takes 0\.0000 mA, 100\.0 % below its rated 3 mA"):
        fixture.check(log, 1.2)


def test_run_rating_is_held(tmp_path):
    log = write_log(tmp_path / "run.log", currents=(3.0, 3.0, 3.0, 3.0), pins=(0.9,) * 4, combined=1)
    assert fixture.check(log, 1.2, ratings={1: 3.0, 2: 3.0, 3: 3.0, 4: 3.0})["fixture_iref_error_pct"] == 0
    with pytest.raises(MeasurementError, match=r"IREF3B takes 3\.0000 mA, 100\.0 % above its rated 1\.5 mA"):
        fixture.check(log, 1.2, ratings={1: 3.0, 2: 3.0, 3: 3.0, 4: 1.5})


@pytest.mark.parametrize("ratings, message", [
    ({1: 1.5, 4: 1.5}, "has no reference pin 4"),
    ({1: 1.5, 3: 0.0}, "IREF3 cannot be held to 0 mA"),
])
def test_wrong_run_ratings_fail(tmp_path, ratings, message):
    with pytest.raises(MeasurementError, match=message):
        fixture.check(write_log(tmp_path / "run.log"), 1.2, ratings=ratings)


def test_unequal_points_fail(tmp_path):
    log = write_log(tmp_path / "run.log")
    log.write_text(log.read_text() + "fixture_vcc_v = 1.2\n")
    with pytest.raises(MeasurementError, match="unequal"):
        fixture.check(log, 1.2)


def test_supply_only_needs_no_currents(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("fixture_vcc_v = 1.08\n")
    figures = fixture.check(log, 1.08, currents=False)
    assert set(figures) == {"fixture_vcc_offset_mv"}


def test_missing_current_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("fixture_vcc_v = 1.2\nfixture_combined = 0\nfixture_iref1_ma = 1.5\nfixture_iref3_ma = 3.0\n")
    with pytest.raises(MeasurementError, match="fixture_iref2_ma"):
        fixture.check(log, 1.2)


def test_garbled_value_fails(tmp_path):
    log = write_log(tmp_path / "run.log", vcc=1.32)
    log.write_text(log.read_text().replace("fixture_iref2_ma = 1.5000000000e+00", "fixture_iref2_ma = nan"))
    with pytest.raises(MeasurementError, match="fixture_iref2_ma"):
        fixture.check(log, 1.32)


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        fixture.check(tmp_path / "run.log", 1.2)


def test_corner_supply_must_be_set(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(MeasurementError, match="SIGNOFF_VDD"):
        fixture.corner_supply()
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    assert fixture.corner_supply() == 1.08


def test_bench_includes_become_absolute(tmp_path):
    text = ".include fixture.sp\n.control\n.include fixture_hold.sp\n.endc\n.include /elsewhere/cells.sp\n"
    rewritten = fixture.bench_includes(text)
    assert f".include {fixture.BENCHES / 'fixture.sp'}" in rewritten
    assert f".include {fixture.BENCHES / 'fixture_hold.sp'}" in rewritten
    assert ".include /elsewhere/cells.sp" in rewritten


# ----------------------------------------------------------------------------
# Reference law over temperature
# ----------------------------------------------------------------------------
# Each pin's current rises in proportion to absolute temperature from its
# rating at 27 C: 358.15 / 300.15 = 1.19324 at 85 C, 253.15 / 300.15 =
# 0.84341 at -20 C.

@pytest.mark.parametrize("temp, law", [(85.0, 1.19324), (-20.0, 0.84341), (27.0, 1.0)])
def test_reference_law(temp, law):
    assert fixture.reference_law(temp) == pytest.approx(law, abs=1e-5)


@pytest.mark.parametrize("temp, law", [(85.0, 1.19324), (-20.0, 0.84341)])
def test_currents_are_held_to_the_law(tmp_path, temp, law):
    currents = (1.5 * law, 1.5 * law, 3.0 * law)
    figures = fixture.check(write_log(tmp_path / "run.log", currents=currents, temp=temp), 1.2)
    assert figures["fixture_iref_error_pct"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("temp, other", [(85.0, -20.0), (-20.0, 85.0)])
def test_currents_of_the_other_end_fail(tmp_path, temp, other):
    law = fixture.reference_law(other)
    with pytest.raises(MeasurementError, match=f"IREF1 .* at {temp:g} C"):
        fixture.check(write_log(tmp_path / "run.log", currents=(1.5 * law, 1.5 * law, 3.0 * law), temp=temp), 1.2)


def test_rated_currents_at_85_c_fail(tmp_path):
    # 1.5 mA is 16 % below the 1.79 mA that the law gives at 85 C
    with pytest.raises(MeasurementError, match="16.2 % below its rated 1.79 mA at 85 C"):
        fixture.check(write_log(tmp_path / "run.log", temp=85.0), 1.2)


def test_run_without_its_temperature_fails(tmp_path):
    log = write_log(tmp_path / "run.log")
    log.write_text("\n".join(line for line in log.read_text().splitlines() if "fixture_temp_c" not in line))
    with pytest.raises(MeasurementError, match="fixture_temp_c"):
        fixture.check(log, 1.2)


def test_temperature_below_absolute_zero_fails():
    with pytest.raises(MeasurementError, match="absolute zero"):
        fixture.reference_law(-300.0)

# ============================================================================
# test_generate.py  --  checks of the device table generator
# ============================================================================

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import generate  # noqa: E402
from generate import TableError  # noqa: E402

CLEAN = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"


def unit_line(ic, ib=1e-6, vbe=0.86, err=1e-7, flow=1e9, y21=0.0137,
              fhigh=1e10, h21=28.0, y11imag=4.8e-4):
    return (f"UNIT ic {ic:.6g} ib {ib:.6g} vbe {vbe} err {err} iterations 4 "
            f"flow {flow:g} y21 {y21} fhigh {fhigh:g} h21 {h21} y11imag {y11imag}")


def unit_output(**overrides):
    return "\n".join(unit_line(current * 1e-3, **overrides)
                     for current in generate.UNIT_CURRENTS_MA)


def switch_records(**overrides):
    records = {}
    for supply in generate.SUPPLIES:
        records[("pmos_series", round(supply, 6))] = 5e-5
        records[("nmos_shunt", round(supply, 6))] = -2.5e-4
    records[("pmos_off", round(generate.LEAK_VOLTAGE, 6))] = 4e-11
    records[("nmos_off", round(generate.LEAK_VOLTAGE, 6))] = -6e-11
    records.update(overrides)
    return records


# ============================================================================
# Log checks
# ============================================================================

def test_clean_log_passes():
    assert generate.check_log("run", CLEAN, "", 27) == (1, 0)


def test_error_line_fails():
    with pytest.raises(TableError, match="Error"):
        generate.check_log("run", CLEAN, "Error: no such device xunit\n", 27)


def test_transient_fallback_fails():
    with pytest.raises(TableError):
        generate.check_log("run", CLEAN, "Note: Transient op started\n", 27)


def test_wrong_temperature_fails():
    with pytest.raises(TableError, match="85"):
        generate.check_log("run", CLEAN.replace("TEMP = 27", "TEMP = 85"), "", 27)


def test_no_analysis_fails():
    with pytest.raises(TableError, match="no analysis"):
        generate.check_log("run", "UNIT ic 1\n", "", 27)


def test_completed_gmin_stepping_is_counted():
    stderr = ("Note: Starting dynamic gmin stepping\n"
              "Warning: singular matrix:  check node b\n"
              "Note: Dynamic gmin stepping completed\n")
    assert generate.check_log("run", CLEAN, stderr, 27) == (1, 1)


def test_singular_matrix_outside_stepping_fails():
    with pytest.raises(TableError, match="outside"):
        generate.check_log("run", CLEAN, "Warning: singular matrix:  check node b\n", 27)


def test_unfinished_gmin_stepping_fails():
    with pytest.raises(TableError, match="did not complete"):
        generate.check_log("run", CLEAN, "Note: Starting dynamic gmin stepping\n", 27)


def test_other_warning_fails():
    stderr = "Warning, ngspice assumes default parameter(s) for ac simulation\n"
    with pytest.raises(TableError):
        generate.check_log("run", CLEAN, stderr, 27)


# ============================================================================
# Templates
# ============================================================================

def test_fill_replaces_every_placeholder():
    assert generate.fill("v1 a 0 @VOLTAGE@ @VOLTAGE@", {"VOLTAGE": "1.2"}) == "v1 a 0 1.2 1.2"


def test_fill_missing_value_fails():
    with pytest.raises(TableError, match="@TEMP@"):
        generate.fill(".temp @TEMP@", {})


def test_fill_unused_value_fails():
    with pytest.raises(TableError, match="WIDTH"):
        generate.fill(".temp @TEMP@", {"TEMP": 27, "WIDTH": 1})


def test_decks_fill_completely(tmp_path):
    header = tmp_path / "header.sp"
    for deck in (generate.unit_deck(header, 85), generate.switch_deck(header, -20, 0.13, 55.0)):
        assert "@" not in deck.replace("$&", "")
    assert "0.00075" in generate.unit_deck(header, 27)


# ============================================================================
# Parsing and derived figures
# ============================================================================

def test_unit_figures_from_known_record():
    records = generate.parse_unit("run", unit_output())
    rows = generate.unit_rows("run", "hbt_typ", 27, records)
    row = rows[generate.UNIT_CURRENTS_MA.index(0.75)]
    assert row["ic_ma"] == pytest.approx(0.75)
    assert row["density"] == pytest.approx(0.75 / 0.063)
    assert row["beta"] == pytest.approx(750)
    assert row["gm_over_ic"] == pytest.approx(0.0137 / 0.75e-3)
    assert row["ft_ghz"] == pytest.approx(280.0)
    assert row["cin_ff"] == pytest.approx(4.8e-4 / (2 * math.pi * 1e10) * 1e15)


def test_missing_unit_point_fails():
    text = "\n".join(unit_output().splitlines()[:-1])
    records = generate.parse_unit("run", text)
    with pytest.raises(TableError, match="8 unit points"):
        generate.unit_rows("run", "hbt_typ", 27, records)


def test_garbled_unit_line_fails():
    text = unit_output().replace("UNIT ic", "xUNIT ic", 1)
    with pytest.raises(TableError, match="garbled"):
        generate.parse_unit("run", text)


def test_unit_field_not_a_number_fails():
    text = unit_output().replace("vbe 0.86", "vbe nan", 1)
    with pytest.raises(TableError):
        generate.parse_unit("run", text)


def test_unconverged_search_fails():
    records = generate.parse_unit("run", unit_output(err=1e-3))
    with pytest.raises(TableError, match="search"):
        generate.unit_rows("run", "hbt_typ", 27, records)


def test_wrong_ac_frequency_fails():
    records = generate.parse_unit("run", unit_output(fhigh=1e9))
    with pytest.raises(TableError, match="AC ran"):
        generate.unit_rows("run", "hbt_typ", 27, records)


def test_switch_figures_from_known_record():
    row = generate.switch_row("run", "mos_tt", 27, switch_records(), 55.0)
    assert row[("pmos_series", 1.08)] == pytest.approx(0.02 / 5e-5 * 55.0)
    assert row[("nmos_shunt", 1.32)] == pytest.approx(0.02 / 2.5e-4 * 55.0)
    assert row["pmos_off"] == pytest.approx(4e-11 / 55.0 * 1e12)
    assert row["nmos_off"] == pytest.approx(6e-11 / 55.0 * 1e12)


def test_switch_figures_follow_the_finger():
    narrow = generate.switch_row("run", "mos_ss", -20, switch_records(), 10.0)
    wide = generate.switch_row("run", "mos_ss", -20, switch_records(), 55.0)
    assert wide[("pmos_series", 1.2)] == pytest.approx(5.5 * narrow[("pmos_series", 1.2)])
    assert narrow["pmos_off"] == pytest.approx(5.5 * wide["pmos_off"])


def test_switch_deck_takes_the_finger(tmp_path):
    deck = generate.switch_deck(tmp_path / "header.sp", -20, 0.3, 55.0)
    assert ".param width     = 5.5e-05" in deck
    assert ".param length    = 3e-07" in deck


def test_switch_current_in_wrong_direction_fails():
    records = switch_records(**{})
    records[("nmos_shunt", 1.2)] = 2.5e-4
    with pytest.raises(TableError, match="wrong way"):
        generate.switch_row("run", "mos_tt", 27, records, 10.0)


def test_missing_switch_point_fails():
    records = switch_records()
    del records[("pmos_off", 1.32)]
    with pytest.raises(TableError, match="missing"):
        generate.switch_row("run", "mos_tt", 27, records, 10.0)


def test_repeated_switch_point_fails():
    text = "SWITCH pmos_off 1.32 4e-11\nSWITCH pmos_off 1.32 4e-11\n"
    with pytest.raises(TableError, match="twice"):
        generate.parse_switch("run", text)


# ============================================================================
# Formatting
# ============================================================================

def test_significant_digits():
    assert generate.significant(0.004733) == "0.00473"
    assert generate.significant(63.31) == "63.3"
    assert generate.significant(3251.4) == "3251"


def test_markdown_columns_align():
    table = generate.markdown_table(["Corner", "R"], [["mos_tt", "5"], ["mos_ss", "1234"]])
    widths = {len(line) for line in table.splitlines()}
    assert len(widths) == 1


def test_kit_not_found_fails(tmp_path):
    with pytest.raises(TableError, match="no IHP SG13G2"):
        generate.find_kit({"PDK_ROOT": str(tmp_path / "nokit")})

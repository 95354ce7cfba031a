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


def source_line(fingers, gate=0.5, held=1.5e-3, far=1.65e-3, mirror=1.32e-3,
                frequency=1e9, yimag=4.2e-3):
    return (f"SOURCE fingers {fingers} gate {gate} held {held:.6g} far {far:.6g} "
            f"mirror {mirror:.6g} frequency {frequency:g} yimag {yimag}")


def source_output(counts, **overrides):
    return "\n".join(source_line(count, **overrides) for count in counts)


def candidate(fingers, ratio, cpin=0.7, length=0.6):
    return {"current_ma": 1.5, "length": length, "fingers": fingers,
            "width": 10.0 * fingers, "vsg": 0.5, "ratio": ratio,
            "fraction": 0.88, "cpin_pf": cpin}


def fine_candidates():
    ratios = {80: 1.1016, 81: 1.1010, 82: 1.1003, 83: 1.0997, 84: 1.0992}
    return [candidate(fingers, ratio) for fingers, ratio in ratios.items()]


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


def test_source_deck_fills_completely(tmp_path):
    deck = generate.source_deck(tmp_path / "header.sp", 0.6, 3.0, (80, 81, 82))
    assert "@" not in deck.replace("$&", "")
    assert ".param length  = 6e-07" in deck
    assert ".param fingers = 80" in deck
    assert "compose counts values 0 80 81 82" in deck
    assert "iservo   gate    0       dc 0.003" in deck
    assert "vhold    hold    0       dc 0.93" in deck
    assert "vfar     far     0       dc 0.73" in deck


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


def test_source_figures_from_known_record():
    records = generate.parse_source("run", source_line(83), (83,))
    row = generate.source_row("run", 1.5, 0.6, 83, records[83])
    assert row["width"] == pytest.approx(830.0)
    assert row["vsg"] == pytest.approx(0.58)
    assert row["ratio"] == pytest.approx(1.1)
    assert row["fraction"] == pytest.approx(0.88)
    assert row["cpin_pf"] == pytest.approx(4.2e-3 / (2 * math.pi * 1e9) * 1e12)


def test_source_held_off_the_pin_current_fails():
    records = generate.parse_source("run", source_line(83, held=0.75e-3), (83,))
    with pytest.raises(TableError, match="held"):
        generate.source_row("run", 1.5, 0.6, 83, records[83])


def test_source_wrong_ac_frequency_fails():
    records = generate.parse_source("run", source_line(83, frequency=1e8), (83,))
    with pytest.raises(TableError, match="AC ran"):
        generate.source_row("run", 1.5, 0.6, 83, records[83])


def test_negative_pin_capacitance_fails():
    records = generate.parse_source("run", source_line(83, yimag=-4.2e-3), (83,))
    with pytest.raises(TableError, match="yimag"):
        generate.source_row("run", 1.5, 0.6, 83, records[83])


def test_source_current_falling_with_drain_voltage_fails():
    records = generate.parse_source("run", source_line(83, far=1.4e-3), (83,))
    with pytest.raises(TableError, match="falls"):
        generate.source_row("run", 1.5, 0.6, 83, records[83])


def test_source_gate_above_vcc_fails():
    records = generate.parse_source("run", source_line(10, gate=1.2), (10,))
    with pytest.raises(TableError, match="above VCC"):
        generate.source_row("run", 1.5, 0.6, 10, records[10])


def test_missing_source_count_fails():
    with pytest.raises(TableError, match=r"missing \[82\]"):
        generate.parse_source("run", source_output((80, 81)), (80, 81, 82))


def test_empty_source_output_fails():
    with pytest.raises(TableError, match="missing"):
        generate.parse_source("run", "", (80,))


def test_repeated_source_count_fails():
    with pytest.raises(TableError, match="twice"):
        generate.parse_source("run", source_output((80, 80)), (80,))


def test_garbled_source_line_fails():
    text = source_output((80, 81)).replace("SOURCE fingers 81", "xSOURCE fingers 81")
    with pytest.raises(TableError, match="garbled"):
        generate.parse_source("run", text, (80, 81))


def test_source_line_missing_a_field_fails():
    text = source_line(80).replace(" mirror 0.00132", "")
    with pytest.raises(TableError, match="unexpected"):
        generate.parse_source("run", text, (80,))


def test_source_field_not_a_number_fails():
    with pytest.raises(TableError, match="not finite"):
        generate.parse_source("run", source_line(80, yimag="nan"), (80,))


def test_fractional_finger_count_fails():
    with pytest.raises(TableError, match="finger count"):
        generate.parse_source("run", source_line(80.5), (80,))


# ============================================================================
# Source selection
# ============================================================================

def test_smallest_source_known_answer():
    assert generate.smallest_source("run", fine_candidates())["fingers"] == 83


def test_smallest_source_in_either_order():
    assert generate.smallest_source("run", fine_candidates()[::-1])["fingers"] == 83


def test_ratio_rising_with_width_fails():
    rows = fine_candidates()
    rows[-1]["ratio"] = 1.1005
    with pytest.raises(TableError, match="rises"):
        generate.smallest_source("run", rows)


def test_narrowest_source_passing_fails():
    with pytest.raises(TableError, match="narrowest"):
        generate.smallest_source("run", fine_candidates()[3:])


def test_no_source_passing_fails():
    with pytest.raises(TableError, match="no candidate up to 820 um"):
        generate.smallest_source("run", fine_candidates()[:3])


def test_fine_fingers_span_the_coarse_step():
    assert generate.fine_fingers(candidate(90, 1.0961)) == tuple(range(80, 91))


def test_least_capacitance_in_either_order():
    rows = [candidate(92, 1.0997, cpin=0.6733, length=0.5),
            candidate(83, 1.0997, cpin=0.6728, length=0.6)]
    assert generate.least_capacitance(rows)["length"] == 0.6
    assert generate.least_capacitance(rows[::-1])["length"] == 0.6


def test_least_capacitance_of_nothing_fails():
    with pytest.raises(TableError, match="no sources"):
        generate.least_capacitance([])


def test_source_table_names_the_least_capacitance():
    rows = []
    for current in generate.PIN_CURRENTS_MA:
        for index, length in enumerate(generate.SOURCE_LENGTHS_UM):
            row = candidate(83, 1.0997, cpin=0.9 + 0.01 * abs(index - 2), length=length)
            row["current_ma"] = current
            rows.append(row)
    fixtures = []
    for current, length, fingers in generate.FIXTURE_MIRRORS:
        fixture = candidate(fingers, 1.0638, cpin=1.35, length=length)
        fixture["current_ma"] = current
        fixtures.append(fixture)

    text = generate.source_markdown(rows, fixtures, "ngspice-45", 20, 0)
    assert text.splitlines()[0] == generate.GENERATED_LINE
    cells = [[cell.strip() for cell in line.strip("|").split("|")]
             for line in text.splitlines() if line.startswith("|")]
    labels = ("least Cpin", "next Cpin", "test fixture")
    assert [row[:3] + row[-1:] for row in cells if row[1] in labels] == [
        ["1.5", "least Cpin", "0.6", "0.9000"],
        ["1.5", "next Cpin", "0.5", "0.9100"],
        ["1.5", "test fixture", "1", "1.3500"],
        ["3.0", "least Cpin", "0.6", "0.9000"],
        ["3.0", "next Cpin", "0.5", "0.9100"],
        ["3.0", "test fixture", "1", "1.3500"],
    ]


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

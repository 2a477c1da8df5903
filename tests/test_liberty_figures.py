from pathlib import Path

import pytest

from frieze_tile.views.liberty_figures import LibertyError, read_cell

CASE = Path(__file__).resolve().parent / "cases" / "liberty" / "sram8t_array_16x16__tt_27.lib"
CELL = "sram8t_array_16x16"


def figures_of(tmp_path, text, corner="tt_27", supply=0.9):
    path = tmp_path / f"{CELL}__{corner}.lib"
    path.write_text(text)
    return read_cell(path, CELL, corner, supply)


def changed(old, new, count=1):
    text = CASE.read_text()
    assert old in text, old
    return text.replace(old, new, count)


def arcs(found):
    return {(arc.pin, arc.related, arc.timing_type, arc.table): (arc.least, arc.greatest) for arc in found}


def test_the_case_file_gives_its_figures():
    figures = read_cell(CASE, CELL, "tt_27", 0.9)
    assert (figures.temperature, figures.voltage) == (27.0, 0.9)
    assert arcs(figures.delays) == {("RBL", "RWL", "combinational", "cell_fall"): (1.75, 2.31)}
    assert arcs(figures.constraints) == {
        ("WBL", "WWL", "setup_falling", "rise_constraint"): (0.35, 0.35),
        ("WBL", "WWL", "setup_falling", "fall_constraint"): (0.41, 0.41),
        ("WBL", "WWL", "hold_falling", "rise_constraint"): (0.12, 0.12),
        ("WBL", "WWL", "hold_falling", "fall_constraint"): (0.08, 0.08)}
    assert arcs(figures.pulse_widths) == {
        ("PRE_N", "PRE_N", "min_pulse_width_low", "min_pulse_width_low"): (4.0, 4.0),
        ("WWL", "WWL", "min_pulse_width", "rise_constraint"): (2.0, 2.0)}
    assert figures.capacitance == pytest.approx({"PRE_N": 42.1, "WWL": 18.7, "WBL": 9.2, "RWL": 23.3})
    assert figures.leakage_nw == 4.5


def test_units_are_scaled_to_ns_ff_and_nw(tmp_path):
    text = changed('time_unit : "1ns"', 'time_unit : "1ps"')
    text = text.replace("capacitive_load_unit (1, pf)", "capacitive_load_unit (1, ff)")
    text = text.replace('leakage_power_unit : "1nW"', 'leakage_power_unit : "1pW"')
    figures = figures_of(tmp_path, text)
    assert arcs(figures.delays)[("RBL", "RWL", "combinational", "cell_fall")] == pytest.approx((1.75e-3, 2.31e-3))
    assert figures.capacitance["RWL"] == pytest.approx(0.0233)
    assert figures.leakage_nw == pytest.approx(4.5e-3)


@pytest.mark.parametrize("values, greatest", [(("6.25", "7.5"), 7.5), (("7.5", "6.25"), 7.5)],
                         ids=["greater second", "greater first"])
def test_leakage_without_a_cell_figure_is_the_greatest_state(tmp_path, values, greatest):
    text = changed("    cell_leakage_power : 4.5 ;\n", "")
    text = text.replace("      value : 6.25 ;\n    }\n", "      value : %s ;\n    }\n    leakage_power () {\n"
                        "      when : \"PRE_N\" ;\n      value : %s ;\n    }\n" % values)
    assert figures_of(tmp_path, text).leakage_nw == greatest


def test_a_table_spread_over_its_rows_gives_its_least_and_greatest(tmp_path):
    text = changed('values ("1.75, 2.10", \\\n                  "1.92, 2.31")',
                   'values ("2.40, 1.10", "1.92, 2.31")')
    assert arcs(figures_of(tmp_path, text).delays)[("RBL", "RWL", "combinational", "cell_fall")] == (1.10, 2.40)


@pytest.mark.parametrize("corner, temperature", [("tt_m40", "-40"), ("ss_125", "125")])
def test_the_temperature_is_read_from_the_corner_name(tmp_path, corner, temperature):
    text = changed("nom_temperature : 27 ;", f"nom_temperature : {temperature} ;")
    assert figures_of(tmp_path, text, corner).temperature == float(temperature)


BROKEN = {
    "file ends early": lambda: CASE.read_text().rstrip().rstrip("}"),
    "text after the library": lambda: CASE.read_text() + "cell (extra) { }\n",
    "not a library": lambda: changed("library (sram8t_case_tt_27)", "libary (sram8t_case_tt_27)"),
    "attribute without semicolon": lambda: changed("area : 8726.06 ;", "area : 8726.06"),
    "no time unit": lambda: changed('  time_unit : "1ns" ;\n', ""),
    "unknown time unit": lambda: changed('time_unit : "1ns"', 'time_unit : "1fortnight"'),
    "no capacitance unit": lambda: changed("  capacitive_load_unit (1, pf) ;\n", ""),
    "no leakage unit": lambda: changed('  leakage_power_unit : "1nW" ;\n', ""),
    "temperature just off": lambda: changed("nom_temperature : 27 ;", "nom_temperature : 28 ;"),
    "supply just off": lambda: changed("nom_voltage : 0.9 ;", "nom_voltage : 0.91 ;"),
    "no cell": lambda: changed("cell (sram8t_array_16x16)", "cell (sram8t_array_8x8)"),
    "two cells": lambda: CASE.read_text().rstrip().rstrip("}") + "  cell (sram8t_array_16x16) { }\n}\n",
    "value not a number": lambda: changed('values ("0.35")', 'values ("fast")'),
    "rows of unequal length": lambda: changed('"1.92, 2.31"', '"1.92"'),
    "index of another length": lambda: changed('          index_2 ("0.01, 0.05") ;', '          index_2 ("0.01") ;'),
    "table without values": lambda: changed('rise_constraint (scalar) { values ("0.35") ; }',
                                            "rise_constraint (scalar) { }"),
    "no related pin": lambda: changed('        related_pin : "RWL" ;\n', ""),
    "timing without a table": lambda: changed('        rise_constraint (scalar) {\n          values ("2.0") ;\n'
                                              '        }\n', ""),
    "input without capacitance": lambda: changed("      capacitance : 0.0233 ;\n", ""),
    "capacitance not a number": lambda: changed("capacitance : 0.0233", "capacitance : small"),
    "no leakage": lambda: changed("    cell_leakage_power : 4.5 ;\n    leakage_power () {\n      when : \"!PRE_N\" ;\n"
                                  "      value : 6.25 ;\n    }\n", ""),
    "no setup": lambda: changed("timing_type : setup_falling", "timing_type : removal_falling"),
    "no hold": lambda: changed("timing_type : hold_falling", "timing_type : recovery_falling"),
    "no delay arc": lambda: changed("cell_fall (delay_2x2)", "rise_constraint (delay_2x2)"),
    "transitions alone": lambda: changed("cell_fall (delay_2x2)", "fall_transition (delay_2x2)"),
}


@pytest.mark.parametrize("name", list(BROKEN))
def test_a_missing_or_garbled_part_fails(tmp_path, name):
    with pytest.raises(LibertyError):
        figures_of(tmp_path, BROKEN[name]())


COLUMN_CASE = CASE.parent / "sram8t_col16__tt_27.lib"


def test_transition_tables_and_the_bits_of_a_bus_are_read():
    figures = read_cell(COLUMN_CASE, "sram8t_col16", "tt_27", 0.9)
    assert arcs(figures.delays)[("RBL[0]", "RWL[1]", "combinational_fall", "fall_transition")] == (0.97, 1.58)
    assert arcs(figures.delays)[("RBL[0]", "PRE_N", "combinational_rise", "rise_transition")] == (0.64, 1.11)
    assert figures.capacitance == pytest.approx({"PRE_N": 13.7, "WWL[0]": 5.3, "WWL[1]": 5.6, "RWL[0]": 4.1,
                                                 "RWL[1]": 3.9, "WBL[0]": 52.9, "WBLB[0]": 52.7})


def test_a_bit_of_a_bus_without_capacitance_fails(tmp_path):
    path = tmp_path / "sram8t_col16__tt_27.lib"
    path.write_text(COLUMN_CASE.read_text().replace("        capacitance : 0.0039 ;\n", ""))
    with pytest.raises(LibertyError, match=r"RWL\[1\] have no capacitance"):
        read_cell(path, "sram8t_col16", "tt_27", 0.9)


def test_no_pulse_width_fails(tmp_path):
    text = changed("      min_pulse_width_low : 4 ;\n", "")
    text = text.replace("timing_type : min_pulse_width ;", "timing_type : min_period ;")
    with pytest.raises(LibertyError, match="pulse width"):
        figures_of(tmp_path, text)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="missing"):
        read_cell(tmp_path / "none.lib", CELL, "tt_27", 0.9)


def test_a_corner_without_its_temperature_fails():
    with pytest.raises(LibertyError, match="temperature"):
        read_cell(CASE, CELL, "typical", 0.9)

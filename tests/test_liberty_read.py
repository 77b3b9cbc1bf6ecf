"""Tests for the Liberty reader, on the shipped typical library and on made-up texts."""

import re
from functools import partial
from pathlib import Path

import pytest

from impedance_audit.kit import corner, open_kit
from impedance_audit.liberty.read import (LibertyError, read_cells, read_header,
                                          read_library)

# Compare with no absolute tolerance; pytest.approx allows 1e-12 by default, a whole picosecond
approx = partial(pytest.approx, abs=0)

SHIPPED_CELLS = ("sg13g2_nor3_2", "sg13g2_ebufn_4", "sg13g2_buf_8")
TABLE_KINDS = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}

# Small library with made-up numbers; the second template puts the load first
MADE_UP_LIBRARY = """\
/* made-up library for reader tests */
library (made_up_lib) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1,pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 45;
  output_threshold_pct_rise : 55;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 30;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 70;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 0.5;
  nom_process : 1;
  nom_voltage : 1.5;
  nom_temperature : 27;
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5");
    index_2 ("0.01, 0.02, 0.04");
  }
  lu_table_template (load_first_3x2) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.01, 0.02, 0.04");
    index_2 ("0.1, 0.5");
  }
  cell (made_up_inv) {
    area : 3.5;
    pin (A) {
      direction : input;
      capacitance : 0.002;
      rise_capacitance : 0.0021;
      rise_capacitance_range (0.0018, 0.0021);
      fall_capacitance : 0.0019;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.04;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x3) {
          values ("0.11, 0.12, 0.14", "0.21, 0.22, 0.24");
        }
        cell_fall (load_first_3x2) {
          values ("0.31, 0.32", "0.41, 0.42", "0.51, 0.52");
        }
        rise_transition (delay_2x3) {
          index_1 ("0.2, 0.6");
          values ("0.15, 0.16, 0.18", "0.25, 0.26, 0.28");
        }
      }
    }
  }
}
"""


def line_of(text: str, fragment: str) -> int:
    """Return the 1-based line of the first occurrence of a fragment."""
    position = text.index(fragment)
    return text.count("\n", 0, position) + 1


def write_library(folder: Path, text: str) -> Path:
    path = folder / "made_up.lib"
    path.write_text(text)
    return path


def replaced(old: str, new: str) -> str:
    """Return the made-up library with one fragment replaced."""
    assert MADE_UP_LIBRARY.count(old) == 1, old
    return MADE_UP_LIBRARY.replace(old, new)


def raises_at(path: Path, line: int | None, message: str):
    """Expect a LibertyError naming the file, the line if given, and a message."""
    place = f"{path}:{line}: " if line is not None else f"{path}: "
    return pytest.raises(LibertyError, match=re.escape(place) + ".*" + re.escape(message))


def numbers(text: str) -> tuple[float, ...]:
    return tuple(float(part) for part in re.split(r"[\s,]+", text.strip()) if part)


# Shipped typical library

@pytest.fixture(scope="module")
def shipped_path() -> Path:
    return corner(open_kit(), "tt").liberty


@pytest.fixture(scope="module")
def shipped_text(shipped_path) -> str:
    return shipped_path.read_text()


@pytest.fixture(scope="module")
def shipped(shipped_path):
    return read_library(shipped_path, SHIPPED_CELLS)


def cell_text(text: str, name: str) -> str:
    """Cut one cell group out of the shipped text."""
    start = text.index(f"cell ({name})")
    following = text.find("\n  cell (", start + 1)
    return text[start:following if following >= 0 else len(text)]


def test_shipped_thresholds_and_units(shipped):
    header, _ = shipped
    thresholds = header.thresholds
    assert (thresholds.input_rise, thresholds.input_fall) == (0.5, 0.5)
    assert (thresholds.output_rise, thresholds.output_fall) == (0.5, 0.5)
    assert (thresholds.slew_lower_rise, thresholds.slew_lower_fall) == (0.2, 0.2)
    assert (thresholds.slew_upper_rise, thresholds.slew_upper_fall) == (0.8, 0.8)
    assert thresholds.slew_derate == 1.0
    assert header.units.time == approx(1e-9, rel=1e-12)
    assert header.units.capacitance == approx(1e-12, rel=1e-12)
    assert header.units.time_unit == "1ns"
    assert header.delay_model == "table_lookup"


def test_shipped_nominal_voltage_matches_text(shipped, shipped_text):
    header, _ = shipped
    written = re.search(r"^\s*nom_voltage\s*:\s*([^;]+);", shipped_text, re.M).group(1)
    assert header.nom_voltage == approx(float(written) * header.units.voltage, rel=1e-12)
    assert ("nom_voltage", written) in header.attributes
    assert ("time_unit", '"1ns"') in header.attributes


def test_shipped_delay_template(shipped, shipped_text):
    header, _ = shipped
    template = header.templates["TIMING_DELAY_7x7ds1"]
    assert template.variables == ("input_net_transition", "total_output_net_capacitance")
    assert [len(index) for index in template.indexes] == [7, 7]

    # Compare the indexes with the template's own text
    group = re.search(r"lu_table_template \(TIMING_DELAY_7x7ds1\) \{(.*?)\}",
                      shipped_text, re.S).group(1)
    assert template.indexes[0] == numbers(re.search(r'index_1 \("([^"]*)"\)', group).group(1))
    assert template.indexes[1] == numbers(re.search(r'index_2 \("([^"]*)"\)', group).group(1))


def test_shipped_nor3_timings(shipped, shipped_text):
    _, cells = shipped
    cell = cells["sg13g2_nor3_2"]
    assert cell.line == line_of(shipped_text, "cell (sg13g2_nor3_2)")
    output = cell.pins["Y"]
    assert output.direction == "output"
    assert output.function == "!(A+B+C)"
    assert [timing.related_pin for timing in output.timings] == ["A", "B", "C"]
    for timing in output.timings:
        assert set(timing.tables) == TABLE_KINDS
        assert timing.timing_type == "combinational"


def test_shipped_nor3_table_matches_text(shipped, shipped_text):
    header, cells = shipped
    table = cells["sg13g2_nor3_2"].pins["Y"].timings[0].tables["cell_rise"]

    # Read the first cell_rise group of the cell by hand
    group = re.search(r"cell_rise \(TIMING_DELAY_7x7ds1\) \{(.*?)\}",
                      cell_text(shipped_text, "sg13g2_nor3_2"), re.S).group(1)
    index_1 = numbers(re.search(r'index_1 \("([^"]*)"\)', group).group(1))
    index_2 = numbers(re.search(r'index_2 \("([^"]*)"\)', group).group(1))
    rows = [numbers(row) for row in re.findall(r'"([^"]*)"', group.split("values")[1])]

    assert table.variables == ("input_net_transition", "total_output_net_capacitance")
    assert table.index_1 == approx([value * 1e-9 for value in index_1], rel=1e-12)
    assert table.index_2 == approx([value * 1e-12 for value in index_2], rel=1e-12)
    assert len(table.values) == len(rows) == 7
    for read_row, text_row in zip(table.values, rows):
        assert read_row == approx([value * 1e-9 for value in text_row], rel=1e-12)


def test_shipped_ebufn_three_state(shipped, shipped_text):
    _, cells = shipped
    cell = cells["sg13g2_ebufn_4"]
    assert cell.line == line_of(shipped_text, "cell (sg13g2_ebufn_4)")
    assert cell.pins["Z"].three_state == "TE_B"
    assert cell.pins["Z"].function == "A"


# Made-up libraries

def test_made_up_header(tmp_path):
    header = read_header(write_library(tmp_path, MADE_UP_LIBRARY))
    assert header.library_name == "made_up_lib"
    thresholds = header.thresholds
    assert (thresholds.input_rise, thresholds.input_fall) == (0.5, 0.45)
    assert (thresholds.output_rise, thresholds.output_fall) == (0.55, 0.5)
    assert (thresholds.slew_lower_rise, thresholds.slew_lower_fall) == (0.3, 0.2)
    assert (thresholds.slew_upper_rise, thresholds.slew_upper_fall) == (0.7, 0.8)
    assert thresholds.slew_derate == 0.5

    units = header.units
    assert units.time == approx(1e-9, rel=1e-12)
    assert units.capacitance == approx(1e-12, rel=1e-12)
    assert units.voltage == 1.0
    assert units.current == approx(1e-6, rel=1e-12)
    assert units.leakage_power == approx(1e-9, rel=1e-12)
    assert units.pulling_resistance == approx(1e3, rel=1e-12)
    assert (units.time_unit, units.voltage_unit, units.current_unit) == ("1ns", "1V", "1uA")
    assert (units.leakage_power_unit, units.pulling_resistance_unit) == ("1nW", "1kohm")
    assert units.capacitive_load_unit == ("1", "pf")

    assert (header.nom_process, header.nom_voltage, header.nom_temperature) == (1.0, 1.5, 27.0)
    assert header.delay_model == "table_lookup"
    assert header.templates["load_first_3x2"].indexes == ((0.01, 0.02, 0.04), (0.1, 0.5))
    assert header.templates["delay_2x3"].kind == "lu_table_template"


def test_made_up_header_attributes_in_file_order(tmp_path):
    header = read_header(write_library(tmp_path, MADE_UP_LIBRARY))
    expected = tuple(re.findall(r"^  (\w+) : (.*);$", MADE_UP_LIBRARY.split("lu_table")[0], re.M))
    assert header.attributes == expected
    assert header.attributes[1] == ("time_unit", '"1ns"')


def test_made_up_cell(tmp_path):
    header, cells = read_library(write_library(tmp_path, MADE_UP_LIBRARY), ["made_up_inv"])
    cell = cells["made_up_inv"]
    assert cell.area == 3.5
    assert cell.line == line_of(MADE_UP_LIBRARY, "cell (made_up_inv)")
    assert set(cell.pins) == {"A", "Y"}

    # Check pin capacitances in farads
    pin_a = cell.pins["A"]
    assert pin_a.capacitance == approx(2e-15, rel=1e-12)
    assert pin_a.rise_capacitance == approx(2.1e-15, rel=1e-12)
    assert pin_a.fall_capacitance == approx(1.9e-15, rel=1e-12)
    assert pin_a.rise_capacitance_range == approx((1.8e-15, 2.1e-15), rel=1e-12)
    assert pin_a.fall_capacitance_range is None
    assert pin_a.max_capacitance is None and pin_a.function is None and pin_a.timings == ()
    output = cell.pins["Y"]
    assert output.max_capacitance == approx(4e-14, rel=1e-12)
    assert output.three_state is None

    timing = output.timings[0]
    assert (timing.related_pin, timing.timing_sense) == ("A", "negative_unate")
    assert (timing.timing_type, timing.when, timing.sdf_cond) == ("combinational", None, None)
    assert set(timing.tables) == {"cell_rise", "cell_fall", "rise_transition"}


def test_made_up_tables_in_si(tmp_path):
    _, cells = read_library(write_library(tmp_path, MADE_UP_LIBRARY), ["made_up_inv"])
    tables = cells["made_up_inv"].pins["Y"].timings[0].tables

    # Take indexes from the template
    rise = tables["cell_rise"]
    assert rise.template == "delay_2x3"
    assert rise.index_1 == approx([1e-10, 5e-10], rel=1e-12)
    assert rise.index_2 == approx([1e-14, 2e-14, 4e-14], rel=1e-12)
    assert rise.values[1] == approx([2.1e-10, 2.2e-10, 2.4e-10], rel=1e-12)

    # Scale the first axis as a capacitance when the template says so
    fall = tables["cell_fall"]
    assert fall.variables == ("total_output_net_capacitance", "input_net_transition")
    assert fall.index_1 == approx([1e-14, 2e-14, 4e-14], rel=1e-12)
    assert fall.index_2 == approx([1e-10, 5e-10], rel=1e-12)
    assert fall.values[2] == approx([5.1e-10, 5.2e-10], rel=1e-12)

    # Prefer the table's own index
    transition = tables["rise_transition"]
    assert transition.index_1 == approx([2e-10, 6e-10], rel=1e-12)


@pytest.mark.parametrize("time_unit, time_factor", [("1ps", 1e-12), ("10ps", 1e-11),
                                                    ("100ps", 1e-10), ("1NS", 1e-9)])
def test_made_up_time_units(tmp_path, time_unit, time_factor):
    text = replaced('time_unit : "1ns"', f'time_unit : "{time_unit}"')
    text = text.replace("capacitive_load_unit (1,pf)", "capacitive_load_unit (1,ff)")
    header, cells = read_library(write_library(tmp_path, text), ["made_up_inv"])
    assert header.units.time == approx(time_factor, rel=1e-12)
    assert header.units.capacitance == approx(1e-15, rel=1e-12)
    assert header.units.capacitive_load_unit == ("1", "ff")
    rise = cells["made_up_inv"].pins["Y"].timings[0].tables["cell_rise"]
    assert rise.values[0][0] == approx(0.11 * time_factor, rel=1e-12)
    assert rise.index_2[0] == approx(0.01e-15, rel=1e-12)


def test_read_cells_matches_read_library(tmp_path):
    path = write_library(tmp_path, MADE_UP_LIBRARY)
    assert read_cells(path, ["made_up_inv"]) == read_library(path, ["made_up_inv"])[1]


# Missing and garbled inputs

def test_missing_file(tmp_path):
    path = tmp_path / "absent.lib"
    with pytest.raises(LibertyError, match=re.escape(f"{path}: Liberty file not found")):
        read_header(path)


def test_empty_file(tmp_path):
    path = write_library(tmp_path, "")
    with pytest.raises(LibertyError, match=re.escape(f"{path}:1: syntax error")):
        read_header(path)


@pytest.mark.parametrize("old, new", [
    ("  nom_voltage : 1.5;", "  nom_voltage 1.5;"),
    ("    area : 3.5;", "    area 3.5;"),
    ("  capacitive_load_unit (1,pf);", "  capacitive_load_unit (1 pf);"),
])
def test_syntax_error_names_line(tmp_path, old, new):
    path = write_library(tmp_path, replaced(old, new))
    line = line_of(MADE_UP_LIBRARY, old)
    with pytest.raises(LibertyError, match=re.escape(f"{path}:{line}: syntax error")):
        read_header(path)


def test_two_libraries(tmp_path):
    path = write_library(tmp_path, MADE_UP_LIBRARY + "library (second) {\n}\n")
    with pytest.raises(LibertyError, match=re.escape(f"{path}: syntax error")):
        read_header(path)


@pytest.mark.parametrize("name", [
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "nom_process", "nom_voltage", "nom_temperature",
    "delay_model", "time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
    "pulling_resistance_unit",
])
def test_missing_header_attribute(tmp_path, name):
    text = re.sub(rf"^  {name} : .*\n", "", MADE_UP_LIBRARY, flags=re.M)
    assert text != MADE_UP_LIBRARY
    path = write_library(tmp_path, text)
    library_line = line_of(MADE_UP_LIBRARY, "library (")
    with raises_at(path, library_line, f"library attribute {name} missing"):
        read_header(path)


def test_missing_load_unit(tmp_path):
    path = write_library(tmp_path, replaced("  capacitive_load_unit (1,pf);\n", ""))
    with pytest.raises(LibertyError, match="capacitive_load_unit missing"):
        read_header(path)


def test_repeated_header_attribute(tmp_path):
    path = write_library(tmp_path, replaced("  nom_process : 1;\n",
                                            "  nom_process : 1;\n  nom_process : 2;\n"))
    with pytest.raises(LibertyError, match="nom_process 2 times"):
        read_header(path)


@pytest.mark.parametrize("name, value", [
    ("input_threshold_pct_rise", "fifty"),
    ("nom_voltage", '"high"'),
    ("slew_derate_from_library", "none"),
])
def test_unparsable_header_attribute(tmp_path, name, value):
    old = re.search(rf"^  {name} : .*;$", MADE_UP_LIBRARY, re.M).group(0)
    path = write_library(tmp_path, replaced(old, f"  {name} : {value};"))
    line = line_of(MADE_UP_LIBRARY, old)
    with raises_at(path, line, f"library attribute {name} is not a number"):
        read_header(path)


@pytest.mark.parametrize("percent, accepted", [("-0.5", False), ("0", True),
                                               ("100", True), ("100.5", False)])
def test_threshold_limits(tmp_path, percent, accepted):
    path = write_library(tmp_path, replaced("output_threshold_pct_fall : 50;",
                                            f"output_threshold_pct_fall : {percent};"))
    if accepted:
        assert read_header(path).thresholds.output_fall == approx(float(percent) / 100)
    else:
        with pytest.raises(LibertyError, match="output_threshold_pct_fall .* outside 0..100"):
            read_header(path)


@pytest.mark.parametrize("lower, accepted", [("69.5", True), ("70", False), ("70.5", False)])
def test_slew_thresholds_in_order(tmp_path, lower, accepted):
    path = write_library(tmp_path, replaced("slew_lower_threshold_pct_rise : 30;",
                                            f"slew_lower_threshold_pct_rise : {lower};"))
    if accepted:
        assert read_header(path).thresholds.slew_lower_rise == approx(float(lower) / 100)
    else:
        with pytest.raises(LibertyError, match="slew_upper_threshold_pct_rise is not above"):
            read_header(path)


@pytest.mark.parametrize("derate, accepted", [("0", False), ("0.001", True), ("-1", False)])
def test_slew_derate_limit(tmp_path, derate, accepted):
    path = write_library(tmp_path, replaced("slew_derate_from_library : 0.5;",
                                            f"slew_derate_from_library : {derate};"))
    if accepted:
        assert read_header(path).thresholds.slew_derate == approx(float(derate))
    else:
        with pytest.raises(LibertyError, match="slew_derate_from_library .* not positive"):
            read_header(path)


@pytest.mark.parametrize("old, new, name", [
    ('time_unit : "1ns"', 'time_unit : "1parsec"', "time_unit"),
    ('time_unit : "1ns"', 'time_unit : "1nV"', "time_unit"),
    ('time_unit : "1ns"', 'time_unit : "0ns"', "time_unit"),
    ('time_unit : "1ns"', 'time_unit : "ns"', "time_unit"),
    ('voltage_unit : "1V"', 'voltage_unit : "1GV"', "voltage_unit"),
    ('current_unit : "1uA"', 'current_unit : "1uW"', "current_unit"),
    ('leakage_power_unit : "1nW"', 'leakage_power_unit : "1nJ"', "leakage_power_unit"),
    ('pulling_resistance_unit : "1kohm"', 'pulling_resistance_unit : "1kmho"',
     "pulling_resistance_unit"),
    ("capacitive_load_unit (1,pf)", "capacitive_load_unit (1,pq)", "capacitive_load_unit"),
    ("capacitive_load_unit (1,pf)", "capacitive_load_unit (1,pf,2)", "capacitive_load_unit"),
])
def test_unknown_unit(tmp_path, old, new, name):
    path = write_library(tmp_path, replaced(old, new))
    line = line_of(MADE_UP_LIBRARY, old)
    with raises_at(path, line, "not understood") as error:
        read_header(path)
    assert f"{line}: {name} " in str(error.value)


def test_template_without_index(tmp_path):
    old = '    index_2 ("0.01, 0.02, 0.04");\n  }\n  lu_table_template (load_first_3x2)'
    path = write_library(tmp_path, replaced(old, "  }\n  lu_table_template (load_first_3x2)"))
    line = line_of(MADE_UP_LIBRARY, "lu_table_template (delay_2x3)")
    with raises_at(path, line, "lu_table_template delay_2x3 has no index_2"):
        read_header(path)


def test_template_without_variables(tmp_path):
    old = ("    variable_1 : input_net_transition;\n"
           "    variable_2 : total_output_net_capacitance;\n")
    path = write_library(tmp_path, replaced(old, ""))
    with pytest.raises(LibertyError, match="delay_2x3 has no variable_1"):
        read_header(path)


def test_template_index_garbled(tmp_path):
    path = write_library(tmp_path, replaced('index_1 ("0.1, 0.5");', 'index_1 ("0.1, fast");'))
    with pytest.raises(LibertyError, match="delay_2x3 index_1 is not a quoted list of numbers"):
        read_header(path)


def test_cell_not_in_file(tmp_path):
    path = write_library(tmp_path, MADE_UP_LIBRARY)
    with pytest.raises(LibertyError, match=re.escape(f"{path}: cell made_up_nand not found")):
        read_cells(path, ["made_up_inv", "made_up_nand"])


@pytest.mark.parametrize("old, new, message", [
    ('"0.21, 0.22, 0.24"', '"0.21, slow, 0.24"', "cell_rise values row"),
    ('"0.21, 0.22, 0.24"', '"0.21, 0.22"',
     "cell_rise values are 2 rows of 3, 2 entries, indexes are 2x3"),
    ('"0.51, 0.52"', '"0.51, 0.52", "0.61, 0.62"',
     "cell_fall values are 4 rows of 2, 2, 2, 2 entries, indexes are 3x2"),
    ('index_1 ("0.2, 0.6")', 'index_1 ("0.6, 0.2")', "rise_transition index_1 is not strictly"),
    ('index_1 ("0.2, 0.6")', 'index_1 ("0.2, 0.2")', "rise_transition index_1 is not strictly"),
    ("cell_rise (delay_2x3)", "cell_rise (delay_9x9)", "cell_rise uses unknown template"),
    ("variable_2 : input_net_transition", "variable_2 : output_net_length",
     "cell_fall has unknown table variable output_net_length"),
    ("      direction : output;\n", "", "pin Y has no direction"),
    ('        related_pin : "A";\n', "", "pin Y has a timing group without related_pin"),
    ("    area : 3.5;\n", "", "cell made_up_inv has no numeric area"),
    ("      capacitance : 0.002;", "      capacitance : small;",
     "pin A capacitance is not a number"),
    ("      function : \"!A\";", "      function : \"!A\";\n      function : \"A\";",
     "pin Y gives function 2 times"),
])
def test_garbled_cell(tmp_path, old, new, message):
    path = write_library(tmp_path, replaced(old, new))
    line = line_of(MADE_UP_LIBRARY, "cell (made_up_inv)")
    with raises_at(path, line, message):
        read_cells(path, ["made_up_inv"])


@pytest.mark.parametrize("text", ["rise_capacitance_range (0.0021, 0.0018);", "rise_capacitance_range (0.0018);",
                                  'rise_capacitance_range ("low", 0.0021);'],
                         ids=["largest first", "one number", "not a number"])
def test_garbled_capacitance_range_is_refused(tmp_path, text):
    broken = replaced("rise_capacitance_range (0.0018, 0.0021);", text)
    with pytest.raises(LibertyError, match="rise_capacitance_range is not two numbers"):
        read_library(write_library(tmp_path, broken), ["made_up_inv"])


def test_shipped_buf8_capacitance_range_matches_text(shipped, shipped_text):
    _, cells = shipped
    pin = cells["sg13g2_buf_8"].pins["A"]

    # Read both ranges of pin A by hand, in picofarads
    text = cell_text(shipped_text, "sg13g2_buf_8")
    for edge, value in (("rise", pin.rise_capacitance_range), ("fall", pin.fall_capacitance_range)):
        written = numbers(re.search(rf"{edge}_capacitance_range \(([^)]*)\)", text).group(1))
        assert value == approx([number * 1e-12 for number in written], rel=1e-12)
        assert value[0] < value[1]


# Tables of the built-in scalar template


SCALAR_TRANSITION = '''        rise_transition (delay_2x3) {
          index_1 ("0.2, 0.6");
          values ("0.15, 0.16, 0.18", "0.25, 0.26, 0.28");
        }'''


def test_scalar_table_is_kept_apart_in_seconds(tmp_path):
    text = replaced(SCALAR_TRANSITION, '        rise_transition (scalar) {\n          values ("0.025");\n        }')
    _, cells = read_library(write_library(tmp_path, text), ["made_up_inv"])
    timing = cells["made_up_inv"].pins["Y"].timings[0]
    assert set(timing.tables) == {"cell_rise", "cell_fall"}
    assert timing.scalars == {"rise_transition": approx(2.5e-11, rel=1e-12)}


@pytest.mark.parametrize("values", ['values ("0.025, 0.03");', 'values ("0.02", "0.03");', 'values ("fast");', ""])
def test_scalar_table_without_one_value_is_refused(tmp_path, values):
    text = replaced(SCALAR_TRANSITION, f"        rise_transition (scalar) {{\n          {values}\n        }}")
    path = write_library(tmp_path, text)
    with pytest.raises(LibertyError, match="is a scalar table without exactly one value"):
        read_library(path, ["made_up_inv"])


def test_template_named_scalar_in_the_library_is_read_as_its_own(tmp_path):
    text = replaced("  lu_table_template (load_first_3x2) {", "  lu_table_template (scalar) {")
    text = text.replace("cell_fall (load_first_3x2)", "cell_fall (scalar)")
    _, cells = read_library(write_library(tmp_path, text), ["made_up_inv"])
    timing = cells["made_up_inv"].pins["Y"].timings[0]
    assert timing.tables["cell_fall"].index_1 == approx([1e-14, 2e-14, 4e-14], rel=1e-12)
    assert timing.scalars == {}

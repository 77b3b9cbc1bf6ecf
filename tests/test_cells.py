"""Tests for cell functions, side states and netlist preparation."""

import itertools
import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from impedance_audit.cells import (
    ArcGroup,
    FunctionError,
    NetlistError,
    SideState,
    group_arcs,
    output_stage,
    output_stage_input,
    parse_function,
    prepare_netlist,
    side_states,
    subckt_ports,
)
from impedance_audit.kit import open_kit

CASES = Path(__file__).parent / "cases" / "cells"
TYPICAL_LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"

# Count side states per cell
EXPECTED_COUNTS = {
    "sg13g2_buf_8": 1,
    "sg13g2_nor3_2": 3,
    "sg13g2_xnor2_1": 4,
    "sg13g2_a221oi_1": 21,
    "sg13g2_mux4_1": 64,
    "sg13g2_ebufn_4": 5,
}


@pytest.fixture(scope="module")
def kit():
    return open_kit()


@pytest.fixture(scope="module")
def library(kit):
    path = kit.require(kit.liberty(TYPICAL_LIBERTY))
    return parse_liberty(path.read_text())


def cell_pins(library, cell):
    """Return inputs, output, function and three_state of a shipped cell."""
    group = library.get_group("cell", cell)
    assert group is not None, f"{cell} missing from {TYPICAL_LIBERTY}"
    inputs, outputs = [], []
    for pin in group.get_groups("pin"):
        direction = pin["direction"].value
        if direction == "input":
            inputs.append(pin.args[0])
        elif direction == "output":
            outputs.append(pin)
    assert len(outputs) == 1, f"{cell} has {len(outputs)} outputs"
    output = outputs[0]
    three_state = output.get("three_state")
    return (inputs, output.args[0], str(output["function"]),
            None if three_state is None else str(three_state))


def cell_states(library, cell):
    inputs, output, function, three_state = cell_pins(library, cell)
    return side_states(function, inputs, output, three_state)


def truth_table(expression, names):
    return [expression.evaluate(dict(zip(names, levels)))
            for levels in itertools.product((0, 1), repeat=len(names))]


def reference_table(rule, names):
    return [int(rule(*levels)) for levels in itertools.product((0, 1), repeat=len(names))]


def netlist_text(name):
    return (CASES / name).read_text()


def reorder_devices(text, cell):
    """Reverse the device lines of one subckt, keeping header and .ends."""
    lines = text.splitlines()
    start = next(number for number, line in enumerate(lines) if line.split()[:2] == [".subckt", cell])
    end = next(number for number in range(start, len(lines)) if lines[number].strip() == ".ends")
    return "\n".join(lines[:start + 1] + lines[start + 1:end][::-1] + lines[end:]) + "\n"


# Parse Liberty functions

@pytest.mark.parametrize("text, names, rule", [
    ("A*B", "AB", lambda a, b: a and b),
    ("A&B", "AB", lambda a, b: a and b),
    ("A B", "AB", lambda a, b: a and b),
    ("A+B", "AB", lambda a, b: a or b),
    ("A|B", "AB", lambda a, b: a or b),
    ("A^B", "AB", lambda a, b: a != b),
    ("!A", "A", lambda a: not a),
    ("A'", "A", lambda a: not a),
    ("A'B", "AB", lambda a, b: (not a) and b),
    ("!A !B", "AB", lambda a, b: (not a) and (not b)),
    ("A (B+C)", "ABC", lambda a, b, c: a and (b or c)),
    ("(A+B)(A+C)", "ABC", lambda a, b, c: (a or b) and (a or c)),
    ('"!(A+B+C)"', "ABC", lambda a, b, c: not (a or b or c)),
    ("  \"A*1\"  ", "A", lambda a: a),
    ("A+0", "A", lambda a: a),
    ("(A+B)'", "AB", lambda a, b: not (a or b)),
])
def test_parse_operators(text, names, rule):
    assert truth_table(parse_function(text), names) == reference_table(rule, names)


@pytest.mark.parametrize("text, names, rule", [
    ("A+B*C", "ABC", lambda a, b, c: a or (b and c)),
    ("A*B+C", "ABC", lambda a, b, c: (a and b) or c),
    ("A B+C", "ABC", lambda a, b, c: (a and b) or c),
    ("A*B^C", "ABC", lambda a, b, c: a and (b != c)),
    ("A^B*C", "ABC", lambda a, b, c: (a != b) and c),
    ("A^B+C", "ABC", lambda a, b, c: (a != b) or c),
    ("A+B^C", "ABC", lambda a, b, c: a or (b != c)),
    ("!A*B", "AB", lambda a, b: (not a) and b),
    ("!A^B", "AB", lambda a, b: (not a) != b),
])
def test_parse_precedence(text, names, rule):
    assert truth_table(parse_function(text), names) == reference_table(rule, names)


def test_parse_constants():
    assert parse_function("1").evaluate({}) == 1
    assert parse_function("0").evaluate({}) == 0
    assert parse_function("!0").evaluate({}) == 1
    assert parse_function("1").variables() == frozenset()


def test_variables():
    expression = parse_function("(A0*(!S0*!S1))+(A1*(S0*!S1))")
    assert expression.variables() == frozenset({"A0", "A1", "S0", "S1"})


@pytest.mark.parametrize("text, position", [
    ("A*", 2),
    ("A+", 2),
    ("*A", 0),
    ("A^^B", 2),
    ("!", 1),
    ("(A+B", 4),
    ("A+B)", 3),
    ("((A)", 4),
    ("", 0),
    ('""', 1),
    ("A#B", 1),
    ("A+2", 2),
    ("01", 0),
    ('"A+B', 0),
])
def test_parse_errors_name_text_and_position(text, position):
    with pytest.raises(FunctionError, match=re.escape(f"function {text!r}, position {position}:")):
        parse_function(text)


def test_parse_rejects_non_text():
    with pytest.raises(FunctionError, match="must be text"):
        parse_function(None)


def test_evaluate_rejects_missing_and_bad_levels():
    expression = parse_function("A*B")
    with pytest.raises(FunctionError, match="no level given for B"):
        expression.evaluate({"A": 0})
    with pytest.raises(FunctionError, match="level of A is 2"):
        expression.evaluate({"A": 2, "B": 1})


# Find side states of small functions

def test_and_gate_side_state_needs_other_input_high():
    states = side_states("A*B", ["A", "B"], "Y")
    assert [(state.related_pin, state.levels) for state in states] == [
        ("A", (("B", 1),)),
        ("B", (("A", 1),)),
    ]
    assert {state.sense for state in states} == {"positive_unate"}
    assert {state.timing_type for state in states} == {"combinational"}


def test_levels_sorted_by_pin_name():
    states = side_states("!(C*B*A)", ["C", "B", "A"], "Y")
    assert states[0] == SideState("C", "Y", (("A", 1), ("B", 1)), "negative_unate", "combinational")


@pytest.mark.parametrize("inputs", [["A", "B"], ["B", "A"]])
def test_states_follow_input_order(inputs):
    states = side_states("A^B", inputs, "Y")
    assert [state.related_pin for state in states] == [inputs[0]] * 2 + [inputs[1]] * 2
    assert [state.levels[0][1] for state in states] == [0, 1, 0, 1]


def test_pin_outside_function_has_no_states():
    states = side_states("A", ["A", "B"], "Y")
    assert [state.related_pin for state in states] == ["A", "A"]


def test_related_pin_in_enable_gives_no_combinational_state():
    states = side_states("A+B", ["A", "B"], "Z", three_state="B")
    assert [(state.related_pin, state.levels, state.timing_type, state.sense) for state in states] == [
        ("A", (("B", 0),), "combinational", "positive_unate"),
        ("B", (("A", 0),), "three_state_enable", "negative_unate"),
        ("B", (("A", 0),), "three_state_disable", "negative_unate"),
        ("B", (("A", 1),), "three_state_enable", "negative_unate"),
        ("B", (("A", 1),), "three_state_disable", "negative_unate"),
    ]


def test_active_high_enable_is_positive():
    states = side_states("A", ["A", "EN"], "Z", three_state="!EN")
    enable_states = [state for state in states if state.related_pin == "EN"]
    assert len(enable_states) == 4
    assert {state.sense for state in enable_states} == {"positive_unate"}


@pytest.mark.parametrize("function, inputs, output, three_state, message", [
    ("A*C", ["A", "B"], "Y", None, "not inputs: C"),
    ("A", ["A"], "Z", "OE", "not inputs: OE"),
    ("A", ["A", "A"], "Y", None, "repeat"),
    ("A", [], "Y", None, "no input pins"),
    ("A", ["A", "Y"], "Y", None, "also listed as an input"),
    ("A*", ["A"], "Y", None, "position 2"),
])
def test_side_states_rejects_bad_inputs(function, inputs, output, three_state, message):
    with pytest.raises(FunctionError, match=message):
        side_states(function, inputs, output, three_state)


# Group arcs

def make_state(sense, level):
    return SideState("A", "Y", (("B", level),), sense, "combinational")


@pytest.mark.parametrize("senses, expected", [
    (["positive_unate", "negative_unate"], "non_unate"),
    (["negative_unate", "positive_unate"], "non_unate"),
    (["positive_unate", "positive_unate"], "positive_unate"),
    (["negative_unate", "negative_unate"], "negative_unate"),
])
def test_group_sense(senses, expected):
    states = [make_state(sense, level) for level, sense in enumerate(senses)]
    groups = group_arcs(states)
    assert len(groups) == 1
    assert groups[0].sense == expected
    assert groups[0].states == tuple(states)


def test_group_splits_pin_output_and_type():
    states = [
        SideState("A", "Y", (), "positive_unate", "combinational"),
        SideState("A", "Z", (), "positive_unate", "combinational"),
        SideState("A", "Y", (), "positive_unate", "three_state_enable"),
        SideState("B", "Y", (), "positive_unate", "combinational"),
    ]
    groups = group_arcs(states)
    assert [(group.related_pin, group.output_pin, group.timing_type) for group in groups] == [
        ("A", "Y", "combinational"),
        ("A", "Z", "combinational"),
        ("A", "Y", "three_state_enable"),
        ("B", "Y", "combinational"),
    ]


def test_empty_arc_group_is_refused():
    with pytest.raises(ValueError, match="no side states"):
        ArcGroup("A", "Y", "combinational", ())


# Check shipped cells

@pytest.mark.parametrize("cell", EXPECTED_COUNTS)
def test_side_state_count(library, cell):
    assert len(cell_states(library, cell)) == EXPECTED_COUNTS[cell]


def test_side_state_total(library):
    assert sum(len(cell_states(library, cell)) for cell in EXPECTED_COUNTS) == 98


def test_buf_8_positive(library):
    states = cell_states(library, "sg13g2_buf_8")
    assert states == [SideState("A", "X", (), "positive_unate", "combinational")]
    assert [group.sense for group in group_arcs(states)] == ["positive_unate"]


def test_nor3_2_negative_with_other_inputs_low(library):
    states = cell_states(library, "sg13g2_nor3_2")
    assert [state.related_pin for state in states] == ["A", "B", "C"]
    assert {state.sense for state in states} == {"negative_unate"}
    assert all(level == 0 for state in states for _, level in state.levels)
    assert [group.sense for group in group_arcs(states)] == ["negative_unate"] * 3


def test_xnor2_1_groups_non_unate(library):
    states = cell_states(library, "sg13g2_xnor2_1")
    assert [(state.related_pin, state.levels, state.sense) for state in states] == [
        ("A", (("B", 0),), "negative_unate"),
        ("A", (("B", 1),), "positive_unate"),
        ("B", (("A", 0),), "negative_unate"),
        ("B", (("A", 1),), "positive_unate"),
    ]
    groups = group_arcs(states)
    assert [(group.related_pin, group.sense) for group in groups] == [
        ("A", "non_unate"), ("B", "non_unate")]


def test_a221oi_1_negative(library):
    states = cell_states(library, "sg13g2_a221oi_1")
    counts = {group.related_pin: len(group.states) for group in group_arcs(states)}
    assert counts == {"A1": 3, "A2": 3, "B1": 3, "B2": 3, "C1": 9}
    assert {state.sense for state in states} == {"negative_unate"}


def test_mux4_1_data_and_select_arcs(library):
    states = cell_states(library, "sg13g2_mux4_1")
    groups = {group.related_pin: group for group in group_arcs(states)}
    assert {pin: len(group.states) for pin, group in groups.items()} == {
        "A0": 8, "A1": 8, "A2": 8, "A3": 8, "S0": 16, "S1": 16}
    for pin, selects in (("A0", (0, 0)), ("A1", (1, 0)), ("A2", (0, 1)), ("A3", (1, 1))):
        assert groups[pin].sense == "positive_unate"
        for state in groups[pin].states:
            levels = dict(state.levels)
            assert (levels["S0"], levels["S1"]) == selects
    assert groups["S0"].sense == "non_unate"
    assert groups["S1"].sense == "non_unate"


def test_ebufn_4_enable_and_disable(library):
    states = cell_states(library, "sg13g2_ebufn_4")
    assert [(state.related_pin, state.levels, state.timing_type, state.sense) for state in states] == [
        ("A", (("TE_B", 0),), "combinational", "positive_unate"),
        ("TE_B", (("A", 0),), "three_state_enable", "negative_unate"),
        ("TE_B", (("A", 0),), "three_state_disable", "negative_unate"),
        ("TE_B", (("A", 1),), "three_state_enable", "negative_unate"),
        ("TE_B", (("A", 1),), "three_state_disable", "negative_unate"),
    ]
    groups = group_arcs(states)
    assert [(group.related_pin, group.timing_type, len(group.states)) for group in groups] == [
        ("A", "combinational", 1),
        ("TE_B", "three_state_enable", 2),
        ("TE_B", "three_state_disable", 2),
    ]


# Prepare netlists

def test_prepare_netlist_copies_kit_block(kit, tmp_path):
    path = prepare_netlist(kit.stdcell_spice, "sg13g2_buf_8", tmp_path / "run")
    assert path == tmp_path / "run" / "sg13g2_buf_8.sp"
    lines = path.read_text().splitlines()
    assert lines[0].startswith("*") and str(kit.stdcell_spice) in lines[0]
    assert lines[1].split()[:2] == [".subckt", "sg13g2_buf_8"]
    assert lines[-1].strip() == ".ends"

    # Check devices against kit lines
    kit_lines = set(kit.stdcell_spice.read_text().splitlines())
    devices = lines[2:-1]
    assert len(devices) == 4
    for line in devices:
        assert line in kit_lines
        tokens = line.split()
        assert tokens[0][0] == "X"
        assert tokens[5] in ("sg13_lv_nmos", "sg13_lv_pmos")
        assert {"w", "l", "ng"} <= {token.split("=")[0] for token in tokens[6:]}


def test_prepare_netlist_joins_continuations(tmp_path):
    path = prepare_netlist(CASES / "continued.sp", "continued_inv", tmp_path)
    assert path.read_text().splitlines()[1:] == [
        ".subckt continued_inv Y A VDD VSS",
        "XP0 Y A VDD VDD sg13_lv_pmos w=1.0u l=130n ng=1",
        "* a comment between a statement and its continuation",
        "XN0 Y A VSS VSS sg13_lv_nmos w=0.5u l=130n ng=1",
        ".ends",
    ]


@pytest.mark.parametrize("file_name, cell, message", [
    ("absent.sp", "any_cell", "cannot read netlist file"),
    ("continued.sp", "absent_cell", "no .subckt absent_cell"),
    ("unterminated.sp", "open_inv", ".subckt open_inv has no .ends"),
    ("unterminated.sp", "tail_inv", ".subckt tail_inv has no .ends"),
    ("duplicated.sp", "twice_inv", "defined 2 times"),
    ("orphan_continuation.sp", "orphan_inv", "line 1 continues no statement"),
])
def test_prepare_netlist_errors_name_file(tmp_path, file_name, cell, message):
    with pytest.raises(NetlistError, match=re.escape(message)) as caught:
        prepare_netlist(CASES / file_name, cell, tmp_path)
    assert str(CASES / file_name) in str(caught.value)
    assert not (tmp_path / f"{cell}.sp").exists()


def test_closed_block_after_open_block_is_found(tmp_path):
    path = prepare_netlist(CASES / "unterminated.sp", "closed_inv", tmp_path)
    assert len(path.read_text().splitlines()) == 5


# Trace ports and output stages

def test_subckt_ports(kit):
    text = kit.stdcell_spice.read_text()
    assert subckt_ports(text, "sg13g2_buf_8") == ["X", "A", "VDD", "VSS"]
    assert subckt_ports(text, "sg13g2_mux4_1") == ["X", "A0", "A1", "A2", "A3", "S0", "S1", "VDD", "VSS"]
    assert subckt_ports(netlist_text("continued.sp"), "continued_inv") == ["Y", "A", "VDD", "VSS"]
    with pytest.raises(NetlistError, match="no .subckt absent_cell"):
        subckt_ports(text, "absent_cell")


@pytest.mark.parametrize("cell, output, inputs, expected", [
    ("sg13g2_buf_8", "X", ["A"], "net1"),
    ("sg13g2_nor3_2", "Y", ["A", "B", "C"], None),
    ("sg13g2_a221oi_1", "Y", ["A1", "A2", "B1", "B2", "C1"], None),
    ("sg13g2_mux4_1", "X", ["A0", "A1", "A2", "A3", "S0", "S1"], "Xb"),
    ("sg13g2_ebufn_4", "Z", ["A", "TE_B"], "net23"),
])
def test_output_stage_input_of_kit_cells(kit, tmp_path, cell, output, inputs, expected):
    text = prepare_netlist(kit.stdcell_spice, cell, tmp_path).read_text()
    assert output_stage_input(text, cell, output, inputs) == expected


def test_output_stage_input_mixed_gates_raise(kit):
    text = kit.stdcell_spice.read_text()
    with pytest.raises(NetlistError, match="B, net1"):
        output_stage_input(text, "sg13g2_xnor2_1", "Y", ["A", "B"])


@pytest.mark.parametrize("reverse", [False, True])
def test_output_stage_input_two_internal_nets_raise(reverse):
    text = netlist_text("output_stage.sp")
    if reverse:
        text = reorder_devices(text, "split_stage")
    with pytest.raises(NetlistError, match=r"driven by gates on n1, n2; no single output-stage input"):
        output_stage_input(text, "split_stage", "Y", ["A", "B"])


@pytest.mark.parametrize("reverse", [False, True])
def test_output_stage_input_one_internal_net(reverse):
    text = netlist_text("output_stage.sp")
    if reverse:
        text = reorder_devices(text, "single_stage")
    assert output_stage_input(text, "single_stage", "Y", ["A"]) == "n1"


def test_output_stage_input_reads_mos_elements():
    assert output_stage_input(netlist_text("output_stage.sp"), "element_stage", "Y", ["A"]) == "n1"


@pytest.mark.parametrize("cell, output, inputs, message", [
    ("tie_stage", "Y", ["A"], "gates on VSS"),
    ("foreign_stage", "Y", ["A"], "XR0 on output Y is not a known transistor"),
    ("undriven_stage", "Y", ["A"], "no transistor has Y as drain or source"),
    ("single_stage", "Q", ["A"], "pins Q are not ports"),
    ("single_stage", "Y", ["A", "D"], "pins D are not ports"),
    ("absent_stage", "Y", ["A"], "no .subckt absent_stage"),
])
def test_output_stage_input_errors(cell, output, inputs, message):
    with pytest.raises(NetlistError, match=re.escape(message)):
        output_stage_input(netlist_text("output_stage.sp"), cell, output, inputs)


# Output stage cut out of a cell


def stage_devices(stage) -> list[str]:
    return [line.split()[0] for line in stage.text.splitlines() if line.startswith(("X", "M"))]


def test_output_stage_of_buf_8(kit, tmp_path):
    text = prepare_netlist(kit.stdcell_spice, "sg13g2_buf_8", tmp_path).read_text()
    stage = output_stage(text, "sg13g2_buf_8", "X", "net1")
    assert sorted(stage_devices(stage)) == ["XN1", "XP1"]
    assert stage.held == ()
    assert stage.ports == ("X", "net1", "VDD", "VSS")
    assert subckt_ports(stage.text, "sg13g2_buf_8_stage") == ["X", "net1", "VDD", "VSS"]


def test_output_stage_of_ebufn_4_keeps_the_series_devices(kit, tmp_path):
    text = prepare_netlist(kit.stdcell_spice, "sg13g2_ebufn_4", tmp_path).read_text()
    stage = output_stage(text, "sg13g2_ebufn_4", "Z", "net23")
    assert sorted(stage_devices(stage)) == ["XN2", "XN3", "XP2", "XP3"]
    assert set(stage.held) == {"net21", "TE_B"}


@pytest.mark.parametrize("reverse", [False, True])
def test_output_stage_follows_series_devices_in_any_order(reverse):
    text = netlist_text("output_stage.sp")
    if reverse:
        text = reorder_devices(text, "series_stage")
    stage = output_stage(text, "series_stage", "Y", "n1")
    assert sorted(stage_devices(stage)) == ["XN2", "XN3", "XP2", "XP3"]
    assert sorted(stage.held) == ["EN", "n2"]
    assert stage.ports[:2] == ("Y", "n1") and stage.ports[-2:] == ("VDD", "VSS")


@pytest.mark.parametrize("cell, node, message", [
    ("tie_stage", "VSS", "reaches only VDD"),
    ("single_stage", "A", "A drives no gate of the output stage"),
    ("floating_bulk_stage", "n1", "bulk nwell of the output stage is not a rail"),
    ("undriven_stage", "n1", "no transistor has Y as drain or source"),
    ("foreign_stage", "A", "XR0 on output Y is not a known transistor"),
])
def test_output_stage_errors(cell, node, message):
    with pytest.raises(NetlistError, match=re.escape(message)):
        output_stage(netlist_text("output_stage.sp"), cell, "Y", node)

"""Tests for cell functions, side states and netlist preparation."""

import itertools
import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from impedance_audit.cells import (
    MAX_COVER_PINS,
    ArcGroup,
    FunctionError,
    NetlistError,
    SideState,
    arcs_of,
    group_arcs,
    net_levels,
    output_stage,
    output_stage_input,
    parse_function,
    prepare_netlist,
    side_states,
    subckt_ports,
    when_states,
)
from impedance_audit.kit import corner, open_kit
from impedance_audit.liberty.read import read_library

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
        ("B", (("A", 0),), "three_state_disable", "positive_unate"),
        ("B", (("A", 1),), "three_state_enable", "negative_unate"),
        ("B", (("A", 1),), "three_state_disable", "positive_unate"),
    ]


def test_active_high_enable_is_positive_and_its_disable_negative():
    # EN rising enables and EN falling disables, so each arc is sensed by the edge that causes it
    states = side_states("A", ["A", "EN"], "Z", three_state="!EN")
    enable_states = [state for state in states if state.related_pin == "EN"]
    assert len(enable_states) == 4
    assert {state.sense for state in enable_states if state.timing_type == "three_state_enable"} == {"positive_unate"}
    assert {state.sense for state in enable_states if state.timing_type == "three_state_disable"} == \
        {"negative_unate"}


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
        ("TE_B", (("A", 0),), "three_state_disable", "positive_unate"),
        ("TE_B", (("A", 1),), "three_state_enable", "negative_unate"),
        ("TE_B", (("A", 1),), "three_state_disable", "positive_unate"),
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
    ("floating_bulk_stage", "n1", "bulk nwell of the output stage is not a supply port"),
    ("undriven_stage", "n1", "no transistor has Y as drain or source"),
    ("foreign_stage", "A", "XR0 on output Y is not a known transistor"),
])
def test_output_stage_errors(cell, node, message):
    with pytest.raises(NetlistError, match=re.escape(message)):
        output_stage(netlist_text("output_stage.sp"), cell, "Y", node)


# Derive when arcs

ARC_CELLS = ("sg13g2_xnor2_1", "sg13g2_mux4_1", "sg13g2_a221oi_1", "sg13g2_nor3_2", "sg13g2_buf_8")

# Made-up functions whose sense depends on side pins
MADE_UP_FUNCTIONS = [
    ("A^(B*C)", ["A", "B", "C"]),
    ("(A*B)^C", ["A", "B", "C"]),
    ("!(X^((!A*B)+(A*C)))", ["X", "A", "B", "C"]),
    ("!(X^((A^B)+(B^C)))", ["X", "A", "B", "C"]),
    ("(!S*A)+(S*(A^B))", ["A", "B", "S"]),
]


@pytest.fixture(scope="module")
def typical_cells(kit):
    _, cells = read_library(corner(kit, "tt").liberty, ARC_CELLS)
    return cells


def function_arcs(function, inputs, three_state=None):
    states = side_states(function, inputs, "Y", three_state)
    return [arc for group in group_arcs(states) for arc in arcs_of(group, inputs)]


def cell_arcs(cell):
    """Return the inputs, output pin and derived arcs of a shipped cell."""
    inputs = [pin.name for pin in cell.pins.values() if pin.direction == "input"]
    outputs = [pin for pin in cell.pins.values() if pin.direction == "output"]
    assert len(outputs) == 1, f"{cell.name} has {len(outputs)} outputs"
    output = outputs[0]
    states = side_states(output.function, inputs, output.name, output.three_state)
    return inputs, output, [arc for group in group_arcs(states) for arc in arcs_of(group, inputs)]


def pin_summary(arcs, pin):
    return [(arc.sense, arc.when) for arc in arcs if arc.related_pin == pin]


def when_table(when, side_pins):
    """Return the side assignments, in side_pins order, under which a when holds."""
    if when is None:
        return None
    condition = parse_function(when)
    return tuple(levels for levels in itertools.product((0, 1), repeat=len(side_pins))
                 if condition.evaluate(dict(zip(side_pins, levels))))


def when_literals(when):
    return None if when is None else frozenset(when.strip("()").split(" * "))


def test_xnor2_1_when_arcs(typical_cells):
    _, _, arcs = cell_arcs(typical_cells["sg13g2_xnor2_1"])
    for pin, other in (("A", "B"), ("B", "A")):
        print(f"xnor2_1 {pin}: {pin_summary(arcs, pin)}")
        assert pin_summary(arcs, pin) == [
            ("non_unate", None), ("positive_unate", other), ("negative_unate", f"!{other}")]
    assert [arc.sdf_cond for arc in arcs if arc.related_pin == "A"] == [
        None, "(B == 1'b1)", "(B == 1'b0)"]


def test_mux4_1_when_arcs(typical_cells):
    inputs, _, arcs = cell_arcs(typical_cells["sg13g2_mux4_1"])
    print(f"mux4_1 input order {inputs}")
    assert inputs == ["A0", "A1", "A2", "A3", "S0", "S1"]
    for pin in ("A0", "A1", "A2", "A3"):
        assert pin_summary(arcs, pin) == [("positive_unate", None)]
    expected = {
        "S0": [("non_unate", None),
               ("positive_unate", "(!A0 * A1 * !S1)"), ("positive_unate", "(!A2 * A3 * S1)"),
               ("negative_unate", "(A0 * !A1 * !S1)"), ("negative_unate", "(A2 * !A3 * S1)")],
        "S1": [("non_unate", None),
               ("positive_unate", "(!A0 * A2 * !S0)"), ("positive_unate", "(!A1 * A3 * S0)"),
               ("negative_unate", "(A0 * !A2 * !S0)"), ("negative_unate", "(A1 * !A3 * S0)")],
    }
    for pin, summary in expected.items():
        print(f"mux4_1 {pin}: {pin_summary(arcs, pin)}")
        assert pin_summary(arcs, pin) == summary
    first_cube = next(arc for arc in arcs if arc.related_pin == "S0" and arc.when)
    assert first_cube.sdf_cond == "(A0 == 1'b0 && A1 == 1'b1 && S1 == 1'b0)"
    assert len(first_cube.states) == 4


@pytest.mark.parametrize("cell", ["sg13g2_xnor2_1", "sg13g2_mux4_1"])
def test_whens_match_shipped_by_truth_table(typical_cells, cell):
    inputs, output, arcs = cell_arcs(typical_cells[cell])
    for pin in inputs:
        side_pins = [other for other in inputs if other != pin]
        derived = sorted((arc.sense, when_table(arc.when, side_pins)) for arc in arcs
                         if arc.related_pin == pin and arc.when is not None)
        shipped = sorted((timing.timing_sense, when_table(timing.when, side_pins))
                         for timing in output.timings
                         if timing.related_pin == pin and timing.when is not None
                         and timing.timing_sense in ("positive_unate", "negative_unate"))
        print(f"{cell} {pin}: {len(derived)} derived whens against {len(shipped)} shipped")
        assert derived == shipped

        # Compare the arcs without when too
        plain = sorted(arc.sense for arc in arcs if arc.related_pin == pin and arc.when is None)
        shipped_plain = sorted(timing.timing_sense for timing in output.timings
                               if timing.related_pin == pin and timing.when is None)
        assert plain == shipped_plain


@pytest.mark.parametrize("cell", ["sg13g2_a221oi_1", "sg13g2_nor3_2", "sg13g2_buf_8"])
def test_unate_cells_one_arc_per_pin(typical_cells, cell):
    inputs, output, arcs = cell_arcs(typical_cells[cell])
    print(f"{cell}: {[(arc.related_pin, arc.sense, arc.when) for arc in arcs]}")
    assert [arc.related_pin for arc in arcs] == inputs
    assert all(arc.when is None and arc.sdf_cond is None for arc in arcs)
    states = side_states(output.function, inputs, output.name, output.three_state)
    assert sum(len(arc.states) for arc in arcs) == len(states)
    assert all({state.sense for state in arc.states} == {arc.sense} for arc in arcs)


def check_arc_states(arcs):
    """Check that each when arc holds its sense's states under its when, and no other."""
    whole = {arc.related_pin: arc for arc in arcs if arc.when is None}
    for arc in arcs:
        if arc.when is None:
            continue
        condition = parse_function(arc.when)
        inside = [state for state in whole[arc.related_pin].states if condition.evaluate(dict(state.levels))]
        assert list(arc.states) == inside
        assert {state.sense for state in inside} == {arc.sense}

    # Check the cubes cover every state of their sense
    for pin, arc in whole.items():
        if arc.sense != "non_unate":
            continue
        for sense in ("positive_unate", "negative_unate"):
            covered = {state for cube in arcs if cube.related_pin == pin and cube.sense == sense
                       for state in cube.states}
            assert covered == {state for state in arc.states if state.sense == sense}


@pytest.mark.parametrize("cell", ARC_CELLS)
def test_kit_arc_states_satisfy_when(typical_cells, cell):
    _, _, arcs = cell_arcs(typical_cells[cell])
    print(f"{cell}: checking {sum(arc.when is not None for arc in arcs)} when arcs")
    check_arc_states(arcs)


@pytest.mark.parametrize("function, inputs", MADE_UP_FUNCTIONS)
def test_made_up_arc_states_satisfy_when(function, inputs):
    arcs = function_arcs(function, inputs)
    print(f"{function}: checking {sum(arc.when is not None for arc in arcs)} when arcs")
    check_arc_states(arcs)


def test_sense_depending_on_two_pins():
    arcs = function_arcs("A^(B*C)", ["A", "B", "C"])
    print(f"A^(B*C), A: {pin_summary(arcs, 'A')}")
    assert pin_summary(arcs, "A") == [
        ("non_unate", None), ("positive_unate", "!B"), ("positive_unate", "!C"),
        ("negative_unate", "(B * C)")]
    assert [len(arc.states) for arc in arcs if arc.related_pin == "A"] == [4, 2, 2, 1]


def test_assignments_without_side_state_stay_off():
    arcs = function_arcs("(A*B)^C", ["A", "B", "C"])
    print(f"(A*B)^C, A: {pin_summary(arcs, 'A')}")
    assert pin_summary(arcs, "A") == [
        ("non_unate", None), ("positive_unate", "(B * !C)"), ("negative_unate", "(B * C)")]


@pytest.mark.parametrize("inputs", [["X", "A", "B", "C"], ["X", "C", "B", "A"]])
def test_cover_drops_the_consensus_prime(inputs):
    arcs = function_arcs("!(X^((!A*B)+(A*C)))", inputs)
    cubes = {(arc.sense, when_literals(arc.when)) for arc in arcs if arc.related_pin == "X" and arc.when}
    print(f"inputs {inputs}: {sorted(arc.when for arc in arcs if arc.related_pin == 'X' and arc.when)}")
    assert cubes == {
        ("positive_unate", frozenset({"!A", "B"})), ("positive_unate", frozenset({"A", "C"})),
        ("negative_unate", frozenset({"!A", "!B"})), ("negative_unate", frozenset({"A", "!C"}))}


@pytest.mark.parametrize("inputs, expected", [
    (["X", "A", "B", "C"], {frozenset({"!A", "B"}), frozenset({"A", "!C"}), frozenset({"!B", "C"})}),
    (["X", "C", "B", "A"], {frozenset({"A", "!B"}), frozenset({"B", "!C"}), frozenset({"!A", "C"})}),
])
def test_cover_tie_follows_input_order(inputs, expected):
    # Two covers of three cubes exist; the input order picks one.
    arcs = function_arcs("!(X^((A^B)+(B^C)))", inputs)
    positive = {when_literals(arc.when) for arc in arcs
                if arc.related_pin == "X" and arc.sense == "positive_unate" and arc.when}
    print(f"inputs {inputs}: positive cover {sorted(sorted(cube) for cube in positive)}")
    assert positive == expected


def test_cover_pin_limit():
    inputs = [f"I{number}" for number in range(MAX_COVER_PINS + 1)]
    arcs = [arc for arc in function_arcs("^".join(inputs), inputs) if arc.related_pin == "I0"]
    print(f"{MAX_COVER_PINS} side pins give {len(arcs)} arcs")
    assert len(arcs) == 1 + 2 ** MAX_COVER_PINS
    wider = [*inputs, "I_EXTRA"]
    group = group_arcs(side_states("^".join(wider), wider, "Y"))[0]
    with pytest.raises(FunctionError, match=f"{MAX_COVER_PINS + 1} side pins"):
        arcs_of(group, wider)


def mux4_group(pin):
    inputs = ["A0", "A1", "A2", "A3", "S0", "S1"]
    function = "(A0*(!S0*!S1))+(A1*(S0*!S1))+(A2*(!S0*S1))+(A3*(S0*S1))"
    groups = {group.related_pin: group for group in group_arcs(side_states(function, inputs, "X"))}
    return groups[pin], inputs


def test_when_states_keeps_matching_states():
    group, inputs = mux4_group("S0")
    states = when_states("(!A0 * A1 * !S1)", group, inputs)
    print(f"S0 under (!A0 * A1 * !S1): {len(states)} states")
    assert len(states) == 4
    assert {state.sense for state in states} == {"positive_unate"}


@pytest.mark.parametrize("when, message", [
    ("(NOKIT_PIN * A1)", "not inputs: NOKIT_PIN"),
    ("(S0 * A1)", "names the related pin S0"),
    ("(A0 * !A0)", "on A0 allows no side state of S0 -> X"),
    ("0", "on no pins allows no side state"),
    ("(A0 *", "position"),
])
def test_when_states_refuses_bad_when(when, message):
    group, inputs = mux4_group("S0")
    print(f"when {when!r} must fail with {message!r}")
    with pytest.raises(FunctionError, match=re.escape(message)):
        when_states(when, group, inputs)


def test_when_states_refuses_pin_without_side_state():
    # B low leaves A without a side state, so !B selects nothing while B selects both.
    group = group_arcs(side_states("(A*B)^C", ["A", "B", "C"], "Y"))[0]
    assert len(when_states("B", group, ["A", "B", "C"])) == 2
    with pytest.raises(FunctionError, match="on B allows no side state of A -> Y"):
        when_states("!B", group, ["A", "B", "C"])


@pytest.mark.parametrize("function, inputs", [
    ("(A0*(!S0*!S1))+(A1*(S0*!S1))+(A2*(!S0*S1))+(A3*(S0*S1))", ["A0", "A1", "A2", "A3", "S0", "S1"]),
    *MADE_UP_FUNCTIONS,
])
def test_arcs_ignore_state_order(function, inputs):
    groups = group_arcs(side_states(function, inputs, "Y"))
    for group in groups:
        backwards = ArcGroup(group.related_pin, group.output_pin, group.timing_type, group.states[::-1])
        assert arcs_of(backwards, inputs) == arcs_of(group, inputs)
    print(f"{function}: {len(groups)} groups give equal arcs with states reversed")


@pytest.mark.parametrize("function, inputs", [
    ("(A0*(!S0*!S1))+(A1*(S0*!S1))+(A2*(!S0*S1))+(A3*(S0*S1))", ["A0", "A1", "A2", "A3", "S0", "S1"]),
    ("!(A^B)", ["A", "B"]),
    *MADE_UP_FUNCTIONS[:3],
])
def test_cover_ignores_input_order(function, inputs):
    def cover(order):
        return {(arc.related_pin, arc.sense, when_literals(arc.when)) for arc in function_arcs(function, order)}

    for order in (inputs[::-1], inputs[1:] + inputs[:1]):
        print(f"{function}: inputs {inputs} against {order}")
        assert cover(order) == cover(inputs)


def xor_state(sense, level, **changes):
    fields = {"related_pin": "A", "output_pin": "Y", "levels": (("B", level),),
              "sense": sense, "timing_type": "combinational", **changes}
    return SideState(**fields)


@pytest.mark.parametrize("states, inputs, message", [
    ((xor_state("negative_unate", 0), xor_state("positive_unate", 1)), ["A", "B", "A"], "input pins repeat"),
    ((xor_state("negative_unate", 0), xor_state("positive_unate", 1)), ["B", "C"], "related pin A"),
    ((xor_state("negative_unate", 0), xor_state("positive_unate", 1, levels=(("NOKIT_PIN", 1),))),
     ["A", "B"], "levels of NOKIT_PIN, not of B"),
    ((xor_state("negative_unate", 0), xor_state("positive_unate", 1, levels=())),
     ["A", "B"], "levels of no pins, not of B"),
    ((xor_state("negative_unate", 0), xor_state("positive_unate", 1, levels=(("B", 1), ("B", 0)))),
     ["A", "B"], "levels of B, B, not of B"),
    ((xor_state("negative_unate", 0), xor_state("non_unate", 1)), ["A", "B"], "sense 'non_unate'"),
    ((xor_state("negative_unate", 0), xor_state("positive_unate", 1, related_pin="B")),
     ["A", "B"], "state of B -> Y combinational sits in group A -> Y"),
    ((xor_state("negative_unate", 0), xor_state("positive_unate", 2)), ["A", "B"], "other than 0 or 1"),
    ((xor_state("negative_unate", 1), xor_state("positive_unate", 1)), ["A", "B"], "given twice"),
])
def test_arcs_of_refuses_garbled_group(states, inputs, message):
    print(f"garbled group must fail with {message!r}")
    with pytest.raises(FunctionError, match=re.escape(message)):
        arcs_of(ArcGroup("A", "Y", "combinational", states), inputs)


def test_arcs_of_keeps_a_clean_xor_group():
    arcs = arcs_of(ArcGroup("A", "Y", "combinational",
                            (xor_state("negative_unate", 0), xor_state("positive_unate", 1))), ["A", "B"])
    print(f"A^B, A: {[(arc.sense, arc.when) for arc in arcs]}")
    assert [(arc.sense, arc.when, arc.sdf_cond) for arc in arcs] == [
        ("non_unate", None, None), ("positive_unate", "B", "(B == 1'b1)"),
        ("negative_unate", "!B", "(B == 1'b0)")]


# Cells of the sky130A kit


@pytest.fixture(scope="module")
def sky130():
    return open_kit(name="sky130A")


def test_output_stage_of_sky130_ebufn_4_keeps_fingers_and_bulks(sky130, tmp_path):
    cell = "sky130_fd_sc_hd__ebufn_4"
    text = prepare_netlist(sky130.stdcell_spice, cell, tmp_path).read_text()
    assert output_stage_input(text, cell, "Z", ["A", "TE_B"], sky130.record) == "a_27_47#"
    stage = output_stage(text, cell, "Z", "a_27_47#", sky130.record)
    print(stage.text)
    assert sorted(stage_devices(stage)) == sorted(["X2", "X4", "X9", "X18", "X11", "X12", "X15", "X16",
                                                   "X3", "X6", "X17", "X19", "X0", "X5", "X7", "X10"])
    assert stage.ports[-4:] == ("VPWR", "VGND", "VPB", "VNB")

    # Refuse the stage where the default kit's rails are asked for
    with pytest.raises(NetlistError, match="VDD, VSS are not ports"):
        output_stage(text, cell, "Z", "a_27_47#")


def test_net_levels_of_sky130_nor3_2_follow_nfet_and_pfet(sky130, tmp_path):
    cell = "sky130_fd_sc_hd__nor3_2"
    text = prepare_netlist(sky130.stdcell_spice, cell, tmp_path).read_text()
    assert net_levels(text, cell, {"A": 0, "B": 0, "C": 0}, sky130.record) == {"a_27_297#": 1, "a_281_297#": 1}
    assert net_levels(text, cell, {"A": 1, "B": 0, "C": 0}, sky130.record) == {"a_281_297#": 0, "a_27_297#": 0}

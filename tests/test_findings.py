"""Tests of the findings: each kind by hand, the rule of resolution just past its bounds, the ranking, the report
and broken inputs."""

import json
import shutil
from functools import partial
from pathlib import Path
from types import SimpleNamespace

import pytest

from impedance_audit import findings
from impedance_audit import kit as kit_module
from impedance_audit.characterise import EXTRACTED, PLAIN
from impedance_audit.findings import Simulation, Tally
from impedance_audit.liberty.read import Cell, Pin, Table, Timing, read_library
from impedance_audit.spice.cache import digest
from impedance_audit.switchres import ArcFit, Fit

# Compare with no absolute tolerance; pytest.approx allows 1e-12 by default
approx = partial(pytest.approx, abs=0)

ROOT = Path(__file__).resolve().parents[1]
OWN = ROOT / "lib" / "sg13g2_impedance_tt.lib"
CASES = Path(__file__).resolve().parent / "cases" / "findings"
PICO = 1e-12
FEMTO = 1e-15

# Entries read by hand from lib/sg13g2_impedance_tt.lib and the kit's typical Liberty: sg13g2_xnor2_1 A to Y
# when !B, rise_transition at 2507.4 ps and the first load, 1 fF
XNOR_SHIPPED = 248.331
XNOR_SIMULATED = 264.508

# Arcs without when of sg13g2_xnor2_1 that the own libraries leave out
XNOR_LEFT_OUT = {("Y", pin, "combinational", None): {"netlist": PLAIN, "check": "transition table between index points",
                                                     "slew": 2507.4e-12, "error_percent": -37.6, "ratio": 7.52}
                 for pin in ("A", "B")}

# Z of sg13g2_ebufn_4: the kit's rise and fall values, and the driver-off readings of lib/sg13g2_impedance_tt.lib
Z_SHIPPED = {"rise": 8.84142, "fall": 14.4988}
Z_MEASURED = {"rise": 10.6907, "fall": 9.82363}


@pytest.fixture(scope="module")
def libraries():
    corner = kit_module.corner(kit_module.open_kit(), "tt")
    _, shipped = read_library(corner.liberty, ["sg13g2_xnor2_1", "sg13g2_ebufn_4"])
    _, own = read_library(OWN, ["sg13g2_xnor2_1", "sg13g2_ebufn_4"])
    return shipped, own


def table(values, slews=(10 * PICO, 100 * PICO), loads=(1 * FEMTO, 10 * FEMTO)) -> Table:
    """A two by two table, rows of slew, in seconds."""
    return Table("delay_template", ("input_net_transition", "total_output_net_capacitance"), slews, loads,
                 tuple(tuple(row) for row in values))


def cell_of(tables: dict, sense: str = "negative_unate", when=None, pins: dict | None = None) -> Cell:
    """A cell with input A and output Y and one arc with the given tables."""
    timing = Timing("A", sense, "combinational", when, None, tables)
    output = Pin("Y", "output", "!A", None, None, None, None, None, None, None, (timing,))
    extra = pins or {"A": Pin("A", "input", None, None, 2 * FEMTO, 2 * FEMTO, 2 * FEMTO, None, None, None, ())}
    return Cell("made_up", 1.0, {"Y": output, **extra}, 1)


def finding(severity: float, cell: str = "a", arc: str = "A-Y", name: str = "cell_rise", position=()):
    return findings.Finding("table", cell, arc, name, "", 1.0, 1.0, 1.0, "ps", severity, 1.0, "", position)


def both(plain: Cell, extracted: Cell | None = None, plain_when=None, extracted_when=None) -> tuple:
    """The plain and the extracted simulation of a cell; the extracted one repeats the plain unless given."""
    return (Simulation(PLAIN, plain, plain_when or {}),
            Simulation(EXTRACTED, plain if extracted is None else extracted, extracted_when or {}))


def test_table_finding_by_hand(libraries):
    shipped, own = libraries
    tally = Tally()
    found = findings.compare_tables("sg13g2_xnor2_1", shipped["sg13g2_xnor2_1"], *both(own["sg13g2_xnor2_1"]),
                                    ["A", "B"], tally, XNOR_LEFT_OUT)
    chosen = [item for item in found if item.arc == "A-Y combinational when !B" and item.table == "rise_transition"
              and item.position == (approx(2507.4 * PICO, rel=1e-6), approx(1 * FEMTO, rel=1e-6))]
    assert len(chosen) == 1
    item = chosen[0]
    print(f"\n{item}")

    # Recompute: the error over the larger of 5 % and 2 ps
    assert item.shipped == approx(XNOR_SHIPPED, rel=1e-5)
    assert item.plain == approx(XNOR_SIMULATED, rel=1e-4) and item.extracted == approx(XNOR_SIMULATED, rel=1e-4)
    assert item.error == approx(XNOR_SHIPPED - XNOR_SIMULATED, rel=1e-4)
    assert item.severity == approx((XNOR_SIMULATED - XNOR_SHIPPED) / (0.05 * XNOR_SIMULATED), rel=1e-4)
    assert item.status == "resolved"
    assert item.change == "write 264.51 ps (extracted netlist; plain netlist 264.51 ps)"

    # Check the arcs without when are listed, not compared
    assert sorted(arc for _, arc, _ in tally.left_out) == ["A-Y combinational", "B-Y combinational"]


def flat(value: float) -> Cell:
    """A made-up cell whose cell_rise holds one value in ps at every point."""
    return cell_of({"cell_rise": table([[value * PICO] * 2] * 2)})


@pytest.mark.parametrize("shipped, simulated, raised", [
    (105.01, 100.0, True), (104.99, 100.0, False), (94.99, 100.0, True), (95.01, 100.0, False),
    (22.01, 20.0, True), (21.99, 20.0, False), (17.99, 20.0, True), (18.01, 20.0, False),
])
def test_table_bound_just_past(shipped, simulated, raised):
    tally = Tally()
    found = findings.compare_tables("made_up", flat(shipped), *both(flat(simulated)), ["A"], tally)
    assert (len(found) == 4) is raised and (len(found) == 0) is not raised
    for netlist in (PLAIN, EXTRACTED):
        assert tally.errors[(netlist, "negative_unate", "delay")] == \
            [approx(100 * (shipped - simulated) / simulated, rel=1e-9)] * 4


# Cases of the rule in ps, shipped, plain and extracted. The extracted figure lies just past or inside its bound
# on either side with the plain one at the shipped figure, then the plain one does with the extracted one there
RULE_CASES = [
    (105.01, 105.01, 100.0, "finding"), (104.99, 104.99, 100.0, None),
    (94.99, 94.99, 100.0, "finding"), (95.01, 95.01, 100.0, None),
    (22.01, 22.01, 20.0, "finding"), (21.99, 21.99, 20.0, None),
    (17.99, 17.99, 20.0, "finding"), (18.01, 18.01, 20.0, None),
    (105.01, 100.0, 105.01, "layout"), (104.99, 100.0, 104.99, None),
    (94.99, 100.0, 94.99, "layout"), (95.01, 100.0, 95.01, None),
    (22.01, 20.0, 22.01, "layout"), (17.99, 20.0, 17.99, "layout"), (18.01, 20.0, 18.01, None),
]
RULE_IDS = [f"shipped {shipped} plain {plain} extracted {extracted}" for shipped, plain, extracted, _ in RULE_CASES]


@pytest.mark.parametrize("shipped, plain, extracted, outcome", RULE_CASES, ids=RULE_IDS)
def test_table_rule_just_past_and_inside_the_bound(shipped, plain, extracted, outcome):
    tally = Tally()
    found = findings.compare_tables("made_up", flat(shipped), *both(flat(plain), flat(extracted)), ["A"], tally)
    print(f"\n{found[:1]} {dict(tally.layout)}")
    assert len(found) == (4 if outcome == "finding" else 0)
    assert tally.layout[("table", "made_up")] == (4 if outcome == "layout" else 0)
    if outcome == "finding":
        assert found[0].status == "resolved"
        assert found[0].extracted == approx(extracted, rel=1e-12) and found[0].plain == approx(plain, rel=1e-12)
        assert found[0].error == approx(shipped - extracted, rel=1e-9)
        assert found[0].bound == approx(max(0.05 * extracted, 2.0), rel=1e-12)


def test_table_resolved_with_the_extracted_figure():
    # Ship 130 ps where the plain netlist gives 100 ps and the extracted one 120 ps, whose bound is 6 ps
    tally = Tally()
    found = findings.compare_tables("made_up", flat(130.0), *both(flat(100.0), flat(120.0)), ["A"], tally)
    print(f"\n{found[0]}")
    assert len(found) == 4 and not tally.layout
    item = found[0]
    assert (item.kind, item.status, item.unit) == ("table", "resolved", "ps")
    assert (item.shipped, item.plain, item.extracted) == (approx(130.0, rel=1e-12), approx(100.0, rel=1e-12),
                                                          approx(120.0, rel=1e-12))
    assert item.error == approx(10.0, rel=1e-9) and item.severity == approx(10.0 / 6.0, rel=1e-9)
    assert item.change == "write 120.00 ps (extracted netlist; plain netlist 100.00 ps)"


def test_table_difference_of_the_layout_raises_no_finding():
    # Ship 120 ps where the plain netlist gives 100 ps, past its bound, and the extracted one 119 ps, inside
    tally = Tally()
    found = findings.compare_tables("made_up", flat(120.0), *both(flat(100.0), flat(119.0)), ["A"], tally)
    assert found == []
    assert dict(tally.layout) == {("table", "made_up"): 4}
    assert tally.errors[(EXTRACTED, "negative_unate", "delay")] == [approx(100 / 119, rel=1e-9)] * 4
    assert tally.errors[(PLAIN, "negative_unate", "delay")] == [approx(20.0, rel=1e-9)] * 4


def three_state_cell(capacitance: float, loads: tuple[float, float], delay: float) -> Cell:
    """A made-up buffer whose three-state output Z has one capacitance in fF and one cell_rise value in ps."""
    timing = Timing("A", "positive_unate", "combinational", None, None,
                    {"cell_rise": table([[delay * PICO] * 2] * 2, loads=tuple(load * FEMTO for load in loads))})
    output = Pin("Z", "output", "A", "TE_B", None, capacitance * FEMTO, capacitance * FEMTO, None, None, None,
                 (timing,))
    return Cell("made_up", 1.0, {"Z": output}, 1)


def test_three_state_shift_comes_from_the_library_compared():
    # Write the plain index 1 fF and the extracted one 2 fF above the shipped one, as each measured Z
    shipped = three_state_cell(1.0, (1.0, 10.0), 50.0)
    plain = three_state_cell(2.0, (2.0, 11.0), 50.0)
    extracted = three_state_cell(3.0, (3.0, 12.0), 40.0)
    found = findings.compare_tables("made_up", shipped, *both(plain, extracted), ["A", "TE_B"], Tally())
    assert [item.extracted for item in found] == [approx(40.0, rel=1e-12)] * 4

    # Check that the plain shift on the extracted index fails
    with pytest.raises(findings.FindingsError, match="not on the own index"):
        findings.compare_tables("made_up", shipped, *both(plain, three_state_cell(2.0, (3.0, 12.0), 40.0)),
                                ["A", "TE_B"], Tally())


def test_shipped_point_missing_from_the_own_index_fails():
    listed = cell_of({"cell_rise": table([[1e-11] * 2] * 2)})
    own = cell_of({"cell_rise": table([[1e-11] * 2] * 2, loads=(1 * FEMTO, 12 * FEMTO))})
    with pytest.raises(findings.FindingsError, match="not on the own index"):
        findings.compare_tables("made_up", listed, *both(listed, own), ["A"], Tally())


def test_shipped_when_group_without_a_table_fails():
    listed = cell_of({"cell_rise": table([[1e-11] * 2] * 2)}, when="A")
    own = cell_of({"cell_rise": table([[1e-11] * 2] * 2)})
    with pytest.raises(findings.FindingsError, match="A-Y combinational when A: neither the plain own Liberty nor "
                                                     "its record has its table"):
        findings.compare_tables("made_up", listed, *both(own), ["A"], Tally())

    # Check that the extracted netlist needs the table too
    plain_when = findings.timings_of(listed, ["A"])
    with pytest.raises(findings.FindingsError, match="neither the extracted own Liberty nor its record"):
        findings.compare_tables("made_up", listed, *both(own, own, plain_when), ["A"], Tally())


def when_record(delay: float, when: str = "B", output_edge: str = "rise") -> dict:
    """A record holding one shipped when group simulated on a two by two index."""
    return {"cell": "made_up", "shipped_when": [{
        "related_pin": "A", "output_pin": "Y", "timing_type": "combinational", "when": when,
        "output_edge": output_edge, "states": [{"B": 1}], "slews": [10 * PICO, 100 * PICO],
        "loads": [1 * FEMTO, 10 * FEMTO], "delay": [[delay] * 2] * 2, "transition": [[delay / 2] * 2] * 2,
        "worst_state": [[{"B": 1}] * 2] * 2}]}


def test_shipped_when_group_is_compared_with_its_simulated_table():
    # Write the condition otherwise, so that only its truth table can match
    listed = cell_of({"cell_rise": table([[30 * PICO] * 2] * 2), "rise_transition": table([[10 * PICO] * 2] * 2)},
                     when="!(!B)")
    own = cell_of({"cell_rise": table([[1e-11] * 2] * 2)})
    tally = Tally()
    plain_when = findings.simulated_when(when_record(25 * PICO), ["A", "B"])
    extracted_when = findings.simulated_when(when_record(20 * PICO), ["A", "B"])
    found = findings.compare_tables("made_up", listed, *both(own, own, plain_when, extracted_when), ["A", "B"], tally)
    print(f"\n{found[0]}")
    assert sorted({(item.table, item.arc) for item in found}) == [("cell_rise", "A-Y combinational when !(!B)")]
    assert found[0].shipped == approx(30.0, rel=1e-12) and found[0].extracted == approx(20.0, rel=1e-12)
    assert found[0].plain == approx(25.0, rel=1e-12)
    assert len(tally.errors[(PLAIN, "negative_unate", "slew")]) == 4
    assert len(tally.errors[(EXTRACTED, "negative_unate", "slew")]) == 4


def test_garbled_shipped_when_entry_fails():
    record = when_record(20 * PICO)
    del record["shipped_when"][0]["loads"]
    with pytest.raises(findings.FindingsError, match="garbled shipped_when entry"):
        findings.simulated_when(record, ["A", "B"])
    with pytest.raises(findings.FindingsError, match="no shipped_when tables; characterise again"):
        findings.simulated_when({"cell": "made_up"}, ["A", "B"])


def logic_record(first: float, second: float, slowest: float, order=(0, 1)) -> dict:
    """A record of A to Y rising with two side states of B, the slowest table and the screen delays.

    first and second are each state's delay in seconds at every screen point, slowest the own table's entry.
    """
    states = [{"B": 0}, {"B": 1}]
    delays = [first, second]
    states = [states[place] for place in order]
    delays = [delays[place] for place in order]
    slowest_state = states[0] if delays[0] >= delays[1] else states[1]
    slews, loads = [10 * PICO, 100 * PICO], [1 * FEMTO, 10 * FEMTO]
    points = [{"slew": slew, "load": load, "delays": delays} for slew in slews for load in loads]
    arc = {"when": None, "timing_sense": "negative_unate", "states": states, "delay": [[slowest] * 2] * 2,
           "transition": [[slowest / 2] * 2] * 2, "worst_state": [[slowest_state] * 2] * 2}
    return {"cell": "made_up", "grids": [{
        "related_pin": "A", "output_pin": "Y", "timing_type": "combinational", "output_edge": "rise",
        "slews": slews, "loads": loads, "arcs": [arc],
        "screen": [{"when": None, "states": states, "points": points}]}]}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["fast state first", "fast state last"])
def test_logic_finding_names_the_matching_and_the_slowest_state(order):
    # Ship the fast state's 60 ps where B=1 takes 100 ps
    listed = cell_of({"cell_rise": table([[60 * PICO] * 2] * 2)})
    record = logic_record(60 * PICO, 100 * PICO, 100 * PICO, order)
    found = findings.logic_findings("made_up", listed, listed, record)
    print(f"\n{found}")
    assert len(found) == 1
    item = found[0]
    assert item.kind == "logic" and item.table == "cell_rise"
    assert item.shipped == approx(60.0, rel=1e-12) and item.plain == approx(100.0, rel=1e-12)
    assert item.extracted is None and item.status == "open"
    assert item.severity == approx(40.0 / 5.0, rel=1e-9)
    assert "matches side state B=0 best" in item.change and "write the tables of B=1" in item.change


@pytest.mark.parametrize("shipped, raised", [(94.99, True), (95.01, False)], ids=["just past", "just inside"])
def test_logic_finding_just_past_the_table_bound(shipped, raised):
    # Let the fast state sit at the shipped figure, so that it matches best whenever the bound is passed
    listed = cell_of({"cell_rise": table([[shipped * PICO] * 2] * 2)})
    record = logic_record(shipped * PICO, 100 * PICO, 100 * PICO)
    found = findings.logic_findings("made_up", listed, listed, record)
    assert (len(found) == 1) is raised


def test_no_logic_finding_where_the_slowest_state_matches_best():
    # A shipped table below every state is a table finding, and no other state explains it
    listed = cell_of({"cell_rise": table([[80 * PICO] * 2] * 2)})
    record = logic_record(60 * PICO, 100 * PICO, 100 * PICO)
    assert findings.logic_findings("made_up", listed, listed, record) == []


def test_logic_finding_without_a_screen_fails():
    listed = cell_of({"cell_rise": table([[60 * PICO] * 2] * 2)})
    record = logic_record(60 * PICO, 100 * PICO, 100 * PICO)
    record["grids"][0]["screen"] = []
    with pytest.raises(findings.FindingsError, match="allows 2 side states but has 0 screens"):
        findings.logic_findings("made_up", listed, listed, record)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["small fall first", "large fall first"])
def test_monotonic_names_the_largest_fall_in_either_order(order):
    falls = [(50 * PICO, 49.9 * PICO), (80 * PICO, 70 * PICO)]
    rows = [[falls[position][0], falls[position][1]] for position in order]
    found = findings.monotonic("made_up", cell_of({"cell_rise": table(rows)}), "shipped")
    print(f"\n{found}")
    assert len(found) == 1
    assert found[0].error == approx(-10.0, rel=1e-9)
    assert found[0].severity == approx(10.0 / 4.0, rel=1e-9)
    assert "2 entries fall as load rises" in found[0].change


def test_monotonic_just_past_and_equal():
    # Check that an equal pair is no finding and a fall of 1e-18 s is one
    assert findings.monotonic("made_up", cell_of({"cell_rise": table([[5e-11, 5e-11]] * 2)}), "own") == []
    found = findings.monotonic("made_up", cell_of({"cell_rise": table([[5e-11, 5e-11 - 1e-18]] * 2)}), "own")
    assert len(found) == 1


def test_slew_table_falling_with_input_slew():
    rows = [[60 * PICO, 70 * PICO], [55 * PICO, 75 * PICO]]
    found = findings.monotonic("made_up", cell_of({"rise_transition": table(rows), "cell_rise": table(rows)}), "own")
    print(f"\n{found}")
    assert [(item.table, item.error) for item in found] == [("rise_transition (own)", approx(-5.0, rel=1e-9))]
    assert "input slew" in found[0].index


def test_transition_equal_to_delay_by_hand(libraries):
    shipped, _ = libraries
    found = findings.transition_equals_delay("sg13g2_ebufn_4", shipped["sg13g2_ebufn_4"])
    print(f"\n{found}")
    assert [(item.arc, item.table) for item in found] == [("TE_B-Z three_state_disable", "rise_transition"),
                                                          ("TE_B-Z three_state_disable", "fall_transition")]
    assert all(item.severity == 1.0 for item in found)

    # Check that a table differing in one entry is no finding
    delay = table([[1e-11, 2e-11], [3e-11, 4e-11]])
    assert findings.transition_equals_delay("made_up", cell_of({"cell_rise": delay, "rise_transition": delay}))
    other = table([[1e-11, 2e-11], [3e-11, 4.0001e-11]])
    assert not findings.transition_equals_delay("made_up", cell_of({"cell_rise": delay, "rise_transition": other}))


def readings(largest: float, least: float, per_slew=((10 * PICO, 1.5 * FEMTO),)) -> dict:
    return {"largest": {"value": largest}, "least": {"value": least}, "per_slew": [list(pair) for pair in per_slew]}


def pin_record(rise: tuple[float, float], fall: tuple[float, float]) -> dict:
    """A record of input pin A: the largest and least rise and fall readings in fF."""
    return {"pins": {"A": {"readings": {"rise": readings(rise[0] * FEMTO, rise[1] * FEMTO),
                                        "fall": readings(fall[0] * FEMTO, fall[1] * FEMTO)}}}}


def range_pin(rise: tuple[float, float], fall: tuple[float, float]) -> Cell:
    """A made-up cell whose pin A ships rise and fall ranges in fF."""
    pin = Pin("A", "input", None, None, rise[1] * FEMTO, rise[1] * FEMTO, fall[1] * FEMTO, None,
              (rise[0] * FEMTO, rise[1] * FEMTO), (fall[0] * FEMTO, fall[1] * FEMTO), ())
    return cell_of({}, pins={"A": pin})


# Cases of the rule on the top of a rise range, in fF, ordered as RULE_CASES
CAPACITANCE_CASES = [
    (10.31, 10.31, 10.0, "finding"), (10.29, 10.29, 10.0, None),
    (9.69, 9.69, 10.0, "finding"), (9.71, 9.71, 10.0, None),
    (10.31, 10.0, 10.31, "layout"), (10.29, 10.0, 10.29, None),
    (9.69, 10.0, 9.69, "layout"), (9.71, 10.0, 9.71, None),
]


@pytest.mark.parametrize("top, plain, extracted, outcome", CAPACITANCE_CASES,
                         ids=[f"shipped {top} plain {plain} extracted {extracted}"
                              for top, plain, extracted, _ in CAPACITANCE_CASES])
def test_pin_capacitance_rule_just_past_three_percent(top, plain, extracted, outcome):
    # Keep the fall range and both bottoms on the readings, so that only the rise top can differ
    tally = Tally()
    found = findings.pin_capacitance("made_up", range_pin((8.0, top), (8.0, 10.0)),
                                     pin_record((plain, 8.0), (10.0, 8.0)), pin_record((extracted, 8.0), (10.0, 8.0)),
                                     (10 * PICO,), tally)
    print(f"\n{found} {dict(tally.layout)}")
    assert len(found) == (1 if outcome == "finding" else 0)
    assert tally.layout[("pin_capacitance", "made_up")] == (1 if outcome == "layout" else 0)
    if outcome == "finding":
        item = found[0]
        assert (item.table, item.status) == ("rise_capacitance_range top", "resolved")
        assert item.severity == approx(abs(top - extracted) / 0.3, rel=1e-6)
        assert item.change == f"write {extracted:.3f} fF (extracted netlist; plain netlist {plain:.3f} fF)"


@pytest.mark.parametrize("bottom, raised", [(1.89, True), (1.91, False), (2.11, True), (2.09, False)])
def test_pin_capacitance_just_past_a_tenth_of_a_femtofarad(bottom, raised):
    # Read 2 fF as the least on both netlists, where 3 % falls short of 0.1 fF
    tally = Tally()
    record = pin_record((2.5, 2.0), (2.5, 2.0))
    found = findings.pin_capacitance("made_up", range_pin((bottom, 2.5), (2.0, 2.5)), record, record, (10 * PICO,),
                                     tally)
    assert (len(found) == 1) is raised and not tally.layout
    if raised:
        assert found[0].table == "rise_capacitance_range bottom"
        assert found[0].severity == approx(abs(bottom - 2.0) / 0.1, rel=1e-6)


def test_pin_capacitance_resolved_and_layout_apart():
    # Read the rise top past the range on the extracted netlist only, and the fall bottom on the plain one only
    tally = Tally()
    found = findings.pin_capacitance("made_up", range_pin((8.0, 10.0), (8.0, 10.5)),
                                     pin_record((10.0, 8.0), (10.5, 7.0)), pin_record((11.0, 8.0), (10.5, 8.1)),
                                     (10 * PICO,), tally)
    print(f"\n{found}")
    assert [(item.table, item.plain, item.extracted) for item in found] == [
        ("rise_capacitance_range top", approx(10.0, rel=1e-12), approx(11.0, rel=1e-12))]
    assert found[0].change == "write 11.000 fF (extracted netlist; plain netlist 10.000 fF)"
    assert dict(tally.layout) == {("pin_capacitance", "made_up"): 1}


def test_pin_without_a_range_uses_the_smallest_slew_and_one_value_for_both_edges():
    # One shipped value of 2 fF; rise reads 1.5 fF at the smallest slew, and the largest readings differ
    pin = Pin("A", "input", None, None, 2 * FEMTO, None, None, None, None, None, ())
    record = {"pins": {"A": {"readings": {"rise": readings(3.0 * FEMTO, 1.5 * FEMTO),
                                          "fall": readings(2.0 * FEMTO, 1.5 * FEMTO, ((10 * PICO, 2.0 * FEMTO),))}}}}
    found = findings.pin_capacitance("made_up", cell_of({}, pins={"A": pin}), record, record, (10 * PICO,), Tally())
    print(f"\n{found}")
    kinds = [(item.kind, item.table) for item in found]
    assert kinds == [("pin_capacitance", "rise_capacitance"), ("single_capacitance", "capacitance")]
    assert found[0].error == approx(0.5, rel=1e-9)
    assert found[1].error == approx(1.0, rel=1e-9) and found[1].severity == approx(1.0 / 0.1, rel=1e-9)
    assert found[1].change == ("write rise_capacitance 3.000 fF and fall_capacitance 2.000 fF (extracted netlist; "
                               "plain netlist 3.000 and 2.000 fF)")


@pytest.mark.parametrize("plain_rise, extracted_rise, outcome", [
    (2.11, 2.0, "layout"), (2.09, 2.0, None), (2.0, 2.11, "finding"), (2.0, 2.09, None)])
def test_single_capacitance_rule_just_past(plain_rise, extracted_rise, outcome):
    # Ship 2 fF for both edges and read 2 fF falling, so that only the rise reading can part the two
    pin = Pin("A", "input", None, None, 2 * FEMTO, None, None, None, None, None, ())
    per_slew = ((10 * PICO, 2.0 * FEMTO),)

    def record(rise: float) -> dict:
        return {"pins": {"A": {"readings": {"rise": readings(rise * FEMTO, 2.0 * FEMTO, per_slew),
                                            "fall": readings(2.0 * FEMTO, 2.0 * FEMTO, per_slew)}}}}
    tally = Tally()
    found = findings.pin_capacitance("made_up", cell_of({}, pins={"A": pin}), record(plain_rise),
                                     record(extracted_rise), (10 * PICO,), tally)
    assert [item.kind for item in found] == (["single_capacitance"] if outcome == "finding" else [])
    assert tally.layout[("single_capacitance", "made_up")] == (1 if outcome == "layout" else 0)


def test_pin_without_its_readings_fails():
    pin = Pin("A", "input", None, None, 2 * FEMTO, None, None, None, None, None, ())
    whole = pin_record((2.0, 1.0), (2.0, 1.0))
    partial_record = {"pins": {"A": {"readings": {"rise": readings(2e-15, 1e-15)}}}}
    with pytest.raises(findings.FindingsError, match="plain record of made_up: pin A has no fall readings"):
        findings.pin_capacitance("made_up", cell_of({}, pins={"A": pin}), partial_record, whole, (10 * PICO,),
                                 Tally())
    with pytest.raises(findings.FindingsError, match="extracted record of made_up: pin A has no fall readings"):
        findings.pin_capacitance("made_up", cell_of({}, pins={"A": pin}), whole, partial_record, (10 * PICO,),
                                 Tally())


def three_state_record(capacitances: dict) -> dict:
    return {"three_state": {"Z": "TE_B"},
            "output_pins": {"Z": {f"{edge}_capacitance": capacitances[edge] * FEMTO for edge in ("rise", "fall")}}}


def test_three_state_capacitance_by_hand(libraries):
    shipped, _ = libraries
    record = three_state_record(Z_MEASURED)
    found = findings.three_state_capacitance("sg13g2_ebufn_4", shipped["sg13g2_ebufn_4"], record, record, Tally())
    print(f"\n{found}")
    assert [item.table for item in found] == ["rise_capacitance", "fall_capacitance"]
    for item, edge in zip(found, ("rise", "fall")):
        difference = Z_SHIPPED[edge] - Z_MEASURED[edge]
        assert item.error == approx(difference, rel=1e-5)
        assert item.severity == approx(abs(difference) / (0.03 * Z_MEASURED[edge]), rel=1e-5)
        assert item.status == "resolved" and item.change.startswith(f"write {Z_MEASURED[edge]:.3f} fF")


def test_three_state_capacitance_of_the_layout():
    # Ship 10 fF and read 9 fF on the plain netlist, past the bound, and 10.2 fF on the extracted one, inside
    pin = Pin("Z", "output", "A", "TE_B", 10 * FEMTO, None, None, None, None, None, ())
    shipped = Cell("made_up", 1.0, {"Z": pin}, 1)
    tally = Tally()
    found = findings.three_state_capacitance("made_up", shipped, three_state_record({"rise": 9.0, "fall": 9.0}),
                                             three_state_record({"rise": 10.2, "fall": 10.2}), tally)
    assert found == [] and dict(tally.layout) == {("three_state_capacitance", "made_up"): 2}

    # Check that records naming other three-state pins fail
    with pytest.raises(findings.FindingsError, match="three-state pins"):
        findings.three_state_capacitance("made_up", shipped, three_state_record({"rise": 9.0, "fall": 9.0}),
                                         {"three_state": {}}, tally)


def test_nonlinear_delay_names_the_range(monkeypatch):
    fit = Fit(1000.0, 1e-11, None, (1e-15, 1e-14), (0.0, 0.0), 1.7, False, (2e-15, 8e-15), "")
    item = ArcFit("made_up", "A", "Y", "rise", "A", fit, (), None)
    monkeypatch.setattr(findings, "fit_record", lambda record: [item, ArcFit("made_up", "A", "Y", "fall", "A",
                                                                             Fit(1000.0, 1e-11, None, (), (), 0.5,
                                                                                 True, None, ""), (), None)])
    found = findings.nonlinear_delay({})
    assert [(entry.table, entry.severity) for entry in found] == [("cell_rise", 1.7)]
    assert "from 2 to 8 fF" in found[0].change


@pytest.mark.parametrize("ceff, raised, side", [(0.99, True, "below"), (1.0, False, ""), (600.0, False, ""),
                                                (601.0, True, "above")])
def test_ceff_outside_the_index_just_past_each_end(ceff, raised, side):
    found = findings.index_finding("made_up", "A-Y combinational", "cell_rise", "net", 10 * PICO, ceff * FEMTO,
                                   (1 * FEMTO, 50 * FEMTO, 600 * FEMTO))
    assert (found is not None) is raised
    if raised:
        end = 1.0 if side == "below" else 600.0
        assert side in found.change
        assert found.error == approx(ceff - end, rel=1e-9)
        assert found.severity == approx(abs(ceff - end) / end, rel=1e-9)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)], ids=["given", "reversed", "rotated"])
def test_ranking_is_worst_first_whatever_the_input_order(order):
    items = [finding(3.0, cell="b"), finding(9.0, cell="c"), finding(1.0, cell="a")]
    ranked = findings.ranked([items[position] for position in order])
    assert [item.severity for item in ranked] == [9.0, 3.0, 1.0]


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)], ids=["given", "reversed"])
def test_equal_severities_follow_cell_arc_table_and_index(order):
    items = [finding(2.0, cell="a", arc="B-Y", name="cell_fall", position=(2.0, 1.0)),
             finding(2.0, cell="a", arc="B-Y", name="cell_fall", position=(1.0, 3.0)),
             finding(2.0, cell="a", arc="A-Y", name="cell_rise"),
             finding(2.0, cell="b", arc="A-Y", name="cell_fall")]
    ranked = findings.ranked([items[position] for position in order])
    assert ranked == [items[2], items[1], items[0], items[3]]


def case_project(tmp_path: Path, build: Path | None = None) -> SimpleNamespace:
    """A project over a copy of the made-up inputs of tests/cases/findings: records and Liberty of both netlists
    and a shipped Liberty of one inverter."""
    inputs = tmp_path / "inputs"
    shutil.copytree(CASES, inputs)
    corner = SimpleNamespace(name="tt", liberty=inputs / "shipped.lib", section="mos_tt", vdd=1.2, temperature=25.0)
    return SimpleNamespace(records_of=lambda netlist: inputs / netlist, liberty_of=lambda netlist: inputs /
                           f"{netlist}.lib", cells=["made_up_inv"], corner=corner, corner_name="tt",
                           build=build or tmp_path / "build", job_flag="")


def test_missing_record_fails(tmp_path):
    project = case_project(tmp_path)
    with pytest.raises(findings.FindingsError, match="sg13g2_nor3_2.json missing"):
        findings.read_inputs(project, ["sg13g2_nor3_2"])


@pytest.mark.parametrize("netlist", [PLAIN, EXTRACTED])
def test_missing_record_of_either_netlist_fails(tmp_path, netlist):
    project = case_project(tmp_path)
    (project.records_of(netlist) / "made_up_inv.json").unlink()
    with pytest.raises(findings.FindingsError, match=f"{netlist}/made_up_inv.json missing"):
        findings.read_inputs(project, ["made_up_inv"])


@pytest.mark.parametrize("netlist", [PLAIN, EXTRACTED])
def test_garbled_record_fails(tmp_path, netlist):
    project = case_project(tmp_path)
    path = project.records_of(netlist) / "made_up_inv.json"
    path.write_text('{"cell": "made_up_inv", ')
    with pytest.raises(findings.FindingsError, match=f"{netlist}/made_up_inv.json: not readable JSON"):
        findings.read_inputs(project, ["made_up_inv"])

    # Check that a readable record without its grids fails too
    path.write_text(json.dumps({"cell": "made_up_inv", "netlist": netlist, "inputs": ["A"], "pins": {}}))
    with pytest.raises(findings.FindingsError, match=f"{netlist}/made_up_inv.json: garbled record"):
        findings.read_inputs(project, ["made_up_inv"])


def test_record_of_the_other_netlist_fails(tmp_path):
    # Put the plain record where the extracted one belongs
    project = case_project(tmp_path)
    shutil.copy(project.records_of(PLAIN) / "made_up_inv.json", project.records_of(EXTRACTED))
    with pytest.raises(findings.FindingsError, match="record of the plain netlist where the extracted one belongs"):
        findings.read_inputs(project, ["made_up_inv"])


@pytest.mark.parametrize("netlist", [PLAIN, EXTRACTED])
def test_missing_own_liberty_fails(tmp_path, netlist):
    project = case_project(tmp_path)
    project.liberty_of(netlist).unlink()
    with pytest.raises(findings.FindingsError, match=f"{netlist}.lib missing: write the {netlist} Liberty first"):
        findings.read_inputs(project, ["made_up_inv"])


@pytest.mark.parametrize("netlist", [PLAIN, EXTRACTED])
def test_garbled_own_liberty_fails(tmp_path, netlist):
    project = case_project(tmp_path)
    path = project.liberty_of(netlist)
    path.write_text(path.read_text()[:1100])
    with pytest.raises(findings.FindingsError, match=f"{netlist} own Liberty: .*{netlist}.lib"):
        findings.read_inputs(project, ["made_up_inv"])


@pytest.mark.parametrize("sample", [False, True], ids=["every cell", "sample"])
def test_findings_of_the_made_up_inverter(tmp_path, monkeypatch, sample):
    # Leave out the switch-resistance fit and the Ceff runs, which need ngspice and real grids
    monkeypatch.setattr(findings, "fit_record", lambda record: [])
    monkeypatch.setattr(findings, "ceff_outside", lambda *arguments: [])
    project = case_project(tmp_path)
    findings.command_findings(project, ["made_up_inv"] if sample else None)
    stem = "findings_tt_sample" if sample else "findings_tt"
    text = (project.build / "reports" / f"{stem}.md").read_text()
    rows = (project.build / "findings" / f"{stem}.csv").read_text().splitlines()
    print(f"\n{text}")

    # Name both runs as the digest of each netlist's record
    runs = [digest(json.dumps(json.loads((CASES / netlist / "made_up_inv.json").read_text()), sort_keys=True))[:16]
            for netlist in (PLAIN, EXTRACTED)]
    assert f"from plain run {runs[0]}, extracted run {runs[1]}:" in text
    assert ("--cell made_up_inv" in text and "the sample made_up_inv only" in text) is sample
    assert f"build/findings/{stem}.csv" in text

    # Check the counts. cell_rise at 10 ps and 10 fF is resolved and at 1 fF a difference of the layout. The rise
    # top of A is resolved, and so is its single value, while its fall bottom is a difference of the layout
    assert "| table | 1 | 1 |" in text and "| monotonic | 3 | 3 |" in text
    assert "| pin_capacitance | 1 | 1 |" in text and "| single_capacitance | 1 | 1 |" in text
    assert "| resolved | 3 |" in text and "| open | 3 |" in text
    layout = text.split("## Differences of the layout")[1].split("## Worst")[0]
    assert "| table | 1 | 1 |" in layout and "| pin_capacitance | 1 | 1 |" in layout and "| all | 2 | 2 |" in layout

    # Check the worst findings and their columns
    assert "| 1 | table | resolved | made_up_inv | A-Y combinational | cell_rise | tt | 10 ps, 10 fF | 50 | 49 | 40 " \
           "| ps | +10 | 5 | write 40.00 ps (extracted netlist; plain netlist 49.00 ps) |" in text
    assert rows[0].split(",")[8:11] == ["shipped", "plain", "extracted"]
    assert len(rows) == 7
    assert {"cell_fall (shipped)", "cell_fall (own)", "cell_fall (own extracted)"} <= \
        {row.split(",")[5] for row in rows[1:]}

    # Check the medians of both netlists and the pictures
    assert "| negative_unate | 8 | +0.0 | +0.0 | 0 |  |  |" in text
    for quantity in ("delay", "slew"):
        assert (project.build / "reports" / f"{stem}_{quantity}.png").is_file()


def test_cell_outside_the_job_fails(tmp_path):
    with pytest.raises(findings.FindingsError, match="cells not in the job: nokit_inv"):
        findings.command_findings(case_project(tmp_path), ["nokit_inv"])


def test_histograms_draw_one_panel_a_class(tmp_path):
    errors = {("positive_unate", "delay"): [1.0, -2.0, 3.5], ("three_state_disable", "slew"): [40.0]}
    paths = findings.histograms(errors, tmp_path, "tt", "findings_tt")
    assert [path.name for path in paths] == ["findings_tt_delay.png", "findings_tt_slew.png"]
    for path in paths:
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert 1000 < path.stat().st_size < 100000


def test_stuck_entries_by_hand(libraries):
    # Take the enable arc of sg13g2_ebufn_4: the kit holds 74.76 ps from 329.4 ps on at the first load, while the
    # own table runs from 60.755 ps to -226.042 ps over the same slews
    shipped, own = libraries
    found = findings.compare_tables("sg13g2_ebufn_4", shipped["sg13g2_ebufn_4"], *both(own["sg13g2_ebufn_4"]),
                                    ["A", "TE_B"], Tally())
    stuck = [item for item in found if item.kind == "stuck_entries" and item.table == "cell_rise"]
    print(f"\n{stuck}")
    assert len(stuck) == 1
    assert stuck[0].arc == "TE_B-Z three_state_enable"
    assert stuck[0].error == approx(60.755 + 226.042, rel=1e-4)
    assert stuck[0].severity == approx((60.755 + 226.042) / (0.05 * 226.042), rel=1e-4)


@pytest.mark.parametrize("spread, raised", [(5.27, True), (5.26, False)])
def test_stuck_entries_just_past_the_bound(spread, raised):
    # Hold three shipped entries at 100 ps while the simulated ones run up by the spread; the bound is 5 % of
    # the largest, 100 ps plus the spread, so the spread passes it just above 5.263 ps
    simulated = [100.0, 100.0 + spread / 2, 100.0 + spread]
    pairs = [[(100 * PICO, value * PICO)] for value in simulated]
    found = findings.stuck_entries("made_up", "A-Y", "cell_rise", (1e-11, 2e-11, 3e-11), (1e-15,), pairs,
                                   "input slew", True)
    assert (len(found) == 1) is raised
    if raised:
        assert found[0].severity == approx(spread / (0.05 * (100.0 + spread)), rel=1e-9)


def test_two_equal_entries_are_no_stuck_run():
    pairs = [[(100 * PICO, 100 * PICO)], [(100 * PICO, 200 * PICO)], [(150 * PICO, 300 * PICO)]]
    assert findings.stuck_entries("made_up", "A-Y", "cell_rise", (1e-11, 2e-11, 3e-11), (1e-15,), pairs,
                                  "input slew", True) == []


def test_disable_table_flat_over_load_is_no_finding():
    flat = table([[30 * PICO, 30 * PICO], [40 * PICO, 40 * PICO]], loads=(1 * FEMTO, 10 * FEMTO))
    listed = Cell("made_up", 1.0, {"Z": Pin("Z", "output", "A", "TE_B", None, None, None, None, None, None,
                                            (Timing("TE_B", "positive_unate", "three_state_disable", None, None,
                                                    {"cell_rise": flat}),)),
                                   "TE_B": Pin("TE_B", "input", None, None, None, None, None, None, None, None, ())}, 1)
    mine = Cell("made_up", 1.0, {"Z": Pin("Z", "output", "A", "TE_B", None, 1 * FEMTO, 1 * FEMTO, None, None, None,
                                          (Timing("TE_B", "positive_unate", "three_state_disable", None, None,
                                                  {"cell_rise": flat}),)),
                                 "TE_B": listed.pins["TE_B"]}, 1)
    shipped_z = Pin("Z", "output", "A", "TE_B", None, 1 * FEMTO, 1 * FEMTO, None, None, None, listed.pins["Z"].timings)
    listed = Cell("made_up", 1.0, {"Z": shipped_z, "TE_B": listed.pins["TE_B"]}, 1)
    assert findings.compare_tables("made_up", listed, *both(mine), ["TE_B"], Tally()) == []


# Arcs left out of the own libraries


def left_record(misses: dict, netlist: str = "plain") -> dict:
    return {"netlist": netlist, "grids": [{"output_pin": "Y", "related_pin": "A", "timing_type": "combinational", "output_edge": edge,
                       **({"left_out": miss} if miss else {})} for edge, miss in misses.items()]}


def test_a_left_out_arc_is_listed_and_not_compared():
    # The own cell has no table for the arc, which would fail the comparison if it were made
    tally = Tally()
    shipped = flat(130.0)
    own = cell_of({})
    miss = {"check": "disable second reading", "slew": 18.6e-12, "error_percent": -9.05, "ratio": 1.57}
    left_out = findings.left_out_arcs([left_record({"rise": None, "fall": miss})])
    found = findings.compare_tables("made_up", shipped, *both(own), ["A"], tally, left_out)
    assert found == [] and tally.errors == {}
    assert tally.left_out == [("made_up", "A-Y combinational", {"netlist": "plain", **miss})]
    with pytest.raises(findings.FindingsError, match="has no cell_rise|has its table"):
        findings.compare_tables("made_up", shipped, *both(own), ["A"], Tally())


@pytest.mark.parametrize("first, second", [(1.2, 1.6), (1.6, 1.2)])
def test_left_out_arcs_keep_the_worse_miss_in_either_order(first, second):
    records = [left_record({"rise": {"ratio": first}}), left_record({"fall": {"ratio": second}})]
    assert findings.left_out_arcs(records) == {("Y", "A", "combinational"): {"netlist": "plain", "ratio": 1.6}}


def test_a_left_out_arc_names_the_netlist_whose_check_missed():
    extracted = left_record({"rise": {"ratio": 1.3}}, "extracted")
    assert findings.left_out_arcs([left_record({}), extracted])[("Y", "A", "combinational")]["netlist"] == "extracted"


def test_a_left_out_arc_without_when_is_listed_apart_from_its_when_arcs():
    # The own record leaves out only the arc without when; the shipped one is listed, not compared
    miss = {"check": "transition table between index points", "slew": 2507e-12, "load": 5.9e-15,
            "error_percent": -37.6, "ratio": 7.52}
    record = {"netlist": "plain", "grids": [
        {"output_pin": "Y", "related_pin": "A", "timing_type": "combinational", "output_edge": "rise",
         "arcs": [{"when": None, "left_out": miss}, {"when": "B"}, {"when": "!B"}]}]}
    left_out = findings.left_out_arcs([record])
    print(left_out)
    assert left_out == {("Y", "A", "combinational", None): {"netlist": "plain", **miss}}
    tally = Tally()
    found = findings.compare_tables("made_up", flat(130.0), *both(cell_of({})), ["A"], tally, left_out)
    assert found == [] and tally.left_out == [("made_up", "A-Y combinational", {"netlist": "plain", **miss})]


# A kit whose cells have no extracted netlist, and shipped tables of another form


def plain_only_project(tmp_path: Path) -> SimpleNamespace:
    """The made-up project without the extracted records and Liberty."""
    project = case_project(tmp_path)
    shutil.rmtree(project.records_of(EXTRACTED))
    project.liberty_of(EXTRACTED).unlink()
    return project


def test_plain_only_findings_of_the_made_up_inverter(tmp_path, monkeypatch):
    monkeypatch.setattr(findings, "fit_record", lambda record: [])
    monkeypatch.setattr(findings, "ceff_outside", lambda *arguments: [])
    project = plain_only_project(tmp_path)
    findings.command_findings(project)
    text = (project.build / "reports" / "findings_tt.md").read_text()
    rows = (project.build / "findings" / "findings_tt.csv").read_text().splitlines()
    print(f"\n{text}")

    # Name the plain run alone and say that no extracted figure is given
    run = digest(json.dumps(json.loads((CASES / PLAIN / "made_up_inv.json").read_text()), sort_keys=True))[:16]
    assert f"from plain run {run}: " in text and "extracted run" not in text
    assert "This project does not extract this kit's cells" in text
    assert "extracted" not in rows[0].split(",") and "| extracted |" not in text
    assert "median, extracted" not in text

    # Check that the layout's difference at 1 fF becomes an unresolved table finding with the plain figure
    assert "| 1 | table | unresolved | made_up_inv | A-Y combinational | cell_rise | tt | 10 ps, 1 fF | 30 | 20 | ps " \
           "| +10 | 5 | simulate the cell's extracted layout before writing a value; the plain netlist gives " \
           "20.00 ps |" in text
    assert "| resolved | 0 |" in text and "| unresolved | 2 |" in text and "| open | 2 |" in text
    assert "| negative_unate | 8 | +0.0 | 0 |  |" in text
    assert "cell_fall (own extracted)" not in "\n".join(rows)


def test_extracted_liberty_without_records_fails(tmp_path):
    project = case_project(tmp_path)
    shutil.rmtree(project.records_of(EXTRACTED))
    with pytest.raises(findings.FindingsError, match="extracted.lib exists but .*extracted does not"):
        findings.read_inputs(project, ["made_up_inv"])


def test_plain_only_inputs_read_one_netlist(tmp_path):
    inputs = findings.read_inputs(plain_only_project(tmp_path), ["made_up_inv"])
    assert inputs.netlists == (PLAIN,) and list(inputs.records) == [PLAIN] and list(inputs.own) == [PLAIN]


@pytest.mark.parametrize("shipped, simulated, raised", [(105.01, 100.0, True), (104.99, 100.0, False),
                                                        (94.99, 100.0, True), (95.01, 100.0, False)])
def test_plain_only_table_bound_just_past(shipped, simulated, raised):
    tally = Tally()
    found = findings.compare_tables("made_up", flat(shipped), Simulation(PLAIN, flat(simulated), {}), None, ["A"],
                                    tally)
    assert len(found) == (4 if raised else 0)
    assert all(item.status == "unresolved" and item.extracted is None for item in found)
    assert list(tally.errors) == [(PLAIN, "negative_unate", "delay")]


@pytest.mark.parametrize("rise, fall, raised", [(2.0, 1.8, True), (2.0, 1.95, False)])
def test_plain_only_single_capacitance(rise, fall, raised):
    # Ship one value for both edges; the plain readings differ by 0.2 fF, past 3 % of 2 fF, or by 0.05 fF
    pin = Pin("A", "input", None, None, 2 * FEMTO, None, None, None, None, None, ())
    shipped = Cell("made_up", 1.0, {"A": pin}, 1)
    readings = {edge: {"largest": {"value": value * FEMTO}, "least": {"value": value * FEMTO},
                       "per_slew": [(10 * PICO, value * FEMTO)]} for edge, value in (("rise", rise), ("fall", fall))}
    record = {"pins": {"A": {"readings": readings}}}
    found = findings.pin_capacitance("made_up", shipped, record, None, (10 * PICO,), Tally())
    single = [item for item in found if item.kind == "single_capacitance"]
    assert (len(single) == 1) is raised
    if raised:
        assert single[0].status == "unresolved" and single[0].extracted is None
        assert single[0].error == approx((rise - fall), rel=1e-9)


def test_plain_only_three_state_capacitance():
    pin = Pin("Z", "output", "A", "TE_B", 10 * FEMTO, None, None, None, None, None, ())
    shipped = Cell("made_up", 1.0, {"Z": pin}, 1)
    found = findings.three_state_capacitance("made_up", shipped, three_state_record({"rise": 9.0, "fall": 10.2}),
                                             None, Tally())
    assert [(item.table, item.status) for item in found] == [("rise_capacitance", "unresolved")]
    assert found[0].plain == approx(9.0, rel=1e-12) and found[0].extracted is None


def below_pin_cell(loads: tuple[float, ...], capacitance: float, delays: tuple[float, ...]) -> Cell:
    """A made-up buffer whose three-state output Z has one capacitance in fF and cell_rise rows over loads in fF."""
    values = tuple(tuple(delay * PICO for delay in delays) for _ in range(2))
    timing = Timing("A", "positive_unate", "combinational", None, None,
                    {"cell_rise": Table("delay_template", ("input_net_transition", "total_output_net_capacitance"),
                                        (10 * PICO, 100 * PICO), tuple(load * FEMTO for load in loads), values)})
    output = Pin("Z", "output", "A", "TE_B", capacitance * FEMTO, None, None, None, None, None, (timing,))
    return Cell("made_up", 1.0, {"Z": output}, 1)


def own_below_cell(loads: tuple[float, ...], capacitance: float, delays: tuple[float, ...]) -> Cell:
    """The own cell of below_pin_cell, with its measured capacitance for both edges."""
    shipped = below_pin_cell(loads, capacitance, delays)
    pin = shipped.pins["Z"]
    return Cell("made_up", 1.0, {"Z": Pin("Z", "output", "A", "TE_B", None, capacitance * FEMTO, capacitance * FEMTO,
                                          None, None, None, pin.timings)}, 1)


@pytest.mark.parametrize("first, below", [(4.99, True), (5.0, False)], ids=["just below", "at the pin"])
def test_index_below_the_pin_is_a_finding(first, below):
    # Ship Z at 5 fF with only its single capacitance, and an index from the first value; the own library
    # measured 6 fF and begins at no external load
    shipped = below_pin_cell((first, 15.0, 25.0), 5.0, (30.0, 40.0, 50.0))
    own = own_below_cell((6.0, 16.0, 26.0), 6.0, (30.0, 40.0, 50.0))
    tally = Tally()
    found = findings.compare_tables("made_up", shipped, *both(own), ["A", "TE_B"], tally)
    print(f"\n{found}")
    marked = [item for item in found if item.kind == "index_below_pin"]
    assert (len(marked) == 1) is below
    compared = len(tally.errors[(PLAIN, "positive_unate", "delay")])
    assert compared == (4 if below else 6)
    if below:
        assert marked[0].arc == "A-Z combinational" and marked[0].table == "cell_rise"
        assert marked[0].severity == 1.0 and f"values {first:.4g} fF" in marked[0].change
        assert "own 5 fF" in marked[0].change


def test_index_below_the_pin_keeps_the_other_entries():
    # Ship 100 ps at 15 fF where the own table gives 50 ps at 16 fF, the same external 10 fF
    shipped = below_pin_cell((1.0, 15.0, 25.0), 5.0, (30.0, 100.0, 50.0))
    own = own_below_cell((6.0, 16.0, 26.0), 6.0, (30.0, 40.0, 50.0))
    found = findings.compare_tables("made_up", shipped, *both(own), ["A", "TE_B"], Tally())
    tables = [item for item in found if item.kind == "table"]
    assert [item.position[1] for item in tables] == [approx(15 * FEMTO, rel=1e-12)] * 2
    assert [item.extracted for item in tables] == [approx(40.0, rel=1e-12)] * 2


def disable_cell(scalar: float | None, values: tuple[tuple[float, ...], ...]) -> Cell:
    """A made-up disable arc of Z with a cell_rise table; rise_transition is a scalar in ps where scalar is
    given, else the table of values in ps."""
    index = ((10 * PICO, 100 * PICO), (1 * FEMTO, 10 * FEMTO))
    variables = ("input_net_transition", "total_output_net_capacitance")
    tables = {"cell_rise": Table("delay_template", variables, *index, ((30 * PICO,) * 2,) * 2)}
    scalars = {}
    if scalar is None:
        tables["rise_transition"] = Table("delay_template", variables, *index,
                                          tuple(tuple(value * PICO for value in row) for row in values))
    else:
        scalars["rise_transition"] = scalar * PICO
    timing = Timing("TE_B", "positive_unate", "three_state_disable", None, None, tables, scalars)
    output = Pin("Z", "output", "A", "TE_B", None, 1 * FEMTO, 1 * FEMTO, None, None, None, (timing,))
    return Cell("made_up", 1.0, {"Z": output}, 1)


@pytest.mark.parametrize("largest, raised", [(2.01, True), (1.99, False)])
def test_scalar_table_just_past_its_bound(largest, raised):
    found = findings.compare_tables("made_up", disable_cell(0.0, ()),
                                    *both(disable_cell(None, ((1.0, largest), (0.5, 1.5)))), ["TE_B"], Tally())
    scalar = [item for item in found if item.kind == "scalar_table"]
    assert (len(scalar) == 1) is raised
    if raised:
        assert scalar[0].shipped == 0.0 and scalar[0].extracted == approx(largest, rel=1e-12)
        assert scalar[0].error == approx(-largest, rel=1e-12) and scalar[0].index == "10 ps, 10 fF"
        assert "write rise_transition as a table" in scalar[0].change


@pytest.mark.parametrize("values", [((30.0, 5.0), (4.0, 3.0)), ((3.0, 4.0), (5.0, 30.0))],
                         ids=["largest first", "largest last"])
def test_scalar_table_names_the_furthest_entry_in_either_order(values):
    found = findings.compare_tables("made_up", disable_cell(0.0, ()), *both(disable_cell(None, values)), ["TE_B"],
                                    Tally())
    assert [item.shipped for item in found] == [0.0] and found[0].plain == approx(30.0, rel=1e-12)


def test_scalar_table_without_an_own_table_fails():
    with pytest.raises(findings.FindingsError, match="rise_transition is a scalar, and the plain own Liberty has no"):
        findings.compare_tables("made_up", disable_cell(0.0, ()), *both(disable_cell(0.0, ())), ["TE_B"], Tally())


def test_three_state_shift_takes_the_single_capacitance():
    # Ship Z with its single capacitance only, 1 fF below the measured one
    shipped = below_pin_cell((5.0, 15.0), 5.0, (40.0, 50.0))
    own = own_below_cell((6.0, 16.0), 6.0, (40.0, 50.0))
    assert findings.own_shift("made_up", "Z", "cell_rise", shipped, own) == approx(1 * FEMTO, rel=1e-9)
    assert findings.compare_tables("made_up", shipped, *both(own), ["A", "TE_B"], Tally()) == []


def test_scalar_table_of_a_left_out_arc_is_a_finding():
    # Leave the disable arc out, so that its scalar has no own table beside it
    miss = {"check": "disable second reading", "slew": 10 * PICO, "error_percent": -20.3, "ratio": 4.1}
    left_out = {("Z", "TE_B", "three_state_disable"): {"netlist": PLAIN, **miss}}
    tally = Tally()
    found = findings.compare_tables("made_up", disable_cell(0.0, ()), *both(disable_cell(0.0, ())), ["TE_B"], tally,
                                    left_out)
    assert [(item.kind, item.table, item.plain, item.severity) for item in found] == \
        [("scalar_table", "rise_transition", None, 1.0)]
    assert "leave this arc out" in found[0].change and len(tally.left_out) == 1


def sense_cell(groups: list[tuple[str, str | None, float]]) -> Cell:
    """A made-up two-input cell whose A-Y arc has one group a (sense, when, cell_rise value in ps)."""
    timings = tuple(Timing("A", sense, "combinational", when, None, {"cell_rise": table([[value * PICO] * 2] * 2)})
                    for sense, when, value in groups)
    output = Pin("Y", "output", "!(A^B)", None, None, None, None, None, None, None, timings)
    return Cell("made_up", 1.0, {"Y": output}, 1)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["faster first", "faster last"])
def test_split_arc_is_compared_with_the_slowest_own_group_of_its_sense(order):
    # Ship 50 ps for the positive sense; the own positive groups give 40 and 50 ps, so the slowest matches
    shipped = sense_cell([("negative_unate", None, 30.0), ("positive_unate", None, 50.0)])
    groups = [("positive_unate", "B&C", 40.0), ("positive_unate", "B&!C", 50.0)]
    own = sense_cell([("non_unate", None, 50.0), *(groups[place] for place in order),
                      ("negative_unate", "!B", 30.0)])
    tally = Tally()
    found = findings.compare_tables("made_up", shipped, *both(own), ["A", "B", "C"], tally)
    assert found == []
    assert sorted(set(tally.split)) == [("made_up", "A-Y combinational negative_unate"),
                                        ("made_up", "A-Y combinational positive_unate")]

    # Ship 60 ps, past the bound of the slowest 50 ps, and name the sense in the finding
    shipped = sense_cell([("negative_unate", None, 30.0), ("positive_unate", None, 60.0)])
    found = findings.compare_tables("made_up", shipped, *both(own), ["A", "B", "C"], Tally())
    assert {item.arc for item in found} == {"A-Y combinational positive_unate"}
    assert all(item.plain == approx(50.0, rel=1e-12) for item in found)


def test_split_arc_without_an_own_group_of_its_sense_fails():
    shipped = sense_cell([("negative_unate", None, 30.0), ("positive_unate", None, 50.0)])
    own = sense_cell([("non_unate", None, 50.0), ("negative_unate", "!B", 30.0)])
    with pytest.raises(findings.FindingsError, match="positive_unate: neither the plain own Liberty"):
        findings.compare_tables("made_up", shipped, *both(own), ["A", "B"], Tally())


@pytest.mark.parametrize("senses", [("positive_unate", "positive_unate"), ("non_unate", "positive_unate")],
                         ids=["same sense", "non-unate"])
def test_repeated_arc_that_is_no_split_by_sense_fails(senses):
    shipped = sense_cell([(senses[0], None, 30.0), (senses[1], None, 50.0)])
    with pytest.raises(findings.FindingsError, match="two timing groups|only a split into unate senses"):
        findings.timings_of(shipped, ["A", "B"])


def test_logic_check_leaves_a_split_arc_to_the_tables():
    # Give the record two side states, which the logic check judges, and the shipped Liberty a split arc
    record = logic_record(60 * PICO, 100 * PICO, 100 * PICO)
    shipped = sense_cell([("negative_unate", None, 30.0), ("positive_unate", None, 50.0)])
    assert findings.logic_findings("made_up", shipped, shipped, record, Tally()) == []
    with pytest.raises(findings.FindingsError, match="no single cell_rise without when"):
        findings.logic_findings("made_up", shipped, shipped, record)

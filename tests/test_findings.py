"""Tests of the findings: each kind by hand, the bounds just past, the ranking and broken inputs."""

from functools import partial
from pathlib import Path
from types import SimpleNamespace

import pytest

from impedance_audit import findings
from impedance_audit import kit as kit_module
from impedance_audit.liberty.read import Cell, LibertyError, Pin, Table, Timing, read_library
from impedance_audit.switchres import ArcFit, Fit

# Compare with no absolute tolerance; pytest.approx allows 1e-12 by default
approx = partial(pytest.approx, abs=0)

ROOT = Path(__file__).resolve().parents[1]
OWN = ROOT / "lib" / "sg13g2_impedance_tt.lib"
PICO = 1e-12
FEMTO = 1e-15

# Entries read by hand from lib/sg13g2_impedance_tt.lib and the kit's typical Liberty: sg13g2_xnor2_1 A to Y
# without when, rise_transition at 2507.4 ps and the first load, 1 fF
XNOR_SHIPPED = 248.331
XNOR_SIMULATED = 72.682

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
    return findings.Finding("table", cell, arc, name, "", 1.0, 1.0, "ps", severity, 1.0, "", position)


def test_table_finding_by_hand(libraries):
    shipped, own = libraries
    found = findings.compare_tables("sg13g2_xnor2_1", shipped["sg13g2_xnor2_1"], own["sg13g2_xnor2_1"], ["A", "B"],
                                    {})
    chosen = [item for item in found if item.arc == "A-Y combinational" and item.table == "rise_transition"
              and item.position == (approx(2507.4 * PICO, rel=1e-6), approx(1 * FEMTO, rel=1e-6))]
    assert len(chosen) == 1
    item = chosen[0]
    print(f"\n{item}")

    # Recompute: the error over the larger of 5 % and 2 ps
    assert item.shipped == approx(XNOR_SHIPPED, rel=1e-5)
    assert item.simulated == approx(XNOR_SIMULATED, rel=1e-4)
    assert item.error == approx(XNOR_SHIPPED - XNOR_SIMULATED, rel=1e-4)
    assert item.severity == approx((XNOR_SHIPPED - XNOR_SIMULATED) / (0.05 * XNOR_SIMULATED), rel=1e-4)
    assert item.status == "unresolved" and item.change.startswith("unresolved until extracted")


@pytest.mark.parametrize("shipped, simulated, raised", [
    (105.01, 100.0, True), (104.99, 100.0, False), (94.99, 100.0, True), (95.01, 100.0, False),
    (22.01, 20.0, True), (21.99, 20.0, False), (17.99, 20.0, True), (18.01, 20.0, False),
])
def test_table_bound_just_past(shipped, simulated, raised):
    listed = cell_of({"cell_rise": table([[shipped * PICO] * 2] * 2)})
    own = cell_of({"cell_rise": table([[simulated * PICO] * 2] * 2)})
    errors = {}
    found = findings.compare_tables("made_up", listed, own, ["A"], errors)
    assert (len(found) == 4) is raised and (len(found) == 0) is not raised
    assert errors[("negative_unate", "delay")] == [approx(100 * (shipped - simulated) / simulated, rel=1e-9)] * 4


def test_shipped_point_missing_from_the_own_index_fails():
    listed = cell_of({"cell_rise": table([[1e-11] * 2] * 2)})
    own = cell_of({"cell_rise": table([[1e-11] * 2] * 2, loads=(1 * FEMTO, 12 * FEMTO))})
    with pytest.raises(findings.FindingsError, match="not on the own index"):
        findings.compare_tables("made_up", listed, own, ["A"], {})


def test_shipped_when_group_without_a_table_fails():
    listed = cell_of({"cell_rise": table([[1e-11] * 2] * 2)}, when="A")
    own = cell_of({"cell_rise": table([[1e-11] * 2] * 2)})
    with pytest.raises(findings.FindingsError, match="A-Y combinational when A: neither the own Liberty nor the "
                                                     "record has its table"):
        findings.compare_tables("made_up", listed, own, ["A"], {})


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
    errors = {}
    when_tables = findings.simulated_when(when_record(20 * PICO), ["A", "B"])
    found = findings.compare_tables("made_up", listed, own, ["A", "B"], errors, when_tables)
    print(f"\n{found[0]}")
    assert sorted({(item.table, item.arc) for item in found}) == [("cell_rise", "A-Y combinational when !(!B)")]
    assert found[0].shipped == approx(30.0, rel=1e-12) and found[0].simulated == approx(20.0, rel=1e-12)
    assert len(errors[("negative_unate", "slew")]) == 4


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
    assert item.shipped == approx(60.0, rel=1e-12) and item.simulated == approx(100.0, rel=1e-12)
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


@pytest.mark.parametrize("top, raised", [(10.31, True), (10.29, False), (9.69, True), (9.71, False)])
def test_pin_capacitance_against_the_range_just_past_three_percent(top, raised):
    pin = Pin("A", "input", None, None, 9 * FEMTO, 9 * FEMTO, 9 * FEMTO, None, (8 * FEMTO, top * FEMTO),
              (8 * FEMTO, 10 * FEMTO), ())
    record = {"pins": {"A": {"readings": {"rise": readings(10 * FEMTO, 8 * FEMTO),
                                          "fall": readings(10 * FEMTO, 8 * FEMTO)}}}}
    found = findings.pin_capacitance("made_up", cell_of({}, pins={"A": pin}), record, (10 * PICO,))
    print(f"\n{found}")
    assert (len(found) == 1) is raised
    if raised:
        assert found[0].table == "rise_capacitance_range top"
        assert found[0].severity == approx(abs(top - 10) / 0.3, rel=1e-6)


@pytest.mark.parametrize("bottom, raised", [(1.89, True), (1.91, False)])
def test_pin_capacitance_just_past_a_tenth_of_a_femtofarad(bottom, raised):
    pin = Pin("A", "input", None, None, 2 * FEMTO, 2 * FEMTO, 2 * FEMTO, None, (bottom * FEMTO, 2.5 * FEMTO),
              (2 * FEMTO, 2.5 * FEMTO), ())
    record = {"pins": {"A": {"readings": {"rise": readings(2.5 * FEMTO, 2 * FEMTO),
                                          "fall": readings(2.5 * FEMTO, 2 * FEMTO)}}}}
    found = findings.pin_capacitance("made_up", cell_of({}, pins={"A": pin}), record, (10 * PICO,))
    assert (len(found) == 1) is raised
    if raised:
        assert found[0].table == "rise_capacitance_range bottom"
        assert found[0].severity == approx((2.0 - bottom) / 0.1, rel=1e-6)


def test_pin_without_a_range_uses_the_smallest_slew_and_one_value_for_both_edges():
    # One shipped value of 2 fF; rise reads 1.5 fF at the smallest slew, and the largest readings differ
    pin = Pin("A", "input", None, None, 2 * FEMTO, None, None, None, None, None, ())
    record = {"pins": {"A": {"readings": {"rise": readings(3.0 * FEMTO, 1.5 * FEMTO),
                                          "fall": readings(2.0 * FEMTO, 1.5 * FEMTO, ((10 * PICO, 2.0 * FEMTO),))}}}}
    found = findings.pin_capacitance("made_up", cell_of({}, pins={"A": pin}), record, (10 * PICO,))
    print(f"\n{found}")
    kinds = [(item.kind, item.table) for item in found]
    assert kinds == [("pin_capacitance", "rise_capacitance"), ("single_capacitance", "capacitance")]
    assert found[0].error == approx(0.5, rel=1e-9)
    assert found[1].error == approx(1.0, rel=1e-9) and found[1].severity == approx(1.0 / 0.1, rel=1e-9)


def test_pin_without_its_readings_fails():
    pin = Pin("A", "input", None, None, 2 * FEMTO, None, None, None, None, None, ())
    with pytest.raises(findings.FindingsError, match="no fall readings"):
        findings.pin_capacitance("made_up", cell_of({}, pins={"A": pin}),
                                 {"pins": {"A": {"readings": {"rise": readings(2e-15, 1e-15)}}}}, (10 * PICO,))


def test_three_state_capacitance_by_hand(libraries):
    shipped, _ = libraries
    record = {"three_state": {"Z": "TE_B"},
              "output_pins": {"Z": {f"{edge}_capacitance": Z_MEASURED[edge] * FEMTO for edge in ("rise", "fall")}}}
    found = findings.three_state_capacitance("sg13g2_ebufn_4", shipped["sg13g2_ebufn_4"], record)
    print(f"\n{found}")
    assert [item.table for item in found] == ["rise_capacitance", "fall_capacitance"]
    for item, edge in zip(found, ("rise", "fall")):
        difference = Z_SHIPPED[edge] - Z_MEASURED[edge]
        assert item.error == approx(difference, rel=1e-5)
        assert item.severity == approx(abs(difference) / (0.03 * Z_MEASURED[edge]), rel=1e-5)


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


def test_missing_record_fails(tmp_path):
    project = SimpleNamespace(records=tmp_path, cells=["sg13g2_nor3_2"], liberty=OWN,
                              corner=SimpleNamespace(liberty=OWN))
    with pytest.raises(findings.FindingsError, match="sg13g2_nor3_2.json missing"):
        findings.read_inputs(project)


def test_garbled_record_fails(tmp_path):
    (tmp_path / "sg13g2_nor3_2.json").write_text('{"cell": "sg13g2_nor3_2", ')
    project = SimpleNamespace(records=tmp_path, cells=["sg13g2_nor3_2"], liberty=OWN,
                              corner=SimpleNamespace(liberty=OWN))
    with pytest.raises(findings.FindingsError, match="not readable JSON"):
        findings.read_inputs(project)


def test_missing_own_liberty_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(findings, "read_record", lambda folder, cell: {"cell": cell})
    project = SimpleNamespace(records=tmp_path, cells=["sg13g2_xnor2_1"], liberty=tmp_path / "none.lib",
                              corner=SimpleNamespace(liberty=OWN))
    with pytest.raises(findings.FindingsError, match="none.lib missing"):
        findings.read_inputs(project)


def test_garbled_own_liberty_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(findings, "read_record", lambda folder, cell: {"cell": cell})
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(OWN.read_text()[:20000])
    project = SimpleNamespace(records=tmp_path, cells=["sg13g2_xnor2_1"], liberty=garbled,
                              corner=SimpleNamespace(liberty=OWN))
    with pytest.raises(LibertyError):
        findings.read_inputs(project)


def test_histograms_draw_one_panel_a_class(tmp_path):
    errors = {("positive_unate", "delay"): [1.0, -2.0, 3.5], ("three_state_disable", "slew"): [40.0]}
    paths = findings.histograms(errors, tmp_path, "tt")
    assert [path.name for path in paths] == ["findings_tt_delay.png", "findings_tt_slew.png"]
    for path in paths:
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert 1000 < path.stat().st_size < 100000


def test_stuck_entries_by_hand(libraries):
    # Take the enable arc of sg13g2_ebufn_4: the kit holds 74.76 ps from 329.4 ps on at the first load, while the
    # own table runs from 60.755 ps to -226.042 ps over the same slews
    shipped, own = libraries
    found = findings.compare_tables("sg13g2_ebufn_4", shipped["sg13g2_ebufn_4"], own["sg13g2_ebufn_4"],
                                    ["A", "TE_B"], {}, [])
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
    assert findings.compare_tables("made_up", listed, mine, ["TE_B"], {}, []) == []
